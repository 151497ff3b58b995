# model: the bias cell's low-pass noise counted as white at the harmonics

The first slow-corner estimate put the ring's free-running phase noise at -76 dBc/Hz at 1 MHz and the integrated jitter at 13.0 ps, 88% of it from the ring's white term. That term multiplied Gamma_rms^2 by the node's noise density fitted between 10 kHz and 20 MHz, as if that density held up to the carrier and its harmonics.

The noise contributions of one frozen bias point (typ, at the crossing, 10 MHz) showed where the density came from: the bias cell's reference transistor, its resistors and PMOS mirror, and the stage's own tail mirror gave over 70% of the node's noise. At the crossing the main pair is switched one way and the feed-forward pair the other, so tail noise reaches the output differentially. The bias cell's noise is filtered by its mirrors and decoupling, and the input-referred density fell from about 70 pA/sqrt(Hz) at 10 MHz to 13 pA/sqrt(Hz) at 630 MHz.

Noise near zero frequency reaches the phase only through the cycle mean of Gamma times the noise amplitude at each point of the cycle, and noise near the n-th harmonic through the n-th Fourier coefficient of that product. The estimate now runs .noise up to 20 GHz at each bias point and sums the two bands that way (`pheasant.noise.ring_phase_noise_bands`). For white noise the bands add up to the Gamma_rms form, which the unit tests check.

The bias cell is shared by the four stages, so its noise is correlated between them. The estimate counts it in each stage as if it were independent, which is neither an upper nor a lower bound for the part that reaches the phase through the harmonics.

Run: model bench at slow, `signoff sim`, 2026-12-21 (schematic), and the noise contributions of one frozen bias point at typ.
