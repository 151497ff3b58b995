# TDC: small loads on a long pipe moved the vernier steps

The vernier pipe inverters are 0.3/0.75 um devices with about 15 uA of drive, so 1 fF on their output moves the stage delay by about 40 ps. Two changes showed this in schematic dev runs at typ.

- With the sign compare's reset gate on rp5 and a dummy PMOS gate on dp5, the d path of stage 5 was 35 ps slower than the r path, and its release step fell from 14 ps to about 5 ps.
- Widening the b input of every compare by 30%, to offset the code load on q, loaded each d node and made every vernier d release about 10 ps short.

We moved the reset gate to rl3 and dropped the wider b input. Loads from other cells must go on strong nodes (select outputs, buffer outputs) and never on a vernier pipe output.
