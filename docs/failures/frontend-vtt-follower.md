# bias: vtt cannot come from an npn emitter follower

- Tried (on paper, the first plan): vtt, the termination tap at about vcc - 0.5 V, as an
  npn13G2 emitter follower from a divider of vcc.
- Cause: the follower's base must sit a Vbe (0.8 to 0.95 V) above its emitter, i.e. at vcc + 0.35 V or
  more, above the highest node there is. The kit's only pnp, pnpMPA, has a forward beta of 1.1 in its
  model card (sg13g2_hbt_mod.lib), so a pnp follower is no way out either.
- Fix (circuits/bias.sp): a vcc-referenced shunt follower. A 100 uA tail through Rr1 from vcc makes
  vref = vcc - 0.45 V; a pair (0.5 mA tail) compares vtt with vref and its vtt-side collector sinks the
  current of a pull-up Rpu, so vtt = vref. benches/unit/bias.sp: vtt - vcc = -0.450 V at tt (-0.40 to
  -0.50 V over the corners), 269 ohm at 1 kHz, 8 ohm at 5 GHz with the decap.
