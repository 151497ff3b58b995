# model: one cycle of loop delay between the written G(z) and the RTL

The loop's difference equations are

    c[n]   = e[n] / D
    u[n]   = Kp c[n] + Ki sum(c[0..n])
    e[n+1] = e[n] - T (K / f0) u[n - d]

with d = 2, because the RTL captures the TDC code on the falling edge after compare n, retimes it on the next rising edge, and loads the DAC register on the rising edge after that. The DCO runs at the new code from then on, so the divider edge of compare n + 3 is the first to move. The z-transform of these equations is

    G(z) = alpha (1 + (Ki/Kp) / (1 - z^-1)) z^-d / (z - 1)

which has one delay more than the form alpha z^-d (...) / (1 - z^-1) that was first written beside them. Designed for 4.2 MHz with Ki/Kp = 0.01, the shorter form asks for alpha = 0.148 and peaks by 0.47 dB, while the RTL's latency gives alpha = 0.125 and 0.58 dB. The model uses the difference equations as written above, and `tests/test_model.py` checks that G(z) and the time-domain run give the same step response to 1e-18 s.

At Ki/Kp = 0.02 the peaking at 4.2 MHz passes 1 dB (1.12 dB), so the model's low gear keeps Ki/Kp at the largest value on its grid that stays under 1 dB.

Run: `pheasant.model.design_low_gear` and the unit tests, 2026-12-21 (model).
