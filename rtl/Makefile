# Verilator library of the loop logic for d_cosim

BUILD   := ../build/logic
BLOCKS  := pll_tdc_decode.sv pll_div_count.sv pll_divide.sv pll_registers.sv pll_sequencer.sv \
           pll_filter.sv pll_trim.sv pll_lock_detect.sv pll_logic.sv
SOURCES := pll_logic_cosim.v $(BLOCKS)
LIBRARY := $(BUILD)/pll_logic_cosim.so

ICARUS  := $(BUILD)/pll_logic_icarus.v

.PHONY: all icarus lint clean

all: $(LIBRARY)

# Icarus 13 reads no array parameter (the TDC weights), so the cocotb bench simulates the
# RTL as elaborated by read_slang and written back as plain Verilog.
icarus: $(ICARUS)

$(ICARUS): $(BLOCKS) tdc_weights.svh Makefile
	mkdir -p $(BUILD)
	yosys -q -p 'read_slang --top pll_logic $(BLOCKS); hierarchy -check -top pll_logic; proc; opt_clean; check -assert; write_verilog -noattr $@.tmp'
	mv $@.tmp $@

# vlnggen names its library after the first .v file, which is why the wrapper is plain
# Verilog. It refuses to run beside an old inputs.h, so each build starts afresh.
$(LIBRARY): $(SOURCES) tdc_weights.svh Makefile
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- --top-module pll_logic_cosim -Wall -I$(CURDIR) \
	  $(addprefix $(CURDIR)/,$(SOURCES)) > vlnggen.log 2>&1
	@test -f $(BUILD)/vlnggen/pll_logic_cosim.so || (tail -20 $(BUILD)/vlnggen/vlnggen.log; exit 1)
	mv $(BUILD)/vlnggen/pll_logic_cosim.so $@

lint: $(ICARUS)
	verilator --lint-only -Wall --top-module pll_logic_cosim $(SOURCES)
	for block in $(BLOCKS); do verilator --lint-only -Wall --top-module $$(basename $$block .sv) $$block || exit 1; done
	iverilog -g2012 -o $(BUILD)/pll_logic.vvp $(ICARUS)

clean:
	rm -rf $(BUILD)
