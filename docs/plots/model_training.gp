# model_training.gp: the link model's lock from reset at +300 ppm (generator of model_training.png, called by
# docs/plots/model_plots.sh, which names the run in `run` and `run2`). Data: linkmodel --case lock --trace, one line an
# edge: t_us code u0 integ lock_state locked timeout.
set terminal pngcairo noenhanced size 860,640 font "DejaVu Sans,9"
set output "docs/plots/model_training.png"
set multiplot layout 3,1 title sprintf("Lock from reset at +300 ppm (model), the logic at its reset gains (GAIN %s): phase locked after %.2f us, traced 4 us on\n%s", gain, lock_us, run . "\n" . run2) font ",9"
set lmargin 10
set grid
set key bottom right
set xrange [0:*]
set ylabel "code"
plot datafile using 1:3 with lines lw 1.5 lc rgb "#1f4e9a" title "rotator 0 code, unwrapped (model)", \
     datafile using 1:2 with lines lw 0.8 lc rgb "#999999" title "code_o (0..63)"
set ylabel "integrator (LSB)"
set yrange [-100:1800]
set y2tics format "%.0f"
set y2label "ppm"
set link y2 via y * 0.190735 inverse y / 0.190735
plot datafile using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "integ_o (1 LSB = 0.1907 ppm)", \
     1572.9 with lines dt 2 lc rgb "#555555" title "300 ppm"
unset y2tics
unset y2label
unset link y2
set ylabel "lock state"
set key top left
set xlabel "time from the reset's release (us)"
set yrange [-0.2:2.2]
set ytics ("search" 0, "settled" 1, "locked" 2)
plot datafile using 1:5 with steps lw 1.5 lc rgb "#27ae60" title "lock_state_o", \
     datafile using 1:($7 > 0 ? 2.1 : NaN) with points pt 7 ps 0.3 lc rgb "#c0392b" title "timeout_o"
unset multiplot
