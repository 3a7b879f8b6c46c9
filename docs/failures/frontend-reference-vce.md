# bias: the reference HBT's Vce above 1.6 V without a collector resistor

- First sizing (paper): Qref's collector straight on the iref pin. The beta helper puts that pin at
  vb + Vbe(Qbh), so Qref's Vce = Vbe(Qbh) + Vbe(Qref) - iref x Rref: 1.61 V at tt, about 1.75 V at
  slow_cold and 1.71 V at fast (the Vce that benches/unit/bias.sp prints with the fix, plus the fix's drop).
- Likewise the beta helper's own Vce = vcc - vb reaches 1.60 V at fast (2.625 V - 1.027 V).
- Fix: Rc_ref 5 kohm rppd between the iref pin and Qref's collector (0.5 V drop: Vce 0.94 to 1.26 V over
  the corners), and Rc_bh 1 kohm rppd in Qbh's collector (1.42 V at fast, its collector still 0.18 V above
  its base at slow_cold). Cost: the iref pin sits at 1.71 to 1.96 V, leaving the outside current source
  0.42 V at slow_cold (vcc 2.375 V).
