* channel: differential insertion loss of the bench channel (package plus board trace) at 5 GHz
*
* Figure: loss_db_5ghz = -20 log10 |Vout_diff / (Vsrc_diff / 2)|, i.e. |Sdd21| in dB with its sign flipped,
* between 50 ohm a side at the source and 50 ohm a side at the load (a matched 100 ohm differential
* reference), pads excluded. The channel is passive and no corner of the kit moves it.
* Robustness: the sweep is the one point 5 GHz, so no meas or interpolation stands between the simulation
* and the figure; if the analysis fails, the vectors do not exist, `let` fails and nothing is printed.

*** includes
.include "$ROOT/benches/models/channel.sp"

*** stimulus: a differential source of 2 V (1 V a side, opposite signs) behind 50 ohm a side
Vsrc_p src_p 0 dc 0 ac 1
Vsrc_n src_n 0 dc 0 ac 1 180
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

*** DUT and its load: 50 ohm a side to ground
Xch inp inn outp outn 0 channel
Rload_p outp 0 50
Rload_n outn 0 50

*** analysis and figure
.control
set num_threads=1
ac lin 1 5e9 5e9
let vsrc_diff = v(src_p) - v(src_n)
let vout_diff = v(outp) - v(outn)
let loss_db_5ghz = -db(vout_diff / (vsrc_diff / 2))
if abs(real(frequency) - 5e9) > 1
  echo channel: analysis did not run at 5 GHz
else
  print loss_db_5ghz
end
.endc
.end
