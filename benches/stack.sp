keawideband stack and trim leg margins at trim code 7
.include circuits/coil.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* the supply ramps up so that the reference must start by itself
Vsup sup 0 pwl(0 0 1u {vdd})
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vtrim tsrc 0 pwl(0 0 1u {vdd})
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k
Vlp lp 0 0

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lp lna

.control
option method=gear reltol=1e-4
save v(xlna.mid) v(xlna.xcore.xcs.s2) v(vdd) v(xlna.csd) v(xlna.bufin)
+ @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
+ @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[vds] @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[vdss]
+ @n.xlna.xcore.xbias.xml0.nsg13_lv_pmos[vds] @n.xlna.xcore.xbias.xml0.nsg13_lv_pmos[vdss]
+ @n.xlna.xcore.xbias.xml1.nsg13_lv_pmos[vds] @n.xlna.xcore.xbias.xml1.nsg13_lv_pmos[vdss]
+ @n.xlna.xcore.xbias.xml2.nsg13_lv_pmos[vds] @n.xlna.xcore.xbias.xml2.nsg13_lv_pmos[vdss]
tran 2n 5u

* MARGINS
let m1_margin = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let m4_margin = @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[vdss]
let leg0_margin = abs(@n.xlna.xcore.xbias.xml0.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xbias.xml0.nsg13_lv_pmos[vdss])
let leg1_margin = abs(@n.xlna.xcore.xbias.xml1.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xbias.xml1.nsg13_lv_pmos[vdss])
let leg2_margin = abs(@n.xlna.xcore.xbias.xml2.nsg13_lv_pmos[vds]) - abs(@n.xlna.xcore.xbias.xml2.nsg13_lv_pmos[vdss])
let leg_vsd = abs(@n.xlna.xcore.xbias.xml2.nsg13_lv_pmos[vds])

* COIL DROPS
* Lcs carries the stack current from VDD to CSD. Lsp carries none while Cc
* blocks DC at BUFIN, and is measured all the same so that a DC path there shows.
let lcs_v = v(vdd) - v(xlna.csd)
let lsp_v = v(xlna.csd) - v(xlna.bufin)

* LEVEL MEASURES
* Every result is preset to a value that no measure returns, because a failed measure keeps it.
let missing = -1e30
let vmid = missing
let vs2 = missing
let m1m = missing
let m4m = missing
let l0m = missing
let l1m = missing
let l2m = missing
let lvsd = missing
let lcsm = missing
let lspm = missing
meas tran vmid avg v(xlna.mid) from=4u to=5u
meas tran vs2 avg v(xlna.xcore.xcs.s2) from=4u to=5u
meas tran m1m avg m1_margin from=4u to=5u
meas tran m4m avg m4_margin from=4u to=5u
meas tran l0m avg leg0_margin from=4u to=5u
meas tran l1m avg leg1_margin from=4u to=5u
meas tran l2m avg leg2_margin from=4u to=5u
meas tran lvsd avg leg_vsd from=4u to=5u
meas tran lcsm avg lcs_v from=4u to=5u
meas tran lspm avg lsp_v from=4u to=5u

let levels = vector(10)
let levels[0] = vmid
let levels[1] = vs2
let levels[2] = m1m
let levels[3] = m4m
let levels[4] = l0m
let levels[5] = l1m
let levels[6] = l2m
let levels[7] = lvsd
let levels[8] = lcsm
let levels[9] = lspm
let found = 1
if vecmin(levels) <= missing
  let found = 0
  echo "error: a level measure found no point, so no figure is printed"
end

* An averaging window past the last time point returns 0 rather than failing.
if vecmax(time) < 4.999u
  let found = 0
  echo "error: the transient stopped before 5 us, so no figure is printed"
end

* FIGURES
if found
  let mid_v = vmid
  let rs2_drop_mv = (vs2 - vmid) * 1000
  let m1_margin_mv = m1m * 1000
  let m4_margin_mv = m4m * 1000
  let leg_margin_mv = min(l0m, min(l1m, l2m)) * 1000
  let leg_vsd_mv = lvsd * 1000
  let coil_drop_mv = (lcsm + lspm) * 1000
  echo "mid_v = $&mid_v"
  echo "rs2_drop_mv = $&rs2_drop_mv"
  echo "m1_margin_mv = $&m1_margin_mv"
  echo "m4_margin_mv = $&m4_margin_mv"
  echo "leg_margin_mv = $&leg_margin_mv"
  echo "leg_vsd_mv = $&leg_vsd_mv"
  echo "coil_drop_mv = $&coil_drop_mv"
end
.endc
.end
