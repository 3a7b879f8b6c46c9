# channel_loss.gp: |Sdd21| of the bench channels (benches/models/channel.sp, the specification's 7 dB one,
#   channel_3db.sp and channel_16db.sp) from DC to 20 GHz, 5 GHz marked.
# Generated: this PNG is made by `make -C tests/channel plot`, which runs the ngspice deck
#   tests/channel/channel_loss.sp (.ac, 50 ohm a side at source and load, 10 MHz steps) into
#   build/tests/channel/channel_loss.dat (not committed) and then
#   gnuplot -e "datafile='build/tests/channel/channel_loss.dat'" docs/plots/channel_loss.gp
# from the project root. Source of the figure: the bench's channel models (RLGC models of package plus
# board trace, not measurements), simulated by ngspice 45; the model files' sha256 are printed on the plot.
# Columns of the data: f, then dB and group delay of the 7 dB channel, the 3 dB one, the 16 dB one.
if (!exists("datafile")) datafile = "build/tests/channel/channel_loss.dat"
model_hash = system("sha256sum benches/models/channel.sp | cut -c1-12")
model_hash_3 = system("sha256sum benches/models/channel_3db.sp | cut -c1-12")
model_hash_16 = system("sha256sum benches/models/channel_16db.sp | cut -c1-12")
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output "docs/plots/channel_loss.png"
set title "Bench channels |Sdd21| (model, ngspice .ac): 7 mm package + 6.85, 17.7, 42.0 cm FR4 stripline"
set xlabel "frequency (GHz)"
set ylabel "|Sdd21| (dB)"
set xrange [0:20]
set yrange [-50:0]
set xtics 2
set ytics 5
set grid
set key at graph 0.98, graph 0.60 right
# the 5 GHz point: the row of the 10 MHz grid at 5 GHz exactly
stats datafile using (abs($1 - 5e9) < 1e6 ? $2 : NaN) nooutput
l5 = STATS_max
stats datafile using (abs($1 - 5e9) < 1e6 ? $4 : NaN) nooutput
l5_3 = STATS_max
stats datafile using (abs($1 - 5e9) < 1e6 ? $6 : NaN) nooutput
l5_16 = STATS_max
set label 1 sprintf("%.2f dB at 5 GHz", l5) at 5.4, l5 - 1.5
set label 3 sprintf("%.2f dB at 5 GHz", l5_3) at 5.4, l5_3 + 1.5
set label 4 sprintf("%.2f dB at 5 GHz", l5_16) at 5.4, l5_16 + 1.5
set label 2 sprintf("make -C tests/channel plot; sha256 %s, %s, %s (7db, 3db, 16db)", model_hash, model_hash_3, model_hash_16) at graph 0.01, graph 0.04 font ",7"
plot datafile using ($1 / 1e9):4 with lines lw 2 lc rgb "#2e8b57" title "3db (channel\\_3db)", \
     datafile using ($1 / 1e9):2 with lines lw 2 lc rgb "#1f4e9a" title "7db (channel, the specification's)", \
     datafile using ($1 / 1e9):6 with lines lw 2 lc rgb "#8e44ad" title "16db (channel\\_16db)", \
     datafile using (abs($1 - 5e9) < 1e6 ? 5 : NaN):2 with points pt 7 ps 1.2 lc rgb "#c0392b" notitle, \
     datafile using (abs($1 - 5e9) < 1e6 ? 5 : NaN):4 with points pt 7 ps 1.2 lc rgb "#c0392b" notitle, \
     datafile using (abs($1 - 5e9) < 1e6 ? 5 : NaN):6 with points pt 7 ps 1.2 lc rgb "#c0392b" notitle
