keawideband supply power at trim code 7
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

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lna

.control
option method=gear reltol=1e-4
save vdd i(vsup) v(xlna.mid) v(xlna.xcore.xcs.s2)
tran 2n 5u
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=4u to=5u
meas tran vmid avg v(xlna.mid) from=4u to=5u
meas tran vs2 avg v(xlna.xcore.xcs.s2) from=4u to=5u
if pavg > 0
  let supply_mw = pavg * 1000
  let mid_v = vmid
  let rs2_drop_mv = (vs2 - vmid) * 1000
  echo "supply_mw = $&supply_mw"
  echo "mid_v = $&mid_v"
  echo "rs2_drop_mv = $&rs2_drop_mv"
end
.endc
.end
