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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 2 GBd, preset B | 0 of 312 at tt, 0 of 312 at slow, 0 of 304 at fast | 0 | `signoff run`, bench `lane` | transistors, schematic |
| Eye at the slicer inputs, height | 330 mV at tt, 367 mV at slow, 227 mV at fast | 80 mV at slow | `signoff run`, bench `lane` | transistors, schematic |
| Eye at the slicer inputs, width | 0.83 UI at tt, 0.86 UI at slow, 0.83 UI at fast | 0.35 UI at slow (0.45 stretch) | `signoff run`, bench `lane` | transistors, schematic |
| Eye width at +-30 mV | 0.77 UI at tt, 0.77 UI at slow, 0.75 UI at fast | (plan: 0.53 UI) | `signoff run`, bench `lane` | transistors, schematic |
| Energy per bit, analog and deserialiser | 7.6 pJ/bit at tt (7.0 at slow, 8.1 at fast) | 20 pJ/bit at tt | `signoff run`, bench `lane` | transistors, schematic |
| CTLE boost at 1 GHz over DC, strongest codes | 19.4 dB at slow | 10 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Half-speed boost against full-rate boost | 1.04 dB worst pair at slow | 1.5 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Interpolator INL | 0.74 to 0.82 LSB | 4 LSB after extraction | `signoff run`, bench `pi` | transistors, schematic (not extracted) |
| Interpolator smallest step | 0.53 to 0.57 LSB | 0.05 LSB after extraction | `signoff run`, bench `pi` | transistors, schematic (not extracted) |
| Data slicer offset, mean +- 3 sigma of 20 samples | 6.2 mV (sigma 2.0 mV) at tt | +-15 mV | `signoff run`, bench `slicer` | transistors, schematic, fixed-seed mismatch |

The lane runs 360 PRBS7 bits through the module transmitter, the channel and the pads with every
block as transistors, and compares the deserialised words bit by bit after 60 bits of settling.
Its codes come from a first-cut search on the model (CTLE AC responses and the interpolator's
phase table simulated at the same corner, and a behavioural Mueller-Muller loop on the pulse
response). The BER, idle-restart and frequency-offset rows, the model's agreement with the
transistors, the logic and its flow are not built yet.

The figures come from one `signoff run signoff/asabaudlink.toml` in `.ci/run` on a clean clone (1812 s on 8 cores). The lane's
Mueller-Muller votes at the model's code (10 early and 29 late at tt) and the error bits that
disagree with the sampled input (28 of 149 at tt) show that the model's phase table and the error
slicer's threshold do not yet match the transistors. Both stand in `signoff/pending`.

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
