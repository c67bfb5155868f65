# ------------------------------------------------------------------
# dac_ladder_gen.py  writes ip/dac_ladder.spice
# ------------------------------------------------------------------
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------ sizes
SEGMENT_L = 0.85           # res_high_po_5p73, about 120 ohm a segment
DIVIDER_L = (68.0, 20.0)   # res_high_po_0p35 from vdd to the centre tap and on to vss
SWITCH_W = (0.42, 0.6, 1, 1.5, 2, 3)   # nfet_01v8_lvt pass devices, leaf level first
FOLLOWER = (20, 0.5)       # pfet_01v8_lvt w, l
FOLLOWER_BIAS_W = 24       # pfet_01v8_lvt l=1, 3 x the 25 uA reference
MIRROR_W = 8               # pfet_01v8_lvt l=1 for the 25 uA reference and the ladder source
RANGE_SOURCE_W = 8         # pfet_01v8_lvt l=1 added in range 1
RANGE_SINK_W = 2.6         # nfet_01v8 l=1 added in range 1, above 2 because the sink runs near triode there
DECOUPLING = 15            # cap_mim_m3_1 side on the decoupled taps
DECOUPLED = ["u0"]
GATE_CAP = 0               # cap_mim_m3_1 side on each follower gate, none
OUTPUT_CAP = 8             # cap_mim_m3_1 side on vthp and vthn

BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]


def junctions(width):
    return f"ad={0.29 * width:.3g} as={0.29 * width:.3g} pd={2 * width + 0.58:.3g} ps={2 * width + 0.58:.3g}"


def mos(name, drain, gate, source, body, model, width, length):
    return (f"{name:<10s} {drain:<7s} {gate:<7s} {source:<7s} {body:<5s} sky130_fd_pr__{model:<13s} "
            f"w={width:<4g} l={length:<4g} {junctions(width)}")


def ruled(title):
    return f"\n* {'-' * 66} {title}"


def netlist():
    lines = [
        "* ------------------------------------------------------------------",
        "* dac_ladder.spice  threshold ladder DAC for the error slicer",
        "* ------------------------------------------------------------------",
        "* Written by char/slicer/dac_ladder_gen.py.",
        ".subckt dac_ladder code5 code4 code3 code2 code1 code0 range nbias vthp vthn vdd vss",
    ]

    lines.append(ruled("code buffers"))
    for bit in BITS + ["range"]:
        lines.append(mos(f"XI{bit}N", f"{bit}b", bit, "vss", "vss", "nfet_01v8", 0.5, 0.15))
        lines.append(mos(f"XI{bit}P", f"{bit}b", bit, "vdd", "vdd", "pfet_01v8", 1, 0.15))
    for bit in BITS:
        lines.append(mos(f"XB{bit}N", f"{bit}t", f"{bit}b", "vss", "vss", "nfet_01v8", 1, 0.15))
        lines.append(mos(f"XB{bit}P", f"{bit}t", f"{bit}b", "vdd", "vdd", "pfet_01v8", 2, 0.15))

    lines.append(ruled("reference and ladder current"))
    lines.append("* 25 uA a side in range 0 and 50 uA in range 1, half-width copies of the 50 uA unit")
    lines.append(mos("XMR0", "pref", "nbias", "vss", "vss", "nfet_01v8", 2, 1))
    lines.append(mos("XMPD", "pref", "pref", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, 1))
    lines.append(mos("XMPS0", "u63", "pref", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, 1))
    lines.append(mos("XMPS1", "ps1", "pref", "vdd", "vdd", "pfet_01v8_lvt", RANGE_SOURCE_W, 1))
    lines.append(mos("XMPSS", "u63", "rangeb", "ps1", "vdd", "pfet_01v8", 2, 0.15))
    lines.append(mos("XMS0", "d63", "nbias", "vss", "vss", "nfet_01v8", 2, 1))
    lines.append(mos("XMS1", "ns1", "nbias", "vss", "vss", "nfet_01v8", RANGE_SINK_W, 1))
    lines.append(mos("XMSS", "d63", "range", "ns1", "vss", "nfet_01v8", 2, 0.15))

    lines.append(ruled("centre tap divider"))
    lines.append("* The centre tap sits near a quarter of vdd, which puts vthp and vthn about 150 mV below")
    lines.append("* the shelf output common mode. The error slicer's data pair is kicked down by about as")
    lines.append("* much at the sampling instant, so both of its pairs then see one common mode and the")
    lines.append("* threshold gain stays near 1.")
    lines.append(f"XRD1       vdd     u0      vss sky130_fd_pr__res_high_po_0p35 l={DIVIDER_L[0]}")
    lines.append(f"XRD2       u0      vss     vss sky130_fd_pr__res_high_po_0p35 l={DIVIDER_L[1]}")

    lines.append(ruled("ladder"))
    lines.append("* 63 segments above the centre tap (u1..u63) and 63 below it (d1..d63)")
    taps = [f"u{k}" for k in range(63, 0, -1)] + ["u0"] + [f"d{k}" for k in range(1, 64)]
    for index in range(len(taps) - 1):
        lines.append(f"XRL{index:<7d} {taps[index]:<7s} {taps[index + 1]:<7s} vss "
                     f"sky130_fd_pr__res_high_po_5p73 l={SEGMENT_L}")
    for node in DECOUPLED:
        lines.append(f"XC{node:<8s} {node:<7s} vss     sky130_fd_pr__cap_mim_m3_1 w={DECOUPLING} l={DECOUPLING}")

    for side, leaf in [("p", "u"), ("n", "d")]:
        lines.append(ruled(f"switch tree to t{side}"))
        nodes = ["u0"] + [f"{leaf}{k}" for k in range(1, 64)]
        for level in range(6):
            bit = f"code{level}"
            merged = []
            for pair in range(len(nodes) // 2):
                out = f"t{side}" if level == 5 else f"t{side}{level + 1}_{pair}"
                lines.append(mos(f"XS{side}{level}_{pair}a", nodes[2 * pair], f"{bit}b", out, "vss",
                                 "nfet_01v8_lvt", SWITCH_W[level], 0.15))
                lines.append(mos(f"XS{side}{level}_{pair}b", nodes[2 * pair + 1], f"{bit}t", out, "vss",
                                 "nfet_01v8_lvt", SWITCH_W[level], 0.15))
                merged.append(out)
            nodes = merged

    lines.append(ruled("output followers"))
    lines.append("* Each pmos follower sits in its own n-well tied to its source, so its level shift")
    lines.append("* has no body effect.")
    for side in ["p", "n"]:
        if GATE_CAP:
            lines.append(f"XCG{side:<7s} t{side:<6s} vss     sky130_fd_pr__cap_mim_m3_1 w={GATE_CAP} l={GATE_CAP}")
        lines.append(mos(f"XMB{side}", f"vth{side}", "pref", "vdd", "vdd", "pfet_01v8_lvt", FOLLOWER_BIAS_W, 1))
        lines.append(mos(f"XMF{side}", "vss", f"t{side}", f"vth{side}", f"vth{side}", "pfet_01v8_lvt", *FOLLOWER))
        lines.append(f"XCO{side:<7s} vth{side:<4s} vss     sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_CAP} l={OUTPUT_CAP}")

    lines.append(ruled("wire estimates"))
    lines.append("CWP        vthp    vss     5f")
    lines.append("CWN        vthn    vss     5f")
    lines.append(".ends dac_ladder")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "ip" / "dac_ladder.spice").write_text(netlist())
