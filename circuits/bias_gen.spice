* Beta-multiplier bias with start-up and 3-bit trim of the stack mirror
.subckt bias_gen IB1 IB4 VBP VBN VDD VSS PDB TRIM2 TRIM1 TRIM0 LP

* REFERENCE CORE
* Every PMOS of the reference and the mirror sits on its own source switch, 3u wide per unit leg,
* so that the switched trim legs and the fixed legs see the same source drop and keep their ratio.
XSR1 REF1 VSS VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8       ; always on, matches the trim switches
XMP1 VBN VBP REF1 VDD sg13_lv_pmos w=24u l=0.5u ng=8        ; 8 units of 6.875 uA
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4         ; W/L 40, gm/Id near 16 at Iref
XSR2 REF2 VSS VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8       ; always on, matches the trim switches
XMP2 VBP VBP REF2 VDD sg13_lv_pmos w=24u l=0.5u ng=8        ; diode, VSG 0.57 V at ss_cold keeps the branch under 0.8 V
XMN2 DRAIN2 VBN SOURCE2 VSS sg13_lv_nmos w=160u l=0.5u ng=32 ; K = 8 against XMN1, gm/Id near 26

* Long NMOS leaks several times more than minimum length here (about 13 nA/um at ff_hot), so
* XMN2 alone would pass 2.5 uA with VBP clamped high. A minimum-length switch on its drain stops it.
XSN2 VBP PDB DRAIN2 VSS sg13_lv_nmos w=16u l=0.13u ng=4     ; wide enough to stay in triode, about 55 mV

* REFERENCE RESISTOR
* All rsil and no rppd. Mixes with rppd gave a steeper current over temperature and less current
* at ss_cold, so rsil alone is used. The four folds give 1.78 kohm at 27 C.
XRS1 SOURCE2 RES1 VSS rsil w=1u l=63.45u                    ; length sets IB1 to 110 uA at tt
XRS2 RES1 RES2 VSS rsil w=1u l=63.45u                       ; length sets IB1 to 110 uA at tt
XRS3 RES2 RES3 VSS rsil w=1u l=63.45u                       ; length sets IB1 to 110 uA at tt
XRS4 RES3 VSS VSS rsil w=1u l=63.45u                        ; length sets IB1 to 110 uA at tt

* START-UP
* KICK is preset high while PDB is low, so the reference restarts at once after a short PD pulse.
XMS1 VBP KICK INJECT VSS sg13_lv_nmos w=1u l=0.13u          ; injects up to 0.2 mA from VBP into VBN
XMS2 INJECT PDB VBN VSS sg13_lv_nmos w=1u l=0.13u           ; breaks the injection path in power-down
XMS3 KICK VBN SENSE VSS sg13_lv_nmos w=2u l=0.5u            ; sense, same length as XMN1 to track the running VBN
XMS6 SENSE PDB VSS VSS sg13_lv_nmos w=1u l=0.13u            ; stacked under XMS3 against leakage from the preset KICK
XMS4 KICK VBN VDD VDD sg13_lv_pmos w=0.15u l=20u            ; weak pull-up, at most 0.25 uA once running
XMS5 KICK PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; preset, meets no path to VSS in power-down

* STACK AND BUFFER MIRRORS
* LP turns off 6 of the 16 fixed stack units and 17 of the 26 buffer units.
* The buffer takes 0.34 mA a unit against 0.15 mA for a stack unit and buys
* half the gain, so LP keeps stack current and gives up buffer current, down
* to what P-1dB at 6 GHz needs. A trim step is the same current in both ranges.
XSB BASE VSS VDD VDD sg13_lv_pmos w=30u l=0.13u ng=10       ; always on, matches the trim switches
XMB IB1 VBP BASE VDD sg13_lv_pmos w=30u l=0.5u ng=10        ; 10 units kept in LP, 69 uA
XSBF BASEF LPS VDD VDD sg13_lv_pmos w=18u l=0.13u ng=6      ; off in LP
XMBF IB1 VBP BASEF VDD sg13_lv_pmos w=18u l=0.5u ng=6       ; 6 units, full range only, 41 uA
XS4 OUT4 VSS VDD VDD sg13_lv_pmos w=27u l=0.13u ng=9        ; always on, same drop per unit
XM4 IB4 VBP OUT4 VDD sg13_lv_pmos w=27u l=0.5u ng=9         ; 9 units kept in LP, 62 uA
XS4F OUT4F LPS VDD VDD sg13_lv_pmos w=51u l=0.13u ng=17     ; off in LP
XM4F IB4 VBP OUT4F VDD sg13_lv_pmos w=51u l=0.5u ng=17      ; 17 units, full range only, 117 uA

* TRIM LEGS
XSL2 LEG2 ON2B VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4      ; switch, 3u per unit
XML2 IB1 VBP LEG2 VDD sg13_lv_pmos w=12u l=0.5u ng=4        ; 4 units, 27.5 uA
XSL1 LEG1 ON1B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2       ; switch, 3u per unit
XML1 IB1 VBP LEG1 VDD sg13_lv_pmos w=6u l=0.5u ng=2         ; 2 units, 13.75 uA
XSL0 LEG0 ON0B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1       ; switch, 3u per unit
XML0 IB1 VBP LEG0 VDD sg13_lv_pmos w=3u l=0.5u ng=1         ; 1 unit, 6.875 uA

* TRIM INVERTERS
XIP2 ON2B TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; drives one switch gate
XIN2 ON2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; drives one switch gate
XIP1 ON1B TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; drives one switch gate
XIN1 ON1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; drives one switch gate
XIP0 ON0B TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; drives one switch gate
XIN0 ON0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; drives one switch gate

* RANGE BUFFER
* Two stages, so the full-range switches are on with LP low and LP itself
* sees one small gate like the trim pins.
XIPL LPB LP VDD VDD sg13_lv_pmos w=0.5u l=0.13u             ; drives the second stage
XINL LPB LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u             ; drives the second stage
XIPS LPS LPB VDD VDD sg13_lv_pmos w=1u l=0.13u              ; drives 23 switch units, about 70 fF
XINS LPS LPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u            ; half the PMOS width for a mid-supply threshold
.ends bias_gen
