# ------------------------------------------------------------------------------
# penalty.gp  Timing penalty curve from the model record
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font ",10"
set grid
set output "doc/penalty.png"
set title "PRBS15 eye against sampling offset, model, Cpd 0.3 pF"
set xlabel "sampling offset from the main cursor (UI)"
set ylabel "vertical eye opening / h(t_s) (%)"
set xrange [-0.5:0.5]
set yrange [0:100]
set arrow from -0.5,70 to 0.5,70 nohead dt 2 lc rgb "#a00000"
plot "build/plots/penalty_tt_0p3.txt"      using 1:2 with lines lw 1.5 title "tt", \
     "build/plots/penalty_ss_hot_0p3.txt"  using 1:2 with lines lw 1.5 title "ss hot", \
     "build/plots/penalty_ss_cold_0p3.txt" using 1:2 with lines lw 1.5 title "ss cold", \
     "build/plots/penalty_ff_cold_0p3.txt" using 1:2 with lines lw 1.5 title "ff cold"
