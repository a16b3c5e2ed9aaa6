Low-power trim reach, attempt 2: 12 stack units, 8 buffer units
===============================================================

LP keeps 12 of the 16 fixed stack units and 8 of the 26 buffer units, 7.77 mW at tt on code 7 (sweep
on the same probe). Probe as in attempt 1, with the schematic changed to match, run as signoff sim
signoff/keawideband.toml rf_lp --corner ss_hot with ten samples on 2026-12-23.

This record is written by records/trim_samples.tcl from the run folder. Each line is one corner or
mismatch sample of the run, read from its rf.log: the code that the trim picked at the corner, its
lowest S21 from 3.1 to 10.6 GHz, whether it meets 6.0 dB (the trim compares the unrounded gain), and
the supply current at code 0 from the operating point of the search. 11 runs, 1 under 6.0 dB, lowest
5.985 dB.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Lowest S21 (dB)
     - Meets
     - Supply at code 0 (mA)
   * - ss_hot
     - 5
     - 6.103
     - yes
     - 3.9318
   * - ss_hot_sample_1
     - 5
     - 6.183
     - yes
     - 3.9750
   * - ss_hot_sample_2
     - 5
     - 6.119
     - yes
     - 3.9367
   * - ss_hot_sample_3
     - 6
     - 6.217
     - yes
     - 3.8632
   * - ss_hot_sample_4
     - 7
     - 6.197
     - yes
     - 3.7394
   * - ss_hot_sample_5
     - 7
     - 5.985
     - no
     - 3.6639
   * - ss_hot_sample_6
     - 6
     - 6.051
     - yes
     - 3.8089
   * - ss_hot_sample_7
     - 5
     - 6.123
     - yes
     - 3.9320
   * - ss_hot_sample_8
     - 6
     - 6.154
     - yes
     - 3.8347
   * - ss_hot_sample_9
     - 5
     - 6.027
     - yes
     - 3.9094
   * - ss_hot_sample_10
     - 7
     - 6.220
     - yes
     - 3.7830

