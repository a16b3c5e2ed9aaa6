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

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm RF input |
| RFOUT | out | output into the mixer (50 ohm in the benches) |
| VDD, VSS | supply | 1.2 V nominal |
| PD | in | power-down, asserted high |
| TRIM2..TRIM0 | in | stack current trim, (16 + code)/16 of nominal |

## Results at typical

Every figure below is from the schematic (all five blocks as transistors, coils as lumped models) at tt, 1.2 V, 27 C, made by `make` (`signoff sim signoff/keawideband.toml BENCH --corner tt`). The corners and mismatch are run by `make test`, and what is not yet met at every corner is listed in `signoff/pending`.

@RESULTS@

## Trim

`trim/trim.tcl` is the production trim procedure. It reads a table of code against the lowest in-band S21 and returns the lowest code that meets 9 dB, in any order of lines. A missing or garbled table is an error. When no code meets 9 dB it returns the highest-gain code with a flag, and the caller reports that code's figures.

```
tclsh trim/trim.tcl TABLE        # prints: code N s21_min_db X met 0|1
```

The trim insertion is at 27 C and 1.2 V. The `rf` bench picks a code at the corner itself and also at insertion conditions, and reports the figures of both codes at the corner's own supply and temperature (the `*_fixed` figures and the project row `s21_fixed_code`).

## Tools and commands

The project needs these tools on the path:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each figure against `signoff/keawideband.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.
- ngspice 45 with OSDI and the IHP SG13G2 kit under `$PDK_ROOT`.
- tclsh 8.6 with tcltest, and GNU make.

| Command | Does |
|---|---|
| `make` | every bench at tt, printing the figures and the rows they meet or miss |
| `make CORNER=ss_hot` | the same at another corner |
| `make rf` | one bench |
| `make test` | the Tcl tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs make and Tcl from Debian, runs `make test` and prints `signoff/pending`.

## Status

The whole circuit is a first cut in schematic form. The drawn core, the real-number model, the planted faults and the datasheet are not built yet. They, and every row that is not met at every corner, are listed in `signoff/pending`.
