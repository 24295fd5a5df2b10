# pleatbiquad: benches at the typical corner, project tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := tune function hd3 noise power

.PHONY: all bench test pytest signoff clean

all: bench

# main figures of the filter at tt
bench:
	$(SIGNOFF) sim signoff/lpf.toml $(MAIN_BENCHES) --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN exits 0, FAIL and ERROR do not
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
