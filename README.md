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
ngspice 45 through `signoff` on the run named in the last column. The full table, with every corner,
is in `build/signoff/renda/spec/table.md` after `make test`.

RESULTS_TABLE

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
