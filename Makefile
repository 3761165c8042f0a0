XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ptat_gen startup ctat_gen error_amp pass_dev miller_comp divider ptat_dac cout
NETLISTS := $(CELLS:%=build/cells/%.spice)
CROSSINGS_JOBS ?= 2
CROSSINGS_OUT := build/crossings
CROSSINGS_RUN = signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists main test pytest signoff plots crossings
.DELETE_ON_ERROR:

all: netlists main

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so an empty netlist is an error here
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

main: netlists
	signoff sim signoff/nukta_rail.toml main --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q

# every configuration in signoff/, each run whole
signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# datasheet plots from the last signoff run
plots:
	python3 -m nukta_rail.plots

# corner crossings, kept out of CI
# The table is written before the status of the run is passed on, so that a failing
# run still leaves its misses in doc/crossings.md.
crossings: netlists
	rm -rf $(CROSSINGS_OUT)
	$(CROSSINGS_RUN); status=$$?; \
	python3 crossings/table.py $(CROSSINGS_OUT) doc/crossings.md --command "$(CROSSINGS_RUN)" || exit 1; \
	exit $$status
