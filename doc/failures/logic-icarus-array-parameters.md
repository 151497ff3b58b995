# Icarus could not read the TDC weights

Icarus 13 stops on the TDC weight header with "unpacked array parameters are not supported yet", and on the packed form as well, and it has no `inside` operator. The RTL itself is fine for Verilator and Yosys.

The logic bench therefore simulates the RTL as Yosys elaborates it with read_slang (`make -C rtl icarus`), written back as plain Verilog. The ports and register names are kept, so the bench and the reset test read the same signals. The d_cosim library is still built by Verilator from the SystemVerilog source.
