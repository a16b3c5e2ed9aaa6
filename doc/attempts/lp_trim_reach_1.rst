Low-power trim reach, attempt 1: 10 stack units, 9 buffer units
===============================================================

LP keeps 10 of the 16 fixed stack units and 9 of the 26 buffer units, 7.78 mW at tt on code 7.
Probe: the extraction of the core before the bias cell was redrawn, with its mirror units rewired in
the netlist, run as signoff sim build/probe/lp_mm.toml rf_lp --corner ss_hot,ss_cold with ten
samples on 2026-12-23.

This record is written by records/trim_samples.tcl from the run folder. Each line is one corner or
mismatch sample of the run, read from its rf.log: the code that the trim picked at the corner, its
lowest S21 from 3.1 to 10.6 GHz, whether it meets 6.0 dB (the trim compares the unrounded gain), and
the supply current at code 0 from the operating point of the search. 22 runs, 2 under 6.0 dB, lowest
5.488 dB.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Lowest S21 (dB)
     - Meets
     - Supply at code 0 (mA)
   * - ss_cold
     - 2
     - 6.495
     - yes
     - 3.6650
   * - ss_cold_sample_1
     - 2
     - 6.240
     - yes
     - 3.6307
   * - ss_cold_sample_2
     - 2
     - 6.523
     - yes
     - 3.6931
   * - ss_cold_sample_3
     - 0
     - 6.237
     - yes
     - 3.7025
   * - ss_cold_sample_4
     - 3
     - 6.406
     - yes
     - 3.4151
   * - ss_cold_sample_5
     - 2
     - 6.141
     - yes
     - 3.5605
   * - ss_cold_sample_6
     - 1
     - 6.108
     - yes
     - 3.7361
   * - ss_cold_sample_7
     - 2
     - 6.054
     - yes
     - 3.7501
   * - ss_cold_sample_8
     - 5
     - 6.305
     - yes
     - 3.2505
   * - ss_cold_sample_9
     - 3
     - 6.506
     - yes
     - 3.5852
   * - ss_cold_sample_10
     - 3
     - 6.339
     - yes
     - 3.4365
   * - ss_hot
     - 6
     - 6.222
     - yes
     - 3.9188
   * - ss_hot_sample_1
     - 6
     - 6.116
     - yes
     - 3.8829
   * - ss_hot_sample_2
     - 6
     - 6.251
     - yes
     - 3.9449
   * - ss_hot_sample_3
     - 4
     - 6.108
     - yes
     - 3.9667
   * - ss_hot_sample_4
     - 7
     - 6.000
     - no
     - 3.6789
   * - ss_hot_sample_5
     - 7
     - 6.250
     - yes
     - 3.8139
   * - ss_hot_sample_6
     - 5
     - 6.132
     - yes
     - 3.9912
   * - ss_hot_sample_7
     - 6
     - 6.163
     - yes
     - 3.9931
   * - ss_hot_sample_8
     - 7
     - 5.488
     - no
     - 3.5476
   * - ss_hot_sample_9
     - 7
     - 6.203
     - yes
     - 3.8335
   * - ss_hot_sample_10
     - 7
     - 6.069
     - yes
     - 3.7164

