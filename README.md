# RENDA

RENDA is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for
supply and sensor monitoring, on IHP SG13G2 with 1.2 V sg13_lv devices. It samples at 20 MHz and is
built for 12-bit words at 312.5 kS/s (OSR 64) after a sinc3 decimator and power-on offset
calibration. Each input pin spans 0 to 1.0 V about 0.5 V against a 1.0 V reference. The first
integrator uses correlated double sampling with input offset storage, so the OTA's offset and flicker
noise are stored on a capacitor in one phase and cancelled in the next.

This release holds the whole modulator on transistors: both integrators on one folded-cascode OTA
with gain-boosted cascodes, the comparator, the clock generator and the bias generator. The OTA and
the first integrator are drawn, pass DRC and LVS, and are simulated extracted in every bench that
contains them. The sinc3 decimator and the calibration logic are in RTL with a self-checking bench
and go through the stock OpenROAD flow at 20 MHz. A real-number model of the loop takes each
corner's measured block behaviour into the long records (SNDR, calibration), and the datasheet is in
`doc/datasheet.rst`.

```
            +-------------+    +-------------+    +------------+  DOUT  +-------+   +-------------+
INP,INN --->| integrator1 |--->| integrator2 |--->| comparator |------->| sinc3 |-->| calibration |--> DATA
            | CDS, 0.2    |x1  | ping-pong,  |x2  | StrongARM, |   |    | D=64  |   | 16-word avg |
            +-------------+    | 0.5 / 0.25  |    | SR latch   |   |    +-------+   +-------------+
              ^  ^  ^          +-------------+    +------------+   |       (rtl/, renda_digital)
              |  |  +---- DAC (VREFP/VREFN) <----------------------+
              |  +------- clockgen: P1 P1D P2 P2D and complements, EVEN, STROBE
              +---------- biasgen: IB1 IB2, VCMI, VOCM (TRIM[3:0] rhigh ladder)
```

## Results

Every figure below is from the clean-clone CI run of commit 29144a5, in which `ota` and `integrator1`
are simulated from their drawn layout with capacitance-only extraction (extracted) and the other
blocks from their schematics with junction areas and estimated wire loads. The model rows are the
real-number model with each corner's block parameters, themselves simulated extracted. The corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C).
The full table, with every corner, is in `build/signoff/renda/spec/table.md` after `make test`, and
`doc/datasheet.rst` gives minimum, typical and maximum for each figure.

| Figure | Limit | Result | Corner | Netlist, bench |
|---|---|---|---|---|
| Model SNDR, -6 dBFS, full-precision words after calibration | at least 70 dB (stretch 74) | 72.9 to 73.9 dB, 2.9 dB of margin at ff_hot | all four | model, `model` |
| Model SNDR on 12-bit words | | 66.7 to 67.0 dB | all four | model, `model` |
| Model offset after calibration, 1 mV of either sign | at most 1 LSB | 0.032 to 0.036 LSB | all four | model, `model` |
| Model sinc3 words against the numpy sinc3 | 0 | 0 | all four | model, `model` |
| Model against transistors, ones in 256 clocks | at most 1% of the clocks | 0 to 0.39% | all four, three inputs | extracted and model, `modulator` |
| Ones-density error at vind = -0.5, 0, 0.5 V | at most 2% | 0 to 0.78% | all four | extracted, `modulator` |
| First and second integrator swing | at most 0.6 V | 0.201 to 0.521 V, 0.248 to 0.367 V | all four | extracted, `modulator` |
| Power while converting | at most 2 mW | 1.804 to 1.807 mW | tt | extracted, `modulator` |
| OTA gain, stage-one and stage-two load | at least 50 dB | 62.6 to 67.4 dB, 66.9 to 74.8 dB | all four | extracted, `ota_ac` |
| OTA phase margin, stage one and stage two | at least 60 deg | 83.7 to 86.6 deg, 79.6 to 84.0 deg | all four | extracted, `ota_ac` |
| OTA swing at 40 dB gain | at least 0.6 V | 0.677 to 0.941 V | all four | schematic copy of the OTA core, `ota_ac` |
| Offset-storage and common-mode loop margins | at least 45 deg | 73.3 to 80.9 deg, 71.5 to 78.2 deg | all four | extracted, `ota_ac` |
| OTA input capacitance at X | at most 200 fF | 43.0 to 46.3 fF | all four | extracted, `ota_ac` |
| Booster loop phase margin, worst of four | at least 60 deg | 56.0 deg (ff_hot, open), up to 66.9 deg | all four | booster copies in the extracted loop, `ota_ac` |
| Slowest booster over the main crossover | at least 1.2 | 0.72 to 0.77 (open) | all four | as above, `ota_ac` |
| Folding nodes after a supply ramp | at most 5 mV | 14.0 mV at ff_hot (open), 4.9 mV at ss_cold | ss_cold, ff_hot | extracted, `ota_start` |
| Full-scale step, settling to 0.05% | at most 22 ns | 10.0 to 22.02 ns, 0.02 ns over at ss_cold (open) | all four | extracted, `settle` |
| Output common mode 15 ns into that step (project row) | at most 5 mV | 0.96 to 12.8 mV (open at ss_cold) | all four | extracted, `settle` |
| Thermal-noise SNR, -6 dBFS (estimate from .noise, weight on X with the S/F parasitic) | at least 80 dB | 74.8 to 79.1 dB (open) | all four | extracted, `noise` |
| Stage-one output at the end of P1 after a 1.5 V step | at most 50 mV | 0.24 to 0.54 mV | all four | extracted, `int1_step` |
| X less the offset after that step | at most 0.1 mV | 0.0008 to 0.240 mV (open at ss_hot) | all four | extracted, `int1_step` |
| OTA tail Vsd and X common mode in CAL | at least 0.2 V, at most 0.35 V | 0.180 V (open), 0.300 V | ss_cold | extracted, `cal_cm` |
| Stage-one offset, 30 mismatch samples, 3 sigma about the mean | within 1 mV (stretch 0.5) | -0.39 to 0.54 mV | tt | extracted, `offset` |
| Bias start-up after VDD passes 90% | at most 10 us | 0 to 0.28 us | all four | schematic, `startup` |
| Comparator decision on 1 mV | at most 5 ns | 0.36 to 1.03 ns | all four | schematic, `comparator` |
| Clock non-overlap and bottom-plate delay | at least 0.5 ns each | 0.65 to 1.19 ns, 0.68 to 1.20 ns | all four | schematic, `clocks` |
| Input switch, largest terminal-pair voltage | at most 1.65 V | 1.35 to 1.49 V | all four | schematic, `bootswitch` |
| Logic bench failures, checks, unknown outputs | 0, at least 100, 0 | 0, 1896, 0 | | RTL, `logic` |
| Logic setup and hold slack at 20 MHz, 5% derate | at least 0 ns | 12.96 ns, 0.125 ns | slow and fast libraries | routed, `flow` |
| Logic route and antenna violations | 0 | 0, 0 | | routed, `flow` |

Rows that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints. The attempts at each missed row are in `doc/failures.rst`, and the
runs at the crossings of supply, temperature and passives in `doc/crossings.rst`.

### CPU time per run

Measured with `/usr/bin/time` or the benches' own child-process time on single `signoff sim` runs on
a shared 8-core machine, so each figure may be about 20% off. Runs on the same deck differed by about
12% from one another. The lines for the drawn cells are on the merged extracted netlists.

| Bench | CPU seconds a run |
|---|---|
| `modulator` | transistor deck 1199 to 1291 extracted on the mirrored cells (the twelve runs of the CI run of 29144a5, 8 cores busy); the command bench adds the gain deck and the model, about 20 s |
| `offset`, one sample | 79 to 83 (schematic), about 75 (extracted) |
| `model` | about 105 to 110 extracted on commit 7ebcb04 (gain deck 4 to 5, settling deck 54 to 59, `noise` deck 29 to 32, model runs 15) |
| `int1_step` | 58 to 61 |
| `settle` | 54 to 55 (schematic), 61 to 66 (extracted) |
| `cal_cm` | 37 to 47 |
| `ota_ac` | 49 (extracted) |
| `ota_gain` (extracted `ota`) | about 50 to 80 |
| `ota_start` | 44 to 50 |
| `noise` | 28 (extracted, tt), 34 (extracted, ff_hot) |
| `clocks` | 23 to 28 |
| `flow` | 337 (5 min 31 s of wall time on 2 cores) |
| `comparator`, `startup`, `bootswitch`, `logic` | under 10 |
| `powerup` (outside CI, ss_cold) | 4237 (84 min of wall time) |

Each shortened bench was compared with its earlier setting, and a setting was kept only where no
figure moved by more than a tenth of its margin. The first five lines were run on the first
transistor cut (the OTA of commit a0e1d47), the rest on the boosted OTA of commit d43077c:

| Bench | Setting kept | Figure, corner: before, after |
|---|---|---|
| `settle` | 20 ps step from 2 ns before to 50 ns after P2 starts, 1 reset and 8 lead-in clocks, trapezoidal | settle_ns, tt: 20.015, 20.029 ns; ss_cold: 42.864, 42.949 ns |
| `offset` | 2 reset clocks, trapezoidal, 0.5 ns step | offset_mv, tt: 0.0394, 0.0383; seed 1: -0.2345, -0.2374; seed 2: -0.0439, -0.0445 mV |
| `int1_step` | trapezoidal, 0.5 ns step | x_error_mv, ss_cold: 0.05708, 0.05630 mV; p1_out_mv, ss_cold: 0.1666, 0.164 mV |
| `cal_cm` | trapezoidal, 0.5 ns step, 2 read clocks | ss_cold: x_cm_v 0.30807, 0.30810 V; tail_vsd_v 0.19272, 0.19269 V |
| `clocks` | 20 ps step over the ninth clock only | nonoverlap_ns and delay_ns, tt and ff_hot: under 0.1 ps |
| `offset` | chgtol 0.03 fC and KLU | offset_mv, four samples at tt: moves of 0.0012 to 0.0056 mV; CPU 106 to 129 s down to 79 to 83 s |
| `int1_step` | chgtol 0.1 fC and KLU | x_error_mv, ss_cold: 0.00556, 0.00450 mV; tt: 0.00018, 0.00038 mV; CPU 102 to 60 s |
| `cal_cm` | chgtol 0.1 fC and KLU | ss_cold: x_cm_v 0.27657, 0.27677 V; tail_vsd_v 0.20469, 0.20449 V; CPU 74 to 37 s |
| `ota_start` | trapezoidal, chgtol 0.1 fC | boost_error_mv, ff_hot: 14.069, 14.068 mV; ss_cold: 3.440, 3.483 mV; CPU about 105 to 44 s |
| `modulator` | trtol 10 and KLU | vind = 0.5 V: 192 ones before and after at tt, ss_cold and ff_hot; vind = -0.5 V, tt: 64 and 64; vind = 0, tt: 129 and 127 ones, density_error_pct 0.78125 both; int1_swing moved 6.1 mV at most against an allowance of 9.0 mV; CPU 1278 to 1171 s at tt, 1330 to 1065 s at ss_cold |

These were tried and not kept: a shorter modulator lead-in (the ones count moves between 191 and 193
with it), trapezoidal integration in the modulator (x1 about 5 mV off and int2_swing 49 mV off on a
40-clock cut), a charge tolerance above 0.01 fC in the modulator (timestep too small at VREFP), 0.1 fC
in the offset bench (one sample moved 0.038 mV against 0.013 mV), a 2 ns step limit (slower) and an
abstol of 0.1 nA (1% fewer iterations). In `settle`, a 0.1 fC charge tolerance moved settle_ns by
0.014 ns at tt and 0.001 ns at ss_cold on the schematic, but it stopped the extracted first
integrator at ss_cold with a timestep too small, and KLU stopped it at its first timepoint, so
`settle`, which also runs on that netlist, uses neither. The other benches with KLU or a looser
charge tolerance will need the same check before they run on extracted netlists.

The modulator's bit sequence parts from the earlier one after some clocks with any change of the
numerics, because the first decisions after reset are made on a few millivolts at x2. The counts and
swings stayed within their allowances, but int1_swing moves with the sequence.

`.ci/run` prints its own wall and CPU time on its last line. The clean-clone CI run of 29144a5 (empty
HOME, 8 cores) took 48 min 46 s of wall time and 350.0 CPU-minutes, inside the 60-minute limit and
above the aim of 240 CPU-minutes. It ended SIGNOFF OPEN for `renda`, with every failed row listed in
`signoff/pending`, and SIGNOFF PASS for `ota` and `integrator1`. All twelve modulator runs completed
without the node shunt that the bench carried before the redraw.
A 2-core machine needs at least 115 minutes for the twelve modulator decks alone, so CI on 2 cores
stays out of reach and is not met.

## Layout

`make layout` runs `layout/renda.py`, which draws both cells from the kit's PCells at planned
coordinates and writes `build/layout/ota.gds` and `build/layout/integrator1.gds`. Each cell is one
half drawn once and placed again mirrored about its axis, so the two sides have exactly the same
geometry, and only straps on the axis tell side P from side N. Device sizes and unit counts are read
from the schematics, so LVS follows the circuit. The script places nothing by search: where a group
must clear the risers of another, its offset is written down and checked. The GDS files are built,
never committed.

| Cell | Size | Contents |
|---|---|---|
| `ota` | 129.3 x 143.8 um (18,584 um²) | Input pair ABBA on the axis, sinks and top sources interdigitated so that each device's centroid is on the axis, tail in two halves, each side's cascodes, boosters and CMFB in its own half, bias on the axis, the four 2 pF decoupling capacitors as a 2 x 2 block below. Inputs and outputs leave the top on Metal3, every other port is a Metal4 strap across the cell |
| `integrator1` | 319.0 x 325.5 um (103,806 um²) | `ota` on the axis. Each half holds its 42 units of 0.2 pF in 6 rows of 7 columns (Coff nearest the axis, then Cls, Cf, Cs in the middle column with Cf around it) inside a ring of VSS dummies, with X, S, K and F on the top plates. Under the array, one switch row for X, K, S, F and L, one for the DAC, reset and CAL switches, and the bootstrapped switch beside the OTA in its isolated p-wells. RBP and RBN sit left of side N between VSS straps |

The area aim of 0.06 mm² for `integrator1` and the aim of a script of 300 to 400 lines (it has
1,361) are not met, and both are open in `signoff/pending`.

![ota](doc/layout_ota.png)

![integrator1](doc/layout_integrator1.png)

Each cell has its own configuration of kind analog, which runs DRC, LVS and capacitance-only
extraction, and judges one row on the extracted cell alone: `signoff/ota.toml` the OTA's DC gain
under the stage-one load with its own CMFB clocked (`ota_gain`), and `signoff/integrator1.toml` the
full-scale settling of stage one (`settle`). Both simulate Magic's netlist as signoff extracts it.

`signoff/renda.toml` lists both cells with their layouts, so every bench that contains `ota` or
`integrator1` simulates them extracted, stage two's OTA included. `make extracted` (which `make test`
runs) extracts both cells with `signoff extract` and then merges the parallel fingers that Magic
extracts one by one into single devices with `ng` (`renda/fingers.py`). Every capacitor is kept. The
merged netlists are what `renda.toml` names as `extracted`, and signoff's own pex check compares them
with Magic's. The merge halves the simulation time, and on the same layout at tt it moved the
figures as below.

| Bench | Figure | Magic's netlist | Merged |
|---|---|---|---|
| `settle` | settle_ns | 26.99 ns | 26.67 ns |
| `ota_ac` | pm_int1_deg, pm_int2_deg | 85.2, 89.7 deg | 84.4, 88.8 deg |
| `ota_ac` | cin_ff | 82.4 fF | 71.6 fF |
| `ota_ac` | boost_ugf_ratio | 1.03 | 0.90 |
| `noise` | thermal_snr_db | 77.69 dB | 77.33 dB |
| `ota_start` | boost_error_mv | 5.91 mV | 5.87 mV |
| CPU a run | `settle`, `ota_ac`, `noise` | 112, 115, 83 s | 61, 49, 36 s |

`make extracted` then prints the wiring report of the first integrator (`renda/wiring.py`). It sums
the extracted capacitors on X, S, F and K of each side, and on the S/F node that joins in P2, splits
each sum into capacitance to VSS and coupling, and judges it against the wiring budgets of the
architecture's floor plan. It also lists every node of either cell that reaches no device, only
capacitors. A node inside a resistor's outline, which the layout script writes beside the GDS, is
that resistor's body, which Magic extracts as a node of its own; any other such node is floating
metal and is printed as missed. A missed budget is printed and listed in `signoff/pending` but does
not stop the build, while a missing file, net or unreadable line does. On the layout of 87cdd54 it
reads:

| Node | Side P | Side N | P - N | Budget |
|---|---|---|---|---|
| X | 34.4 fF | 34.8 fF | -0.4 fF | 50 fF a side, matched within 1 fF (met) |
| S | 54.4 fF | 54.4 fF | -0.04 fF | matched within 1 fF (met) |
| F | 76.1 fF | 76.1 fF | 0 fF | |
| K | 25.4 fF | 25.4 fF | 0 fF | matched within 1 fF (met) |
| S/F | 108.6 fF | 108.6 fF | -0.04 fF | 100 fF a side (missed) |

Of the S/F figure, 36 fF is F to OUTP at the rims of the Cf units and 23 fF is S to VSS under the
Coff bottom plates. The two capacitance-only nodes of `integrator1` are the bodies of RBP and RBN,
and neither cell has floating metal.

The `ota_ac` differential loops use the whole `ota` cell, so they are extracted; its common-mode,
booster and swing copies are built from the OTA's subcircuits and stay on the schematic. The
`noise` bench prints each device group's share of its two readouts in place of the OTA's noise
factor, whose schematic copy reached its operating point only through ngspice's transient fallback
at ss_cold.

## Logic

`rtl/` holds the decimator and the calibration as synthesisable SystemVerilog, joined in
`renda_digital`. The sinc3 is a CIC of order 3 with decimation 64 on 0/1 bits and a 19-bit word.
After its reset the calibration holds RST for 256 clocks (four words) with CAL asserted, discards
four words, sums sixteen and stores the sum as their mean with 4 fraction bits, releases CAL,
discards four more words, and from the 29th word on subtracts the stored offset from every word.
Both outputs are rounded and saturated after the subtraction, in two's complement with mid-scale at
0.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 20 MHz sampling clock |
| rst_n | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| dout | in | 1 | modulator bitstream, registered on the falling edge of clk |
| rst | out | 1 | integrator reset to the modulator, high for 256 clocks after reset |
| cal | out | 1 | calibration to the modulator, high for 1536 clocks after reset |
| data | out | 16 | word after the offset subtraction, rounded and saturated to -32768 to 32767 |
| data12 | out | 12 | the same word rounded to 12 bits, saturated to -2048 to 2047 |
| valid | out | 1 | one-clock strobe for each word, from the 29th word on |

`make logic` (or `signoff sim signoff/renda.toml logic`) compiles the RTL with
`benches/logic_tb.sv` in Icarus. The bench compares every sinc3 word with a direct convolution by the
190-tap kernel, checks the RST and CAL timing and the stored sum, drives all-ones and all-zeros
streams after a stored offset of 1 mV of either sign, and counts unknown outputs after reset. It
printed 1896 checks with no failure and no unknown output on commit 6b1d0e8. The planted fault
`tests/faults/logic_unsigned_rounding.patch` declares the 12-bit word unsigned, and the bench then
reports 308 failures.

## Model

`model/renda_model.sv` is a real-number SystemVerilog version of the loop equations,
x1[n+1] = x1[n] + 0.2 (u[n] - v[n] Vref), x2[n+1] = x2[n] + 0.5 x1[n] - 0.25 v[n] Vref and
v[n] = sign(x2[n]), with what the corner benches measure added to it:
- each integrator's leak from the OTA's DC gain under its own load (`benches/model_ota.sp`);
- incomplete settling of stage one, as slewing followed by one time constant, fitted to the error
  that `settle` reads from 15 and from 22 ns after P2 starts on (the largest error to the end of P2);
- clipping of both integrators at the OTA's swing at 40 dB gain (`benches/model_ota.sp`);
- input-referred thermal noise from `.noise` (`benches/noise.sp`, the deck of the `noise` bench), an
  estimate, drawn from a seeded Gaussian generator;
- an injected stage-one offset and a comparator offset.

`model/model_tb.sv` drives the model through the same `renda_digital` RTL and writes the bitstream,
the sinc3 words and the calibrated words. Two command benches run it. At each corner the `model`
bench (`renda/model.py`) simulates the three parameter decks on that corner's netlists, with `ota`
and `integrator1` extracted, and then runs the model for a -6 dBFS sine of 16384 words after
calibration (sndr_db on full-precision words, sndr12_db on 12-bit words), compares every sinc3 word
with the numpy `renda.sinc3` on the same bitstream (sinc3_mismatch_words), and injects a 1 mV offset
of each sign into a calibrated run (cal_residual_lsb, in 12-bit LSB). The `modulator` bench
(`renda/modulator.py`) runs the transistor deck, then the gain deck, and then the noise-free model
from the same reset and 16-clock lead-in, without offsets and with complete settling. With and
without the settling figures of `settle`, the model gave the same ones count at all four corners and
all three inputs (model bench runs on commit 7ebcb04), so that deck is left out of the twelve
modulator runs. It prints the ones density, swings and
power of the transistors and both agreement figures. No bench reads another bench's results.

The planted circuit fault for the model, `tests/faults/ota_cascode_bias_width.patch`, draws the
OTA's cascode-bias diode MB9 at a tenth of its width. Its `[[fault]]` redraws and extracts the cells
in the copy, because the layout is drawn from the schematic. On single runs before CI it pulled the
OTA's 40 dB swing to 0.49 V at ss_cold and the model SNDR there to 61.3 dB, so `model_sndr` catches
it at ss_cold. At tt the swing stays at 0.65 V and the SNDR at 73.2 dB, so the other corners do not.

`make sweeps` runs the model at tt outside CI over comparator offsets of -1, 0 and 1 mV and int1
offsets of -0.2, 0 and 0.2 mV at vind = -0.5 V, and over DC inputs from -1.0 to 1.0 V after
calibration. The datasheet records both.

`make powerup` runs the whole modulator on transistors at ss_cold with VDD ramped from 0 V in 1 us,
and with RST and CAL driven by the RTL of `renda_digital` inside ngspice (d_cosim with Icarus,
`renda/powerup.py` and `benches/powerup.sp`). It prints when RST falls, how far VCMI and VOCM still
are from their final values at that moment, and the integrator peaks and ones density over the 40
clocks after it, with CAL still asserted. On commit 338df7c it read RST falling at 14.86 us (258
clocks after rst_n at 2 us), VCMI and VOCM within 7.0 and 16.8 mV, peaks of 0.43 and 0.29 V and a
ones density of 0.503, so the bias has started and the loop converts before the first averaged
word. Both of these runs are configured in `signoff/outside/outside.toml`.

## Flow

`flow/run.sh` runs the stock OpenROAD-flow-scripts flow (`$FLOW_HOME`, default `/opt/orfs/flow`) on
`renda_digital` with `flow/config.mk` and `flow/constraint.sdc`: sg13g2_stdcell, a 50 ns clock,
repair at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, and a fixed router seed. It
then times each corner in its own OpenROAD session on the routed design and its parasitics with a
5% early and late derate, and runs the antenna check. It prints the worst setup and hold slack of
both corners, the period, the derate, the detailed-route violations and the antenna violations. It
is the `flow` command bench of `signoff/renda.toml`, and `make flow` runs it alone. The flow's own
`make lvs` fails as installed, and signoff does not need it, so it is not run.

On commit c4a0a4d, `signoff sim signoff/renda.toml flow` took 5 min 31 s of wall time and 5.6
CPU-minutes with the flow on 2 cores. It placed 2060 cells (29,925 um², fill cells not counted) and
read a setup slack of 12.96 ns (the DOUT input at the fast corner), a hold slack of 0.125 ns, no
route violations and no antenna violations.

## Set-up

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models and their OSDI libraries under `$PDK_ROOT`.
- python3 with numpy and pytest (CI installs both in `build/venv`).
- Icarus Verilog (`iverilog`, `vvp`) for the logic bench and the model.
- OpenROAD-flow-scripts with the IHP SG13G2 platform, OpenROAD and Yosys with read_slang, for the
  flow bench.
- matplotlib, for `make datasheet` only, which CI does not run.
- KLayout's Python module with the kit's PCell library, for `make layout`. The Makefile takes
  `$PYTHON_EXE`, and CI installs the module in `build/venv` where that has none.

Two commands do all the work:

    make          # the whole modulator at typical: ones density, integrator swings and power per input
    make test     # what CI runs: the layout and its extraction, signoff run on each configuration, pytest

On a fresh clone `make` first draws and extracts `ota` and `integrator1`, because every bench target
depends on the extracted netlists, which are remade when the layout script or a drawn cell's
schematic changes. One bench at one corner runs with `make BENCH CORNER=ss_cold`, for the benches `startup clocks
bootswitch comparator ota_ac ota_start settle offset noise int1_step cal_cm modulator model logic
flow`. `make crossings` runs each block's shortest bench at the crossings, `make sweeps` the
model's sweeps and `make powerup` the power-up run at ss_cold, all outside CI. `make datasheet RUN="..."` redraws the datasheet's curves from the
run folders of the last `make test`. CI calls `.ci/run`,
which installs what is missing and runs `make test`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `integrator1`, `bootswitch`, `integrator2`, `comparator`, `clockgen`, `biasgen`, and the top level `modulator` |
| `benches/` | ngspice testbenches, one for each row of the specification on transistors and one for each project check |
| `renda/` | numpy measurement code: ones density, SNDR, the numpy sinc3, the `modulator`, `model` and sweep command benches; `fingers.py` merges the parallel fingers of an extracted netlist |
| `model/` | the real-number model and its testbench around the RTL |
| `flow/` | the flow script, its ORFS configuration and the SDC |
| `signoff/` | `renda.toml` (benches, cells, faults, project checks), `ota.toml` and `integrator1.toml` (the drawn cells alone, with their corners in `drawn/corners.toml`), the locked limits, `pending`; `crossings/` and `outside/` hold the runs outside CI |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `rtl/` | `sinc3`, `calibration` and the top `renda_digital`, synthesisable SystemVerilog |
| `layout/` | `renda.py`, the klayout.db script that draws `ota` and `integrator1` into `build/layout/` |
| `doc/` | `datasheet.rst` and its curves, made by `plots.py`; `design_review.rst` (plan review and the run that covers each fault), `failures.rst`, `crossings.rst`, layout pictures |

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, 0 to 1.0 V each. Each pin samples 1 pF every clock. The figures hold for a source of 100 Ω a pin, and a high-impedance source, such as a resistive divider, must be buffered |
| VREFP, VREFN | in | reference, 1.0 V and 0 V. The figures hold for a source of 20 Ω a pin |
| CLK | in | 20 MHz clock, CLK high is P1 |
| RST | in | holds both integrators and the clock divider in reset, active high |
| CAL | in | shorts the sampling capacitors' bottom plates for offset calibration |
| TRIM3 to TRIM0 | in | static VOCM trim, code 8 gives VDD/2 |
| DOUT | out | bitstream, stable from 12 ns after CLK rises until the next rise |
| VDD, VSS | supply | 1.08 to 1.32 V |
