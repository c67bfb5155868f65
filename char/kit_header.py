# ------------------------------------------------------------------
# kit_header.py  SKY130 model includes for design-time decks
# ------------------------------------------------------------------
"""Writes the device-model preamble of one corner for decks run outside signoff.

signoff supplies its own header to every bench; this one serves only the
characterisation sweeps and block decks run by hand while sizing.
"""
import argparse
import os
import pathlib

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# name       fet   res   cap   vdd    temp
CORNERS = {
    "tt":   ("tt", "typical", "typical", 1.80, 27),
    "slow": ("ss", "high",    "high",    1.71, 125),
    "fast": ("ff", "low",     "low",     1.89, -40),
}


def header(corner, mismatch=False):
    fet, res, cap, vdd, temp = CORNERS[corner]
    rescap = f"res_{res}__cap_{cap}"
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{fet}.spice",
        f".include {KIT}/continuous/parameters_res_{res_param}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{fet}.spice",
        f".include {KIT}/corners/{fet}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("output")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()
    path = pathlib.Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header(args.corner, args.mismatch))


if __name__ == "__main__":
    main()
