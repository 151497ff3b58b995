# model: the DCO quantisation density is not halved

The first-order modulator leaves a code error that is white with a variance of 1/12 code^2 at the reference rate, shaped by (1 - z^-1). Its frequency noise K^2 / 12 * T * |1 - z^-1|^2 is a two-sided density, because a white sequence of variance s^2 sampled every T has a two-sided density of s^2 T over plus and minus half the reference rate. The phase noise L(f) of a small phase deviation equals the two-sided phase density, so the model takes L(f) as that frequency noise divided by f^2 and by the hold's sinc^2, with no factor of one half. The TDC's quantisation, (2 pi)^2 / 12 * (D / T0)^2 / f_ref, is the same kind of two-sided density and is treated alike.

Halving the DCO term would have put it at -115.9 dBc/Hz at 1.75 MHz a code instead of -112.9 dBc/Hz, and would have shown its share of the jitter 3 dB lower than it is. The unit test of the level pins -112.9 dBc/Hz at 1.75 MHz a code.

Run: `tests/test_model.py`, 2026-12-21 (model).
