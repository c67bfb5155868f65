# ------------------------------------------------------------------
# gmid.py  gm/ID tables of the core devices
# ------------------------------------------------------------------
"""Sweeps Vgs at fixed Vds for each device and length and writes build/char/gmid_<device>.csv."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kit_header import header  # noqa: E402

# device         polarity  shortest l (um)
DEVICES = {
    "nfet_01v8":     ("n",     0.15),
    "nfet_01v8_lvt": ("n",     0.15),
    "pfet_01v8":     ("p",     0.15),
    "pfet_01v8_lvt": ("p",     0.35),
}
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
WIDTH_UM = 4.0
VDS = 0.6
PARAMETERS = ("id", "gm", "gds", "cgg", "vth")


def deck(device, polarity, length, corner):
    width = max(WIDTH_UM, 0.42)
    model = f"sky130_fd_pr__{device}"
    instance = f"@m.xm1.m{model}"
    sign = "-" if polarity == "p" else ""
    saves = " ".join(f"{instance}[{name}]" for name in PARAMETERS)
    return f"""* gm/ID sweep {device} l={length}
{header(corner)}
XM1 d g 0 0 {model} w={width} l={length} ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
vd d 0 {sign}{VDS}
vg g 0 0
.control
set num_threads=1
save {saves}
dc vg 0 {sign}1.8 {sign}0.01
wrdata out.txt {saves}
.endc
.end
"""


def sweep(device, polarity, length, corner, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "sweep.sp").write_text(deck(device, polarity, length, corner))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for {device} l={length}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(workdir / "out.txt")
    vgs = np.abs(data[:, 0])
    columns = {name: np.abs(data[:, 2 * i + 1]) for i, name in enumerate(PARAMETERS)}
    return vgs, columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/char")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    for device, (polarity, shortest) in DEVICES.items():
        rows = []
        for length in (length for length in LENGTHS_UM if length >= shortest):
            vgs, col = sweep(device, polarity, length, args.corner, out / "runs" / args.corner / f"{device}_{length}")
            gm_id = col["gm"] / np.maximum(col["id"], 1e-15)
            ft = col["gm"] / (2 * np.pi * np.maximum(col["cgg"], 1e-18))
            for k in range(len(vgs)):
                if col["id"][k] < 1e-9:
                    continue
                rows.append((length, vgs[k], col["id"][k] / WIDTH_UM, gm_id[k],
                             col["gm"][k] / np.maximum(col["gds"][k], 1e-15), ft[k] / 1e9, col["vth"][k]))
        path = out / f"gmid_{device}_{args.corner}.csv"
        with path.open("w") as handle:
            handle.write(f"# {device} {args.corner} vds={VDS} w={WIDTH_UM}um, magnitudes\n")
            handle.write("l_um,vgs_v,id_per_w_a_per_um,gm_id_per_v,gm_gds,ft_ghz,vth_v\n")
            for row in rows:
                handle.write("%.2f,%.3f,%.5e,%.3f,%.2f,%.3f,%.4f\n" % row)
        print(f"wrote {path} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
