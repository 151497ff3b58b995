# vlnggen named the logic library ".so"

The first build of the d_cosim library passed only SystemVerilog files to `ngspice vlnggen`. The script takes the name of its library from the first argument that ends in `.v`, and with none it left the base name empty. The build therefore wrote a file called `.so`, and the Makefile, which looked for `verilated.so`, failed.

We made the single-vector wrapper plain Verilog (`rtl/pll_logic_cosim.v`) and pass it first, so the library is always `pll_logic_cosim.so`. The Makefile checks that this file exists before it moves it into `build/logic/`.
