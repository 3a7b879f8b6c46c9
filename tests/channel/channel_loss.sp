* channel_loss: |Sdd21| of the bench channel from DC to 20 GHz, the data of docs/plots/channel_loss.png
*
* Run by `make -C tests/channel plot` ($ROOT replaced by the project root, run in build/tests/channel/).
* Same drive and load as benches/channel.sp: 50 ohm a side at source and load, Sdd21 = Vout_diff /
* (Vsrc_diff / 2). Writes channel_loss.dat (f in Hz, 20 log10 |Sdd21| in dB, group delay in s) on a
* 10 MHz grid, which holds 5 GHz exactly.
.include "$ROOT/benches/models/channel.sp"
Vsrc_p src_p 0 dc 0 ac 1
Vsrc_n src_n 0 dc 0 ac 1 180
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50
Xch inp inn outp outn 0 channel
Rload_p outp 0 50
Rload_n outn 0 50
.control
set num_threads=1
set wr_singlescale
ac lin 2001 0 20e9
let sdd21 = (v(outp) - v(outn)) / ((v(src_p) - v(src_n)) / 2)
let sdd21_db = db(sdd21)
let phase = cph(sdd21)
let gd = -deriv(phase) / (2 * pi)
wrdata channel_loss.dat sdd21_db gd
.endc
.end
