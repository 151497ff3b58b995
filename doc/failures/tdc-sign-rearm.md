# TDC: sign compare not fully re-armed

The sign compare has ref and div as its inputs, so a reset on both inputs low would clear code[7] right at the falling edge of ref, where the logic captures it. We re-arm it instead with a pulse after ref has fallen through the r path, with r1 and a later inverted r node as the two reset gates.

With rp2 as the second gate the pulse lasted about 150 ps. In a schematic dev run at typ the losing side came back only to 0.53 V. With the second gate on rp3 and wider reset devices it reached 1.13 V, which still left the next decision a bias of 70 mV. Codes then depended on the cycle before, by up to 28 ps of sign step.

We take the second gate from rl3, the delayed input of the third select, which gives a pulse of about half a nanosecond. rl3 is a buffer output, so the extra gate load barely moves its stage (tdc-pipe-load.md). The d path carries matching dummy gates on d1 and dl3.
