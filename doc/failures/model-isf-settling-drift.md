# model: every kick read as a delay while the ring was still settling

The first kick run of the ring (typ, band 8, code 128, 20 kicks of 0.9 fC three cycles apart, from the ninth cycle on) gave a time shift of -0.7 to -3.2 ps for 19 of the 20 kicks. A differential node should see advances and delays in about equal measure over a cycle, so the shifts were not the ring's sensitivity.

The ring's period was still moving when the kicks started. It rose from 367 ps to 376 ps over the first dozen cycles and then crept by about 0.01 ps a cycle, as the bias cell and the supplies settled after the VCC kick that starts the ring. The fit held one period for the whole run, so the trend in each stretch between kicks was booked as the kick's shift.

The fit now carries a cubic drift in time beside the period, uses crossings from three cycles before the first kick, and the first kick comes nine cycles after the DCO bench's start-up allowance. On the same run the residual fell from 230 fs to 14 fs, the shifts took both signs, and the mean of Gamma over the cycle fell to under 1% of its rms.

The kick run also showed a period 3% longer than the DCO bench's run of the same band and code (376.9 ps against 364.9 ps at typ, band 8, code 128), partly from the DCO bench reading its frequency while the bias still settles and partly from its coarser time step. Kicks placed on the DCO bench's period then drifted through the cycle and left up to half of it without a kick (typ, largest gap 0.49 cycle). The bench now runs the ring free for the same start-up first, and places the kicks on that run's own period and last crossing; the largest gap was then 0.07 cycle at slow and 0.06 cycle at fast.

Run: `signoff sim` of a probe of the model bench at typ, 2026-12-21 (schematic).
