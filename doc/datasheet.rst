keawideband datasheet
=====================

keawideband is a low-noise amplifier hard macro for a UWB receiver. It covers 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer, on IHP SG13G2 with sg13_lv MOS, from 1.08 to 1.32 V and -40 to 85 C. A common-gate input stage sets the wideband match, and a common-source stage stacked on the same current gives the gain. A source follower drives the mixer. The macro biases itself from a beta-multiplier reference with start-up and a 3-bit pin trim, and a power-down pin clamps the bias and the gates. The four coils are off the drawn core and are modelled as lumped coils with a Q of 10.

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

   RFIN --+-- M1 (CG) --CGD-- Lpk --C1-- M2 (CS) --CSD-- Cc -- M3 (follower) -- Cout -- RFOUT
          |    gate VB1   |               |   gate GB/R1  |      gate GB/Rb  |
         Lin             Lcg              Rs2 || Cs2     Lcs || Rd           M4 (mirror of IB4)
          |               |               |               |                  |
         VSS             MID -------------+              VDD                VSS
                          |
                         Cmid

   DC stack: VDD - Lcs - M2 - Rs2 - MID - Lcg - M1 - Lin - VSS
   bias_gen: beta multiplier, start-up, trim legs -> IB1 (stack mirror), IB4 (buffer mirror)
   pd_ctrl:  PD inverter, GB header, clamps on VBP, VBN, VB1, VB4 and GB

M2 reuses the stack current of M1, so the gain stage costs no current of its own. The CS load is Lcs damped by a parallel rppd resistor (Rd), so no resistor carries the stack current. Rs2 (rsil, bypassed by Cs2) drops 15 mV at tt.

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
     - ``.ci/run`` on a clean clone of commit 50f3a1e, CI=true, empty HOME, 2026-12-23 (``signoff run`` on each configuration in ``signoff/``)
     - extracted core (``keawideband``, ``lna_core``), schematic (``budgets``)
   * - schematic
     - ``signoff sim signoff/keawideband.toml rf p1db wake power pdown startup model --corner tt --schematic --samples 0``, 2026-12-23
     - schematic of the five blocks, no wire loads
   * - records
     - ``make records``, 2026-12-23
     - model, with parameters from the extracted core at each corner
   * - iip3
     - ``make iip3``, 2026-12-23
     - extracted core
   * - crossings
     - ``make crossings`` (``doc/crossings.rst``)
     - extracted core, ``stack`` and ``bias_gen`` on the schematic

The circuit and the layout script of this release are those of commit 50f3a1e. Since then the ``p1db`` and ``wake`` benches moved their transient and settling procedures into ``benches/lib`` for the model bench to share, and at tt they give the same figures as before (``signoff sim``, 2026-12-23). The model rows are not in that CI run, so their figures come from the records run, which runs the same ``model`` bench at the five sign-off corners. A later ``.ci/run`` on a clean clone of commit af149cc, which holds the model, gave the same figure for every row of both runs.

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
     - 11.32
     - 9.52
     - 9.00
     - 12.53
     - 14.05
     - 9.37
   * - S11, highest in band (``s11``), dB
     - <= -7
     - -10.01
     - -9.61
     - -7.88
     - -9.57
     - -9.26
     - -10.10
   * - Noise figure, highest in band (``nf``), dB
     - <= 5.5
     - 3.85
     - 3.63
     - 4.73
     - 4.02
     - 2.67
     - 4.10
   * - Input P-1dB at 6 GHz (``p1db``), dBm
     - >= -20
     - -15.43
     - -16.82
     - -16.40
     - -15.60
     - -15.71
     - -17.19
   * - Supply power at code 7 (``power``), mW
     - <= 20 at tt
     - 14.55
     -
     -
     -
     -
     - 14.55
   * - Power-down current (``pd_current``), uA
     - <= 2 at ff_hot
     -
     -
     -
     - 0.229
     -
     - 0.007 (tt)
   * - Wake-up (``wake``), ns
     - <= 300
     - 97.7
     - 135.3
     - 130.8
     - 71.6
     - 71.8
     - 95.8
   * - Rollett K, 0.1 to 20 GHz (``stability_k``)
     - > 1
     - 11.00
     - 14.55
     - 11.24
     - 9.19
     - 6.01
     - 6.95
   * - mu, 0.1 to 20 GHz (``stability_mu``)
     - > 1
     - 1.032
     - 1.045
     - 1.050
     - 1.023
     - 1.020
     - 1.032
   * - Stack current after a 10 us supply ramp (``startup``), mA
     - >= 1
     - 2.79
     - 1.93
     - 2.06
     - 3.88
     - 3.80
     - 2.79
   * - Core S21 at 6 GHz, code 7 (``core_gain``, ``signoff/lna_core.toml``), dB
     - >= 9
     - 16.01
     - 15.19
     - 13.82
     - 16.30
     - 17.69
     -
   * - Model against transistors, S21 at 6 GHz (``model_agreement``), dB
     - <= 0.7
     - 0.107
     - 0.065
     - 0.078
     - 0.135
     - 0.140
     - 0.245

The ``model_agreement`` figures come from the records run (model against the extracted core), the last column from the schematic run.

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
     - 6
     - 0
     - 0
   * - Code kept from insertion (``trim_code_kept``)
     - <= 6
     - 0
     - 6
     - 6
     - 0
     - 0
   * - S21 at the kept code (``s21_fixed_code``), dB
     - >= 9
     - 11.32
     - 10.55
     - 9.00
     - 12.53
     - 14.05
   * - Input P-1dB at the kept code (``p1db_fixed_code``), dBm
     - >= -20
     - -15.43
     - -17.74
     - -16.40
     - -15.60
     - -15.71

Mismatch (CI, extracted, ten fixed-seed samples a corner):

- ``s21_mismatch`` at tt holds, with 11.01 dB at the weakest sample.
- ``s21_fixed_code_mismatch`` misses. At ss_hot two samples give 8.91 and 8.95 dB at their kept code 7, and the others hold up to 9.08 dB.
- ``trim_code_kept_mismatch`` misses. Five samples of ten keep code 7 at ss_hot and five at ss_cold.

Both mismatch rows stand in ``signoff/pending``. The steps tried, and their figures, are in ``doc/design_notes.rst`` ("Gain on the extracted core"). About 0.2 dB more gain at 10.6 GHz on code 6 would close them.

Figures at the band edges and the centre (CI, extracted, at the code picked at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 3.1 / 6 / 10.6 GHz (dB)
     - S11 3.1 / 6 / 10.6 GHz (dB)
     - NF 3.1 / 6 / 10.6 GHz (dB)
   * - tt (code 0)
     - 11.64 / 14.77 / 11.32
     - -10.01 / -14.02 / -16.03
     - 3.85 / 3.19 / 3.52
   * - ss_cold (code 0)
     - 9.86 / 13.77 / 9.52
     - -10.48 / -18.94 / -15.12
     - 3.63 / 3.03 / 3.39
   * - ss_hot (code 6)
     - 9.55 / 13.66 / 9.00
     - -9.25 / -16.06 / -13.74
     - 4.73 / 3.96 / 4.51
   * - ff_hot (code 0)
     - 12.85 / 15.26 / 12.53
     - -9.57 / -11.44 / -16.14
     - 4.02 / 3.32 / 3.61
   * - ff_cold (code 0)
     - 15.08 / 16.68 / 14.05
     - -9.26 / -9.98 / -15.15
     - 2.67 / 2.12 / 2.35

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/nf.png

The three plots are drawn by ``make plots`` from the rf bench's files of the CI run (extracted). The gain peaks near 3.8 GHz, where the CG tank resonates with the lowest loss. S21 at 10.6 GHz sets the lowest in-band gain at every corner.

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
     - 11.32 dB, met
     - 9.37 dB, missed
   * - S21 within 13 +/- 1.8 dB, high side (``s21_flat_high``)
     - <= 14.8 dB
     - 23.79 dB at 3.8 GHz, missed
     - 25.68 dB, missed
   * - Noise figure at typical (``nf_typical``)
     - <= 4.3 dB
     - 3.85 dB, met
     - 4.10 dB, met

The peak at 3.8 GHz comes from the lightly damped CG tank below the band. A damping resistor on CGD would flatten it at the cost of noise figure at the slow corners, and a search over 300 coil sets found no better set (``doc/design_notes.rst``).

Stability
~~~~~~~~~

K stays above 6 and mu at or above 1.020 from 0.1 to 20 GHz at every corner (CI, extracted). K is lowest at the 3.8 GHz gain peak. mu is lowest at 0.1 GHz, the bottom of the sweep, at every corner. There S12 is about -82 dB, and mu reduces to 1 / abs(S22). abs(S22) is 0.95 to 0.98 there because Cout blocks the follower's output at low frequency, so mu near 1 reflects an almost lossless output port and not a loop near oscillation. We computed the frequency of the minimum and abs(S22) from the rf bench's S-parameter files of the CI run.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

The wake-up figure is the last time that the stack current or the buffer and bias current leaves 2 % of its final value after PD falls. Both are taken from branches outside the core (the coils and the supply), because the extracted core has renumbered devices. The wake bench runs at code 0, which has the least stack current and recharges slowest. It measures a wake-up from rest and a restart after a 200 ns PD pulse, and reports the longer one. The currents after a run end within 0.001 % of their values before the pulse (``wake_recovery``).

.. image:: plots/wake.png

The plot is drawn from the wake bench's files of the CI run (extracted). Both currents show a short spike at the PD edge before they settle.

Compression
~~~~~~~~~~~

The ``p1db`` bench finds the input level at which the 6 GHz gain from a transient falls 1 dB below its small-signal value from .sp, at the picked and at the kept code. The worst figure is -17.74 dBm at ss_cold on the kept code 6 (CI, extracted).

.. image:: plots/p1db.png
.. image:: plots/ip1db.png

Both plots are from the records run (model). The model compresses at one output level at every frequency, as the output stages do, so its input P-1dB falls by as much as the gain rises. At the 3.8 GHz gain peak the input P-1dB is -24.0 dBm at tt and -25.5 dBm at ff_cold, 8 to 11 dB under the 6 GHz figure. The specification's row is at 6 GHz, where every corner holds. Input P-1dB falls under -20 dBm from about 3.4 to 4.5 GHz. The transistors compress earlier still at the peak: the extracted core gives -31.87 dBm at tt, -29.96 dBm at ss_hot and -33.03 dBm at ss_cold (``make records``, extracted), 6 to 8 dB under the model, whose compression comes from the 6 GHz transients.

The two-tone IIP3 at 6 GHz is -5.2 dBm at tt, -6.6 dBm at ss_hot and -7.1 dBm at ss_cold, with IM3 slopes of 3.01 to 3.03 (iip3 run, extracted). The records below give the levels and the numerical floor.

Records
-------

These records run outside CI. Each make target writes its section below, with the command and the date of its run.

.. include:: records_model.rst

.. include:: records_iip3.rst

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
     - 6
     - 0
     - 0
   * - S21 at 6 GHz, transistor transient at -30 dBm, dB
     -
     - 14.73
     - 13.72
     - 13.61
     - 15.23
     - 16.65
   * - S21 at 6 GHz, model (``model_s21_6g``), dB
     - >= 9
     - 14.84
     - 13.78
     - 13.69
     - 15.36
     - 16.79
   * - Agreement (``model_agreement``), dB
     - <= 0.7
     - 0.107
     - 0.065
     - 0.078
     - 0.135
     - 0.140
   * - Noise figure at 6 GHz, model (``model_nf_6g``), dB
     - <= 5.5
     - 3.19
     - 3.02
     - 3.96
     - 3.31
     - 2.12
   * - Input P-1dB at 6 GHz, model (``model_ip1db``), dBm
     - >= -20
     - -15.11
     - -16.91
     - -16.41
     - -15.06
     - -14.93
   * - Wake-up, model (``model_wake``), ns
     - <= 300
     - 97.7
     - 135.3
     - 130.8
     - 71.6
     - 71.8
   * - Gain at model P-1dB + 10 dB, model, dB
     -
     - 6.21
     - 5.17
     - 5.07
     - 6.73
     - 8.16
   * - Gain at model P-1dB + 10 dB, transistors, dB
     -
     - 7.76
     - 7.47
     - 7.11
     - 8.60
     - 9.28

The model's input P-1dB is within 0.1 dB of the transistors' at the slow corners, and 0.3 to 0.8 dB higher at tt and the fast corners (the ``p1db`` figures of the CI run). Well above it the model holds its output flat while the transistors' output still rises slowly, so 10 dB over P-1dB the model's gain is 1.1 to 2.3 dB low. The model is meant for levels up to a few dB above P-1dB.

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

Each bench ran once at four more corners that the specification's ranges allow (crossings run, extracted, ``doc/crossings.rst``). Every binding row holds at every crossing. The part picks at most code 4 and keeps at most code 6, and S21 is at least 9.01 dB, S11 at most -8.51 dB, the noise figure at most 4.65 dB, P-1dB at least -16.44 dBm and wake-up at most 120.6 ns. At ss_bcs_hot (slow MOS, best-case passives, 1.08 V, 85 C) the trim legs and the buffer mirror leg miss their headroom budgets on code 7, a code which the part does not pick there.

Layout and area
---------------

.. image:: lna_core_layout.png

The core is drawn by ``layout/lna_core.tcl`` in Magic from the kit's device generators and is DRC and LVS clean (CI). It measures 340 by 232.2 um, 78,948 um2 (``lna_core.area_um2``, CI). It holds the amplifying transistors, the buffer, the bias mirror, the power-down switches, their bypass and coupling capacitors and 24 pF of supply decoupling. The four coils stay outside it. At 5 nH or less each, about 150 um across, we estimate them at 0.09 mm2 together, so the macro with its coils takes about 0.17 mm2.

The RF row runs along the edge that faces the coils, in signal order. The bias cell sits in the far corner and reaches the RF devices only through the bypassed nets VB1, VB4 and GB. The layout plot is made by ``make layout-plot``.

Open items
----------

``signoff/pending`` lists what is not met, with its best figure:

- the two mismatch rows at the slow corners above,
- the M1 and M4 headroom budgets at code 7 at the slow corners (schematic, three attempts recorded),
- the wiring budget, where the layout costs 2.57 dB of S21 at 10.6 GHz at tt against the same extraction without its wiring capacitors (``make wiring``),
- the mirror-leg budgets at the ss_bcs_hot crossing (three attempts recorded),
- the stretch row ``s21_flat_high``,
- a second, low-power gain range, which is later work.
