keawideband datasheet
=====================

keawideband is a low-noise amplifier hard macro for a UWB receiver. It covers 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer, on IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and -40 to 85 C. A common-gate input stage sets the wideband match, and a common-source stage stacked on the same current gives the gain. Shunt feedback across the CS stage flattens the band, and a series coil (Lsp) parts the CS drain from the follower's input. The CS device and the follower stand in isolated p-wells with their bulks on their sources. A source follower drives the mixer. The macro biases itself from a beta-multiplier reference with start-up and a 3-bit pin trim, and a power-down pin clamps the bias and the gates. A static pin (LP) selects a low-power range with at least 6 dB of trimmed gain at about half the supply power. The five coils (Lin, Lcg, Lpk, Lcs and Lsp) are off the drawn core and are modelled as lumped coils with a Q of 10.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - RF input, 50 ohm, DC return through Lin. Every figure is with a DC-coupled 50 ohm source.
   * - RFOUT
     - out
     - RF output into the mixer (a 50 ohm port in every testbench)
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V, fed through 0.5 nH and 0.5 ohm in every testbench.
   * - PD
     - in
     - power-down, asserted high
   * - TRIM2, TRIM1, TRIM0
     - in
     - stack current trim, (16 + code) / 16 of nominal, or (11 + code) / 16 with LP
   * - LP
     - in
     - low-power range, asserted high, static like the trim pins

Every testbench drives PD, TRIM2 to TRIM0 and LP through 1 kohm.

The drawn core has five more pins on its lower edge, which carry the off-core coils:

.. list-table::
   :header-rows: 1

   * - Core pin
     - Coils
     - Net
   * - CGD
     - Lcg, Lpk
     - M1's drain
   * - G2IN
     - Lpk
     - C1's bottom plate and Cf, on M2's gate side
   * - MID
     - Lcg
     - the middle node of the stack, bypassed by Cmid
   * - CSD
     - Lcs, Lsp
     - M2's drain, with Rd and Rf
   * - BUFIN
     - Lsp
     - Cc's bottom plate, the follower's input

PD, LP and the TRIM pins drive analog switches directly. The macro has no clock, register or state machine, so there is no logic testbench and no digital flow for it.

Block diagram
-------------

::

                                          +----- Cf -- Rf -----+
                                          |                    |
   RFIN --+-- M1 (CG) --CGD-- Lpk --G2IN--+--C1-- M2 (CS) --CSD-+-- Lsp --BUFIN-- Cc -- M3 (follower) -- Cout -- RFOUT
          |    gate VB1   |                 gate GB/R1  |       |                     gate GB/Rb   |
         Lin             Lcg                Rs2 || Cs2  |   Lcs || Rd                              M4 (mirror of IB4)
          |               |                     |       |       |                                  |
         VSS             MID -------------------+       |      VDD                                VSS
                          |                   M2 bulk S2, M3 bulk S3 (isolated p-wells)
                         Cmid

   DC stack: VDD - Lcs - M2 - Rs2 - MID - Lcg - M1 - Lin - VSS
   bias_gen: beta multiplier, start-up, trim legs -> IB1 (stack mirror), IB4 (buffer mirror);
             LP legs: XMBF (5 of 16 fixed stack units) and XM4F (17 of 26 buffer units), off with LP,
             switched through the range buffer
   pd_ctrl:  PD inverter, GB header, clamps on VBP, VBN, VB1, VB4 and GB

M2 reuses the stack current of M1, so the gain stage costs no current of its own. The CS load is Lcs damped by a parallel rppd resistor (Rd), so no resistor carries the stack current. Rs2 (rsil, bypassed by Cs2) drops 15 mV at tt. Rf (about 2.2 kohm, rppd) and Cf (1 pF cap_cmim) feed CSD back to G2IN. The CS gain multiplies their damping, so they lower the CG tank's peak below the band far more than the top of the band, and Cf keeps them from drawing current in power-down.

Lsp (0.45 nH) runs from CSD to BUFIN, where Cc's bottom plate lands, so M2's drain capacitance and the follower's input no longer form one node at the top of the band. Lcs, Rd and Rf stay on CSD. Rf taken after Lsp would feed back through Lsp's phase, and Lcs or Rd on BUFIN would put the stack current through Lsp. Cc blocks BUFIN, so Lsp carries no DC.

The isolated wells keep body effect out of VGS2, which sets the stack's headroom, and out of the follower's gain. Their junctions to the n-well, which Magic does not extract, are added to the extracted core by every command testbench.

The stack mirror XMB and the buffer mirror XM4 are each split into a part that is always on and a part (XMBF, XM4F) whose source switches take LPS from a two-stage range buffer on LP. The units are the same 3 um PMOS units as before the split, so the full range runs on the currents it had before the split.

Operation
---------

The part wakes when PD falls. The reference starts through its own start-up, and the stack and buffer currents settle within 136 ns in the full range and 158 ns in the low-power range at every corner. The gain is set once, at production test, by the trim code on TRIM2..TRIM0, and a part keeps one code for each range.

Low-power range
~~~~~~~~~~~~~~~

With LP asserted, 5 of XMB's 16 fixed stack units and 17 of the buffer mirror's 26 units are off. The trim legs keep their units, so a trim step is the same current in both ranges. On LP code c the stack mirror's output (IB1) is (11 + c)/16 of its full-range value on code 0, against (16 + c)/16 in the full range, and the buffer mirror keeps 9 of its 26 units, about 35 % of its current. LP is static like the trim pins. It may change while the part runs, and the bias settles within the ``lp_switch`` row (Range switch, below).

.. list-table:: Currents and supply power at tt
   :header-rows: 1

   * - Figure
     - Full range
     - Low-power range
     - Run
   * - Stack current, code 0 (mA)
     - 2.85
     - 2.11
     - CI, ``lpswitch``, extracted
   * - Buffer and bias current, code 0 (mA)
     - 8.60
     - 3.47
     - CI, ``lpswitch``, extracted
   * - Supply power at the code picked at tt (mW)
     - 13.74 (code 0)
     - 6.70 (code 0)
     - CI, ``rf`` and ``rf_lp`` operating points, extracted
   * - Supply power at code 7 (mW)
     - 14.85 (``power``)
     - 7.96 (``lp_power``)
     - CI, ``power`` deck with lp = 0 and 1, extracted

The supply power at the picked code is 1.2 V times the supply current of the trim search's operating point (11.45 and 5.58 mA). On code 0 at tt the stack current itself falls by 26 % in LP, against 31 % for IB1, and the buffer and bias current by 60 %.

Trim procedure and insertion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trim/trim.tcl`` is the production trim. It reads a table of code against the lowest S21 from 3.1 to 10.6 GHz and returns the lowest code that meets the gain row, 9 dB unless another is given. The low-power range uses 6 dB. When no code meets the row, the procedure returns the code with the highest gain and flags it. A missing or garbled table is an error.

::

   tclsh trim/trim.tcl TABLE            # full range, 9 dB; prints: code N s21_min_db X met 0|1
   tclsh trim/trim.tcl --row 6 TABLE    # low-power range

A part is trimmed once in each range, both times at 1.08 V and 85 C, where the gain at a fixed code is lowest, and it keeps both codes over the whole supply and temperature range. The gain at a code depends on the supply network and on the source at RFIN, so a part is trimmed with the supply and the source that it runs with. A code picked on a stiffer supply or a DC-coupled tester port can fall below 9 dB when the part then runs through the package or behind a coupling capacitor. The testbenches pick a code at each corner and also at the insertion conditions for the same process and mismatch sample, and the ``*_fixed_code`` rows judge the kept full-range code at the corner's own supply and temperature. In the full range one code is held in reserve. The picked and the kept code must be at most 6, so that the extracted core and the weakest part still have a higher code.

Lowest S21 from 3.1 to 10.6 GHz at the insertion conditions, for each process (CI, ``rf`` and ``rf_lp``, extracted). The slow and the fast corners each share one insertion:

.. list-table::
   :header-rows: 1

   * - Range, process
     - Code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Full, tt
     - 9.59
     - 9.92
     - 10.23
     - 10.50
     - 10.74
     - 10.96
     - 11.16
     - 11.32
   * - Full, ss
     - 8.12
     - 8.49
     - 8.82
     - 9.12
     - 9.40
     - 9.65
     - 9.87
     - 10.07
   * - Full, ff
     - 10.96
     - 11.25
     - 11.50
     - 11.73
     - 11.93
     - 12.10
     - 12.25
     - 12.32
   * - LP, tt
     - 5.79
     - 6.36
     - 6.86
     - 7.32
     - 7.71
     - 7.96
     - 8.19
     - 8.38
   * - LP, ss
     - 3.90
     - 4.52
     - 5.07
     - 5.56
     - 5.93
     - 6.22
     - 6.48
     - 6.71
   * - LP, ff
     - 7.74
     - 8.25
     - 8.70
     - 9.10
     - 9.46
     - 9.73
     - 9.90
     - 10.05

Codes picked at each corner and kept from insertion (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - Full range, picked at the corner
     - 0
     - 0
     - 3
     - 0
     - 0
     - 0
   * - Full range, kept from insertion
     - 0
     - 3
     - 3
     - 0
     - 0
     - 7
   * - Low-power range, picked at the corner
     - 0
     - 1
     - 5
     - 0
     - 0
     - 1
   * - Low-power range, kept from insertion
     - 1
     - 5
     - 5
     - 0
     - 0
     - 6

The nominal slow part keeps LP code 5 and leaves two codes in reserve. The mismatch samples at ss_hot need LP codes 3 to 7, and one of ten finds no code that meets 6 dB (Mismatch, below).

Because the trim keeps the lowest code that meets its row, S21 at ss_hot on the kept code always lands just over the row, and any gain added to the circuit turns into a lower code and less stack current. A low code raises the noise figure at 3.1 GHz, so the noise row of the slow mismatch samples sets how much gain the circuit may add.

Runs
----

Every figure below names one of these runs and says whether it comes from the extracted layout, the schematic or the model.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Source
   * - CI
     - ``.ci/run`` on a clean clone of commit 8729757 placed beside ``shared/``, with CI=true and an empty HOME, 2026-12-24 (``signoff run`` on each configuration in ``signoff/``). It took 1225 s and its 323 Tcl tests passed. ``budgets`` and ``lna_core`` gave SIGNOFF PASS, and ``keawideband`` SIGNOFF OPEN, because its one failing row (``lp_s21_mismatch``) stands in ``signoff/pending``. The lock check passed in all three.
     - extracted core (``keawideband``, ``lna_core``), schematic (``budgets``)
   * - schematic
     - ``signoff sim signoff/keawideband.toml rf p1db wake power pdown startup model ringdown rf_lp p1db_lp wake_lp lpswitch ringdown_lp --corner tt --schematic --samples 0 -j 2``, and ``signoff sim signoff/keawideband.toml power startup --at lp=1 --corner tt --schematic --samples 0 -j 1``, both on commit 8729757, 2026-12-24
     - schematic of the five blocks, no wire loads, with the well junctions
   * - records
     - ``make records`` on commit 8729757, 2026-12-24
     - model, with parameters from the extracted core at each corner, and the extracted core at 6 GHz and at its gain peak
   * - iip3
     - ``make iip3`` on commit a28d454, 2026-12-23
     - extracted core
   * - admittance
     - ``make admittance`` on commit dc243a7, 2026-12-23
     - extracted core
   * - wiring
     - ``make wiring`` on commit dc243a7, 2026-12-23
     - extracted core, with and without its C lines
   * - crossings
     - ``make crossings`` on commit 8729757 (the Crossings document), 2026-12-24
     - extracted core, ``stack`` and ``bias_gen`` on the schematic

The circuit, the layout scripts and the testbenches of this release are those of commit 8729757, with Lsp at 0.45 nH and the low-power range drawn. The schematic was retuned for the extracted core, so its column reads low at 3.1 GHz and high at 10.6 GHz, and it is given for comparison only.

The iip3, admittance and wiring records were made before the low-power range, on the circuit of commit dc243a7 (commit a28d454 carries the same circuit). They still hold for the full range. The range split XMB and XM4 into arrays of the same units without resizing any, so with LP low the mirrors carry the same currents, and the RF row was not touched: its extracted capacitance is the same to 0.1 aF before and after the range was drawn (Design notes, "Layout scripts and the low-power range"). In the CI run the full range's S21, S11, noise figure, K, mu, P-1dB, wake-up and supply power at the five corners come out the same as in the run of commit f98eee2, which had no LP pin, to the digits given here. None of these three records covers the low-power range.

Performance
-----------

Every binding row is judged on the extracted core at every corner, with the gain after trim. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C) and ff_cold (1.32 V, -40 C). The slow corners use the kit's worst-case passives and the fast ones its best-case.

Binding rows (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - S21, lowest in band (``s21``), dB
     - >= 9
     - 11.94
     - 10.12
     - 9.12
     - 13.00
     - 15.31
     - 9.50
   * - S11, highest in band (``s11``), dB
     - <= -7
     - -11.46
     - -11.54
     - -10.92
     - -11.28
     - -10.16
     - -11.01
   * - Noise figure, highest in band (``nf``), dB
     - <= 5.5
     - 4.19
     - 3.93
     - 5.26
     - 4.40
     - 2.97
     - 4.48
   * - Input P-1dB at 6 GHz (``p1db``), dBm
     - >= -20
     - -14.83
     - -16.12
     - -15.35
     - -15.08
     - -14.98
     - -16.13
   * - Supply power at code 7 (``power``), mW
     - <= 20 at tt
     - 14.85
     -
     -
     -
     -
     - 14.85
   * - Power-down current (``pd_current``), uA
     - <= 2 at ff_hot
     -
     -
     -
     - 0.238
     -
     - 0.007 (tt)
   * - Wake-up (``wake``), ns
     - <= 300
     - 97.6
     - 135.2
     - 130.7
     - 71.5
     - 71.8
     - 95.7
   * - Rollett K, 0.1 to 20 GHz (``stability_k``)
     - > 1
     - 24.05
     - 27.89
     - 25.78
     - 22.19
     - 20.25
     - 18.00
   * - mu, 0.1 to 20 GHz (``stability_mu``)
     - > 1
     - 1.035
     - 1.049
     - 1.054
     - 1.025
     - 1.022
     - 1.035
   * - Stack current after a 10 us supply ramp (``startup``), mA
     - >= 1
     - 2.85
     - 1.97
     - 2.11
     - 3.97
     - 3.88
     - 2.85
   * - Core S21 at 6 GHz, code 7 (``core_gain``, ``signoff/lna_core.toml``), dB
     - >= 9
     - 15.62
     - 14.75
     - 13.37
     - 15.84
     - 17.35
     -
   * - Model against transistors, S21 at 6 GHz (``model_agreement``), dB
     - <= 0.7
     - 0.046
     - 0.016
     - 0.008
     - 0.064
     - 0.075
     - 0.167

The same rows in the low-power range are project rows, not the specification's, and they are not locked. LP is high in each of them (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - S21, lowest in band (``lp_s21``), dB
     - >= 6
     - 8.13
     - 6.49
     - 6.22
     - 9.82
     - 12.06
     - 6.24
   * - S11, highest in band (``lp_s11``), dB
     - <= -7
     - -11.84
     - -11.66
     - -11.09
     - -11.84
     - -11.73
     - -11.70
   * - Noise figure, highest in band (``lp_nf``), dB
     - <= 6.5
     - 4.95
     - 4.60
     - 5.75
     - 5.05
     - 3.44
     - 5.21
   * - Input P-1dB at 6 GHz (``lp_ip1db``), dBm
     - >= -23
     - -17.65
     - -19.58
     - -19.06
     - -16.49
     - -17.21
     - -18.79
   * - Supply power at code 7 (``lp_power``), mW
     - <= 8 at tt
     - 7.96
     -
     -
     -
     -
     - 7.96
   * - Wake-up (``lp_wake``), ns
     - <= 300
     - 111.9
     - 157.7
     - 151.5
     - 80.6
     - 81.2
     - 109.7
   * - Rollett K, 0.1 to 20 GHz (``lp_stability_k``)
     - > 1
     - 30.37
     - 33.51
     - 29.07
     - 27.23
     - 24.87
     - 22.82
   * - mu, 0.1 to 20 GHz (``lp_stability_mu``)
     - > 1
     - 1.061
     - 1.089
     - 1.095
     - 1.042
     - 1.038
     - 1.061
   * - Stack current after a 10 us supply ramp (``lp_startup``), mA
     - >= 1
     - 2.11
     - 1.43
     - 1.55
     - 2.99
     - 2.90
     - 2.11
   * - Model against transistors, S21 at 6 GHz (``model_agreement_lp``), dB
     - <= 0.7
     - 0.007
     - 0.035
     - 0.024
     - 0.038
     - 0.048
     - 0.159

The ``model_agreement`` figures of the CI run compare the model with the extracted core, and the last column compares it with the schematic. ``power``, ``pdown`` and ``startup`` are plain decks, which run on the extracted core without the well junctions. ``power`` and ``startup`` run once with lp = 0 and once with lp = 1. The ``pdown`` deck holds LP low, and no run measured the power-down current with LP high.

Project rows (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - Code picked at the corner (``trim_code_picked``)
     - <= 6
     - 0
     - 0
     - 3
     - 0
     - 0
     - 0
   * - Code kept from insertion (``trim_code_kept``)
     - <= 6
     - 0
     - 3
     - 3
     - 0
     - 0
     - 7, missed
   * - S21 at the kept code (``s21_fixed_code``), dB
     - >= 9
     - 11.94
     - 11.17
     - 9.12
     - 13.00
     - 15.31
     - 11.53
   * - S11 at the kept code (``s11_fixed_code``), dB
     - <= -7
     - -11.46
     - -11.33
     - -10.92
     - -11.28
     - -10.16
     - -10.09
   * - Noise figure at the kept code (``nf_fixed_code``), dB
     - <= 5.5
     - 4.19
     - 3.67
     - 5.26
     - 4.40
     - 2.97
     - 3.94
   * - K at the kept code (``stability_k_fixed_code``)
     - > 1
     - 24.05
     - 24.38
     - 25.78
     - 22.19
     - 20.25
     - 13.62
   * - mu at the kept code (``stability_mu_fixed_code``)
     - > 1
     - 1.035
     - 1.049
     - 1.054
     - 1.025
     - 1.022
     - 1.035
   * - Input P-1dB at the kept code (``p1db_fixed_code``), dBm
     - >= -20
     - -14.83
     - -16.61
     - -15.35
     - -15.08
     - -14.98
     - -16.82
   * - Bias currents at the end of the wake run (``wake_recovery``), %
     - <= 2
     - 0.0006
     - 0.0007
     - 0.0008
     - 0.0000
     - 0.0003
     - 0.0003
   * - Ring-down at code 7 (``ring_down``)
     - <= 0.1
     - 1.0e-4
     - 3.2e-4
     - 3.1e-4
     - 1.7e-5
     - 2.5e-5
     - 7.3e-5

On the schematic the part picks code 0 at tt but keeps code 7, the only code that meets 9 dB at the insertion conditions on the tt process (schematic run). The extracted core keeps code 0 there.

The low-power range's counterparts, with LP high. The kept LP code and its figures are printed by ``rf_lp`` and ``p1db_lp`` and are judged by no row, because the project's LP rows take the code picked at the corner. Every one of them meets the limit of its picked-code row (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - LP code picked at the corner (``rf_lp.code``)
     -
     - 0
     - 1
     - 5
     - 0
     - 0
     - 1
   * - LP code kept from insertion (``rf_lp.code_fixed``)
     -
     - 1
     - 5
     - 5
     - 0
     - 0
     - 6
   * - S21 at the kept LP code, dB
     -
     - 8.70
     - 7.93
     - 6.22
     - 9.82
     - 12.06
     - 8.43
   * - S11 at the kept LP code, dB
     -
     - -11.79
     - -11.55
     - -11.09
     - -11.84
     - -11.73
     - -10.86
   * - Noise figure at the kept LP code, dB
     -
     - 4.77
     - 4.03
     - 5.75
     - 5.05
     - 3.44
     - 4.50
   * - K at the kept LP code
     -
     - 28.79
     - 27.31
     - 29.07
     - 27.23
     - 24.87
     - 17.45
   * - mu at the kept LP code
     -
     - 1.061
     - 1.089
     - 1.095
     - 1.042
     - 1.038
     - 1.061
   * - Input P-1dB at the kept LP code, dBm
     -
     - -17.95
     - -20.74
     - -19.06
     - -16.49
     - -17.21
     - -19.86
   * - Bias currents at the end of the wake run (``lp_wake_recovery``), %
     - <= 2
     - 0.0006
     - 0.0007
     - 0.0010
     - 0.0000
     - 0.0004
     - 0.0004
   * - Ring-down at code 7 (``ring_down_lp``)
     - <= 0.1
     - 2.3e-4
     - 4.8e-4
     - 4.1e-4
     - 3.0e-5
     - 7.0e-5
     - 1.8e-4

Rows of the low-power range alone (CI, extracted, and the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - Range switch, either LP edge while powered (``lp_switch``), ns
     - <= 300
     - 62.6
     - 76.1
     - 81.0
     - 50.8
     - 47.7
     - 60.4
   * - Full-range currents after LP rose and fell (``lp_switch_recovery``), %
     - <= 2
     - 0.0024
     - 0.0028
     - 0.0036
     - 0.0000
     - 0.0013
     - 0.0016
   * - Lowest S21 over ten mismatch samples (``lp_s21_mismatch``), dB
     - >= 6
     -
     - 6.11
     - 5.78, missed
     -
     -
     -

Stack and bias budgets (CI, ``signoff/budgets.toml``, schematic, full range, at code 7 where the row concerns the stack):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - M1 VDS - VDSAT (``stack_m1_margin``, stretch), mV
     - >= 120
     - 164
     - 74
     - 73
     - 242
     - 239
   * - M4 VDS - VDSAT (``stack_m4_margin``, stretch), mV
     - >= 150
     - 165
     - 66
     - 73
     - 253
     - 239
   * - Rs2 drop (``stack_rs2_drop``), mV
     - <= 30
     - 15.0
     - 9.3
     - 14.8
     - 21.3
     - 14.1
   * - Trim legs VSD - VDSAT (``stack_leg_margin``), mV
     - >= 100
     - 290
     - 173
     - 162
     - 405
     - 406
   * - Coils in the DC path, drop (``stack_coil_drop``), mV
     - <= 20 at ss_hot and ss_cold
     - 18.2
     - 12.7
     - 13.6
     - 25.0
     - 24.6
   * - Mirror legs VSD - VDSAT (``bias_leg_margin``), mV
     - >= 100
     - 269
     - 152
     - 139
     - 385
     - 388
   * - Reference branch drop (``bias_reference_branch``), V
     - <= 0.95
     - 0.789
     - 0.781
     - 0.809
     - 0.793
     - 0.762
   * - Bias and power-down current, PD asserted (``bias_pd_current``), uA
     - <= 2 at ff_hot
     -
     -
     -
     - 0.147
     -
   * - Start-up current once the reference runs (``bias_startup_idle``), uA
     - <= 1
     - 0.107
     - 0.030
     - 0.040
     - 0.201
     - 0.252

The coil drop is all across Lcs, because Lsp carries no DC. The row is judged at the slow corners, where the stack has 1.08 V. The figures at tt and the fast corners come from the same ``stack`` runs and are not judged, because the budget is the stack's at 1.08 V and M1 and M4 keep at least 164 mV at those corners. The M1 and M4 margins are the project's own stretch rows and miss at the slow corners (Open items). The budget testbenches run the full range at code 7, which carries more stack and buffer current than any LP code, so the low-power range has no budget rows of its own.

Mismatch
~~~~~~~~

Full range (CI, extracted, ten fixed-seed samples a corner):

- ``s21_mismatch`` holds at tt, where each sample is trimmed on its own. The lowest sample gives 10.80 dB (sample 8, code 0).
- ``s21_fixed_code_mismatch`` holds at tt, ss_hot and ss_cold. The lowest sample gives 9.01 dB (ss_hot, sample 8).
- ``nf_fixed_code_mismatch`` holds at ss_hot and ss_cold. The highest sample gives 5.29 dB (ss_hot, sample 8).
- ``trim_code_kept_mismatch`` holds at ss_hot and ss_cold. Every sample keeps a code from 1 to 6.

A sample keeps the same code at ss_hot and ss_cold, because both corners take it from the same insertion.

.. list-table::
   :header-rows: 1

   * - Sample
     - Kept code, slow
     - ss_hot S21 (dB)
     - ss_hot NF (dB)
     - ss_cold S21 (dB)
     - ss_cold NF (dB)
     - Kept code, tt
     - tt S21 (dB)
   * - 1
     - 3
     - 9.06
     - 5.28
     - 11.11
     - 3.68
     - 0
     - 11.87
   * - 2
     - 3
     - 9.19
     - 5.24
     - 11.29
     - 3.64
     - 0
     - 12.03
   * - 3
     - 1
     - 9.30
     - 5.19
     - 11.31
     - 3.60
     - 0
     - 12.75
   * - 4
     - 4
     - 9.18
     - 5.23
     - 11.19
     - 3.64
     - 0
     - 11.72
   * - 5
     - 4
     - 9.26
     - 5.22
     - 11.27
     - 3.65
     - 0
     - 11.76
   * - 6
     - 3
     - 9.29
     - 5.21
     - 11.34
     - 3.64
     - 0
     - 12.11
   * - 7
     - 4
     - 9.08
     - 5.28
     - 11.01
     - 3.71
     - 0
     - 11.54
   * - 8
     - 6
     - 9.01
     - 5.29
     - 10.88
     - 3.73
     - 2
     - 11.59
   * - 9
     - 4
     - 9.16
     - 5.25
     - 11.22
     - 3.67
     - 0
     - 11.67
   * - 10
     - 4
     - 9.11
     - 5.26
     - 11.07
     - 3.69
     - 0
     - 11.59

The S21 and NF columns are at the kept code and the corner's own supply and temperature (``s21_fixed_code_mismatch``, ``nf_fixed_code_mismatch``). Sample 8 picks code 0 at tt with 10.80 dB and keeps code 2 from insertion. The drawn bias cell with the low-power legs orders the extracted devices differently from the core of commit f98eee2, so ngspice draws other samples than in that run, where every slow sample kept code 2 to 4. Lsp was sized by these rows: a larger coil gives more gain, the samples keep lower codes, and the noise figure at ss_hot rises toward 5.5 dB (Design notes, "Series peaking at the CS drain").

Low-power range (CI, extracted, ``rf_lp``, ten fixed-seed samples at ss_hot and ss_cold). Each sample picks its LP code at the corner, as ``lp_s21`` does. At ss_hot the corner is the insertion, so the picked code is also the kept one:

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_hot LP code
     - ss_hot S21 (dB)
     - ss_hot NF (dB)
     - ss_cold LP code
     - ss_cold S21 (dB)
     - ss_cold NF (dB)
   * - 1
     - 5
     - 6.18
     - 5.78
     - 1
     - 6.40
     - 4.62
   * - 2
     - 4
     - 6.11
     - 5.85
     - 0
     - 6.16
     - 4.71
   * - 3
     - 3
     - 6.08
     - 5.70
     - 0
     - 6.73
     - 4.38
   * - 4
     - 6
     - 6.01
     - 5.71
     - 2
     - 6.41
     - 4.50
   * - 5
     - 6
     - 6.29
     - 5.68
     - 1
     - 6.14
     - 4.69
   * - 6
     - 4
     - 6.18
     - 5.82
     - 0
     - 6.15
     - 4.72
   * - 7
     - 5
     - 6.06
     - 5.90
     - 2
     - 6.52
     - 4.61
   * - 8
     - 7, no code meets
     - 5.78
     - 5.89
     - 4
     - 6.30
     - 4.60
   * - 9
     - 5
     - 6.04
     - 5.87
     - 1
     - 6.11
     - 4.73
   * - 10
     - 6
     - 6.05
     - 5.75
     - 2
     - 6.30
     - 4.60

Sample 8 draws 9.4 % less supply current at LP code 0 than the nominal part at ss_hot (3.66 against 4.04 mA) and reaches 5.78 dB on LP code 7, so ``lp_s21_mismatch`` misses there and stands in ``signoff/pending``. Every other sample at ss_hot picks a code from 3 to 6. The 8 mW of ``lp_power`` at tt on code 7 (7.96 mW) leaves no unit to add to either mirror in LP. The three sizings that were tried are recorded as its attempts (Low-power trim reach, attempts 1 to 3, and Design notes, "Sizing the low-power range"). The noise figure of the ss_hot samples stays at or under 5.90 dB against 6.5 dB.

Band
~~~~

Figures at the band edges and the centre (CI, extracted, at the code picked at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 3.1 / 6 / 10.6 GHz (dB)
     - S11 3.1 / 6 / 10.6 GHz (dB)
     - NF 3.1 / 6 / 10.6 GHz (dB)
   * - tt (code 0)
     - 11.94 / 14.39 / 12.43
     - -11.46 / -14.41 / -16.50
     - 4.19 / 3.50 / 3.58
   * - ss_cold (code 0)
     - 10.12 / 13.33 / 10.54
     - -11.54 / -19.48 / -15.76
     - 3.93 / 3.33 / 3.44
   * - ss_hot (code 3)
     - 9.12 / 12.65 / 9.50
     - -10.92 / -19.09 / -14.88
     - 5.26 / 4.54 / 4.73
   * - ff_hot (code 0)
     - 13.00 / 14.82 / 13.61
     - -11.28 / -11.82 / -16.25
     - 4.40 / 3.66 / 3.69
   * - ff_cold (code 0)
     - 15.31 / 16.33 / 15.38
     - -11.04 / -10.28 / -14.99
     - 2.97 / 2.36 / 2.40
   * - tt, LP (LP code 0)
     - 8.13 / 11.24 / 8.48
     - -11.84 / -20.45 / -16.57
     - 4.95 / 4.22 / 4.29
   * - ss_cold, LP (LP code 1)
     - 6.49 / 10.15 / 6.52
     - -11.66 / -30.48 / -15.04
     - 4.60 / 3.93 / 4.06
   * - ss_hot, LP (LP code 5)
     - 6.41 / 10.01 / 6.22
     - -11.09 / -23.33 / -14.88
     - 5.75 / 4.95 / 5.19
   * - ff_hot, LP (LP code 0)
     - 9.82 / 12.24 / 10.37
     - -11.84 / -15.36 / -17.56
     - 5.05 / 4.28 / 4.29
   * - ff_cold, LP (LP code 0)
     - 12.06 / 13.81 / 12.19
     - -11.73 / -13.15 / -17.05
     - 3.44 / 2.82 / 2.84

On the schematic at tt the same figures are 9.50 / 15.86 / 15.49 dB of S21, -11.01 / -14.31 / -15.13 dB of S11 and 4.48 / 3.15 / 3.44 dB of noise figure on code 0, and 6.24 / 13.17 / 12.06 dB, -11.70 / -18.45 / -15.57 dB and 5.21 / 3.59 / 3.96 dB on LP code 1 (schematic run).

.. image:: plots/s21.png
.. image:: plots/s21_lp.png
.. image:: plots/s11.png
.. image:: plots/nf.png
.. image:: plots/nf_lp.png

The plots are drawn by ``make plots`` from the ``rf`` and ``rf_lp`` testbenches' files of the CI run (extracted), on a 0.1 GHz grid. In the full range the gain peaks at 3.7 GHz (3.8 GHz at ss_hot), where the CG tank resonates with the lowest loss. At tt the peak is 17.50 dB, 5.56 dB over the band's lowest figure. The lowest in-band S21 is at 3.1 GHz at every corner, 0.08 to 0.61 dB under the figure at 10.6 GHz. S11 is highest at 3.1 GHz at every corner but ff_cold, where it is highest near 5.4 GHz, and its deepest notch lies between 3.6 and 4.0 GHz. The noise figure is highest at 3.1 GHz at every corner, and ss_hot stands 0.86 to 1.04 dB over ff_hot, the next highest, at the three frequencies of the table.

In the low-power range the band keeps its shape. At tt it lies 3.2 to 4.0 dB under the full range's on the same code 0 at the three frequencies of the table. It peaks at 3.7 or 3.8 GHz, 13.91 dB at tt, 5.78 dB over the band's lowest figure. The lowest in-band S21 is at 3.1 GHz at every corner but ss_hot, where LP code 5 gives 0.19 dB less at 10.6 GHz than at 3.1 GHz. S11 is highest at 3.1 GHz at every corner, with its deepest notch between 3.7 and 4.5 GHz. The noise figure is highest at 3.1 GHz at every corner, and ss_hot stands 0.67 to 0.90 dB over ff_hot at the three frequencies of the table.

Stretch rows
~~~~~~~~~~~~

Stretch rows are printed and gate nothing. They concern the full range alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Goal
     - tt, extracted (CI)
     - tt, schematic
   * - S21 within 13 +/- 1.8 dB, low side (``s21_flat_low``)
     - >= 11.2 dB
     - 11.94 dB, met
     - 9.50 dB, missed
   * - S21 within 13 +/- 1.8 dB, high side (``s21_flat_high``)
     - <= 14.8 dB
     - 17.50 dB at 3.7 GHz, missed
     - 19.42 dB, missed
   * - Noise figure at typical (``nf_typical``)
     - <= 4.3 dB
     - 4.19 dB, met
     - 4.48 dB, missed

The peak near 3.7 GHz is the CG tank's lower mode, below the band, which Lsp does not reach. Stronger feedback lowers it but moves the slow mismatch samples to higher codes and raises their noise figure at ss_hot (Design notes, "Series peaking at the CS drain").

Stability
~~~~~~~~~

In the full range K stays at or above 20.25 and mu at or above 1.022 from 0.1 to 20 GHz at every corner, both lowest at ff_cold (CI, extracted). In the low-power range K stays at or above 24.87 and mu at or above 1.038, again both lowest at ff_cold. K is lowest between 10.1 and 10.3 GHz in the full range and between 10.3 and 10.5 GHz in LP. mu is lowest at 0.1 GHz, the bottom of the sweep, at every corner in both ranges. There S12 is -80.7 to -85.0 dB, and mu reduces to 1 / abs(S22). abs(S22) is 0.91 to 0.98 there because Cout blocks the follower's output at low frequency, so mu near 1 reflects an almost lossless output port and not a loop near oscillation. The frequencies of both minima and abs(S22) were computed from the S-parameter files of the ``rf`` and ``rf_lp`` testbenches of the CI run. On the schematic at tt, K is 18.00 and mu 1.035 in the full range and 22.82 and 1.061 in LP, again with mu lowest at 0.1 GHz.

K and mu cannot see a negative conductance at a node inside the macro. Two further checks therefore look past the ports:

- The ``ringdown`` testbench steps the source EMF by 10 mV with a 5 ps rise through the 50 ohm source at code 7, and records RFOUT into 50 ohm for 11 ns with a maximum time step of 2 ps. It finds the response's first peak and compares the largest deviation from the settled value 8 to 10 ns after that peak with the largest in the 2 ns from it. A decaying ring gives a small ratio, and one that holds or grows gives 1 or more. The rows ``ring_down`` and ``ring_down_lp`` judge it at every corner in each range. The first peak comes about 0.08 ns after the step at every corner, and the ratio is at most 3.2e-4 in the full range and 4.8e-4 in LP, both at ss_cold, against 0.1 (CI, extracted). The schematic gives 7.3e-5 and 1.8e-4 at tt.
- The ``admittance`` record injects 1 A into G2 and into BUFIN in turn with every port terminated, at tt, ff_hot and ff_cold, at code 7 and at the picked code, in the full range (admittance run, extracted, in the records below). The real part at BUFIN stays positive from 0.1 to 40 GHz in every case, lowest at 3.62 mS (ff_cold, code 7, at 40 GHz). At G2 it is negative over part of 0.16 to 0.94 GHz in every case, lowest at -2.26 mS (ff_cold, code 7, at 0.69 GHz), and again between 25.2 and 29.5 GHz at code 7 and at ff_cold on code 0. In each of these ranges the susceptance stays capacitive (0.84 to 38.4 mS) and does not pass through zero, so the node has no zero of admittance there. The slow corners and the low-power range were not run.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

With PD asserted and LP low the macro draws 0.238 uA at ff_hot (CI, extracted ``pdown`` deck, without the well junctions). The bias and power-down blocks alone draw 0.147 uA at ff_hot (CI, ``budgets``, schematic). Both figures include the range buffer, which the run of commit f98eee2 (0.233 and 0.142 uA) did not have.

The wake-up figure is the last time that the stack current or the buffer and bias current leaves 2 % of its final value after PD falls. Both are taken from branches outside the core (the coils and the supply), because the extracted core has renumbered devices. The wake testbench runs at code 0, which has the least stack current and recharges slowest. It measures a wake-up from rest and a restart after a 200 ns PD pulse, and reports the longer one. A coupling capacitor in front of RFIN recharges through the source after a power-down, so with a large one the wake-up exceeds 300 ns. In the low-power range (``wake_lp``) LP also moves to the full range 50 ns into the PD pulse and returns 50 ns before PD falls, so the restart follows a range change made in power-down. The stack current sets the figure at every corner in both ranges. The currents after a run end within 0.001 % of their values before the pulse (``wake_recovery``, ``lp_wake_recovery``).

.. image:: plots/wake.png

The plot is drawn from the ``wake`` testbench's files of the CI run (extracted), full range, at tt and ss_cold. It shows the wake-up from rest. The buffer and bias current spikes to 0.47 (tt) and 0.44 (ss_cold) of its final value within 1 ns of the PD edge and settles first. The stack current reaches 5 % of its final value only after about 24 ns at tt and 47 ns at ss_cold, and enters the 2 % band (dotted lines) last, at 96.1 and 133.7 ns. The restart after the PD pulse, which the plot does not show, takes 97.6 and 135.2 ns.

In the low-power range the buffer and bias current spikes to 1.17 (tt) and 1.10 (ss_cold) of its smaller final value within 1 ns, and the stack current takes about 31 and 60 ns to reach 5 %. The wake-up from rest takes 110.5 and 156.4 ns and the restart after the pulse with its range change 111.9 and 157.7 ns (CI, ``wake_lp``, extracted). The restart is 1.2 to 1.5 ns longer than the wake-up from rest at every corner, as it is in the full range.

Range switch
~~~~~~~~~~~~

The ``lpswitch`` testbench starts the macro in the full range at code 0 with a 100 ns power-down, raises LP at 700 ns and lowers it again 1.5 us later, with 100 ps edges. Each edge has 1.5 us to settle. The figure is the last time that the stack current or the buffer and bias current leaves 2 % of its final value after the edge, the longer of the two edges (``lp_switch``). ``lp_switch_recovery`` compares the full-range currents at the end of the run with those before LP rose.

.. image:: plots/lpswitch.png

The plot is drawn from the ``lpswitch`` testbench's files of the CI run (extracted), at tt and ss_cold. At tt the rising edge takes the stack current from 2.85 to 2.11 mA (-25.8 %) and the buffer and bias current from 8.60 to 3.47 mA (-59.7 %). The buffer and bias current sets the rising edge at every corner (62.6 ns at tt, 81.0 ns at ss_hot), and the stack current sets the falling edge, which settles faster (47.0 and 60.8 ns). Every current comes back within 0.004 % of its value before the edge pair.

Compression
~~~~~~~~~~~

The ``p1db`` testbench finds the input level at which the 6 GHz gain from a transient falls 1 dB below its small-signal value from .sp, at the picked and at the kept code. In the full range the worst figure is -16.61 dBm at ss_cold on the kept code 3, and in the low-power range -20.74 dBm at ss_cold on the kept LP code 5, against -20 and -23 dBm (CI, extracted). The schematic gives -16.13 dBm at tt on code 0 and -16.82 dBm on its kept code 7, and -18.79 and -19.86 dBm on LP codes 1 and 6. Compression at 6 GHz is at the follower's output, so the input P-1dB in LP falls with the buffer current, 1.4 to 3.7 dB under the full range at the picked code.

The transistors compress earlier at the gain peak, because there the CS device's gate swings more for each volt of input than at 6 GHz. In the full range the extracted core gives -24.29 dBm at tt, -23.30 dBm at ss_hot and -25.89 dBm at ss_cold at its peak of 3.7 or 3.8 GHz (records run, extracted, ``p1db_peak``), 8.0 to 9.8 dB under its figure at 6 GHz. The specification's row is at 6 GHz, where every corner holds. The ``p1db_peak`` bench runs the full range only, so in the low-power range the peak figure comes from the model alone (-23.81 dBm at tt and -25.83 dBm at ss_cold, records run, model).

The two-tone IIP3 at 6 GHz in the full range is -4.8 dBm at tt, -5.8 dBm at ss_hot and -6.4 dBm at ss_cold, with IM3 slopes of 3.01 to 3.03 and OIP3 of 6.9 to 9.6 dBm (iip3 run, extracted). The records below give the levels and the numerical floor. The low-power range was not run.

Records
-------

These records run outside CI. Each make target writes its section below, with the command and the date of its run.

.. include:: records_model.rst

.. include:: records_iip3.rst

.. include:: records_admittance.rst

Real-number model
-----------------

``model/lna_model.sv`` is a real-number SystemVerilog model that carries a tone as an amplitude at a frequency, in both ranges. It applies, in this order:

- zero output until the wake-up delay after PD falls,
- the small-signal gain G of the range on LP and the code on the TRIM pins, interpolated linearly in dB from a table,
- the compression law below,
- an input-referred noise density ``sqrt(4 k T0 50 (F - 1))`` from the noise figure table of the range and code.

The ``model`` testbench writes the parameter file from the extracted core at each corner. In each range the trim search picks the code. An .sp, a .noise and an .ac sweep give gain, noise figure and gate gain (M2's gate over the incident wave) tables for all eight codes, on 0.5 GHz steps from 3.0 to 11.0 GHz and 0.1 GHz steps below 4.5 GHz, with the gain peak of each range added and 6.0 GHz left out. Two 6 GHz transients at -30 and -20 dBm (-22 dBm in LP) give the 6 GHz anchor. At the highest S21 of the picked code two more transients give the peak anchor, at -46 and -30 dBm, in a window from 13 ns after the CG tank's ring. The -46 dBm tone must match .sp within 0.1 dB there (``model_peak_window``, ``model_peak_window_lp``), or the model keeps the 6 GHz anchor alone. The wake testbench's transient gives the delay, which the model takes from the full range in both ranges. The testbench then runs the model's own testbench in Icarus Verilog, which checks the model against its tables and prints the model's figures. In the CI run it passed 7872 checks at each corner.

Compression law
~~~~~~~~~~~~~~~

Each anchor k is a cubic ``a1 u - a3 u^3`` fitted to the transistors, with the output scale ``V_k = 10 log10(a1^3 / a3)`` in dBV. The model limits the input in two ways and takes the earlier one. The output stage compresses at the larger anchor scale ``V_max`` at every frequency. M2's gate compresses at an input level that follows the gate gain H in dB on the straight line between the anchors, ordered by H, and is held at the nearer anchor outside them:

::

   X = min(V_max - G, X_low + (X_high - X_low) * clamp((H - H_low) / (H_high - H_low), 0, 1))
   X_k = V_k - G_k
   V = X + G
   y = V (w - w^3),  w = g x / V,  w held at 1/sqrt(3) beyond it

G is S21 in dB and g its linear value, at the code and frequency of the tone, and x is the input amplitude. Both anchors are met exactly, and the input P-1dB is X plus a constant. At the CG tank's lower mode M2's gate swings far more for each volt of input than at 6 GHz, so the transistors compress earlier at the peak than S21 alone predicts. A law on S21 read 10 dB high at 3.1 GHz on the schematic, and the law on the gate gain is within 2 dB of the transistors at eight frequencies from 3.1 to 10.1 GHz (Design notes, "Model compression at the gain peak").

Model figures and agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Full range (CI, model testbench, model and extracted core, with the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - Code
     -
     - 0
     - 0
     - 3
     - 0
     - 0
     - 0
   * - S21 at 6 GHz, transistor transient at -30 dBm, dB
     -
     - 14.37
     - 13.29
     - 12.62
     - 14.80
     - 16.31
     - 15.82
   * - S21 at 6 GHz, model (``model_s21_6g``), dB
     - >= 9
     - 14.41
     - 13.31
     - 12.63
     - 14.86
     - 16.39
     - 15.98
   * - Agreement (``model_agreement``), dB
     - <= 0.7
     - 0.046
     - 0.016
     - 0.008
     - 0.064
     - 0.075
     - 0.167
   * - Noise figure at 6 GHz, model (``model_nf_6g``), dB
     - <= 5.5
     - 3.50
     - 3.33
     - 4.53
     - 3.66
     - 2.36
     - 3.15
   * - Input P-1dB at 6 GHz, model (``model_ip1db``), dBm
     - >= -20
     - -14.47
     - -16.17
     - -15.32
     - -14.50
     - -14.12
     - -16.17
   * - Input P-1dB at 6 GHz, transistors (``p1db``), dBm
     -
     - -14.83
     - -16.12
     - -15.35
     - -15.08
     - -14.98
     - -16.13
   * - Gain peak, GHz
     -
     - 3.7
     - 3.7
     - 3.8
     - 3.7
     - 3.7
     - 4.1
   * - Input P-1dB at the peak, model, dBm
     -
     - -24.38
     - -26.01
     - -23.48
     - -22.53
     - -23.34
     - -25.81
   * - Input P-1dB at the peak, transistors (model testbench), dBm
     -
     - -24.28
     -
     -
     -
     -
     - -25.69
   * - Model less transistors at the peak (``model_peak_compression``), dB
     - <= 1 at tt
     - 0.095
     -
     -
     -
     -
     - 0.115
   * - Tone at -46 dBm off .sp at the peak (``model_peak_window``), dB
     - <= 0.1
     - 0.006
     - 0.009
     - 0.008
     - 0.004
     - 0.007
     - 0.008
   * - Wake-up, model (``model_wake``), ns
     - <= 300
     - 97.6
     - 135.2
     - 130.7
     - 71.5
     - 71.8
     - 95.7
   * - Gain at model P-1dB + 10 dB, model, dB
     -
     - 5.78
     - 4.69
     - 4.00
     - 6.23
     - 7.75
     - 7.37
   * - Gain at model P-1dB + 10 dB, transistors, dB
     -
     - 7.01
     - 6.72
     - 5.79
     - 7.88
     - 8.46
     - 9.01

Low-power range (CI, model testbench, model and extracted core, with the schematic run in the last column):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - tt, schematic
   * - LP code
     -
     - 0
     - 1
     - 5
     - 0
     - 0
     - 1
   * - S21 at 6 GHz, transistor transient at -30 dBm, dB
     -
     - 11.18
     - 10.07
     - 9.94
     - 12.20
     - 13.76
     - 13.10
   * - S21 at 6 GHz, model (``model_lp_s21_6g``), dB
     - >= 6
     - 11.19
     - 10.04
     - 9.91
     - 12.24
     - 13.81
     - 13.26
   * - Agreement (``model_agreement_lp``), dB
     - <= 0.7
     - 0.007
     - 0.035
     - 0.024
     - 0.038
     - 0.048
     - 0.159
   * - Noise figure at 6 GHz, model (``model_lp_nf_6g``), dB
     - <= 6.5
     - 4.22
     - 3.93
     - 4.95
     - 4.28
     - 2.82
     - 3.60
   * - Input P-1dB at 6 GHz, model (``model_lp_ip1db``), dBm
     - >= -23
     - -17.64
     - -19.56
     - -19.09
     - -16.32
     - -16.99
     - -18.98
   * - Input P-1dB at 6 GHz, transistors (``lp_ip1db``), dBm
     -
     - -17.65
     - -19.58
     - -19.06
     - -16.49
     - -17.21
     - -18.79
   * - Gain peak, GHz
     -
     - 3.8
     - 3.7
     - 3.8
     - 3.8
     - 3.7
     - 4.2
   * - Input P-1dB at the peak, model, dBm
     -
     - -23.81
     - -25.83
     - -23.62
     - -22.27
     - -24.05
     - -25.45
   * - Tone at -46 dBm off .sp at the peak (``model_peak_window_lp``), dB
     - <= 0.1
     - 0.009
     - 0.008
     - 0.008
     - 0.007
     - 0.007
     - 0.011

The records run repeated the model bench at the five corners and gave every figure of these tables with the same digits (Compression records on the model). At 6 GHz the model's input P-1dB is within 0.06 dB of the transistors' at the slow corners in the full range and 0.36 to 0.86 dB higher at tt and the fast corners. In the low-power range it is within 0.03 dB at tt and the slow corners and 0.17 to 0.22 dB higher at the fast corners. At the full range's gain peak the model reads 0.09 dB (tt), 0.18 dB (ss_hot) and 0.12 dB (ss_cold) under the extracted core's ``p1db_peak`` figures of the records run, against 5.4 to 7.0 dB over them with the model of commit f98eee2, which compressed at one output level at every frequency. The row ``model_peak_compression`` holds the tt figure of the model testbench's own bisection within 1 dB (0.095 dB, CI).

The model is meant for levels up to a few dB above P-1dB. Well above it the model holds its output flat while the transistors' output still rises slowly, so 10 dB over P-1dB the model's gain is 0.7 to 2.0 dB low in the full range. The model takes one wake-up delay, the full range's, so it reads the LP wake-up 9 to 23 ns early against ``wake_lp``.

.. image:: plots/p1db.png
.. image:: plots/ip1db.png
.. image:: plots/ip1db_lp.png

The three plots are from the records run. The lines are the model, with its parameters from the extracted core, and the circles are the extracted core's input P-1dB from the same run (``p1db`` and ``p1db_lp`` at 6 GHz, ``p1db_peak`` at the full range's gain peak), at tt, ss_hot and ss_cold. The first shows the model's gain at 6 GHz against input power at tt and ss_cold in both ranges, with each P-1dB at 1 dB under the small-signal gain. The second and the third show the input P-1dB across the band at all five corners in each range. The model's input P-1dB holds the peak anchor's level on the low side of the CG tank's mode, from about 3.5 GHz up to the anchor at 3.7 or 3.8 GHz, where M2's gate gain is at or above its value at the anchor. The lowest figure in the band is -26.01 dBm in the full range and -25.83 dBm in LP, both at ss_cold. In the full range every curve is under -20 dBm from 3.1 GHz up to 4.2 to 4.8 GHz and over it from there to 10.6 GHz. In LP the curves are under -23 dBm up to 3.9 to 4.4 GHz, except ff_hot, which stays over it. Both rows are set at 6 GHz, where every corner holds in both ranges.

Model files:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model/lna_model.sv``
     - the model, module ``lna_model``, with the LP pin
   * - ``model/lna_model_tb.sv``
     - its self-checking testbench, ``+parameters=FILE``, ``+known`` for the known table, ``+records`` for the records
   * - ``benches/model.tcl``
     - the model testbench, which writes ``lna_model.par`` in its run folder
   * - ``tests/model.test``
     - known answers, and missing and garbled parameter files, each of which must fail

Crossings
---------

Each testbench ran once, without mismatch samples, at four more corners that the specification's ranges allow, in both ranges (crossings run, extracted, with ``stack`` and ``bias_gen`` on the schematic, recorded in the Crossings document). Every binding row holds at every crossing, with the trim-reach rows and ``ring_down``. In the full range the part picks at most code 2 and keeps at most code 3 (ss_cold_hv), and S21 is at least 9.05 dB, S11 at most -11.19 dB, the noise figure at most 5.15 dB, P-1dB at least -15.86 dBm, wake-up at most 120.5 ns, the power-down current at most 0.21 uA, the stack current after the supply ramp at least 2.43 mA and the ring ratio at most 2.7e-4.

In the low-power range the part picks at most LP code 2 and keeps at most LP code 5 (ss_cold_hv). S21 is at least 6.37 dB (ss_bcs_hot), S11 at most -11.57 dB, the noise figure at most 5.81 dB, P-1dB at least -18.88 dBm on the picked code and -20.22 dBm on the kept one, wake-up at most 140.0 ns, the range switch at most 72.2 ns, the stack current after the supply ramp at least 1.80 mA and the ring ratio at most 4.3e-4. The supply at LP code 7 is 8.30 mW at ff_hot_lv, over the 8 mW of ``lp_power``. That row is set at tt, as the specification's supply row is, and ``--corner`` judges it at the crossings as well. The full range takes at most 15.13 mW there.

Budgets that gate CI at the sign-off corners miss at two crossings, in each case on code 7, which the part does not pick there:

- At ss_bcs_hot (slow MOS, best-case passives, 1.08 V, 85 C) the trim legs have 96 mV and the buffer mirror leg 72 mV against 100 mV, and M1 and M4 keep 3 and 4 mV. The part picks and keeps code 2 there, with 9.05 dB of S21, and LP code 2 with 6.37 dB.
- At ff_hot_lv (fast MOS, best-case passives, 1.08 V, 85 C) the coils in the DC path drop 20.78 mV against 20 mV, all across Lcs. The part picks and keeps code 0 there, with 10.96 dB of S21, and LP code 0 with 7.74 dB.

The stretch budgets of M1 and M4 also miss at ff_hot_lv (58 and 65 mV) and M4's at ff_wcs_cold (124 mV), and the stretch rows of the band's flatness and ``nf_typical`` miss at some crossings.

Layout and area
---------------

.. image:: lna_core_layout.png

The core is drawn in Magic from the kit's device generators by four scripts in ``layout/``, one a block: ``primitives.tcl`` (rectangles, vias and placement on the 5 nm grid), ``bias_pd.tcl`` (the bias and power-down cell with the range buffer), ``rf_row.tcl`` (the RF blocks and their size table) and ``lna_core.tcl`` (the floorplan, decoupling, straps, pins and the writers of the GDS, the well list and the LEF view). ``make layout`` runs the top script, which sources the other three and fails when any step fails. The core is DRC and LVS clean, with 75 devices and 14 ports matched (CI, ``lna_core``). It measures 340 by 232.2 um, 78,948 um2 (``lna_core.area_um2``, CI), the same as before the low-power range. It holds the amplifying transistors (M2 and M3 each in an isolated p-well), the buffer, the bias mirror with its low-power legs and the range buffer, the power-down switches, the feedback network, their bypass and coupling capacitors and 24 pF of supply decoupling. The five coils stay outside it. At 5 nH or less each, about 150 um across, we estimate them at 0.11 mm2 together, so the macro with its coils takes about 0.19 mm2.

The RF row runs along the edge that faces the coils, in signal order. BUFIN rises into Cc's bottom plate under its lower left corner, with the VDD pin between it and CSD, and no CSD wire runs under or over Cc's plates, because any coupling from CSD to BUFIN bypasses Lsp. The bias cell (110.8 by 76.1 um) sits in the far corner and reaches the RF devices only through the bypassed nets VB1, VB4 and GB. The low-power legs XMBF and XM4F stand in the bias cell's interleaved PMOS row with the other mirror and trim units. The control pins PD, TRIM2, TRIM1, TRIM0 and LP are on Metal2 at the right edge, in that order upward. The layout plot is made by ``make layout-plot``.

``make layout`` also writes a LEF view of the core with Magic's ``lef write``. Each of its 14 pins carries every shape of its port's net, in the order of the schematic's port list, and every other shape is an obstruction. ``signoff/lna_core.toml`` checks it against the layout: 14 pins, a size of 340 by 232.2 um and no metal outside a PIN or OBS (CI, ``lna_core``).

Extracted capacitance of the RF nets, the sum of their C lines (wiring run, extracted, before the low-power range, whose drawing left these figures the same to 0.1 aF):

.. list-table::
   :header-rows: 1

   * - Net
     - CGD
     - G2IN
     - G2
     - CSD
     - BUFIN
     - G3
     - S2
     - S3
     - RFIN
     - RFOUT
   * - Capacitance (fF)
     - 18.05
     - 28.42
     - 19.28
     - 17.81
     - 14.73
     - 20.22
     - 51.35
     - 119.85
     - 17.46
     - 17.44
   * - Gain at 10.6 GHz without its C lines alone (dB)
     - +0.17
     - -0.10
     - +0.07
     - +0.67
     - +0.37
     - +0.42
     -
     -
     -
     -

The wiring budget allows 30 fF on each high-impedance net (CGD, G2IN, G2, CSD, BUFIN and G3), and each holds it. S2, S3, RFIN and RFOUT are low-impedance nodes and are given for reference. None of these figures holds the well junctions, which the testbenches add. The layout's cost is S21 at 10.6 GHz at tt on code 0, the extraction against the same extraction with its C lines removed (the MIM capacitors stay). It is 2.08 dB (12.43 against 14.52 dB), over the budget's 1.5 dB. A capacitor between two budget nets leaves with either net, so the figures of the second row do not add up to the layout cost.

Open items
----------

``signoff/pending`` lists what is not met, each with its best figure:

- ``lp_s21_mismatch``, the low-power range over ten mismatch samples at the slow corners. Sample 8 at ss_hot finds no LP code that meets 6 dB and reaches 5.78 dB on LP code 7 (CI, extracted). The row is recorded as out of reach after three sizings of the low-power legs (Low-power trim reach, attempts 1 to 3), because ``lp_power`` (7.96 mW against 8 mW at tt on code 7) leaves no unit to add.
- ``s21_flat_high``, the stretch row, at 17.50 dB at tt against 14.8 dB (CI, extracted).
- ``stack_m1_margin``, 73 mV at ss_hot and 74 mV at ss_cold on code 7 against 120 mV (CI, schematic), with its attempts recorded.
- ``stack_m4_margin``, 73 mV at ss_hot and 66 mV at ss_cold on code 7 against 150 mV (CI, schematic), with its attempts recorded.
- ``wiring_budget``, where the layout costs 2.08 dB of S21 at 10.6 GHz at tt against 1.5 dB (wiring run, extracted), with its attempts recorded.
- ``crossing_ss_bcs_hot``, the trim legs at 96 mV and the buffer mirror leg at 72 mV on code 7 against 100 mV (crossings run, schematic), with its attempts recorded. The part keeps code 2 and LP code 2 there.
- ``crossing_ff_hot_lv``, the coils in the DC path at 20.78 mV on code 7 against 20 mV (crossings run, schematic), with its attempts recorded. The part keeps code 0 and LP code 0 there.
- ``isolated_well_junction``, the junction of the isolated wells, which Magic does not extract. The command testbenches add it, and the plain decks (``power``, ``pdown``, ``startup``, ``core``) run without it. None of the runs above gives a figure for it.
