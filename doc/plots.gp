# ------------------------------------------------------------------------------
# plots.gp  Datasheet figures from build/plots
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10"
set grid

set output "doc/pulse.png"
set title "Isolated pulse at tt, drawn core extracted, against the target h_o(t)"
set xlabel "time from t_s (bits of 0.8 ns)"
set ylabel "h(t) / h(t_s)"
set xrange [-2:4]
plot "build/plots/target.txt"    using 1:2 with lines lw 2 dt 2 title "target h_o", \
     "build/plots/pulse_0.2p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.2 pF", \
     "build/plots/pulse_0.3p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.3 pF", \
     "build/plots/pulse_0.4p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.4 pF"

set output "doc/eye.png"
set title "RZ PRBS7 eye at tt, Cpd 0.3 pF, drawn core extracted"
set xlabel "time (bits)"
set ylabel "differential output (mV)"
set xrange [0:2]
plot "build/plots/eye.txt" using 1:2 with lines lw 0.5 lc rgb "#1f5fa0" notitle

set output "doc/transimpedance.png"
set title "Differential transimpedance at tt, drawn core extracted"
set xlabel "frequency (Hz)"
set ylabel "|Zt| (dBOhm)"
set logscale x
set format x "10^{%L}"
set xrange [1e5:2e10]
set yrange [30:75]
plot "build/plots/zt_0.2p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.2 pF", \
     "build/plots/zt_0.4p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.4 pF"

set output "doc/noise_density.png"
set title "Input-referred noise density at tt, drawn core extracted"
set ylabel "input noise (pA/sqrt(Hz))"
set xrange [1e4:1e9]
set autoscale y
set logscale y
set format y "%g"
plot "build/plots/noise_0.2p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.2 pF", \
     "build/plots/noise_0.4p.txt" using 1:2 with lines lw 1.5 title "Cpd 0.4 pF"
