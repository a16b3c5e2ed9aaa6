keawideband bias generator and power-down control
.include circuits/bias_gen.spice
.include circuits/pd_ctrl.spice

* LOADS
* The mirror diodes, gate filters, gate networks and supply decoupling as the core draws them.
* M1, M2, M3 and M4 stand in as gate capacitance only, with drain and source on VSS.
.subckt bias_loads IB1 IB4 VB1 VB4 GB VDD VSS
XM1r IB1 IB1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XRb1 IB1 VB1 VSS rppd w=1u l=7u
XCb1 VB1 VSS cap_cmim w=58u l=58u
XM1 VSS VB1 VSS VSS sg13_lv_nmos w=92u l=0.13u ng=46
XM4r IB4 IB4 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=2
XRb4 IB4 VB4 VSS rppd w=1u l=7u
XCb4 VB4 VSS cap_cmim w=52u l=52u
XM4 VSS VB4 VSS VSS sg13_lv_nmos w=128u l=0.13u ng=64
XR1 GB G2 VSS rppd w=0.5u l=2.3u
XC1 G2 VSS cap_cmim w=41u l=41u
XM2 VSS G2 VSS VSS sg13_lv_nmos w=64u l=0.13u ng=32
XRb GB G3 VSS rppd w=0.5u l=6.6u
XCc G3 VSS cap_cmim w=30u l=30u
XM3 VSS G3 VSS VSS sg13_lv_nmos w=102u l=0.13u ng=51
XCdec1 VDD VSS cap_cmim w=63u l=63u
XCdec2 VDD VSS cap_cmim w=63u l=63u
XCdec3 VDD VSS cap_cmim w=63u l=63u
XCdec4 VDD VSS cap_cmim w=63u l=63u
.ends bias_loads

* RUNNING COPY
* The supply ramps from 0 V over 10 us with PD low and code 0. A 50 ns PD pulse at 13 us checks
* the restart, code 7 is applied from 15 us to 17 us, and a 200 ns PD pulse at 19 us gives the wake-up.
Vsup sup 0 pwl(0 0 10u {vdd})
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 pwl(0 0 13u 0 13.0001u {vdd} 13.05u {vdd} 13.0501u 0 19u 0 19.0001u {vdd} 19.2u {vdd} 19.2001u 0)
Rpd pdsrc pd 1k
Vtrim tsrc 0 pwl(0 0 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0)
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
Vlp lp 0 0

Xbias ib1 ib4 vbp vbn vdd 0 pdb t2 t1 t0 lp bias_gen
Xpd pd pdb vbp vbn vb1 vb4 gb vdd 0 pd_ctrl
Vprobe1 ib1 ib1load 0
Vprobe4 ib4 ib4load 0
Xload ib1load ib4load vb1 vb4 gb vdd 0 bias_loads

* POWERED-DOWN COPY
* PD is high from the first step, so nothing is left charging from a powered state. TRIM sits
* at VDD because a closed trim switch leaves one off device between the rails.
Vsupoff supoff 0 {vdd}
Lsupoff supoff supoffl 0.5n
Rsupoff supoffl vddoff 0.5
Vpdoff pdoffsrc 0 {vdd}
Rpdoff pdoffsrc pdoff 1k
Vtrimoff toffsrc 0 {vdd}
Rtoff2 toffsrc toff2 1k
Rtoff1 toffsrc toff1 1k
Rtoff0 toffsrc toff0 1k
Vlpoff lpoff 0 0

Xbiasoff ib1off ib4off vbpoff vbnoff vddoff 0 pdboff toff2 toff1 toff0 lpoff bias_gen
Xpdoff pdoff pdboff vbpoff vbnoff vb1off vb4off gboff vddoff 0 pd_ctrl
Xloadoff ib1off ib4off vb1off vb4off gboff vddoff 0 bias_loads

.control
option method=gear reltol=1e-4
save vdd xbias.drain2 xbias.source2 i(vprobe1) i(vprobe4) i(vsupoff) i(vpdoff) i(vtrimoff)
+ @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmn2.nsg13_lv_nmos[vdss]
+ @n.xbias.xms1.nsg13_lv_nmos[ids] @n.xbias.xms4.nsg13_lv_pmos[ids]
+ @n.xbias.xmb.nsg13_lv_pmos[vds] @n.xbias.xmb.nsg13_lv_pmos[vdss]
+ @n.xbias.xml2.nsg13_lv_pmos[vds] @n.xbias.xml2.nsg13_lv_pmos[vdss]
+ @n.xbias.xml1.nsg13_lv_pmos[vds] @n.xbias.xml1.nsg13_lv_pmos[vdss]
+ @n.xbias.xml0.nsg13_lv_pmos[vds] @n.xbias.xml0.nsg13_lv_pmos[vdss]
+ @n.xbias.xm4.nsg13_lv_pmos[vds] @n.xbias.xm4.nsg13_lv_pmos[vdss]
tran 1n 20u 0 2n

* WAVEFORMS
* The start-up current counts the injector and the sense pull-up. The diode branch is taken as
* VDD less the drain of XMN2's switch, plus I R and XMN2's VDSAT, the least supply that keeps XMN2 saturated.
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let ib1 = i(vprobe1)
let ib4 = i(vprobe4)
let istart = abs(@n.xbias.xms1.nsg13_lv_nmos[ids]) + abs(@n.xbias.xms4.nsg13_lv_pmos[ids])
let branch = v(vdd) - v(xbias.drain2) + v(xbias.source2) + abs(@n.xbias.xmn2.nsg13_lv_nmos[vdss])
let margin_base = abs(@n.xbias.xmb.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmb.nsg13_lv_pmos[vdss])
let margin_leg2 = abs(@n.xbias.xml2.nsg13_lv_pmos[vds]) - abs(@n.xbias.xml2.nsg13_lv_pmos[vdss])
let margin_leg1 = abs(@n.xbias.xml1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xml1.nsg13_lv_pmos[vdss])
let margin_leg0 = abs(@n.xbias.xml0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xml0.nsg13_lv_pmos[vdss])
let margin_ib4 = abs(@n.xbias.xm4.nsg13_lv_pmos[vds]) - abs(@n.xbias.xm4.nsg13_lv_pmos[vdss])
let ioff = -(i(vsupoff) + i(vpdoff) + i(vtrimoff))

* LEVEL MEASURES
* Every result is preset to a value that no measure returns. A failed measure keeps the old value,
* so a result still at the preset is reported as missing.
let missing = -1e30
let iref_code0 = missing
let ib1_code0 = missing
let ib4_code0 = missing
let istart_code0 = missing
let branch_code0 = missing
let iref_restart = missing
let ib1_code7 = missing
let base_code7 = missing
let leg2_code7 = missing
let leg1_code7 = missing
let leg0_code7 = missing
let ib4_code7 = missing
let iref_before = missing
let ib1_before = missing
let ib4_before = missing
let ipd = missing

meas tran iref_code0 avg iref from=12.9u to=13u
meas tran ib1_code0 avg ib1 from=12.9u to=13u
meas tran ib4_code0 avg ib4 from=12.9u to=13u
meas tran istart_code0 avg istart from=12.9u to=13u
meas tran branch_code0 avg branch from=12.9u to=13u
meas tran iref_restart avg iref from=14.9u to=15u
meas tran ib1_code7 avg ib1 from=16.9u to=17u
meas tran base_code7 avg margin_base from=16.9u to=17u
meas tran leg2_code7 avg margin_leg2 from=16.9u to=17u
meas tran leg1_code7 avg margin_leg1 from=16.9u to=17u
meas tran leg0_code7 avg margin_leg0 from=16.9u to=17u
meas tran ib4_code7 avg margin_ib4 from=16.9u to=17u
meas tran iref_before avg iref from=18.9u to=19u
meas tran ib1_before avg ib1 from=18.9u to=19u
meas tran ib4_before avg ib4 from=18.9u to=19u
meas tran ipd avg ioff from=19.9u to=20u

let margins = vector(5)
let margins[0] = base_code7
let margins[1] = leg2_code7
let margins[2] = leg1_code7
let margins[3] = leg0_code7
let margins[4] = ib4_code7
let levels = vector(12)
let levels[0] = iref_code0
let levels[1] = ib1_code0
let levels[2] = ib4_code0
let levels[3] = istart_code0
let levels[4] = branch_code0
let levels[5] = iref_restart
let levels[6] = ib1_code7
let levels[7] = vecmin(margins)
let levels[8] = iref_before
let levels[9] = ib1_before
let levels[10] = ib4_before
let levels[11] = ipd
let found = 1
if vecmin(levels) <= missing
  let found = 0
  echo "error: a level measure found no point, so no figure is printed"
end

* An averaging window past the last time point returns 0 rather than failing, so a transient
* that stopped early is caught here.
if vecmax(time) < 19.999u
  let found = 0
  echo "error: the transient stopped before 20 us, so no figure is printed"
end

* WAKE-UP
* Each error against the value before the pulse is 1 while PD is high, so its last crossing
* of 2% after PD falls exists for a current that settles from below as well as one that rings.
let settled = 0
let running = vector(3)
let running[0] = iref_before
let running[1] = ib1_before
let running[2] = ib4_before
if found
  if vecmin(running) < 1u
    let found = 0
    echo "error: the bias was not running before the PD pulse, so no figure is printed"
  end
end
if found
  let error_iref = abs(iref / iref_before - 1)
  let error_ib1 = abs(ib1 / ib1_before - 1)
  let error_ib4 = abs(ib4 / ib4_before - 1)
  let fall = 19.2u
  let settle_iref = missing
  let settle_ib1 = missing
  let settle_ib4 = missing
  let end_iref = 1
  let end_ib1 = 1
  let end_ib4 = 1
  meas tran settle_iref when error_iref=0.02 cross=last td=19.2u
  meas tran settle_ib1 when error_ib1=0.02 cross=last td=19.2u
  meas tran settle_ib4 when error_ib4=0.02 cross=last td=19.2u
  meas tran end_iref avg error_iref from=19.9u to=20u
  meas tran end_ib1 avg error_ib1 from=19.9u to=20u
  meas tran end_ib4 avg error_ib4 from=19.9u to=20u
  let settles = vector(3)
  let settles[0] = settle_iref
  let settles[1] = settle_ib1
  let settles[2] = settle_ib4
  let ends = vector(3)
  let ends[0] = end_iref
  let ends[1] = end_ib1
  let ends[2] = end_ib4
  let settled = 1
  if vecmin(settles) <= fall
    let settled = 0
    echo "error: a current never came within 2% after PD fell"
  end
  if vecmax(ends) >= 0.02
    let settled = 0
    echo "error: a current ends more than 2% away from its value before the pulse"
  end
end

* FIGURES
if found
  let iref_ua = iref_code0 * 1e6
  let ib1_code0_ua = ib1_code0 * 1e6
  let ib1_code7_ua = ib1_code7 * 1e6
  let ib4_ua = ib4_code0 * 1e6
  let leg_margin_mv = vecmin(margins) * 1e3
  let diode_branch_v = branch_code0
  let startup_ua = istart_code0 * 1e6
  let restart_error_pct = 100 * (iref_restart / iref_code0 - 1)
  let ipd_ua = ipd * 1e6
  echo "iref_ua = $&iref_ua"
  echo "ib1_code0_ua = $&ib1_code0_ua"
  echo "ib1_code7_ua = $&ib1_code7_ua"
  echo "ib4_ua = $&ib4_ua"
  echo "leg_margin_mv = $&leg_margin_mv"
  echo "diode_branch_v = $&diode_branch_v"
  echo "startup_ua = $&startup_ua"
  echo "restart_error_pct = $&restart_error_pct"
  echo "ipd_ua = $&ipd_ua"
end
if settled
  let wake_ns = (vecmax(settles) - fall) * 1e9
  echo "wake_ns = $&wake_ns"
end
.endc
.end
