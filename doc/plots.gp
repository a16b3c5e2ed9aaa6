corners = "tt ss_cold ss_hot ff_hot ff_cold"
model_corners = "tt ss_cold"
wake_corners = "tt ss_cold"
boltzmann = 1.380649e-23
t0 = 290.0
pd_fall = 0.5e-6   # first PD falling edge in the wake bench

sp(c) = sprintf("%s/spec/rf/%s/sp_picked.txt", run, c)
sp_lp(c) = sprintf("%s/spec/rf_lp/%s/sp_picked.txt", run, c)
noise_lp(c) = sprintf("%s/spec/rf_lp/%s/noise_picked.txt", run, c)
rf_lp_log(c) = sprintf("%s/spec/rf_lp/%s/rf.log", run, c)
lpswitch(c) = sprintf("%s/spec/lpswitch/%s/lpswitch.txt", run, c)
noise(c) = sprintf("%s/spec/rf/%s/noise_picked.txt", run, c)
rf_log(c) = sprintf("%s/spec/rf/%s/rf.log", run, c)
wake(c) = sprintf("%s/spec/wake/%s/wake.txt", run, c)
curve(c) = sprintf("%s/spec/model/%s/p1db_curve.txt", records, c)
curve_lp(c) = sprintf("%s/spec/model/%s/p1db_curve_lp.txt", records, c)
sweep(c) = sprintf("%s/spec/model/%s/ip1db_sweep.txt", records, c)
sweep_lp(c) = sprintf("%s/spec/model/%s/ip1db_sweep_lp.txt", records, c)

# The transistors' P-1dB runs of make records stand beside the model's folder.
peak_corners = "tt ss_hot ss_cold"
if (!exists("transistors")) { transistors = records."/.." }
p1db_log(c) = sprintf("%s/p1db/spec/p1db/%s/p1db.log", transistors, c)
p1db_lp_log(c) = sprintf("%s/p1db/spec/p1db_lp/%s/p1db.log", transistors, c)
peak_log(c) = sprintf("%s/peak/spec/p1db_peak/%s/p1db_peak.log", transistors, c)

# INPUTS
# A missing file only draws a warning in gnuplot, so every input is checked
# first to avoid writing a plot with curves left out.
inputs = run."/report.json"
do for [c in corners] { inputs = inputs." ".sp(c)." ".noise(c)." ".rf_log(c) }
do for [c in corners] { inputs = inputs." ".sp_lp(c)." ".noise_lp(c)." ".rf_lp_log(c) }
do for [c in wake_corners] { inputs = inputs." ".lpswitch(c) }
do for [c in wake_corners] { inputs = inputs." ".wake(c) }
do for [c in model_corners] { inputs = inputs." ".curve(c)." ".curve_lp(c) }
do for [c in corners] { inputs = inputs." ".sweep(c)." ".sweep_lp(c) }
do for [c in peak_corners] { inputs = inputs." ".p1db_log(c)." ".p1db_lp_log(c)." ".peak_log(c) }
do for [file in inputs] {
    if (system("test -r '".file."' && echo found") ne "found") {
        exit error "cannot read ".file
    }
}

# LABELS
date_of(file) = system("date -r '".file."' +%Y-%m-%d")
code(c) = system("sed -n 's/^figure code = //p' '".rf_log(c)."'")
signoff = "signoff run signoff/keawideband.toml, ".date_of(run."/report.json").", extracted"
picked(c) = c.", code ".code(c)
code_lp(c) = system("sed -n 's/^figure code = //p' '".rf_lp_log(c)."'")
picked_lp(c) = c.", LP code ".code_lp(c)
printed(file, name) = real(system("sed -n 's/^figure ".name." = //p' '".file."'"))
both = "make records, ".date_of(curve(word(model_corners, 1))).", model (lines) and extracted core (circles)"

# COMMON
system "mkdir -p doc/plots"
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid
set xlabel "frequency (GHz)"
set object 1 rectangle from 3.1, graph 0 to 10.6, graph 1 behind fillcolor "#eeeeee" fillstyle solid noborder

# S21
set output "doc/plots/s21.png"
set title "S21 at the picked code\n".signoff
set ylabel "S21 (dB)"
set key bottom right
set xrange [1:12]
set arrow 1 from 3.1, 9 to 10.6, 9 nohead lw 2 dashtype 2 linecolor "black"
set label 1 "9 dB" at 3.2, 9 offset 0, -0.7 left
plot for [i=1:words(corners)] sp(word(corners, i)) skip 1 \
    using ($1/1e9):(10*log10($4**2 + $5**2)) with lines linetype i lw 1.5 title picked(word(corners, i))

# S21 IN THE LOW-POWER RANGE
set output "doc/plots/s21_lp.png"
set title "S21 in the low-power range at the picked LP code\n".signoff
set arrow 1 from 3.1, 6 to 10.6, 6 nohead lw 2 dashtype 2 linecolor "black"
set label 1 "6 dB" at 3.2, 6 offset 0, -0.7 left
plot for [i=1:words(corners)] sp_lp(word(corners, i)) skip 1 \
    using ($1/1e9):(10*log10($4**2 + $5**2)) with lines linetype i lw 1.5 title picked_lp(word(corners, i))

# S11
set output "doc/plots/s11.png"
set title "S11 at the picked code\n".signoff
set ylabel "S11 (dB)"
set key bottom left
set arrow 1 from 3.1, -7 to 10.6, -7
set label 1 "-7 dB" at 3.2, -7 offset 0, 0.7 left
plot for [i=1:words(corners)] sp(word(corners, i)) skip 1 \
    using ($1/1e9):(10*log10($2**2 + $3**2)) with lines linetype i lw 1.5 title picked(word(corners, i))

# NOISE FIGURE
# The input noise is referred to the source EMF, so the reference is the
# full 4kT0R of the 50 ohm source.
set output "doc/plots/nf.png"
set title "Noise figure at the picked code\n".signoff
set ylabel "NF (dB)"
set xrange [3.1:10.6]
set yrange [0:6<*]
set key bottom right
unset object 1
set arrow 1 from graph 0, first 5.5 to graph 1, first 5.5
unset label 1
set label 1 "5.5 dB" at graph 0.02, first 5.5 offset 0, 0.6 left
plot for [i=1:words(corners)] noise(word(corners, i)) skip 1 \
    using ($1/1e9):(10*log10($2**2 / (4*boltzmann*t0*50))) with lines linetype i lw 1.5 title picked(word(corners, i))

set output "doc/plots/nf_lp.png"
set title "Noise figure in the low-power range at the picked LP code\n".signoff
set yrange [0:7<*]
set arrow 1 from graph 0, first 6.5 to graph 1, first 6.5
set label 1 "6.5 dB" at graph 0.02, first 6.5 offset 0, 0.6 left
plot for [i=1:words(corners)] noise_lp(word(corners, i)) skip 1 \
    using ($1/1e9):(10*log10($2**2 / (4*boltzmann*t0*50))) with lines linetype i lw 1.5 title picked_lp(word(corners, i))

# P-1dB AT 6 GHZ
# Small-signal gain is taken at the lowest input power, and the point is
# interpolated where the gain first falls 1 dB below it. The transistors'
# points stand at the same gain, so only their input level is compared.
set output "doc/plots/p1db.png"
set title "Gain at 6 GHz against input power at the picked code\n".both
set xlabel "input power (dBm)"
set ylabel "gain (dB)"
set key bottom left
set autoscale xy
set xrange [-40:0]
unset arrow 1
unset label 1
set print $P1DB
do for [i=1:words(model_corners)] {
    c = word(model_corners, i)
    do for [range in "full lp"] {
        file = (range eq "lp") ? curve_lp(c) : curve(c)
        gain0 = NaN; pin_last = NaN; gain_last = NaN; p1db = NaN
        stats file using (gain0 = (gain0 == gain0 ? gain0 : $3), \
            (p1db != p1db && $3 <= gain0 - 1) ? p1db = pin_last + (gain0 - 1 - gain_last)*($1 - pin_last)/($3 - gain_last) : 0, \
            pin_last = $1, gain_last = $3) nooutput
        measured = printed((range eq "lp") ? p1db_lp_log(c) : p1db_log(c), "ip1db_dbm")
        print sprintf("%d %s %.3f %.3f %.3f", i, range, p1db, measured, gain0 - 1)
    }
}
unset print
plot for [i=1:words(model_corners)] curve(word(model_corners, i)) using 1:3 \
        with lines linetype i lw 1.5 title word(model_corners, i).", model", \
    for [i=1:words(model_corners)] curve_lp(word(model_corners, i)) using 1:3 \
        with lines linetype i lw 1.5 dashtype 2 title word(model_corners, i).", LP, model", \
    $P1DB using 3:5:1 with points pointtype 7 pointsize 1.2 linecolor variable title "P-1dB, model", \
    $P1DB using 4:5:1 with points pointtype 6 pointsize 1.6 lw 1.5 linecolor variable title "P-1dB, transistors"

# INPUT P-1dB ACROSS THE BAND
# The transistors were run at 6 GHz (p1db, p1db_lp) and, in the full range,
# at the gain peak (p1db_peak), at the slow corners and tt.
set xlabel "frequency (GHz)"
set ylabel "input P-1dB (dBm)"
set key bottom right vertical maxrows 3
unset label
set xrange [3.1:10.6]
set autoscale y
set print $POINTS
do for [i=1:words(corners)] {
    c = word(corners, i)
    if (strstrt(peak_corners, c) > 0) {
        print sprintf("%d 6.0 %.3f %.3f", i, printed(p1db_log(c), "ip1db_dbm"), printed(p1db_lp_log(c), "ip1db_dbm"))
        print sprintf("%d %.2f %.3f NaN", i, printed(peak_log(c), "peak_ghz"), printed(peak_log(c), "ip1db_dbm"))
    }
}
unset print

set output "doc/plots/ip1db.png"
set title "Input P-1dB at the picked code\n".both
set yrange [* < -27 : *]   # keep the -20 dBm limit and the peak points inside the frame
set arrow 1 from graph 0, first -20 to graph 1, first -20 nohead dashtype 2 linecolor "black"
plot for [i=1:words(corners)] sweep(word(corners, i)) using 1:2 \
        with lines linetype i lw 1.5 title word(corners, i), \
    $POINTS using 2:3:1 with points pointtype 6 pointsize 1.6 lw 1.5 linecolor variable title "transistors"

set output "doc/plots/ip1db_lp.png"
set title "Input P-1dB in the low-power range at the picked LP code\n".both
set yrange [* < -24 : *]   # keep the -23 dBm limit inside the frame
set arrow 1 from graph 0, first -23 to graph 1, first -23 nohead dashtype 2 linecolor "black"
plot for [i=1:words(corners)] sweep_lp(word(corners, i)) using 1:2 \
        with lines linetype i lw 1.5 title word(corners, i), \
    $POINTS using 2:4:1 with points pointtype 6 pointsize 1.6 lw 1.5 linecolor variable title "transistors"
unset arrow 1

# WAKE-UP
set output "doc/plots/wake.png"
set title "Bias currents after PD falls, normalised to their end values\n".signoff
set xlabel "time after PD falls (ns)"
set ylabel "current / end value"
set key bottom right vertical
unset y2label
unset y2tics
set ytics mirror
unset label
set xrange [-20:300]
set yrange [0:1.2]
set arrow 1 from graph 0, first 0.98 to graph 1, first 0.98 nohead dashtype 3 linecolor "black"
set arrow 2 from graph 0, first 1.02 to graph 1, first 1.02 nohead dashtype 3 linecolor "black"
array istack_end[words(wake_corners)]
array ibuffer_end[words(wake_corners)]
do for [i=1:words(wake_corners)] {
    stats wake(word(wake_corners, i)) skip 1 using (istack_last = $2, ibuffer_last = $3) nooutput
    istack_end[i] = istack_last
    ibuffer_end[i] = ibuffer_last
}
plot for [i=1:words(wake_corners)] wake(word(wake_corners, i)) skip 1 \
        using (($1 - pd_fall)*1e9):($2/istack_end[i]) with lines linetype i lw 1.5 \
        title "istack, ".word(wake_corners, i), \
    for [i=1:words(wake_corners)] wake(word(wake_corners, i)) skip 1 \
        using (($1 - pd_fall)*1e9):($3/ibuffer_end[i]) with lines linetype i lw 1.5 dashtype 2 \
        title "ibuffer_bias, ".word(wake_corners, i)

# LOW-POWER SWITCH
# LP rises at 0.7 us and falls at 2.2 us, while powered, on code 0.
set output "doc/plots/lpswitch.png"
set title "Bias currents across the LP edges, code 0\n".signoff
set xlabel "time (us)"
set ylabel "current (mA)"
set key center right vertical
unset arrow 1
unset arrow 2
unset label
set xrange [0.5:3.7]
set yrange [0:*]
plot for [i=1:words(wake_corners)] lpswitch(word(wake_corners, i)) skip 1 \
        using ($1*1e6):($2*1e3) with lines linetype i lw 1.5 title "istack, ".word(wake_corners, i), \
    for [i=1:words(wake_corners)] lpswitch(word(wake_corners, i)) skip 1 \
        using ($1*1e6):($3*1e3) with lines linetype i lw 1.5 dashtype 2 title "ibuffer_bias, ".word(wake_corners, i)
