# moiety-stack

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/pa.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIGNOFF ?= signoff

# signoff starts the benches in the order in which the rows name them, the locked rows' benches first, so the
# longest ones (slide and slide_step) wait for those. Twice as many runs as cores start them early and keep
# every core busy to the end of the whole PA's run.
JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))
TYPICAL_BENCHES := function sparam compress startup stress
LAYOUTS := pa_core pa_bias pa_slide pa_input

.PHONY: all install install-plot test pytest gds signoff sim clean crossings edr plots overdrive views slide-mismatch

all: test

install:
	$(PYTHON) -m pip install --quiet -e ".[test,plot]"

install-plot:
	$(PYTHON) -m pip install --quiet -e ".[plot]"

pytest:
	$(PYTHON) -m pytest -v

# Run every configuration whole; signoff's exit codes decide. The drawn blocks' own configurations take about
# a minute each, so they run beside the whole PA's on the cores that its longest benches leave free, and their
# logs print when it ends.
signoff:
	@mkdir -p build/logs
	@for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run -j $(JOBS) $(MAIN_CONFIG); status=$$?; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

test: pytest gds signoff

# Run the whole PA at typical in both bias modes and print its figures.
sim: gds
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/pa.toml $$bench --corner tt || exit 1; \
	done
	signoff sim signoff/pa.toml slide_mismatch --corner tt --samples 0

# Run each bench once at the corner crossings, outside CI, and record them in runs/crossings.md.
crossings:
	$(PYTHON) records/crossings.py

# Drive both bias modes' fitted models with pi/4-DQPSK, outside CI, and record runs/edr.md and its spectrum.
edr: gds install-plot
	$(PYTHON) records/edr.py
	$(PYTHON) doc/plots.py edr

# Overdrive the PA past its 3 dB point, outside CI, and record runs/overdrive.md.
overdrive: gds
	$(PYTHON) records/overdrive_record.py

# Run the slide bench over 30 mismatch samples at ff_hot and ss_hot, outside CI, and record runs/slide_mismatch.md.
slide-mismatch: gds
	$(PYTHON) records/slide_mismatch_record.py

# Draw the datasheet's plots from the last whole run, the EDR record and the layouts.
plots: gds install-plot
	$(PYTHON) doc/plots.py

# Run sparam at each corner and gather the whole PA's Touchstone files into build/views.
views: gds
	$(PYTHON) records/views.py

# Draw the blocks with the kit's PCells into build/gds, one KLayout process at a time.
gds:
	@for cell in $(LAYOUTS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock /tmp/moiety-klayout.lock \
			klayout -zz -r layout/$$cell.py || exit 1; \
	done

clean:
	rm -rf build
