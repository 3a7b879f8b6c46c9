# channel_loss.gp: |Sdd21| of the bench channel (benches/models/channel.sp) from DC to 20 GHz, 5 GHz marked.
# Generated: this PNG is made by `make -C tests/channel plot`, which runs the ngspice deck
#   tests/channel/channel_loss.sp (.ac, 50 ohm a side at source and load, 10 MHz steps) into
#   build/tests/channel/channel_loss.dat (not committed) and then
#   gnuplot -e "datafile='build/tests/channel/channel_loss.dat'" docs/plots/channel_loss.gp
# from the project root. Source of the figure: the bench's channel model (an RLGC model of package plus
# board trace, not a measurement), simulated by ngspice 45; the model file's sha256 is printed on the plot.
if (!exists("datafile")) datafile = "build/tests/channel/channel_loss.dat"
model_hash = system("sha256sum benches/models/channel.sp | cut -c1-12")
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output "docs/plots/channel_loss.png"
set title "Bench channel |Sdd21| (model, ngspice .ac): 7 mm package + 17.7 cm FR4 stripline"
set xlabel "frequency (GHz)"
set ylabel "|Sdd21| (dB)"
set xrange [0:20]
set yrange [-22:0]
set xtics 2
set ytics 2
set grid
set key off
# the 5 GHz point: the row of the 10 MHz grid at 5 GHz exactly
stats datafile using (abs($1 - 5e9) < 1e6 ? $2 : NaN) nooutput
l5 = STATS_max
set label 1 sprintf("%.2f dB at 5 GHz", l5) at 5.4, l5 + 1.0
set label 2 sprintf("make -C tests/channel plot; model sha256 %s", model_hash) at graph 0.01, graph 0.04 font ",7"
plot datafile using ($1 / 1e9):2 with lines lw 2 lc rgb "#1f4e9a", \
     datafile using (abs($1 - 5e9) < 1e6 ? 5 : NaN):2 with points pt 7 ps 1.2 lc rgb "#c0392b"
