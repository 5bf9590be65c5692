RX_WAKE_BUILD ?= build/rx_wake
RX_WAKE_CELLS ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RX_WAKE_LIBERTY ?= $(RX_WAKE_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RX_WAKE_CELL_SPICE ?= $(RX_WAKE_CELLS)/spice/sky130_fd_sc_hd.spice
RX_WAKE_CELL_VERILOG ?= $(RX_WAKE_CELLS)/verilog/primitives.v $(RX_WAKE_CELLS)/verilog/sky130_fd_sc_hd.v

RX_WAKE_RTL := rtl/rx_wake.sv
RX_WAKE_COSIM_RTL := rtl/rx_wake_cosim.sv
RX_WAKE_COSIM_LIB := $(RX_WAKE_BUILD)/rx_wake_cosim.so
RX_WAKE_COSIM_MODEL := $(RX_WAKE_BUILD)/rx_wake_cosim.model
RX_WAKE_NETLIST := $(RX_WAKE_BUILD)/rx_wake.json
RX_WAKE_GATES := $(RX_WAKE_BUILD)/rx_wake_gates.spice
# the kit's cells with each cell's parallel fingers as one device with m, which spice/rx_wake_drive.spice includes
RX_WAKE_MERGED_CELLS := $(RX_WAKE_BUILD)/sky130_fd_sc_hd_merged.spice

# d_cosim output delay stands for the clk-to-q of dfrtp_1 at tt
RX_WAKE_COSIM_DELAY ?= 300p

.PHONY: rx_wake rx_wake_cosim rx_wake_gates rx_wake_phases rx_wake_sleep rx_wake_clean logic_bench logic_reset logic_flow

rx_wake: rx_wake_cosim rx_wake_gates

rx_wake_cosim: $(RX_WAKE_COSIM_LIB) $(RX_WAKE_COSIM_MODEL) $(RX_WAKE_MERGED_CELLS)

rx_wake_gates: $(RX_WAKE_GATES) $(RX_WAKE_MERGED_CELLS)

$(RX_WAKE_MERGED_CELLS): $(RX_WAKE_CELL_SPICE) layout/merge_fingers.py
	mkdir -p $(RX_WAKE_BUILD)
	python3 layout/merge_fingers.py --cells $< $@

# vlnggen names the library after the first .v file it is given, here primitives.v
$(RX_WAKE_COSIM_LIB): $(RX_WAKE_RTL) $(RX_WAKE_COSIM_RTL) flow/rx_wake.mk
	rm -rf $(RX_WAKE_BUILD)/cosim
	mkdir -p $(RX_WAKE_BUILD)/cosim
	cd $(RX_WAKE_BUILD)/cosim && ngspice vlnggen -- -DFUNCTIONAL -DUNIT_DELAY= \
		--top-module rx_wake_cosim $(RX_WAKE_CELL_VERILOG) \
		$(abspath $(RX_WAKE_RTL)) $(abspath $(RX_WAKE_COSIM_RTL)) > vlnggen.log 2>&1
	mv $(RX_WAKE_BUILD)/cosim/primitives.so $@

$(RX_WAKE_COSIM_MODEL): $(RX_WAKE_COSIM_LIB)
	printf '.model rx_wake_logic d_cosim simulation="%s" delay=%s\n' $(abspath $<) $(RX_WAKE_COSIM_DELAY) > $@

$(RX_WAKE_NETLIST): $(RX_WAKE_RTL) flow/rx_wake_synth.tcl
	mkdir -p $(RX_WAKE_BUILD)
	LIBERTY=$(RX_WAKE_LIBERTY) NETLIST=$@ yosys -q -l $(RX_WAKE_BUILD)/yosys.log -c flow/rx_wake_synth.tcl

$(RX_WAKE_GATES): $(RX_WAKE_NETLIST) flow/rx_wake_spice.py spice/rx_wake_drive.spice
	python3 flow/rx_wake_spice.py $< $(RX_WAKE_CELL_SPICE) spice/rx_wake_drive.spice $@

# corner of each bench run outside signoff: process, temperature, supply, res, cap
RX_WAKE_PHASES_CORNER ?= tt 27 1.8 typ typ
RX_WAKE_SLEEP_CORNER ?= ff 70 1.98 low low

# $(call rx_wake_bench,name,corner): title line, corner models, then the rest of the deck.
# d_cosim only warns when its library is missing, so any error or load failure fails the run.
define rx_wake_bench
	rm -rf $(RX_WAKE_BUILD)/$(1) && mkdir -p $(RX_WAKE_BUILD)/$(1)
	printf 'set num_threads=1\n' > $(RX_WAKE_BUILD)/$(1)/.spiceinit
	{ head -n 1 benches/wake_$(1).sp; \
	  python3 -c 'import sys; sys.path.insert(0, "benches"); import ngspice; \
	    corner = sys.argv[1:]; print(ngspice.corner_header(corner[0], float(corner[1]), float(corner[2]), *corner[3:]))' $(2); \
	  tail -n +2 benches/wake_$(1).sp; } > $(RX_WAKE_BUILD)/$(1)/run.sp
	cd $(RX_WAKE_BUILD)/$(1) && ROOT=$(CURDIR) SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	! grep -iE '^ *error|failed to load|cannot open' $(RX_WAKE_BUILD)/$(1)/run.log
	grep -E '^[a-z_0-9]+ = [-+.0-9e]+$$' $(RX_WAKE_BUILD)/$(1)/run.log
endef

rx_wake_phases: rx_wake_cosim
	$(call rx_wake_bench,phases,$(RX_WAKE_PHASES_CORNER))

rx_wake_sleep: rx_wake_gates
	$(call rx_wake_bench,sleep,$(RX_WAKE_SLEEP_CORNER))

# $(call logic_count,script,folder,figure): the figures are kept in the folder, and a count above zero fails
define logic_count
	mkdir -p build/$(2)
	$(PYTHON) $(1) > build/$(2)/figures.txt; status=$$?; cat build/$(2)/figures.txt; \
	test $$status -eq 0 && grep -qx '$(3) = 0' build/$(2)/figures.txt
endef

logic_bench:
	$(call logic_count,benches/logic_bench.py,logic_bench,failures)

logic_reset:
	$(call logic_count,benches/logic_reset.py,logic_reset,unknown_outputs)

logic_flow:
	$(PYTHON) flow/rx_wake_orfs.py

rx_wake_clean:
	rm -rf $(RX_WAKE_BUILD)
