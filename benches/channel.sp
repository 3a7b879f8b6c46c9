* channel: differential insertion loss of the bench channels (package plus board trace) at 5 and 2.5 GHz
*
* Figure: loss_db_5ghz = -20 log10 |Vout_diff / (Vsrc_diff / 2)|, i.e. |Sdd21| in dB with its sign flipped,
* between 50 ohm a side at the source and 50 ohm a side at the load (a matched 100 ohm differential
* reference), pads excluded, of the bench's channel (benches/models/channel.sp, 7 dB). The channel is passive
* and no corner of the kit moves it.
* Beside it, the same figure of the project's other two channels and every channel's at 2.5 GHz (the Nyquist
* frequency's half): loss_db_5ghz_3db (benches/models/channel_3db.sp), loss_db_5ghz_16db
* (benches/models/channel_16db.sp), loss_db_2p5ghz_7db, loss_db_2p5ghz_3db, loss_db_2p5ghz_16db. The three
* channels are driven and loaded alike, each by its own source, in one circuit with no coupling between them.
* Robustness: each sweep is one point (5 GHz, then 2.5 GHz), so no meas or interpolation stands between the
* simulation and the figure; if an analysis fails, its vectors do not exist, `let` fails and nothing is
* printed.

*** includes
.include "$ROOT/benches/models/channel.sp"
.include "$ROOT/benches/models/channel_3db.sp"
.include "$ROOT/benches/models/channel_16db.sp"

*** stimulus: a differential source of 2 V (1 V a side, opposite signs) behind 50 ohm a side
Vsrc_p src_p 0 dc 0 ac 1
Vsrc_n src_n 0 dc 0 ac 1 180
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50

*** DUT and its load: 50 ohm a side to ground
Xch inp inn outp outn 0 channel
Rload_p outp 0 50
Rload_n outn 0 50

*** the 3 dB and the 16 dB channel, each with the same source and load
Vsrc3_p src3_p 0 dc 0 ac 1
Vsrc3_n src3_n 0 dc 0 ac 1 180
Rsrc3_p src3_p inp3 50
Rsrc3_n src3_n inn3 50
Xch3 inp3 inn3 outp3 outn3 0 channel_3db
Rload3_p outp3 0 50
Rload3_n outn3 0 50
Vsrc16_p src16_p 0 dc 0 ac 1
Vsrc16_n src16_n 0 dc 0 ac 1 180
Rsrc16_p src16_p inp16 50
Rsrc16_n src16_n inn16 50
Xch16 inp16 inn16 outp16 outn16 0 channel_16db
Rload16_p outp16 0 50
Rload16_n outn16 0 50

*** analysis and figures
.control
set num_threads=1
ac lin 1 5e9 5e9
let loss_db_5ghz = -db((v(outp) - v(outn)) / ((v(src_p) - v(src_n)) / 2))
let loss_db_5ghz_3db = -db((v(outp3) - v(outn3)) / ((v(src3_p) - v(src3_n)) / 2))
let loss_db_5ghz_16db = -db((v(outp16) - v(outn16)) / ((v(src16_p) - v(src16_n)) / 2))
if abs(real(frequency) - 5e9) > 1
  echo channel: analysis did not run at 5 GHz
else
  print loss_db_5ghz
  print loss_db_5ghz_3db
  print loss_db_5ghz_16db
end
ac lin 1 2.5e9 2.5e9
let loss_db_2p5ghz_7db = -db((v(outp) - v(outn)) / ((v(src_p) - v(src_n)) / 2))
let loss_db_2p5ghz_3db = -db((v(outp3) - v(outn3)) / ((v(src3_p) - v(src3_n)) / 2))
let loss_db_2p5ghz_16db = -db((v(outp16) - v(outn16)) / ((v(src16_p) - v(src16_n)) / 2))
if abs(real(frequency) - 2.5e9) > 1
  echo channel: analysis did not run at 2.5 GHz
else
  print loss_db_2p5ghz_7db
  print loss_db_2p5ghz_3db
  print loss_db_2p5ghz_16db
end
.endc
.end
