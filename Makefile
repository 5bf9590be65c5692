PYTHON ?= python3
PATTERN ?= 01
PIN_DBM ?= -70
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))
INSTALLED := build/.installed

include flow/rx_logic.mk

CORE_GDS := build/layout/rx_core.gds
CORE_EXTRACTED := build/extracted/rx_core_merged.spice

.PHONY: all typ test unit signoff gmid op layout corners crossings model loop_ber gm plots datasheet clean check-pattern

all: rx_logic

$(INSTALLED): tools/install.sh
	bash tools/install.sh
	mkdir -p build && touch $@

# make typ runs the netlist that CI signs off, the extracted core through signoff sim, from a copy of
# signoff/rx.toml with one bench more; the arguments are checked before anything is built or simulated. Its
# time-out of 150 minutes, wall clock, is three times the CPU of the longest packet that packet.py accepts on the
# slowest host that has run CI (doc/failures/ci-two-core-slow-host.md).
TYP_CONFIG := build/typ/rx_typ.toml
TYP_ARGUMENTS = --name typ_packet --pattern '$(PATTERN)' --dbm '$(PIN_DBM)'
CELLS_OF_RX := ["rx_core", "rx_buf", "rx_env", "rx_slice", "rx_bias"]

check-pattern:
	@echo '$(PATTERN)' | grep -Eq '^[01]+$$' || { echo "make typ: PATTERN must be a string of 0 and 1, not '$(PATTERN)'" >&2; exit 2; }
	@echo '$(PIN_DBM)' | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' || { echo "make typ: PIN_DBM must be a number in dBm, not '$(PIN_DBM)'" >&2; exit 2; }
	@$(PYTHON) benches/packet.py $(TYP_ARGUMENTS) --check || { echo "make typ: nothing was simulated" >&2; exit 2; }

typ: check-pattern $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	mkdir -p build/typ
	sed 's/^name = "rx"$$/name = "rx_typ"/' signoff/rx.toml > $(TYP_CONFIG)
	grep -q '^name = "rx_typ"$$' $(TYP_CONFIG)
	printf '\n[[bench]]\nname = "typ_packet"\ncommand = "$(PYTHON) benches/packet.py %s"\ncell = %s\nminutes = 150\n' \
		"$(TYP_ARGUMENTS)" '$(CELLS_OF_RX)' >> $(TYP_CONFIG)
	signoff sim $(TYP_CONFIG) typ_packet --corner tt
	@log=$$(ls build/signoff/rx_typ.sim.typ_packet/spec/typ_packet/*/command.log) && \
	  grep -E '^(coding|sent|pulses|on chip|payload|windows) ' $$log && grep -Eq '^payload_errors = ' $$log

unit: $(INSTALLED)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	@set -e; for config in $(CONFIG_RUNS); do echo "signoff run $$config"; signoff run $$config; done

test: unit signoff

gmid: $(INSTALLED)
	$(PYTHON) benches/gmid.py

op: $(INSTALLED)
	$(PYTHON) benches/op.py

$(CORE_GDS): layout/rx_core.py spice/rx_core.spice spice/rx_gm.spice spice/rx_osc.spice $(INSTALLED)
	$(PYTHON) layout/rx_core.py

# Magic's extraction with each transistor's fingers merged, which the receiver benches simulate
$(CORE_EXTRACTED): $(CORE_GDS) layout/merge_fingers.py
	signoff extract signoff/core.toml rx_core
	$(PYTHON) layout/merge_fingers.py build/extracted/rx_core.spice $@

layout: $(CORE_EXTRACTED)
	signoff run signoff/core.toml

# outside CI: whole receiver over corners and crossings, a mismatch run at tt, packets decoded on chip, the noise
# margin over noise records, the tracking mode at the crossings, over mismatch, with noise alone and from the
# written-back code over seeds, then doc/corners.md
corners: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	$(PYTHON) tools/corners.py receiver mismatch decoder seeds loop_noise loop_written loop_crossings loop_mismatch; status=$$?; $(PYTHON) tools/corners.py doc; exit $$status

crossings: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	$(PYTHON) tools/corners.py crossings; status=$$?; $(PYTHON) tools/corners.py doc; exit $$status

# The fit runs through a copy of signoff/rx.toml with one bench more, so that its blocks are simulated
# as the benches simulate them, on the extracted core.
MODEL_CONFIG := build/model/rx_model.toml
MODEL_FIT := build/model/fit.json

model: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	mkdir -p build/model
	sed 's/^name = "rx"$$/name = "rx_model"/' signoff/rx.toml > $(MODEL_CONFIG)
	grep -q '^name = "rx_model"$$' $(MODEL_CONFIG)
	printf '\n[[bench]]\nname = "model_fit"\ncommand = "$(PYTHON) benches/model_mds.py --fit --write $(MODEL_FIT)"\ncell = ["rx_core", "rx_buf", "rx_env", "rx_slice", "rx_bias"]\nminutes = 30\n' >> $(MODEL_CONFIG)
	rm -f $(MODEL_FIT)
	signoff sim $(MODEL_CONFIG) model_fit --corner tt
	$(PYTHON) model/plot.py $(MODEL_FIT)

# outside CI: the loop bench at each corner, recording its plants for the plot of both modes
LOOP_CONFIG := build/loop/rx_loop.toml
LOOP_CORNERS := tt ss_cold ff_hot

loop_ber: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	mkdir -p build/loop
	sed 's/^name = "rx"$$/name = "rx_loop"/' signoff/rx.toml > $(LOOP_CONFIG)
	grep -q '^name = "rx_loop"$$' $(LOOP_CONFIG)
	printf '\n[[bench]]\nname = "loop_record"\ncommand = "$(PYTHON) benches/loop.py --write build/loop"\ncell = %s\nminutes = 240\n' \
		'$(CELLS_OF_RX)' >> $(LOOP_CONFIG)
	rm -f $(LOOP_CORNERS:%=build/loop/%.json)
	for corner in $(LOOP_CORNERS); do signoff sim $(LOOP_CONFIG) loop_record --corner $$corner || exit 1; done
	$(PYTHON) model/plot.py --loop $(LOOP_CORNERS:%=build/loop/%.json)

# outside CI: the rx_gm decks on its schematic, which rx_core's extraction replaced in signoff/rx.toml
GM_BENCHES := gm_block gm_levels gm_sleep
GM_CORNERS := tt:tt:27:1.8:typ:typ ss_cold:ss:0:1.62:high:high ff_hot:ff:70:1.98:low:low

# $(call block_bench,deck,corner): title line, corner models, then the rest with its includes made absolute
define block_bench
	rm -rf build/blocks/$(1)/$(word 1,$(subst :, ,$(2))) && mkdir -p build/blocks/$(1)/$(word 1,$(subst :, ,$(2)))
	cd build/blocks/$(1)/$(word 1,$(subst :, ,$(2))) && printf 'set num_threads=1\n' > .spiceinit && \
	{ head -n 1 $(CURDIR)/benches/$(1).sp; \
	  python3 -c 'import sys; sys.path.insert(0, "$(CURDIR)"); from harness import ngspice; \
	    corner = sys.argv[1:]; print(ngspice.corner_header(corner[0], float(corner[1]), float(corner[2]), *corner[3:]))' \
	    $(wordlist 2,6,$(subst :, ,$(2))); \
	  tail -n +2 $(CURDIR)/benches/$(1).sp | sed 's#^\.include spice/#.include $(CURDIR)/spice/#'; } > run.sp && \
	SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
	! grep -iE '^ *error|cannot open|failed' build/blocks/$(1)/$(word 1,$(subst :, ,$(2)))/run.log
	@echo "$(1) at $(word 1,$(subst :, ,$(2))):"
	@grep -E '^[a-z_0-9]+ += +[-+.0-9e]+' build/blocks/$(1)/$(word 1,$(subst :, ,$(2)))/run.log

endef

gm: $(INSTALLED)
	$(foreach deck,$(GM_BENCHES),$(foreach corner,$(GM_CORNERS),$(call block_bench,$(deck),$(corner))))

# outside CI: the datasheet's curves on the extracted core, into doc/
plots: $(INSTALLED) rx_logic $(CORE_EXTRACTED)
	$(PYTHON) tools/plots.py

# nothing is simulated here; the PDF is built from committed sources, tables and plots
datasheet: $(INSTALLED)
	$(PYTHON) tools/datasheet.py

clean: rx_logic_clean
	rm -rf build
