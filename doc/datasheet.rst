keawideband datasheet
=====================

keawideband is a low-noise amplifier hard macro for a UWB receiver. It covers 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer, on IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and -40 to 85 C. A common-gate input stage sets the wideband match, and a common-source stage stacked on the same current gives the gain. Shunt feedback across the CS stage flattens the band, and a series coil (Lsp) parts the CS drain from the follower's input. The CS device and the follower stand in isolated p-wells with their bulks on their sources. A source follower drives the mixer. The macro biases itself from a beta-multiplier reference with start-up and a 3-bit pin trim, and a power-down pin clamps the bias and the gates. The five coils (Lin, Lcg, Lpk, Lcs and Lsp) are off the drawn core and are modelled as lumped coils with a Q of 10.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - RF input, 50 ohm, DC return through Lin
   * - RFOUT
     - out
     - RF output into the mixer (a 50 ohm port in every testbench)
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - PD
     - in
     - power-down, asserted high
   * - TRIM2, TRIM1, TRIM0
     - in
     - stack current trim, (16 + code) / 16 of nominal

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

PD and the TRIM pins drive analog switches directly. The macro has no clock, register or state machine, so there is no logic testbench and no digital flow for it.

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
   bias_gen: beta multiplier, start-up, trim legs -> IB1 (stack mirror), IB4 (buffer mirror)
   pd_ctrl:  PD inverter, GB header, clamps on VBP, VBN, VB1, VB4 and GB

M2 reuses the stack current of M1, so the gain stage costs no current of its own. The CS load is Lcs damped by a parallel rppd resistor (Rd), so no resistor carries the stack current. Rs2 (rsil, bypassed by Cs2) drops 15 mV at tt. Rf (about 2.2 kohm, rppd) and Cf (1 pF cap_cmim) feed CSD back to G2IN. The CS gain multiplies their damping, so they lower the CG tank's peak below the band far more than the top of the band, and Cf keeps them from drawing current in power-down.

Lsp (0.45 nH) runs from CSD to BUFIN, where Cc's bottom plate lands, so M2's drain capacitance and the follower's input no longer form one node at the top of the band. Lcs, Rd and Rf stay on CSD. Rf taken after Lsp would feed back through Lsp's phase, and Lcs or Rd on BUFIN would put the stack current through Lsp. Cc blocks BUFIN, so Lsp carries no DC.

The isolated wells keep body effect out of VGS2, which sets the stack's headroom, and out of the follower's gain. Their junctions to the n-well, which Magic does not extract, are added to the extracted core by every command testbench.

Operation
---------

The part wakes when PD falls. The reference starts through its own start-up, and the stack and buffer currents settle within 136 ns at every corner. The gain is set once, at production test, by the trim code on TRIM2..TRIM0.

Trim procedure and insertion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trim/trim.tcl`` is the production trim. It reads a table of code against the lowest S21 from 3.1 to 10.6 GHz and returns the lowest code that meets 9 dB. When no code meets it, the procedure returns the code with the highest gain and flags it. A missing or garbled table is an error.

::

   tclsh trim/trim.tcl TABLE        # prints: code N s21_min_db X met 0|1

Trim is inserted at 1.08 V and 85 C, where the gain at a fixed code is lowest. A part keeps that code over the whole supply and temperature range. The testbenches pick a code at each corner and also at the insertion conditions for the same process and mismatch sample, and the ``*_fixed_code`` rows judge the kept code at the corner's own supply and temperature. One code is held in reserve. The picked and the kept code must be at most 6, so that the extracted core and the weakest part still have a higher code.

Because the trim keeps the lowest code that meets 9 dB, S21 at ss_hot on the kept code always lands just over 9 dB, and any gain added to the circuit turns into a lower code and less stack current. A low code raises the noise figure at 3.1 GHz, so the noise row of the slow mismatch samples sets how much gain the circuit may add.

Runs
----

Every figure below names one of these runs and says whether it comes from the extracted layout, the schematic or the model.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Source
   * - CI
     - ``.ci/run`` on a clean clone of commit f98eee2, CI=true, empty HOME, 2026-12-23 (``signoff run`` on each configuration in ``signoff/``). It took 557 s, its 250 Tcl tests passed, and ``budgets``, ``keawideband`` and ``lna_core`` each gave SIGNOFF PASS with the lock check passed.
     - extracted core (``keawideband``, ``lna_core``), schematic (``budgets``)
   * - schematic
     - ``signoff sim signoff/keawideband.toml rf p1db wake power pdown startup model ringdown --corner tt --schematic --samples 0 -j 2``, 2026-12-23
     - schematic of the five blocks, no wire loads, with the well junctions
   * - records
     - ``make records``, 2026-12-23
     - model, with parameters from the extracted core at each corner, and the extracted core at its gain peak
   * - iip3
     - ``make iip3``, 2026-12-23
     - extracted core
   * - admittance
     - ``make admittance``, 2026-12-23
     - extracted core
   * - wiring
     - ``make wiring``, 2026-12-23
     - extracted core, with and without its C lines
   * - crossings
     - ``make crossings`` (the Crossings document), 2026-12-23
     - extracted core, ``stack`` and ``bias_gen`` on the schematic

The circuit, the layout script and the testbenches of this release are those of commit f98eee2, with Lsp at 0.45 nH. None of them has changed since commit dc243a7 set Lsp to that value, and every record above was made after it. The schematic was retuned for the extracted core, so its column reads low at 3.1 GHz and high at 10.6 GHz, and it is given for comparison only.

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
     - 0.233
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

The ``model_agreement`` figures of the CI run compare the model with the extracted core, and the last column compares it with the schematic. ``power``, ``pdown`` and ``startup`` are plain decks, which run on the extracted core without the well junctions.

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
     - 11.54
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
     - 13.61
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
     - 0.0004
     - 0.0003
   * - Ring-down at code 7 (``ring_down``)
     - <= 0.1
     - 1.0e-4
     - 3.2e-4
     - 3.1e-4
     - 1.7e-5
     - 2.6e-5
     - 7.3e-5

On the schematic the part picks code 0 at tt but keeps code 7, the only code that meets 9 dB at the insertion conditions (9.07 dB at 1.08 V and 85 C on the tt process, schematic run). The extracted core keeps code 0 there.

Stack and bias budgets (CI, ``signoff/budgets.toml``, schematic, at code 7 where the row concerns the stack):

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
     - 0.142
     -
   * - Start-up current once the reference runs (``bias_startup_idle``), uA
     - <= 1
     - 0.107
     - 0.030
     - 0.040
     - 0.201
     - 0.252

The coil drop is all across Lcs, because Lsp carries no DC. The row is judged at the slow corners, where the stack has 1.08 V. The figures at tt and the fast corners come from the same ``stack`` runs and are not judged, because the budget is the stack's at 1.08 V and M1 and M4 keep at least 164 mV at those corners. The M1 and M4 margins are stretch rows of the plan's budgets and miss at the slow corners (Open items).

Mismatch (CI, extracted, ten fixed-seed samples a corner):

- ``s21_mismatch`` holds at tt, where each sample is trimmed on its own. The lowest sample gives 11.44 dB.
- ``s21_fixed_code_mismatch`` holds at tt, ss_hot and ss_cold. The lowest sample gives 9.02 dB (ss_hot, sample 10).
- ``nf_fixed_code_mismatch`` holds at ss_hot and ss_cold. The highest sample gives 5.29 dB (ss_hot, sample 10).
- ``trim_code_kept_mismatch`` holds at ss_hot and ss_cold. Every sample keeps code 2, 3 or 4.

A sample keeps the same code at ss_hot and ss_cold, because both corners take it from the same insertion.

.. list-table::
   :header-rows: 1

   * - Sample
     - Kept code
     - ss_hot S21 (dB)
     - ss_hot NF (dB)
     - ss_cold S21 (dB)
     - ss_cold NF (dB)
     - tt S21 (dB)
   * - 1
     - 3
     - 9.18
     - 5.25
     - 11.25
     - 3.66
     - 12.01
   * - 2
     - 3
     - 9.16
     - 5.26
     - 11.19
     - 3.67
     - 11.98
   * - 3
     - 3
     - 9.18
     - 5.25
     - 11.24
     - 3.66
     - 11.97
   * - 4
     - 3
     - 9.24
     - 5.21
     - 11.19
     - 3.63
     - 12.09
   * - 5
     - 4
     - 9.06
     - 5.27
     - 10.97
     - 3.70
     - 11.57
   * - 6
     - 4
     - 9.09
     - 5.27
     - 10.99
     - 3.71
     - 11.55
   * - 7
     - 3
     - 9.25
     - 5.22
     - 11.28
     - 3.64
     - 12.10
   * - 8
     - 2
     - 9.07
     - 5.28
     - 11.18
     - 3.66
     - 12.23
   * - 9
     - 4
     - 9.25
     - 5.23
     - 11.23
     - 3.66
     - 11.74
   * - 10
     - 4
     - 9.02
     - 5.29
     - 10.99
     - 3.72
     - 11.44

The S21 and NF columns are at the kept code and the corner's own supply and temperature (``s21_fixed_code_mismatch``, ``nf_fixed_code_mismatch``). Every sample at tt keeps code 0. Lsp was sized by these rows: a larger coil gives more gain, the samples keep lower codes, and the noise figure at ss_hot rises toward 5.5 dB (Design notes, "Series peaking at the CS drain").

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

On the schematic at tt (code 0) the same figures are 9.50 / 15.86 / 15.49 dB of S21, -11.01 / -14.31 / -15.13 dB of S11 and 4.48 / 3.15 / 3.44 dB of noise figure (schematic run).

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/nf.png

The three plots are drawn by ``make plots`` from the rf testbench's files of the CI run (extracted), on a 0.1 GHz grid. The gain peaks at 3.7 GHz (3.8 GHz at ss_hot), where the CG tank resonates with the lowest loss. At tt the peak is 17.50 dB, 5.56 dB over the band's lowest figure. The lowest in-band S21 is at 3.1 GHz at every corner, 0.08 to 0.61 dB under the figure at 10.6 GHz. S11 is highest at 3.1 GHz at every corner but ff_cold, where it is highest near 5.4 GHz, and its deepest notch lies between 3.6 and 4.0 GHz. The noise figure is highest at 3.1 GHz at every corner, and ss_hot stands 0.86 to 1.04 dB over ff_hot, the next highest, at the three frequencies of the table.

Stretch rows
~~~~~~~~~~~~

Stretch rows are printed and gate nothing.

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

K stays at or above 20.25 and mu at or above 1.022 from 0.1 to 20 GHz at every corner, both lowest at ff_cold (CI, extracted). K is lowest between 10.1 and 10.3 GHz. mu is lowest at 0.1 GHz, the bottom of the sweep, at every corner. There S12 is -80.7 to -83.1 dB, and mu reduces to 1 / abs(S22). abs(S22) is 0.95 to 0.98 there because Cout blocks the follower's output at low frequency, so mu near 1 reflects an almost lossless output port and not a loop near oscillation. We computed the frequencies of both minima and abs(S22) from the rf testbench's S-parameter files of the CI run. On the schematic at tt, K is 18.00 and mu 1.035, again with mu lowest at 0.1 GHz.

K and mu cannot see a negative conductance at a node inside the macro. Two further checks therefore look past the ports:

- The ``ringdown`` testbench steps the source EMF by 10 mV with a 5 ps rise through the 50 ohm source at code 7, and records RFOUT into 50 ohm for 11 ns with a maximum time step of 2 ps. It finds the response's first peak and compares the largest deviation from the settled value 8 to 10 ns after that peak with the largest in the 2 ns from it. A decaying ring gives a small ratio, and one that holds or grows gives 1 or more. The row ``ring_down`` judges it at every corner. The first peak comes about 0.08 ns after the step at every corner, and the ratio is at most 3.2e-4 (ss_cold) against 0.1 (CI, extracted). The schematic gives 7.3e-5 at tt.
- The ``admittance`` record injects 1 A into G2 and into BUFIN in turn with every port terminated, at tt, ff_hot and ff_cold, at code 7 and at the picked code (admittance run, extracted, in the records below). The real part at BUFIN stays positive from 0.1 to 40 GHz in every case, lowest at 3.62 mS (ff_cold, code 7, at 40 GHz). At G2 it is negative over part of 0.16 to 0.94 GHz in every case, lowest at -2.26 mS (ff_cold, code 7, at 0.69 GHz), and again between 25.2 and 29.5 GHz at code 7 and at ff_cold on code 0. In each of these ranges the susceptance stays capacitive (0.84 to 38.4 mS) and does not pass through zero, so the node has no zero of admittance there. The slow corners were not run.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

With PD asserted the macro draws 0.233 uA at ff_hot (CI, extracted ``pdown`` deck, without the well junctions). The bias and power-down blocks alone draw 0.142 uA at ff_hot (CI, ``budgets``, schematic).

The wake-up figure is the last time that the stack current or the buffer and bias current leaves 2 % of its final value after PD falls. Both are taken from branches outside the core (the coils and the supply), because the extracted core has renumbered devices. The wake testbench runs at code 0, which has the least stack current and recharges slowest. It measures a wake-up from rest and a restart after a 200 ns PD pulse, and reports the longer one. The stack current sets the figure at every corner. The currents after a run end within 0.001 % of their values before the pulse (``wake_recovery``).

.. image:: plots/wake.png

The plot is drawn from the wake testbench's files of the CI run (extracted), at tt and ss_cold. It shows the wake-up from rest. The buffer and bias current spikes to 0.47 (tt) and 0.44 (ss_cold) of its final value within 1 ns of the PD edge and settles first. The stack current reaches 5 % of its final value only after 24.5 ns at tt and 46.8 ns at ss_cold, and enters the 2 % band (dotted lines) last, at 96.1 and 133.7 ns. The restart after the PD pulse, which the plot does not show, takes 97.6 and 135.2 ns.

Compression
~~~~~~~~~~~

The ``p1db`` testbench finds the input level at which the 6 GHz gain from a transient falls 1 dB below its small-signal value from .sp, at the picked and at the kept code. The worst figure is -16.61 dBm at ss_cold on the kept code 3 (CI, extracted). The schematic gives -16.13 dBm at tt on code 0 and -16.82 dBm on its kept code 7.

.. image:: plots/p1db.png
.. image:: plots/ip1db.png

Both plots are from the records run (model). The first shows the model's output power and gain at 6 GHz at tt and ss_cold, with the input P-1dB marked at -14.5 and -16.2 dBm. The model compresses at one output level at every frequency, as the output stages do, so its input P-1dB falls by as much as the gain rises. The second plot shows it across the band at all five corners. Its lowest figure in the band is -18.89 dBm at ss_cold, at the 3.7 GHz gain peak, and every curve stands above the dashed -20 dBm line. The specification's row is at 6 GHz, where every corner holds.

The transistors compress earlier at the peak, because there the CS device's gate swings more for each volt of input than at 6 GHz. The extracted core gives -24.29 dBm at tt, -23.30 dBm at ss_hot and -25.89 dBm at ss_cold at its peak (records run, extracted), 5.4 to 7.0 dB under the model at the same frequency.

The two-tone IIP3 at 6 GHz is -4.8 dBm at tt, -5.8 dBm at ss_hot and -6.4 dBm at ss_cold, with IM3 slopes of 3.01 to 3.03 and OIP3 of 6.9 to 9.6 dBm (iip3 run, extracted). The records below give the levels and the numerical floor.

Records
-------

These records run outside CI. Each make target writes its section below, with the command and the date of its run.

.. include:: records_model.rst

.. include:: records_iip3.rst

.. include:: records_admittance.rst

Real-number model
-----------------

``model/lna_model.sv`` is a real-number SystemVerilog model that carries a tone as an amplitude at a frequency. It applies, in this order:

- zero output until the wake-up delay after PD falls,
- the small-signal gain of the code on the TRIM pins, interpolated linearly in dB from a table,
- the cubic ``a1 u - a3 u^3``, with ``u = g x / a1`` the 6 GHz-equivalent input, held at its peak beyond ``u = sqrt(a1 / (3 a3))``,
- an input-referred noise density ``sqrt(4 k T0 50 (F - 1))`` from the noise figure table.

The ``model`` testbench writes the parameter file from the extracted core at each corner. The trim search picks the code. An .sp and a .noise sweep give gain and noise figure tables for all eight codes, on 0.5 GHz steps from 3.0 to 11.0 GHz and 0.1 GHz steps below 4.5 GHz, with 6.0 GHz left out. Two 6 GHz transients at -30 and -20 dBm give a1 and a3, and the wake testbench's transient gives the delay. The testbench then runs the model's own testbench in Icarus Verilog, which checks the model against its table and prints the model's figures. In the CI run it passed 2189 checks at each corner.

Model figures and agreement (CI, model testbench, model and extracted core, with the schematic run in the last column):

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
     - -15.31
     - -14.50
     - -14.12
     - -16.17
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

The records run repeated the model bench at the five corners and gave every figure of this table at tt to ff_cold with the same digits (Compression records on the model, below). The model's input P-1dB is within 0.06 dB of the transistors' at the slow corners, and 0.36 to 0.86 dB higher at tt and the fast corners (the ``p1db`` figures of the CI run). Well above it the model holds its output flat while the transistors' output still rises slowly, so 10 dB over P-1dB the model's gain is 0.7 to 2.0 dB low. The model is meant for levels up to a few dB above P-1dB.

Model files:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``model/lna_model.sv``
     - the model, module ``lna_model``
   * - ``model/lna_model_tb.sv``
     - its self-checking testbench, ``+parameters=FILE``, ``+known`` for the known table, ``+records`` for the records
   * - ``benches/model.tcl``
     - the model testbench, which writes ``lna_model.par`` in its run folder
   * - ``tests/model.test``
     - known answers, and a missing and eleven garbled parameter files, each of which must fail

Crossings
---------

Each testbench ran once at four more corners that the specification's ranges allow (crossings run, extracted, with ``stack`` and ``bias_gen`` on the schematic, recorded in the Crossings document). Every binding row holds at every crossing, with the trim-reach rows and ``ring_down``. The part picks at most code 2 and keeps at most code 3 (ss_cold_hv), and S21 is at least 9.05 dB, S11 at most -11.19 dB, the noise figure at most 5.15 dB, P-1dB at least -15.86 dBm, wake-up at most 120.4 ns, the power-down current at most 0.21 uA and the ring ratio at most 2.7e-4.

Budgets that gate CI at the sign-off corners miss at two crossings, in each case on code 7, which the part does not pick there:

- At ss_bcs_hot (slow MOS, best-case passives, 1.08 V, 85 C) the trim legs have 96 mV and the buffer mirror leg 72 mV against 100 mV, and M1 and M4 keep 3 and 4 mV. The part picks and keeps code 2 there, with 9.05 dB of S21.
- At ff_hot_lv (fast MOS, best-case passives, 1.08 V, 85 C) the coils in the DC path drop 20.78 mV against 20 mV, all across Lcs. The part picks and keeps code 0 there, with 10.96 dB of S21.

The stretch budgets of M1 and M4 also miss at ff_hot_lv (58 and 65 mV) and M4's at ff_wcs_cold (124 mV), and the stretch rows of the band's flatness and ``nf_typical`` miss at some crossings.

Layout and area
---------------

.. image:: lna_core_layout.png

The core is drawn by ``layout/lna_core.tcl`` in Magic from the kit's device generators and is DRC and LVS clean, with 67 devices and 13 ports matched (CI, ``lna_core``). It measures 340 by 232.2 um, 78,948 um2 (``lna_core.area_um2``, CI). It holds the amplifying transistors (M2 and M3 each in an isolated p-well), the buffer, the bias mirror, the power-down switches, the feedback network, their bypass and coupling capacitors and 24 pF of supply decoupling. The five coils stay outside it. At 5 nH or less each, about 150 um across, we estimate them at 0.11 mm2 together, so the macro with its coils takes about 0.19 mm2.

The RF row runs along the edge that faces the coils, in signal order. BUFIN rises into Cc's bottom plate under its lower left corner, with the VDD pin between it and CSD, and no CSD wire runs under or over Cc's plates, because any coupling from CSD to BUFIN bypasses Lsp. The bias cell sits in the far corner and reaches the RF devices only through the bypassed nets VB1, VB4 and GB. The layout plot is made by ``make layout-plot``.

Extracted capacitance of the RF nets, the sum of their C lines (wiring run, extracted):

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

- ``s21_flat_high``, the stretch row, at 17.50 dB at tt against 14.8 dB (CI, extracted).
- ``stack_m1_margin``, 73 mV at ss_hot and 74 mV at ss_cold on code 7 against 120 mV (CI, schematic), with its attempts recorded.
- ``stack_m4_margin``, 73 mV at ss_hot and 66 mV at ss_cold on code 7 against 150 mV (CI, schematic), with its attempts recorded.
- ``wiring_budget``, where the layout costs 2.08 dB of S21 at 10.6 GHz at tt against 1.5 dB (wiring run, extracted), with its attempts recorded.
- ``crossing_ss_bcs_hot``, the trim legs at 96 mV and the buffer mirror leg at 72 mV on code 7 against 100 mV (crossings run, schematic), with its attempts recorded. The part keeps code 2 there.
- ``crossing_ff_hot_lv``, the coils in the DC path at 20.78 mV on code 7 against 20 mV (crossings run, schematic), with its attempts recorded. The part keeps code 0 there.
- ``isolated_well_junction``, the junction of the isolated wells, which Magic does not extract. The command testbenches add it, and the plain decks (``power``, ``pdown``, ``startup``, ``core``) run without it. None of the runs above gives a figure for it.
- ``model_peak_compression``, the model's input P-1dB at the gain peak, -17.54 dBm against -24.29 dBm on the extracted core at tt and -18.89 against -25.89 dBm at ss_cold (records run).
- ``low_power_range``, a second, low-power gain range, which is later work and was not run.
