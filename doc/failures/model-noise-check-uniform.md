# model: the white-noise check first came out at a third of the ISF prediction

The white-noise part of the ring estimate is checked once against a plain case in `tests/test_noise.py`. A van der Pol tank at 1 GHz gets its ISF from 20 kicks, and a second transient carries a seeded white current of 2.5e-19 A^2/Hz into the same node. The period spread over 400 cycles is then compared with the spread that the ISF and L(f) predict.

The first run gave 0.33 of the prediction. The noise source was written as `trrandom(1 ...)`, and type 1 is a uniform distribution whose parameter is its half-width, so its variance is a third of the Gaussian variance intended. With `trrandom(2 ...)`, a Gaussian with the parameter as its standard deviation, the measured spread agrees with the prediction within the 30% that the test allows for 400 cycles. The factor of 2 between one-sided densities and single-sideband L(f) in the model's white-noise sum is therefore right.

The same tank also caught a phase origin that was half a period off whenever the first crossing of the fit was a falling one. Gamma then came out as -cos instead of cos. The fit now refers every phase to a rising crossing.

Run: `python3 -m pytest tests/test_noise.py`, 2026-12-21 (ngspice, no kit).
