Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the kit's device data. Each finding below was worked as a concrete failing case. The table keeps the case, its severity, the fix taken in the first circuit, and the row, bench figure or test that covers it. A row that is not yet met at every corner stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NF at 3.1 GHz of 7.4 to 8.4 dB at tt, code 0, with Lcg alone tuned high in the band, because M2's noise is referred through a CG gain 9 dB below its 6 GHz value.
     - serious
     - Double-tuned CG load (Lcg to MID, Lpk into C1), input over-matched with M1 near gm/Id 10, no damping resistor on CGD.
     - Row ``nf`` at every corner; ``rf`` prints ``nf_3g1_db``, ``nf_6g_db`` and ``nf_10g6_db``.
   * - R2
     - Stack out of headroom at ss_hot, codes 6 and 7, at 1.08 V: M1 in triode with W = 40 um, so the top codes add no gain. M4 and the PMOS trim legs had no budget.
     - serious
     - M1 92 um wide, Rs2 of about 8 ohm (25 to 35 mV), reference resistor mixed from rppd and rsil, margins for M4 and the trim legs.
     - Rows ``s21``, ``s21_mismatch`` and ``p1db``. ``power`` prints the stack margins at code 7, judged at every corner by the project rows ``stack_*``, which gate nothing yet. The M1 and M4 margins miss their budgets at the slow corners and stand in ``signoff/pending``.
   * - R3
     - P-1dB below -20 dBm at tt, because the stack pins M2's mean current and M2 compresses at about 87 mV of gate swing.
     - serious
     - At most 1.3 V/V from source EMF to M2's gate, M2 near gm/Id 10, follower biased well above its peak load current.
     - Row ``p1db`` at every corner.
   * - R4
     - The model's 6 GHz gain interpolated from 4.5 and 7.5 GHz is 1.9 dB off.
     - serious
     - Gain table on a 0.5 GHz grid from 3.0 to 11.0 GHz with 6.0 GHz left out, and 0.1 GHz steps below 4.5 GHz across the gain peak.
     - Row ``model_agreement`` of the ``model`` bench at every corner (0.065 to 0.140 dB, extracted against the model).
   * - R5
     - Power-down current of 0.35 to 1.55 uA at ff_hot through M1 and M4 alone, with M2 and M3 held on from VDD.
     - serious
     - R1 and Rb return to GB, which a PMOS header feeds and PD clamps to VSS, so every supply path is two off devices high.
     - Row ``pd_current``; ``pdown`` prints the stack and buffer currents.
   * - R6
     - Gate networks settle as a second-order loop with a damping factor near 0.12, so wake-up reaches 230 to 260 ns at ss_cold.
     - minor
     - 8 tau allowed for the gate networks, tau at most 6 ns.
     - Row ``wake`` at every corner.
   * - R7
     - A 30-point P-1dB sweep at five corners takes 25 to 40 CPU minutes.
     - minor
     - P-1dB by bisection in at most 8 transients a corner.
     - CI run time, recorded in the README.
   * - R8
     - PD asserted during the ``pdown`` run leaves MID charging through M2, still 80 nA after 10 us.
     - minor
     - PD high from the start of the run.
     - Row ``pd_current``.
   * - R9
     - Search runs print ``s21_min_db`` at code 0, so signoff keeps the worst and the slow corners fail though the trim works. A trim procedure that stops on no code meeting leaves no figure.
     - serious
     - Search runs write to their own logs, the table goes to ``trim/trim.tcl`` as a file, no code meeting is a flagged result, and each figure is printed once.
     - Trim tests ``trim-none-best-low`` and ``trim-none-best-high``; rows ``s21`` and ``s21_mismatch`` at the slow corners.
   * - R10
     - A ``cross=last`` measure on the upper band edge finds nothing for a current settling from below, and a failed measure keeps an old value.
     - serious
     - Last crossing of either band edge, from the project's own settling measure, and ``wake_ns`` as the largest of the three currents.
     - Row ``wake``; settling tests for a current from below and a ringing one.
   * - R11
     - The model's cubic term folds over above P-1dB and gives +27 dBm out at 0 dBm in.
     - minor
     - Output held at its peak beyond the turning point. The ``model`` bench prints the model's and the transistors' gain at the model's P-1dB + 10 dB.
     - The model testbench's held-output checks, run by ``tests/model.test`` and by every ``model`` bench run, and the figures ``gain_p1db_plus10_model_db`` and ``gain_p1db_plus10_transistor_db``.
   * - R12
     - A production part keeps one code over temperature, while the benches re-trim at each corner.
     - minor
     - ``rf`` also runs the code picked at trim insertion (1.08 V, 85 C) at the corner's own supply and temperature. The reference resistor is all rsil, which holds the stack current within about 2 % over temperature at a fixed code.
     - Project rows ``*_fixed_code`` (see R13).

Cases from a second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Each corner re-trims the same part, so a slow part trimmed with no margin at 1.2 V can fall below 9 dB at 1.08 V and still pass, and S11, NF, K and P-1dB are never judged at the code the part keeps.
     - serious
     - Trim insertion is at 1.08 V and 85 C, where the gain at a fixed code is lowest. With insertion at 27 C and 1.2 V the ss part kept code 0 and gave 8.53 dB at ss_hot. For each process and mismatch sample ``rf`` picks the code at insertion and reports S21, S11, NF, K and mu with that code at the corner's own supply and temperature.
     - Project rows ``s21_fixed_code``, ``s21_fixed_code_mismatch``, ``s11_fixed_code``, ``nf_fixed_code``, ``stability_k_fixed_code`` and ``stability_mu_fixed_code`` at every corner, and ``p1db_fixed_code`` from ``p1db`` at the same code.
   * - R14
     - The wake row takes the end of its own run as final, so a reference that restarts at a wrong current after a short PD pulse can pass.
     - serious
     - ``wake`` starts in power-down, wakes at 0.5 us, runs to 2 us, and is powered down again by a 200 ns pulse. Both wake-ups are measured against the currents just before the pulse, and the end of the run must come back to them.
     - Project row ``wake_recovery`` (at most 2 %) at every corner; settling tests ``settling-stuck-on``, ``settling-no-return`` and ``settling-from-off-target``.

Cases from the review of the first circuit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At ss_hot the top trim codes add about 0.1 dB each, because M1 has 58 mV of VDS - VDSAT on code 7, so any loss in the drawn core leaves the worst sample under 9 dB.
     - serious
     - Three attempts at the stack margins are recorded in the design notes. Rs2 was halved, which closes its drop and gives M1 13 mV. Wider devices closed every margin but cost more gain at 10.6 GHz than the codes buy back, so the M1 and M4 budgets stay open. On the extracted core five attempts at the gain are recorded: every corner now picks and keeps a code of at most 6, and at ss_hot half of the ten samples keep code 7, two of them under 9 dB (8.91 dB), so the two mismatch rows stand in ``signoff/pending``.
     - Project rows ``trim_code_picked``, ``trim_code_kept`` (at most 6, every corner), ``trim_code_kept_mismatch`` and ``s21_fixed_code_mismatch`` (ten samples at ss_hot and ss_cold); rows ``stack_*`` in ``signoff/budgets.toml``.
   * - R16
     - NF at ss_hot is 5.10 dB before any wiring, and capacitance on RFIN and CGD raises it.
     - serious
     - RF nets short and on the upper metals. The extracted capacitance of each RF net is reported in the README.
     - Row ``nf`` on the extracted core at every corner; the README's schematic and extracted columns.
   * - R17
     - S21 peaks at 22 dB near 3.8 GHz, so the band edge sits on a steep skirt and compression at the peak is about 10 dB worse than at 6 GHz (estimated).
     - serious for the product
     - A bounded coil search (``make coil-search``) found no coil set that lowers the peak without losing the 9 dB row. Damping in the core waits until every part of the specification is built.
     - Stretch row ``s21_flat_high``. P-1dB at the peak frequency from ``make records``, in the datasheet: -24.0 dBm at tt and -25.5 dBm at ff_cold from the model, and -31.87 dBm at tt and -33.03 dBm at ss_cold from the extracted core (``p1db_peak``).
   * - R18
     - The P-1dB window opens at 24 ns while Rb Cc is 14 ns.
     - minor
     - One level near P-1dB at ss_cold was run with the window twice as late. The gain moved by 0.0006 dB, so the window stays, and the comment in ``benches/p1db.tcl`` says why.
     - That run, in the design notes.
   * - R19
     - mu is lowest (1.02 to 1.06) at 0.1 GHz, where it reduces to 1 / abs(S22) through Cout.
     - minor
     - None to the circuit.
     - Rows ``stability_k`` and ``stability_mu`` on the extracted core. The datasheet says where mu is lowest and why, from the rf bench's S-parameters of the CI run.

Cases from the review of the drawing plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Device probes and nested net probes do not resolve on the flat, renumbered extraction, so the current and margin rows would fail at every corner.
     - serious
     - Currents come from branches outside the core: the stack from Lin and the source resistor, the buffer and bias from the supply less the stack. The wake bench follows VBN, a net of the top cell, for the reference. The stack and bias margins moved to ``signoff/budgets.toml``, where the blocks stay schematic.
     - Rows ``power``, ``pd_current``, ``startup``, ``wake`` and ``wake_recovery`` on the extracted core; ``signoff/budgets.toml`` whole.
   * - R21
     - A fault patch to a drawn block's schematic changes nothing that is simulated.
     - serious
     - The second circuit fault (VBN clamp on the wrong rail) is aimed at the ``bias_gen`` bench of ``signoff/budgets.toml`` and caught by ``bias_pd_current``. The layout fault (missing via on M1's gate) rebuilds the layout and is caught by LVS. The fault that moves the model is Lcs typed a decade low in ``circuits/lna.spice``, which the extraction does not hide.
     - ``signoff run`` faults check of all three configurations. The coil fault is caught by ``model_s21_6g`` and ``s21``.
   * - R22
     - Extracted transients cost about 8 times the schematic's, so a P-1dB sweep at five corners passes the 30-minute aim.
     - serious
     - ``p1db`` takes its small-signal gain from .sp and bisects in six transients, and runs six more only where the kept code differs. No fault is aimed at ``p1db``.
     - The CI time recorded in the README, with each bench's time on the extracted core.
   * - R23
     - Mismatch rows run at tt alone, so the worst sample at ss_hot is never judged.
     - serious
     - The kept code and its S21 are judged over ten samples at ss_hot and ss_cold. The ``model`` bench writes gain tables for all eight codes, and the model follows the TRIM pins.
     - Rows ``s21_fixed_code_mismatch`` and ``trim_code_kept_mismatch``. The model testbench's gain checks at two codes against a known table in ``tests/model.test``.
   * - R24
     - ``XM4`` and ``XS4`` were 25.6 units of 3 um, which LVS cannot match within 1 % once drawn as units.
     - serious for LVS
     - 26 units (78 um) in the schematic.
     - LVS of ``signoff/lna_core.toml``.

Cases from the review of the drawn core
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - Two of ten mismatch samples at ss_hot stay under 9 dB on code 7 (8.91 and 8.95 dB, extracted), because M2's source at MID and M3's at S3 carry body effect, which takes VGS out of MID and gmb from the follower.
     - serious
     - M2 and M3 stand in isolated p-wells, each bulk on its own source, with the NWell ring and nBuLay on VDD. The PMOS source into MID was not used.
     - Rows ``s21_fixed_code_mismatch`` and ``trim_code_kept_mismatch`` at ss_hot and ss_cold, now met. ``stack_m1_margin`` and ``stack_m4_margin`` in ``signoff/budgets.toml``.
   * - R26
     - A damping resistor on CGD takes 1.65 dB off the top of the band for 3.1 dB off the 3.8 GHz peak.
     - serious for the product
     - Shunt feedback from CSD through an rppd of 2.17 kohm and a 1 pF cap_cmim to G2IN, sized as the most that the kept-code row allows. The band at tt spans 5.5 dB, against 12.5 dB before. Lcs was retuned from 2.95 to 2.7 nH once the feedback had lifted the low edge.
     - The binding rows at every corner with mismatch. Stretch rows ``s21_flat_low``, ``s21_flat_high`` and ``nf_typical``. The sizes tried are in the design notes, "Isolated wells and shunt feedback".
   * - R27
     - The layout's cost was taken against a schematic since retuned for the extraction, and S3 was held to the 30 fF meant for high-impedance nets.
     - minor
     - The 30 fF budget holds on CGD, G2IN, G2, CSD and G3, and the layout's cost is the extraction against itself with its C lines removed.
     - ``make wiring``, recorded in the README. ``wiring_budget`` stays in ``signoff/pending`` while the cost (2.6 dB) is over 1.5 dB.
   * - R28
     - At the 3.8 GHz peak the transistors compress at -31.9 dBm in, while the model, which compresses at one output level, puts it at -24.0 dBm.
     - serious
     - The flatter band took the transistors' figure at the peak to -24.6 dBm at tt (the model gives -17.6 dBm). ``make records`` runs the input P-1dB at the frequency of the highest gain on the extracted core at tt, ss_hot and ss_cold, after a -46 dBm check of the window, beside the model's figure. The model bench now fits a second cubic at the frequency of the highest gain, in both ranges, and the model takes the earlier of the output stage's limit and a gate limit that follows M2's gate gain between the 6 GHz and the peak anchors (``doc/design_notes.rst``, "Model compression at the gain peak"). At tt the model gives -24.38 dBm at 3.7 GHz against -24.28 dBm from the transistors (model bench, extracted).
     - Row ``model_peak_compression`` at tt (at most 1 dB apart), with ``model_peak_window`` and ``model_peak_window_lp`` on the check tone. The ``p1db_peak`` records and the model's P-1dB curve in the datasheet.
   * - R29
     - A feedback resistor from CSD straight to M2's gate draws about 0.36 mA in power-down through R1 and the GB clamp.
     - serious
     - The feedback takes a cap_cmim in series (Cf), so it carries no DC.
     - Row ``pd_current`` at ff_hot (0.233 uA) on the ``pdown`` bench.
   * - R30
     - The kit's deep n-well generator leaves 0.365 um of NWell inside the nBuLay, under rule nmosi.d.
     - serious for DRC
     - The layout script draws the nBuLay and its NWell ring itself, with 1.05 um of NWell inside the nBuLay.
     - DRC of ``signoff/lna_core.toml``.
   * - R31
     - With the wells M1 and M4 keep about 73 mV of VDS - VDSAT at the slow corners on code 7, short of 120 and 150 mV.
     - serious
     - A wider M4 was tried at 192 and 256 um (97 and 112 mV at ss_hot, schematic), but at 256 um the drain capacitance on S3 took ss_hot from code 4 at 9.14 dB to code 7 at 8.85 dB on the extracted core. M4 stays at 128 um, and the PMOS source into MID was not used.
     - ``stack_m1_margin`` and ``stack_m4_margin`` in ``signoff/budgets.toml``, printed and standing in ``signoff/pending`` with their attempts in the design notes.
   * - R32
     - The low-power range planned with half of XMB's units draws 8.2 to 8.9 mW at tt on code 7, over 8 mW.
     - serious
     - Measured on the extraction, six stack units and half the buffer gave 8.56 mW at tt on code 7 and no code meeting 6 dB at ss_hot (5.83 dB). A buffer unit costs twice the current of a stack unit for half the gain, so LP keeps 11 of XMB's 16 fixed units and 9 of the buffer mirror's 26 units (7.96 mW). One of ten mismatch samples at ss_hot still finds no LP code that meets 6 dB (5.78 dB on code 7, extracted), and no unit can be added within 8 mW. The sweep is in ``doc/design_notes.rst``, "Sizing the low-power range".
     - Rows ``lp_power``, ``lp_s21``, ``lp_s11``, ``lp_nf`` and ``lp_ip1db`` at every corner. ``lp_s21_mismatch`` over ten samples at the slow corners, out of reach with three recorded attempts and in ``signoff/pending``.
   * - R33
     - The drawn core loses about 3 dB at 10.6 GHz against itself without its wiring, mostly on CSD, G3 and CGD.
     - serious
     - The RF row was rerouted: CGD drops from the end of M1's drain bus, Cc stands between the CSD bus and M3's gate, and M3 stands beside M4. The five high-impedance nets hold 30 fF each. Most of what remains is inside the devices (8.1 fF from CSD to S2 in M2, 8.4 fF from G3 to S3 in M3).
     - ``make wiring``. ``wiring_budget`` in ``signoff/pending``.

Cases found while redrawing the core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic extracts no junction for an isolated p-well, and the kit's isolbox in a block file stops LVS, so the extraction misses about 170 fF on S3, which costs 0.4 dB at 10.6 GHz at tt. The kit's isolbox itself gives volts on an unbiased well in ngspice and stops the ``wake`` transient at ss_cold.
     - serious
     - The layout script lists each well's size, and every command bench adds a diode with the isolbox's capacitance to the core. The plain decks (``power``, ``pdown``, ``startup``, ``core``) run without it.
     - ``tests/wells.test``. ``isolated_well_junction``, a ``tool:`` row of ``signoff/pending``.

Findings on the series peaking coil
-----------------------------------

These were worked on the extraction of commit 9dac1cd and on probes of it, and the change that followed (Lsp, BUFIN) was reviewed from the specification and the change alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - CSD and G3 are one node at 10.6 GHz through Cc. Their C lines alone cost 1.74 dB there at tt, and ss_hot kept only 9.06 dB on code 4, so any wire added to that node fails the gain row.
     - serious
     - The node is split by Lsp (R35). ``make wiring`` prints for each budget net the gain that removing its C lines alone gives.
     - ``make wiring``, recorded in the README. Rows ``s21`` and ``s21_fixed_code_mismatch``.
   * - R35
     - With the node split, 2 nH of Lsp takes ss_hot to code 0 with NF 5.52 dB, because the trim keeps the lowest code that meets 9 dB and less stack current raises NF at 3.1 GHz.
     - serious
     - Lsp is 0.45 nH, sized by the kept codes and NF of the slow mismatch samples. Every run is in the design notes, "Series peaking at the CS drain".
     - Rows ``nf``, ``nf_fixed_code``, ``nf_fixed_code_mismatch``, ``s21_fixed_code_mismatch`` and ``trim_code_kept_mismatch``.
   * - R36
     - The IIP3 record typed the first drawn core's P-1dB (-17.74 dBm) into its text, which the redrawn core made false.
     - minor
     - ``records/iip3_table.tcl`` takes the lowest P-1dB from a ``p1db`` run of the same ``make iip3``, and fails on a missing or broken run.
     - ``tests/iip3.test``. The text of ``doc/records_iip3.rst`` after each ``make iip3``.
   * - R37
     - A sample one sigma low on the M1r to M1 mirror keeps code 0 at ss_hot and reads NF over 5.5 dB, which no mismatch row judged.
     - serious
     - Project row ``nf_fixed_code_mismatch``. At 0.45 nH every slow sample keeps code 2 to 4, so the trim can still follow a low-current sample downward.
     - Row ``nf_fixed_code_mismatch`` at ss_hot and ss_cold, ten samples each.
   * - R38
     - Lsp on M2's side raises S21 at 6 GHz and lowers the input P-1dB by as much, because compression at 6 GHz is at the follower's output.
     - serious
     - Lsp small enough that S21 at 6 GHz at ss_cold stays at 13.3 dB (picked code 0, extracted), under the 15.8 dB that -20 dBm allows. The buffer current was not changed.
     - Rows ``p1db`` and ``p1db_fixed_code`` at every corner, and ``lp_ip1db``, where the low-power range keeps 9 of 26 buffer units and compresses at -19.58 dBm at ss_cold (probe before the bias cell was redrawn).
   * - R39
     - Rf taken after Lsp feeds back through Lsp's phase and turns regenerative at G2IN above about 12 GHz, which K and mu at the ports cannot see.
     - minor
     - Rf stays on M2's drain. A step at RFIN through 50 ohm must ring down at RFOUT, and the admittance of G2 and BUFIN is recorded from 0.1 to 40 GHz.
     - Project row ``ring_down`` at every corner (``ringdown`` bench). ``make admittance`` into ``doc/records_admittance.rst``, outside CI.
   * - R40
     - With Lcs and Rd on BUFIN the stack current also flows through Lsp, and the coils drop 34 to 37 mV against 20 mV at ss_hot.
     - minor
     - Lcs and Rd stay on CSD, so Lsp carries no DC. The ``stack`` bench measures the drop of every coil in the DC path.
     - Project row ``stack_coil_drop`` at ss_hot and ss_cold in ``signoff/budgets.toml``.
   * - R41
     - A layout drawn to the old port list has no BUFIN and fails LVS against the schematic with BUFIN.
     - minor
     - BUFIN is a port of ``lna_core`` and ``out_buffer`` and a Metal5 pin on the lower edge, under Cc's corner.
     - LVS and the LEF check of ``signoff/lna_core.toml``, whose LEF view (``make layout``) carries BUFIN among its 14 pins.

Finding on the test conditions
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - Trimmed on a stiff supply or DC-coupled port, then run through the package or behind a coupling capacitor, a part can fall under 9 dB.
     - minor
     - Datasheet and README name the benches' supply and source.
     - No bench; documents only.
