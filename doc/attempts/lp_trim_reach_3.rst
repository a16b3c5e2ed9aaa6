Low-power trim reach, attempt 3: 11 stack units, 9 buffer units, drawn
======================================================================

LP keeps 11 of the 16 fixed stack units and 9 of the 26 buffer units, 7.96 mW at tt on code 7 (power
with lp = 1, extracted). The drawn bias cell, run as signoff sim signoff/keawideband.toml rf_lp
--corner ss_hot,ss_cold,tt with ten samples on 2026-12-23 (extracted). The same sizing on the probe
of attempt 1 kept every one of ten ss_hot samples at or over 6 dB, with other mismatch draws.

This record is written by records/trim_samples.tcl from the run folder. Each line is one corner or
mismatch sample of the run, read from its rf.log: the code that the trim picked at the corner, its
lowest S21 from 3.1 to 10.6 GHz, whether it meets 6.0 dB (the trim compares the unrounded gain), and
the supply current at code 0 from the operating point of the search. 33 runs, 1 under 6.0 dB, lowest
5.780 dB.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Lowest S21 (dB)
     - Meets
     - Supply at code 0 (mA)
   * - ss_cold
     - 1
     - 6.495
     - yes
     - 3.7834
   * - ss_cold_sample_1
     - 1
     - 6.399
     - yes
     - 3.7737
   * - ss_cold_sample_2
     - 0
     - 6.164
     - yes
     - 3.9039
   * - ss_cold_sample_3
     - 0
     - 6.729
     - yes
     - 3.8341
   * - ss_cold_sample_4
     - 2
     - 6.409
     - yes
     - 3.5262
   * - ss_cold_sample_5
     - 1
     - 6.139
     - yes
     - 3.6927
   * - ss_cold_sample_6
     - 0
     - 6.149
     - yes
     - 3.8921
   * - ss_cold_sample_7
     - 2
     - 6.520
     - yes
     - 3.7871
   * - ss_cold_sample_8
     - 4
     - 6.301
     - yes
     - 3.3641
   * - ss_cold_sample_9
     - 1
     - 6.109
     - yes
     - 3.7619
   * - ss_cold_sample_10
     - 2
     - 6.295
     - yes
     - 3.5415
   * - ss_hot
     - 5
     - 6.222
     - yes
     - 4.0429
   * - ss_hot_sample_1
     - 5
     - 6.182
     - yes
     - 4.0236
   * - ss_hot_sample_2
     - 4
     - 6.113
     - yes
     - 4.1362
   * - ss_hot_sample_3
     - 3
     - 6.076
     - yes
     - 4.1021
   * - ss_hot_sample_4
     - 6
     - 6.008
     - yes
     - 3.7985
   * - ss_hot_sample_5
     - 6
     - 6.288
     - yes
     - 3.9514
   * - ss_hot_sample_6
     - 4
     - 6.175
     - yes
     - 4.1473
   * - ss_hot_sample_7
     - 5
     - 6.065
     - yes
     - 4.0542
   * - ss_hot_sample_8
     - 7
     - 5.780
     - no
     - 3.6634
   * - ss_hot_sample_9
     - 5
     - 6.036
     - yes
     - 4.0004
   * - ss_hot_sample_10
     - 6
     - 6.050
     - yes
     - 3.8293
   * - tt
     - 0
     - 8.132
     - yes
     - 5.5800
   * - tt_sample_1
     - 0
     - 8.040
     - yes
     - 5.5604
   * - tt_sample_2
     - 0
     - 8.334
     - yes
     - 5.7085
   * - tt_sample_3
     - 0
     - 9.026
     - yes
     - 5.6406
   * - tt_sample_4
     - 0
     - 7.742
     - yes
     - 5.2598
   * - tt_sample_5
     - 0
     - 7.851
     - yes
     - 5.4660
   * - tt_sample_6
     - 0
     - 8.370
     - yes
     - 5.7117
   * - tt_sample_7
     - 0
     - 7.667
     - yes
     - 5.5974
   * - tt_sample_8
     - 0
     - 6.593
     - yes
     - 5.0859
   * - tt_sample_9
     - 0
     - 7.764
     - yes
     - 5.5425
   * - tt_sample_10
     - 0
     - 7.599
     - yes
     - 5.2992

