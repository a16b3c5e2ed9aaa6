keawideband supply current in power-down
.include circuits/coil.spice
.include circuits/lna_core.spice
.include circuits/lna.spice

* SUPPLY AND CONTROL
* PD is high from the start, so no node is left charging from a powered state
Vsup sup 0 {vdd}
Lsup sup supl 0.5n
Rsup supl vdd 0.5
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 1k
Vtrim tsrc 0 {vdd}
Rt2 tsrc t2 1k
Rt1 tsrc t1 1k
Rt0 tsrc t0 1k

* PORTS
Rsrc in 0 50
Rload out 0 50

Xlna in out vdd 0 pd t2 t1 t0 lna

.control
option method=gear reltol=1e-4
save i(vsup) i(vpd) i(vtrim) @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids] @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[ids]
tran 10n 20u
meas tran isup avg i(vsup) from=19u to=20u
meas tran ipdin avg i(vpd) from=19u to=20u
meas tran itrim avg i(vtrim) from=19u to=20u
meas tran istack avg @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[ids] from=19u to=20u
meas tran ibuf avg @n.xlna.xcore.xbuf.xm4.nsg13_lv_nmos[ids] from=19u to=20u
* PD and TRIM are held at the supply through 1 kohm, so their pins' leakage is part of the current
let ipd_ua = -(isup + ipdin + itrim) * 1e6
let ipd_stack_ua = istack * 1e6
let ipd_buffer_ua = ibuf * 1e6
echo "ipd_ua = $&ipd_ua"
echo "ipd_stack_ua = $&ipd_stack_ua"
echo "ipd_buffer_ua = $&ipd_buffer_ua"
.endc
.end
