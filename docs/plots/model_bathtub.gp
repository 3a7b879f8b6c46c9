# model_bathtub.gp: the link model's bathtub scan (generator of model_bathtub.png, called by
# docs/plots/model_plots.sh, which names the run in `run` and `run2`). Data: linkmodel --case scan: phase_ps bits
# errors ber_est, a data sampler at a fixed phase against the far end's launch (no loop), the counted errors
# and the Gaussian estimate of margin.hpp from the same bits.
set terminal pngcairo noenhanced size 860,500 font "DejaVu Sans,9"
set output "docs/plots/model_bathtub.png"
set title sprintf("Bathtub of a fixed data-sampler phase (model, no loop): 1e5 PRBS31 bits a phase\nbit error rate estimates at the stated noise and jitter only\n%s", run . "\n" . run2) font ",9"
set logscale y
set format y "1e%T"
set xlabel "sampling instant less the deterministic eye centre (ps)"
set ylabel "bit error rate (estimate)"
set yrange [1e-18:1]
set grid
set key bottom center
floor_ber = 1e-17
plot datafile using 1:($4 > floor_ber ? $4 : floor_ber) with lines lw 1.5 lc rgb "#1f4e9a" title "Gaussian estimate (floored at 1e-17 for the plot)", \
     datafile using 1:($3 > 0 ? $3 / $2 : NaN) with points pt 7 ps 0.5 lc rgb "#c0392b" title "errors counted / bits", \
     1e-12 with lines dt 2 lc rgb "#555555" title "1e-12"
