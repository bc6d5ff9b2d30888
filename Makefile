# moiety-stack

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function sparam compress startup stress

.PHONY: all install test pytest gds signoff sim clean crossings

all: test

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

pytest:
	$(PYTHON) -m pytest -v

# Run every configuration whole; signoff's exit code decides.
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest gds signoff

# Run the whole PA at typical and print its figures.
sim: gds
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/pa.toml $$bench --corner tt || exit 1; \
	done

# Run each bench once at the corner crossings, outside CI, and record them in runs/crossings.md.
crossings:
	$(PYTHON) benches/crossings.py

# Draw pa_core with the kit's PCells into build/gds, and render doc/pa_core_layout.png from it.
gds:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_core.py

clean:
	rm -rf build
