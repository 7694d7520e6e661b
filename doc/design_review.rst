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
     - A 300 uA folded cascode slews 62.5 V/us per side and must also deliver Cs |u - Vref| in P2, so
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
     - Not yet built. The model and its sweep over comparator and int1 offsets come with the model.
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
     - Not yet built. The power-up run and the logic bench come with the calibration logic.
   * - R7
     - Beyond 0.85 V differential the loop overloads, and an all-ones bitstream wraps to -2048 in
       12 bits.
     - degrades margin, sign-flipped reading at full scale
     - 0/1 coding in the CIC, outputs saturated after the subtraction, accurate range stated as +-0.8 V.
     - Not yet built. The logic bench with all-ones and all-zeros streams comes with the logic.
   * - R8
     - The bootstrapped input switch drove its gate to Vin + VDD while the plate still held VREFN, so
       Vg - Vd reached 1.7 to 2.3 V at turn-on.
     - degrades margin (oxide reliability)
     - A gate that rises slowly enough for the plate to follow.
     - Bench ``bootswitch`` at every corner (rows switch_gate_drain, switch_gate_source,
       switch_gate_bulk, switch_any_pair), INP = 1.0 V after a VREFN phase. The bottom-plate
       equalisation in the gap is not built; the slow gate alone keeps every pair within 1.65 V.
