# model_jtol.gp: the link model's sinusoidal jitter tolerance at 300 ppm against frequency (generator of
# model_jtol.png, called by docs/plots/model_plots.sh, which names the run in `run` and `run2`). Data: linkmodel --case
# jtol --sweep: sj_hz jtol_uipp fail_uipp slew_bound_uipp bits. The closed-form slew bound of the rotator's
# one code a word: A_pp = (1/16 UI) f_upd / (pi f_j) x (1 - 300 / 781.25), f_upd = 125 MHz.
set terminal pngcairo noenhanced size 860,520 font "DejaVu Sans,9"
set output "docs/plots/model_jtol.png"
set title sprintf("Sinusoidal jitter tolerance at 300 ppm (model): largest amplitude with no error in 1e6 PRBS31 bits\n(at least two jitter periods), bisection to 0.01 UIpp or 2 %%\n%s", run . "\n" . run2) font ",9"
set logscale xy
set xlabel "jitter frequency (Hz)"
set ylabel "amplitude (UIpp)"
set grid xtics ytics mxtics mytics
set xrange [8e4:5e7]
set yrange [0.05:30]
set key top right
set arrow from 4e5, graph 0 to 4e5, graph 1 nohead dt 3 lc rgb "#777777"
set label "1.0 UIpp at 400 kHz (specification)" at 4.3e5, 1.15 font ",8"
set object circle at 4e5, 1.0 size char 0.4 fc rgb "#000000" fs solid
plot reset_file using 1:4 with lines lw 1.5 dt 2 lc rgb "#555555" title "slew bound, closed form", \
     reset_file using 1:2 with linespoints lw 1.5 pt 7 lc rgb "#1f4e9a" title sprintf("logic's reset gains (GAIN %s)", gain), \
     alt_file using 1:2 with linespoints lw 1.5 pt 5 lc rgb "#c0392b" title sprintf("GAIN written %s", alt), \
     0.2 with lines lw 0.8 dt 3 lc rgb "#27ae60" title "0.2 UIpp at 20 MHz (stretch row)"
