gds read build/layout/lna_core.gds
load lna_core
select top cell
expand
plot pnm build/layout/lna_core.pnm 900
quit -noprompt
