# tallycheck build steps
PYTHON ?= python3
TALLYCHECK = $(PYTHON) -m tallycheck
SIGNOFF_CONFIG = signoff/tallycheck.toml

.PHONY: all template netlist layout abstract extract views test unit signoff clean

all: views

template:
	$(TALLYCHECK) template

netlist:
	$(TALLYCHECK) netlist

layout: template
	$(TALLYCHECK) layout

abstract: layout
	$(TALLYCHECK) abstract

extract: netlist layout
	$(TALLYCHECK) extract

# every listed cell's views into build/
views: netlist abstract extract

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

# the tests: views, unit tests and sign-off, each stage timed
test:
	@for stage in views unit signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
