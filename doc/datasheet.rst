RENDA datasheet
===============

RENDA is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
with a sinc3 decimator and power-on offset calibration, for supply and sensor monitoring in a
microcontroller. It runs from one 1.2 V supply on IHP SG13G2 sg13_lv devices, samples at 20 MHz
and delivers a word every 64 clocks (312.5 kS/s). Full scale is +-1.0 V differential against a
1.0 V reference, and the loop converts accurately up to +-0.8 V.

The first integrator stores the OTA's offset on a capacitor in one phase and cancels it in the
next (correlated double sampling with input offset storage), so offset and flicker noise are
largely removed before calibration. Both integrators use one folded-cascode OTA with gain-boosted
cascodes and switched-capacitor common-mode feedback. The comparator is a StrongARM with an SR
latch. After power-on the logic holds the modulator in reset, measures the offset with the input
capacitors shorted, and subtracts it from every later word.

::

                 +-------------+    +-------------+    +------------+  DOUT  +-------+   +-------------+
   INP,INN ----->| integrator1 |--->| integrator2 |--->| comparator |------->| sinc3 |-->| calibration |--> data, data12
                 | CDS, 0.2    |x1  | ping-pong,  |x2  | StrongARM, |   |    | D=64  |   | 16-word avg |    valid
                 +-------------+    | 0.5 / 0.25  |    | SR latch   |   |    +-------+   +-------------+
                   ^  ^  ^          +-------------+    +------------+   |                   | RST, CAL
                   |  |  +---- DAC (VREFP/VREFN) <----------------------+                   |
                   |  +------- clockgen: P1 P1D P2 P2D and complements, EVEN, STROBE        |
                   +---------- biasgen: IB1 IB2, VCMI, VOCM (TRIM[3:0])  <-------------------+

The loop is the textbook one, with both integrators delaying::

   x1[n+1] = x1[n] + 0.2 (u[n] - v[n] Vref)
   x2[n+1] = x2[n] + 0.5 x1[n] - 0.25 v[n] Vref
   v[n]    = sign(x2[n])

Pins
----

The analog part:

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - in
     - differential input, each pin 0 to 1.0 V about 0.5 V. Each pin samples 1 pF every clock.
       The figures hold for a source of 100 Ω a pin, and a high-impedance source, such as a
       resistive divider, must be buffered.
   * - VREFP, VREFN
     - in
     - reference, 1.0 V and 0 V, from outside the block. The figures hold for a source of 20 Ω a
       pin.
   * - CLK
     - in
     - 20 MHz clock, CLK high is P1
   * - RST
     - in
     - holds both integrators and the clock divider in reset, active high
   * - CAL
     - in
     - shorts the sampling capacitors' bottom plates for offset calibration
   * - TRIM3 to TRIM0
     - in
     - static VOCM trim, code 8 gives VDD/2
   * - DOUT
     - out
     - bitstream, stable from 12 ns after CLK rises until the next rise
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The logic (``renda_digital``):

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 20 MHz sampling clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released through a two-flop synchroniser
   * - dout
     - in
     - 1
     - modulator bitstream, registered on the falling edge of clk
   * - rst
     - out
     - 1
     - to the modulator's RST, high for 256 clocks after reset
   * - cal
     - out
     - 1
     - to the modulator's CAL, high for 1536 clocks after reset
   * - data
     - out
     - 16
     - calibrated word, rounded and saturated to -32768 to 32767 (16 per 12-bit LSB)
   * - data12
     - out
     - 12
     - calibrated word rounded to 12 bits, saturated to -2048 to 2047
   * - valid
     - out
     - 1
     - one-clock strobe for each word, from the 29th word on

Calibration sequence
--------------------

Calibration runs once after rst_n is released. All times are at 20 MHz (one word is 64 clocks,
3.2 us).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Words
     - Time
     - Action
   * - 1 to 4
     - 0 to 12.8 us
     - RST and CAL high. The integrators are held, which covers the bias start-up.
   * - 5 to 8
     - 12.8 to 25.6 us
     - RST low, CAL high. The loop converts its own offset, and these words are discarded.
   * - 9 to 24
     - 25.6 to 76.8 us
     - CAL high. Sixteen words are summed and stored as their mean with 4 fraction bits.
   * - 25 to 28
     - 76.8 to 89.6 us
     - CAL low. The loop settles to the input, and these words are discarded.
   * - 29 on
     - from 89.6 us
     - valid pulses once a word, and the stored offset is subtracted from every word.

The first valid word appears 1856 clocks after the synchroniser releases reset. The ``logic``
bench checks this timing, the stored sum and the saturation on every run of CI. ``make powerup`` on
commit 338df7c ran the whole modulator at ss_cold from VDD = 0 V with RST and CAL from this RTL:
RST fell 258 clocks after rst_n was released, with VCMI and VOCM within 7.0 and 16.8 mV of their
later values, and over the next 40 clocks in CAL the integrators peaked at 0.43 and 0.29 V and the
ones density was 0.503.

Resolution
----------

The 70 dB SNDR limit is judged on the full-precision words (``data``), because rounding to 12 bits
adds LSB²/12 of noise, which alone caps a -6 dBFS tone at 6.02 x 12 + 1.76 - 6 = 67.9 dB. The
12-bit word (``data12``) is what most users take, and its SNDR is given beside the full-precision
figure in the table below. One 12-bit LSB is 2 V / 4096 = 0.488 mV.

DC transfer
-----------

``make sweeps`` runs the model at tt with the gain, swing and settling of that corner's decks, no
noise and no offset, after calibration. Each point is the mean of 16 words after 4 settling words.
Run: ``make sweeps`` at tt on commit 7d121d4, drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Mean word (12-bit LSB)
     - Error (LSB)
     - data12 range
   * - -1.00
     - -2048.00
     - 0.00
     - -2048 (saturated)
   * - -0.90
     - -1842.73
     - 0.47
     - -1843 to -1842
   * - -0.80
     - -1638.00
     - 0.40
     - -1638
   * - -0.50
     - -1023.74
     - 0.26
     - -1024
   * - 0.00
     - 0.00
     - 0.00
     - 0
   * - 0.50
     - 1023.77
     - -0.23
     - 1024
   * - 0.80
     - 1638.02
     - -0.38
     - 1638 to 1639
   * - 0.90
     - 1842.78
     - -0.42
     - 1842 to 1843
   * - 1.00
     - 2047.94
     - -0.06
     - 2047 (saturated)

The error stays within 0.41 LSB up to +-0.8 V and is a gain error of about 0.023%, which follows
from the integrators' leak at 66 and 72 dB of OTA gain. The words saturate at 2047 and -2048 and
never wrap. In this model the loop still converts at 0.95 V, because the OTA's swing at 40 dB gain
(0.88 V at tt) is wider than the 0.6 V that the plan assumed, but the accurate range is stated as
+-0.8 V.

The same run swept the comparator offset over -1, 0 and 1 mV and the stage-one offset over -0.2, 0
and 0.2 mV at vind = -0.5 V, from the transistor bench's reset and 16-clock lead-in. All nine
cases gave 64 ones in 256 clocks, the ideal count, so offsets of this size do not flip a count of
the agreement rows at tt.

Electrical characteristics
--------------------------

VDD 1.08 to 1.32 V, -40 to 105 C, VREFP 1.0 V, VREFN 0 V, CLK 20 MHz. Minimum and maximum are over
the four sign-off corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and
ff_hot (1.32 V, 105 C), with slow passives at the slow corners and fast ones at ff_hot. Typical is
tt. Every figure is from the clean-clone CI run of commit 34c2e4b unless the row says otherwise.
"Extracted" means that ``ota`` and ``integrator1`` are simulated from their drawn layout with
capacitance-only extraction and the other blocks from their schematics. "Model" means the
real-number model with that corner's block parameters, which are themselves simulated extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 8 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source, bench
   * - SNDR, -6 dBFS, full-precision words after calibration
     - 72.6
     - 73.7
     - 74.0
     - dB
     - >= 70
     - model, ``model``
   * - SNDR, -6 dBFS, 12-bit words
     - 66.7
     - 67.0
     - 67.1
     - dB
     -
     - model, ``model``
   * - Offset left after calibration, 1 mV injected of either sign
     - 0.033
     - 0.033
     - 0.035
     - LSB
     - <= 1
     - model, ``model``
   * - sinc3 words that differ from the numpy sinc3
     - 0
     - 0
     - 0
     - words
     - 0
     - model, ``model``
   * - Thermal-noise SNR, -6 dBFS (an estimate from .noise)
     - 74.8
     - 76.9
     - 79.1
     - dB
     - >= 80
     - extracted, ``noise`` (open)
   * - Ones-density error over 256 clocks, vind = -0.5, 0, 0.5 V
     - 0
     - 0 to 0.78
     - 0.78
     - %
     - <= 2
     - extracted, ``modulator``
   * - Model against transistors, ones over 256 clocks
     - 0
     - 0 to 0.39
     - 0.39
     - % of clocks
     - <= 1
     - model and extracted, ``modulator``
   * - First and second integrator peak output
     - 0.201 / 0.248
     -
     - 0.521 / 0.367
     - V
     - <= 0.6
     - extracted, ``modulator``
   * - Power while converting, tt
     -
     - 1.81
     -
     - mW
     - <= 2
     - extracted, ``modulator``
   * - Stage-one offset before calibration, 3 sigma about the mean, 30 samples at tt
     - -0.39
     -
     - 0.54
     - mV
     - +-1
     - extracted, ``offset``
   * - Stage-one full-scale settling to 0.05%
     - 10.0
     - 12.7
     - 22.02
     - ns
     - <= 22
     - extracted, ``settle`` (open)
   * - X less the offset at the end of P1 after a 1.5 V step
     - 0.0008
     - 0.0009
     - 0.240
     - mV
     - <= 0.1
     - extracted, ``int1_step`` (open)
   * - OTA DC gain, stage-one and stage-two load
     - 61.2 / 66.0
     - 66.4 / 72.1
     - 67.8 / 75.1
     - dB
     - >= 50
     - extracted, ``ota_ac``
   * - OTA phase margin, stage one and stage two
     - 81.7 / 88.8
     - 84.4 / 88.8
     - 85.0 / 92.3
     - deg
     - >= 60
     - extracted, ``ota_ac``
   * - OTA output swing at 40 dB gain
     - 0.738
     - 0.877
     - 0.978
     - V
     - >= 0.6
     - schematic copy of the OTA core, ``ota_ac``
   * - OTA input capacitance at X
     - 69.1
     - 71.6
     - 73.1
     - fF
     - <= 200
     - extracted, ``ota_ac``
   * - Slowest booster loop, phase margin and crossover over the main loop's
     - 56.0 / 0.72
     - 61.8 / 0.75
     - 66.9 / 0.77
     - deg, ratio
     - >= 60, >= 1.2
     - schematic booster copies in the extracted loop, ``ota_ac`` (open)
   * - Bias start-up after VDD passes 90%
     - 0
     - 0.13
     - 0.28
     - us
     - <= 10
     - schematic, ``startup``
   * - Comparator decision on 1 mV
     - 0.36
     - 0.51
     - 1.03
     - ns
     - <= 5
     - schematic, ``comparator``
   * - Clock non-overlap
     - 0.65
     - 0.77
     - 1.19
     - ns
     - >= 0.5
     - schematic, ``clocks``
   * - Largest terminal-pair voltage in the input switch
     - 1.35
     - 1.36
     - 1.49
     - V
     - <= 1.65
     - schematic, ``bootswitch``
   * - Logic setup and hold slack, slow and fast libraries, 5% derate, 20 MHz
     - 12.96 / 0.125
     -
     -
     - ns
     - >= 0
     - ``flow``

SNDR is judged on the full-precision words. The thermal-noise SNR is a ``.noise`` estimate with
the switches held. Open rows are marked (open) and described under Known limits.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make datasheet``) from the run folders of the clean-clone
CI run of commit 34c2e4b, and each says so in its corner.

.. image:: spectrum.png

Spectrum of the full-precision words at -6 dBFS, model at tt (16384 words, Blackman-Harris window).

.. image:: sndr_level.png

SNDR against input level, model at tt, 4096 full-precision words a level.

.. image:: density.png

Ones density over 256 clocks against DC input, whole modulator on transistors, extracted, at the
four corners.

.. image:: settling.png

Full-scale step of the first integrator in P2, extracted, with its error in percent of the step.
The limit is 0.05% within 22 ns, which the drawn integrator misses.

.. image:: layout_integrator1.png

The drawn first integrator (319.0 x 325.5 um): two mirrored halves of capacitors and switches
about the ``ota`` cell, which is itself two mirrored halves.

Known limits
------------

These rows are not met. Each is listed in ``signoff/pending`` with its best figure, and
``doc/failures.rst`` holds every attempt.

- The P1 error at X on the drawn first integrator (0.240 mV at ss_hot against 0.1 mV, 0.033 mV on
  the schematic). X and its neighbours match between the two sides, and no single group of
  parasitics explains it.
- The output common mode 15 ns into the settling step (11.7 mV at ss_cold on the drawn cells
  against 5 mV).
- Thermal-noise SNR (74.8 dB at ff_hot to 79.1 dB at ss_cold on the drawn cells against 80 dB),
  with the S/F node's parasitic in the weight on X. The switches sit at or below kT/Cs, and the
  NMOS boosters give about half of the P1 noise at the folding nodes.
- The booster loops: phase margin 56.0 degrees at ff_hot on the stage-two PMOS booster, crossover
  at 0.72 to 0.77 times the main loop's against 1.2, and a static folding-node error of 14.0 mV at
  ff_hot against 5 mV. The redrawn OTA carries less wiring, so its main loops got faster than the
  boosters.
- The S/F wiring of the first integrator (108.6 fF a side against 100 fF), its area (0.104 mm^2
  against an aim of 0.06 mm^2) and the length of the layout script.
- The SNDR stretch goal of 74 dB and the offset stretch goal of 0.5 mV.

The figures in this list, and the rows for noise, density, agreement, swing, power, offset,
settling, the X error and the boosters, are from the clean-clone CI run of 29144a5 on the mirrored
cells. The other figures of this datasheet are from the clean-clone CI run of 34c2e4b.

The model's thermal noise is an estimate from ``.noise`` with the switches held, not a transient
noise run. The model takes the OTA's swing from a schematic copy of the OTA core, because that copy is built
from the OTA's subcircuits, which the flat extracted cell does not have.
