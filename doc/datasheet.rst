keawideband datasheet
=====================

keawideband is a low-noise amplifier hard macro for a UWB receiver. It covers 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer, on IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and -40 to 85 C. A common-gate input stage sets the wideband match, and a common-source stage stacked on the same current gives the gain. Shunt feedback across the CS stage flattens the band, and the CS device and the follower stand in isolated p-wells with their bulks on their sources. A source follower drives the mixer. The macro biases itself from a beta-multiplier reference with start-up and a 3-bit pin trim, and a power-down pin clamps the bias and the gates. The four coils are off the drawn core and are modelled as lumped coils with a Q of 10.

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
     - RF output into the mixer (a 50 ohm port in every bench)
   * - VDD, VSS
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - PD
     - in
     - power-down, asserted high
   * - TRIM2, TRIM1, TRIM0
     - in
     - stack current trim, (16 + code) / 16 of nominal
   * - CGD, G2IN, MID, CSD
     - coil
     - terminals of the off-core coils Lcg, Lpk and Lcs

PD and the TRIM pins drive analog switches directly. The macro has no clock, register or state machine, so there is no logic bench and no digital flow for it.

Block diagram
-------------

::

                                          +----- Cf -- Rf -----+
                                          |                    |
   RFIN --+-- M1 (CG) --CGD-- Lpk --G2IN--+--C1-- M2 (CS) --CSD-+-- Cc -- M3 (follower) -- Cout -- RFOUT
          |    gate VB1   |                 gate GB/R1  |       |     gate GB/Rb   |
         Lin             Lcg                Rs2 || Cs2  |   Lcs || Rd              M4 (mirror of IB4)
          |               |                     |       |       |                  |
         VSS             MID -------------------+       |      VDD                VSS
                          |                   M2 bulk S2, M3 bulk S3 (isolated p-wells)
                         Cmid

   DC stack: VDD - Lcs - M2 - Rs2 - MID - Lcg - M1 - Lin - VSS
   bias_gen: beta multiplier, start-up, trim legs -> IB1 (stack mirror), IB4 (buffer mirror)
   pd_ctrl:  PD inverter, GB header, clamps on VBP, VBN, VB1, VB4 and GB

M2 reuses the stack current of M1, so the gain stage costs no current of its own. The CS load is Lcs damped by a parallel rppd resistor (Rd), so no resistor carries the stack current. Rs2 (rsil, bypassed by Cs2) drops 15 mV at tt. Rf (2.2 kohm rppd) and Cf (1 pF cap_cmim) feed CSD back to G2IN. The CS gain multiplies their damping, so they lower the CG tank's peak below the band far more than the top of the band, and Cf keeps them from drawing current in power-down. The isolated wells keep body effect out of VGS2, which sets the stack's headroom, and out of the follower's gain. Their junctions to the n-well, which Magic does not extract, are added to the extracted core by every command bench.

Operation
---------

The part wakes when PD falls. The reference starts through its own start-up, and the stack and buffer currents settle within 136 ns at every corner. The gain is set once, at production test, by the trim code on TRIM2..TRIM0.

Trim procedure and insertion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``trim/trim.tcl`` is the production trim. It reads a table of code against the lowest S21 from 3.1 to 10.6 GHz and returns the lowest code that meets 9 dB. When no code meets it, the procedure returns the code with the highest gain and flags it. A missing or garbled table is an error.

::

   tclsh trim/trim.tcl TABLE        # prints: code N s21_min_db X met 0|1

Trim is inserted at 1.08 V and 85 C, where the gain at a fixed code is lowest. A part keeps that code over the whole supply and temperature range. The benches pick a code at each corner and also at the insertion conditions for the same process and mismatch sample, and the ``*_fixed_code`` rows judge the kept code at the corner's own supply and temperature. One code is held in reserve. The picked and the kept code must be at most 6, so that the extracted core and the weakest part still have a higher code.

Runs
----

Every figure below names one of these runs and says whether it comes from the extracted layout, the schematic or the model.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Source
   * - CI
     - ``.ci/run`` on a clean clone of commit 6ff4fd8, CI=true, empty HOME, 2026-12-23 (``signoff run`` on each configuration in ``signoff/``)
     - extracted core (``keawideband``, ``lna_core``), schematic (``budgets``)
   * - schematic
     - ``signoff sim signoff/keawideband.toml rf p1db wake power pdown startup model --corner tt --schematic --samples 0``, 2026-12-23
     - schematic of the five blocks, no wire loads, with the well junctions
   * - records
     - ``make records``, 2026-12-23
     - model, with parameters from the extracted core at each corner, and the extracted core at its gain peak
   * - iip3
     - ``make iip3``, 2026-12-23
     - extracted core
   * - crossings
     - ``make crossings`` (``doc/crossings.rst``), 2026-12-23
     - extracted core, ``stack`` and ``bias_gen`` on the schematic

The circuit and the layout script of this release are those of commit 6ff4fd8, and every run above is on them. The schematic was retuned for the extracted core, so its column reads low at 3.1 GHz and is given for comparison only.

Performance
-----------

Every binding row is judged on the extracted core at every corner, with the gain after trim. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C) and ff_cold (1.32 V, -40 C). The slow corners use the kit's worst-case passives and the fast ones its best-case.

Binding rows (CI, extracted; schematic column from the schematic run):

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
     - 11.62
     - 9.79
     - 9.06
     - 12.68
     - 14.59
     - 9.26
   * - S11, highest in band (``s11``), dB
     - <= -7
     - -11.45
     - -11.54
     - -10.85
     - -11.26
     - -10.12
     - -11.01
   * - Noise figure, highest in band (``nf``), dB
     - <= 5.5
     - 4.19
     - 3.94
     - 5.20
     - 4.41
     - 2.98
     - 4.49
   * - Input P-1dB at 6 GHz (``p1db``), dBm
     - >= -20
     - -14.45
     - -15.68
     - -14.97
     - -14.71
     - -14.64
     - -16.14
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
     - 25.44
     - 28.83
     - 25.64
     - 24.26
     - 21.98
     - 17.88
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
     - 14.92
     - 13.97
     - 12.57
     - 15.18
     - 16.70
     -
   * - Model against transistors, S21 at 6 GHz (``model_agreement``), dB
     - <= 0.7
     - 0.084
     - 0.072
     - 0.064
     - 0.089
     - 0.098
     - 0.177

The ``model_agreement`` figures come from the CI run (model against the extracted core), the last column from the schematic run.

Trim rows (CI, extracted):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Code picked at the corner (``trim_code_picked``)
     - <= 6
     - 0
     - 0
     - 4
     - 0
     - 0
   * - Code kept from insertion (``trim_code_kept``)
     - <= 6
     - 0
     - 4
     - 4
     - 0
     - 0
   * - S21 at the kept code (``s21_fixed_code``), dB
     - >= 9
     - 11.62
     - 10.76
     - 9.06
     - 12.68
     - 14.59
   * - Input P-1dB at the kept code (``p1db_fixed_code``), dBm
     - >= -20
     - -14.45
     - -16.23
     - -14.97
     - -14.71
     - -14.64

Mismatch (CI, extracted, ten fixed-seed samples a corner):

- ``s21_mismatch`` at tt holds, with 11.12 dB at the weakest sample.
- ``s21_fixed_code_mismatch`` holds at tt, ss_hot and ss_cold, with 9.04 dB at the weakest sample (ss_hot).
- ``trim_code_kept_mismatch`` holds. At ss_hot and ss_cold every sample keeps code 4, 5 or 6, and two of the ten samples keep code 6.

The shunt feedback was sized as the most that these rows allow. At 1.9 kohm one sample at ss_hot keeps code 7 (``doc/design_notes.rst``, "Isolated wells and shunt feedback").

Figures at the band edges and the centre (CI, extracted, at the code picked at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 3.1 / 6 / 10.6 GHz (dB)
     - S11 3.1 / 6 / 10.6 GHz (dB)
     - NF 3.1 / 6 / 10.6 GHz (dB)
   * - tt (code 0)
     - 11.62 / 13.61 / 11.77
     - -11.45 / -14.24 / -15.47
     - 4.19 / 3.51 / 3.61
   * - ss_cold (code 0)
     - 9.79 / 12.45 / 9.96
     - -11.54 / -19.20 / -14.84
     - 3.94 / 3.34 / 3.47
   * - ss_hot (code 4)
     - 9.07 / 12.00 / 9.06
     - -10.85 / -17.86 / -13.88
     - 5.20 / 4.47 / 4.71
   * - ff_hot (code 0)
     - 12.68 / 14.10 / 12.86
     - -11.26 / -11.69 / -15.39
     - 4.41 / 3.67 / 3.73
   * - ff_cold (code 0)
     - 14.99 / 15.63 / 14.59
     - -11.01 / -10.17 / -14.44
     - 2.98 / 2.36 / 2.42

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/nf.png

The three plots are drawn by ``make plots`` from the rf bench's files of the CI run (extracted). The gain peaks near 3.7 GHz, where the CG tank resonates with the lowest loss, and the feedback holds that peak to 5.5 dB over the band's lowest figure at tt. The two band edges stand within 0.5 dB of each other at every corner, with 3.1 GHz the lower at tt, ss_cold and ff_hot.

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
     - 11.62 dB, met
     - 9.26 dB, missed
   * - S21 within 13 +/- 1.8 dB, high side (``s21_flat_high``)
     - <= 14.8 dB
     - 17.10 dB at 3.7 GHz, missed
     - 19.05 dB, missed
   * - Noise figure at typical (``nf_typical``)
     - <= 4.3 dB
     - 4.19 dB, met
     - 4.49 dB, missed

The peak near 3.7 GHz comes from the CG tank below the band. The shunt feedback takes it from 23.79 dB on the first drawn core to 17.10 dB, and more feedback would leave a slow mismatch sample without a spare code (``doc/design_notes.rst``).

Stability
~~~~~~~~~

K stays above 21 and mu at or above 1.022 from 0.1 to 20 GHz at every corner (CI, extracted). K is lowest near 9.8 GHz. mu is lowest at 0.1 GHz, the bottom of the sweep, at every corner. There S12 is about -81 to -83 dB, and mu reduces to 1 / abs(S22). abs(S22) is 0.95 to 0.98 there because Cout blocks the follower's output at low frequency, so mu near 1 reflects an almost lossless output port and not a loop near oscillation. We computed the frequency of the minimum and abs(S22) from the rf bench's S-parameter files of the CI run.

K and mu cannot see a negative conductance at a node inside the macro, and the follower that Lsp drives has one at its input. Two further checks therefore look past the ports:

- The ``ringdown`` bench drives a 10 mV step with a 5 ps rise through the 50 ohm source at code 7 and records RFOUT into 50 ohm. It finds the response's first peak and compares the largest deviation from the settled value 8 to 10 ns after that peak with the largest in the 2 ns from it. A decaying ring gives a small ratio, and one that holds or grows gives 1 or more. The row ``ring_down`` judges it at every corner.
- The ``admittance`` record injects 1 A into G2 and into BUFIN with every port terminated, and gives where each node's real part is negative and what the susceptance is there (below, outside CI).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

The wake-up figure is the last time that the stack current or the buffer and bias current leaves 2 % of its final value after PD falls. Both are taken from branches outside the core (the coils and the supply), because the extracted core has renumbered devices. The wake bench runs at code 0, which has the least stack current and recharges slowest. It measures a wake-up from rest and a restart after a 200 ns PD pulse, and reports the longer one. The currents after a run end within 0.001 % of their values before the pulse (``wake_recovery``).

.. image:: plots/wake.png

The plot is drawn from the wake bench's files of the CI run (extracted). Both currents show a short spike at the PD edge before they settle.

Compression
~~~~~~~~~~~

The ``p1db`` bench finds the input level at which the 6 GHz gain from a transient falls 1 dB below its small-signal value from .sp, at the picked and at the kept code. The worst figure is -16.23 dBm at ss_cold on the kept code 4 (CI, extracted).

.. image:: plots/p1db.png
.. image:: plots/ip1db.png

Both plots are from the records run (model). The model compresses at one output level at every frequency, as the output stages do, so its input P-1dB falls by as much as the gain rises. Its lowest figure in the band is -18.95 dBm at ss_cold, at the 3.7 GHz gain peak. The specification's row is at 6 GHz, where every corner holds. The transistors compress earlier at the peak, because there the CS device's gate swings more for each volt of input than at 6 GHz: the extracted core gives -24.55 dBm at tt, -23.56 dBm at ss_hot and -26.21 dBm at ss_cold (records run, extracted), 5.5 to 7.3 dB under the model. On the first drawn core, without the feedback, the same run gave -31.87 dBm at tt.

The two-tone IIP3 at 6 GHz is -4.4 dBm at tt, -5.3 dBm at ss_hot and -5.8 dBm at ss_cold, with IM3 slopes of 3.00 to 3.02 (iip3 run, extracted). The records below give the levels and the numerical floor.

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

The ``model`` bench writes the parameter file from the extracted core at each corner. The trim search picks the code. An .sp and a .noise sweep give gain and noise figure tables for all eight codes, on 0.5 GHz steps from 3.0 to 11.0 GHz and 0.1 GHz steps below 4.5 GHz, with 6.0 GHz left out. Two 6 GHz transients at -30 and -20 dBm give a1 and a3, and the wake bench's transient gives the delay. The bench then runs the model's own testbench in Icarus Verilog, which checks the model against its table and prints the model's figures.

Model figures and agreement (records run, model and extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - Code
     -
     - 0
     - 0
     - 4
     - 0
     - 0
   * - S21 at 6 GHz, transistor transient at -30 dBm, dB
     -
     - 13.58
     - 12.42
     - 11.97
     - 14.08
     - 15.61
   * - S21 at 6 GHz, model (``model_s21_6g``), dB
     - >= 9
     - 13.67
     - 12.49
     - 12.04
     - 14.17
     - 15.71
   * - Agreement (``model_agreement``), dB
     - <= 0.7
     - 0.084
     - 0.072
     - 0.064
     - 0.089
     - 0.098
   * - Noise figure at 6 GHz, model (``model_nf_6g``), dB
     - <= 5.5
     - 3.51
     - 3.33
     - 4.46
     - 3.66
     - 2.36
   * - Input P-1dB at 6 GHz, model (``model_ip1db``), dBm
     - >= -20
     - -14.21
     - -15.85
     - -15.01
     - -14.21
     - -13.88
   * - Wake-up, model (``model_wake``), ns
     - <= 300
     - 97.6
     - 135.2
     - 130.7
     - 71.5
     - 71.8
   * - Gain at model P-1dB + 10 dB, model, dB
     -
     - 5.03
     - 3.87
     - 3.41
     - 5.54
     - 7.08
   * - Gain at model P-1dB + 10 dB, transistors, dB
     -
     - 6.66
     - 6.22
     - 5.44
     - 7.58
     - 8.21

The model's input P-1dB is within 0.2 dB of the transistors' at the slow corners, and 0.2 to 0.8 dB higher at tt and the fast corners (the ``p1db`` figures of the CI run). Well above it the model holds its output flat while the transistors' output still rises slowly, so 10 dB over P-1dB the model's gain is 1.1 to 2.4 dB low. The model is meant for levels up to a few dB above P-1dB.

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
     - the model bench, which writes ``lna_model.par`` in its run folder
   * - ``tests/model.test``
     - known answers, and a missing and eleven garbled parameter files, each of which must fail

Crossings
---------

Each bench ran once at four more corners that the specification's ranges allow (crossings run, extracted, ``doc/crossings.rst``). Every binding row holds at every crossing. The part picks and keeps at most code 4, and S21 is at least 9.09 dB, S11 at most -10.99 dB, the noise figure at most 5.04 dB, P-1dB at least -15.40 dBm and wake-up at most 120.4 ns. At ss_bcs_hot (slow MOS, best-case passives, 1.08 V, 85 C) the trim legs and the buffer mirror leg miss their headroom budgets on code 7, a code which the part does not pick there.

Layout and area
---------------

.. image:: lna_core_layout.png

The core is drawn by ``layout/lna_core.tcl`` in Magic from the kit's device generators and is DRC and LVS clean (CI). It measures 340 by 232.2 um, 78,948 um2 (``lna_core.area_um2``, CI). It holds the amplifying transistors (M2 and M3 each in an isolated p-well), the buffer, the bias mirror, the power-down switches, the feedback network, their bypass and coupling capacitors and 24 pF of supply decoupling. The four coils stay outside it. At 5 nH or less each, about 150 um across, we estimate them at 0.09 mm2 together, so the macro with its coils takes about 0.17 mm2.

The RF row runs along the edge that faces the coils, in signal order. The bias cell sits in the far corner and reaches the RF devices only through the bypassed nets VB1, VB4 and GB. The layout plot is made by ``make layout-plot``.

Open items
----------

``signoff/pending`` lists what is not met, with its best figure:

- the M1 and M4 headroom budgets at code 7 at the slow corners (schematic, attempts recorded),
- the wiring budget, where the layout costs 2.59 dB of S21 at 10.6 GHz at tt against the same extraction without its wiring capacitors (``make wiring``),
- the mirror-leg budgets at the ss_bcs_hot crossing (attempts recorded),
- the stretch row ``s21_flat_high``,
- the junction of the isolated wells, which Magic does not extract and the command benches add,
- the model's compression at the gain peak, 7 dB optimistic against the extracted core,
- a second, low-power gain range, which is later work.
