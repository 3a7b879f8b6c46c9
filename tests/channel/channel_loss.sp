* channel_loss: |Sdd21| of the bench channels from DC to 20 GHz, the data of docs/plots/channel_loss.png
*
* Run by `make -C tests/channel plot` ($ROOT replaced by the project root, run in build/tests/channel/).
* Same drive and load as benches/channel.sp: 50 ohm a side at source and load, Sdd21 = Vout_diff /
* (Vsrc_diff / 2), for each channel (benches/models/channel.sp, channel_3db.sp, channel_16db.sp), each with
* its own source and load. Writes channel_loss.dat on a 10 MHz grid, which holds 5 GHz exactly: f in Hz,
* then 20 log10 |Sdd21| in dB and the group delay in s of the 7 dB channel, the 3 dB one, the 16 dB one.
.include "$ROOT/benches/models/channel.sp"
.include "$ROOT/benches/models/channel_3db.sp"
.include "$ROOT/benches/models/channel_16db.sp"
Vsrc_p src_p 0 dc 0 ac 1
Vsrc_n src_n 0 dc 0 ac 1 180
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50
Xch inp inn outp outn 0 channel
Rload_p outp 0 50
Rload_n outn 0 50
Rsrc3_p src_p inp3 50
Rsrc3_n src_n inn3 50
Xch3 inp3 inn3 outp3 outn3 0 channel_3db
Rload3_p outp3 0 50
Rload3_n outn3 0 50
Rsrc16_p src_p inp16 50
Rsrc16_n src_n inn16 50
Xch16 inp16 inn16 outp16 outn16 0 channel_16db
Rload16_p outp16 0 50
Rload16_n outn16 0 50
.control
set num_threads=1
set wr_singlescale
ac lin 2001 0 20e9
let sdd21 = (v(outp) - v(outn)) / ((v(src_p) - v(src_n)) / 2)
let sdd21_db = db(sdd21)
let gd = -deriv(cph(sdd21)) / (2 * pi)
let sdd21_3 = (v(outp3) - v(outn3)) / ((v(src_p) - v(src_n)) / 2)
let sdd21_db_3 = db(sdd21_3)
let gd_3 = -deriv(cph(sdd21_3)) / (2 * pi)
let sdd21_16 = (v(outp16) - v(outn16)) / ((v(src_p) - v(src_n)) / 2)
let sdd21_db_16 = db(sdd21_16)
let gd_16 = -deriv(cph(sdd21_16)) / (2 * pi)
wrdata channel_loss.dat sdd21_db gd sdd21_db_3 gd_3 sdd21_db_16 gd_16
.endc
.end
