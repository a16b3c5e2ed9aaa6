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

   signoff sim crossings/crossings.toml rf p1db power pdown wake startup ringdown --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/keawideband
   signoff sim crossings/budgets.toml stack bias_gen --corner ss_cold_hv,ff_hot_lv,ss_bcs_hot,ff_wcs_cold --samples 0 -j 6 --out build/crossings/budgets

``--corner`` replaces the corners of every row, so only the four crossings are simulated. Note that rows limited to ``tt`` or ``ff_hot`` (``gain_typical``, ``power``, ``pd_current`` and the stretch rows) are then also judged at the crossings, which the specification does not ask for. ``--samples 0`` leaves out the mismatch rows. Both commands together took about 8 min on six cores, with other runs beside them. ``make crossings`` then prints the table below into ``build/crossings/table.rst`` with ``tclsh crossings/table.tcl build/crossings``, which reads each figure from its bench's log and fails on a missing one.

Results
-------

The figures of the ``rf``, ``p1db``, ``power``, ``pdown``, ``wake``, ``startup`` and ``ringdown`` benches are from the extracted core (``signoff/keawideband.toml`` gives ``lna_core`` its layout), with the five coils as lumped Q = 10 models and Lsp at 0.45 nH. The ``stack`` and ``bias_gen`` figures are from the schematic, because ``signoff/budgets.toml`` keeps the blocks as schematics. All come from the ``make crossings`` run above, on the circuit with the series peaking coil.

Rows that miss at a crossing:

- At ``ss_bcs_hot``, on code 7, the trim legs have 96 mV and the buffer mirror leg 72 mV of VSD - VDSAT against 100 mV (``stack_leg_margin`` and ``bias_leg_margin``, which gate CI at the sign-off corners), and M1 and M4 keep only 3 and 4 mV. The low rsil of best-case passives raises the stack current against the 1.08 V supply. The part itself picks and keeps code 2 there, where S21 is 9.05 dB and every row of ``keawideband`` holds. The attempts to close the leg margins are in ``doc/design_notes.rst`` ("Mirror legs at the ss_bcs_hot crossing"), and the case stands in ``signoff/pending``.
- At ``ff_hot_lv``, on code 7, the coils in the DC path drop 20.8 mV against the plan's 20 mV (``stack_coil_drop``, judged at ss_hot and ss_cold in CI). Lcs carries all of it, 4.9 ohm of series loss at 4.3 mA, and Lsp none. The part picks and keeps code 0 there. The three attempts to close it are in ``doc/design_notes.rst`` ("Coil drop at the ff_hot_lv crossing"), and the case stands in ``signoff/pending``.
- At ``ff_hot_lv`` M1 has 58 mV and M4 65 mV on code 7, and at ``ff_wcs_cold`` 126 and 124 mV. These are stretch rows of the plan's budgets.
- The stretch rows ``s21_flat_low``, ``s21_flat_high`` and ``nf_typical`` miss at some crossings. They are judged at tt alone in sign-off.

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
     - 12.8346
     - 10.9636
     - 9.0541
     - 12.2709
   * - ``rf.s21_max_db``
     - 18.7027
     - 16.1985
     - 14.5354
     - 18.1328
   * - ``rf.s21_3g1_db``
     - 12.8346
     - 10.9636
     - 9.0541
     - 12.5092
   * - ``rf.s21_6g_db``
     - 15.1153
     - 13.5490
     - 12.6965
     - 14.5258
   * - ``rf.s21_10g6_db``
     - 13.0203
     - 11.6406
     - 9.9918
     - 12.2709
   * - ``rf.s11_max_db``
     - -11.5408
     - -11.4422
     - -11.1931
     - -11.3915
   * - ``rf.nf_max_db``
     - 3.4719
     - 4.7482
     - 5.1455
     - 3.4846
   * - ``rf.k_min``
     - 25.6045
     - 22.8553
     - 23.3634
     - 23.841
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
     - 10.9636
     - 9.0541
     - 12.2709
   * - ``rf.s11_max_fixed_db``
     - -11.2259
     - -11.4422
     - -11.1931
     - -11.3915
   * - ``rf.nf_max_fixed_db``
     - 3.2541
     - 4.7482
     - 5.1455
     - 3.4846
   * - ``rf.k_min_fixed``
     - 23.0463
     - 22.8553
     - 23.3634
     - 23.841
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
     - 0.00126081
     - 0.208946
     - 0.00863344
     - 0.00548568
   * - ``wake.wake_ns``
     - 120.447
     - 76.338
     - 88.879
     - 115.031
   * - ``wake.wake_vbn_ns``
     - 3.412
     - 9.281
     - 14.968
     - 8.000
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
     - 0.0002662
     - 3.74e-05
     - 0.0001137
     - 0.000235
   * - ``stack.m1_margin_mv``
     - 258.779
     - 58.1992
     - 3.10132
     - 125.845
   * - ``stack.m4_margin_mv``
     - 253.297
     - 65.2111
     - 4.45567
     - 123.664
   * - ``stack.rs2_drop_mv``
     - 11.973
     - 17.6837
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
