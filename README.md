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

Every MOS takes its junction areas from the kit's rule for `ng` when `as` and `ad` are left at zero. An operating point at tt shows M1 with AD of 17.5 um2 and 17.7 fF of drain junction capacitance. Each RF net carries an estimated 10 fF wire load (the kit's `cparasitic`) until the core is drawn.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input |
| RFOUT | out | output into the mixer (50 ohm in the benches) |
| VDD, VSS | supply | 1.2 V nominal |
| PD | in | power-down, asserted high |
| TRIM2..TRIM0 | in | stack current trim, (16 + code)/16 of nominal |

## Results at typical

Every figure below is from the schematic, with all five blocks as transistors and the coils as lumped models. The tt column was made by `make` (`signoff sim signoff/keawideband.toml BENCH --corner tt`, at 1.2 V and 27 C), and the worst-corner column by a whole `signoff run signoff/keawideband.toml` over the five corners. Gain rows are after trim. What is not yet met at every corner stands in `signoff/pending`.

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

## Tools and commands

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each figure against `signoff/keawideband.limits.toml`. The stack and bias budgets are device quantities (VDS - VDSAT, inner drops), so they are judged in `signoff/budgets.toml`, which keeps the five blocks as schematics. The other benches take currents only from branches outside the core (the supply, Lin and the source resistor) so that they still run on the extracted core. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.
- ngspice 45 with OSDI and the IHP SG13G2 kit under `$PDK_ROOT`.
- tclsh 8.6 with tcltest, and GNU make.

| Command | Does |
|---|---|
| `make` | every bench of both configurations at tt, printing the figures and the rows they meet or miss |
| `make CORNER=ss_hot` | the same at another corner |
| `make rf`, `make stack` | one bench |
| `make crossings` | every bench once at the crossings of `crossings/corners.toml`, outside CI (`doc/crossings.rst`) |
| `make test` | the Tcl tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make and Tcl from Debian, runs `make test` and prints `signoff/pending`.

## Status

The whole circuit is a first cut in schematic form. The drawn core, the real-number model, the planted faults and the datasheet are not built yet. They, and every row that is not met at every corner, are listed in `signoff/pending`.
