Plan review
===========

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and with numpy on the loop
equations, and ran no transistor simulation. Eight faults were shown. The table keeps each failing
case, its severity, the fix taken into the architecture, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cs's top plate sat on the OTA input in both phases, so its P1 charge could only pass through
       Cls and the output had to step by 2(u - v Vref), up to 3 V. The OTA clipped in every P1 and the
       density came out 13 to 54% wrong at +-0.5 V.
     - blocks density, density_tt, int1_offset, model_agreement
     - Input offset storage. Cs's top plate goes to the summing node S, held at VCMI in P1, and Coff
       between S and X stores the offset.
     - Bench ``int1_step`` (rows int1_p1_output and int1_x_error, every corner): a step of +1.5 V and
       -1.5 V on Cs in alternate P1s, printing the differential output at the end of P1 and X less the
       offset. Rows density_tt and density at +-0.5 V (bench ``modulator``).
   * - R2
     - The switch that floated Cf in P1 sat on the output side near 0.54 V, off at ss_cold, and its
       resistance added a pole near crossover.
     - blocks int1_settle and ota_phase_margin at ss_cold
     - Cf floats on its S side through an NMOS switch at VCMI level.
     - Benches ``settle`` and ``ota_ac`` (pm_int1_deg) at every corner in CI, with the 24 um switch in
       the integrate loop.
   * - R3
     - A 300 uA folded cascode slews 62.5 V/us per side and must also deliver Cs \|u - Vref\| in P2, so
       settling took 24 to 34 ns. A constant-gm reference on rhigh loses current at ss_cold.
     - blocks int1_settle at the slow corners
     - Stage-one OTA at 600 uA and stage-two OTA at 300 uA, reference on rppd.
     - Bench ``settle`` at every corner, full-scale step after a real P1, printing the slew segment
       (slew_ns) apart from settle_ns. Bench ``ota_ac`` prints ota1_current_ua and ota2_current_ua.
   * - R4
     - At vind = -0.5 V, 1% of a 0.25 density is 0.64 counts in 256, so model and transistors had to
       agree to the count. Offsets and tie-breaks flip one count in 13 to 24% of trials.
     - blocks model_agreement by chance
     - Agreement judged in points of the clock count, relative agreement as a stretch row, the model run
       without noise from the same reset and lead-in.
     - Rows model_agreement and model_agreement_relative (bench ``modulator``, every corner, vind =
       -0.5, 0 and 0.5 V): the noise-free model runs from the transistor bench's reset and 16-clock
       lead-in with the corner's gain, swing and settling. ``make sweeps`` runs the model at
       vind = -0.5 V over comparator offsets of -1, 0 and 1 mV and int1 offsets of -0.2, 0 and
       0.2 mV and prints the nine counts, which the datasheet records. None moved a count, so the
       agreement model takes no offset, which saves 15 CPU-minutes of CI.
   * - R5
     - CAL tied both Cs to INN, so the OTA input common mode followed a live pin. At INN = 0.25 V it
       rose to 0.51 V and left the tail 0.05 V at ss_cold.
     - blocks the 1 LSB calibration on silicon
     - CAL shorts the two Cs bottom plates together, so both sit at the DAC midpoint.
     - Bench ``cal_cm`` at ss_cold (rows cal_x_cm and cal_tail_vsd): stage one in CAL with INP = 0.75 V
       and INN = 0.25 V, printing X's common mode and the tail Vsd.
   * - R6
     - RST was held 4 clocks and the first averaged word began 3.5 to 6.7 us after reset, while the bias
       may take 10 us to start.
     - blocks power-on calibration on transistors
     - Calibration holds RST and CAL for 256 clocks after its own reset.
     - Bench ``logic`` checks that RST and CAL are held for exactly 256 clocks after reset and that
       the first averaged word's window starts after RST falls. ``make powerup`` runs the whole
       modulator at ss_cold from VDD = 0 V in 1 us with RST and CAL from the RTL in d_cosim, rst_n
       released at 2 us. On commit 338df7c RST fell at 14.86 us, 258 clocks later (two synchroniser
       clocks and 256 held), when VCMI and VOCM were within 7.0 and 16.8 mV of their values 40 clocks
       later. In those 40 clocks, with CAL still asserted, x1 and x2 peaked at 0.43 and 0.29 V and the
       ones density was 0.503, so the loop was converting before the first averaged word. A first
       run had counted clock edges twice through a bridge with an unknown band.
   * - R7
     - Beyond 0.85 V differential the loop overloads, and an all-ones bitstream wraps to -2048 in
       12 bits.
     - degrades margin, sign-flipped reading at full scale
     - 0/1 coding in the CIC, outputs saturated after the subtraction, accurate range stated as +-0.8 V.
     - Bench ``logic``: all-ones and all-zeros streams after a stored offset of +1 mV and -1 mV read
       2047 and -2048 where they saturate, and never take the wrong sign. ``make sweeps`` runs the
       model's DC sweep from -1.0 to 1.0 V after calibration, recorded in the datasheet.
   * - R8
     - The bootstrapped input switch drove its gate to Vin + VDD while the plate still held VREFN, so
       Vg - Vd reached 1.7 to 2.3 V at turn-on.
     - degrades margin (oxide reliability)
     - A gate that rises slowly enough for the plate to follow.
     - Bench ``bootswitch`` at every corner (rows switch_gate_drain, switch_gate_source,
       switch_gate_bulk, switch_any_pair), INP = 1.0 V after a VREFN phase. The bottom-plate
       equalisation in the gap is not built; the slow gate alone keeps every pair within 1.65 V.

Review of the first transistor cut and of the changed OTA plan
==============================================================

The first cut on transistors was read by a reviewer who had no part in it, with single-corner
simulations of copied benches and a numpy run of the loop equations (R9 to R13). The changed OTA plan
that followed was reviewed by hand and numpy calculation (R14 to R18), and the drawn cells with
simulations (R19 onwards). The table keeps each failing case, the fix now in the circuit or bench,
and the run that covers it. Figures are from ``signoff sim`` on the schematic unless the extracted
cells are named, and ``signoff/pending`` holds the rows still missed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - At ss_cold the OTA's gain was 45.7 dB, limited by an NMOS cascode with gm/gds of 26.5 and by
       sinks and top sources close to triode.
     - blocks ota_gain, ota2_gain, ota_swing, int1_x_error
     - Gain-boosted NMOS and PMOS cascodes, sinks and top sources at 0.12 V, input pair near weak
       inversion.
     - ``ota_ac`` at every corner: gain 61.2 to 67.8 dB (stage one) and 66.0 to 75.1 dB (stage two),
       swing 0.74 to 0.98 V. ``int1_step`` x_error_mv 0.0026 mV at ss_cold and 0.038 mV at ss_hot.
   * - R10
     - The noise bench dropped Cs B from the P2 charge, counted the S switch twice and referred the
       stored OTA noise 1:1 instead of k.
     - blocks noise_snr
     - ``noise`` rebuilt from charge conservation on the S/F node, with Cin, Cs and Coff read from the
       operating point and a self-check on X and S.
     - ``noise`` at every corner (rows noise_snr, noise_weight, noise_check_s). The X check of that
       time read 0.9993 to 0.9997 and the S check under 0.0011 mV. noise_snr is still missed (74.6 dB
       at ff_hot).
   * - R11
     - At ss_cold stage one settled in 42.9 ns, slewing at 35 V/us per side with an undecoupled bias.
     - blocks int1_settle
     - Boosted OTA, 380 uA tail, VBN, VBP and both booster references decoupled with 2 pF.
     - ``settle`` at every corner, printing slew and linear segments, the error at 15 and 22 ns and
       VBN's excursion: 10.6 to 17.9 ns at tt, ss_hot and ff_hot, 23.5 ns at ss_cold (still missed).
   * - R12
     - x1 swung 0.48 to 0.51 V while the OTA kept 40 dB only over 0.17 to 0.47 V.
     - blocks model_sndr, makes the density rows invalid evidence
     - R9.
     - ``ota_ac`` swing_v 0.74 to 0.98 V at every corner, against int1_swing of 0.51 V at tt.
   * - R13
     - A clean clone's CI took 104 minutes and 723 CPU-minutes.
     - blocks landing on a smaller machine
     - The short benches use a 20 ps step only over their measured window and trapezoidal
       integration where it moves no figure by more than a tenth of its margin.
     - ``.ci/run`` prints its wall and CPU time. The README records each bench's CPU time.
   * - R14
     - The noise shares added to exactly 80.0 dB.
     - blocks noise_snr
     - Stage one's capacitors 1.25 times larger (Cs 1.0 pF, Cf 5.0 pF, Coff and Cls 1.2 pF).
     - ``noise`` at every corner and modulator power at tt (1.78 mW).
   * - R15
     - A plain booster cannot reach its cascode gate at ss_cold and 1.08 V, and at 10 uA it was too
       slow.
     - blocks int1_settle, int1_x_error
     - Folded boosters of 25 uA (NMOS cascodes) and 35 uA (PMOS cascodes), short cascodes, no
       capacitor on a booster-driven gate.
     - ``ota_ac`` breaks each booster loop (rows booster_phase_margin, booster_crossover), and
       ``ota_start`` ramps the supply at ss_cold and ff_hot (row booster_hold). All three are still
       missed at some corner. The boosters do start from VDD = 0 V at both corners, and the 14 mV
       left at ff_hot is a static booster offset (Design failures, "Folding nodes off their
       references").
   * - R16
     - The settling budget assumed Cin of 0.2 pF, while a weak-inversion pair at L = 0.5 um has 0.5 pF.
     - blocks int1_settle, noise_snr
     - Input pair at L = 0.15 um and 40 um wide.
     - ``ota_ac`` prints cin_ff (row ota_input_capacitance): 59 to 65 fF.
   * - R17
     - The plan's own per-run caps added to 264 CPU-minutes before the model and extracted benches.
     - blocks CI on a 2-core machine
     - Caps of 20, 2 and 1.5 CPU-minutes a modulator run, offset sample and other run.
     - ``.ci/run`` prints its CPU time. Every short bench now meets its cap, and a modulator run takes
       18 to 20 CPU-minutes on single runs, at its cap. The clean-clone CI run of commit 2de7984
       took 46 minutes on 8 cores and 290 CPU-minutes, above the aim of 240. With the drawn cells
       extracted, the model, the flow and the agreement decks, the clean-clone CI run of 34c2e4b
       took 61 min 44 s and 412.5 CPU-minutes, 1 min 44 s over the limit (still open).
   * - R18
     - The plan wrote Cf's charge as Cs[(B2 - B1) + k X1 - X2].
     - degrades margin
     - Cs[(B2 - B1) + k(X1 - X2)], with k from the operating point.
     - ``noise`` self-checks: 1 mV on S reads 0 (row noise_check_s), and k against a drive from
       inside the OTA (row noise_weight, R19).
   * - R19
     - The readout's k left out the parasitic Cp of the S/F node, which joins in P2, and the X check
       only read the formula's own coefficient.
     - blocks noise_snr
     - k = 1 + Cin/Coff + Cin/Cs + (Cp/Cs)(1 + Cin/Coff) for each side, with Cp measured on the held
       P2 copy. A differential current across the input pair's drains drives X as the pair's own
       noise does, and the charge on Cf against a drive at B gives the weight it sees. A source in
       series with the gates leaves the gate charge out of X and read 1.072 against 1.176 on the
       schematic, so it was not used. The OTA-alone copy, whose operating point needed ngspice's
       transient fallback at ss_cold, is removed.
     - ``noise`` (row noise_weight): 0.9991 to 1.0004 on the schematic at every corner, 0.9988 at tt
       and 0.9991 at ff_hot extracted. thermal_snr_db 74.0 to 79.3 dB on the schematic, 75.1 dB at
       tt and 72.0 dB at ff_hot extracted. The bench prints each device group's share of both
       readouts.
   * - R20
     - The in-band noise is the OTA's, and the NMOS boosters alone give 54 to 72% of each phase's
       variance. No single change reaches 80 dB at ff_hot within 2 mW.
     - blocks noise_snr
     - The cascode-bias device MB7C doubled, which lifts VRN from 0.14 to 0.18 V at tt for less sink
       conductance at no current. Boosters at twice the current, narrower or shorter sinks and a
       P1-only output load were tried and not kept (Design failures, "Thermal noise").
     - ``noise`` at every corner, printing each device group's share: 72.0 dB at ff_hot to 78.0 dB
       at ss_cold on the drawn cells (still open). ``ota_ac`` on the drawn ota: every OTA row met,
       swing 0.677 V at ss_hot.
   * - R21
     - The planted model fault had no build step, so signoff refused its stale extraction and the
       fault was never judged.
     - leaves fault_model uncaught
     - ``build = "make -B extracted"``, and the slip is now the cascode-bias diode MB9 drawn 0.42 um
       wide instead of 4.2 um.
     - The fault at every corner in CI. On single runs its model SNDR read 61.3 dB at ss_cold, so the
       row is caught there, and 73.2 dB at tt, where it is not.
   * - R22
     - The twelve modulator decks start about 10 minutes into CI, and each also ran the settling
       deck for the agreement model.
     - blocks CI on a 2-core machine
     - The locked limits list the modulator rows first. The agreement model runs without the
       settling deck, because with and without its figures the model gave the same ones count at
       all four corners and all three inputs (64, 128 and 192).
     - ``.ci/run`` prints its wall and CPU time, and the README records them. A 2-core machine needs
       at least 115 minutes for the modulator decks alone, which stays out of reach.
   * - R23
     - With no mismatch, the offset on the extracted cells is 3.93 mV because the two sides are not
       drawn alike at X, S and K.
     - blocks int1_offset
     - Two mirrored halves with X, S and K matched within 1 fF.
     - Built: one half of ``integrator1`` and of ``ota`` drawn once and placed again mirrored. The
       wiring report of ``make extracted`` reads X 34.4 and 34.8 fF, and S and K matched within
       0.05 fF. ``offset`` at tt reads 0.106 mV with no mismatch and -0.57 to 0.81 mV over 30 samples
       (met, single runs on the mirrored cells).
   * - R24
     - The drawn integrator carries 204 to 240 fF of wiring on X from a long bus, with X and S on the
       bottom plates, and the layout script is a general placer and router.
     - blocks int1_settle and int1_x_error extracted
     - A hand-planned script with the OTA on the symmetry axis and each half's capacitors beside it.
     - Built, with every group at planned offsets and no search. ``settle`` reads 9.9 to 21.5 ns at
       every corner (met). int1_x_error stays open at ss_hot (0.240 mV), the S/F wiring is 8.6 fF over
       its budget, and the script (1,361 lines) and the cell (0.104 mm^2) are larger than aimed at.
   * - R25
     - At ss_cold stage one settled in 23.5 ns on the schematic, with a tail that was taken to follow
       the output common mode.
     - blocks int1_settle on the schematic
     - 25 of the 30 sink fingers on CMC in place of 15, and the CMFB refresh switches at the outputs
       four times wider. With an ideal CMFB the tail stayed, so it follows X, and a smaller CMC share
       made it worse.
     - ``settle`` on the schematic: 10.1 to 20.4 ns at every corner (met). The output common mode 15
       ns into P2 (row int1_cm_recovery) reads 8.1 mV at ss_cold (still open).
   * - R26
     - RBP takes 22.6 fF from OUTP and 12.8 fF from XP against under 1 fF from side N.
     - adds to R23
     - The bias resistors and their tracks behind a VSS shield, off the signal routing.
     - Built: RBP and RBN sit left of side N and run between VSS straps. The extracted cell gives RBP
       0.12 fF to each output and nothing to XP or XN, and RBN 0.68 fF to each output.
   * - R27
     - Two pieces of metal connect to no device, and the modulator bench shunts every node with
       1 TOhm to keep the solver going.
     - hides a layout fault
     - Remove them in the redrawn cell, then the shunt.
     - The two nodes are the rppd bodies of RBP and RBN, which Magic extracts as nodes of their own,
       not metal. The wiring report lists every capacitance-only node and tells a resistor body from
       stray metal by the layout's resistor outlines. The shunt is removed, and ``modulator`` runs at
       every corner without it in CI.
