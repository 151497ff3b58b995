# Trim retry repeated the TDC's quantisation

Once the calibration's code lay on the parabola, the cold starts reached the trim sooner, and the logic bench (Icarus, 2026-12-21) failed `cold_target_typ_n16` with a trimmed gain 11% low. Runs of the same cases with other sets of TDC weights showed the trim's spread more plainly. With a sub-binary set whose finest weight is 2 half steps, the RTL before this change trimmed three cold starts 13% to 15% low.

Two things limited the trim. A two-code ramp with only five or six points inside the span gave a slope whose error grew with the choice of points by their own error, as noted for large loop gains. The retry's four runs at one code repeat almost the same phase path, because the integrator and the modulator are held. The TDC's quantisation errors therefore repeat as well, and four runs of the five middle points are little better than one. A finest weight of 2 makes each error step 4 half steps wide.

We made two changes. The retry now fits, in every run of each ramp, the widest range of places k to 8 - k whose errors all lie inside the span (k from 0 to 2), or else within twice the span (k from 0 to 3). A low loop gain thus uses all nine points, a high one keeps at least the middle three, and the vernier range is preferred wherever five points fit in it. Because a range is chosen by place, the fit does not take on the low bias of a choice by error. The two-code trim is also accepted only with seven points or more in each ramp, and fewer send it to the retry.

A replay of 244 recorded retries (bench traces with five sets of weights, refitted in Python) gave an rms error of 2.4% for the new choice of points against 3.9% for the five middle points. In the bench every trimmed gain with the binary weights then lay within 5% of the model's. The cold starts that now take the retry lock up to 1.1 us later, and the slowest still locks in 9.96 us.
