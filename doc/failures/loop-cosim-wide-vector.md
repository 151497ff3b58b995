# loop: the logic in d_cosim ignored the start write

With the logic that takes the TDC's nine decisions and done, the d_cosim wrapper had one input vector of 34 bits. The loop bench's held-open run at typ (signoff sim, 2026-12-21, schematic) failed its own check: the DAC lines read code 128 in the window where the preset code 165 should have been, and div_rst never fell. A deck with the logic alone and the same register writes showed the same, while the RTL in Icarus with the same writes went to the restart at the start write and put 165 on the DAC one cycle later. The settling run started at the same time never left the start-up wait for the same reason.

The cause is in ngspice's Verilator shim (verilator_shim.cpp in the ngspice scripts): it sets an input bit with `1 << (msb - index)` on an int, so in a vector wider than 32 bits the bits for the reference clock (33) and div (32) land on bits 1 and 0, the TDC's last decision and done. The logic never saw a clock edge after reset, and nothing reported it.

The wrapper now takes its inputs as two vectors of 17 bits, which d_cosim fills in declaration order, so the deck's node list is unchanged. The logic alone then showed code 165 from the fifth edge and 171 after the second start, as written. The shim's limit is met by every vector of 32 bits or fewer, so any later growth of the wrapper must split again.
