.temp 27
.param vdd=1.2
.param attenuator_dtemp=-10.15
