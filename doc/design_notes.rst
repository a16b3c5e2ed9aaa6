Design notes
============

Each entry is a failure met while the first circuit was designed, with its cause and the fix that was taken. Figures are from schematic runs at the named corner. Runs marked "ideal bias" fed the RF blocks from ideal current sources while the bias block was being designed, and no such source is left in the project.

Undamped double-tuned CG load
-----------------------------

The first values (Lcg and Lpk sized for the middle of the band) gave 24.6 dB of S21 at 4.5 GHz and only 0.9 dB at 3.1 GHz at tt, code 0 (schematic, ideal bias). The two tuned circuits at CGD and M2's gate have no resistor to damp them, so the lower pole pair peaks sharply and the gain collapses below it. Lcg was raised to 5 nH and Lpk to 2.85 nH, which moved the peak below the band edge, and R1 was cut to 1 kohm so that it damps the Lpk resonance. The lowest in-band S21 rose to 12.0 dB.

Flat gain with Q = 10 coils
---------------------------

A flat 1.0 to 1.3 V/V from the source EMF to M2's gate across 3.1 to 10.6 GHz was not reached with coils at or under 5 nH and no damping on CGD. A Nelder-Mead search over the coils, C1, Cmid and the device widths at all five corners (schematic, ideal bias) kept a peak of 4 to 10 dB near 3.6 to 4 GHz, where the CG tank resonates with the lowest loss. The binding rows hold, and the stretch flatness rows (13 +/- 1.8 dB) are missed and stay on the pending list. A damping resistor on CGD would cost about (Rs + Rin)^2 / (R Rs) in F, so it was not used.

Follower loss
-------------

The source follower loses about 5 dB into the 50 ohm port rather than the 3 dB planned, because body effect takes gmb from its gain and 50 ohm is low against 1/gm3. M3 was widened to 102 um and biased at 6 to 7 mA, and the CS stage carries the difference with a 250 ohm load damping.

Stack current below the mirror ratio
------------------------------------

The stack ran about 25 % below the geometric ratio of M1 to M1r. Lin carries the stack current through its series loss, so RFIN sits about 26 mV above VSS and M1's gate-source voltage is that much lower than M1r's. The ratio is set by simulation, with M1r at 2.5 um against M1 at 92 um, and the trim range covers what remains.

Stack headroom at 1.08 V
------------------------

At ss_hot, 1.08 V, code 7 (schematic, ideal bias) M1 had about 70 mV of VDS above VDSAT on code 0 and none on code 7, and M4 about 30 mV. S11 rose to about -7 dB on the slow corners at code 7, because M1 leaves saturation and its gm no longer follows the current. This confirms the review's stack finding at the slow corners. The reference resistor's temperature slope is chosen to hold the stack current flat, so the hot corner is not pushed further, and the margins are printed by ``power`` at every corner.

Power-down leakage of the long reference device
-----------------------------------------------

The first bias drew 2.67 uA in power-down at ff_hot (``bias_gen`` bench, schematic). The 0.5 um long XMN2 leaks at zero VGS with VBP clamped high, and in this kit a long NMOS leaks about 13 nA/um at ff_hot, several times more than a minimum-length one. A minimum-length switch (XSN2, gated by PDB) was stacked on its drain, and the block now draws 0.14 uA there.

Start-up that kept injecting
----------------------------

Moving the start-up sense device XMS3 to minimum length, to cut its leakage, left the start-up injecting 6.5 to 17 uA once the reference ran. The minimum-length device has a higher threshold and could not pull KICK low at the running VBN. XMS3 went back to 0.5 um, with a minimum-length switch (XMS6) under it for power-down.

Reference switch as a follower
------------------------------

A 4 um XSN2 dropped 135 mV and cost 5 % of Iref, because it was too narrow to stay in triode. It was widened to 16 um, which drops about 55 mV.

Cascode on the reference
------------------------

A cascode on XMN2 biased from a mirror leg of the reference found a second stable state at 1 to 2 uA. The starved cascode let VBN rise far enough to turn the start-up off. It was dropped, as was a second cascode biased from the supply, which did not reduce the supply sensitivity. IB1 therefore moves from 102.3 to 116.8 uA between 1.08 and 1.32 V at tt.

Trim leg headroom
-----------------

With 2 um PMOS units the trim legs had 95 mV of VSD above VDSAT at ss, 1.08 V, -40 C with best-case passives, under the 100 mV budget. The units were widened to 3 um, which gives 117 mV there and 166 mV at ss_hot on code 7.

Measures past the end of a run
------------------------------

An ngspice ``meas avg`` window placed past the end of the run returns 0 and does not fail. The ``bias_gen`` bench checks the last time point and presets every result, and prints error lines instead of figures when a measure is missing.

Gain of a part at its kept code
-------------------------------

With trim insertion at 27 C and 1.2 V, the ss part picked code 0 there, and the same code gave 8.53 dB at ss_hot (``rf`` at ss_hot, schematic). The all-rsil reference holds the stack current flat over temperature, so gm falls with mobility at the hot end, and the 1.08 V supply takes about 7 % of the current and part of M1's margin. A reference resistor half rsil and half rppd flattened the gain over temperature (9.32 dB at ss_hot and 9.61 dB at ss_cold on code 0) but left only 0.3 dB to spare. Trim insertion was moved to 1.08 V and 85 C instead, where the gain at a fixed code is lowest, because the gain of this design rises with supply and falls with temperature at every process corner. The ss part then keeps code 2, which gives 10.97 dB at ss_cold.

Stack margins at the slow corners
---------------------------------

The plan budgets M1 at 120 mV of VDS - VDSAT and M4 at 150 mV on code 7 at both slow corners, and the Rs2 drop at 30 mV at every corner. The first circuit gave M1 58 mV (ss_hot) and 63 mV (ss_cold), M4 85 to 92 mV, and 42 mV across Rs2 at ff_hot (``power`` bench, schematic). At 1.08 V the stack holds VGS2 (0.72 to 0.75 V), the Rs2 drop, VDSAT1 (0.20 to 0.23 V) and about 45 mV across Lcg and Lin, so every margin has to come from lower device voltages. Three attempts were made, each judged by the ``power`` and ``rf`` benches on the schematic.

* Attempt 1. M1 widened from 92 to 120 um (M1r 3.26 um), M2 from 84 to 112 um, Rs2 halved, M3 from 102 to 150 um and M4 from 128 to 240 um (M4r 6 um in 2 um fingers, as M4). Every budget was met: M1 124 mV (ss_cold) and 127 mV (ss_hot), M4 161 and 171 mV, Rs2 at most 20.6 mV (ff_hot). The lowest in-band S21 at tt fell from 11.98 to 9.28 dB, now at 10.6 GHz, and ss_hot reached only 7.72 dB at code 7, so row ``s21`` failed. The added gate and junction capacitance on RFIN, CGD, G2 and S3 pulls the upper band edge down.
* Attempt 2. The devices of attempt 1 with the four coils searched again (``make coil-search``, 300 sets at tt). The best lowest S21 was 11.05 dB, with S11 at -7.49 dB. With Lpk and Lcs at 2.5 nH, tt gave 10.59 dB and ss_hot needed code 7 for 9.11 dB, with no code to spare.
* Attempt 3. M1 and M2 as in the first circuit, M3 at 150 um and M4 at 240 um, Rs2 halved. M4 had 161 mV at ss_cold, M1 71 mV, and the lowest S21 was 11.27 dB at tt. ss_hot needed code 5 for 9.15 dB, three codes more than the first circuit.

The first circuit's devices were kept with Rs2 halved (rsil 20 um by 10 um). The Rs2 drop is now 14.8 mV at ss_hot, 9.3 mV at ss_cold and 21.2 mV at ff_hot on code 7, and M1 gains 13 mV. On code 7 M1 has 70.8 mV (ss_hot) and 71.5 mV (ss_cold), and M4 88.9 mV and 82.1 mV (``power`` bench, schematic). Both budgets stay open with these figures. Closing them needs wider devices, and at this supply the capacitance that they add costs more gain at 10.6 GHz than the top trim codes buy back. The PMOS source into MID would change the architecture and was not tried.

Coil search for flat gain
-------------------------

With every device of the core fixed, ``make coil-search`` runs S21 and S11 at tt, code 0, for every set of Lin (3, 4, 5 nH), Lcg (3.5 to 5 nH), Lpk and Lcs (1.5 to 3.5 nH), 300 sets in all, and ranks them by the distance of the band's highest and lowest S21 from 13 dB. The flattest set (Lin 4, Lcg 5, Lpk 3.5, Lcs 2 nH) spans 8.40 to 16.87 dB, so it misses the 9 dB row at tt. Every set that keeps the lowest S21 near the present 12.0 dB peaks above 21 dB near 3.8 GHz. The coils were left at Lin 5, Lcg 5, Lpk 2.85 and Lcs 2.95 nH. Flat gain needs damping of the CG tank inside the core, which waits until every part of the specification is built.

P-1dB window
------------

The ``p1db`` bench opens its window at 24 ns, while Rb Cc is about 14 ns and Rb1 Cb1 about 9.5 ns. One level near P-1dB (-16.0 dBm, code 0, ss_cold, schematic) was run with the window at 24 to 30 ns and again at 48 to 54 ns, both 36 cycles. Both gave 10.582 dB, a shift of 0.0006 dB. The gate networks ride on their bypass capacitors and do not shift under the tone.

On the extracted core one transient of 30 ns took 5 min 15 s at tt, so the window was also tried earlier (``p1db``, schematic, codes picked at the corner and kept from insertion). A window at 6 to 12 ns gave the gains at -16, -26 and -21 dBm within 0.003 dB of the 24 to 30 ns window at tt. A window of 18 cycles at 3 to 6 ns gave P-1dB of -17.04 and -17.81 dBm at tt against -17.00 and -17.81 dBm, and -19.17 and -19.39 dBm at ss_cold against -19.11 and -19.35 dBm. A maximum step of 3.33 ps instead of 1.67 ps lowered every gain by about 0.04 dB and P-1dB by 0.16 dB, so the step was kept. The runs now stop at 6 ns.

Currents outside the core
-------------------------

Device probes do not survive extraction, so the benches take currents from branches outside the core. The Lin inductor alone misses the stack current by about 15 %, because the 50 ohm source returns part of it at DC. The stack current is therefore the sum of Lin's inductor and shunt branches and the source resistor, which equals the M1 probe (2.635108 mA at ss_cold, schematic). Lcs was not used, because Rd inside the core carries 1.9 % of the stack current beside it. The buffer is taken as the supply current less the stack, so it includes the bias (about 0.33 mA above M4 alone at ss_cold). No branch outside the core carries the reference current, so the wake bench follows the VBN net for it as a figure of its own.

Drawing the bias block
----------------------

* The spare gate contact of each generated device left Metal1 below its minimum area (rule M1.d, 206 places). A lone spare contact is stretched 0.2 um away from the device, and neighbouring ones are joined into one strip.
* At 0.3 um (XIN2 to XIN0) and 0.15 um (XMS4) the generator's source and drain Metal1 is under the minimum area, so the outer contacts are widened outward to 0.45 um.
* At 20 um length the generator places XMS4's gate contact 0.15 um from its narrow source and drain contacts (M1.b). XMS4 is drawn with ``polycov 50``.
* With only one gate contact the generator shifts a device about 0.095 um off its origin, so terminal positions are computed with both contacts drawn.
* Magic extracts each rsil body as a node of its own with about 10 fF to VSS. LVS still matches.

Gain on the extracted core
--------------------------

The first extraction of the drawn core (first-circuit devices with Rs2 halved, wire loads taken out of the block files) gave 9.38 dB of lowest in-band S21 at tt on code 0, at 10.6 GHz, against 12.0 dB on the schematic, and 7.33 dB at ss_hot on code 7 (``rf``, extracted). With every extracted capacitor removed from the netlist, tt gave 12.32 dB. Removing the capacitors of one net at a time gave back 1.38 dB for CSD, 0.51 dB for G3, 0.31 dB for CGD, 0.27 dB for G2, 0.19 dB for S3, 0.14 dB for G2IN and 0.08 dB for RFIN. CSD and G3 are one node at 10.6 GHz through the 4 pF of Cc, so moving Cc's bottom plate from CSD to G3 changed nothing (9.36 dB). CSD carries 50 fF of wiring, of which about 26 fF is Cc's bottom plate. Three attempts followed, each run with ``rf`` on the extraction.

* Attempt 1. The coil search on the extracted core, 300 sets at tt on code 0 and again at ss_hot on code 6. The best set at tt (Lin 5, Lcg 5, Lpk 2.5, Lcs 2.5 nH) gave 10.00 dB. At ss_hot no set beat the present coils with S11 under -7 dB.
* Attempt 2. The CS stage retuned for the extracted load: M2 from 84 to 64 um, Rd from 250 to 400 ohm, R1 from 1 to 1.8 kohm, and the buffer mirror from 1/40 to 1/49 (23 % more buffer current). tt rose to 11.09 dB and ss_hot to 8.85 dB on code 7, but S11 at ss_hot rose to -6.15 dB, at the peak near 3.8 GHz, because R1 damps the Lpk resonance less.
* Attempt 3. R1 at 1.25 kohm holds S11 at ss_hot to -8.24 dB and gives 8.60 dB on code 7. More buffer current lowered the gain at ss_hot (mirror 1/71: 8.56 dB, 1/91: 8.00 dB), as M4 runs out of headroom. On the first extraction at tt, a 1.35 pF Cc or a 3 pF Cout had given at most 0.15 dB, because the loss across the smaller capacitor takes back most of what its smaller plate gives.

A fourth step took Cc down from 4 pF to 1.35 pF (30 um square). Its bottom plate was most of the wiring on CSD, which fell from 47 to 29 fF. On the retuned stage the smaller capacitor gained 0.38 dB at ss_hot on code 7, although it loses about 0.3 dB across the follower's input capacitance. With Rd at 480 ohm and R1 at 1.35 kohm ss_hot reached 9.00 dB on code 6 and 9.09 dB on code 7, with S11 at -7.88 dB (``rf`` at ss_hot, extracted, no mismatch). A narrow coil search around the present coils (Lin 4.5 and 5, Lcg 4.6 and 5, Lpk 2.6 to 3.1, Lcs 2.7 to 3.2 nH) found nothing better that holds S11, and higher Rd or R1 buys about 0.04 dB for every 0.3 dB of S11.

The fourth step was kept. The whole ``rf`` run of ``.ci/run`` on the extraction gives 11.32 dB at tt (code 0), 9.52 dB at ss_cold (code 0, 10.55 dB at the kept code 6) and 9.00 dB at ss_hot (code 6, kept 6), so rows ``s21``, ``s21_fixed_code``, ``trim_code_picked`` and ``trim_code_kept`` hold at every corner. Over the ten mismatch samples at ss_hot, five keep code 6 and five code 7, and S21 at the kept code is 8.91 to 9.08 dB, two samples under 9 dB. At ss_cold five samples keep code 7, with 10.41 to 10.64 dB. Rows ``s21_fixed_code_mismatch`` and ``trim_code_kept_mismatch`` therefore stay in ``signoff/pending``. The samples need about 0.2 dB more at 10.6 GHz on code 6.

A fifth step tried two changes, each with ``rf`` at ss_hot on the extraction, without mismatch, and neither was kept:

* Cout from 7 pF to 3 pF (45 um square), which takes about half of its bottom plate off S3: 9.03 dB on code 6, 0.02 dB more, while mu fell from 1.050 to 1.010.
* Cc with its bottom plate on G3 in place of CSD, DRC and LVS clean: 9.02 dB on code 6, 0.01 dB more.

Mirror legs at the ss_bcs_hot crossing
--------------------------------------

``make crossings`` found the PMOS mirror legs short of their 100 mV budget at ``ss_bcs_hot`` (ss transistors, best-case passives, 1.08 V, 85 C) on code 7: 96 mV for the trim legs in ``stack`` and 72 mV for the buffer mirror leg (XM4 into M4r) in ``bias_gen``, both schematic. The low rsil raises the reference current, and each leg's drain sits at the gate voltage of the NMOS it mirrors into, which the RF device's current density sets. Three attempts were made, each run with ``stack`` and ``bias_gen`` of ``crossings/budgets.toml`` at ``ss_bcs_hot``, ``ss_hot`` and ``ss_cold``, and ``rf`` at ss_hot on the schematic (code 7, where S21 at 10.6 GHz is 12.868 dB before any change):

* Attempt 1. Every PMOS unit of the reference, mirror and trim legs, and its switch, from 3 to 5 um. The trim legs rose to 119 mV and the buffer leg to 95 mV. The larger mirror gives about 2 % more stack current, and M1's margin at ss_hot fell from 42 to 39 mV.
* Attempt 2. M4 from 128 to 160 um with M4r at 3.26 um (the same 1/49), which lowers VB4. The buffer leg rose to 101 mV and M4's margin at ss_hot from 44 to 66 mV, the trim legs stayed at 96 mV, and S21 at 10.6 GHz at ss_hot fell by 0.08 dB.
* Attempt 3. Both together: the trim legs 119 mV and the buffer leg 124 mV at ``ss_bcs_hot``, every gating budget row still met at tt, ss_hot, ss_cold and ff_hot (ff_cold was not run), and S21 at 10.6 GHz at ss_hot 0.035 dB lower.

None was kept. Attempt 3 meets both budgets at the crossing, but costs gain at ss_hot, where the mismatch rows already miss, and needs a redrawn bias cell and output row. The part at this crossing picks and keeps code 4 (``rf``, extracted), below the code 7 that the budgets are judged at, and every row of ``keawideband`` holds there. The case stays in ``signoff/pending``.

The crossing was run again with the isolated wells and the feedback (``stack`` and ``bias_gen`` of ``crossings/budgets.toml`` and ``rf`` of ``crossings/crossings.toml`` at ``ss_bcs_hot``, without mismatch). The wells do not reach the mirror legs, whose drains sit at the gates of M1r and M4r: on code 7 the trim legs still have 96 mV and the buffer mirror leg 72 mV. M1 and M4 keep only 3 and 4 mV of VDS - VDSAT there on code 7, because the low rsil raises the stack and buffer currents. The part picks and keeps code 4, where S21 is 9.09 dB at 3.1 GHz and every ``rf`` row holds (extracted). ``make crossings`` then ran every bench at all four crossings on the same circuit, and every binding row holds there (``doc/crossings.rst``).

Analysis count broken by a note on stderr
-----------------------------------------

The first ``.ci/run`` of the circuit above lost one ``rf`` run of thirty (ss_cold, sample 5) with "ngspice reported 17 analyses, not 18". The bench wrote ngspice's standard output and standard error into one file. ngspice buffers the first and not the second, so a gmin-stepping note landed inside a "Doing analysis at TEMP" line and hid it from the count. The two streams now go to two files, the count reads standard output alone, and the error scan reads both. The same scan looked for lines opening with Error or Fatal with ``\b``, which in Tcl's regular expressions is a backspace and not a word boundary, so such lines were caught only where another pattern matched. It now uses ``\y``. The tests ``bench-simulate-streams`` and ``bench-simulate-stderr-error`` run both cases. The sample rerun alone (``signoff sim signoff/keawideband.toml rf --corner ss_cold --samples 5``) gave samples 1 to 4 as before and sample 5 its figures.

Model table across the gain peak
--------------------------------

The first model tables held only the 0.5 GHz grid from 3.0 to 11.0 GHz. The records run then put the lowest input P-1dB of the band at 4.0 GHz, -23.3 dBm at tt and -23.8 dBm at ff_cold (model). The gain peaks at 3.8 GHz, between two grid points, and the linear interpolation in dB read 0.8 dB under the peak at tt and 1.7 dB under it at ff_cold (23.0 against 23.8 dB and 25.7 against 27.4 dB, from the rf bench's S-parameters of the CI run). Because the model compresses at one output level, its P-1dB at the peak read high by as much. The model bench now keeps every 0.1 GHz point below 4.5 GHz as well, and 6.0 GHz stays out. The lowest figure moved to 3.8 GHz, -24.0 dBm at tt and -25.5 dBm at ff_cold (``make records``, model), and S21 at 6 GHz and the agreement did not change.

Testbench that Debian's Icarus could not build
----------------------------------------------

The model first compiled with Icarus 13 alone. Icarus 12, the version that Debian serves and ``.ci/run`` installs, stopped on a ``return`` inside a task and on ``$fgets`` into a string. The parser now wraps the record in an ``if``, and it reads each line into a 1024-byte vector that it turns into a string. ``tests/model.test`` passes with either version first on the path.

Drawing the isolated wells
--------------------------

The p-wells of M2 and M3 were drawn by the layout script at the distances given in the README's layout section, and they passed the kit's DRC and LVS on the first run. Magic extracts each well as the bulk of its device and adds no diode, so the well's junction capacitance to the nBuLay is not in the extracted netlist. The benches add it, as the next section describes.

After the RF row was rerouted, LVS reported VDD and VSS shorted as soon as C1 moved 1.2 um to the right. The whole row moved with it, and the Metal5 pad under M3's TopVia1 landing on the VDD strap reached the Metal5 link from Cmid down to the VSS strap at x = 170. The landing was moved to the left end of M3's drain bus, 4 um clear of that link.

The first reroute left CSD at 32.0 fF and G2IN at 29.5 fF against the 30 fF budget (``signoff extract``). CSD carried a 13 um Metal2 run from M2's drain bus to Rd beside its Metal5 link, a 2 um drain bus over M2's well, and a VDD pin held 5 um right of Cf's room by the risers to Cs2, while C1's bottom plate ran 0.5 um from M1r's VSS riser. Rd now lands on a via stack from the Metal5 link, the drain bus is 1.2 um, the risers pass under the VDD pin so that Cc stands 4.3 um closer to M2, and C1 keeps 1.7 um from the riser, which gives 29.9 fF on CSD and 28.4 fF on G2IN.

With M4 back at 128 um, DRC found a Metal3 notch of 0.21 um (M3.b) at x = 228.5. M4r moved 33 um to the left with M4, and its IB4 riser came to stand beside Rb4's VB4 riser, which sits at a fixed place. The IB4 riser now keeps at least 1.5 um from it, and DRC and LVS are clean again.

Isolated wells and shunt feedback
---------------------------------

Every figure in this section is from the ``rf`` bench on the extraction of the named core, at the named corner, without mismatch unless samples are named. Runs on the first drawn core tied the bulks of M2 and M3 to their sources in a copy of its extraction. Runs on the redrawn core changed only the named device in a copy of its extraction, except where the layout was rebuilt.

On the first drawn core the bulk ties alone raised the lowest in-band S21 at tt from 11.32 to 12.48 dB and let ss_hot meet 9 dB on code 1 (9.25 dB). That figure leaves out the junction of each isolated p-well to its nBuLay and NWell ring, which Magic does not extract. The kit's isolbox puts about 115 fF on S2 and 170 fF on S3 at zero bias (area and sidewall), and with it tt fell back to 12.10 dB and ss_hot needed code 3 for 9.16 dB. All of the loss comes from S3, since Cs2 holds S2 to MID. M3's well is still worth having: with M2's well alone tt gave 11.63 dB.

The kit's isolbox could not stay in the runs. In ngspice an unbiased isolbox with 1 kohm to VSS sat at -2.09 V with 2.1 mA flowing at -40 C, and at -5.76 V at 27 C, and the ``wake`` transient at ss_cold ended in NaN on every node. The benches therefore add a plain diode that carries the isolbox's area and sidewall capacitance (967.2 aF/um2 and 436 aF/um on the p-well inside the 1.05 um ring) and no leakage, sized from the well list that the layout script writes. Its zero-bias value is checked against ngspice in ``tests/wells.test``. The leakage left out is small: the kit's isolbox alone gives 38 pA for both wells at ff_hot and 1.32 V (an operating point of the model without the circuit), against 0.233 uA of power-down current.

A wider current source M4 did not come for free. On the schematic with the wells (``stack``, code 7), M4 had 72.7 mV of VDS - VDSAT at ss_hot and 65.7 mV at ss_cold at 128 um, 97.1 and 90.5 mV at 192 um, and 112.2 and 106.3 mV at 256 um, so even twice the width leaves the 150 mV budget open. On the redrawn core at 256 um S3 carried 148 fF of wiring instead of 120 fF, and ss_hot then needed code 7 for 8.85 dB against code 4 for 9.14 dB at 128 um (Rf 2.4 kohm, Lcs 2.7 nH). S3 is not the quiet node that the plan took it for at 10.6 GHz, so M4 stays at 128 um and ``stack_m4_margin`` stays in ``signoff/pending``.

On the redrawn core the feedback first ran at 1.9 kohm with Lcs at 2.95 nH and M4 at 256 um. The low edge then stood 1.4 to 2.3 dB above the top one, so a narrow coil search (Lin 4.5 and 5, Lcg 4.6 and 5, Lpk 2.6 to 3.1, Lcs 2.6 to 2.9 nH) was run at ss_hot on code 4 and at tt on code 0, with 4.8 kohm of feedback. Lcs at 2.7 nH with the other coils unchanged gave 9.45 dB at ss_hot against 9.00 dB at 2.6 nH and 9.07 dB at 2.95 nH, with S11 at -10.3 dB, and it was kept. These search runs and the 256 um run above still carried the kit's isolbox, which gives the same small-signal figures as the diode within 0.01 dB where both were run (9.14 dB at ss_hot on code 4). The feedback was then swept on the redrawn core with the well junctions in and Lcs at 2.7 nH:

.. list-table::
   :header-rows: 1

   * - Rf (rppd 0.5 um wide)
     - tt, lowest and highest S21
     - tt, NF
     - ss_hot, code and lowest S21
     - ss_hot, S21 at 10.6 GHz
     - ss_hot, NF
   * - 3.5 um, 1.92 kohm
     - 11.48, 16.58 dB
     - 4.25 dB
     - 5, 9.10 dB
     - 9.10 dB
     - 5.18 dB
   * - 4 um, 2.17 kohm
     - 11.62, 17.10 dB
     - 4.19 dB
     - 4, 9.07 dB
     - 9.07 dB
     - 5.20 dB
   * - 4.5 um, 2.43 kohm
     - 11.72, 17.53 dB
     - 4.15 dB
     - 4, 9.14 dB
     - 9.14 dB
     - 5.15 dB
   * - 5 um, 2.68 kohm
     - 11.80, 17.89 dB
     - 4.11 dB
     - 4, 9.21 dB
     - 9.21 dB
     - 5.11 dB
   * - 6.5 um, 3.44 kohm
     - 11.95, 18.70 dB
     - 4.04 dB
     - 3, 9.10 dB
     - 9.18 dB
     - 5.10 dB
   * - 8 um, 4.20 kohm
     - 12.04, 19.26 dB
     - 3.99 dB
     - 3, 9.19 dB
     - 9.26 dB
     - 5.05 dB
   * - 12 um, 6.23 kohm
     - 12.16, 20.15 dB
     - 3.92 dB
     - 2, 9.01 dB
     - 9.19 dB
     - 5.06 dB

The row that stops the feedback is ``trim_code_kept_mismatch``. Over the ten samples at ss_hot and ss_cold, 1.92 kohm left sample 5 at ss_hot keeping code 7, while 2.17 kohm keeps every sample on code 6 or lower at 9.04 dB or more, and 2.43 kohm on code 5 or lower. Rf is 2.17 kohm, the most feedback that the kept-code row allows. With it the band at tt spans 5.5 dB, against 12.5 dB on the first drawn core (11.32 to 23.79 dB), and the noise figure at ss_hot stays 0.3 dB under its row.

Layout missing on a fresh clone
-------------------------------

On a fresh clone ``make``, ``make rf`` and ``make test`` stopped with "there is no file build/layout/lna_core.gds", because only ``.ci/run`` built the layout before the benches. The GDS is now a file target of the Makefile, rebuilt when ``layout/lna_core.tcl`` or a block file in ``circuits/`` is newer, and every bench, test and record target depends on it. ``make layout`` still rebuilds it unconditionally.

Stop time of the window at the gain peak
----------------------------------------

The first ``p1db_peak`` run at tt stopped with "waveform does not cover the window 1.3e-08 to 1.8e-08 s". Thirteen nanoseconds plus 19 cycles at 3.8 GHz come to 1.8000000000000002e-8 s in floating point, while wrdata printed the last sample at ten digits as 1.8e-8 s. The window's stop time is now rounded to ten significant digits before the transient is run, so the last sample and the stop time agree.

Series peaking at the CS drain
------------------------------

With the feedback at 2.17 kohm every slow mismatch sample kept code 4 to 6, and the top codes add about 0.1 dB each at ss_hot. M2's drain, both plates of Cc and the follower's gate shared CSD, which set the gain at 10.6 GHz. A fifth off-core coil, Lsp, now runs from CSD to a core pin BUFIN, where Cc's bottom plate lands. Lcs, Rd and Rf stay on M2's side. Taking Rf after Lsp would feed it back through Lsp's phase, which passes -90 degrees near 11 GHz.

Lsp was sized on a probe before the core was redrawn. The probe is the extraction of commit 9dac1cd with Cc's bottom plate, its 2.5 fF to G3 and 10 of CSD's 14.6 fF to VSS moved onto BUFIN, given to signoff as the core's extraction in a configuration outside ``signoff/``. Every run below is ``rf`` on that probe unless it names the redrawn core, with ten mismatch samples at ss_hot and ss_cold and the nominal part at tt. The kept code, S21 and NF at ss_hot and ss_cold are at the code that each sample keeps from trim insertion.

.. list-table::
   :header-rows: 1

   * - Lsp, Lcs, Rf
     - tt, lowest and highest S21
     - tt, NF
     - ss_hot, kept codes, S21, NF
     - ss_cold, kept codes, S21, NF
     - P-1dB at the kept code, ss_cold
   * - none, 2.7 nH, 2.17 kohm (9dac1cd, CI)
     - 11.62, 17.10 dB
     - 4.19 dB
     - 4 to 6, from 9.04 dB, 5.20 dB nominal
     - 4 to 6
     - -16.23 dBm
   * - 1.0 nH, 2.7 nH, 2.17 kohm
     - 12.32, 18.00 dB
     - 4.18 dB
     - 1 to 3, 9.01 to 9.27 dB, 5.32 to 5.40 dB
     - not run
     - not run
   * - 0.7 nH, 2.7 nH, 2.17 kohm
     - not run
     - not run
     - 2 to 4, 9.02 to 9.25 dB, 5.26 to 5.34 dB
     - not run
     - not run
   * - 0.5 nH, 2.7 nH, 2.17 kohm
     - 11.95, 17.53 dB
     - 4.19 dB
     - 2 to 4, 9.03 to 9.27 dB, 5.21 to 5.29 dB
     - 2 to 4, 10.98 to 11.32 dB, 3.63 to 3.72 dB
     - -16.65 dBm (code 3), -15.00 dBm at ff_cold
   * - 0.5 nH, 2.7 nH, 1.87 kohm (3.4 um)
     - 11.78, 16.87 dB
     - 4.26 dB
     - 3 to 5, 9.01 to 9.23 dB, 5.26 to 5.34 dB
     - not run
     - not run
   * - 0.5 nH, 3.0 nH, 2.17 kohm
     - 12.22, 18.55 dB
     - 4.14 dB
     - 2 to 4, 9.04 to 9.18 dB, 5.19 to 5.27 dB
     - not run
     - not run
   * - 0.7 nH, 2.4 nH, 2.17 kohm
     - 10.52, 16.50 dB
     - 4.25 dB
     - 7, 8.38 to 8.81 dB, 5.02 to 5.16 dB
     - not run
     - not run
   * - 0.5 nH, 2.7 nH, 2.17 kohm, redrawn core
     - not run
     - not run
     - 2 to 4, 9.00 to 9.29 dB, 5.21 to 5.31 dB
     - not run
     - not run
   * - 0.4 nH, 2.7 nH, 2.17 kohm, redrawn core
     - not run
     - not run
     - 2 to 5, 9.02 to 9.27 dB, 5.21 to 5.28 dB
     - not run
     - not run
   * - 0.45 nH, 2.7 nH, 2.17 kohm, redrawn core (f98eee2, CI)
     - 11.94, 17.50 dB
     - 4.19 dB
     - 2 to 4, 9.02 to 9.25 dB, 5.21 to 5.29 dB
     - 2 to 4, 10.97 to 11.28 dB, 3.63 to 3.72 dB
     - -16.61 dBm (code 3), -14.98 dBm at ff_cold

The trim keeps the lowest code that meets 9 dB at 1.08 V and 85 C, so S21 at ss_hot at the kept code always lands just over 9 dB, and any gain that Lsp frees turns into a lower code and less stack current. At 1.0 nH the samples keep codes 1 to 3 and NF at ss_hot reaches 5.40 dB. At 0.5 nH they keep codes 2 to 4, which leaves the trim a code to follow a low-current sample downward and three in reserve, and NF stays at or under 5.29 dB. The lowest in-band S21 at ss_hot then sits at 3.1 GHz, 0.4 dB under the figure at 10.6 GHz. Lsp was first set at 0.5 nH.

On the redrawn core (``rf`` at ss_hot, extracted, ten samples) 0.5 nH kept codes 2 to 4 but one sample read 5.31 dB of NF, 0.4 nH let one sample keep code 5 (NF 5.21 to 5.28 dB), and 0.45 nH keeps every sample on codes 2 to 4 with S21 of 9.02 to 9.25 dB and NF of 5.21 to 5.29 dB. Lsp is 0.45 nH. At ss_cold the samples keep the same codes with S21 of 10.97 to 11.28 dB and NF of 3.63 to 3.72 dB, and at tt the band runs from 11.94 to 17.50 dB with NF 4.19 dB (``rf``, extracted).

The band at tt was the last thing to spend gain on, and three attempts were made on the probe at 0.5 nH. Stronger feedback (1.87 kohm) took 0.7 dB off the peak at 3.7 GHz but moved the samples to codes 3 to 5 with NF up to 5.34 dB at ss_hot. A larger Lcs (3.0 nH) raised the low edge at tt and moved the ss_hot minimum to 10.6 GHz, but the peak rose by 1 dB. A larger Lsp with a smaller Lcs (0.7 and 2.4 nH) lowered the peak by 1 dB and left ss_hot under 9 dB on code 7. The peak is the lower mode of the CG tank, which Lsp does not reach, and the noise row at ss_hot stops the feedback. ``s21_flat_high`` stays printed as a missed stretch row.

Drawing BUFIN
-------------

BUFIN is a 2 um Metal5 pin on the lower edge that rises into Cc's bottom plate under its lower left corner. The VDD pin, the other end of Lcs, stands between CSD's pin and BUFIN, 10.5 um apart, because BUFIN placed beside CSD would have run under the VDD pin and along CSD's link to Rd. The Metal5 bus that ran from M2's drain into Cc's plate is gone, Rd now takes CSD from a Metal2 extension of M2's drain bus, and Rf's lower end drops to CSD on a 0.3 um Metal2 riser about 30 um long, in the gap between Rd's VDD stack and Cc. DRC and LVS passed on the first run. Three routes of the Rf riser were extracted (``signoff extract``):

.. list-table::
   :header-rows: 1

   * - Route
     - CSD
     - CSD to BUFIN
   * - Metal5 link to Rd
     - 18.02 fF
     - 0.42 fF
   * - Metal2 link to Rd, straight riser (kept)
     - 17.81 fF
     - 0.38 fF
   * - riser bent 1.5 um further from Cc
     - 18.33 fF
     - 0.28 fF

The straight riser was kept, because it gives CSD its lowest figure and the coupling across Lsp is under 0.4 fF in each. CSD fell from 29.9 to 17.8 fF, of which 8.1 fF is to S2 inside M2, and BUFIN carries 14.7 fF, mostly Cc's bottom plate to VSS.

The layout's cost at 10.6 GHz (``make wiring``, tt, code 0, extracted with Lsp at 0.45 nH) fell from 2.59 to 2.08 dB, still over the 1.5 dB budget. Removing the C lines of one net at a time gives back 0.67 dB for CSD, 0.42 dB for G3, 0.37 dB for BUFIN, 0.17 dB for CGD and 0.07 dB for G2, and removing G2IN's lowers the gain by 0.10 dB. Three attempts at the wiring budget are recorded: the reroute of the RF row (2.59 dB, "Drawing the isolated wells"), the split by Lsp (2.08 dB) and the three routes of the Rf riser above, within 0.6 fF of each other on CSD. What remains sits mostly inside the devices (CSD to S2 in M2, G3 to S3 in M3) and under Cc's plate, which no route can take away, so ``wiring_budget`` stays in ``signoff/pending``.

Coil drop at the ff_hot_lv crossing
-----------------------------------

``make crossings`` found the coils in the DC path dropping 20.78 mV on code 7 at ``ff_hot_lv`` (ff transistors, best-case passives, 1.08 V, 85 C), against the plan's 20 mV (``stack``, schematic). Lcs carries all of it, because Cc blocks BUFIN, and the drop is the series loss of the Q = 10 coil model (L w0 / 20, 4.9 ohm at 2.7 nH) times the 4.3 mA that the fast devices draw there on code 7. The part picks and keeps code 0 at this crossing. Three attempts were made, each run with ``stack`` of ``crossings/budgets.toml`` at ``ff_hot_lv`` and ``rf`` at ss_hot on the extraction with ten samples:

* Lcs at 2.6 nH: 20.02 mV, still over, and the ss_hot samples keep codes 4 to 6 (S21 9.00 to 9.19 dB, NF 5.12 to 5.18 dB), against 2 to 4 at 2.7 nH.
* Lcs at 2.5 nH: 19.26 mV, but the ss_hot samples keep codes 6 and 7 and one stays under 9 dB at 8.76 dB, so ``s21_fixed_code_mismatch`` fails.
* Lcs at 2.4 nH with Lsp at 0.7 nH (the probe of "Series peaking at the CS drain"): every ss_hot sample stays under 9 dB on code 7.

The coil's loss is set by the model's Q, so the drop falls only with Lcs, and Lcs sets the gain at 3.1 GHz at the slow corners. Lcs stays at 2.7 nH, and the case stands in ``signoff/pending``.

Model compression at the gain peak
----------------------------------

The model first compressed at one output level at every frequency, taken from the 6 GHz transients. At the CG tank's lower mode M2's gate swings far more for each volt of input than at 6 GHz, so the transistors compress 9.6 dB earlier at the peak (4.1 GHz) than at 6 GHz while S21 rises only 3.6 dB, and the model read 6 dB high there. The model bench now fits a second cubic at the frequency of the highest S21 of the picked code, in a window from 13 ns after a -46 dBm tone has matched .sp within 0.1 dB, and it does so in both ranges. Every figure in this section is from the schematic at tt, code 0, full range.

The first law put the output scale V (dB) on a straight line in S21 between the two anchors, clamped outside them. It met the peak, but a probe that bisected the transistors at more frequencies found it 10 dB high at 3.1 GHz and 8.7 dB high at 3.6 GHz, where S21 is at or under its 6 GHz value while the gate gain is still high. The model now reads a gate gain table (M2's gate over the incident wave, from an AC run at every code) and takes the earlier of two limits: the output stage at the larger anchor scale, and the gate limit on a straight line in gate gain between the anchors. Both anchors are met exactly by construction.

.. list-table:: Input P-1dB in dBm, transistors against the two laws (schematic, tt, code 0)
   :header-rows: 1

   * - GHz
     - 3.1
     - 3.6
     - 4.1 (peak)
     - 4.6
     - 5.1
     - 6.0
     - 8.6
     - 10.1
   * - Transistors
     - -19.71
     - -24.78
     - -25.69
     - -21.22
     - -18.00
     - -16.13
     - -17.65
     - -18.10
   * - Law on S21
     - -9.65
     - -16.08
     - -25.81
     - -22.58
     - -18.64
     - -16.17
     - -18.22
     - -16.39
   * - Law on the gate gain
     - -19.36
     - -24.02
     - -25.81
     - -22.94
     - -19.85
     - -16.17
     - -16.89
     - -16.25

At these eight frequencies the gate law is within 2 dB of the transistors, low by up to 1.9 dB between the peak and 6 GHz and high by up to 1.9 dB at 10.1 GHz, where the output stage alone is not what compresses. The transistors' P-1dB at the peak from the model bench's own bisection is -25.69 dBm, the same as the wider bisection of ``p1db_peak`` (-25.69 dBm).

On the drawn core with the low-power range (``model``, ``p1db``, ``p1db_lp`` and ``p1db_peak`` at tt, extracted) the model puts the full range's P-1dB at its 3.7 GHz peak at -24.38 dBm, against -24.28 dBm from the model bench's bisection and -24.29 dBm from ``p1db_peak``. At 6 GHz the model reads -14.47 dBm against -14.83 dBm in the full range and -17.30 against -17.29 dBm in LP. Only the points at 6 GHz and at the peak were bisected on the extraction.

With the planted fault (Lcs a decade low) the band peaks at 10.6 GHz, where the -46 dBm tone read 0.16 dB over .sp, and the bench stopped before it printed any figure, so ``model_s21_6g`` was not measured rather than failed. An untrusted window now leaves the model without its peak anchor and prints the offset, which rows ``model_peak_window`` and ``model_peak_window_lp`` judge, and the bench runs to the end. With the fault ``model_s21_6g`` reads -3.38 dB at tt (schematic).

Icarus 13 left an array element that was passed as a task's output argument unwritten, with no warning, and the LP code read 0. The parser now reads into a local and assigns it.

Layout scripts and the low-power range
--------------------------------------

We split the single layout script into one script a block before drawing the low-power range. ``layout/primitives.tcl`` holds ``core::grid``, ``core::rect``, ``core::vias`` and ``core::put``. ``layout/bias_pd.tcl`` holds the bias cell, ``layout/rf_row.tcl`` the size table and the RF blocks, and ``layout/lna_core.tcl`` the floorplan, the decoupling, the top cell and the GDS, well list and LEF writers. The split moved lines only. Built against the schematic of 871555c, the extraction of the split (``signoff extract signoff/lna_core.toml lna_core``) was identical line for line to that of the single script, with 425 devices and 436 capacitors. The planted fault of ``signoff/lna_core.toml`` now patches ``layout/rf_row.tcl``, and LVS still catches it.

The bias cell was then redrawn for the low-power range:

* The PMOS row still holds 65 units of 3 by 0.5 um, with their 3 by 0.13 um switches below them. XMB's 16 units became XMB (11) and XMBF (5), and XM4's 26 became XM4 (9) and XM4F (17), the split that the low-power sizing below settled on. The cell was first drawn with 6 and 10, 13 and 13, and only the unit counts in the leg table changed. The switches of XMBF and XM4F take LPS, and BASE, BASEF, OUT4 and OUT4F each have a bus of their own between the rows.
* The channel between the rows gained two buses and the switch channel one, so both PMOS rows and the upper tap moved up by 1.8 um. The cell grew from 110.8 by 74.3 um to 110.8 by 76.1 um, and its origin in the top cell moved down by 0.9 um to y = 156.1 um, so the core keeps its 340 by 232.2 um.
* The range buffer (XINL, XINS, XIPL, XIPS) stands at the right end of the two small rows, after ``pd_ctrl``. LP, LPB and LPS share channel levels with INJECT, SENSE and KICK in the NMOS row and with KICK, VBN and PDB in the PMOS row, which all end further left, so neither small row grew. The script stops with an error when two buses on one level come within 0.5 um.
* LP is the last pin of ``bias_pd``, at x = 57 um. Its Metal4 spine would have crossed the Metal4 strap from the VSS spine to the GB capacitor's bottom plate, so that link now runs on Metal5.
* The core's LP pin is on Metal2 at the right edge, above PD, TRIM2, TRIM1 and TRIM0 at y = 150.4 um. Its wire leaves ``bias_pd`` right of the bias supply risers and crosses none of them.

DRC, LVS (75 devices and 14 ports) and the LEF check passed on the first build of the redrawn cell, and ``signoff run signoff/lna_core.toml`` ends SIGNOFF PASS with the planted fault caught.

One failure was met in the build rather than in the layout. A Tcl error in a layout script (two buses overlapping on a shared level, provoked on a scratch copy) left ``make layout`` green, because Magic goes on to its prompt after a failed script and leaves with status 0 at the end of its input, and the GDS of the last good build stayed in place. The top script now catches every step, prints the trace and leaves with status 1, and it deletes the old GDS, well list and LEF before it builds. The RF row was not touched. Its extracted capacitance, the sum of each net's C lines in ``build/extracted/lna_core.spice``, is the same to 0.1 aF before and after the range:

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - RFIN
     - CGD
     - G2IN
     - G2
     - CSD
     - BUFIN
     - G3
     - S2
     - S3
     - FB
     - RFOUT
   * - Before the range (871555c)
     - 17.46
     - 18.05
     - 28.42
     - 19.28
     - 17.81
     - 14.73
     - 20.22
     - 51.35
     - 119.85
     - 14.70
     - 17.44
   * - With the range drawn
     - 17.46
     - 18.05
     - 28.42
     - 19.28
     - 17.81
     - 14.73
     - 20.22
     - 51.35
     - 119.85
     - 14.70
     - 17.44

The LEF view is Magic's ``lef write`` of the top cell without options. Each port becomes a pin with every shape of its net on it, and the rest becomes obstructions. The check reads 14 pins, a size of 340 by 232.2 um and no metal outside a PIN or OBS.

Low-power gain at ss_hot
------------------------

The first runs of the low-power range on the extraction miss its 6 dB row at ss_hot. ``rf --range lp`` (``signoff sim`` with ``--samples 0``, through a configuration outside ``signoff/`` that adds the bench) gives:

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Lowest S21
     - Highest NF
   * - extracted, tt
     - 2
     - 6.56 dB
     - 5.63 dB
   * - extracted, ss_hot
     - 7, no code meets 6 dB
     - 5.83 dB
     - 6.16 dB
   * - schematic, ss_hot
     - 7, no code meets 6 dB
     - 3.13 dB
     - 6.87 dB

In each run the lowest gain is at 3.1 GHz. The schematic misses by more than the extraction, and the full range on the same extraction at tt gives the README's figures (11.94 dB at code 0), so the shortfall comes from the range's bias currents rather than from the drawing. The layout does not set them and they were not changed, so the case stays open.

Sizing the low-power range
--------------------------

LP switches off some of XMB's 16 fixed stack units and some of the 26 buffer mirror units, and the trim legs keep their unit in both ranges. The first sizing kept 6 stack units and 13 buffer units, so that LP code 7 carried 13/16 of the full range's code 0 stack current. On the extraction of the Lsp core with the mirror units rewired in its netlist for LP (a probe, before the bias cell was redrawn), it missed two rows at once:

* ``lp_power`` at tt on code 7 was 8.56 mW (``power`` with lp = 1) against 8 mW.
* At ss_hot no code met 6 dB. Code 7 gave 5.83 dB at 3.1 GHz (``rf_lp``), with NF 6.16 dB.
* Input P-1dB at 6 GHz at ss_cold was -17.44 dBm on code 5 (``p1db_lp``), 5.6 dB inside the -23 dBm row.

An operating point of the same probe split the supply. At tt on code 7 in LP the stack took 2.42 mA and the buffer and bias 4.74 mA, so one buffer unit is about 0.34 mA and one stack unit about 0.15 mA. A sweep of the kept units on the probe (ngspice op and ac with 50 ohm at both ends, the well junctions added, outside the benches) then gave the gain that each costs:

.. list-table::
   :header-rows: 1

   * - Kept stack units
     - Kept buffer units
     - Power at tt, code 7 (mW)
     - Lowest S21 at ss_hot, code 6 (dB)
     - Lowest S21 at ss_hot, code 7 (dB)
   * - 6
     - 13
     - 8.59
     - 5.28
     - 5.83
   * - 8
     - 13
     - 8.96
     -
     - 6.77
   * - 6
     - 8
     - 6.69
     -
     - 4.79
   * - 10
     - 8
     - 7.42
     -
     - 6.10
   * - 11
     - 8
     - 7.59
     - 6.10
     - 6.34
   * - 12
     - 8
     - 7.77
     - 6.34
     - 6.54
   * - 10
     - 9
     - 7.80
     - 6.22
     - 6.48
   * - 9
     - 10
     - 8.01
     - 6.24
     - 6.55
   * - 10
     - 10
     - 8.19
     - 6.55
     - 6.81

A stack unit buys about twice the gain of a buffer unit for half the current, so LP keeps stack current and gives up buffer current down to what P-1dB at 6 GHz needs. Compression at 6 GHz is at the follower's output, so the input P-1dB falls with the buffer current, about 20 log of the current ratio. From -17.44 dBm with 13 units, 9 units leave about 3 dB and 8 units about 1 dB above -23 dBm at ss_cold. We first kept 10 stack units and 9 buffer units. With that sizing the same probe gave, with the benches (``signoff sim`` with ``extracted`` set to the rewired netlist, no mismatch samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - LP code
     - Lowest S21 (dB)
     - Highest S11 (dB)
     - Highest NF (dB)
     - K, mu
     - P-1dB at 6 GHz (dBm)
   * - tt
     - 0
     - 7.49
     - -11.87
     - 5.15
     - 32.2, 1.061
     -
   * - ss_hot
     - 6
     - 6.22
     - -11.09
     - 5.75
     - 29.1, 1.095
     -
   * - ss_cold
     - 2
     - 6.49
     - -11.66
     - 4.60
     - 33.5, 1.089
     - -19.58
   * - ff_hot
     - 0
     - 9.27
     - -11.96
     - 5.23
     - 28.7, 1.042
     -
   * - ff_cold
     - 0
     - 11.49
     - -11.92
     - 3.58
     - 26.3, 1.038
     - -16.94

The supply at tt on code 7 in LP was 7.78 mW, and ss_hot kept code 7 in reserve. Ten mismatch samples at ss_hot then showed that one code is not enough. The stack current at a fixed code spreads by about 13 % between samples, mostly from the M1r to M1 mirror, which is about one LP code at 1.4 codes a dB. Two samples found no code that meets 6 dB, at 5.49 dB (stack current 13 % under nominal) and 6.000 dB. ss_cold kept codes 0 to 5. Three sizings were run over ten samples at ss_hot, each with its own schematic and rewired netlist (``rf_lp``, extracted probe):

.. list-table::
   :header-rows: 1

   * - Kept stack, buffer units
     - Power at tt, code 7 (mW)
     - ss_hot codes picked
     - Lowest S21 over the samples (dB)
     - Samples under 6 dB
   * - 10, 9
     - 7.78
     - 4 to 7
     - 5.49
     - 2
   * - 12, 8
     - 7.77
     - 5 to 7
     - 5.99
     - 1
   * - 11, 9
     - 7.96
     - 4 to 7
     - 6.00
     - 0
   * - 11, 9, drawn
     - 7.96
     - 3 to 7
     - 5.78
     - 1

We keep 11 stack units and 9 buffer units. LP code 7 carries 18/16 of the full range's code 0 stack current and about 35 % of the buffer current. The last row is the drawn bias cell (``signoff sim signoff/keawideband.toml rf_lp`` at ss_hot, ss_cold and tt with ten samples each, extracted). Its extraction orders the devices differently, so ngspice draws other samples, and sample 8 at ss_hot draws 9.4 % less supply current at LP code 0 than the nominal part and reaches 5.78 dB on code 7. Every other sample at ss_hot picks code 3 to 6, and every ss_cold sample code 0 to 4. The supply on code 7 at tt is 7.96 mW, within 0.05 mW of 8 mW, so no unit can be added to either mirror in LP. With the gain that a unit buys at ss_hot (0.25 dB for a stack unit, 0.3 dB for a buffer unit at twice the current), the low sample needs about 0.3 mW more than ``lp_power`` allows. ``lp_s21_mismatch`` therefore stands in ``signoff/pending`` with these three sizings as its attempts. The nominal slow corners keep two LP codes in reserve, and a tt part picks LP code 0 at 6.70 mW (``rf_lp``, 5.58 mA at the VDD pin).

On the drawn core the input P-1dB at 6 GHz in LP at ss_cold is -19.58 dBm on the picked code 1 and -20.74 dBm on the kept code 5 (``p1db_lp``, extracted), against -23 dBm.

Two failures came up in the runs after the range was drawn:

* The first clean-clone ``.ci/run`` with the range (commit 3b07dcd) failed ``startup`` at every corner with "Too few parameters for subcircuit type lna". The start-up deck was the one testbench that still instantiated the macro without LP. It now drives LP from a parameter that follows the supply ramp, and the row ``lp_startup`` runs it with LP high (1.43 mA at ss_cold, extracted).
* ``make records`` ended with status 1 although every record was written, because ``signoff sim`` judges the tt-only row ``model_peak_compression`` at each corner asked for and reports it not measured. The records target no longer takes the model run's status, and ``records/model_records.tcl`` fails on any figure that it misses.

Range switch and wake-up in LP
------------------------------

Both failures below were met in the test waveforms of the ``lpswitch`` bench's measure.

* The final value of the rising LP edge is read at the start of the falling edge, 2200.1 ns into the run. The first test waveforms were sampled every 1 ns only, so that value was interpolated towards the sample at 2201 ns, which had already moved with the falling edge. The stack then read 0.3795 of its full value instead of 0.375, and the rising edge settled 14 ns early. The test waveforms now also carry a sample at each edge, as ngspice does at the corners of a PWL source.
* The first test waveforms stopped at their last 1 ns sample, 3700 ns, short of the run's stop time of 3700.2 ns, and the measure refused them as not spanning the falling edge. They now end on the first sample at or after the stop time. The stop time itself came to 3.7001999999999997e-6 s in floating point, and a run's last sample, printed at ten digits, can fall a rounding step short of such a value, as it did for the window at the gain peak. The bench's edge and stop times are therefore rounded to ten digits before the deck is written.
