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

   signoff sim crossings/crossings.toml rf p1db power pdown wake startup ringdown rf_lp p1db_lp wake_lp lpswitch ringdown_lp --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/keawideband
   signoff sim crossings/crossings.toml power startup --at lp=1 --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 4 --out build/crossings/keawideband_lp
   signoff sim crossings/budgets.toml stack bias_gen --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/budgets

``--corner`` replaces the corners of every row, so only the four crossings are simulated. Note that rows limited to ``tt`` or ``ff_hot`` (``gain_typical``, ``power``, ``pd_current`` and the stretch rows) are then also judged at the crossings, which the specification does not ask for. ``--samples 0`` leaves out the mismatch rows. The three commands together took about 17 min on six cores, with the model records running beside them. ``make crossings`` then prints the table below into ``build/crossings/table.rst`` with ``tclsh crossings/table.tcl build/crossings``, which reads each figure from its bench's log and fails on a missing one.

Results
-------

The figures of the ``rf``, ``p1db``, ``power``, ``pdown``, ``wake``, ``startup`` and ``ringdown`` benches and of their low-power counterparts (``rf_lp``, ``p1db_lp``, ``wake_lp``, ``lpswitch``, ``ringdown_lp``, and ``power`` and ``startup`` with lp = 1) are from the extracted core (``signoff/keawideband.toml`` gives ``lna_core`` its layout), with the five coils as lumped Q = 10 models and Lsp at 0.45 nH. The ``stack`` and ``bias_gen`` figures are from the schematic, because ``signoff/budgets.toml`` keeps the blocks as schematics. All come from the ``make crossings`` run above of 2026-12-24, on the circuit with the low-power range (commit 8729757).

Rows that miss at a crossing:

- At ``ss_bcs_hot``, on code 7, the trim legs have 96 mV and the buffer mirror leg 72 mV of VSD - VDSAT against 100 mV (``stack_leg_margin`` and ``bias_leg_margin``, which gate CI at the sign-off corners), and M1 and M4 keep only 3 and 4 mV. The low rsil of best-case passives raises the stack current against the 1.08 V supply. The part itself picks and keeps code 2 there, where S21 is 9.05 dB and every row of ``keawideband`` holds. The attempts to close the leg margins are in ``doc/design_notes.rst`` ("Mirror legs at the ss_bcs_hot crossing"), and the case stands in ``signoff/pending``.
- At ``ff_hot_lv``, on code 7, the coils in the DC path drop 20.8 mV against the plan's 20 mV (``stack_coil_drop``, judged at ss_hot and ss_cold in CI). Lcs carries all of it, 4.9 ohm of series loss at 4.3 mA, and Lsp none. The part picks and keeps code 0 there. The three attempts to close it are in ``doc/design_notes.rst`` ("Coil drop at the ff_hot_lv crossing"), and the case stands in ``signoff/pending``.
- At ``ff_hot_lv`` M1 has 58 mV and M4 65 mV on code 7, and at ``ff_wcs_cold`` 126 and 124 mV. These are stretch rows of the plan's budgets.
- The stretch rows ``s21_flat_low``, ``s21_flat_high`` and ``nf_typical`` miss at some crossings. They are judged at tt alone in sign-off.

In the low-power range every row holds at every crossing. The picked LP code is 0 to 2 and the kept one 0 to 5, with S21 at least 6.37 dB (``ss_bcs_hot``), S11 at most -11.57 dB, the noise figure at most 5.81 dB, P-1dB at 6 GHz at least -20.22 dBm (the kept code 5 at ``ss_cold_hv``), the LP wake-up at most 140.0 ns, the LP switch at most 72.2 ns and the ring ratio at most 4.3e-4. The supply on LP code 7 is 6.07 to 8.30 mW. ``lp_power`` is set at tt, where it is 7.96 mW, and the crossing run judges it at every crossing, so it reads as missed at ``ff_hot_lv`` (8.30 mW), where fast transistors and the low rsil of best-case passives raise every bias current. The full range's supply rises the same way there.

Every binding row of ``keawideband`` holds at every crossing, the trim-reach rows and ``ring_down`` included: the picked and the kept code are at most 3 (``ss_cold_hv`` keeps code 3, where S21 is 13.70 dB). S21 is at least 9.05 dB, S11 at most -11.19 dB, the noise figure at most 5.15 dB, P-1dB at least -15.86 dBm, wake-up at most 120.4 ns, the power-down current at most 0.21 uA and the ring ratio at most 2.7e-4. The well junctions are in the ``rf``, ``p1db``, ``wake`` and ``ringdown`` runs and not in the plain decks.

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
     - 2
     - 0
   * - ``rf.s21_min_db``
     - 12.8325
     - 10.9600
     - 9.0509
     - 12.2709
   * - ``rf.s21_max_db``
     - 18.7017
     - 16.1973
     - 14.5344
     - 18.1318
   * - ``rf.s21_3g1_db``
     - 12.8325
     - 10.9600
     - 9.0509
     - 12.5069
   * - ``rf.s21_6g_db``
     - 15.1153
     - 13.5491
     - 12.6966
     - 14.5259
   * - ``rf.s21_10g6_db``
     - 13.0203
     - 11.6406
     - 9.9918
     - 12.2709
   * - ``rf.s11_max_db``
     - -11.5406
     - -11.4416
     - -11.1927
     - -11.3912
   * - ``rf.nf_max_db``
     - 3.4720
     - 4.7485
     - 5.1457
     - 3.4847
   * - ``rf.k_min``
     - 25.6041
     - 22.8553
     - 23.3634
     - 23.8407
   * - ``rf.mu_min``
     - 1.04353
     - 1.0269
     - 1.03081
     - 1.04247
   * - ``rf.trim_met``
     - 1
     - 1
     - 1
     - 1
   * - ``rf.code_fixed``
     - 3
     - 0
     - 2
     - 0
   * - ``rf.s21_min_fixed_db``
     - 13.6999
     - 10.9600
     - 9.0509
     - 12.2709
   * - ``rf.s11_max_fixed_db``
     - -11.2256
     - -11.4416
     - -11.1927
     - -11.3912
   * - ``rf.nf_max_fixed_db``
     - 3.2542
     - 4.7485
     - 5.1457
     - 3.4847
   * - ``rf.k_min_fixed``
     - 23.0459
     - 22.8553
     - 23.3634
     - 23.8407
   * - ``p1db.ip1db_dbm``
     - -14.923
     - -15.483
     - -15.026
     - -15.858
   * - ``p1db.ip1db_fixed_dbm``
     - -15.336
     - -15.483
     - -15.026
     - -15.858
   * - ``power.supply_mw``
     - 14.7283
     - 15.1345
     - 12.6051
     - 11.3411
   * - ``pdown.ipd_ua``
     - 0.00127371
     - 0.213008
     - 0.00869816
     - 0.00552654
   * - ``wake.wake_ns``
     - 120.455
     - 76.348
     - 88.887
     - 115.035
   * - ``wake.wake_vbn_ns``
     - 3.409
     - 9.294
     - 14.983
     - 8.012
   * - ``wake.wake_end_error_pct``
     - 0.0006
     - 0.0000
     - 0.0000
     - 0.0006
   * - ``startup.istack_ma``
     - 2.52627
     - 3.30057
     - 2.74554
     - 2.43419
   * - ``ringdown.ring_ratio``
     - 0.0002657
     - 3.717e-05
     - 0.0001132
     - 0.0002352
   * - ``rf_lp.code``
     - 0
     - 0
     - 2
     - 0
   * - ``rf_lp.s21_min_db``
     - 8.8656
     - 7.7378
     - 6.3667
     - 8.0313
   * - ``rf_lp.s21_max_db``
     - 14.9657
     - 13.1835
     - 11.9906
     - 14.2798
   * - ``rf_lp.s21_6g_db``
     - 11.9086
     - 10.8082
     - 10.1726
     - 11.1917
   * - ``rf_lp.s11_max_db``
     - -12.0734
     - -11.7600
     - -11.5712
     - -11.7445
   * - ``rf_lp.nf_max_db``
     - 4.1458
     - 5.4872
     - 5.8054
     - 4.1798
   * - ``rf_lp.k_min``
     - 32.2291
     - 28.3617
     - 28.8592
     - 30.0594
   * - ``rf_lp.mu_min``
     - 1.07574
     - 1.04743
     - 1.05447
     - 1.07751
   * - ``rf_lp.trim_met``
     - 1
     - 1
     - 1
     - 1
   * - ``rf_lp.code_fixed``
     - 5
     - 0
     - 2
     - 0
   * - ``rf_lp.s21_min_fixed_db``
     - 10.6479
     - 7.7378
     - 6.3667
     - 8.0313
   * - ``p1db_lp.ip1db_dbm``
     - -18.880
     - -16.669
     - -17.166
     - -18.833
   * - ``p1db_lp.ip1db_fixed_dbm``
     - -20.217
     - -16.669
     - -17.166
     - -18.833
   * - ``power.supply_mw`` with lp = 1.0
     - 7.78238
     - 8.30343
     - 6.89294
     - 6.06666
   * - ``startup.istack_ma`` with lp = 1.0
     - 1.85381
     - 2.47485
     - 2.02662
     - 1.80016
   * - ``wake_lp.wake_ns``
     - 140.018
     - 86.433
     - 101.756
     - 132.233
   * - ``wake_lp.wake_end_error_pct``
     - 0.0006
     - 0.0000
     - 0.0005
     - 0.0006
   * - ``lpswitch.lp_switch_ns``
     - 72.226
     - 52.655
     - 56.147
     - 72.158
   * - ``ringdown_lp.ring_ratio``
     - 0.0004279
     - 7.567e-05
     - 0.0002291
     - 0.000398
   * - ``stack.m1_margin_mv``
     - 258.779
     - 58.1992
     - 3.10132
     - 125.845
   * - ``stack.m4_margin_mv``
     - 253.297
     - 65.2113
     - 4.45568
     - 123.664
   * - ``stack.rs2_drop_mv``
     - 11.973
     - 17.6836
     - 14.8361
     - 11.4206
   * - ``stack.leg_margin_mv``
     - 385.61
     - 190.075
     - 95.9515
     - 254.413
   * - ``stack.coil_drop_mv``
     - 16.3424
     - 20.7822
     - 17.4357
     - 15.5885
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
