# settle: at slow the TDC reads zero error from the counter's div pulse

The settle bench at slow (signoff sim, 2026-12-21, behavioural oscillator and dividers fitted at slow, binary TDC and reference buffer on transistors, logic in d_cosim, 25 ps step) started from -115.8 ps and never corrected it. The DAC stayed at the preset code 105 apart from the modulator's single cycles at 106, the error drifted by the preset's own frequency error (+0.55 ps a cycle) to -77.9 ps after 98 closed cycles, and the logic asserted lock 81 cycles after the loop closed. The bench read 86.3 ps and 68.8 ppm over the last 16 cycles and 31.4 ps peak to peak over the last 80.

What we saw:
- A rerun of the same deck to edge 30 with the decision lines saved read q8 to q1 as 0111 1111 at every capture edge of the closed loop. The sign was right (div led), but with the binary weights that code is -1 half step, inside the lock window, so the logic saw no error from its first compare on.
- A deck of the TDC alone at slow, with div leading ref by 116 ps and pulses of several widths, read -1 half step at 0.376 ns (the width the divider run fitted at slow), -65 at 0.5 ns and -59 at 0.7, 0.9 and 1.2 ns. At 0.376 ns the first stage's div output (node d1 after its select) never rose, so every later compare saw ref first.
- The tdc bench drives div with a 1.2 ns pulse, so its rows at slow do not show this. The divider's pulse is 0.33 to 0.48 ns at every corner, and at typ and fast the settle bench's TDC resolved it.

The settle bench keeps the pulse width fitted from the divider run at the corner, since the same div drives the TDC in the loop. The cause is in the TDC's first stage at slow with the counter's pulse, and it is not mended here. The settle rows at slow stay pending with these figures, and the lock line's rise in this run is not a lock.

With the TDC weights fitted to its decisions ({0, 1, 3, 5, 9, 12, 39, 44, 110}, built into the logic for a rerun at slow on the same day) the same code reads +3 half steps, still inside the window. The logic again asserted lock 81 cycles after the close, while the integrator crept the wrong way and took the error from -115.7 to about -206 ps: 206.4 ps and 148 ppm over the last 16 cycles, 85.5 ps peak to peak over the last 80.
