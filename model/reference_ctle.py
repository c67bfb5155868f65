# ------------------------------------------------------------------
# reference_ctle.py  parametric chip-to-module reference CTLE
# ------------------------------------------------------------------
"""Reference CTLE of IEEE 802.3ck, "Proposed 112G C2M CTLE Coefficients"."""
import math

import numpy as np

GDC_CODES = 32
GDC2_CODES = 8
GDC_SPAN_DB = 15.0
GDC2_STEP_DB = 0.5


def corner_frequencies(baud=2e9):
    """Zero, poles and shelf frequency in Hz."""
    return {
        "fz":  baud / 2.862,
        "fp1": baud / 1.8839,
        "fp2": baud,
        "flf": baud / 40,
    }


def response(freq_hz, gdc_db, gdc2_db, baud=2e9):
    """Complex H(f) of the reference CTLE."""
    if not (baud > 0 and math.isfinite(baud)):
        raise ValueError("baud must be positive")
    if not (math.isfinite(gdc_db) and math.isfinite(gdc2_db)) or gdc_db > 0 or gdc2_db > 0:
        raise ValueError("gdc_db and gdc2_db must be finite and not above 0 dB")
    freq = np.asarray(freq_hz, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("frequencies must be finite and not negative")

    corners = corner_frequencies(baud)
    jf = 1j * freq
    peaking = (10 ** (gdc_db / 20) + jf / corners["fz"]) / (
        (1 + jf / corners["fp1"]) * (1 + jf / corners["fp2"]))
    shelf = (10 ** (gdc2_db / 20) + jf / corners["flf"]) / (1 + jf / corners["flf"])
    return peaking * shelf


def boost_db(gdc_db, gdc2_db, baud=2e9):
    """Gain at the Nyquist frequency over the gain at DC, in dB."""
    low, nyquist = response([0.0, baud / 2], gdc_db, gdc2_db, baud)
    return 20 * math.log10(abs(nyquist) / abs(low))


def nominal_gdc_db(code):
    """gDC of a 5-bit code on the reference, 0 to -15 dB in equal steps."""
    if not (0 <= code < GDC_CODES) or code != int(code):
        raise ValueError(f"gDC code {code} outside 0 to {GDC_CODES - 1}")
    return -GDC_SPAN_DB * code / (GDC_CODES - 1)


def nominal_gdc2_db(code):
    """gDC2 of a 3-bit code on the reference, 0 to -3.5 dB in 0.5 dB steps."""
    if not (0 <= code < GDC2_CODES) or code != int(code):
        raise ValueError(f"gDC2 code {code} outside 0 to {GDC2_CODES - 1}")
    return -GDC2_STEP_DB * code


def code_table(freq_hz, baud=2e9):
    """{(gdc_code, gdc2_code): (freq_hz, H)} over every code pair, as the CTLE bench gives it."""
    freq = np.asarray(freq_hz, dtype=float)
    return {
        (gdc, gdc2): (freq, response(freq, nominal_gdc_db(gdc), nominal_gdc2_db(gdc2), baud))
        for gdc in range(GDC_CODES)
        for gdc2 in range(GDC2_CODES)
    }
