LOGIC_RTL := rtl/pixel_logic.sv
LOGIC_BUILD := build/logic
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

.PHONY: logic logic-build logic-bench logic-reset logic-check cosim cosim-modes cosim-demo

# self-checking bench
# build output goes to a log, so that the run targets print only the benches' figures.
# the bench's initial block is kept in one C++ function, because Verilator 5.046 split it
# and lost the declaration of a fork's sync variable.
$(LOGIC_BUILD)/bench/logic_bench: tb/logic_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@{ $(VERILATOR) --lint-only -Wall $(LOGIC_RTL) && \
	  $(VERILATOR) --binary --timing -j 2 -Wno-ZERODLY --output-split-cfuncs 0 \
	  --top-module logic_tb --Mdir $(@D) -o logic_bench tb/logic_tb.sv $(LOGIC_RTL); } \
	  > $(LOGIC_BUILD)/bench.log 2>&1 || { cat $(LOGIC_BUILD)/bench.log; exit 1; }

logic-bench: $(LOGIC_BUILD)/bench/logic_bench
	@$(LOGIC_BUILD)/bench/logic_bench +verilator+quiet

# reset test
$(LOGIC_BUILD)/reset/logic_reset.vvp: tb/logic_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -Wall -o $@ tb/logic_reset_tb.sv $(LOGIC_RTL) \
	  > $(LOGIC_BUILD)/reset.log 2>&1 || { cat $(LOGIC_BUILD)/reset.log; exit 1; }

logic-reset: $(LOGIC_BUILD)/reset/logic_reset.vvp
	@$(VVP) -n $<

logic-build: $(LOGIC_BUILD)/bench/logic_bench $(LOGIC_BUILD)/reset/logic_reset.vvp

# both logic benches, as the sign-off runs them
logic-check: logic-build
	@status=0; $(MAKE) -s logic-bench || status=1; $(MAKE) -s logic-reset || status=1; exit $$status

logic: logic-build cosim cosim-modes

# d_cosim library
# vlnggen names its output after a source ending in .v and, given only .sv
# sources, writes a library named .so, which is renamed.
COSIM_LIBRARY := $(LOGIC_BUILD)/cosim/pixel_logic.so

$(COSIM_LIBRARY): tb/cosim_top.sv $(LOGIC_RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	@cd $(@D) && $(NGSPICE) -n vlnggen -- -Wall -Wno-DECLFILENAME --top-module cosim_top \
	  $(abspath tb/cosim_top.sv) $(abspath $(LOGIC_RTL)) > ../cosim.log 2>&1 \
	  || { cat ../cosim.log; exit 1; }
	mv $(@D)/.so $@

cosim: $(COSIM_LIBRARY)

# both modes on one pair of discriminators, for the wake bench
MODES_LIBRARY := $(LOGIC_BUILD)/modes/cosim_modes.so

$(MODES_LIBRARY): tb/cosim_modes.sv $(LOGIC_RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	@cd $(@D) && $(NGSPICE) -n vlnggen -- -Wall -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY --top-module cosim_modes \
	  $(abspath tb/cosim_modes.sv) $(abspath $(LOGIC_RTL)) > ../modes.log 2>&1 \
	  || { cat ../modes.log; exit 1; }
	mv $(@D)/.so $@

cosim-modes: $(MODES_LIBRARY)

# demo deck, from its own folder as the sign-off runs do
cosim-demo: $(COSIM_LIBRARY)
	@mkdir -p $(LOGIC_BUILD)/demo
	cd $(LOGIC_BUILD)/demo && ROOT=$(CURDIR) $(NGSPICE) -b $(CURDIR)/bench/cosim_demo.sp > cosim_demo.log 2>&1
	@grep '^dout_' $(LOGIC_BUILD)/demo/cosim_demo.log
	@grep -q '^dout_errors = 0$$' $(LOGIC_BUILD)/demo/cosim_demo.log
