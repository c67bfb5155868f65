# ------------------------------------------------------------------
# dac_ladder_gen.py  writes ip/dac_ladder.spice
# ------------------------------------------------------------------
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------ sizes
SEGMENT_L = 0.85           # res_high_po_5p73, about 95 ohm a segment
SPAN_SEGMENTS = 50         # ladder segments in the span resistor, 126/50 of vdd/14 at the taps, 310 mV out at tt
REFERENCE_L = 20.0         # res_high_po_0p35 strip of the reference divider
REFERENCE_STRIPS = 14      # strips from vdd to vss
COMMON_TAP = 10            # strips below the common-mode reference, 0.714 vdd
SPAN_TAP = 13              # strips below the span reference, vdd/14 under vdd
ISOLATION_L = 0.6          # res_high_po_0p69, about 300 ohm from each held output to vthp or vthn
SENSE_L = 100.0            # res_high_po_0p35, about 95 kohm from each held output to the sense node
AMPLIFIER_TAIL_W = 1.6     # nfet_01v8 l=1, 20 uA from the 50 uA unit
AMPLIFIER_PAIR = (4, 1)    # nfet_01v8 w, l
AMPLIFIER_LOAD = (2, 1)    # pfet_01v8_lvt w, l
AMPLIFIER_CAP = 15         # cap_mim_m3_1 side, dominant pole of the common-mode loop
CENTRE_FOLLOWER = (4, 0.5) # nfet_01v8 w, l driving the centre tap
CENTRE_BIAS_W = 0.8        # nfet_01v8 l=1, 10 uA standing current of the centre follower
SPAN_BIAS_W = 0.8          # nfet_01v8 l=1, 10 uA from the 50 uA unit
SPAN_PAIR = (4, 1)         # nfet_01v8 w, l
SPAN_LOAD = (2, 1)         # pfet_01v8_lvt w, l
SPAN_CAP = 8               # cap_mim_m3_1 side, dominant pole of the span loop
SPAN_DEVICE = (40, 0.5)    # pfet_01v8_lvt w, l passing the span current
SWITCH_W = (0.42, 0.6, 1, 1.5, 2, 3)   # nfet_01v8_lvt pass devices, leaf level first
FOLLOWER = (8, 0.5)        # pfet_01v8_lvt w, l, small gate for the switch tree to charge
FOLLOWER_BIAS_W = 14       # pfet_01v8_lvt l=1, 3.5 x the follower reference
FOLLOWER_REFERENCE_W = 1   # nfet_01v8 l=1, 12.5 uA from the 50 uA unit into a w=4 diode
MIRROR_W = 8               # pfet_01v8_lvt l=1 for the 25 uA reference and the ladder source
SINK_W = 2                 # nfet_01v8 l=1 for the 25 uA reference
LADDER_SINK_W = 2.2        # nfet_01v8 l=1, 10 % over the source, so the centre follower only sources
RANGE_SOURCE_W = 8         # pfet_01v8_lvt l=1 added in range 1
RANGE_SINK_W = 2.6         # nfet_01v8 l=1 added in range 1, above 2 because the sink runs near triode there
DECOUPLING = 8             # cap_mim_m3_1 side on the decoupled taps
DECOUPLED = ["u0"]
GATE_CAP = 0               # cap_mim_m3_1 side on each follower gate, none
OUTPUT_CAP = 4.5           # cap_mim_m3_1 side on each held follower output
DIFFERENTIAL_CAP = 6       # cap_mim_m3_1 side from vthp to vthn
THRESHOLD_CAP = 2.5        # cap_mim_m3_1 side from vthp and from vthn to vss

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

    lines.append(ruled("reference divider"))
    taps = {REFERENCE_STRIPS - COMMON_TAP: "vref", REFERENCE_STRIPS - SPAN_TAP: "vx"}
    nodes = ["vdd"] + [taps.get(k, f"r{k}") for k in range(1, REFERENCE_STRIPS)] + ["vss"]
    for k in range(REFERENCE_STRIPS):
        lines.append(f"XRR{k + 1:<7d} {nodes[k]:<7s} {nodes[k + 1]:<7s} vss "
                     f"sky130_fd_pr__res_high_po_0p35 l={REFERENCE_L}")

    lines.append(ruled("span current"))
    lines.append(f"* The ladder current is vdd/14 across {SPAN_SEGMENTS} ladder segments, so the full scale is a ratio of")
    lines.append("* like resistors and follows neither the resistor corner nor the external reference.")
    span = ["vdd"] + [f"x{k}" for k in range(1, SPAN_SEGMENTS)] + ["x"]
    for k in range(SPAN_SEGMENTS):
        lines.append(f"XRX{k:<7d} {span[k]:<7s} {span[k + 1]:<7s} vss "
                     f"sky130_fd_pr__res_high_po_5p73 l={SEGMENT_L}")
    lines.append(mos("XMQT", "qt", "nbias", "vss", "vss", "nfet_01v8", SPAN_BIAS_W, 1))
    lines.append(mos("XMQA", "qa", "vx", "qt", "vss", "nfet_01v8", *SPAN_PAIR))
    lines.append(mos("XMQB", "qo", "x", "qt", "vss", "nfet_01v8", *SPAN_PAIR))
    lines.append(mos("XMQL", "qa", "qa", "vdd", "vdd", "pfet_01v8_lvt", *SPAN_LOAD))
    lines.append(mos("XMQO", "qo", "qa", "vdd", "vdd", "pfet_01v8_lvt", *SPAN_LOAD))
    lines.append(f"XCQ        qo      vdd     sky130_fd_pr__cap_mim_m3_1 w={SPAN_CAP} l={SPAN_CAP}")
    lines.append(mos("XMX", "nref", "qo", "x", "vdd", "pfet_01v8_lvt", *SPAN_DEVICE))

    lines.append(ruled("ladder source and sink"))
    lines.append("* the span current in range 0 and twice it in range 1, about 25 and 50 uA at tt")
    lines.append(mos("XMND", "nref", "nref", "vss", "vss", "nfet_01v8", SINK_W, 1))
    lines.append(mos("XMPN", "pref", "nref", "vss", "vss", "nfet_01v8", SINK_W, 1))
    lines.append(mos("XMPD", "pref", "pref", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, 1))
    lines.append(mos("XMPS0", "u63", "pref", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, 1))
    lines.append(mos("XMPS1", "ps1", "pref", "vdd", "vdd", "pfet_01v8_lvt", RANGE_SOURCE_W, 1))
    lines.append(mos("XMPSS", "u63", "rangeb", "ps1", "vdd", "pfet_01v8", 2, 0.15))
    lines.append(mos("XMS0", "d63", "nref", "vss", "vss", "nfet_01v8", LADDER_SINK_W, 1))
    lines.append(mos("XMS1", "ns1", "nref", "vss", "vss", "nfet_01v8", RANGE_SINK_W, 1))
    lines.append(mos("XMSS", "d63", "range", "ns1", "vss", "nfet_01v8", 2, 0.15))

    lines.append(ruled("output common-mode loop"))
    lines.append("* The amplifier drives the centre tap so that the mean of the two follower outputs sits at")
    lines.append("* 0.714 vdd, where the kicked common mode of vthp and vthn meets that of the ctle_shelf")
    lines.append("* outputs. The follower level shift drops out at every corner, and the amplifier also")
    lines.append("* absorbs the mismatch of the ladder source and sink.")
    lines.append(f"XRSp       fp      cms     vss sky130_fd_pr__res_high_po_0p35 l={SENSE_L}")
    lines.append(f"XRSn       fn      cms     vss sky130_fd_pr__res_high_po_0p35 l={SENSE_L}")
    lines.append(mos("XMAT", "at", "nbias", "vss", "vss", "nfet_01v8", AMPLIFIER_TAIL_W, 1))
    lines.append(mos("XMAR", "ad", "vref", "at", "vss", "nfet_01v8", *AMPLIFIER_PAIR))
    lines.append(mos("XMAS", "ao", "cms", "at", "vss", "nfet_01v8", *AMPLIFIER_PAIR))
    lines.append(mos("XMAD", "ad", "ad", "vdd", "vdd", "pfet_01v8_lvt", *AMPLIFIER_LOAD))
    lines.append(mos("XMAO", "ao", "ad", "vdd", "vdd", "pfet_01v8_lvt", *AMPLIFIER_LOAD))
    lines.append(f"XCA        ao      vss     sky130_fd_pr__cap_mim_m3_1 w={AMPLIFIER_CAP} l={AMPLIFIER_CAP}")
    lines.append(mos("XMAF", "vdd", "ao", "u0", "vss", "nfet_01v8", *CENTRE_FOLLOWER))
    lines.append(mos("XMAB", "u0", "nbias", "vss", "vss", "nfet_01v8", CENTRE_BIAS_W, 1))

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
    lines.append("* The follower current comes from nbias, not from the span current, which falls at high")
    lines.append("* resistance, so that the sense resistors' share of it stays small at every corner.")
    lines.append(mos("XMFR", "fref", "nbias", "vss", "vss", "nfet_01v8", FOLLOWER_REFERENCE_W, 1))
    lines.append(mos("XMFD", "fref", "fref", "vdd", "vdd", "pfet_01v8_lvt", 4, 1))
    lines.append("* Each pmos follower sits in its own n-well tied to its source, so its level shift")
    lines.append("* has no body effect. Its output is held by a capacitor and reaches vthp or vthn through")
    lines.append("* about 300 ohm, so the slicer's kick moves vthp and vthn with the data inputs instead of")
    lines.append("* meeting a follower that pulls up only with its bias current.")
    for side in ["p", "n"]:
        if GATE_CAP:
            lines.append(f"XCG{side:<7s} t{side:<6s} vss     sky130_fd_pr__cap_mim_m3_1 w={GATE_CAP} l={GATE_CAP}")
        lines.append(mos(f"XMB{side}", f"f{side}", "fref", "vdd", "vdd", "pfet_01v8_lvt", FOLLOWER_BIAS_W, 1))
        lines.append(mos(f"XMF{side}", "vss", f"t{side}", f"f{side}", f"f{side}", "pfet_01v8_lvt", *FOLLOWER))
        lines.append(f"XCO{side:<7s} f{side:<6s} vss     sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_CAP} l={OUTPUT_CAP}")
        lines.append(f"XRI{side:<7s} f{side:<6s} vth{side:<4s} vss sky130_fd_pr__res_high_po_0p69 l={ISOLATION_L}")

    lines.append("* vthp and vthn are held against each other far more than against vss, so their common")
    lines.append("* mode moves with the data inputs while their difference stays put.")
    lines.append(f"XCD        vthp    vthn    sky130_fd_pr__cap_mim_m3_1 w={DIFFERENTIAL_CAP} l={DIFFERENTIAL_CAP}")
    lines.append("* The capacitors to vss take the share of the threshold pair's own charge that would")
    lines.append("* otherwise kick vthp and vthn further than the three slicers kick the data inputs.")
    for side in ["p", "n"]:
        lines.append(f"XCT{side:<7s} vth{side:<4s} vss     sky130_fd_pr__cap_mim_m3_1 w={THRESHOLD_CAP} l={THRESHOLD_CAP}")

    lines.append(ruled("wire estimates"))
    lines.append("CWP        vthp    vss     5f")
    lines.append("CWN        vthn    vss     5f")
    lines.append(".ends dac_ladder")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "ip" / "dac_ladder.spice").write_text(netlist())
