# moiety-stack

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function sparam compress startup stress

.PHONY: all install test pytest signoff sim clean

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

test: pytest signoff

# Run the whole PA at typical and print its figures.
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim signoff/pa.toml $$bench --corner tt || exit 1; \
	done

clean:
	rm -rf build
