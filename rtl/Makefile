# Verilator library of the loop logic for d_cosim

BUILD   := ../build/logic
SOURCES := pll_logic_cosim.v pll_logic.sv
LIBRARY := $(BUILD)/pll_logic_cosim.so

.PHONY: all lint clean

all: $(LIBRARY)

# vlnggen names its library after the first .v file, which is why the wrapper is plain
# Verilog. It refuses to run beside an old inputs.h, so each build starts afresh.
$(LIBRARY): $(SOURCES) Makefile
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module pll_logic_cosim -Wall \
	  $(addprefix $(CURDIR)/,$(SOURCES)) > vlnggen.log 2>&1
	@test -f $(BUILD)/vlnggen/pll_logic_cosim.so || (tail -20 $(BUILD)/vlnggen/vlnggen.log; exit 1)
	mv $(BUILD)/vlnggen/pll_logic_cosim.so $@

lint:
	verilator --lint-only -Wall --top-module pll_logic_cosim $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/pll_logic.vvp $(SOURCES)
	yosys -q -p 'read_slang --top pll_logic pll_logic.sv; hierarchy -check; proc; check -assert'

clean:
	rm -rf $(BUILD)
