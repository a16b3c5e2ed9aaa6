# keawideband

keawideband is a low-noise amplifier macro for a UWB receiver, covering 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer. It is built on IHP SG13G2 with sg13_lv MOS, rppd, rsil and cap_cmim, at 1.2 V (1.08 to 1.32 V, -40 to 85 C), and has a power-down pin with a defined wake-up.

A common-gate stage sets the wideband input match, and a common-source stage stacked on the same current supplies the gain, so the gain stage costs no current of its own. The CS load is a coil damped by a parallel rppd resistor, so no resistor carries the stacked current, and its source resistor (rsil, bypassed) drops 15 mV at tt. Shunt feedback from the CS drain through 2.2 kohm and 1 pF to the peaking node damps the CG tank's peak below the band. A series coil Lsp parts the CS drain (CSD) from the follower's input (BUFIN), so that M2's drain capacitance and the follower's are no longer one node at the top of the band. M2 and the follower M3 stand in isolated p-wells with their bulks on their sources, so neither loses headroom or gain to body effect. A source follower drives the mixer, which a 50 ohm port stands in for. The macro makes its own bias from a beta-multiplier reference with start-up, a 3-bit pin trim of the stack current and power-down clamps. The five coils are lumped Q = 10 models outside the core.

```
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
          LP turns off 5 of 16 fixed stack units and 17 of 26 buffer units
pd_ctrl:  PD inverter, GB header, clamps on VBP, VBN, VB1, VB4 and GB
```

## Blocks

| Block | File | Contents |
|---|---|---|
| Macro | `circuits/lna.spice` | core and the coils Lin, Lcg, Lpk, Lcs, Lsp |
| Coil | `circuits/coil.spice` | lumped Q = 10 model (not drawn) |
| Core | `circuits/lna_core.spice` | the five blocks and 24 pF of supply decoupling |
| Common-gate stage | `circuits/cg_stage.spice` | M1, mirror diode M1r, VB1 filter |
| Common-source stage | `circuits/cs_stage.spice` | M2 in its isolated p-well, C1, R1, Rs2, Cs2, Cmid, Rd, feedback Rf and Cf |
| Output buffer | `circuits/out_buffer.spice` | M3 in its isolated p-well, M4, its mirror diode, Cc, Rb, Cout |
| Bias | `circuits/bias_gen.spice` | beta multiplier, start-up, trim legs, mirror outputs, range buffer and the legs that LP turns off |
| Power-down | `circuits/pd_ctrl.spice` | PD inverter, GB header, bias clamps |

Every MOS takes its junction areas from the kit's rule for `ng` when `as` and `ad` are left at zero. An operating point at tt shows M1 with AD of 17.5 um2 and 17.7 fF of drain junction capacitance. The block files carry no wire loads, because the drawn core brings its own extracted capacitance. Magic extracts no junction for the isolated p-wells, so `make layout` also writes `build/layout/lna_core.wells` with each well's size, and every command bench adds a diode with the capacitance of the kit's isolbox at that size (about 115 fF on S2 and 170 fF on S3 at zero bias). The plain decks (`power`, `pdown`, `startup`, `core`) run without it.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input; every figure is with a DC-coupled 50 ohm source |
| RFOUT | out | output into the mixer (50 ohm in the benches) |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V, fed through 0.5 nH and 0.5 ohm in every bench |
| PD | in | power-down, asserted high |
| TRIM2..TRIM0 | in | stack current trim, (16 + code)/16 of nominal, or (11 + code)/16 with LP |
| LP | in | low-power range, asserted high, static like the trim pins |

The core has five more pins on its lower edge, for the coils of the macro:

| Core pin | Coils | Net |
|---|---|---|
| CGD | Lcg, Lpk | M1's drain |
| G2IN | Lpk | C1's bottom plate and Cf, M2's gate side |
| MID | Lcg | the stack's middle node, bypassed by Cmid |
| CSD | Lcs, Lsp | M2's drain with Rd and Rf |
| BUFIN | Lsp | Cc's bottom plate, the follower's input |

## Results

`doc/datasheet.rst` holds every row with its limit and its figure at every corner in both ranges, from the extracted core with the schematic beside it at tt, the model's figures and agreement, the records, and the plots. Each of its figures names the run that made it. The summary below is the worst corner of each binding row and of its low-power counterpart, extracted, from `signoff run signoff/keawideband.toml` in `.ci/run` on a clean clone of commit 8729757. Every command bench adds the junction of the isolated wells to the extraction (see Blocks). The low-power rows are the project's own, not the specification's.

| Row | Full range, limit | Full range, worst corner | Low-power range, limit | Low-power range, worst corner |
|---|---|---|---|---|
| S21, lowest in band, after trim | at least 9 dB | 9.12 dB at ss_hot (code 3) | at least 6 dB | 6.22 dB at ss_hot (LP code 5) |
| S11, highest in band | at most -7 dB | -10.16 dB at ff_cold | at most -7 dB | -11.09 dB at ss_hot |
| Noise figure, highest in band | at most 5.5 dB | 5.26 dB at ss_hot | at most 6.5 dB | 5.75 dB at ss_hot |
| Input P-1dB at 6 GHz | at least -20 dBm | -16.61 dBm at ss_cold (kept code 3) | at least -23 dBm | -19.58 dBm at ss_cold (LP code 1) |
| Supply power, code 7 | at most 20 mW at tt | 14.85 mW | at most 8 mW at tt | 7.96 mW |
| Power-down current (LP low) | at most 2 uA at ff_hot | 0.238 uA | | |
| Wake-up | at most 300 ns | 135.2 ns at ss_cold | at most 300 ns | 157.7 ns at ss_cold |
| Range switch, either LP edge | | | at most 300 ns | 81.0 ns at ss_hot |
| K and mu, 0.1 to 20 GHz | above 1 | 20.25 and 1.022 at ff_cold | above 1 | 24.87 and 1.038 at ff_cold |
| Stack current after a slow supply ramp | at least 1 mA | 1.97 mA at ss_cold | at least 1 mA | 1.43 mA at ss_cold |
| Model against transistors, S21 at 6 GHz | at most 0.7 dB | 0.075 dB at ff_cold | at most 0.7 dB | 0.048 dB at ff_cold |
| Model against transistors, P-1dB at the gain peak | at most 1 dB at tt | 0.095 dB | | |
| S21 over 10 mismatch samples | at least 9 dB at the kept code (tt, ss_hot, ss_cold) | 9.01 dB at ss_hot | at least 6 dB (ss_hot, ss_cold) | 5.78 dB at ss_hot on LP code 7, missed |
| Kept code over 10 mismatch samples at ss_hot and ss_cold | at most 6 | 1 to 6 | | |
| NF at the kept code over 10 mismatch samples at ss_hot and ss_cold | at most 5.5 dB | 5.29 dB at ss_hot | | |
| Ring-down after a step at RFIN, code 7 | ratio at most 0.1 | 3.2e-4 at ss_cold | ratio at most 0.1 | 4.8e-4 at ss_cold |

The part keeps one code for each range from the same insertion at 1.08 V and 85 C. On the kept LP code the input P-1dB at ss_cold is -20.74 dBm (LP code 5), a figure that the bench prints and no row judges. One of the ten ss_hot samples in LP (sample 8, 9.4 % under the nominal supply current at LP code 0) finds no LP code that meets 6 dB, so `lp_s21_mismatch` stands in `signoff/pending` (see Status).

The band at tt on code 0 runs from 11.94 dB (3.1 GHz) to 17.50 dB (3.7 GHz), with the noise figure at most 4.19 dB, and in LP on code 0 from 8.13 to 13.91 dB (3.8 GHz) with 4.95 dB. The stretch rows print 11.94 dB against at least 11.2 dB (met), 17.50 dB against at most 14.8 dB (missed) and 4.19 dB against at most 4.3 dB (met). At tt LP takes the supply at code 0 from 13.74 to 6.70 mW. Over the ten slow mismatch samples in the full range the parts keep codes 1 to 6 with S21 of 9.01 to 9.30 dB and NF of 5.19 to 5.29 dB at ss_hot. The drawn bias cell with the low-power legs orders the extracted devices differently, so ngspice draws other samples than before the range, when the slow samples kept codes 2 to 4.

The stack at code 7 in the full range, from the `stack` bench of `signoff run signoff/budgets.toml` in the same `.ci/run` (schematic, because the margins are device quantities):

| Figure | Budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| M1 VDS - VDSAT | 120 mV | 164 mV | 74 mV | 73 mV | 242 mV |
| M4 VDS - VDSAT | 150 mV | 165 mV | 66 mV | 73 mV | 253 mV |
| Rs2 drop | 30 mV | 15.0 mV | 9.3 mV | 14.8 mV | 21.3 mV |
| Coil drop (Lcs, Lsp) | 20 mV at 1.08 V | | 12.7 mV | 13.6 mV | |
| Trim legs VSD - VDSAT | 100 mV | 290 mV | 173 mV | 162 mV | 405 mV |

The Rs2 drop, the coil drop and the trim legs meet their budgets at every corner where they are judged and gate CI. Lsp carries no DC, because Cc blocks BUFIN, so Lcs carries the whole coil drop. The isolated wells gave M1 and M4 about 30 mV each at the slow corners, but both margins still miss their budgets there and stand in `signoff/pending` with their attempts. A wider M4 costs more gain at 10.6 GHz than the top codes buy back.

## Layout

The core is drawn in batch Magic from the kit's device generators by four scripts in `layout/`, one procedure a block. `make layout` writes `build/layout/lna_core.gds`, the well list `build/layout/lna_core.wells` and the LEF view `build/layout/lna_core.lef`.

| Script | Draws |
|---|---|
| `layout/primitives.tcl` | rectangles, vias and cell placement on the 5 nm grid, used by the other three |
| `layout/bias_pd.tcl` | the bias and power-down cell `bias_pd` (`bias_gen` with its range buffer, and `pd_ctrl`) |
| `layout/rf_row.tcl` | the RF blocks (`cg_stage`, `cs_stage`, `out_buffer`) and their size table |
| `layout/lna_core.tcl` | the top cell with its floorplan, decoupling, straps, bias tracks and pins, which sources the other three and writes the GDS, the well list and the LEF |

The core is 340 by 232.2 um, an area of 78,948 um2 (`lna_core.area_um2`). The five coils stay outside it. At 5 nH or less each, with about 150 um of diameter, they are estimated at 0.11 mm2 together.

![Layout of lna_core](doc/lna_core_layout.png)

The plot is made by `make layout-plot` (Magic under Xvfb, from the built GDS).

- The RF row stands on the lower edge, which faces the coils, in signal order: RFIN, M1 with M1r at the end of its fingers, CGD dropping from the end of M1's drain bus, C1 with G2IN under it, MID, M2 with CSD at the end of its drain bus, VDD with Rd, Cc with BUFIN under its lower left corner, M3 beside M4 with M4r at the end of M4, Cout and RFOUT. The coil pins and RFOUT are labelled on metal in the top cell, on Metal5 (G2IN, CSD, BUFIN) or TopMetal1 (RFIN, CGD, MID, VDD, RFOUT). Lsp joins CSD and BUFIN outside the core, with the VDD pin between them. Cc stands between BUFIN and M3's gate, and M3 and M4 share their lower bus (S3).
- Cf stands above M2 beside C1's corner, so that G2IN reaches its top plate on a short TopMetal1 link, and Rf stands just above Cc's upper left corner. CSD runs from M2's drain bus on Metal2 to Rd and then up a 0.3 um Metal2 riser to Rf's lower end, in the gap between Rd's VDD via stack and Cc. No CSD wire runs under or over Cc's plates, because any coupling from CSD to BUFIN bypasses Lsp. The floorplan keeps room for Cf up to 32 um square, Rf up to 6 um long and M4 up to 256 um (it is 128 um), and every device is drawn from the size table at the head of `layout/rf_row.tcl`.
- Each transistor has its own substrate ring. M2 and M3 stand in isolated p-wells, with the ring on their own source (S2, S3) and an NWell ring with its n+ tap on VDD around it. The RF row's script draws the nBuLay and the NWell ring itself, because the kit's `deep_nwell_draw` leaves only 0.365 um of NWell inside the nBuLay. Measured from the ring's outer active edge, the NWell starts at 0.4 um, the n+ tap lies at 0.8 to 1.24 um, the nBuLay ends at 1.45 um and the NWell at 1.85 um, which meets nmosi.b, .c and .d. The well's tap is a plain ptap, not butted to n+, so nmosi.f and .g do not apply.
- Above the RF row, the bias tracks (IB1, VB1, IB4, VB4, GB) run on Metal2 under a Metal5 VSS strap, next to a TopMetal1 VDD strap. The bypass row (Cb1, Cs2, Cmid, Cb4 and one decoupling plate) stands on the straps. The other three decoupling plates and the bias cell form the top row, with the bias cell in the right corner. S2 and MID rise to Cs2 right of Cf, under the VDD pin's TopMetal1.
- In the bias cell the PMOS reference, mirror, trim legs and low-power legs are 3 um units in one interleaved row of 65 (XMP1 8, XMP2 8, XMB 11, XMBF 5, XM4 9, XM4F 17, XML2 4, XML1 2, XML0 1) with their source switches in a second row of the same order, XMN1 and XMN2 form one mirrored row of 5 um units, and every row has a dummy at each end. The switches of XMBF and XM4F take LPS from the range buffer, which stands at the right end of the small device rows. The bias cell is 110.8 by 76.1 um.
- The control pins PD, TRIM2, TRIM1, TRIM0 and LP are labelled on Metal2 at the right edge, 1.6 um apart from y = 144 um upward, in that order.
- A MIM's top plate is its first terminal in the schematic. C1, Cc and Cout have their bottom plates on the driven side (G2IN, BUFIN, S3). Cf has its top plate on G2IN and its bottom plate on FB, behind Rf.
- Magic writes rppd without EXTBlock (111/0), so the top script adds one rectangle per rppd to the written GDS.
- Every script draws with the primitives of `layout/primitives.tcl`: `core::rect`, `core::vias` and `core::put` on the 5 nm grid of `core::grid`.

`signoff/lna_core.toml` (kind analog) checks DRC with the kit's KLayout deck, LVS with netgen and the LEF view against the layout, all clean, and runs the `core` bench on the extracted core at every corner. Its planted fault leaves out the via from M1's gate to VB1 and is caught by LVS.

The LEF view is written by Magic's `lef write` from the drawn core. Each of the 14 ports is a pin that carries the whole of its net, in the order of the schematic's port list and with its direction and use (VDD power, VSS ground, the RF and coil pins analog, the control pins signal), and every other shape is an obstruction.

Magic extracts each finger of M2 and M3 with its isolated p-well as the bulk net (`xcs_s2`, `xbuf_s3`) and adds no diode or other device for the wells. The junction capacitance of the p-well to the nBuLay and the NWell ring is therefore not in the extracted netlist. It lands on S2 and S3, and the command benches add it from the well list.

Extracted capacitance of the RF nets, the sum of their capacitors in `build/extracted/lna_core.spice`:

| Net | RFIN | CGD | G2IN | G2 | CSD | BUFIN | G3 | S2 | S3 | FB | RFOUT |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Capacitance (fF) | 17.5 | 18.1 | 28.4 | 19.3 | 17.8 | 14.7 | 20.2 | 51.4 | 119.9 | 14.7 | 17.4 |

The wiring budget allows 30 fF on each high-impedance net (CGD, G2IN, G2, CSD, BUFIN and G3), and each holds it. Of the 17.8 fF on CSD, 8.1 fF goes to S2 inside M2 and 5.8 fF to VSS. BUFIN carries Cc's bottom plate, which puts 10.2 fF of its 14.7 fF on VSS. CSD couples to BUFIN by 0.4 fF. G3 carries 8.4 fF to S3 inside M3, which the follower bootstraps, and 2.5 fF to BUFIN at the edges of Cc. S2, S3, RFIN and RFOUT are low-impedance nodes and are reported only. S3 carries the bottom plate of Cout and the drain of M4. None of these figures holds the well junctions, which the benches add.

The layout's cost is S21 at 10.6 GHz at tt on code 0, the extraction against the same extraction with its C lines removed (the MIM capacitors stay). It is 2.08 dB (12.43 against 14.52 dB), over the budget's 1.5 dB, so the wiring budget stands in `signoff/pending`. Before BUFIN was drawn it was 2.59 dB. For each budget net `make wiring` also prints the gain at 10.6 GHz that removing that net's C lines alone gives back:

| Net | CGD | G2IN | G2 | CSD | BUFIN | G3 |
|---|---|---|---|---|---|---|
| Gain without its C lines (dB) | +0.17 | -0.10 | +0.07 | +0.67 | +0.37 | +0.42 |

A capacitor between two budget nets leaves with either net, so these figures do not add up to the layout cost. Both tables are from `make wiring` (extracted, with the well junctions in every run, Lsp at 0.45 nH).

Inner nets of the extracted core keep their schematic names, flattened and in lower case: nets of `lna_core` by their own name (`v(xlna.xcore.vbn)`) and nets inside a block as instance and net (`v(xlna.xcore.xcs_s2)`). Devices are renumbered, so the benches take currents from branches outside the core.

## Trim

`trim/trim.tcl` is the production trim procedure. It reads a table of code against the lowest in-band S21 and returns the lowest code that meets the gain row, in any order of lines. The row is 9 dB unless another is given, and the low-power range uses 6 dB. A missing or garbled table, or a row that is not a number, is an error. When no code meets the row it returns the highest-gain code with a flag, and the caller reports that code's figures.

```
tclsh trim/trim.tcl TABLE            # full range, 9 dB; prints: code N s21_min_db X met 0|1
tclsh trim/trim.tcl --row 6 TABLE    # low-power range
```

The benches pass the row of their range (`bench::gain_row`). A part is trimmed once in each range, at the same insertion conditions, and keeps both codes. The gain at a code depends on the supply network and on the source at RFIN, so a part is trimmed with the supply and the source that it runs with. A code picked on a stiffer supply or a DC-coupled tester port can fall below 9 dB when the part then runs through the package or behind a coupling capacitor.

Trim insertion is at 1.08 V and 85 C, where the gain at a fixed code is lowest, so the code that a part keeps holds over the supply and temperature range. The `rf` bench picks a code at the corner itself and also at insertion conditions, for the same process and mismatch sample, and reports the figures of both codes at the corner's own supply and temperature. The `*_fixed` figures are judged by the project rows `s21_fixed_code`, `s11_fixed_code`, `nf_fixed_code` and the two stability rows. The `p1db` bench does the same, and its `ip1db_fixed_dbm` is judged by `p1db_fixed_code`. Where both codes agree, the kept code takes the picked code's figure without further transients.

## Tools and commands

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each figure against the limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`. There are three configurations. `signoff/keawideband.toml` holds every row of the specification on the extracted core. `signoff/lna_core.toml` checks DRC and LVS of the drawn core and its own gain row. `signoff/budgets.toml` keeps the five blocks as schematics for the stack and bias margins, which are device quantities.
- ngspice 45 with OSDI and the IHP SG13G2 kit under `$PDK_ROOT`.
- Magic 8.3 for the layout, with the kit's KLayout and netgen decks that `signoff` runs.
- tclsh 8.6 with tcltest, and GNU make.
- Icarus Verilog (`iverilog -g2012`, `vvp`) for the model. This machine has Icarus 13 first on the path, and the model and its testbench also compile and pass with Debian's Icarus 12, which `.ci/run` installs.
- gnuplot for the datasheet plots (Debian's gnuplot-nox, with its pngcairo terminal), outside CI.

| Command | Does |
|---|---|
| `make` | every bench of `keawideband` and `budgets` at tt, printing the figures and the rows they meet or miss |
| `make CORNER=ss_hot` | the same at another corner |
| `make rf`, `make stack` | one bench |
| `make layout` | the drawn core, `build/layout/lna_core.gds`, with its well list and LEF view |
| `make layout-plot` | `doc/lna_core_layout.png` from the built GDS (needs Debian's xvfb and netpbm) |
| `make crossings` | every bench once at the crossings of `crossings/corners.toml`, outside CI, recorded in `doc/crossings.rst` |
| `make coil-search` | S21 and S11 at tt for 300 coil sets, outside CI, recorded in `doc/design_notes.rst` |
| `make model` | the model bench at tt: tables and transients in both ranges on the extracted core, the parameter file, the model's testbench |
| `make records` | the model bench at the five corners, the model's compression records in both ranges, and the extracted core's input P-1dB at its gain peak and at 6 GHz in both ranges (tt and the slow corners), written into `doc/records_model.rst`, outside CI |
| `make wiring` | the extracted capacitance of the RF nets, the layout's cost at 10.6 GHz and the part of it on each budget net, at tt, outside CI |
| `make iip3` | the extracted two-tone IIP3 at 6 GHz at tt and the slow corners, with the `p1db` bench at the same corners for the tone levels' headroom, written into `doc/records_iip3.rst`, outside CI |
| `make admittance` | the admittance of G2 and BUFIN from 0.1 to 40 GHz at tt, ff_hot and ff_cold, at code 7 and the picked code, written into `doc/records_admittance.rst`, outside CI |
| `make plots` | the datasheet plots in `doc/plots/` from a whole sign-off run (`SIGNOFF_RUN=`) and the records |
| `make test` | the Tcl tests (the model's Icarus testbench among them), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make, Tcl and Icarus Verilog from Debian, builds the layout, runs `make test` and prints `signoff/pending`. On the eight cores of this machine `.ci/run` took 20 min 25 s (1225 s) on a clean clone of commit 8729757 placed beside `shared/`, with CI=true and an empty HOME: the layout, 323 Tcl tests, and the three configurations, with the lock check passed in each. `budgets` and `lna_core` end SIGNOFF PASS. `keawideband` ends SIGNOFF OPEN, because its one failing row, `lp_s21_mismatch`, is on the pending list. In that run each bench took, on the extracted core, from the first to the last file of its run folder: `rf` and `rf_lp` 4 to 13 s a corner or sample, `ringdown` and `ringdown_lp` 21 to 25 s, `wake` 26 to 36 s, `wake_lp` 20 to 22 s, `lpswitch` 16 to 17 s, `p1db` 150 to 155 s a corner and 303 s at ss_cold, where the kept code differs from the picked one, `p1db_lp` 126 to 146 s and 259 and 274 s at ss_cold and tt, where the kept LP code differs, and `model`, which runs both ranges and fits the gain peak, 337 to 520 s a corner. The planted coil fault took 508 s in the model bench and 13 s in `rf`. The run of commit f98eee2, before the low-power range and the model's fit at the gain peak, took 9 min 17 s. A second `.ci/run` on a clean clone of commit 89119ae, which changed only documents, plots and the records target after 8729757, was green in 19 min 43 s in the same way, and every figure in `spec/values.csv` of `keawideband` and `budgets` came out the same as in the 8729757 run. A third, on commit 2d450b0 after the rf and p1db benches took their log start from `bench::begin`, was green in 20 min 50 s with the same figures again. A fourth, on commit a746e9e, which changed only the datasheet, this README and the design review, was green in 22 min 16 s (1336 s) with the same three sign-off results and the same pending list; its `spec/values.csv` was not compared with the earlier runs.

## Status

The whole circuit is built as transistors, the core is drawn with M2 and M3 in isolated p-wells, the BUFIN pin and the low-power range, and passes DRC, LVS and the LEF check, and every row is judged on its extraction. Every binding row holds at every corner, and over ten mismatch samples at each slow corner every part keeps a code from 1 to 6, meets 9 dB there and keeps its noise figure at or under 5.29 dB. The low-power range meets every one of its rows at every corner without mismatch. A step at RFIN rings down at RFOUT at every corner in both ranges. The real-number model carries both ranges and compresses at the gain peak as the transistors do, and its planted circuit fault (the CS load coil typed a decade low) is caught by the model's gain row and by `s21`.

These stand open in `signoff/pending`, each with its best figure:

- The low-power trim reach over mismatch (`lp_s21_mismatch`). One of ten samples at ss_hot finds no LP code that meets 6 dB (5.78 dB on code 7), and the 8 mW of `lp_power` leaves no unit to add. Three sizings are recorded as its attempts (Low-power trim reach, attempts 1 to 3).
- The M1 and M4 headroom budgets at the slow corners and the wiring budget (the layout costs 2.08 dB at 10.6 GHz against 1.5 dB), each with three attempts, and the mirror legs at the ss_bcs_hot crossing and the coil drop at the ff_hot_lv crossing, on code 7, which the part does not keep there.
- The stretch row `s21_flat_high`, 17.50 dB at tt. The peak is the CG tank's lower mode, which Lsp does not reach, and the noise figure of the slow samples stops more feedback.
- The junction of the isolated wells, which Magic does not extract. The command benches add it, and the plain decks (`power`, `pdown`, `startup`, `core`) run without it (a `tool:` row).
