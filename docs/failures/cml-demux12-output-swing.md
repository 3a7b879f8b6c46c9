# demux12: output swing above 600 mVppd at the slow corners

Cause: the first cut gave the two output latches (c0, b1) 300 mV a side, for the contract's common mode
of vcc - 0.15 V - Vbe. The load is rppd (+8 % at wcs) and the tails on the bias rule run about 2 % high
at -40 C, so the followers' outputs swung 655 mVppd at slow and 681 mVppd at slow_cold
(benches/unit/run.sh demux12, schematic), above the contract's 300 to 600 mVppd.

Fix: all five latches at 250 mV a side (same load as the inner latches). Outputs now 508 mVppd tt,
555 slow, 571 slow_cold, 462 fast, common mode vcc - 0.125 V - Vbe (1.58 V at tt), 25 mV above the
contract's nominal.
