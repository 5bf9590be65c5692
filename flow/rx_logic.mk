RX_LOGIC_BUILD ?= build/rx_logic
RX_LOGIC_CELLS ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RX_LOGIC_LIBERTY ?= $(RX_LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RX_LOGIC_CELL_SPICE ?= $(RX_LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice
RX_LOGIC_CELL_VERILOG ?= $(RX_LOGIC_CELLS)/verilog/primitives.v $(RX_LOGIC_CELLS)/verilog/sky130_fd_sc_hd.v

RX_LOGIC_RTL := rtl/rx_wake.sv rtl/rx_decode.sv rtl/rx_track.sv rtl/rx_logic.sv
RX_LOGIC_COSIM_RTL := rtl/rx_logic_cosim.sv
RX_LOGIC_COSIM_LIB := $(RX_LOGIC_BUILD)/rx_logic_cosim.so
RX_LOGIC_COSIM_MODEL := $(RX_LOGIC_BUILD)/rx_logic_cosim.model
RX_LOGIC_NETLIST := $(RX_LOGIC_BUILD)/rx_logic.json
RX_LOGIC_GATES := $(RX_LOGIC_BUILD)/rx_logic_gates.spice
# the kit's cells with each cell's parallel fingers as one device with m, which spice/rx_logic_drive.spice includes
RX_LOGIC_MERGED_CELLS := $(RX_LOGIC_BUILD)/sky130_fd_sc_hd_merged.spice

# d_cosim output delay stands for the clk-to-q of dfrtp_1 at tt
RX_LOGIC_COSIM_DELAY ?= 300p

.PHONY: rx_logic rx_logic_cosim rx_logic_gates rx_logic_phases rx_logic_sleep rx_logic_clean logic_bench logic_reset logic_flow

rx_logic: rx_logic_cosim rx_logic_gates

rx_logic_cosim: $(RX_LOGIC_COSIM_LIB) $(RX_LOGIC_COSIM_MODEL) $(RX_LOGIC_MERGED_CELLS)

rx_logic_gates: $(RX_LOGIC_GATES) $(RX_LOGIC_MERGED_CELLS)

$(RX_LOGIC_MERGED_CELLS): $(RX_LOGIC_CELL_SPICE) layout/merge_fingers.py
	mkdir -p $(RX_LOGIC_BUILD)
	python3 layout/merge_fingers.py --cells $< $@

# vlnggen names the library after the first .v file it is given, here primitives.v
$(RX_LOGIC_COSIM_LIB): $(RX_LOGIC_RTL) $(RX_LOGIC_COSIM_RTL) flow/rx_logic.mk
	rm -rf $(RX_LOGIC_BUILD)/cosim
	mkdir -p $(RX_LOGIC_BUILD)/cosim
	cd $(RX_LOGIC_BUILD)/cosim && ngspice vlnggen -- -DFUNCTIONAL -DUNIT_DELAY= \
		--top-module rx_logic_cosim $(RX_LOGIC_CELL_VERILOG) \
		$(abspath $(RX_LOGIC_RTL)) $(abspath $(RX_LOGIC_COSIM_RTL)) > vlnggen.log 2>&1
	mv $(RX_LOGIC_BUILD)/cosim/primitives.so $@

$(RX_LOGIC_COSIM_MODEL): $(RX_LOGIC_COSIM_LIB)
	printf '.model rx_logic_logic d_cosim simulation="%s" delay=%s\n' $(abspath $<) $(RX_LOGIC_COSIM_DELAY) > $@

$(RX_LOGIC_NETLIST): $(RX_LOGIC_RTL) flow/rx_logic_synth.tcl
	mkdir -p $(RX_LOGIC_BUILD)
	LIBERTY=$(RX_LOGIC_LIBERTY) NETLIST=$@ yosys -q -l $(RX_LOGIC_BUILD)/yosys.log -c flow/rx_logic_synth.tcl

$(RX_LOGIC_GATES): $(RX_LOGIC_NETLIST) flow/rx_logic_spice.py spice/rx_logic_drive.spice
	python3 flow/rx_logic_spice.py $< $(RX_LOGIC_CELL_SPICE) spice/rx_logic_drive.spice $@

# corner of each bench run outside signoff: process, temperature, supply, res, cap
RX_LOGIC_PHASES_CORNER ?= tt 27 1.8 typ typ
RX_LOGIC_SLEEP_CORNER ?= ff 70 1.98 low low

# $(call rx_logic_bench,name,corner): title line, corner models, then the rest of the deck.
# d_cosim only warns when its library is missing, so any error or load failure fails the run.
define rx_logic_bench
	rm -rf $(RX_LOGIC_BUILD)/$(1) && mkdir -p $(RX_LOGIC_BUILD)/$(1)
	printf 'set num_threads=1\n' > $(RX_LOGIC_BUILD)/$(1)/.spiceinit
	{ head -n 1 benches/wake_$(1).sp; \
	  python3 -c 'import sys; sys.path.insert(0, "."); from harness import ngspice; \
	    corner = sys.argv[1:]; print(ngspice.corner_header(corner[0], float(corner[1]), float(corner[2]), *corner[3:]))' $(2); \
	  tail -n +2 benches/wake_$(1).sp; } > $(RX_LOGIC_BUILD)/$(1)/run.sp
	cd $(RX_LOGIC_BUILD)/$(1) && ROOT=$(CURDIR) SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	! grep -iE '^ *error|failed to load|cannot open' $(RX_LOGIC_BUILD)/$(1)/run.log
	grep -E '^[a-z_0-9]+ = [-+.0-9e]+$$' $(RX_LOGIC_BUILD)/$(1)/run.log
endef

rx_logic_phases: rx_logic_cosim
	$(call rx_logic_bench,phases,$(RX_LOGIC_PHASES_CORNER))

rx_logic_sleep: rx_logic_gates
	$(call rx_logic_bench,sleep,$(RX_LOGIC_SLEEP_CORNER))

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
	$(PYTHON) flow/rx_logic_orfs.py

rx_logic_clean:
	rm -rf $(RX_LOGIC_BUILD)
