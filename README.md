# asabaudlink

asabaudlink is a receive-lane IP for a host ASIC fed by a pluggable optical module. It takes
2 GBd NRZ (1 GBd in half-speed mode) from the pad to a 16-bit word at 125 MHz, in SKY130 at
1.8 V ±5 % from −40 to 125 °C. The equaliser is a parametric chip-to-module CTLE (peaking stage
and low-frequency shelf) for a receiver with no DFE. Timing comes from a baud-rate Mueller-Muller
CDR: one error slicer, clocked at the data phase with a threshold from a resistor-ladder DAC,
serves timing, data-level adaptation and the eye monitor, so the half-rate lane has three
StrongARM slicers and no edge samplers. A current-steering phase interpolator with 64 codes a
clock period takes quadrature clocks, a 2:8 transistor deserialiser feeds the logic, and the
logic trains the lane, closes the timing loop and delivers the words.

```
module Tx (bench)    50 ohm, 800 mVppd, FFE preset A or B, 180 fF pad, AC-coupled
channel (model)      scikit-rf RLGC: host trace, long barrel via, connector, 14 dB at 1 GHz
rx_pad → rx_term → ctle_peak → ctle_shelf ─┬─ slicer_data (clk_e) ─┐
                                           ├─ slicer_data (clk_o) ─┼─ deser ─ dout[7:0], eout[3:0], clk_div
                        dac_ladder ─ vth ──┴─ slicer_err  (clk_x) ─┘
clki±, clkq± (bench) → pi → clkbuf → clk_e, clk_o, clk_x, clk_d, clkb_d    iref (bench) → rx_bias
rx_logic (RTL)       gearbox 8:16, Mueller-Muller loop, dLev, eye monitor, sequencer, PRBS7 checker
```

## 1. Results

The table below gives each figure with the run that made it and where it comes from. Every block
of the lane ran as transistors from its schematic (SPICE subcircuit with junction areas and wire
estimates); nothing is extracted from a layout yet. A transistor run proves no low error rate: it
gives its count of bits. A rate from the model is an estimate, which assumes 0.01 UI RMS random
jitter, 0.02 UI dual-Dirac jitter, the loop's tracking error under the jitter tones, slicer
offsets at 3 sigma of their fixed-seed Monte Carlo at the corner and the noise of `.noise`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 2 GBd, preset B, codes from the logic | 0 of 312 at tt, slow and fast | 0 | `signoff run`, bench `lane` | transistors, schematic |
| Eye at the slicer inputs, height | 294 mV at tt, 326 mV at slow, 237 mV at fast | 80 mV at slow | `signoff run`, bench `lane` | transistors, schematic |
| Eye at the slicer inputs, width | 0.84 UI at tt, 0.83 UI at slow, 0.83 UI at fast | 0.35 UI at slow (0.45 stretch) | `signoff run`, bench `lane` | transistors, schematic |
| Energy per bit, analog and deserialiser | 8.0 pJ/bit at tt (7.5 at slow, 8.7 at fast) | 20 pJ/bit at tt | `signoff run`, bench `lane` | transistors, schematic |
| Model against transistors, worse of eye height and width | 4.8 % at tt, 6.2 % at slow, 1.9 % at fast | 20 % | `signoff run`, bench `lane` | model against schematic |
| Estimated BER, log10, worst of presets, tone sets and data slicers | -163 at tt, -100 at slow, -68 at fast | -12 | `signoff run`, bench `model` | model, estimate |
| Error-free data after leaving idle | 1.55 us at every corner | 2 us | `signoff run`, bench `model` | model, wake times from transistor benches |
| Frequency offset tracked | 1000 ppm at every corner (largest of the sweep) | 300 ppm (stretch) | `signoff run`, bench `model` | model, RTL |
| Logic bench cases failed | 1 of 16 (loop error at half speed under both tones, 0.379 UIpp against 0.37) | 0 | `signoff run`, bench `logic` | RTL around the model |
| Unknown outputs after reset with clk_div stopped | 0 | 0 | `signoff run`, bench `logic` | RTL in Icarus |
| CTLE boost at 1 GHz over DC, strongest codes | 18.5 dB at slow | 10 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Half-speed boost against full-rate boost | 0.55 dB worst pair at slow | 1.5 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Interpolator INL | 0.69 to 0.89 LSB | 4 LSB after extraction | `signoff run`, bench `pi` | transistors, schematic (not extracted) |
| Interpolator smallest step | 0.49 to 0.58 LSB | 0.05 LSB after extraction | `signoff run`, bench `pi` | transistors, schematic (not extracted) |
| Even-to-odd slicer clock spacing against 1 UI | 2.2 ps at tt, 2.6 ps at slow, 2.0 ps at fast | 5 ps (project row) | `signoff run`, bench `pi` | transistors, schematic |
| Error slicer's effective threshold gain | 0.96 to 0.97 at tt, 0.88 to 0.94 at slow, 0.99 to 1.05 at fast | 0.8 to 1.2 (project rows) | `signoff run`, bench `threshold` | transistors, schematic |
| Error bits at odds with the slicer input at the error slicer's decision instant | 0 of 148 at tt, 0 of 137 at slow, 0 of 150 at fast | 0 (project row) | `signoff run`, bench `lane` | transistors, schematic |
| Data slicer offset, mean +- 3 sigma of 20 samples | 6.2 mV at tt | +-15 mV | `signoff run`, bench `slicer` | transistors, schematic, fixed-seed mismatch |

The lane runs 360 PRBS7 bits through the module transmitter, the channel and the pads with every
block as transistors, at the codes that the logic found when it trained on the model at the same
corner, and compares the deserialised words bit by bit after 60 bits of settling. The model bench
takes its parameters from block simulations at the corner, trains the logic in Icarus around the
word-level sample model with presets A and B, and estimates BER for each data slicer at its own
phase with the loop's tracking error under 1 UIpp at 500 kHz and 0.1 UIpp at 10 MHz, together and
each alone. Its eye at the trained codes comes from a transient of the front end with the slicers
clocked, fitted to a linear pulse response, because the slicers' kickback and the termination's
spread over corners are missing from a small-signal response. Its slicer decks (thresholds,
apertures and the front-end fit) are clocked with the edge that the pi bench measures at the
slicer pins (97 ps 20-80 % at tt, 111 ps at slow, 81 ps at fast).

The figures come from one `signoff run signoff/asabaudlink.toml` in `.ci/run` on a clean clone
on 8 cores, which took 3961 s in all. Its check of the specification's rows took 2927 s, the
three lanes being the longest benches (block simulations and training, 12 to 14 min under CI's
load, then 1,507 to 1,752 CPU-s of transient each, 4.2 to 4.9 CPU-s a bit, with the front-end fit
and the error slicer's decision runs beside it), with the model bench at about 25 min a corner
beside them. The faults check then took 891 s and saw all three planted faults fail their rows:
the crossed interpolator cell (`pi_monotonic`), the gearbox without reset (`reset_unknown`) and
the odd slicer clock driven from the even converter phase, which moved the model's
`idle_restart` to 18 us at every corner. CI therefore runs more than twice as long as the 30
minutes it aims at.

At the codes the logic found, the transistors' Mueller-Muller votes balance at tt (19 early,
20 late) and fast (21, 20) and lean early at slow (33, 6). The error slicer decides on its input
after its clock's mid-crossing, so the lane measures that instant and the threshold there at its
own DAC code (held, rising and falling inputs in the threshold deck: 15 ps and 194 mV at tt,
29 ps and 198 mV at slow, 1 ps and 178 mV at fast) and checks every error bit at it: no clear
error bit was at odds (0 of 148 at tt, 0 of 137 at slow with 22 of the error bits high, 0 of 150
at fast; row `error_bit_agreement`). At tt and fast every error bit was low, so there the check
bounds only the top of the samples. Read at the mid-crossing against the threshold table instead,
14 and 17 would be at odds at tt and slow, because a falling input reads lower at the decision
than at the edge (see the note on the error bits that follow the input after the clock edge).
The logic bench fails 1 of its 16 cases: under both jitter tones at half speed the loop
error is 0.379 UIpp against the budget of 0.37 UIpp.

Rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## 2. Running

Two commands do all set-up on a fresh machine that has the tools of section 3.

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment and runs the lane at the typical corner (`signoff sim signoff/asabaudlink.toml lane --corner tt`): block simulations and training of the logic on the model, then the transistor transient with the codes the logic found |
| `make test` | builds the Python environment, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make lane CORNER=slow` runs the lane at another corner. Before it starts, it prints how long it
takes and where ngspice's log grows. `make crossed` runs every block's shortest bench at the
crossed corners outside CI. `.ci/run` installs the system packages and then runs `make test`.

## 3. Tools

The project needs the sign-off command `signoff`, which judges every row of the specification at
the typical, slow and fast corners and compares the locked limits. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Icarus
Verilog 13, Yosys with `read_slang`, and Python 3 with the packages of `requirements.txt`
(numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), which `make` installs into `build/venv`.

## 4. Contents

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and `rx_lane.spice`, which only wires them |
| `rtl/` | the logic `rx_logic`, one SystemVerilog module a file, with its description |
| `benches/` | the sign-off benches (`lane`, `model`, `logic`, `ctle`, `pi`, `threshold`, `slicer`), their block decks, the cocotb harness and the behavioural stand-ins used while the lane was brought up |
| `model/` | channel, transmitter, reference CTLE, lane parameters, word-level sample model, front end, statistical eye, measurements and plots |
| `char/` | gm/ID and delay sweeps used for sizing, design-time decks of each block, and the crossed-corner runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, bring-up record and design notes |
| `tests/` | unit tests, and the deliberate test bugs in `tests/faults/` |
