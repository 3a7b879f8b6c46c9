* fe_noise: noise of the receive front end at the data-sampler input (dbp - dbn), for the link model
*
* Run by benches/blocks/characterise.sh once for each channel and CTLE setting (it replaces $SIGNOFF_HEADER,
* $SIGNOFF_NETLIST and $ROOT, and writes frontend_setup.inc beside this deck: the channel and the CTLE's
* lines pk1 .. pk3 at the setting, benches/blocks/frontend.inc).
* The circuit of benches/blocks/pulse.sp (benches/blocks/frontend.inc) at its operating point: far end
* idle (din at 0 V, its DC level before the first bit), the samplers' clocks at their t = 0 state (phases
* model: ph0p high, ph1p, ph2p, ph3p low), so four samplers are transparent and four hold, as at every
* instant of the lane. Every resistor and device of the path is a noise source: the far end's 50 ohm
* source resistors, the channel's resistors (at the corner's temperature, as the deck has one), rx_term,
* ctle, cml_buf, the bias block and the samplers' input devices.
* Analysis: .noise of v(dbp, dbn) with din as the input, 20 points a decade from 10 MHz to 20 GHz; the
* output noise is integrated over that band (onoise_total). 20 GHz: twice the bit rate, where the
* front end's gain has fallen well off (cml_buf's bus pole is about 10 GHz, 176 fF x 90 ohm); 10 MHz: below
* it the loop and the coding leave nothing of interest and the band adds little (printed density).
* Solver: Sparse (the script's .spiceinit sets no KLU: KLU breaks .noise).
* Prints: fe_noise_uv_rms (integrated output noise, uV rms), fe_noise_in_uv_rms (input-referred at din),
* fe_noise_nv_1ghz, fe_noise_nv_5ghz (output density, nV/sqrt(Hz)).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/models/tx.sp
.include $ROOT/benches/models/phases.sp
.include $ROOT/benches/models/iref.sp

*** stimulus: the far end idle; the channel and the CTLE's setting (written by the script) ***
Vdin din 0 dc 0 ac 1
.include frontend_setup.inc

*** DUT and its load ***
.include $ROOT/benches/blocks/frontend.inc

.control
set num_threads=1
noise v(dbp,dbn) Vdin dec 20 10e6 20e9
* densities at 1 GHz and 5.01 GHz: points 40 and 54 of the sweep (20 a decade from 10 MHz)
setplot noise1
let fe_noise_f1_hz = frequency[40]
let fe_noise_f5_hz = frequency[54]
let fe_noise_nv_1ghz = onoise_spectrum[40]*1e9
let fe_noise_nv_5ghz = onoise_spectrum[54]*1e9
echo "fe_noise_f1_hz = $&fe_noise_f1_hz"
echo "fe_noise_f5_hz = $&fe_noise_f5_hz"
echo "fe_noise_nv_1ghz = $&fe_noise_nv_1ghz"
echo "fe_noise_nv_5ghz = $&fe_noise_nv_5ghz"
* integrated over the band
setplot noise2
let fe_noise_uv_rms = onoise_total*1e6
let fe_noise_in_uv_rms = inoise_total*1e6
echo "fe_noise_uv_rms = $&fe_noise_uv_rms"
echo "fe_noise_in_uv_rms = $&fe_noise_in_uv_rms"
.endc
.end
