# haydrive: every user command. `signoff` (the project's sign-off command) runs the benches;
# ngspice, python3 (numpy, pytest) are needed on PATH.
CONFIG  := signoff/haydrive.toml
CORES   ?= $(shell nproc)
SIM     := signoff sim $(CONFIG) -j $(CORES)
CORNERS := typ,slow_hot,slow_cold,fast_cold
PYTHON  ?= python3

.PHONY: typ corners mc gmid stack trapcap plots test pytest signoff layout model clean

# gain, P1dB and AM-PM in both ranges, S-parameters, at the typical corner (schematic)
typ:
	$(SIM) sparam sweep --corner typ --samples 0 --out build/typ
	@cat build/typ/spec/table.md

# every bench at the four corners, and a table of the rows
corners:
	$(SIM) sparam sweep idle startup tone --corner $(CORNERS) --samples 0 --out build/corners
	@cat build/corners/spec/table.md

# the mismatch rows: 20 fixed-seed samples at typical
mc:
	$(SIM) sparam idle --corner typ --samples 20 --out build/mc
	@cat build/mc/spec/table.md

# studies that feed no row: the output stack's DC sweep to 5x idle at every corner (finding R5), and
# the sweep with each trap replaced by a capacitor of equal carrier reactance, at slow_cold
stack:
	$(SIM) stack --corner $(CORNERS) --samples 0 --out build/stack

trapcap:
	$(SIM) trapcap sweep --corner slow_cold --at range_hi=1 --samples 0 --out build/trapcap

# the datasheet's PNG plots (docs/*.png) from the runs of the last signoff run (make signoff)
plots:
	$(PYTHON) -m haydrive.plots build/signoff/haydrive docs

# gm/ID tables of the kit's lv and hv MOS (built, not committed)
gmid:
	mkdir -p build/gmid
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\nsetcs sourcepath = ( $$sourcepath %s )\n' \
	  "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" \
	  "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" > build/gmid/.spiceinit
	cd build/gmid && SPICE_USERINIT_DIR=$$PWD ngspice -b ../../gmid/gmid.sp > gmid.log 2>&1
	$(PYTHON) -m haydrive.gmid build/gmid

# the README's test command: unit tests, then the sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config -j $(CORES); done

# not built yet: both stand in signoff/pending
layout model:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
