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

The ``ota_ac`` and ``int1_step`` runs were made from 20:45 to 20:51 UTC on 2026-12-23, on commit
3cad5aa with a clean ``circuits/`` folder, so they simulate the boosted OTA (boosters in 10 um
fingers, 40 um input pair) with stage one's capacitors at 5, 25, 6 and 6 units of 0.2 pF. In that
commit the first integrator has no estimated wire loads, while the OTA still has its two 10 fF output
loads. The
``startup`` and ``clocks`` runs were made from 20:54 to 20:56 UTC on the same circuits, because the
bias generator's IB2 and the clocks bench have changed since the first crossings. The comparator and
the bootstrapped switch have not changed since commit a0e1d47, and their lines below are from the
``make crossings`` run of 13:25 to 13:55 UTC on that commit.

Results
-------

Each line is one run of ``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER``, on
the schematic, with the corners of one bench in one call on two cores. signoff judged every row.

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
     - gain_int1_db 67.77, gain_int2_db 75.14, pm_int1_deg 83.1, pm_int2_deg 82.5,
       pm_cds_deg 74.8, pm_cmfb_deg 75.2, swing_v 0.781, pm_boost_deg 65.8,
       boost_ugf_ratio 0.842, cin_ff 61.0
     - gains at least 50 dB, pm_int1_deg and pm_int2_deg at least 60 deg, pm_cds_deg and
       pm_cmfb_deg at least 45 deg, swing_v at least 0.6 V, pm_boost_deg at least 60 deg,
       boost_ugf_ratio at least 1.2, cin_ff at most 200 fF
     - misses booster_crossover
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_hot_low``
     - gain_int1_db 58.73, gain_int2_db 62.90, pm_int1_deg 85.1, pm_int2_deg 86.3,
       pm_cds_deg 81.4, pm_cmfb_deg 77.8, swing_v 0.745, pm_boost_deg 63.4,
       boost_ugf_ratio 0.775, cin_ff 64.8
     - as above
     - misses booster_crossover
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_cold_high``
     - gain_int1_db 70.79, gain_int2_db 76.13, pm_int1_deg 82.9, pm_int2_deg 78.9,
       pm_cds_deg 80.9, pm_cmfb_deg 74.8, swing_v 0.994, pm_boost_deg 53.9,
       boost_ugf_ratio 0.837, cin_ff 67.4
     - as above
     - misses booster_crossover and booster_phase_margin
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ss_bcs_hot_low``
     - gain_int1_db 58.31, gain_int2_db 66.08, pm_int1_deg 84.8, pm_int2_deg 85.2,
       pm_cds_deg 79.5, pm_cmfb_deg 76.5, swing_v 0.761, pm_boost_deg 65.4,
       boost_ugf_ratio 0.810, cin_ff 60.0
     - as above
     - misses booster_crossover
   * - ota
     - ``signoff sim signoff/crossings/crossings.toml ota_ac --corner ff_wcs_hot_low``
     - gain_int1_db 60.97, gain_int2_db 63.33, pm_int1_deg 86.3, pm_int2_deg 86.3,
       pm_cds_deg 82.0, pm_cmfb_deg 76.1, swing_v 0.721, pm_boost_deg 63.9,
       boost_ugf_ratio 0.813, cin_ff 64.0
     - as above
     - misses booster_crossover
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ss_cold``
     - p1_out_mv 0.0167, x_error_mv 0.0052
     - p1_out_mv at most 50 mV, x_error_mv at most 0.1 mV
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_hot_low``
     - p1_out_mv 0.0371, x_error_mv 0.0016
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_cold_high``
     - p1_out_mv 0.0007, x_error_mv 0.00013
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ss_bcs_hot_low``
     - p1_out_mv 0.0111, x_error_mv 0.0036
     - as above
     - met
   * - integrator1
     - ``signoff sim signoff/crossings/crossings.toml int1_step --corner ff_wcs_hot_low``
     - p1_out_mv 0.0353, x_error_mv 0.0093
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
     - time_us 0.266 (ib1_ua 20.87, ib2_ua 5.27)
     - time_us at most 10 us
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_hot_low``
     - time_us 0 (ib1_ua 19.91, ib2_ua 4.99)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_cold_high``
     - time_us 0 (ib1_ua 22.69, ib2_ua 5.70)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ss_bcs_cold_low``
     - time_us 0.260 (ib1_ua 26.32, ib2_ua 6.65)
     - as above
     - met
   * - biasgen
     - ``signoff sim signoff/crossings/crossings.toml startup --corner ff_wcs_cold_low``
     - time_us 0.106 (ib1_ua 17.27, ib2_ua 4.35)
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

- ota: the slowest booster crosses over at 0.78 to 0.84 times the main loop, against 1.2, at every
  crossing, as at the locked corners. The stage-two PMOS booster keeps 53.9 degrees of phase margin
  at ff_cold_high against 60. Both rows stand in ``signoff/pending`` after three attempts.
- ota: the lowest gains are 58.3 dB (stage one, ss_bcs_hot_low) and 62.9 dB (stage two,
  ff_hot_low), and the lowest swing is 0.721 V (ff_wcs_hot_low). The clamped sources of ``ota_ac``
  found an operating point at every crossing.

All other blocks work and meet their rows at every crossing. These margins are thin or new:

- The non-overlap and bottom-plate delay fall to 0.517 ns and 0.534 ns at ff_cold_high against
  0.5 ns. No locked corner puts fast transistors at -40 C and 1.32 V.
- IB1 ranges from 17.27 uA (ff_wcs_cold_low) to 26.32 uA (ss_bcs_cold_low) against 20 uA at the
  design point. The crossings of transistors and rppd move it by -14% and +32%. Every OTA current
  follows IB1, but no row holds it.
- The largest bootstrap terminal-pair voltage is 1.498 V at ff_wcs_hot_high against 1.65 V.

Run time
--------

The five ``ota_ac`` runs took 91 s of wall time and the five ``int1_step`` runs 4 min 43 s, each
group on two cores. The ``startup`` and ``clocks`` groups took 10 s and 57 s. The first
``make crossings`` run, on commit a0e1d47, took 53.6 CPU-minutes and 30 min 35 s of wall time.
