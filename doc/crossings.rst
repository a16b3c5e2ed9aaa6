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

   signoff sim crossings/crossings.toml rf p1db power pdown wake startup --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 2 --out build/crossings/keawideband
   signoff sim crossings/budgets.toml stack bias_gen --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 2 --out build/crossings/budgets

``--corner`` replaces the corners of every row, so only the four crossings are simulated and the five sign-off corners are not run again. Note that rows limited to ``tt`` or ``ff_hot`` (``gain_typical``, ``power``, ``pd_current`` and the stretch rows) are then also judged at the crossings, which the specification does not ask for. ``--samples 0`` leaves out the mismatch rows. The two commands took 5 min 54 s on two cores.

Results
-------

Every figure below is from the schematic (the five blocks as transistors, the coils as lumped Q = 10 models), from the ``make crossings`` run above. These crossings will be run again on the final circuit, with the core extracted.

Every binding row holds at every crossing. The slowest margins are:

- S21 is 9.05 dB at ``ss_bcs_hot`` on code 0, against 9 dB. Code 0 is the lowest code that meets 9 dB, so trim stops there. Code 7 gives 10.27 dB, so the trim reach there is 1.2 dB.
- The noise figure is 5.01 dB at ``ss_bcs_hot``, against 5.5 dB.
- At ``ss_bcs_hot`` on code 7, M1 is out of saturation (VDS - VDSAT of -6 mV), M4 has 28 mV and the trim legs 97 mV. At ``ff_hot_lv`` the Rs2 drop is 34.9 mV and M1 has 38 mV. These are stretch rows of the plan's budgets and gate nothing. The trim reach at ``ss_bcs_hot`` is partly spent headroom, because codes 5 to 7 add only 0.1 to 0.14 dB each.
- The bias block's own leg margin is 100.7 mV at ``ss_bcs_hot``, against 100 mV.

At ``ss_cold_hv`` the part keeps code 2 from trim insertion while the corner alone would pick code 0. Both codes meet every row.

``rf`` (S-parameters and noise after trim, codes picked at the corner and kept from insertion):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs_hot
     - ff_wcs_cold
   * - ``code``
     - 0
     - 0
     - 0
     - 0
   * - ``s21_min_db``
     - 12.797
     - 11.294
     - 9.051
     - 11.609
   * - ``s21_max_db``
     - 23.677
     - 20.664
     - 18.401
     - 22.820
   * - ``s21_3g1_db``
     - 13.102
     - 11.375
     - 9.051
     - 13.030
   * - ``s21_6g_db``
     - 13.335
     - 12.117
     - 11.237
     - 12.442
   * - ``s21_10g6_db``
     - 12.879
     - 11.468
     - 10.227
     - 11.609
   * - ``s11_max_db``
     - -11.033
     - -10.261
     - -10.431
     - -10.656
   * - ``s11_3g1_db``
     - -11.033
     - -10.261
     - -10.431
     - -10.656
   * - ``s11_6g_db``
     - -14.745
     - -13.361
     - -16.306
     - -15.045
   * - ``s11_10g6_db``
     - -14.059
     - -13.207
     - -12.559
     - -13.248
   * - ``nf_max_db``
     - 3.292
     - 4.484
     - 5.011
     - 3.290
   * - ``nf_3g1_db``
     - 3.292
     - 4.484
     - 5.011
     - 3.290
   * - ``nf_6g_db``
     - 2.765
     - 3.786
     - 4.203
     - 2.837
   * - ``nf_10g6_db``
     - 2.870
     - 3.935
     - 4.433
     - 2.939
   * - ``k_min``
     - 17.23
     - 18.91
     - 27.38
     - 15.08
   * - ``mu_min``
     - 1.045
     - 1.027
     - 1.032
     - 1.044
   * - ``trim_met``
     - 1
     - 1
     - 1
     - 1
   * - ``code_fixed``
     - 2
     - 0
     - 0
     - 0
   * - ``s21_min_fixed_db``
     - 13.283
     - 11.294
     - 9.051
     - 11.609
   * - ``s11_max_fixed_db``
     - -10.700
     - -10.261
     - -10.431
     - -10.656
   * - ``nf_max_fixed_db``
     - 3.144
     - 4.484
     - 5.011
     - 3.290
   * - ``k_min_fixed``
     - 14.44
     - 18.91
     - 27.38
     - 15.08
   * - ``mu_min_fixed``
     - 1.045
     - 1.027
     - 1.032
     - 1.044

``p1db``, ``power``, ``pdown``, ``wake`` and ``startup``:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs_hot
     - ff_wcs_cold
   * - ``p1db.code``
     - 0
     - 0
     - 0
     - 0
   * - ``p1db.ip1db_dbm``
     - -14.917
     - -14.850
     - -14.923
     - -15.162
   * - ``p1db.code_fixed``
     - 2
     - 0
     - 0
     - 0
   * - ``p1db.ip1db_fixed_dbm``
     - -15.074
     - -14.850
     - -14.923
     - -15.162
   * - ``power.supply_mw``
     - 12.597
     - 13.147
     - 10.969
     - 9.779
   * - ``pdown.ipd_ua``
     - 0.00122
     - 0.209
     - 0.00877
     - 0.00630
   * - ``pdown.ipd_stack_ua``
     - 1.6e-7
     - 0.0378
     - 0.00074
     - 9.2e-5
   * - ``pdown.ipd_buffer_bias_ua``
     - 0.00114
     - 0.171
     - 0.00798
     - 0.00584
   * - ``wake.wake_ns``
     - 118.10
     - 75.28
     - 86.12
     - 112.88
   * - ``wake.wake_rest_ns``
     - 117.42
     - 75.20
     - 85.92
     - 112.32
   * - ``wake.wake_restart_ns``
     - 118.10
     - 75.28
     - 86.12
     - 112.88
   * - ``wake.wake_istack_ns``
     - 118.10
     - 75.28
     - 86.12
     - 112.88
   * - ``wake.wake_ibuffer_bias_ns``
     - 85.69
     - 57.78
     - 64.85
     - 83.98
   * - ``wake.wake_vbn_ns``
     - 5.99
     - 10.58
     - 13.29
     - 8.88
   * - ``wake.wake_end_error_pct``
     - 0.0004
     - 0.0000
     - 0.0000
     - 0.0004
   * - ``startup.istack_ma``
     - 2.496
     - 3.260
     - 2.723
     - 2.406
   * - ``startup.ibuffer_bias_ma``
     - 6.174
     - 7.913
     - 6.554
     - 5.844

``stack`` and ``bias_gen`` (``crossings/budgets.toml``, device quantities on the schematic blocks):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs_hot
     - ff_wcs_cold
   * - ``stack.mid_v``
     - 0.493
     - 0.374
     - 0.300
     - 0.373
   * - ``stack.rs2_drop_mv``
     - 23.7
     - 34.9
     - 29.4
     - 22.6
   * - ``stack.m1_margin_mv``
     - 230.7
     - 38.5
     - -6.1
     - 105.6
   * - ``stack.m4_margin_mv``
     - 256.8
     - 82.2
     - 28.3
     - 132.5
   * - ``stack.leg_margin_mv``
     - 386.3
     - 190.9
     - 96.6
     - 255.1
   * - ``stack.leg_vsd_mv``
     - 531.6
     - 400.5
     - 303.6
     - 400.1
   * - ``bias_gen.iref_ua``
     - 50.04
     - 66.99
     - 60.05
     - 49.56
   * - ``bias_gen.ib1_code0_ua``
     - 96.57
     - 129.63
     - 115.17
     - 94.97
   * - ``bias_gen.ib1_code7_ua``
     - 137.95
     - 184.84
     - 163.70
     - 135.42
   * - ``bias_gen.ib4_ua``
     - 156.06
     - 209.28
     - 185.41
     - 153.28
   * - ``bias_gen.leg_margin_mv``
     - 390.5
     - 196.1
     - 100.7
     - 259.0
   * - ``bias_gen.diode_branch_v``
     - 0.811
     - 0.764
     - 0.844
     - 0.704
   * - ``bias_gen.startup_ua``
     - 0.120
     - 0.104
     - 0.036
     - 0.121
   * - ``bias_gen.restart_error_pct``
     - -4.0e-5
     - 0
     - 0
     - -6.1e-5
   * - ``bias_gen.ipd_ua``
     - 0.00118
     - 0.120
     - 0.00697
     - 0.00583
   * - ``bias_gen.wake_ns``
     - 24.71
     - 17.42
     - 24.00
     - 22.35

Rows judged at the crossings
----------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Result
   * - ``s21``, ``s21_fixed_code``
     - at least 9 dB
     - 9.051 dB at ``ss_bcs_hot``
     - met
   * - ``s11``, ``s11_fixed_code``
     - at most -7 dB
     - -10.261 dB at ``ff_hot_lv``
     - met
   * - ``nf``, ``nf_fixed_code``
     - at most 5.5 dB
     - 5.011 dB at ``ss_bcs_hot``
     - met
   * - ``p1db``, ``p1db_fixed_code``
     - at least -20 dBm
     - -15.162 dBm at ``ff_wcs_cold``
     - met
   * - ``wake``
     - at most 300 ns
     - 118.1 ns at ``ss_cold_hv``
     - met
   * - ``wake_recovery``
     - at most 2 %
     - 0.0004 % at ``ss_cold_hv``
     - met
   * - ``stability_k``, ``stability_k_fixed_code``
     - above 1
     - 14.44 at ``ss_cold_hv`` (kept code)
     - met
   * - ``stability_mu``, ``stability_mu_fixed_code``
     - above 1
     - 1.027 at ``ff_hot_lv``
     - met
   * - ``startup``
     - at least 1 mA
     - 2.406 mA at ``ff_wcs_cold``
     - met
   * - ``power`` (tt only in sign-off)
     - at most 20 mW
     - 13.15 mW at ``ff_hot_lv``
     - met
   * - ``pd_current`` (ff_hot only in sign-off)
     - at most 2 uA
     - 0.209 uA at ``ff_hot_lv``
     - met
   * - ``bias_leg_margin``
     - at least 100 mV
     - 100.7 mV at ``ss_bcs_hot``
     - met
   * - ``bias_reference_branch``
     - at most 0.95 V
     - 0.844 V at ``ss_bcs_hot``
     - met
   * - ``bias_startup_idle``
     - at most 1 uA
     - 0.121 uA at ``ff_wcs_cold``
     - met
   * - ``stack_m1_margin`` (stretch)
     - at least 120 mV
     - -6.1 mV at ``ss_bcs_hot``
     - missed at three crossings
   * - ``stack_m4_margin`` (stretch)
     - at least 150 mV
     - 28.3 mV at ``ss_bcs_hot``
     - missed at three crossings
   * - ``stack_rs2_drop`` (stretch)
     - at most 30 mV
     - 34.9 mV at ``ff_hot_lv``
     - missed at one crossing
   * - ``stack_leg_margin`` (stretch)
     - at least 100 mV
     - 96.6 mV at ``ss_bcs_hot``
     - missed at one crossing
   * - ``s21_flat_low``, ``s21_flat_high``, ``nf_typical`` (stretch, tt only in sign-off)
     - 11.2 to 14.8 dB, at most 4.3 dB
     - S21 18.4 to 23.7 dB peak at every crossing, NF 5.01 dB at ``ss_bcs_hot``
     - missed
