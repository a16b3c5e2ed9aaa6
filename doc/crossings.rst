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

``--corner`` replaces the corners of every row, so only the four crossings are simulated. Note that rows limited to ``tt`` or ``ff_hot`` (``gain_typical``, ``power``, ``pd_current`` and the stretch rows) are then also judged at the crossings, which the specification does not ask for. ``--samples 0`` leaves out the mismatch rows. The first command took 8 min 57 s on six cores.

Results
-------

The figures of the first table are from the extracted core (``signoff/keawideband.toml`` gives ``lna_core`` its layout), with the coils as lumped Q = 10 models. The ``stack`` and ``bias_gen`` figures are from the schematic, because ``signoff/budgets.toml`` keeps the blocks as schematics. All come from the ``make crossings`` run above, on the circuit of this release.

Rows that miss at a crossing:

- At ``ss_bcs_hot`` no code meets 9 dB. Code 4 gives the most, 8.58 dB, because above it M1 and M4 leave saturation (-24 and -20 mV of VDS - VDSAT on code 7) and the gain falls again. The trim legs have 96 mV and the buffer mirror leg 72 mV there, against 100 mV. This is the same shortfall as at ``ss_hot``, made worse by the larger stack current that the low rsil gives. It stands in ``signoff/pending``.
- At ``ss_cold_hv`` the part keeps code 7 from trim insertion, so ``trim_code_kept`` misses there as at the slow sign-off corners. S21 at that code is 12.76 dB.
- At ``ff_hot_lv`` M1 has 22 mV and M4 32 mV on code 7. These are stretch rows of the plan's budgets.

Every other binding row holds at every crossing: S11 is at most -8.95 dB, the noise figure at most 4.67 dB, P-1dB at least -16.15 dBm, wake-up at most 120.6 ns and the power-down current at most 0.20 uA.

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
     - 11.389
     - 10.08
     - 8.5815
     - 10.53
   * - ``rf.s21_max_db``
     - 25.359
     - 21.921
     - 19.945
     - 24.47
   * - ``rf.s21_3g1_db``
     - 12.87
     - 11.36
     - 9.7662
     - 12.591
   * - ``rf.s21_6g_db``
     - 15.21
     - 13.735
     - 13.376
     - 14.471
   * - ``rf.s21_10g6_db``
     - 11.389
     - 10.08
     - 8.5815
     - 10.53
   * - ``rf.s11_max_db``
     - -10.444
     - -9.7036
     - -8.9521
     - -9.9848
   * - ``rf.nf_max_db``
     - 3.231
     - 4.3864
     - 4.6723
     - 3.2414
   * - ``rf.k_min``
     - 10.622
     - 12.85
     - 13.689
     - 9.7689
   * - ``rf.mu_min``
     - 1.0397
     - 1.0239
     - 1.0273
     - 1.0383
   * - ``rf.trim_met``
     - 1
     - 1
     - 0
     - 1
   * - ``rf.code_fixed``
     - 7
     - 0
     - 4
     - 0
   * - ``rf.s21_min_fixed_db``
     - 12.758
     - 10.08
     - 8.5815
     - 10.53
   * - ``rf.s11_max_fixed_db``
     - -9.3921
     - -9.7036
     - -8.9521
     - -9.9848
   * - ``rf.nf_max_fixed_db``
     - 2.8272
     - 4.3864
     - 4.6723
     - 3.2414
   * - ``rf.k_min_fixed``
     - 6.388
     - 12.85
     - 13.689
     - 9.7689
   * - ``p1db.ip1db_dbm``
     - -15.054
     - -16.014
     - -16.145
     - -16.148
   * - ``p1db.ip1db_fixed_dbm``
     - -15.889
     - -16.014
     - -16.145
     - -16.148
   * - ``power.supply_mw``
     - 14.472
     - 14.781
     - 12.312
     - 11.119
   * - ``pdown.ipd_ua``
     - 0.0011003
     - 0.20448
     - 0.0085538
     - 0.0054766
   * - ``wake.wake_ns``
     - 120.55
     - 76.345
     - 88.821
     - 115.11
   * - ``wake.wake_vbn_ns``
     - 3.398
     - 9.263
     - 14.971
     - 8.002
   * - ``wake.wake_end_error_pct``
     - 0.0006
     - 0
     - 0
     - 0.0006
   * - ``startup.istack_ma``
     - 2.476
     - 3.2247
     - 2.6861
     - 2.3835
   * - ``stack.m1_margin_mv``
     - 212.81
     - 21.778
     - -23.638
     - 89.12
   * - ``stack.m4_margin_mv``
     - 209.48
     - 31.638
     - -19.705
     - 89.149
   * - ``stack.rs2_drop_mv``
     - 11.759
     - 17.252
     - 14.463
     - 11.194
   * - ``stack.leg_margin_mv``
     - 385.7
     - 190.22
     - 96.068
     - 254.51
   * - ``bias_gen.leg_margin_mv``
     - 364.37
     - 169.79
     - 71.697
     - 236.65
   * - ``bias_gen.diode_branch_v``
     - 0.81135
     - 0.76418
     - 0.84387
     - 0.70435
   * - ``bias_gen.startup_ua``
     - 0.11988
     - 0.10425
     - 0.03558
     - 0.12147
