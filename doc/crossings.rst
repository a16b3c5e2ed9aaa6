Crossings
=========

The sign-off corners pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply and best-case passives. The specification allows any supply from 1.08 to 1.32 V at any temperature from -40 to 85 C, and the passives do not follow the transistors. We therefore run every bench once at four more corners before the corners count as closed. The crossings are not part of CI.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - ``ss_cold_hv``
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ``ff_hot_lv``
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ``ss_bcs_hot``
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ``ff_wcs_cold``
     - ff
     - 1.08 V
     - -40 C
     - wcs

The two mixed-passive crossings sit at the low supply, and we chose their temperatures as follows:

- Slow transistors with best-case passives run at 85 C. The gain at a fixed code falls with temperature, M1 has its least headroom hot (``ss_hot``), and the low rsil of the reference raises the stack current against the 1.08 V supply.
- Fast transistors with worst-case passives run at -40 C. The gain is highest cold, which is hardest on P-1dB and stability, and the high rsil of the reference gives the least bias current for start-up and wake-up.

The corners are in ``crossings/corners.toml``. ``crossings/crossings.toml`` and ``crossings/budgets.toml`` include it with ``signoff/keawideband.toml`` and ``signoff/budgets.toml``, so they live outside ``signoff/`` and ``make test`` does not run them.

Running
-------

``make crossings`` runs::

   signoff sim crossings/crossings.toml rf p1db power pdown wake startup --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/keawideband
   signoff sim crossings/budgets.toml stack bias_gen --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/budgets

``--corner`` replaces the corners of every row, so only the four crossings are simulated. Note that rows limited to ``tt`` or ``ff_hot`` (``gain_typical``, ``power``, ``pd_current`` and the stretch rows) are then also judged at the crossings, which the specification does not ask for. ``--samples 0`` leaves out the mismatch rows. Both commands together took 4 min 8 s on six cores. ``make crossings`` then prints the table below into ``build/crossings/table.rst`` with ``tclsh crossings/table.tcl build/crossings``, which reads each figure from its bench's log and fails on a missing one.

Results
-------

The figures of the ``rf``, ``p1db``, ``power``, ``pdown``, ``wake`` and ``startup`` benches are from the extracted core (``signoff/keawideband.toml`` gives ``lna_core`` its layout), with the coils as lumped Q = 10 models. The ``stack`` and ``bias_gen`` figures are from the schematic, because ``signoff/budgets.toml`` keeps the blocks as schematics. All come from the ``make crossings`` run above, on the circuit of this release.

Rows that miss at a crossing:

- At ``ss_bcs_hot``, on code 7, the trim legs have 96 mV and the buffer mirror leg 72 mV of VSD - VDSAT against 100 mV (``stack_leg_margin`` and ``bias_leg_margin``, which gate CI at the sign-off corners), and M1 and M4 leave saturation (-24 and -20 mV). The low rsil of best-case passives raises the stack current against the 1.08 V supply. The part itself picks and keeps code 4 there, where S21 is 9.01 dB and every row of ``keawideband`` holds. Three attempts to close the leg margins are in ``doc/design_notes.rst`` ("Mirror legs at the ss_bcs_hot crossing"), and the case stands in ``signoff/pending``.
- At ``ff_hot_lv`` M1 has 22 mV and M4 32 mV on code 7, and at ``ff_wcs_cold`` both have 89 mV. These are stretch rows of the plan's budgets.
- The stretch rows ``s21_flat_low``, ``s21_flat_high`` and ``nf_typical`` miss at some crossings. They are judged at tt alone in sign-off.

Every binding row of ``keawideband`` holds at every crossing, the trim-reach rows included: the picked code is at most 4 and the kept code at most 6 (``ss_cold_hv``, where S21 at that code is 13.06 dB). S21 is at least 9.01 dB, S11 at most -8.51 dB, the noise figure at most 4.65 dB, P-1dB at least -16.44 dBm, wake-up at most 120.6 ns and the power-down current at most 0.20 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs_hot
     - ff_wcs_cold
   * - ``rf.code``
     - 0
     - 0
     - 4
     - 0
   * - ``rf.s21_min_db``
     - 11.8995
     - 10.5066
     - 9.0111
     - 11.0025
   * - ``rf.s21_max_db``
     - 25.5946
     - 22.1292
     - 20.0431
     - 24.7028
   * - ``rf.s21_3g1_db``
     - 12.3883
     - 10.8352
     - 9.2465
     - 12.0926
   * - ``rf.s21_6g_db``
     - 15.4663
     - 14.0022
     - 13.7197
     - 14.7288
   * - ``rf.s21_10g6_db``
     - 11.8995
     - 10.5066
     - 9.0111
     - 11.0025
   * - ``rf.s11_max_db``
     - -10.3447
     - -9.5987
     - -8.5109
     - -9.6054
   * - ``rf.nf_max_db``
     - 3.2032
     - 4.3526
     - 4.6471
     - 3.2130
   * - ``rf.k_min``
     - 9.66647
     - 11.6151
     - 12.5855
     - 8.8152
   * - ``rf.mu_min``
     - 1.04071
     - 1.02452
     - 1.02795
     - 1.03927
   * - ``rf.trim_met``
     - 1
     - 1
     - 1
     - 1
   * - ``rf.code_fixed``
     - 6
     - 0
     - 4
     - 0
   * - ``rf.s21_min_fixed_db``
     - 13.0561
     - 10.5066
     - 9.0111
     - 11.0025
   * - ``rf.s11_max_fixed_db``
     - -9.4387
     - -9.5987
     - -8.5109
     - -9.6054
   * - ``rf.nf_max_fixed_db``
     - 2.8432
     - 4.3526
     - 4.6471
     - 3.2130
   * - ``rf.k_min_fixed``
     - 5.84013
     - 11.6151
     - 12.5855
     - 8.8152
   * - ``p1db.ip1db_dbm``
     - -15.216
     - -16.347
     - -16.440
     - -16.337
   * - ``p1db.ip1db_fixed_dbm``
     - -15.989
     - -16.347
     - -16.440
     - -16.337
   * - ``power.supply_mw``
     - 14.4723
     - 14.7806
     - 12.3118
     - 11.1193
   * - ``pdown.ipd_ua``
     - 0.00110032
     - 0.204479
     - 0.00855379
     - 0.00547665
   * - ``wake.wake_ns``
     - 120.553
     - 76.328
     - 88.808
     - 115.107
   * - ``wake.wake_vbn_ns``
     - 3.399
     - 9.289
     - 14.971
     - 8.004
   * - ``wake.wake_end_error_pct``
     - 0.0006
     - 0.0000
     - 0.0000
     - 0.0006
   * - ``startup.istack_ma``
     - 2.47596
     - 3.22465
     - 2.68611
     - 2.38349
   * - ``stack.m1_margin_mv``
     - 212.806
     - 21.7749
     - -23.64
     - 89.1185
   * - ``stack.m4_margin_mv``
     - 209.482
     - 31.6384
     - -19.7046
     - 89.1489
   * - ``stack.rs2_drop_mv``
     - 11.7589
     - 17.2516
     - 14.4628
     - 11.194
   * - ``stack.leg_margin_mv``
     - 385.699
     - 190.222
     - 96.0682
     - 254.506
   * - ``bias_gen.leg_margin_mv``
     - 364.366
     - 169.788
     - 71.6974
     - 236.653
   * - ``bias_gen.diode_branch_v``
     - 0.811352
     - 0.764175
     - 0.843866
     - 0.704355
   * - ``bias_gen.startup_ua``
     - 0.119876
     - 0.104251
     - 0.0355801
     - 0.121467
