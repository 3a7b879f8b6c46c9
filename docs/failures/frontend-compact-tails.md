# bias: compact tails (high current density) drift +-5 % against the reference

- First rule (paper): tails of Nx=1 or 2 at 0.5 mA per Nx, five times the reference's 100 uA per Nx,
  with Re sized so that I x Re = 0.2 V - dVbe at tt.
- Cause: dVbe = Vbe(0.5 mA) - Vbe(100 uA) is not fixed against the 0.2 V of emitter drop: 54 mV at tt,
  48 mV at slow_cold, 69 mV at slow, 41 mV at fast (a scratch Vbe sweep of one npn13G2 at each corner,
  not kept in the project). Measured in benches/unit/bias.sp: a 0.5 mA Nx=1 tail gives 0.497 mA tt,
  0.525 slow_cold, 0.484 slow, 0.504 fast; a 1 mA Nx=2 tail 0.991, 1.045, 0.951, 1.023 mA.
- Fix: the rule runs tails at the reference density, Nx = I / 100 uA, Re = 0.2 V / I: 0.5 mA Nx=5 gives
  0.4997, 0.5012, 0.5060, 0.4888 mA and 1 mA Nx=10 gives 0.9986, 0.9995, 0.9978, 0.9912 mA (within
  +-1.2 %). Above 1 mA use parallel 1 mA tails. The compact table stays in bias's header for blocks that
  want a small tail and can take +-5 %.
