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

The table below gives each figure with the run that made it and where it comes from. The lane,
model, logic and flow figures come from the clean-clone CI run on f2edc9e, which gave the same
figures and codes as the run on 6e9b595 before it. Every block
of the lane ran as transistors: pi and clkbuf from the netlists extracted from their layout
(capacitance only), the others from their schematics (SPICE subcircuits with junction areas and
wire estimates). A transistor run proves no low error rate: it
gives its count of bits. A rate from the model is an estimate, which assumes 0.01 UI RMS random
jitter with Gaussian tails, 0.02 UI dual-Dirac jitter, the loop's tracking error under the jitter
tones, slicer offsets at 3 sigma of their fixed-seed Monte Carlo at the corner and the noise of
`.noise`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 2 GBd, preset B, codes from the logic | 0 of 272 at tt, 0 of 272 at slow, 0 of 272 at fast | 0 | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Eye at the slicer inputs, height | 302 mV at tt, 328 mV at slow, 249 mV at fast | 80 mV at slow | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Eye at the slicer inputs, width | 0.86 UI at tt, 0.84 UI at slow, 0.84 UI at fast | 0.35 UI at slow (0.45 stretch) | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Energy per bit, analog and deserialiser | 8.9 pJ/bit at tt (8.2 at slow, 9.6 at fast) | 20 pJ/bit at tt | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Model that trained the logic against transistors, worse of eye height and width | 11.1 % at tt, 19.4 % at slow, 7.0 % at fast | 20 % | `signoff run`, bench `lane` | model against the lane |
| Error bits high among even samples of a 1 | 34.8 % at tt, 19.7 % at slow (pending), 21.1 % at fast | 20 to 80 % (project row) | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Kickback at each slicer's decision instant, slow ramp | 4.8 mV at tt, 8.0 mV at slow, 8.8 mV at fast | 10 mV (project row) | `signoff run`, bench `model` (kickback runs) | transistors, schematic and extracted pi and clkbuf |
| Estimated BER, log10, worst of presets, tone sets and data slicers | -12.8 at tt, -15.6 at slow, -15.5 at fast | -12 | `signoff run`, bench `model` | model, estimate |
| Estimated BER, log10, preset A, worst of eight seeds trained and tracked with the assumed jitter and offsets on every sample | -6.10 at tt (pending); -12.23 at slow and -7.33 at fast from `make ber-seeds` | -12 (project row at tt) | `signoff run`, bench `model` (tt); `make ber-seeds` (slow, fast) | model, estimate |
| Statistical eye at 1e-12 at the held phase, preset B, both tones | 116 mV and 0.36 UI at tt, 20 mV and 0.32 UI at slow, 81 mV and 0.38 UI at fast | | `signoff run`, bench `model` | model, estimate |
| Estimated BER at half speed, log10 | 0 at tt, 0 at slow, 0 at fast (pending) | -12 (project row) | `signoff run`, bench `model` | model, estimate |
| Error-free data after leaving idle | 1.55 us at every corner | 2 us | `signoff run`, bench `model` | model, wake times from transistor benches |
| Error-free data after leaving idle, wake benches on the nominal front end | 1.55 us at every corner | 2 us (project row) | `signoff run`, bench `restart` | model, wake times and slicer clock spacing from transistor benches |
| Frequency offset tracked | 300 ppm at every corner (one training at the row's offset) | 300 ppm (stretch) | `signoff run`, bench `model` | model, RTL |
| Logic bench cases failed | 3 of 24 (loop error at half speed under both tones on the nominal, slow and fast sets, 0.379, 0.404 and 0.554 UIpp against 0.37, pending) | 0 | `signoff run`, bench `logic` | RTL around the model |
| Logic after the stock flow: routing and antenna violations | 0 and 0 | 0 | `signoff run`, bench `flow` | routed sky130hd netlist |
| Logic's worst setup and hold slack, 5 % derate, over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | setup -0.959 ns at ss_n40C_1v60 (pending), hold +0.114 ns at ff_n40C_1v95 | 0 at 4 ns | `signoff run`, bench `flow` | routed netlist, parasitics extracted at each RC corner |
| Logic's cells, area and power estimate | 3,308 cells after synthesis, 4,125 placed, 76,202 um2 core, 18.5 mW at tt with 0.2 activity (9.2 pJ/bit at 2 GBd, beside the analog figure) | (plan 2 to 4 mW, pending) | `signoff run`, bench `flow` | routed netlist, estimate |
| Unknown outputs after reset with clk_div stopped | 0 | 0 | `signoff run`, bench `logic` | RTL in Icarus |
| CTLE boost at 1 GHz over DC, strongest codes | 17.9 dB at slow | 10 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Half-speed boost against full-rate boost | 0.26 dB worst pair at slow | 1.5 dB at slow | `signoff run`, bench `ctle` | transistors, schematic |
| Interpolator INL, 2 GBd / 1 GBd | 0.80 / 1.01 LSB at tt, 0.85 / 0.86 at slow, 0.95 / 1.24 at fast | 4 LSB after extraction | `signoff run`, bench `pi` (2 GBd) and `model` (1 GBd) | transistors, extracted pi and clkbuf |
| Interpolator smallest step, 2 GBd / 1 GBd | 0.57 / 0.55 LSB at tt, 0.55 / 0.60 at slow, 0.58 / 0.56 at fast | 0.05 LSB after extraction | `signoff run`, bench `pi` (2 GBd) and `model` (1 GBd) | transistors, extracted pi and clkbuf |
| Even-to-odd slicer clock spacing against 1 UI, 2 GBd / 1 GBd | 2.2 / 2.0 ps at tt, 2.9 / 2.3 ps at slow, 1.5 / 1.2 ps at fast | 5 / 10 ps (project rows) | `signoff run`, bench `pi` (2 GBd) and `model` (1 GBd) | transistors, extracted pi and clkbuf |
| Even-to-odd spacing under mismatch, mean +- 3 sigma of 20 samples | -17.3 to 17.5 ps at tt (sigma 5.8 ps, pending) | +-5 ps (project row) | `signoff run`, bench `clock` | transistors, extracted pi and clkbuf, fixed-seed mismatch |
| Interpolator INL with its clock buffers, drawn blocks alone | 0.79 LSB at tt, 0.84 at slow, 0.94 at fast | 4 LSB | `signoff run` of `asabaudlink_clock`, bench `pi` | transistors, extracted pi and clkbuf |
| Area of pi and clkbuf | 5,861 and 4,734 um2 | | `signoff run` of `asabaudlink_clock`, check `lvs` | layout |
| Error slicer's effective threshold gain | 0.91 to 0.99 at tt, 0.88 to 0.93 at slow, 1.01 to 1.10 at fast | 0.8 to 1.2 (project rows) | `signoff run`, bench `threshold` | transistors, schematic |
| Threshold pair against data pair common mode | 15.2 mV at tt, 26.2 mV at slow, 17.6 mV at fast | 30 mV (project row) | `signoff run`, bench `threshold` | transistors, schematic |
| Error bits at odds with the slicer input at the error slicer's decision instant | 0 of 129 at tt, 0 of 140 at slow, 0 of 133 at fast | 0 (project row) | `signoff run`, bench `lane` | transistors, schematic and extracted pi and clkbuf |
| Data slicer offset, mean +- 3 sigma of 20 samples | 6.3 mV at tt (sigma 2.05 mV) | +-15 mV | `signoff run`, bench `slicer` | transistors, schematic, fixed-seed mismatch |

The lane runs 360 PRBS7 bits through the module transmitter, the channel and the pads with every
block as transistors, at the codes that the logic found when it trained on the model at the same
corner, and compares the deserialised words bit by bit after 60 bits of settling. The model bench
takes its parameters from block simulations at the corner, trains the logic in Icarus around the
word-level sample model with presets A and B at both rates, and estimates BER for each data
slicer at its own phase with the loop's tracking error under 1 UIpp at 500 kHz and 0.1 UIpp at
10 MHz, together and each alone. Its front end is the AC response of pads, termination and both
CTLE stages loaded by the slicers, scaled by the receiver's own input impedance on the channel
(checked against the termination's DC deck) and by the line that its kickback runs fit
through the slicers' disturbance of a PRBS7 pattern at their decision instants. These trainings carry the front end's noise
and one fixed-seed draw of the slicer offsets on their samples, but no random or dual-Dirac
jitter, and the estimate adds the assumed jitter and 3-sigma offsets.
At tt the model bench also trains preset A under eight noise and jitter seeds with 0.01 UI RMS
random and 0.02 UI dual-Dirac jitter on every sample and both data slicers at +3 sigma, tracks
each for 125,000 cycles under both tones and judges the worst estimate (`ber_jitter_seeds`).
`make ber-seeds CORNER=slow PRESET=B` runs the same at another corner or preset. The lane's
`model_agreement` compares the lane's eye with that model's eye at the same codes. A pulse fitted
to a transient of the clocked front end is kept for diagnosis outside CI (`make frontend-fit`).
The slicer decks (thresholds, apertures and offsets) are clocked with the edge that the pi bench
measures at the slicer pins.

The interpolator and the clock buffer are drawn by `layout/clock_path.py` (gdstk) and checked by
signoff in their own configuration, `asabaudlink_clock`: Magic's DRC and the kit's KLayout deck,
netgen's LVS, capacitance extraction, and the locked row `pi_inl_drawn` on the drawn blocks alone.
Every bench of the lane's configuration simulates their extracted netlists. pi covers 93.8 x
62.5 um (5,861 um2) and clkbuf 58.2 x 81.3 um (4,734 um2); datasheet section 6 gives the floorplan,
the clock nets' wiring capacitance and the extracted figures. clkbuf's converter was rebuilt
against mismatch with gain ahead of wider first inverters and no duty-cycle loop. Its even-to-odd
spacing under 20 mismatch samples at tt still spans -19.1 to 20.1 ps against +-5 ps
(`clock_spacing_mismatch`, open, with its attempts in the note on clkbuf even-to-odd spacing
under mismatch).

The data slicers carry neutralising dummies from each input to the opposite drain, which cut the
kick that follows their decision three to five times (see the note on the slicer kickback and its
neutralisers). With the drawn clock path the error bits are high on 31.2 and 20.8 % of the
samples of a 1 at tt and slow, but at fast the dLev that the logic finds on the model still lies
above most of the lane's samples of a 1 (12.2 %, `error_bit_share`), after three attempts recorded
in that note. No clear error bit is at odds with the error slicer's decision instant at any
corner. At half speed the half-speed BER counts as 1 (`ber_half`): the Mueller-Muller zero
lies 0.11 to 0.26 UI late of the eye centre at 1 GBd, because both presets leave a first
precursor of about -50 mV there, and under the 500 kHz tone training fails its PRBS check in 8 of
18 runs. Seven changes to the half-speed gains and threshold search were run and none met the
row; they are in the note on the half-speed BER estimate.

With the estimate's own jitter and offsets on the samples, preset A reads log10 BER -6.10 at tt
(`ber_jitter_seeds`, pending), -12.23 at slow and -7.33 at fast, while preset B reads -21.1 to
-36.9 at every corner. With preset A the Mueller-Muller zero lies 0.12 to 0.17 UI late of the
centre of the 1e-12 eye, and over 125,000 cycles the loop's late excursions under both tones
(0.19 to 0.24 UI) pass its late edge, where the 2,500 cycles of the `ber` row read -12.8. Four
groups of changes to the logic (tracking gears, a threshold search late of the loop's code and
two ways of moving the lock with the error slicer's threshold) did not meet the row, and are in
the note on the BER estimate with the estimate's own jitter and offsets on the samples.

CI on a clean clone (`.ci/run`, 8 cores) shares one worker budget: every ngspice run and logic
simulation of every bench, of both configurations and of every planted-fault copy takes one of
8 slots, the flow bench holds 2 of them for its whole run, and `signoff` runs with `-j 8`. The
clean-clone run on f2edc9e took 1,175 s of wall time and 7,586 CPU-s, and never had more
than 8 ngspice runs at once (sampled every quarter second from `/proc`, 4,523 samples).
`asabaudlink_clock` ended in SIGNOFF PASS and `asabaudlink` in SIGNOFF OPEN, with the three
planted faults caught. The table below gives each bench's CPU seconds in that run, summed over
its corners and samples, as `make cpu-table` prints them.

| Configuration | Part | Bench | Runs | CPU-s |
|---|---|---|---|---|
| asabaudlink | rows | model | 3 | 2,618 |
| asabaudlink | rows | lane | 3 | 2,551 |
| asabaudlink | rows | flow | 1 | 904 |
| asabaudlink | rows | clock | 20 | 201 |
| asabaudlink | rows | pi | 3 | 197 |
| asabaudlink | fault pi_cell_outputs_crossed | pi | 3 | 156 |
| asabaudlink_clock | rows | pi | 3 | 148 |
| asabaudlink | rows | logic | 1 | 134 |
| asabaudlink | fault gearbox_word_no_reset | logic | 1 | 133 |
| asabaudlink | rows | threshold | 3 | 123 |
| asabaudlink | rows | restart | 3 | 88 |
| asabaudlink | rows | slicer | 20 | 73 |
| asabaudlink | fault odd_clock_on_even_phase | restart | 3 | 70 |
| asabaudlink | rows | ctle | 1 | 56 |
| all benches | | | 68 | 7,451 |

The rest of the 7,586 CPU-s went to the unit tests, the layout, DRC, LVS and extraction, and
signoff itself. Each lane bench cost 810 to 892 CPU-s, of which its transient took 323 to 366
CPU-s for 320 bits (1.0 to 1.1 CPU-s a bit) and its block simulations and training the rest, the
model bench 718 and 744 CPU-s at slow and fast and 1,156 CPU-s at tt, where its eight seeded
trainings of 125,000 tracked cycles add about 430, and the flow 532 s of wall time on 2 threads.
The runs on 6e9b595 and a109431, without the seeded trainings, gave the same figures and codes on
a machine of the same kind and took 1,185 s and 7,455 CPU-s and 1,480 s and 9,499 CPU-s (lane
transients of 409 to 435 and 515 to 612 CPU-s), so the machine's speed varied by about a third
between runs. The run on 291ec12, without the flow, took 895 s and 5,689 CPU-s. The plan's 30
minutes and 9,000 CPU-s were met in three of these four runs on machines of this kind (8 vCPUs,
reported as AMD EPYC) and missed by 499 CPU-s in one. The
same 320-bit lane deck cost 864 to 978 CPU-s in the clean-clone run on 5e3a694 on the machine of
the earlier runs, where the whole CI took 16,104 CPU-s, and the runs before it 2,429 to 2,505 s
and 16,359 to 16,645 CPU-s, so most of the margin comes from the machine and not from the
benches. The drawn clock path's CI took 4,219 s and 20,460 CPU-s there. The KLU solver halves
the lane transient's CPU time against the old deck at the same load, with every decision as
before (see the note on the lane transient's CPU time), the interpolator and threshold decks
gained KLU, which leaves their figures unchanged, the odd-clock fault reruns the short `restart`
bench (wake benches and the idle exit on the nominal front end) instead of the model bench, the
drawn-block configuration and the pi bench run the 1 GHz table alone, the model bench prints the
500 MHz interpolator rows and the kickback row from its own runs, it trains once at 300 ppm
instead of sweeping, and the lane compares 272 of 320 bits. Cheaper aperture, kickback-pattern
and deserialiser runs were tried and taken out again, because their sub-picosecond changes moved
the codes that the logic trains and the lane then missed `model_agreement` at slow (see the note
on the trained codes moved by sub-picosecond changes of the block runs). On this machine the
logic trained other codes at every corner, with no change in between to what the model reads (tt
9, 3, 40, 3 against 9, 2, 40, 3, slow 9, 0, 54, 59 against 9, 0, 53, 60, fast 12, 0, 30, 43
against 11, 0, 31, 43), and the slow lane's error bits were high on 19.7 % of the even samples
of a 1, below the 20 % of `error_bit_share`, where the earlier run's lane cut at 320 bits read
21.2 %. The PHASE register, from which the lane takes its interpolator code, now moves a cycle
after the lines, and at the end of training at fast it held code 42 where it held 43 before,
with the same lines on every cycle of the training. The fast lane's error bits were then high on
21.1 %.

Rows of the specification that are not met or not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## 2. Running

Two commands do all set-up on a fresh machine that has the tools of section 3.

| Command | What it does |
|---|---|
| `make lane` | builds the Python environment, draws pi and clkbuf, and runs the lane at the typical corner (`signoff sim signoff/asabaudlink.toml lane --corner tt`): block simulations and training of the logic on the model, then the transistor transient with the codes the logic found |
| `make test` | builds the Python environment, draws pi and clkbuf, runs the unit tests, runs `signoff run` on both configurations in `signoff/` side by side and prints `signoff/pending` |

`make lane CORNER=slow` runs the lane at another corner. Before it starts, it prints how long it
takes and where ngspice's log grows. Both commands size the worker budget from the machine's
cores (`WORKERS`, which `make test WORKERS=2` overrides): every ngspice run and every logic
simulation of every bench, configuration and planted-fault copy takes one of that many slots
(`benches/workers.py`), and `signoff` gets the same count as `-j`, so no more simulator runs go
at once than there are cores. The lane bench's runs are served first, because the lane sets the
length of the whole run. `make flow` runs the logic's flow bench alone (the kit's stock
OpenROAD flow in `build/flow` on 2 slots, then timing at ss_100C_1v60, ss_n40C_1v60 and
ff_n40C_1v95). `make ber-seeds CORNER=fast PRESET=A` runs the model bench's
block simulations and its eight seeded trainings at one corner and preset (about 15 minutes on 8
cores). `make logic-parameters` regenerates the slow and fast parameter sets in
`benches/logic/` that the logic bench's corner cases run on, from the model bench's block
simulations at those corners. `make crossed` runs every block's shortest bench at the
crossed corners outside CI. `make frontend-fit CORNER=tt CODES=gdc,gdc2,dac,range,pi` fits the
clocked front end at a lane's codes, for diagnosis. `make layout-png` draws the layout pictures
in `doc/`. `.ci/run` installs the system packages, runs `make test`, and prints each bench's CPU
seconds (`make cpu-table`), its own wall and CPU seconds, and the most ngspice runs that it had at
once, sampled from `/proc` every quarter second, which fails the run when it exceeds the cores.

## 3. Tools

The project needs the sign-off command `signoff`, which judges every row of the specification at
the typical, slow and fast corners and compares the locked limits. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. It also needs ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Icarus
Verilog 13, Yosys with `read_slang`, OpenROAD with the stock flow at `$FLOW_HOME` (the logic's
flow bench), Magic, netgen and KLayout (which signoff runs for DRC, LVS and extraction), and Python 3 with the packages of `requirements.txt` (numpy, scipy, scikit-rf,
matplotlib, pytest, cocotb, gdstk), which `make` installs into `build/venv`.

## 4. Contents

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and `rx_lane.spice`, which only wires them |
| `rtl/` | the logic `rx_logic`, one SystemVerilog module a file, with its description |
| `flow/` | the stock OpenROAD flow's settings for the logic, its constraints and the per-corner timing script that the `flow` bench runs |
| `layout/` | `clock_path.py`, the gdstk script that draws pi and clkbuf (`make layout` writes `build/gds`, never committed) |
| `benches/` | the sign-off benches (`lane`, `model`, `restart`, `logic`, `flow`, `ctle`, `pi`, `clock`, `slicer`), their block decks (the kickback, threshold and aperture runs among them), the worker budget, the cocotb harness and the behavioural stand-ins used while the lane was brought up |
| `model/` | channel, transmitter, reference CTLE, lane parameters, word-level sample model, front end, statistical eye, measurements and plots |
| `char/` | gm/ID and delay sweeps used for sizing, design-time decks of each block, and the crossed-corner runs |
| `signoff/` | the two configurations (`asabaudlink`, the lane; `asabaudlink_clock`, the drawn clock path), their locked limits and the pending list |
| `doc/` | datasheet, design review, bring-up record and design notes |
| `tests/` | unit tests, and the deliberate test bugs in `tests/faults/` |
