.subckt lna RFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
* 6 dB pi attenuator matched to 50 ohm, held at 290 K through the header
Rshunt1 RFIN VSS 150 dtemp={attenuator_dtemp}
Rseries RFIN RFOUT 37.5 dtemp={attenuator_dtemp}
Rshunt2 RFOUT VSS 150 dtemp={attenuator_dtemp}
.ends
