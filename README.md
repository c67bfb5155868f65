# asabaudlink

asabaudlink is a receive-lane IP for a host ASIC fed by a pluggable optical module. It takes
2 GBd NRZ (1 GBd in half-speed mode) from the pad to a 16-bit word at 125 MHz, in SKY130 at
1.8 V ±5 % from −40 to 125 °C. The equaliser is a parametric chip-to-module CTLE (peaking stage
and low-frequency shelf) for a receiver with no DFE. Timing comes from a baud-rate Mueller-Muller
CDR: one error slicer, clocked at the data phase with a threshold from a resistor-ladder DAC,
serves timing, data-level adaptation and the eye monitor, so the half-rate lane has three
StrongARM slicers and no edge samplers. A current-steering phase interpolator with 64 codes a
clock period takes quadrature clocks, and a 2:8 transistor deserialiser feeds the logic.

```
module Tx (bench)    50 ohm, 800 mVppd, FFE preset A or B, 180 fF pad, AC-coupled
channel (model)      scikit-rf RLGC: host trace, long barrel via, connector, 14 dB at 1 GHz
rx_pad → rx_term → ctle_peak → ctle_shelf ─┬─ slicer_data (clk)  ─┐
                                           ├─ slicer_data (clkb) ─┼─ deser ─ dout[7:0], eout[3:0], clk_div
                        dac_ladder ─ vth ──┴─ slicer_err  (clk)  ─┘
clki±, clkq± (bench) → pi → clkbuf → clk, clkb          iref (bench) → rx_bias → tails, vcm
logic (RTL, not built yet)   gearbox 8:16, Mueller-Muller CDR, sequencer, PRBS7 checker
```

## 1. Results

The table below gives each figure with the run that made it and where it comes from. Every block
of the lane ran as transistors from its schematic (SPICE subcircuit with junction areas and wire
estimates); nothing is extracted from a layout yet. A transistor run proves no low error rate: it
gives its count of bits.

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## 2. Running

Two commands do all set-up on a fresh machine that has the tools of section 3.

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and runs the whole transistor lane at the typical corner (`signoff sim signoff/asabaudlink.toml lane --corner tt`) |
| `make test` | builds the Python environment, runs the unit tests, runs `signoff run signoff/asabaudlink.toml` at every corner and prints `signoff/pending` |

`make lane CORNER=slow` runs the lane at another corner. `.ci/run` installs the system packages
and then runs `make test`.

## 3. Tools

The project needs the sign-off command `signoff`, which judges every row of the specification at
the typical, slow and fast corners and compares the locked limits. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), and
Python 3 with the packages of `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest),
which `make` installs into `build/venv`.

## 4. Contents

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and `rx_lane.spice`, which only wires them |
| `benches/` | the sign-off benches (`lane.py`, `ctle.py`, `pi.py`, `slicer.sp`) and the behavioural stand-ins used while the lane was brought up |
| `model/` | channel, transmitter, reference CTLE, first-cut Mueller-Muller loop and code search, measurements |
| `char/` | gm/ID and delay sweeps used for sizing, and design-time decks of each block |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, bring-up record and design notes |
| `tests/` | unit tests of the model and the measurements |
