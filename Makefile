PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Sign-off dispatches a configuration's runs in the order of its rows, JOBS at a time, and gives each
# planted fault JOBS/4 threads. Twice the cores starts the long whole-circuit runs early instead of
# behind the mismatch samples; the runs then share the cores (design notes, Sign-off threads).
JOBS ?= $(shell echo $$((2 * $$(nproc))))
CORNER ?= tt
# the kit's PCells need KLayout's Python module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all test unit signoff layout layout_png extracted matching sim trim plots flow flow_image phases logic branches switch_ron array front_end edges connections crossings compression clean

all: test

# the unit tests run beside the sign-off runs, on one core, and print when both have ended
test:
	@mkdir -p build
	@$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "unit tests (exit $$unit_status):"; cat build/unit.log; \
	test $$status -eq 0 -a $$unit_status -eq 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	cat signoff/pending
	@failed=""; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

layout:
	$(LAYOUT_PYTHON) layout/switch_array.py build/layout/switch_array.gds
	$(LAYOUT_PYTHON) layout/lna.py build/layout/lna.gds

# Magic's netlists of the array and the LNA, then the whole-circuit benches' copies with each device's
# fingers merged back into one, as drawn in the schematic, so a transient costs what the schematic's does
extracted: layout
	signoff extract signoff/switch_array.toml switch_array
	$(PYTHON) layout/merge_fingers.py build/extracted/switch_array.spice build/merged/switch_array.spice
	signoff extract signoff/lna.toml lna
	$(PYTHON) layout/merge_fingers.py build/extracted/lna.spice build/merged/lna.spice spice/lna.spice

# p and n sides of each branch bus from the merged extraction, a design bench with no row
matching: extracted
	$(PYTHON) benches/matching.py build/merged/switch_array.spice

layout_png: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/switch_array.gds doc/switch_array.png
	$(LAYOUT_PYTHON) layout/plot.py build/layout/lna.gds doc/lna.png

sim: extracted
	signoff sim signoff/isehr10.toml receiver --corner tt

phases: extracted
	signoff sim signoff/isehr10.toml phases --corner tt

# the phase generator RTL bench and reset test in Icarus, in build/logic
logic:
	$(PYTHON) benches/logic.py

# the phase generator through the OpenROAD flow into build/flow, with slack at the slow and fast corners
flow:
	flow/run.sh

# doc/phase_generator_routed.png from the routed layout of make flow
flow_image:
	QT_QPA_PLATFORM=offscreen RESULTS=build/flow/results/ihp-sg13g2/phase_generator/base \
		IMAGE=doc/phase_generator_routed.png openroad -no_init -no_splash -exit flow/image.tcl

# the tester procedure on the model, with the block parameters of CORNER at FLO (Hz, 200e6 unless given),
# ending with the procedure's own report
FLO ?=
TRIM_OUT := build/trim
trim: extracted
	@rm -rf $(TRIM_OUT)
	@signoff sim signoff/isehr10.toml trim --corner $(CORNER) $(if $(FLO),--at flo=$(FLO)) --out $(TRIM_OUT); status=$$?; \
	report=$$(find $(TRIM_OUT) -name trim_report.txt | head -n 1); \
	if [ -n "$$report" ]; then echo; cat "$$report"; else echo "trim: no report was written under $(TRIM_OUT)"; status=1; fi; \
	exit $$status

# Crossings of the ranges, run once outside CI. Every run goes on after a failure and writes its own folder
# under build/crossings, because signoff sim empties its output folder first. The block runs share a pool of
# CROSSING_CORES single-thread runs. Trim runs its three block benches side by side, and the receivers and
# the mismatch run use CROSSING_CORES each, so those go one at a time after the pool.
CROSSINGS := crossings/isehr10.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_CORES ?= 4
CROSSING_OUT := build/crossings

# run name, bench, corner, cores, then any other options
crossing_run = run=$$0 bench=$$1 corner=$$2 cores=$$3; shift 3; \
	signoff sim $(CROSSINGS) $$bench --corner $$corner -j $$cores "$$@" --out $(CROSSING_OUT)/$$run \
	> $(CROSSING_OUT)/$$run.log 2>&1; status=$$?; echo "$$run exit $$status"; \
	[ $$status = 0 ] || echo $$run >> $(CROSSING_OUT)/failed

crossings: extracted
	@rm -rf $(CROSSING_OUT) && mkdir -p $(CROSSING_OUT)
	@for corner in $(CROSSING_CORNERS); do \
		echo "phases-1.0g-$$corner phases $$corner 1 --at fclk=1.0g"; \
		echo "phases-1.5g-$$corner phases $$corner 1 --at fclk=1.5g"; \
	done > $(CROSSING_OUT)/pool
	@for corner in $(CROSSING_CORNERS); do \
		echo "lna-$$corner lna $$corner 1"; \
		echo "branches-$$corner branches $$corner 1"; \
		echo "startup-10n-$$corner startup $$corner 1 --at ramp=10n"; \
		echo "startup-100u-$$corner startup $$corner 1 --at ramp=100u"; \
		echo "switch_ron-$$corner switch_ron $$corner 1"; \
		echo "front_end-$$corner front_end $$corner 1"; \
		echo "connections-$$corner connections $$corner 1"; \
	done >> $(CROSSING_OUT)/pool
	@echo "edges-300e6-ff_cold edges ff_cold $(CROSSING_CORES) --samples 40 --at flo=300e6" > $(CROSSING_OUT)/single
	@for flo in 100e6 300e6; do \
		echo "receiver-$$flo-tt receiver tt $(CROSSING_CORES) --at flo=$$flo"; \
	done >> $(CROSSING_OUT)/single
	@for corner in $(CROSSING_CORNERS); do echo "trim-$$corner trim $$corner 3"; done >> $(CROSSING_OUT)/single
	@xargs -P $(CROSSING_CORES) -L 1 sh -c '$(crossing_run)' < $(CROSSING_OUT)/pool
	@xargs -P 1 -L 1 sh -c '$(crossing_run)' < $(CROSSING_OUT)/single
	@if [ -s $(CROSSING_OUT)/failed ]; then echo "failed:"; sed 's/^/  /' $(CROSSING_OUT)/failed; exit 1; fi
	@echo "every crossing run passed"

# input 1 dB compression point at tt from a level sweep of one tone, with each block's gain change, outside CI
compression: extracted
	signoff sim signoff/isehr10.toml compression --corner tt --out build/compression

# datasheet plots from the model's trim runs at tt over the LO range, outside CI
PLOT_LO := 100e6 150e6 200e6 250e6 300e6
plots: extracted
	@rm -rf build/plots && mkdir -p build/plots
	@for flo in $(PLOT_LO); do echo $$flo; done | xargs -P 2 -I FLO sh -c \
		'signoff sim signoff/isehr10.toml trim --corner tt --at flo=FLO --out build/plots/flo_FLO > build/plots/flo_FLO.log 2>&1 \
		|| { echo "trim at FLO Hz failed, see build/plots/flo_FLO.log"; exit 255; }'
	$(PYTHON) doc/plots.py build/plots doc

clean:
	rm -rf build .pytest_cache

branches switch_ron array front_end edges connections: extracted
	signoff sim signoff/isehr10.toml $@ --corner tt
