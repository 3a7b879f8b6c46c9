* channel: the bench's differential channel from the far end's pads to the receive pads: package plus board
*   trace, as two uncoupled single-ended 50 ohm lossy lines (one a side) with skin and dielectric loss.
* Ports: inp inn (far end), outp outn (receive pads), vss (the reference ground of both lines).
*
* Physical story (each side; the sides are equal and uncoupled, so Sdd21 is the S21 of one side):
*   board trace: FR4 stripline, 17.7 cm (about 7 in, a short chip-to-chip route), copper 100 um x 18 um
*     (1/2 oz), er 4.0 and tan delta 0.02 at 5 GHz, 6.67 ps/mm: 1178 ps.
*     L 327 nH/m outside the copper (plus the internal inductance of the skin layer), C 133 pF/m at 5 GHz;
*     Rdc 9.56 ohm/m; skin Rs 2.92 mohm/m/sqrt(Hz) (2.61e-7 ohm/sqrt(Hz) a square on both faces of the strip,
*     x1.4 for the return current in the planes, x1.6 for copper roughness), R(5 GHz) = Rdc + Rs*sqrt(f) =
*     216 ohm/m; G(5 GHz) = w C tan delta = 0.084 S/m. Attenuation at 5 GHz: skin 18.8 dB/m, dielectric
*     18.2 dB/m.
*   package: build-up substrate stripline of a flip-chip package at the receive end, 7 mm, copper 25 um x
*     15 um, er 3.5 and tan delta 0.015, 6.24 ps/mm: 44 ps. L 294 nH/m, C 125 pF/m; Rdc 45.9 ohm/m, Rs
*     8.14 mohm/m/sqrt(Hz) (x1.3 return, x1.2 roughness), R(5 GHz) 622 ohm/m, G(5 GHz) 0.059 S/m: skin
*     54.0 dB/m, dielectric 12.8 dB/m.
*   The dielectric is wideband (Djordjevic-Sarkar): tan delta nearly flat and er falling about 3% a decade,
*   as a causal loss must; the skin layer's internal reactance equals its resistance.
*   Loss at 5 GHz: board skin 3.32 dB + dielectric 3.22 dB, package skin 0.38 dB + dielectric 0.09 dB:
*   7.0 dB, the middle of the specification's channel_loss (6.8 to 7.2 dB). A board trace of 2 to 4 cm of
*   this kind gives only 1.2 to 1.9 dB with the package; the 7 dB takes about 18 cm.
*
* Model (each side, from in to out): 12 board lumps, then the package lump. A lump is a lossless 50 ohm T
*   line (its share of the line's L and C, i.e. of the delay) followed by its share of the loss: a series
*   network (Rdc in series with R||L branches, which turn on one after another as f rises, the skin
*   ladder) and, at its output, shunt R-C branches to vss, each the exact dual of one series branch
*   (R' = Z0^2/R, C = L/Z0^2). Series and shunt loss thus stand in Heaviside's ratio R/L = G/C: each lump
*   is matched to second order in its loss, so the lumps' spacing makes no resonance, and the line's whole
*   attenuation a(f) = R(f)/(2 Z0) + G(f) Z0/2 is carried half in series, half in shunt (the physical line
*   splits it as skin and dielectric; the split moves its match, not its S21). Rdc stays all in series
*   (no DC path to vss). Board lumps carry branches with corners R/(2 pi L) at 8 and 35 GHz in every lump
*   and one of 60 MHz, 250 MHz, 1 GHz and 3 GHz in every third lump; the package lump 0.3, 3 and 30 GHz.
*   The board T delays are spread +-30% so that the lumps' residual reflections do not add in phase.
*   Why T lines, not an all-lumped LC ladder: 1.2 ns in sections well under a tenth of a wavelength at
*   20 GHz (< 3 ps) would take about 400 sections a side. T is exact in ac and transient; LTRA stalls and
*   TXL/CPL have no valid ac. Each T has rel=10: at ngspice's default breakpoint setting the 13 cascaded
*   lines multiply breakpoints (a 21 ns PRBS run had reached 1.9 ns after 11 minutes, holding 2.4 GB);
*   with rel=10 it takes about 1 s, and the pulse response matches the ac S21 (make -C tests/channel test).
*
* Fit: tests/channel/channel_fit.py computes the physical line's S21 between 50 ohm terminations exactly,
*   solves the board length for 7.0 dB at 5 GHz, fits the branch resistances (non-negative least squares
*   on -ln|S21| from 20 MHz to 25 GHz, iterated on the exact cascade, board branches scaled to put 5 GHz
*   at 7.00 dB) and sets the T delays for the physical group delay at 5 GHz (1208 ps). Its figures, model
*   against physical line: |S21| within 0.09 dB from 100 MHz to 20 GHz (0.17 dB at 20 MHz, where the
*   model goes to Rdc as a real strip does and the sum law overstates), within 2.6 dB from 20 to 40 GHz
*   (the model loses less there); S11 below -25 dB to 20 GHz (from the lumps' reactance; the distributed
*   line's is below -34 dB from 1 to 20 GHz). Values are rounded to 4 digits.
* Loss from ngspice .ac of this file (benches/channel.sp, tests/channel/channel_loss.sp): 4.32 dB at
*   2.5 GHz, 7.00 dB at 5 GHz, 11.78 dB at 10 GHz, 20.42 dB at 20 GHz; DC 0.17 dB (2.01 ohm a side). Group
*   delay 1.21 ns at 5 GHz, 1.23 ns at 1 GHz, 1.32 ns at 50 MHz (the physical line's: 1.21, 1.23, 1.30 ns;
*   the skin layer's internal inductance and the dielectric's larger er at low f slow it), 1.49 ns at DC;
*   a 100 ps pulse peaks 1.23 ns after its centre.
* Elements: 150 a side (13 T lines, 13 Rdc pieces, 31 series R||L branches, 31 shunt R-C branches), 300.
.subckt channel inp inn outp outn vss
Tb01_p inp vss b01t_p vss z0=50 td=67.43p rel=10
Rb01dc_p b01t_p b01s0_p 0.1407
Rb01k1_p b01s0_p b01s1_p 3.034
Lb01k1_p b01s0_p b01s1_p 0.06036n
Rb01k2_p b01s1_p b01s2_p 17.79
Lb01k2_p b01s1_p b01s2_p 0.08089n
Rb01k3_p b01s2_p b01_p 3.456
Lb01k3_p b01s2_p b01_p 9.167n
Rb01g1_p b01_p b01g1_p 824
Cb01g1_p b01g1_p vss 24.14f
Rb01g2_p b01_p b01g2_p 140.5
Cb01g2_p b01g2_p vss 32.36f
Rb01g3_p b01_p b01g3_p 723.4
Cb01g3_p b01g3_p vss 3667f
Tb02_p b01_p vss b02t_p vss z0=50 td=103.2p rel=10
Rb02dc_p b02t_p b02s0_p 0.1407
Rb02k1_p b02s0_p b02s1_p 3.034
Lb02k1_p b02s0_p b02s1_p 0.06036n
Rb02k2_p b02s1_p b02_p 17.79
Lb02k2_p b02s1_p b02_p 0.08089n
Rb02g1_p b02_p b02g1_p 824
Cb02g1_p b02g1_p vss 24.14f
Rb02g2_p b02_p b02g2_p 140.5
Cb02g2_p b02g2_p vss 32.36f
Tb03_p b02_p vss b03t_p vss z0=50 td=81.08p rel=10
Rb03dc_p b03t_p b03s0_p 0.1407
Rb03k1_p b03s0_p b03s1_p 3.034
Lb03k1_p b03s0_p b03s1_p 0.06036n
Rb03k2_p b03s1_p b03_p 17.79
Lb03k2_p b03s1_p b03_p 0.08089n
Rb03g1_p b03_p b03g1_p 824
Cb03g1_p b03g1_p vss 24.14f
Rb03g2_p b03_p b03g2_p 140.5
Cb03g2_p b03g2_p vss 32.36f
Tb04_p b03_p vss b04t_p vss z0=50 td=116.8p rel=10
Rb04dc_p b04t_p b04s0_p 0.1407
Rb04k1_p b04s0_p b04s1_p 3.034
Lb04k1_p b04s0_p b04s1_p 0.06036n
Rb04k2_p b04s1_p b04s2_p 17.79
Lb04k2_p b04s1_p b04s2_p 0.08089n
Rb04k3_p b04s2_p b04_p 2.024
Lb04k3_p b04s2_p b04_p 1.288n
Rb04g1_p b04_p b04g1_p 824
Cb04g1_p b04g1_p vss 24.14f
Rb04g2_p b04_p b04g2_p 140.5
Cb04g2_p b04g2_p vss 32.36f
Rb04g3_p b04_p b04g3_p 1235
Cb04g3_p b04g3_p vss 515.3f
Tb05_p b04_p vss b05t_p vss z0=50 td=94.72p rel=10
Rb05dc_p b05t_p b05s0_p 0.1407
Rb05k1_p b05s0_p b05s1_p 3.034
Lb05k1_p b05s0_p b05s1_p 0.06036n
Rb05k2_p b05s1_p b05_p 17.79
Lb05k2_p b05s1_p b05_p 0.08089n
Rb05g1_p b05_p b05g1_p 824
Cb05g1_p b05g1_p vss 24.14f
Rb05g2_p b05_p b05g2_p 140.5
Cb05g2_p b05g2_p vss 32.36f
Tb06_p b05_p vss b06t_p vss z0=50 td=72.64p rel=10
Rb06dc_p b06t_p b06s0_p 0.1407
Rb06k1_p b06s0_p b06s1_p 3.034
Lb06k1_p b06s0_p b06s1_p 0.06036n
Rb06k2_p b06s1_p b06_p 17.79
Lb06k2_p b06s1_p b06_p 0.08089n
Rb06g1_p b06_p b06g1_p 824
Cb06g1_p b06g1_p vss 24.14f
Rb06g2_p b06_p b06g2_p 140.5
Cb06g2_p b06g2_p vss 32.36f
Tb07_p b06_p vss b07t_p vss z0=50 td=108.4p rel=10
Rb07dc_p b07t_p b07s0_p 0.1407
Rb07k1_p b07s0_p b07s1_p 3.034
Lb07k1_p b07s0_p b07s1_p 0.06036n
Rb07k2_p b07s1_p b07s2_p 17.79
Lb07k2_p b07s1_p b07s2_p 0.08089n
Rb07k3_p b07s2_p b07_p 8.982
Lb07k3_p b07s2_p b07_p 1.43n
Rb07g1_p b07_p b07g1_p 824
Cb07g1_p b07g1_p vss 24.14f
Rb07g2_p b07_p b07g2_p 140.5
Cb07g2_p b07g2_p vss 32.36f
Rb07g3_p b07_p b07g3_p 278.3
Cb07g3_p b07g3_p vss 571.8f
Tb08_p b07_p vss b08t_p vss z0=50 td=86.29p rel=10
Rb08dc_p b08t_p b08s0_p 0.1407
Rb08k1_p b08s0_p b08s1_p 3.034
Lb08k1_p b08s0_p b08s1_p 0.06036n
Rb08k2_p b08s1_p b08_p 17.79
Lb08k2_p b08s1_p b08_p 0.08089n
Rb08g1_p b08_p b08g1_p 824
Cb08g1_p b08g1_p vss 24.14f
Rb08g2_p b08_p b08g2_p 140.5
Cb08g2_p b08g2_p vss 32.36f
Tb09_p b08_p vss b09t_p vss z0=50 td=122p rel=10
Rb09dc_p b09t_p b09s0_p 0.1407
Rb09k1_p b09s0_p b09s1_p 3.034
Lb09k1_p b09s0_p b09s1_p 0.06036n
Rb09k2_p b09s1_p b09_p 17.79
Lb09k2_p b09s1_p b09_p 0.08089n
Rb09g1_p b09_p b09g1_p 824
Cb09g1_p b09g1_p vss 24.14f
Rb09g2_p b09_p b09g2_p 140.5
Cb09g2_p b09g2_p vss 32.36f
Tb10_p b09_p vss b10t_p vss z0=50 td=99.93p rel=10
Rb10dc_p b10t_p b10s0_p 0.1407
Rb10k1_p b10s0_p b10s1_p 3.034
Lb10k1_p b10s0_p b10s1_p 0.06036n
Rb10k2_p b10s1_p b10s2_p 17.79
Lb10k2_p b10s1_p b10s2_p 0.08089n
Rb10k3_p b10s2_p b10_p 11.26
Lb10k3_p b10s2_p b10_p 0.5971n
Rb10g1_p b10_p b10g1_p 824
Cb10g1_p b10g1_p vss 24.14f
Rb10g2_p b10_p b10g2_p 140.5
Cb10g2_p b10g2_p vss 32.36f
Rb10g3_p b10_p b10g3_p 222.1
Cb10g3_p b10g3_p vss 238.8f
Tb11_p b10_p vss b11t_p vss z0=50 td=77.86p rel=10
Rb11dc_p b11t_p b11s0_p 0.1407
Rb11k1_p b11s0_p b11s1_p 3.034
Lb11k1_p b11s0_p b11s1_p 0.06036n
Rb11k2_p b11s1_p b11_p 17.79
Lb11k2_p b11s1_p b11_p 0.08089n
Rb11g1_p b11_p b11g1_p 824
Cb11g1_p b11g1_p vss 24.14f
Rb11g2_p b11_p b11g2_p 140.5
Cb11g2_p b11g2_p vss 32.36f
Tb12_p b11_p vss b12t_p vss z0=50 td=113.6p rel=10
Rb12dc_p b12t_p b12s0_p 0.1407
Rb12k1_p b12s0_p b12s1_p 3.034
Lb12k1_p b12s0_p b12s1_p 0.06036n
Rb12k2_p b12s1_p b12_p 17.79
Lb12k2_p b12s1_p b12_p 0.08089n
Rb12g1_p b12_p b12g1_p 824
Cb12g1_p b12g1_p vss 24.14f
Rb12g2_p b12_p b12g2_p 140.5
Cb12g2_p b12g2_p vss 32.36f
Tpk_p b12_p vss pkt_p vss z0=50 td=42.39p rel=10
Rpkdc_p pkt_p pks0_p 0.3211
Rpkk1_p pks0_p pks1_p 1.13
Lpkk1_p pks0_p pks1_p 0.5994n
Rpkk2_p pks1_p pks2_p 1.162
Lpkk2_p pks1_p pks2_p 0.06166n
Rpkk3_p pks2_p outp 13.76
Lpkk3_p pks2_p outp 0.073n
Rpkg1_p outp pkg1_p 2213
Cpkg1_p pkg1_p vss 239.8f
Rpkg2_p outp pkg2_p 2151
Cpkg2_p pkg2_p vss 24.66f
Rpkg3_p outp pkg3_p 181.7
Cpkg3_p pkg3_p vss 29.2f
Tb01_n inn vss b01t_n vss z0=50 td=67.43p rel=10
Rb01dc_n b01t_n b01s0_n 0.1407
Rb01k1_n b01s0_n b01s1_n 3.034
Lb01k1_n b01s0_n b01s1_n 0.06036n
Rb01k2_n b01s1_n b01s2_n 17.79
Lb01k2_n b01s1_n b01s2_n 0.08089n
Rb01k3_n b01s2_n b01_n 3.456
Lb01k3_n b01s2_n b01_n 9.167n
Rb01g1_n b01_n b01g1_n 824
Cb01g1_n b01g1_n vss 24.14f
Rb01g2_n b01_n b01g2_n 140.5
Cb01g2_n b01g2_n vss 32.36f
Rb01g3_n b01_n b01g3_n 723.4
Cb01g3_n b01g3_n vss 3667f
Tb02_n b01_n vss b02t_n vss z0=50 td=103.2p rel=10
Rb02dc_n b02t_n b02s0_n 0.1407
Rb02k1_n b02s0_n b02s1_n 3.034
Lb02k1_n b02s0_n b02s1_n 0.06036n
Rb02k2_n b02s1_n b02_n 17.79
Lb02k2_n b02s1_n b02_n 0.08089n
Rb02g1_n b02_n b02g1_n 824
Cb02g1_n b02g1_n vss 24.14f
Rb02g2_n b02_n b02g2_n 140.5
Cb02g2_n b02g2_n vss 32.36f
Tb03_n b02_n vss b03t_n vss z0=50 td=81.08p rel=10
Rb03dc_n b03t_n b03s0_n 0.1407
Rb03k1_n b03s0_n b03s1_n 3.034
Lb03k1_n b03s0_n b03s1_n 0.06036n
Rb03k2_n b03s1_n b03_n 17.79
Lb03k2_n b03s1_n b03_n 0.08089n
Rb03g1_n b03_n b03g1_n 824
Cb03g1_n b03g1_n vss 24.14f
Rb03g2_n b03_n b03g2_n 140.5
Cb03g2_n b03g2_n vss 32.36f
Tb04_n b03_n vss b04t_n vss z0=50 td=116.8p rel=10
Rb04dc_n b04t_n b04s0_n 0.1407
Rb04k1_n b04s0_n b04s1_n 3.034
Lb04k1_n b04s0_n b04s1_n 0.06036n
Rb04k2_n b04s1_n b04s2_n 17.79
Lb04k2_n b04s1_n b04s2_n 0.08089n
Rb04k3_n b04s2_n b04_n 2.024
Lb04k3_n b04s2_n b04_n 1.288n
Rb04g1_n b04_n b04g1_n 824
Cb04g1_n b04g1_n vss 24.14f
Rb04g2_n b04_n b04g2_n 140.5
Cb04g2_n b04g2_n vss 32.36f
Rb04g3_n b04_n b04g3_n 1235
Cb04g3_n b04g3_n vss 515.3f
Tb05_n b04_n vss b05t_n vss z0=50 td=94.72p rel=10
Rb05dc_n b05t_n b05s0_n 0.1407
Rb05k1_n b05s0_n b05s1_n 3.034
Lb05k1_n b05s0_n b05s1_n 0.06036n
Rb05k2_n b05s1_n b05_n 17.79
Lb05k2_n b05s1_n b05_n 0.08089n
Rb05g1_n b05_n b05g1_n 824
Cb05g1_n b05g1_n vss 24.14f
Rb05g2_n b05_n b05g2_n 140.5
Cb05g2_n b05g2_n vss 32.36f
Tb06_n b05_n vss b06t_n vss z0=50 td=72.64p rel=10
Rb06dc_n b06t_n b06s0_n 0.1407
Rb06k1_n b06s0_n b06s1_n 3.034
Lb06k1_n b06s0_n b06s1_n 0.06036n
Rb06k2_n b06s1_n b06_n 17.79
Lb06k2_n b06s1_n b06_n 0.08089n
Rb06g1_n b06_n b06g1_n 824
Cb06g1_n b06g1_n vss 24.14f
Rb06g2_n b06_n b06g2_n 140.5
Cb06g2_n b06g2_n vss 32.36f
Tb07_n b06_n vss b07t_n vss z0=50 td=108.4p rel=10
Rb07dc_n b07t_n b07s0_n 0.1407
Rb07k1_n b07s0_n b07s1_n 3.034
Lb07k1_n b07s0_n b07s1_n 0.06036n
Rb07k2_n b07s1_n b07s2_n 17.79
Lb07k2_n b07s1_n b07s2_n 0.08089n
Rb07k3_n b07s2_n b07_n 8.982
Lb07k3_n b07s2_n b07_n 1.43n
Rb07g1_n b07_n b07g1_n 824
Cb07g1_n b07g1_n vss 24.14f
Rb07g2_n b07_n b07g2_n 140.5
Cb07g2_n b07g2_n vss 32.36f
Rb07g3_n b07_n b07g3_n 278.3
Cb07g3_n b07g3_n vss 571.8f
Tb08_n b07_n vss b08t_n vss z0=50 td=86.29p rel=10
Rb08dc_n b08t_n b08s0_n 0.1407
Rb08k1_n b08s0_n b08s1_n 3.034
Lb08k1_n b08s0_n b08s1_n 0.06036n
Rb08k2_n b08s1_n b08_n 17.79
Lb08k2_n b08s1_n b08_n 0.08089n
Rb08g1_n b08_n b08g1_n 824
Cb08g1_n b08g1_n vss 24.14f
Rb08g2_n b08_n b08g2_n 140.5
Cb08g2_n b08g2_n vss 32.36f
Tb09_n b08_n vss b09t_n vss z0=50 td=122p rel=10
Rb09dc_n b09t_n b09s0_n 0.1407
Rb09k1_n b09s0_n b09s1_n 3.034
Lb09k1_n b09s0_n b09s1_n 0.06036n
Rb09k2_n b09s1_n b09_n 17.79
Lb09k2_n b09s1_n b09_n 0.08089n
Rb09g1_n b09_n b09g1_n 824
Cb09g1_n b09g1_n vss 24.14f
Rb09g2_n b09_n b09g2_n 140.5
Cb09g2_n b09g2_n vss 32.36f
Tb10_n b09_n vss b10t_n vss z0=50 td=99.93p rel=10
Rb10dc_n b10t_n b10s0_n 0.1407
Rb10k1_n b10s0_n b10s1_n 3.034
Lb10k1_n b10s0_n b10s1_n 0.06036n
Rb10k2_n b10s1_n b10s2_n 17.79
Lb10k2_n b10s1_n b10s2_n 0.08089n
Rb10k3_n b10s2_n b10_n 11.26
Lb10k3_n b10s2_n b10_n 0.5971n
Rb10g1_n b10_n b10g1_n 824
Cb10g1_n b10g1_n vss 24.14f
Rb10g2_n b10_n b10g2_n 140.5
Cb10g2_n b10g2_n vss 32.36f
Rb10g3_n b10_n b10g3_n 222.1
Cb10g3_n b10g3_n vss 238.8f
Tb11_n b10_n vss b11t_n vss z0=50 td=77.86p rel=10
Rb11dc_n b11t_n b11s0_n 0.1407
Rb11k1_n b11s0_n b11s1_n 3.034
Lb11k1_n b11s0_n b11s1_n 0.06036n
Rb11k2_n b11s1_n b11_n 17.79
Lb11k2_n b11s1_n b11_n 0.08089n
Rb11g1_n b11_n b11g1_n 824
Cb11g1_n b11g1_n vss 24.14f
Rb11g2_n b11_n b11g2_n 140.5
Cb11g2_n b11g2_n vss 32.36f
Tb12_n b11_n vss b12t_n vss z0=50 td=113.6p rel=10
Rb12dc_n b12t_n b12s0_n 0.1407
Rb12k1_n b12s0_n b12s1_n 3.034
Lb12k1_n b12s0_n b12s1_n 0.06036n
Rb12k2_n b12s1_n b12_n 17.79
Lb12k2_n b12s1_n b12_n 0.08089n
Rb12g1_n b12_n b12g1_n 824
Cb12g1_n b12g1_n vss 24.14f
Rb12g2_n b12_n b12g2_n 140.5
Cb12g2_n b12g2_n vss 32.36f
Tpk_n b12_n vss pkt_n vss z0=50 td=42.39p rel=10
Rpkdc_n pkt_n pks0_n 0.3211
Rpkk1_n pks0_n pks1_n 1.13
Lpkk1_n pks0_n pks1_n 0.5994n
Rpkk2_n pks1_n pks2_n 1.162
Lpkk2_n pks1_n pks2_n 0.06166n
Rpkk3_n pks2_n outn 13.76
Lpkk3_n pks2_n outn 0.073n
Rpkg1_n outn pkg1_n 2213
Cpkg1_n pkg1_n vss 239.8f
Rpkg2_n outn pkg2_n 2151
Cpkg2_n pkg2_n vss 24.66f
Rpkg3_n outn pkg3_n 181.7
Cpkg3_n pkg3_n vss 29.2f
.ends channel
