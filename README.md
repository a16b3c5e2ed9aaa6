# keawideband

keawideband is a low-noise amplifier macro for a UWB receiver, covering 3.1 to 10.6 GHz with at least 9 dB of trimmed gain into the on-chip mixer. It is built on IHP SG13G2 with sg13_lv MOS, rppd, rsil and cap_cmim, at 1.2 V (1.08 to 1.32 V, -40 to 85 C), and has a power-down pin with a defined wake-up.

A common-gate stage sets the wideband input match, and a common-source stage stacked on the same current supplies the gain, so the gain stage costs no current of its own. The CS load is a coil damped by a parallel rppd resistor, so no resistor carries the stacked current, and its source resistor (rsil, bypassed) drops about 30 mV. A source follower drives the mixer, which a 50 ohm port stands in for. The macro makes its own bias from a beta-multiplier reference with start-up, a 3-bit pin trim of the stack current and power-down clamps. The four coils are lumped Q = 10 models outside the core.

```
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
```

## Blocks

| Block | File | Contents |
|---|---|---|
| Macro | `circuits/lna.spice` | core and the coils Lin, Lcg, Lpk, Lcs |
| Coil | `circuits/coil.spice` | lumped Q = 10 model (not drawn) |
| Core | `circuits/lna_core.spice` | the five blocks and 24 pF of supply decoupling |
| Common-gate stage | `circuits/cg_stage.spice` | M1, mirror diode M1r, VB1 filter |
| Common-source stage | `circuits/cs_stage.spice` | M2, C1, R1, Rs2, Cs2, Cmid, Rd |
| Output buffer | `circuits/out_buffer.spice` | M3, M4, its mirror diode, Cc, Rb, Cout |
| Bias | `circuits/bias_gen.spice` | beta multiplier, start-up, trim legs, mirror outputs |
| Power-down | `circuits/pd_ctrl.spice` | PD inverter, GB header, bias clamps |

Every MOS takes its junction areas from the kit's rule for `ng` when `as` and `ad` are left at zero. An operating point at tt shows M1 with AD of 17.5 um2 and 17.7 fF of drain junction capacitance. The block files carry no wire loads, because the drawn core brings its own extracted capacitance.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input |
| RFOUT | out | output into the mixer (50 ohm in the benches) |
| VDD, VSS | supply | 1.2 V nominal |
| PD | in | power-down, asserted high |
| TRIM2..TRIM0 | in | stack current trim, (16 + code)/16 of nominal |

## Results at typical

Every figure below is from the schematic, with all five blocks as transistors and the coils as lumped models, made while the block files still carried an estimated 10 fF wire load on each RF net. The tt column was made by `make` (`signoff sim signoff/keawideband.toml BENCH --corner tt`, at 1.2 V and 27 C), and the worst-corner column by a whole `signoff run signoff/keawideband.toml` over the five corners. Gain rows are after trim. What is not yet met at every corner stands in `signoff/pending`.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| S21, lowest in band (`gain_typical`, `s21`) | at least 9 dB | 11.98 dB (code 0) | 9.27 dB at ss_hot (code 2) |
| S21 over 10 mismatch samples at tt (`s21_mismatch`) | at least 9 dB | 11.73 dB (sample 4) | |
| S11, highest in band (`s11`) | at most -7 dB | -10.65 dB | -9.68 dB at ff_cold |
| Noise figure, highest in band (`nf`) | at most 5.5 dB | 3.97 dB | 5.10 dB at ss_hot |
| Input P-1dB at 6 GHz (`p1db`) | at least -20 dBm | -14.53 dBm | -16.03 dBm at ss_cold (code 0) |
| Input P-1dB at 6 GHz at the code kept from trim insertion (`p1db_fixed_code`) | at least -20 dBm | -14.53 dBm (code 0) | -16.26 dBm at ss_cold (code 2) |
| Supply power at code 7 (`power`) | at most 20 mW at tt | 12.77 mW | |
| Power-down current (`pd_current`) | at most 2 uA at ff_hot | 0.007 uA | 0.235 uA at ff_hot |
| Wake-up (`wake`) | at most 300 ns | 95.6 ns | 131.0 ns at ss_cold |
| Rollett K, 0.1 to 20 GHz (`stability_k`) | above 1 | 18.4 | 11.4 at ff_cold |
| Edwards-Sinsky mu, 0.1 to 20 GHz (`stability_mu`) | above 1 | 1.036 | 1.023 at ff_cold |
| Stack current after a 10 us supply ramp (`startup`) | at least 1 mA | 2.81 mA | 1.95 mA at ss_cold |
| Model against transistors, S21 at 6 GHz (`model_agreement`) | at most 0.7 dB | not built | |
| Stretch: S21 within 13 +/- 1.8 dB at tt | 11.2 to 14.8 dB | 11.98 to 22.13 dB, missed | |
| Stretch: noise figure at tt | at most 4.3 dB | 3.97 dB | |

The two P-1dB rows were made by `signoff sim signoff/keawideband.toml p1db --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2`. The bench takes the small-signal gain at 6 GHz from .sp and bisects in six transients for each code.

Figures at the band edges and the centre, at tt:

| Frequency | S21 | S11 | NF |
|---|---|---|---|
| 3.1 GHz | 12.15 dB | -10.65 dB | 3.97 dB |
| 6 GHz | 12.68 dB | -14.16 dB | 3.35 dB |
| 10.6 GHz | 12.21 dB | -13.91 dB | 3.47 dB |

The stack at code 7, from `signoff run signoff/budgets.toml -j 2` (the `stack` bench), at tt and at the slow corners, against the plan's budgets:

| Figure | Budget | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| MID | | 0.435 V | 0.304 V | 0.331 V |
| M1 VDS - VDSAT | 120 mV | 139 mV | 63 mV | 58 mV |
| M4 VDS - VDSAT | 150 mV | 174 mV | 82 mV | 89 mV |
| Rs2 drop | 30 mV | 29.6 mV | 18.5 mV | 29.4 mV |
| Trim legs VSD - VDSAT | 100 mV | 291 mV | 173 mV | 163 mV |

The M1 and M4 margins miss their budgets at the slow corners, and the Rs2 drop reaches 42 mV at ff_hot, and they stand in `signoff/pending`. Every binding row still holds there. A whole sign-off run of `signoff/keawideband.toml` took 6 min 33 s with two cores (`signoff run -j 2`, on a machine shared with other runs), and one of `signoff/budgets.toml` 1 min 38 s. Before the budgets were split off and P-1dB was taken at the kept code too, `.ci/run` took 1 min 46 s for the tests and the sign-off on the eight cores of the build machine.

## Trim

`trim/trim.tcl` is the production trim procedure. It reads a table of code against the lowest in-band S21 and returns the lowest code that meets 9 dB, in any order of lines. A missing or garbled table is an error. When no code meets 9 dB it returns the highest-gain code with a flag, and the caller reports that code's figures.

```
tclsh trim/trim.tcl TABLE        # prints: code N s21_min_db X met 0|1
```

Trim insertion is at 1.08 V and 85 C, where the gain at a fixed code is lowest, so the code that a part keeps holds over the supply and temperature range. The `rf` bench picks a code at the corner itself and also at insertion conditions, for the same process and mismatch sample, and reports the figures of both codes at the corner's own supply and temperature. The `*_fixed` figures are judged by the project rows `s21_fixed_code`, `s11_fixed_code`, `nf_fixed_code` and the two stability rows. The `p1db` bench does the same, and its `ip1db_fixed_dbm` is judged by `p1db_fixed_code`. Where both codes agree, the kept code takes the picked code's figure without further transients.

## Layout

`layout/lna_core.tcl` draws the core in Magic from the kit's device generators, one procedure a block, and sources `layout/bias_pd.tcl` for the bias and power-down cell. `make layout` writes `build/layout/lna_core.gds`. The core is 340 by 232.2 um (0.079 mm2).

- The RF row stands on the lower edge, which faces the coils, in signal order: RFIN, M1 with M1r at the end of its fingers, CGD, G2IN under C1, MID, M2, CSD, VDD, Cc, M3 over M4 with M4r beside it, Cout and RFOUT. Each transistor has its own substrate ring.
- Above the RF row, the bias tracks (IB1, VB1, IB4, VB4, GB) run on Metal2 under a Metal5 VSS strap, next to a TopMetal1 VDD strap. The bypass row (Cb1, Cs2, Cmid, Cb4 and one decoupling plate) stands on the straps. The other three decoupling plates and bias_pd form the top row, with bias_pd in the right corner.
- Drains and sources leave on Metal2 straps to stacked Metal2 to Metal4 buses. Gate contacts sit on the source side only, and diffusion contacts cover the middle 30 % (M1, M2) or 50 % of each finger, which roughly halves the drain to source coupling of the contact columns.
- A MIM's top plate is its first terminal. C1, Cc and Cout are turned so that the bottom plate, with about 7 aF/um2 to the substrate, sits on the driven side (G2IN, CSD, S3).
- Magic writes rppd without EXTBlock (111/0), so the script adds one rectangle per rppd, 0.18 um around its poly, to the written GDS. Magic does write EXTBlock around rsil, so the ring of Rs2 is moved out to keep 0.31 um to it.

`signoff/lna_core.toml` checks DRC with the kit's KLayout deck, LVS with netgen, and the `core` bench (S21 at 6 GHz, code 7, the macro's coils around the extracted core) at the five corners.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 65 devices and 12 ports match |
| `core_gain`, at least 9 dB | 12.84 dB at tt, 10.61 dB worst (ss_hot) |

Extracted capacitance of the RF nets, each the sum of its coupling capacitors in `build/extracted/lna_core.spice`:

| Net | Capacitance | Largest part |
|---|---|---|
| RFIN | 17.0 fF | 9.2 fF to CGD, inside M1 |
| CGD | 18.9 fF | 9.2 fF to RFIN, inside M1 |
| G2IN | 20.9 fF | 17.3 fF, bottom plate of C1 |
| G2 | 20.3 fF | 5.8 fF, top plate of C1 |
| CSD | 49.7 fF | 26 fF, bottom plate of Cc |
| G3 | 23.8 fF | 7 fF, top plate of Cc |
| S3 | 102.3 fF | 42 fF, bottom plate of Cout |
| RFOUT | 17.6 fF | 10 fF, top plate of Cout |

The plan allows 30 fF a net. CSD and S3 miss it, because the bottom plates of Cc and Cout alone hold 26 and 42 fF. The plan's other wiring budget is missed by far. At tt and code 0 the extracted core gives 9.4 dB at 10.6 GHz against 13.3 dB for the schematic, and 14.0 against 11.0 dB at 3.1 GHz, as the CG tank and the CS load move down. Noise rises by 0.3 dB at 6 and 10.6 GHz. Removing every wiring capacitor from the extracted netlist gives back 3 dB at 10.6 GHz, of which CSD alone is worth 1.5 dB, and the last 1 dB comes with the finger-by-finger devices. At ss_hot the lowest in-band S21 is 7.2 dB at code 7, so the coils and the CS load need re-tuning on the extracted netlist.

Inner nets of the extracted core keep their schematic names, flattened and in lower case: nets of `lna_core` by their own name (`v(xlna.xcore.vbn)`, `v(xlna.xcore.gb)`) and nets inside a block as instance and net (`v(xlna.xcore.xcs_s2)`, `v(xlna.xcore.xbuf_s3)`). Devices are renumbered, so device probes need `--schematic`.

## Tools and commands

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each figure against `signoff/keawideband.limits.toml`. The stack and bias budgets are device quantities (VDS - VDSAT, inner drops), so they are judged in `signoff/budgets.toml`, which keeps the five blocks as schematics. The other benches take currents only from branches outside the core (the supply, Lin and the source resistor) so that they still run on the extracted core. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.
- ngspice 45 with OSDI and the IHP SG13G2 kit under `$PDK_ROOT`.
- tclsh 8.6 with tcltest, GNU make, and Magic 8.3 for the layout.

| Command | Does |
|---|---|
| `make` | every bench of both configurations at tt, printing the figures and the rows they meet or miss |
| `make CORNER=ss_hot` | the same at another corner |
| `make rf`, `make stack` | one bench |
| `make crossings` | every bench once at the crossings of `crossings/corners.toml`, outside CI (`doc/crossings.rst`) |
| `make rf` | one bench |
| `make layout` | the drawn core, `build/layout/lna_core.gds`, in batch Magic |
| `make test` | the Tcl tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make and Tcl from Debian, builds the layout, runs `make test` and prints `signoff/pending`.

## Status

The whole circuit is a first cut. The core is drawn and passes DRC and LVS, but `signoff/keawideband.toml` still judges every row on the schematic. The real-number model, the planted faults and the datasheet are not built yet. They, and every row that is not met at every corner, are listed in `signoff/pending`.
