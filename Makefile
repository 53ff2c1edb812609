# tallycheck build steps
PYTHON ?= python3
TALLYCHECK = $(PYTHON) -m tallycheck
SIGNOFF_CONFIG = signoff/tallycheck.toml
NETLIST ?= build/extracted/tc_bdec3_1.spice

.PHONY: all template netlist layout abstract extract views characterise models block kit-reference benchmark kit-compare hold-sweep stuck-on studies sizing test unit signoff clean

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

# Liberty at every locked corner, then Verilog models with its delays
characterise:
	$(TALLYCHECK) characterise

models:
	$(TALLYCHECK) models

# tc_link_check placed and routed on a run-time copy of the platform
block:
	$(TALLYCHECK) block

# the characteriser on kit cells, judged against the kit's Liberty
kit-reference:
	$(TALLYCHECK) kit-reference
	signoff run signoff/kit_reference.toml

# the characteriser's CPU-seconds a transient on tc_bdec3_1's C and RC netlists, not a test
benchmark:
	$(TALLYCHECK) extract --parasitics c
	$(TALLYCHECK) benchmark

# decoder studies on $(NETLIST)
kit-compare:
	$(TALLYCHECK) kit-compare --netlist $(NETLIST)

hold-sweep:
	$(TALLYCHECK) hold-sweep --netlist $(NETLIST)

stuck-on:
	$(TALLYCHECK) stuck-on --netlist $(NETLIST)

studies: kit-compare hold-sweep stuck-on

# threshold module sizing into doc/sizing.rst and xschem/tc_bthr7_1_sizes.toml
sizing:
	$(TALLYCHECK) sizing

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

# the characterise stage on the C-only netlists, for the CI log
C_ONLY_TIME = on C-only netlists it took 66 s on 8 cores and 260 s on 2 cores (clean-clone CI of commit 37e858e)

# the tests: views, timing views, the routed block, the kit reference, studies, unit tests and sign-off, each stage timed
test:
	@for stage in views characterise models block kit-reference studies unit signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	    if [ $$stage = characterise ]; then echo "stage characterise ran on RC netlists; $(C_ONLY_TIME)"; fi; \
	done

clean:
	rm -rf build
