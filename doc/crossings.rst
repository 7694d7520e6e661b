Corner crossings
================

The locked corners pair slow transistors with slow passives at 1.08 V and fast transistors with
fast passives at 1.32 V. The specification's ranges allow more than that (VDD 1.08 to 1.32 V,
-40 to 105 C, process tt, ss and ff, and bcs or wcs for res, cap and hbt), and the corners do not
count as closed until each block's shortest bench has run once at the other crossings. These runs
are not part of CI. We run them with ``make crossings`` and record the result here.

Configuration
-------------

The corners are defined in ``signoff/crossings/crossings.toml``. It sits in a subfolder because the
test target runs ``signoff run`` on every ``signoff/*.toml``, and a whole run at these corners
must stay out of CI. The file includes ``signoff/renda.toml``, which in turn includes the locked
limits, so the benches, the spice options and every row come along unchanged. Only the new corners
are added, and ``signoff sim`` judges each bench's rows at the corners given with ``--corner``.

We checked the file in three ways:

- ``signoff validate signoff/crossings/crossings.toml`` reads it without error.
- A copy that names one of its corners ``ss_cold`` is refused because the process is already set
  by an included file, so the nested include is read.
- ``signoff lock`` still passes, and the test target's loop does not reach the subfolder.

Crossings
---------

Every run uses vref = 1.0 V. The locked ss_cold is reused from the limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap, hbt
     - Crossing
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - slow and cold (locked)
   * - ff_hot_low
     - ff
     - 1.08
     - 105
     - bcs
     - fast and hot at low supply
   * - ff_cold_high
     - ff
     - 1.32
     - -40
     - bcs
     - fast and cold at high supply
   * - ss_bcs_hot_low
     - ss
     - 1.08
     - 105
     - bcs
     - slow transistors, fast passives
   * - ss_bcs_cold_low
     - ss
     - 1.08
     - -40
     - bcs
     - slow transistors, fast passives
   * - ss_bcs_cold_high
     - ss
     - 1.32
     - -40
     - bcs
     - slow transistors, fast passives
   * - ff_wcs_hot_low
     - ff
     - 1.08
     - 105
     - wcs
     - fast transistors, slow passives
   * - ff_wcs_cold_low
     - ff
     - 1.08
     - -40
     - wcs
     - fast transistors, slow passives
   * - ff_wcs_hot_high
     - ff
     - 1.32
     - 105
     - wcs
     - fast transistors, slow passives
   * - ff_wcs_cold_high
     - ff
     - 1.32
     - -40
     - wcs
     - fast transistors, slow passives

Against typical, bcs lowers rppd by 10%, rhigh by 25% and cap_cmim by 10%, and wcs raises them by
the same amounts. For the two mixed crossings we picked, block by block, the supply and temperature
that load its rows most:

- ota and integrator1 at 1.08 V and 105 C. The gain falls with temperature and the swing with
  supply, and the open int1_x_error miss sits where the gain is lowest. The rppd drops that set the
  sink and top-source Vds, and the biasgen current in ``int1_step``, move against the transistor
  corner at both mixed crossings.
- comparator at 1.08 V and -40 C, the slowest decision of each transistor corner. Neither the
  comparator nor its bench holds a PDK passive, so ss_bcs_cold_low repeats ss_cold exactly, while
  ff_wcs_cold_low adds ff at -40 C and 1.08 V, which no other run covers.
- clockgen at 1.32 V and -40 C, where the gates are fastest and the non-overlap and bottom-plate
  delay are shortest. The clock generator has no PDK passive either, so ff_wcs_cold_high repeats
  ff_cold_high.
- biasgen at 1.08 V and -40 C, where the start-up pull-up and injector have the least overdrive.
  With ff transistors the wcs rppd also gives the lowest core current.
- bootswitch at 1.08 V and -40 C with ss and bcs, where the smallest boost capacitor drives the
  slowest switch from the lowest supply and tracking is weakest (``track_error_mv`` is printed but
  is not a row). With ff and wcs it runs at 1.32 V and 105 C, where the largest boost capacitor
  lifts the gate most. The temperature is that of the locked ff_hot, so only the passives differ.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Corners run
   * - ota
     - ``ota_ac``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_hot_low, ff_wcs_hot_low
   * - integrator1
     - ``int1_step``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_hot_low, ff_wcs_hot_low
   * - comparator
     - ``comparator``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_cold_low, ff_wcs_cold_low
   * - clockgen
     - ``clocks``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_cold_high, ff_wcs_cold_high
   * - biasgen
     - ``startup``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_cold_low, ff_wcs_cold_low
   * - bootswitch
     - ``bootswitch``
     - ss_cold, ff_hot_low, ff_cold_high, ss_bcs_cold_low, ff_wcs_hot_high

For integrator1 we use ``int1_step`` rather than ``settle``. It is the shorter of the two and runs
the whole stage (biasgen, clockgen, bootstrapped switches, OTA and capacitors) for 21 clocks, the
first six in reset, and its two rows judge the offset storage in P1.

integrator2 has no bench of its own and was not run at the crossings. Its switches and capacitors
only run inside the ``modulator`` bench, which was not run here. The only figures that bear on it
are the OTA's under the stage-two load in ``ota_ac`` (``gain_int2_db``, ``pm_int2_deg`` and the
common-mode loop in ``pm_cmfb_deg``).

Design under test
-----------------

``make crossings`` ran once, from 13:25:17 to 13:55:51 UTC on 2026-12-23, on commit a0e1d47 with
uncommitted edits to ``circuits/ota.spice`` and ``circuits/integrator1.spice`` in the work tree.
The OTA was being redesigned during the run, and each run's deck holds the netlist it simulated, so
we compared every deck with the file as it stood.

- The ``ota_ac`` runs (13:25:17 to 13:34:40) simulated ``circuits/ota.spice`` as written at
  13:19:13 (git blob 11bc536). Its first comment lines read "Folded cascode, PMOS input, with
  gain-boosted cascodes. Currents below are for IREF = 20 uA and scale with it. Every PMOS source
  at VBP runs at 2.5 uA/um (L 0.5 um), every NMOS sink at VBN at 4.75 uA/um (L 0.5 um), every
  cascode at its main cascode's density (L 0.13 um)."
- The ``int1_step`` runs (13:34:40 to 13:52:09) simulated ``circuits/ota.spice`` as written at
  13:33:07 (git blob 82a0bdf). Its first comment lines read "Folded cascode, PMOS input, with
  gain-boosted cascodes. Currents below are for IREF = 20 uA and scale with it. Every PMOS source
  at VBP runs at 0.8 uA/um (L 0.3 um) and every NMOS sink at VBN at 1.5 uA/um (L 0.5 um), so both
  stay saturated at 0.12 V at ss_hot. Every cascode runs at its main cascode's density (L 0.13 um)."
  They also simulated ``circuits/integrator1.spice`` as written at 13:25:12 (git blob 61b8e1b), with
  stage one's capacitors at 5, 25, 6 and 6 units of 0.2 pF for Cs, Cf, Coff and Cls.
- biasgen, bootswitch, clockgen, comparator and all six benches were as in a0e1d47.

The two OTA versions differ, so the ``ota_ac`` and ``int1_step`` figures below do not describe
the same OTA. Neither is the final design, and the target will be run again on it.

The OTA of commit e03b1d0 (boosters in 10 um fingers, 40 um input pair, clamped controlled sources
in ``ota_ac``) has not been through the crossings yet. The failed operating points of ``ota_ac``
below came from the unclamped sources of that bench, since fixed, so the crossings are not closed.

Results
-------

Each line is one run of ``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER``, on
the schematic. ``make crossings`` makes these runs, with the corners of one bench in one call on
two cores. signoff judged every row except those of ``ota_ac``, which it reported as not measured
because three of the five runs gave no value. The two ``ota_ac`` lines with figures are compared
with the row limits by hand.

.. list-table::
   :header-rows: 1
   :widths: 12 30 34 16 8

   * - Block
     - Run
     - Figures
     - Row limits
     - Result
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ss_cold``
     - none, no operating point
     - gain_int1_db and gain_int2_db at least 50 dB, pm_int1_deg and pm_int2_deg at least 60 deg,
       pm_cds_deg and pm_cmfb_deg at least 45 deg, swing_v at least 0.6 V
     - fails
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_hot_low``
     - gain_int1_db 54.97, gain_int2_db 49.17, pm_int1_deg 82.6, pm_int2_deg 91.9, pm_cds_deg
       76.1, pm_cmfb_deg 83.1, swing_v 0.657
     - as above
     - misses ota2_gain
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_cold_high``
     - gain_int1_db 69.85, gain_int2_db 63.72, pm_int1_deg 79.4, pm_int2_deg 84.3, pm_cds_deg
       75.2, pm_cmfb_deg 83.9, swing_v 0.970
     - as above
     - met
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ss_bcs_hot_low``
     - none, no operating point
     - as above
     - fails
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_wcs_hot_low``
     - none, no operating point
     - as above
     - fails
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ss_cold``
     - p1_out_mv 4.041, x_error_mv 0.2694
     - p1_out_mv at most 50 mV, x_error_mv at most 0.1 mV
     - misses int1_x_error
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_hot_low``
     - p1_out_mv 0.00197, x_error_mv 0.00020
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_cold_high``
     - p1_out_mv 0.00022, x_error_mv 0.000036
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ss_bcs_hot_low``
     - p1_out_mv 0.1225, x_error_mv 0.0135
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_wcs_hot_low``
     - p1_out_mv 0.0363, x_error_mv 0.0061
     - as above
     - met
   * - comparator
     - ``signoff sim signoff/crossings/crossings.toml comparator --corner ss_cold``
     - resolve_ns 1.030, decisions_ok 1
     - resolve_ns at most 5 ns, decisions_ok at least 1
     - met
   * - comparator
     - ``signoff sim signoff/crossings/crossings.toml comparator --corner ff_hot_low``
     - resolve_ns 0.506, decisions_ok 1
     - as above
     - met
   * - comparator
     - ``signoff sim signoff/crossings/crossings.toml comparator --corner ff_cold_high``
     - resolve_ns 0.329, decisions_ok 1
     - as above
     - met
   * - comparator
     - ``signoff sim signoff/crossings/crossings.toml comparator --corner ss_bcs_cold_low``
     - resolve_ns 1.030, decisions_ok 1
     - as above
     - met
   * - comparator
     - ``signoff sim signoff/crossings/crossings.toml comparator --corner ff_wcs_cold_low``
     - resolve_ns 0.524, decisions_ok 1
     - as above
     - met
   * - clockgen
     - ``signoff sim signoff/crossings/crossings.toml clocks --corner ss_cold``
     - nonoverlap_ns 1.016, delay_ns 1.002
     - both at least 0.5 ns
     - met
   * - clockgen
     - ``signoff sim signoff/crossings/crossings.toml clocks --corner ff_hot_low``
     - nonoverlap_ns 0.862, delay_ns 0.892
     - as above
     - met
   * - clockgen
     - ``signoff sim signoff/crossings/crossings.toml clocks --corner ff_cold_high``
     - nonoverlap_ns 0.517, delay_ns 0.534
     - as above
     - met
   * - clockgen
     - ``signoff sim signoff/crossings/crossings.toml clocks --corner ss_bcs_cold_high``
     - nonoverlap_ns 0.662, delay_ns 0.669
     - as above
     - met
   * - clockgen
     - ``signoff sim signoff/crossings/crossings.toml clocks --corner ff_wcs_cold_high``
     - nonoverlap_ns 0.517, delay_ns 0.534
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ss_cold``
     - time_us 0.263 (ib1_ua 20.87)
     - time_us at most 10 us
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_hot_low``
     - time_us 0 (ib1_ua 19.91)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_cold_high``
     - time_us 0 (ib1_ua 22.69)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ss_bcs_cold_low``
     - time_us 0.258 (ib1_ua 26.32)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_wcs_cold_low``
     - time_us 0.102 (ib1_ua 17.27)
     - as above
     - met
   * - bootswitch
     - ``signoff sim signoff/crossings/crossings.toml bootswitch --corner ss_cold``
     - vgd_max_v 0.954, vgs_max_v 0.954, vgb_max_v 0.978, vpair_max_v 1.443
     - each at most 1.65 V
     - met
   * - bootswitch
     - ``signoff sim signoff/crossings/crossings.toml bootswitch --corner ff_hot_low``
     - vgd_max_v 0.900, vgs_max_v 0.900, vgb_max_v 0.949, vpair_max_v 1.250
     - as above
     - met
   * - bootswitch
     - ``signoff sim signoff/crossings/crossings.toml bootswitch --corner ff_cold_high``
     - vgd_max_v 1.108, vgs_max_v 1.108, vgb_max_v 1.153, vpair_max_v 1.489
     - as above
     - met
   * - bootswitch
     - ``signoff sim signoff/crossings/crossings.toml bootswitch --corner ss_bcs_cold_low``
     - vgd_max_v 0.929, vgs_max_v 0.929, vgb_max_v 0.960, vpair_max_v 1.417
     - as above
     - met
   * - bootswitch
     - ``signoff sim signoff/crossings/crossings.toml bootswitch --corner ff_wcs_hot_high``
     - vgd_max_v 1.137, vgs_max_v 1.137, vgb_max_v 1.180, vpair_max_v 1.498
     - as above
     - met

A start-up time of 0 means that IB1 reached 90% of its final value before VDD reached 90%, which
the bench counts as zero. ib1_ua is printed by the same run and is not a row.

Misses and failures
-------------------

- ota: ``ota_ac`` found no operating point at ss_cold, ss_bcs_hot_low and ff_wcs_hot_low. ngspice
  stopped with "Transient op failed, timestep too small" after gmin and source stepping failed,
  so these three runs have no figure and count as failures. We did not look further into whether the
  circuit or the convergence is at fault.
- ota: at ff_hot_low the OTA under the stage-two load reaches 49.17 dB against the 50 dB of the
  ota2_gain row. Every other figure at ff_hot_low and ff_cold_high meets its row.
- integrator1: ``int1_step`` at ss_cold gives an X error of 0.269 mV against the 0.1 mV of the
  int1_x_error row. ss_cold is a locked corner, so this miss also belongs to the CI run.

All other blocks work and meet their rows at every crossing. These margins are thin or new:

- The non-overlap and bottom-plate delay fall to 0.517 ns and 0.534 ns at ff_cold_high against
  0.5 ns. No locked corner puts fast transistors at -40 C and 1.32 V.
- IB1 ranges from 17.27 uA (ff_wcs_cold_low) to 26.32 uA (ss_bcs_cold_low) against 20 uA at the
  design point. The crossings of transistors and rppd move it by -14% and +32%. Every OTA current
  follows IB1, but no row holds it.
- The largest bootstrap terminal-pair voltage is 1.498 V at ff_wcs_hot_high against 1.65 V.

Run time
--------

The single ``make crossings`` run took 3210.9 s of user and 7.6 s of system CPU time (53.6
CPU-minutes) and 30 min 35 s of wall time, measured with ``/usr/bin/time -v``. It ran on two
cores while other jobs shared the machine. Each ``int1_step`` run took 5.5 to 6.4 minutes on one
core and the five together took 29.3 minutes. The three ``ota_ac`` runs without an operating point
took 17.5 minutes, and every other run took one minute or less.
