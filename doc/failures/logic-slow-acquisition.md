# High gear took most of its timeout to acquire

The first cold start around the target blocks at typ (logic bench case `cold_target_typ_n20`, Icarus, 2026-12-21) locked at cycle 1234, but the high gear needed 232 of its 256 cycles to reach the lock window. The interpolated code was 5 codes below the loop's final code, and with the integral gain at a 64th of the proportional the phase error decayed with a time constant of 64 cycles from about 115 half steps.

We raised the high gear's integral gain to a 32nd of its proportional and let the acquisition hand over to the trim once the error has stayed within twice the lock window for 16 cycles. The trim's two opposite ramps cancel the frequency error that is left at that point. The same case then locked at cycle 1090.
