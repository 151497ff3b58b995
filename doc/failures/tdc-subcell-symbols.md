# TDC: netlist without its subcells

A tdc netlist built by `make build/netlist/tdc.spice` held lines such as `XA0 - tdc_arbiter IS MISSING` and no subcircuit of the arbiter, delay unit or select gate. ngspice then ran the top cell without its compares.

The shell had PDK=sky130A in its environment. The Makefile then set PDK only when it was unset, so the kit's xschemrc sourced the other kit's menu files, stopped with an error, and never reached the line of xschem/xschemrc that adds the project's symbol folder. Other cells with subcells (counter) lose them in the same way.

The Makefile now exports PDK=ihp-sg13g2 whatever the shell holds, as CI does, so a local build gives the same netlist. A netlist with any `IS MISSING` line must not be simulated.
