keawideband start-up on a slow supply ramp
.include circuits/coil.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* 10 us ramp from 0 V with PD low and code 0
Vsup sup 0 pwl(0 0 10u {vdd})
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Vtrim tsrc 0 0
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lna

.control
option method=gear reltol=1e-4
save vdd @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids] @n.xlna.xcore.xbias.xmn1.nsg13_lv_nmos[ids]
tran 10n 14u
meas tran istack avg @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids] from=13u to=14u
meas tran iref avg @n.xlna.xcore.xbias.xmn1.nsg13_lv_nmos[ids] from=13u to=14u
let istack_ma = istack * 1e3
let iref_ua = iref * 1e6
echo "istack_ma = $&istack_ma"
echo "iref_ua = $&iref_ua"
.endc
.end
