Design failures
===============

Each entry is a failure met while building the first transistor-level modulator, with its cause and
the fix now in the circuit or bench.

OTA bias dead
   The IREF pin was not joined to the diode it feeds, so every mirror in the OTA carried no current.
   The diode now sits on IREF.

OTA gain of 37 dB
   The folding sinks and the top sources were L = 0.5 um devices at 0.13 to 0.17 V, close to triode,
   and the cascodes had an intrinsic gain of about 20. Sinks, cascodes and top-source bias moved to
   L = 1 um and the source headroom to 0.15 to 0.2 V, which gives 41 to 46 dB over the corners. That is
   still short of 50 dB, and the row stays open.

Positive feedback in the loop-gain bench
   Side P's capacitors were wired to the OTA's non-inverting input, so the measured loop had a phase
   of 180 degrees at low frequency. Side P now drives the inverting input in both integrators and in
   the bench.

Comparator hysteresis
   The NAND latch loaded QA and QB with gates whose state depended on the last decision, and a 1 mV
   input reversing each clock kept the old decision. Two inverters now buffer each side, so both see
   the same load at every decision.

Slow common-mode start
   The CMFB node has no DC path and came out of the operating point far from balance. With 50 fF
   refresh capacitors it moved by 7% of its error per clock. CMC is now preset to VBN during reset and
   the refresh capacitors are 0.1 pF (about 24% per clock).

VOCM dragged by reset and by the level-shift capacitors
   Tying the outputs to VOCM in reset, and recharging the 1 pF level-shift capacitors from VOCM, pulled
   the ladder tap along with the OTA output common mode (VOCM reached 0.79 V at ss_cold). Reset now
   shorts the outputs together, and VOCM and VCMI are driven by unity-gain buffers in biasgen.

Reset left stage one open loop
   X floats in P2, so during reset the OTA ran open loop into the output short and x1 came out of
   reset at 0.18 V at ss_cold. X is now pinned to VCMI in reset.

Clock generator operating point at ss_cold
   From the all-zero guess the phase loop diverged and the operating point failed. Every bench that
   contains clockgen sets a nodeset for the CLK-low state.

Input switch gate to bulk
   With the bulk at VSS the bootstrapped gate reached 2.2 V to bulk at ff_hot. The main switch now
   sits in an isolated p-well tied to the boost capacitor's bottom plate, which layout must provide.

Reference current over corners
   The plain constant-gm core moved by -40% to +62% over the corners. biasgen now adds a Vgs/R share
   that tracks the NMOS corner, and IB1 stays within -9% to +1% of 20 uA.

Whole-modulator run time-out
   At reltol 1e-4 a 282-clock run did not finish in 30 minutes. The modulator bench runs at reltol 1e-3.

Noise referred from the output
   The first noise estimate divided the P2 output noise by Cs/Cf and gave 66 dB. The charge that P2
   leaves behind is set by the summing node, so the estimate now takes (Cs + Coff) S - Coff X over Cs.

Decision changing at the clock edge
   The first integrator benches switched v at the CLK rising edge, a few hundred picoseconds before
   P2 and the Cf switch had fallen. The DAC flipped while Cf was still connected, so each change of v
   added about 0.17 V to x1 and the offset bench read 33 mV with no mismatch. The comparator changes v
   only after P1 rises, so the benches now change v 5 ns into P1.

Boosted OTA with no operating point
   With both cascodes boosted, ngspice found no operating point from the all-zero guess in the loop
   benches, and the unclamped controlled sources that close their DC loops let it settle in rail
   states with the inputs at several volts. ``ota_bias`` and ``ota_main`` now carry a nodeset at the
   intended bias, and the controlled sources in ``ota_ac`` are clamped to the supply range.

Dead PMOS booster
   The PMOS booster's folding sources were single 22 um fingers at VBP, and the kit's models gave
   them 6 uA where the 10 um fingers of the top sources gave 17 uA per 22 um. The booster's folding
   nodes collapsed to 0.03 V, its output sat at 0.09 V, and the PMOS cascode ran in triode with TN at
   0.66 V. Every mirror at VBP and VBN now uses fingers of about 10 um.

Folding-node references scaled with the current
   VRN and VRP are IREF/2 across an rppd, so stage two at a quarter of stage one's current put its
   sinks at 0.055 V and starved its PMOS booster. The rppd length is now a parameter of ``ota``
   (27 um in stage one, 108 um in stage two).

Sink replica carrying too much
   The first VBN replica was a 2.1 um finger at 4.75 uA/um, and the half of each sink set by VBN
   carried 300 uA where 190 uA was meant, so CMC had to sit 0.1 V below VBN and the output common mode
   would have moved off VOCM. The sinks now run at 1.2 uA/um and the replica is one sink finger.

Extracted first integrator with a slow tail
   The first drawn ``integrator1`` passed DRC and LVS, but ``settle`` at tt on its extracted
   netlist read 90.2 ns, with 0.096% left at 22 ns, against 11.6 ns on the schematic. The run used a
   scratch copy of ``signoff/renda.toml`` with layout keys for ``ota`` and ``integrator1``. The same
   netlist with every parasitic capacitor removed settles in 9.95 ns, and with only the capacitors to
   VDD and VSS kept it settles in 13.0 ns, so the tail comes from coupling between nets. Every net
   runs on its own track of one long Metal2 bus, and the two sides sit next to each other: FN to FP
   132 fF, OUTN to OUTP 129 fF, SN to SP 73 fF, OUTN to FP 62 fF and SP to XN 47 fF. Which of these
   couplings makes the tail was not isolated.

   The drawn ``ota`` costs settling time as well. With only its extracted netlist in place,
   ``settle`` at tt reads 17.3 ns. Its folding nodes carry 111 to 112 fF of wiring and its outputs
   108 to 115 fF, and this run was not split further into causes.

   The second cut groups each side's nets. In every column channel of the array the P-side tracks
   come first, then a VSS shield, then the N-side tracks in mirror order, and the bus takes the P
   side, VSS, the shared nets, VDD and the N side, with the lower bus in reverse so that the two
   buses meet on the same side. The switches on X, S, F and K sit at the left end of the device
   row, and those nets get 0.2 um tracks with a track's room on each side. The worst cross-side
   coupling fell to 20 fF (OUTN to OUTP) and 18 fF (FN to FP). ``settle`` of
   ``signoff/integrator1.toml`` then reads 27.0, 33.1, 36.9 and 27.8 ns at tt, ss_cold, ss_hot and
   ff_hot. Copies of the tt run with parts of the wiring changed show where the rest goes: every
   capacitor to ground instead of between nets gives 22.5 ns, and removing X's share from that
   gives 17.4 ns, S and F's 20.1 ns, and the outputs' 20.3 ns. The OTA input X carries 204 to
   240 fF of wiring, most of it on the 400 um run of the lower bus from the Coff units to the
   OTA and on the detour through the upper bus to the K and reset switches. The next cut needs a
   compact floor plan with the OTA beside the Coff units. The row stays open after two attempts.

Systematic offset of the drawn first integrator
   With the merged extracted netlists in ``signoff/renda.toml``, ``offset`` at tt read 4.05 and
   4.20 mV on two mismatch samples, against a 3-sigma band of -0.95 to 0.82 mV on the schematic.
   The offset is systematic. The two sides are not drawn alike: X carries 75 fF to VSS on side P
   and 93 fF on side N, the bottom plates 56 and 93 fF, and the drawn ``ota`` gives OUTN 41 fF
   more to VDD and 24 fF more to VOCM than OUTP. The likely path is the charge that the P1 switches
   release onto two X nodes of unequal capacitance, but no run has isolated it. A layout in which
   each side is the mirror image of the other is the fix, and ``int1_offset`` stays open until it
   is drawn.

Stage-one P1 error on the drawn first integrator
   The clean-clone CI run of 9cb799f, the first with every bench on the merged extracted netlists at
   every corner, read int1_x_error at 1.43 mV at ss_hot and 0.29 mV at ss_cold against 0.1 mV,
   with 0.001 and 0.008 mV at tt and ff_hot. On the schematic it never exceeded 0.032 mV. The same
   run read the offset band at -3.61 to 9.80 mV over 30 samples. The likely causes are the unequal
   wiring of the two sides at X and the slow linear settling through X's 204 to 240 fF of wiring,
   which at the slow corners would leave X short of the offset at the end of P1, but no run has
   isolated them. The row stays open with the layout's other rows, first run.

Noise checks on the extracted cells at ss_cold
   In the same run ``noise`` stopped at ss_cold: the DC sweep of its two self-checks found no
   operating point on the extracted cells, although every ``.noise`` run before it had converged.
   Each check point is now an operating point of its own, and the run at ss_cold reads 80.02 dB
   with check_x_ratio 0.9996 and check_s_mv 0.0003. At tt the figures did not move
   (thermal_snr_db 77.325 dB, check_x_ratio 0.99952), and the run took 31 s in place of 36 s.

Modulator stopped at VREFP on the extracted cells
   In the clean-clone CI run of 9cb799f the ``modulator`` run at ss_cold and vind = -0.5 V stopped at
   6.21 us with a timestep too small at VREFP, so density and both swings had no value there. Copies
   of that run stopped at exactly the same instant without KLU and with gmin at 1e-15, and with the
   default truncation error factor they stopped at 0.46 us.

   #. 10 pF on each reference pin behind the 20 ohm source: that run completed in 21.6 CPU-minutes
      and read 65 ones (1.56% against 2%), with int1_swing 0.519 V and int2_swing 0.369 V. A charge
      tolerance of 1e-15 C also passed the instant but was slower. In the clean-clone CI run of
      68e03b8, with the capacitors, the runs at tt and vind = -0.5 V and at ss_cold and vind = 0 V
      stopped in the same way at 6.86 us and 0.31 us, and the second stopped at the same instant
      without KLU. The instants move with any change to the reference, so the capacitors only moved
      the fault.
   #. The extracted ``integrator1`` holds two pieces of metal that connect to no device and no port
      (near RBP and RBN, about 4 fF each to VSS), so their only DC path is gmin. The bench now keeps
      its plain 20 ohm reference and adds a shunt of 1 Tohm from every node to ground
      (``rshunt``), which moves 1 pA per volt. A copy of the run at ss_cold and 0 V with it ran well past
      the 0.31 us where it had stopped (the copies at -0.5 V were ended after 15 CPU-minutes, before
      their end), and in the clean-clone CI run of 34c2e4b all twelve runs completed. The counts stayed within one of the ideal (65, 127 to
      128 and 191 ones), and the two agreement figures read 0 to 0.39%. The floating metal is still
      in the layout and is to be removed at the next layout pass.
   #. In the clean-clone CI run of 7ebcb04 the run at ss_cold and vind = -0.5 V stopped again, at
      13.2 us, with the shunt in place. Copies of that run on the same cells completed without the
      shunt (65 ones, 1198 CPU-seconds) and with trapezoidal integration in place of Gear (65 ones,
      903 CPU-seconds). 2 pF on each reference pin stopped it at 0.16 us with KLU, Gear and
      reltol 1e-3, and each of dropping KLU, trapezoidal integration or the default reltol took that
      copy past 0.6 us. The two "pieces of metal" were the rppd bodies of RBP and RBN, which Magic
      extracts as nodes of their own (GatPoly under the resistor marker, found by probing the GDS at
      the nodes' coordinates), so no metal was floating. The shunt is removed. On the first mirrored
      cells the three runs at ss_cold completed without it (64, 127 and 192 ones), and the twelve
      runs of CI are the check at every corner.

A circuit fault that the model catches
   The second planted circuit fault must make a model row fail. The model takes its gain, swing,
   settling and noise from short decks on the corner's netlists, in which ``ota`` and
   ``integrator1`` are the extracted cells, so a patch to a circuit file reaches the model only
   through the blocks that are not drawn (``biasgen``, ``clockgen``, ``bootswitch``) and through the
   swing copy of ``ota_core``, which is still the schematic. Three patches were run at tt on copies
   of the model bench's own decks:

   #. The tail of one NMOS booster tied off in ``ota_core`` (an unbiased booster): the operating
      point of the whole gain deck failed, which stops the bench with an error and is no catch.
   #. The tail of one PMOS booster tied off: the swing copy read 0.663 V against 0.877 V, still
      above the 0.53 V that stage one reaches at -6 dBFS, so the model's SNDR does not move.
   #. Two of the four 20 uA units of IB1 in ``biasgen`` left open: ``settle`` read an error of 14.7%
      at 15 ns and 26.4% at 22 ns, which grows instead of decaying, and the model's settling fit
      stops with an error on it.

   A fourth patch is the one planted, ``tests/faults/ota_bias_replica_width.patch``: the replica top
   source MB2 of the OTA bias drawn 1 um wide instead of 10 um. On a copy of the gain deck at ff_hot
   the swing copy read 0.358 V against 0.978 V, and the model run by hand with that swing gave
   29.1 dB SNDR. Under the patch, though, ``signoff sim signoff/renda.toml model`` gives no value at
   all, because signoff compares the schematic of every drawn cell with its extracted netlist and
   refuses the netlist when they differ. That is a catch by signoff's own extraction check, not by
   the model. The blocks that are not drawn reach the model only through settling and noise, and the
   loop tolerates settling errors well: the model with 26.4% of each step left after 22 ns (the
   half-IB1 case) still gave 71.4 dB against 73.1 dB with 5%. The agreement rows would catch a
   broken loop, but a fault run there simulates twelve whole-modulator runs, about 250 CPU-minutes,
   which CI cannot afford. The planted fault stays in the configuration and in ``signoff/pending``
   as fault_model, a listed miss.

Attempts at the rows still missed
---------------------------------

Each figure below is from ``signoff sim signoff/renda.toml BENCH --corner CORNER`` on the schematic,
with the OTA as it stood at that attempt.

Stage-one settling (int1_settle, at most 22 ns)
   #. Boosted OTA with 25 uA boosters and a 160 um input pair, old settling bench: 22.8 ns at ss_cold.
   #. Boosters at 35 uA in 10 um fingers, 80 um then 40 um input pair: 23.7 ns (old bench) and
      23.4 ns (new bench) at ss_cold, with 14.8 ns at tt, 16.7 ns at ss_hot and 11.1 ns at ff_hot.
   #. NMOS boosters back to 25 uA, which lifted their loops from 46 to 66 degrees at ss_cold: 23.5 ns
      at ss_cold, with 0.30% left at 15 ns and 0.078% at 22 ns.

   The slew segment is 7.3 ns at ss_cold. What follows is an overshoot of about 28% while the folding
   node of the side with no input current collapses to 0.01 V, then a tail of about 5 ns that follows
   the output common mode back from 0.68 V. Best figure 23.4 ns. The row stays open.

   Later runs on the schematic at ss_cold (``signoff sim signoff/renda.toml settle``, and copies of its
   deck with the OTA edited) showed that the differential tail does not come from the common mode.
   With the CMFB replaced by an ideal source the output common mode was back within 3 mV at 15 ns, yet
   settle_ns read 23.9 ns. Ideal boosters, slow or fast, gave 23.2 to 24.1 ns. Three times the CMFB
   capacitors gave 49.6 ns, a 300 uA tail with 230 uA top sources 23.6 ns, and VOCM 31 mV lower
   23.65 ns. The tail follows the OTA input X, which is still about 1 mV off at 16 ns, and about a
   third of it went when the output-side switches of the CMFB refresh grew from 1 um to 4 um.

   #. A third of each sink on CMC in place of a half: 24.6 ns, common mode 22.4 mV off at 15 ns.
   #. Refresh switches four times wider: 21.95 ns. With two thirds of each sink on CMC 21.25 ns, with
      five sixths 20.78 ns, and with all of it 20.43 ns (7.4 mV).
   #. Five of the 30 sink fingers on VBN and the wider switches, kept: 20.78 ns at ss_cold, 11.76 ns
      at tt, 14.21 ns at ss_hot and 10.05 ns at ff_hot, and 22.26 ns at tt on the drawn cells.

Output common mode after a step (int1_cm_recovery, at most 5 mV)
   The figures are those of the settling attempts above. On the OTA as kept, the common mode 15 ns into
   P2 is 9.78 mV off its settled value at ss_cold (0.81, 0.71 and 4.07 mV at tt, ss_hot and ff_hot)
   and 6.37 mV at tt on the drawn cells. A smaller CMC share of the sinks made it worse, because the
   loop's current per volt of CMC falls faster than the sense divider gains. With the whole sink on
   CMC it reads 7.4 mV, and shorter CMC sinks (L 0.25 um) moved the CMC operating point so far that
   the common mode settled 137 mV above VOCM. Best figure 7.4 mV, and 9.78 mV as kept.

Thermal noise (noise_snr, at least 80 dB)
   #. Boosted OTA, 25 uA boosters of which the PMOS ones were dead, 160 um input pair (Cin 212 fF,
      k 1.39): 77.4 dB at tt, 75.8 dB at ss_hot, 74.5 dB at ff_hot.
   #. Boosters at 35 uA in 10 um fingers, 80 um input pair (Cin 112 fF, k 1.21): 78.4 dB at tt.
   #. 40 um input pair (Cin 61 fF, k 1.11): 78.3 dB at tt, 77.0 dB at ss_hot, 75.7 dB at ff_hot.
      With the NMOS boosters back at 25 uA for their phase margin, ff_hot reads 74.6 dB.

   The input and DAC switch terms (260 to 300 uV) are the whole noise at B in each phase, and the
   "six times kT/Cs" once read here is that whole-phase figure, not a switch's. Summed from the MOS
   noise sub-sources, the switches give 15% of the P1 readout and 5% of the P2 readout at tt on the
   schematic (110 and 68 uV, against 91 uV for kT/Cs on both sides) and 11% and 4% at ff_hot, so
   they sit at or below equipartition. The NMOS boosters give 54 to 59% at tt and 67 to 72% at
   ff_hot. Their input noise appears at the folding nodes and reaches the output through the sinks'
   conductance (noise factor 5.4 at 20 MHz at tt), so a quieter booster is the next step. Best
   figure 75.7 dB at ff_hot. The clean-clone CI run of e03b1d0 reads 77.3, 79.8, 75.6 and 74.6 dB at
   tt, ss_cold, ss_hot and ff_hot. With Cp in k (see the weight note below) the bench reads 76.8,
   79.3, 75.1 and 74.0 dB on the schematic and 75.1 dB at tt and 72.0 dB at ff_hot on the extracted
   cells.

Weight on X in the noise readout (noise_weight, 0.99 to 1.01)
   The readout's k left out the parasitic Cp of the S/F node, which joins the charge balance in P2.
   k now adds (Cp/Cs)(1 + Cin/Coff), with Cp measured on the held P2 copy, and a differential current
   across the input pair's drains checks it, read as the charge on Cf against a drive at B.

   #. One k from side P's capacitances: 0.9991 to 1.0004 on the schematic at the four corners, but
      1.035 at tt and 1.037 at ff_hot on the extracted cells (k 1.677 against 1.735 driven). Side N
      of the drawn cell carries 208 fF at X and 373 fF at S/F against 182 and 311 fF on side P, and
      the differential drive sees the mean of the two sides' weights.
   #. Each side with its own k: 0.9991 to 1.0004 on the schematic, 0.9988 at tt and 0.9991 at
      ff_hot on the extracted cells (k 1.738 and 1.823).

   A source in series with the pair's gates, on a copy of the cell with the gates on their own node,
   gave 1.663 at tt on the extracted cells but 1.072 on the schematic, where k and the current drive
   agree at 1.176. The OTA then holds the gate still, so the gate's own 55 fF drops out of X's node,
   which the pair's channel noise does not do, and that drive was not kept.

OTA noise factor at ss_cold
   The schematic copy of the OTA alone, which gave the noise factor, reached its operating point at
   ss_cold only through ngspice's transient fallback, with its inputs left near 0 V in place of VCMI.
   The copy is removed, and the bench prints each device group's share of both readouts instead.

   A second round aimed at the folding nodes, with the NMOS boosters at 54 to 72% of the in-band
   noise. Figures are thermal_snr_db on the schematic with the bench of the time (k from Cin alone,
   without the parasitic terms), at tt and ff_hot. Power is the change in the ``ota_ac`` supply
   currents of both OTAs at tt (ota1_current_ua and ota2_current_ua, from its operating points).

   #. VRN raised by a wider MB7C against MB9. At twice the width VRN reads 0.180 V at tt and 0.159 V
      at ff_hot (0.139 and 0.128 V before): 77.78 and 75.79 dB, 0 uW, swing 0.708 V at ss_cold.
      At four times (MB9 also halved) VRN reads 0.217 and 0.173 V: 77.91 and 76.04 dB, but the
      swing at ss_cold falls to 0.635 V. The twofold step is kept.
   #. Also NMOS boosters at twice the current (20 uA tail, 25 uA sinks, 4.2 um by 0.35 um mirror):
      78.22 and 76.32 dB for +61 uA (+73 uW) at tt. The booster share fell by only a third, because
      the faster booster also carries its noise to the folding node over a wider band. The NMOS
      booster margins fell to 58.6 degrees at tt and 56.4 at ss_cold (60.2 and 65.8 before), so
      the change was not kept. Shorter booster sinks (0.3 um) to move its second pole lost the
      operating point.
   #. Sinks half as wide at 0.5 um: 78.51 and 76.80 dB, but check_x_ratio fell to 0.983, because
      the sinks left saturation. At 0.25 um and half the width: 75.10 and 74.16 dB. The sinks'
      conductance, not their capacitance, carries most of the booster noise at VRN near 0.17 V.

   A differential load of 2.4 pF across the outputs in P1 alone, tried on a copy of the noise deck,
   lowered the P1 readout at tt from 237 to 154 uV (about +1.4 dB), and 1 pF from each output to
   ground gave 198 uV. In ``integrator1`` with P1 transmission gates its operating point failed in
   the held P2 copy, where the load floats, so it was not kept.

   80 dB at ff_hot needs the in-band variance at 0.26 of today's. The OTA gives 84 to 95% of it
   and the NMOS boosters 56 to 61%, so even boosters without noise leave about 79.4 dB. A quieter
   main path (sinks and top sources at lower gm/I, a wider pair within Cin) and the P1 load are
   both needed. Scaling the whole stage-one OTA for 80 dB would take about 2.5 times its 1.2 mW,
   well past the 2 mW budget, within the 22 ns settling. The row stays open at 75.8 dB.

Booster loops (booster_phase_margin at least 60 degrees, booster_crossover at least 1.2)
   #. 25 uA boosters: 65 to 85 degrees, but the slowest booster crossed at 0.43 to 0.73 times the main
      loop, with the PMOS boosters starved by wide single fingers.
   #. 35 uA boosters in 10 um fingers: NMOS boosters 40 to 53 degrees, crossover ratio 0.89 to 0.97.
   #. Doubled cascode width inside the NMOS booster, a short mirror and a 40 um input pair: 47 to 49
      degrees at tt, no better. NMOS boosters back at 25 uA: 66 degrees or more, except the stage-two
      PMOS booster at 55.9 degrees at ff_hot, and a crossover ratio of 0.80 to 0.84.

   Best figures 55.9 degrees and 0.84. A faster booster needs its second pole moved up first.

   The redrawn ``ota`` (two mirrored halves, 18,584 um^2 against 31,180 um^2) carries 1,119 fF of
   wiring against 1,677 fF, with OUTN and OUTP at 55 fF against 104 to 111 fF. On the extracted cell
   the main crossovers rise from 143 to 175 MHz (stage one) and from 71 to 90 MHz (stage two) at tt,
   while the booster loops, which ``ota_ac`` builds from the schematic, keep their crossovers. The
   crossover ratio therefore falls from 0.92 to 0.98 to 0.72 to 0.77 over the four corners, set by
   stage two, and the booster margin stays at 56.0 degrees at ff_hot. The lighter layout exposes the
   booster's speed and is not the cause of the miss.

Folding nodes off their references (booster_hold, at most 5 mV)
   The error at ff_hot is static, not a slow start. A copy of the ``ota_start`` run at ff_hot that
   prints the errors from 0.9 us to 1.2 us reads FN and FP 8.4 to 8.9 mV above VRN and TN and TP 13.6
   to 15.1 mV below VRP over the whole window. Each booster's output sits about 0.4 V (NMOS booster,
   0.47 V against 0.86 V) and 0.55 V (PMOS booster) away from its mirror's diode side, and its
   short-channel devices turn that difference into a systematic offset of the booster. At ss_cold the
   two sides nearly agree, which is why it reads 2.5 mV there. Each attempt below was run on a copy of
   the ``ota_start`` netlist at ff_hot (NMOS-booster error, PMOS-booster error).

   #. Cascoded mirror loads in both boosters, the PMOS ones at VBPC and the NMOS ones at VBNC:
      7.7 and 7.1 mV.
   #. Also 0.26 um input pair in the NMOS booster and 0.26 um folding cascodes in the PMOS booster:
      6.6 and 3.8 mV. Longer folding cascodes in the NMOS booster raised its folding node to 0.22 to
      0.33 V and gave 6.0 to 9.4 mV.
   #. Also 0.26 um load cascodes in the NMOS booster: 5.1 and 3.8 mV. ``ota_ac`` on this OTA read
      booster phase margins of 54.6 to 58.7 degrees at tt and 55.7 degrees at ss_cold, where the OTA as
      built has 60.3 and 65.8, and its swing search found no crossing at ff_hot.

   The change was not kept, because it gives up a met booster margin for a static error at the
   folding nodes. Best figure 5.1 mV at ff_hot on the attempt, 14 mV on the OTA as built.

Model settling fit on a ringing step
   With 25 of the 30 sink fingers on the common-mode loop, the drawn first integrator's step error at
   tt crosses zero about 15 ns into P2 (0.017%), swings back to 0.12% at 18 ns and then decays. Read
   at 15 and 22 ns alone, the error seemed to grow (0.018% and 0.053%), so the model bench stopped
   with "settling errors do not decay" on the extracted cells at tt. ``settle`` now prints the
   largest error from 15 ns and from 22 ns to the end of P2, which the fit takes as its envelope
   (0.135% and 0.053% at tt, time constant 7.4 ns, model SNDR 72.95 dB).

Model fault refused, then caught at one corner
   The first planted model fault (the replica top source MB2 drawn 1 um wide) had no build step, so
   the copy kept the clean layout and signoff refused the stale extraction. The fault now redraws and
   re-extracts the cells, and the slip is the cascode-bias diode MB9 drawn 0.42 um wide instead of
   4.2 um. On the extracted cells it pulls the OTA's 40 dB swing from 0.877 to 0.653 V at tt and to
   0.492 V at ss_cold, under the 0.5 V that stage one reaches. The model SNDR then reads 61.3 dB at
   ss_cold and 73.2 dB at tt, so the row is caught at ss_cold only. No slip was found in the time
   that moves the row at every corner without breaking an operating point.

Noise bench operating point at ss_cold
   With 25 of the 30 sink fingers on CMC, the noise bench found no operating point on the drawn cells
   at ss_cold: gmin stepping, source stepping and ngspice's transient fallback all failed, and the
   model bench, which runs the same deck, gave no figures there. Seeding VCMI, VOCM, both held copies'
   outputs and the bias currents with a nodeset brings it through dynamic gmin stepping (78.0 dB,
   weight ratio 0.99995). A common-mode servo gain of 1 in place of 5 in the held copies also
   converged, and was not kept, because the seed changes no figure.

Mirrored first integrator, first cut
   ``integrator1`` was redrawn as two mirrored halves over the OTA, with Coff beside the input pins,
   the quiet nets on the top plates and the switches in three rows under the array. DRC and LVS pass
   and S, F and K match between the sides within 0.05 fF, but the cut misses two budgets. S and F
   together carry about 109 fF to other nets (53.6 fF on S and 75.6 fF on F, less their 10.3 fF
   mutual part) against 100 fF. Of this, 36 fF is F to OUTP at the rims of the Cf units, where the
   PCell's TopMetal1 overhangs nothing but its own bottom plate, and 23 fF is S to VSS under the Coff
   bottom plates, so routing alone cannot close it. The cell is 478 x 415 um (0.198 mm^2) against
   0.06 mm^2, because the bootstrapped switch is drawn as one row 115 um long and channel C holds 37
   tracks. Both figures were read on the cell extracted with a temporary wrapper that brought the old
   OTA's ports to the agreed edges, so X (85 to 92 fF, unmatched by 6.7 fF) still holds the wrapper's
   own input routing.

   On that extraction, settle reads 18.9 ns at tt, 21.3 ns at ss_hot and 15.7 ns at ff_hot, but
   23.0 ns at ss_cold (the common-mode tail of the OTA, 23.5 ns on the schematic). ``int1_step``
   gives an X error of 0.81 mV at ss_hot against 0.1 mV (1.48 mV on the earlier cell), and
   ``offset`` with no mismatch reads -0.65 mV at tt against 0.2 mV (3.93 mV before). The X error and
   the offset were not traced further, because the wrapper leaves X about 7 fF heavier and 14 fF
   closer to OUTP on side P than on side N.

Folded first integrator on the old OTA
   The bootstrapped switch was folded into two rows about its own channel, the gate cells' port
   exits were brought up over their own devices, the shared gates were hung upside down beside
   row 1 under the rim of the array, and the channel tracks were closed to 0.5 um gaps. Behind the
   same temporary wrapper the cell is 328 x 389 um (0.128 mm^2), and the wrapper's OTA of
   294 x 154 um now sets the width. S, F and K read as before (54.4, 76.1 and 25.4 fF a side, S/F
   108.6 fF), so the hung gates and the closer tracks add nothing to the quiet nets.

   ``settle`` on that extraction reads 19.2 ns at tt and 23.2 ns at ss_cold, which misses 22 ns with
   a common-mode error of 10.1 mV. The fold moved settling by about 0.3 ns at both corners, and the
   miss at ss_cold stays with the old OTA's common-mode tail. The two wiring nets that reach no
   device at 3.8 and 3.9 fF are the rppd bodies of RBP and RBN (GatPoly under the resistor marker,
   which Magic keeps as a node of its own), not metal, and the two near 50 fF are the wrapper's
   spare VSS straps.

Mirrored first integrator on the mirrored OTA
   With the OTA drawn as two mirrored halves, the first integrator is 319 x 340 um (0.109 mm^2)
   against 0.06 mm^2. The bootstrapped switch sits beside the OTA under its Metal4 straps and hops
   them on Metal5, and the shared gates hang beside row 1. DRC, LVS and extraction pass for both
   cells. X reads 34.4 and 34.8 fF, and X, S and K match within 0.4 fF. S/F still carries 108.6 fF a
   side against 100 fF, for the reasons given for the first cut.

   On the merged extracted netlists we measured:

   - ``settle``: 12.8 ns at tt, 21.5 ns at ss_cold, 17.0 ns at ss_hot and 9.9 ns at ff_hot, all
     within 22 ns. The common-mode error is 11.7 mV at ss_cold against 5 mV.
   - ``offset`` with no mismatch: 0.106 mV at tt. With 30 samples the 3-sigma band is -0.57 to
     0.81 mV, inside 1 mV but outside the 0.5 mV stretch.
   - ``noise``: 76.9 dB at tt against 80 dB, with a weight ratio of 1.0006. The NMOS boosters give
     half of the P1 noise.
   - ``int1_step``: 0.0009 mV at tt but 0.247 mV at ss_hot against 0.1 mV (0.033 mV on the
     schematic).

   We traced the X error at ss_hot by removing parasitic capacitors from a copy of the extracted
   netlist. Without the coupling of BP and BN to anything but their supplies and S it reads
   0.202 mV. Without every capacitor on X, S, K, F and L it reads 0.200 mV, and without the OTA's
   internal wiring it reads 0.247 mV. No single group explains it. BP couples 24.8 fF to SAMPB,
   where both switch exits climb side by side past the OTA, but that coupling is common to both
   sides. A copy with no wiring at all was refused by signoff, because it holds under half of
   Magic's capacitance, so the cause is still open.

X error at ss_hot and the bootstrapped switch
   The X error of the mirrored cells is a late P1 settling, not a static charge error. On the
   schematic and on the extracted cells, X between the two signs of the step decays with the same
   time constant of about 2 ns, but on the extracted cells the whole event starts about 4 ns later,
   so the reading 24.5 ns after the CLK edge sits on a tail about e^2 higher. The delay comes from
   the input switch. BP reaches the input level about 9 ns after the edge on the schematic and
   about 14 ns after it on the extracted cells, because the bootstrapped switch turns on later and
   with less gate drive:

   - SAMP rises about 1.3 ns later. It carries 125 fF of wiring (33 fF to SAMPB on the adjacent
     tracks of channel C, 26 fF to each of INP and INN where the IN and CK exits climb side by side,
     24 fF to VSS), and SAMPB carries 150 fF, both driven by the minimum gates of the shared group.
   - The gate of the main switch first reaches 0.90 V against 0.99 V on the schematic, because GATE
     and TOP carry about 17 fF to the supplies and MID against the 0.2 pF boost capacitor, and BOT
     ramps about twice as slowly under its own 25 fF. At ss_hot the main switch has little overdrive
     left, so it slews BP at about 0.15 V/ns instead of 0.25 V/ns.

   We stripped parasitic capacitors from a copy of the extracted netlist and ran the deck that
   signoff wrote directly in ngspice, with signoff's own start-up file. All figures are
   ``int1_step`` at ss_hot:

   ===========================================================  ===============
   netlist                                                       x_error_mv
   ===========================================================  ===============
   schematic                                                     0.033
   extracted cells                                               0.240
   without every capacitor on SAMP and SAMPB (242 fF)            0.137
   without every capacitor on the switches' own nets (134 fF)    0.058
   without those on GATE and TOP only (61 fF)                    0.113
   without those of GATE and TOP to VDD and VSS only (28 fF)     0.146
   without both groups above (370 fF)                            0.034
   ===========================================================  ===============

   The two groups together account for the whole excess. The earlier tracing moved it by at most
   0.04 mV through X, S, K, F, L and BP, and not at all through the OTA's own wiring.

   Two changes to the drawing were measured and then taken back, because neither closes the row.
   Putting GATE between BOT and TOP in the switch's own channel and swapping the OUT and VDD exits
   cut GATE to VDD from 3.4 to 1.3 fF and BP to SAMPB from 22.3 to 4.4 fF, but left SAMP and SAMPB
   as loaded as before and read 0.254 mV. Moving SAMP below IN in channel C, so that it no longer
   runs beside SAMPB, cut SAMP to SAMPB from 32.7 to 12.0 fF and read 0.229 mV. DRC and LVS were
   not run on either. The best a rerouting can reach is bounded by the stripped copies above, and
   even an ideal cut of the switches' own wiring leaves 0.058 mV with SAMP unchanged, so the
   remaining cause lies with the drive of the bootstrapped switch (the SAMP and SAMPB gates and the
   switch's margin at ss_hot) rather than with a single wire. The circuit was not changed.

Mirrored cells in the clean-clone CI run of 87cdd54
   The modulator ran its twelve points without the node shunt, and every one completed. Two rows
   that the earlier cuts met were missed on the final drawing:

   - ``settle`` at ss_cold reads 22.02 ns against 22 ns (21.5 ns on the cut measured before the
     OTA's CMFB capacitors moved beside its decoupling block), with the output common mode 12.8 mV
     off 15 ns into P2. The common-mode tail of R25 still sets the slow corner.
   - ``cal_cm`` at ss_cold reads a tail Vsd of 0.180 V against 0.2 V, with X's common mode at
     0.300 V. The schematic reads 0.195 V, both now and before the redraw, and the old drawing read
     0.200 V, so the row was met by a hair on a drawing whose parasitics held X about 23 mV lower.
     The bench reads the first clock after the lead-in, while X's common mode is still falling
     (the deck notes about 0.215 V ten clocks later). No attempt has been made on this row yet.
