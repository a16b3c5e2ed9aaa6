.temp -40
.param vdd=1.08
.param attenuator_dtemp=56.85
