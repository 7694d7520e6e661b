# RENDA

RENDA is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for
supply and sensor monitoring, on IHP SG13G2 with 1.2 V sg13_lv devices. It samples at 20 MHz and is
built for 12-bit words at 312.5 kS/s (OSR 64) after a sinc3 decimator and power-on offset
calibration. Each input pin spans 0 to 1.0 V about 0.5 V against a 1.0 V reference. The first
integrator uses correlated double sampling with input offset storage, so the OTA's offset and flicker
noise are stored on a capacitor in one phase and cancelled in the next.

This release holds the whole modulator on transistors: both integrators on one folded-cascode OTA,
the comparator, the clock generator and the bias generator. The decimator, the calibration logic, the
real-number model and the layout are not built yet.

```
            +-------------+    +-------------+    +------------+  DOUT  +-------+   +-------------+
INP,INN --->| integrator1 |--->| integrator2 |--->| comparator |------->| sinc3 |-->| calibration |--> DATA
            | CDS, 0.2    |x1  | ping-pong,  |x2  | StrongARM, |   |    | D=64  |   | 16-word avg |
            +-------------+    | 0.5 / 0.25  |    | SR latch   |   |    +-------+   +-------------+
              ^  ^  ^          +-------------+    +------------+   |      (not built yet)
              |  |  +---- DAC (VREFP/VREFN) <----------------------+
              |  +------- clockgen: P1 P1D P2 P2D and complements, EVEN, STROBE
              +---------- biasgen: IB1 IB2, VCMI, VOCM (TRIM[3:0] rhigh ladder)
```

## Results

Every figure below is from the schematic with junction areas and estimated wire loads, simulated in
ngspice 45 through `signoff`. The full table, with every corner, is in
`build/signoff/renda/spec/table.md` after `make test`.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Ones density error at vind = -0.5, 0, +0.5 V | at most 2% | 0%, 0.78%, 0% (64, 129, 192 ones in 256) | tt | `modulator` |
| Ones density error, worst of the three inputs | at most 2% | 0% (ss_cold, ff_hot), 1.56% (ss_hot) | other corners | `modulator` |
| First integrator swing | at most 0.6 V | 0.48 to 0.51 V | all four | `modulator` |
| Second integrator swing | at most 0.6 V | 0.32 to 0.34 V | all four | `modulator` |
| Power while converting | at most 2 mW | 1.44 mW | tt | `modulator` |
| First integrator offset, 30 mismatch samples | at most 1 mV, 3 sigma | 0.94 mV (mean 0.09 mV, sigma 0.29 mV) | tt | `offset` |
| Full-scale step, settling to 0.05% | at most 22 ns | 20.0 (tt), 42.9 (ss_cold), 32.1 (ss_hot), 19.1 (ff_hot) ns | all four | `settle` |
| OTA gain, stage one load | at least 50 dB | 41.0 to 46.0 dB | all four | `ota_ac` |
| OTA phase margin, stage one load | at least 60 deg | 86 to 90 deg | all four | `ota_ac` |
| OTA gain, stage two load | at least 50 dB | 39.3 to 45.7 dB | all four | `ota_ac` |
| OTA phase margin, stage two load | at least 60 deg | 84 to 88 deg | all four | `ota_ac` |
| OTA swing at 40 dB gain | at least 0.6 V | 0.17 to 0.47 V | all four | `ota_ac` |
| Offset-storage loop phase margin | at least 45 deg | 83 to 84 deg | all four | `ota_ac` |
| Common-mode loop phase margin | at least 45 deg | 77 to 80 deg | all four | `ota_ac` |
| OTA supply current, stage one and stage two | | 562 to 729 uA, 306 to 429 uA | all four | `ota_ac` |
| Thermal-noise SNR, -6 dBFS (estimate from .noise) | at least 80 dB | 76.7 to 79.3 dB | all four | `noise` |
| Bias start-up after VDD passes 90% | at most 10 us | 0 to 0.28 us | all four | `startup` |
| Comparator decision at 1 mV | at most 5 ns | 0.36 to 1.03 ns | all four | `comparator` |
| Clock non-overlap and bottom-plate delay | at least 0.5 ns | 0.65 ns and 0.68 ns | ff_hot | `clocks` |
| Input switch, largest Vg - Vd and Vg - Vs | at most 1.65 V | 1.10 V | ff_hot | `bootswitch` |
| X less the offset after a 1.5 V step on Cs | at most 0.1 mV | 0.006 to 0.057 mV, 0.38 mV at ss_hot | all four | `int1_step` |
| OTA tail Vsd in CAL, pins at 0.75 and 0.25 V | at least 0.2 V | 0.193 V (X common mode 0.31 V) | ss_cold | `cal_cm` |

Every figure comes from one `make test` run (`signoff run signoff/renda.toml`) on a clean clone of commit 5690792,
on the schematic. The worst value over the corners named is given unless a range is
shown.

Rows that are not met yet, and parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Set-up

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only a last line of SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models and their OSDI libraries under `$PDK_ROOT`.
- python3 with numpy and pytest (CI installs both in `build/venv`).

Two commands do all the work:

    make          # the whole modulator at typical: ones density, integrator swings and power per input
    make test     # what CI runs: signoff run on each configuration in signoff/, then pytest

One bench at one corner runs with `make BENCH CORNER=ss_cold`, for the benches `startup clocks
bootswitch comparator ota_ac settle offset noise int1_step cal_cm modulator`. CI calls `.ci/run`,
which installs what is missing and runs `make test`.

## Contents

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: `ota`, `integrator1`, `bootswitch`, `integrator2`, `comparator`, `clockgen`, `biasgen`, and the top level `modulator` |
| `benches/` | ngspice testbenches, one for each row of the specification on transistors and one for each project check |
| `renda/` | numpy measurement code: ones density, SNDR, and the modulator bench's post-processing |
| `signoff/` | `renda.toml` (benches, cells, faults, project checks), the locked limits, `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` (plan review and the run that covers each fault), `failures.rst` |

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, 0 to 1.0 V each |
| VREFP, VREFN | in | reference, 1.0 V and 0 V |
| CLK | in | 20 MHz clock, CLK high is P1 |
| RST | in | holds both integrators and the clock divider in reset, active high |
| CAL | in | shorts the sampling capacitors' bottom plates for offset calibration |
| TRIM3 to TRIM0 | in | static VOCM trim, code 8 gives VDD/2 |
| DOUT | out | bitstream, stable from 12 ns after CLK rises until the next rise |
| VDD, VSS | supply | 1.08 to 1.32 V |
