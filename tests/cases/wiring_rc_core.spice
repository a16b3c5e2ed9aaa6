* lna_core stand-in: 25 ohm into CSD and 25 ohm out, known capacitors
.subckt lna_core RFIN CGD G2IN MID CSD BUFIN RFOUT VDD VSS PD TRIM2 TRIM1 TRIM0 LP
Rin RFIN CSD 25
Rout CSD RFOUT 25
Cw0 CSD VSS 300f
* BUFIN is held at ground, so Cw1 shunts CSD and leaves with either net
Cw1 CSD BUFIN 200f
Rbufin BUFIN VSS 1m

* OFF THE SIGNAL PATH
Rcgd CGD VSS 1k
Cw2 CGD VSS 20f
Rg2in G2IN VSS 1k
Cw3 G2IN CGD 5f
Rg2 xcs_g2 VSS 1k
Cw4 xcs_g2 VSS 12f
Rg3 xbuf_g3 VSS 1k
Cw5 xbuf_g3 VSS 3f
Rs2 xcs_s2 VSS 1k
Rs3 xbuf_s3 VSS 1k
Rmid MID VSS 1k
.ends lna_core
