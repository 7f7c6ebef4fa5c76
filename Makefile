# haydrive: every user command. `signoff` (the project's sign-off command) runs the benches;
# ngspice, OpenVAF, KLayout, xschem and python3 with the packages of requirements.txt are needed on
# PATH.
CONFIG  := signoff/haydrive.toml
CORES   ?= $(shell nproc)
SIM     := signoff sim $(CONFIG) -j $(CORES)
CORNERS := typ,slow_hot,slow_cold,fast_cold
PYTHON  ?= python3
BLOCKS  := hd_input hd_core hd_bias hd_detect
GDS     := $(BLOCKS:%=build/gds/%.gds)
NETLIST := $(BLOCKS:%=build/extracted/%_merged.spice)
OSDI    := build/models/hd_core.osdi

.PHONY: typ views evm-memory detect-law detect-loading corners mc gmid stack trapcap vcas-shift crossings plots test pytest signoff layout model clean

# the drawn blocks, which every whole-driver bench simulates extracted, with their fingers merged
build/gds/%.gds: layout/%.py
	$(PYTHON) layout/$*.py

# hd_input, hd_bias and hd_detect draw with hd_core's helpers
build/gds/hd_input.gds build/gds/hd_bias.gds build/gds/hd_detect.gds: layout/hd_core.py

build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract $(EXTRACT_$*) $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@ $(FOLD_$*)

# each block is extracted through its own configuration, but hd_detect's names the merged netlist
# that this rule writes, so it goes through a bare one under build/
EXTRACT_hd_input  := signoff/hd_input.toml
EXTRACT_hd_core   := signoff/hd_core.toml
EXTRACT_hd_bias   := signoff/hd_bias.toml
EXTRACT_hd_detect := build/extract/hd_detect.toml

build/extract/hd_detect.toml:
	mkdir -p $(@D)
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' '[library]' 'cells = ["hd_detect"]' \
	  'layout = "build/gds/{cell}.gds"' 'schematic = "cells/{cell}.sp"' 'parasitics = "c"' > $@

build/extracted/hd_detect_merged.spice: build/extract/hd_detect.toml

# the sub-femtofarad couplings of the bias block and the detector, folded to ground: unfolded they cost
# the sweep a third of its time and the detector's law run half of its own
FOLD_hd_bias   := --fold-below 0.5
FOLD_hd_detect := --fold-below 0.5

# the output-stage model, compiled for ngspice
$(OSDI): models/hd_core.va
	mkdir -p $(@D)
	openvaf $< -o $@

# gain, P1dB and AM-PM in both ranges, S-parameters, at the typical corner, then a short table.
# The sweep is make typ's own (haydrive/typ.py), stopped after the TYP_LAST_DBM step: at typ the
# first step past 1 dB compression is -5.5 dBm (RANGE=hi) and -6.5 dBm (RANGE=lo), and two more
# steps are kept for a margin. The steps above it give only the device peaks, which make corners
# reads. Its configuration is written under build/, so CI never runs it.
TYP_LAST_DBM := -4.5

typ:
	$(MAKE) --no-print-directory -j $(words $(BLOCKS)) $(NETLIST)
	$(PYTHON) -m haydrive.typ build/typ --last-dbm $(TYP_LAST_DBM)
	signoff sim build/typ/typ.toml sparam sweep_typ --corner typ --samples 0 -j $(CORES) --out build/typ/run
	@cat build/typ/run/spec/table.md
	@echo
	@echo "Sweep figures from make typ's sweep_typ, stopped after its $(TYP_LAST_DBM) dBm step (no device peaks):"
	@$(PYTHON) -m haydrive.table build/typ/run --bench sweep_typ

# Touchstone views of the whole driver (build/views, never committed): the sparam bench at the four
# corners, then one .s3p file for each corner and range
views: $(NETLIST)
	$(SIM) sparam --corner $(CORNERS) --samples 0 --out build/views/run
	$(PYTHON) -m haydrive.touchstone build/views/run build/views

# the EVM estimate against the driver's memory, once and outside CI: the sweep at typical in both
# ranges gives the memoryless estimate's -40 dB power, and a 16-tone multitone of the frame's 20 MHz
# span runs through the whole driver (extracted blocks) at that power, each tone divided by the
# driver's small-signal gain at its own frequency; the tone EVM is printed beside the estimate. The
# sweep runs as a bench of its own, in a configuration under build/, since the sweep bench's rows
# hold each range to its own limits and --at gives both ranges to every row.
evm-memory: $(NETLIST)
	mkdir -p build/evm
	printf '%s\n' 'include = "signoff/haydrive.toml"' '[[bench]]' 'name = "sweep_evm"' 'deck = "benches/sweep.sp"' \
	  'post = "python3 -m haydrive.evm $$SIGNOFF_DIR/sweep.raw --in sp,sn --out out --step-node step"' \
	  'minutes = 40' > build/evm/evm.toml
	signoff sim build/evm/evm.toml sweep_evm --corner typ --at range_hi=0,1 --samples 0 -j $(CORES) --out build/evm/sweep
	signoff sim build/evm/evm.toml multitone --corner typ --at range_hi=0,1 \
	  $$($(PYTHON) -m haydrive.multitone drive build/evm/sweep --sweep-bench sweep_evm) --samples 0 -j $(CORES) \
	  --out build/evm/multitone
	$(PYTHON) -m haydrive.multitone compare build/evm/sweep build/evm/multitone --sweep-bench sweep_evm \
	  | tee build/evm/compare.md

# the output detector's typical law (benches/detect_typ_law.json, committed), through which the
# detect bench reads each corner's drift and the sweep reads the driver's own detector: the detect
# bench at typ, extracted, in a configuration under build/ whose bench takes no reference
detect-law: build/extracted/hd_detect_merged.spice
	mkdir -p build/detect-law
	printf '%s\n' 'include = "signoff/hd_detect.toml"' '[[bench]]' 'name = "detect_typ"' 'deck = "benches/detect_law.sp"' \
	  'post = "python3 -m haydrive.detect $$SIGNOFF_DIR/detect_law.raw --write-law $$SIGNOFF_DIR/law.json"' \
	  > build/detect-law/detect-law.toml
	signoff sim build/detect-law/detect-law.toml detect_typ --corner typ --samples 0 --out build/detect-law/run
	$(PYTHON) -c 'import json, sys; law = json.load(open(sys.argv[1])); \
	  law["generated"] = "by make detect-law, from the detect bench at typ on the extracted hd_detect; not edited"; \
	  open(sys.argv[2], "w").write(json.dumps(law, indent=1) + "\n")' \
	  build/detect-law/run/spec/detect_typ/typ/law.json benches/detect_typ_law.json

# the output detector's loading of the driver, once and outside CI (design notes): gain, AM-PM and
# S22 at typ and slow_cold in both ranges, with hd_detect on out and with a copy of the top that has
# none (haydrive/loading.py writes it and its configuration under build/)
detect-loading: $(NETLIST)
	$(PYTHON) -m haydrive.loading write build/detect-loading
	signoff sim build/detect-loading/loading.toml sparam sparam_bare --corner typ,slow_cold --samples 0 -j $(CORES) \
	  --out build/detect-loading/sparam
	signoff sim build/detect-loading/loading.toml sweep_ampm sweep_bare --corner typ,slow_cold --at range_hi=0,1 \
	  --samples 0 -j $(CORES) --out build/detect-loading/sweep
	$(PYTHON) -m haydrive.loading compare build/detect-loading | tee build/detect-loading/compare.md

# every bench at the four corners, and a table of the rows
corners: $(NETLIST)
	$(SIM) sparam sweep idle startup tone stress noise ip3 --corner $(CORNERS) --samples 0 --out build/corners
	@cat build/corners/spec/table.md

# the mismatch rows: 20 fixed-seed samples at typical
mc: $(NETLIST)
	$(SIM) sparam idle --corner typ --samples 20 --out build/mc
	@cat build/mc/spec/table.md

# studies that feed no row: the output stack's DC sweep to 5x idle at every corner (finding R5), on
# the schematic because it reads device currents by name and extraction renumbers the devices; and
# the sweep with each trap replaced by a capacitor of equal carrier reactance, at slow_cold
stack: $(GDS)
	$(SIM) stack --corner $(CORNERS) --samples 0 --schematic --out build/stack

trapcap: $(NETLIST)
	$(SIM) trapcap sweep --corner slow_cold --at range_hi=1 --samples 0 --out build/trapcap

# replica tracking with the cascode bias moved 0.15 V either way against the replica's (finding R11)
vcas-shift: build/gds/hd_core.gds
	signoff sim signoff/hd_core.toml core_idle -j $(CORES) --corner $(CORNERS) --at vshift=-0.15,0.15 --out build/vcas-shift
	@cat build/vcas-shift/spec/table.md

# the crossings that the specification's ranges allow, once and outside CI: fast and hot at low
# supply, and passives against transistors; the configuration is written under build/, so CI never
# runs it
crossings: $(NETLIST)
	mkdir -p build/crossings
	printf '%s\n' 'include = "signoff/haydrive.toml"' \
	  '[[corner]]' 'name = "fast_hot_lowv"' 'process = "ff"' 'vdd = 1.08' 'temp = 85' 'params = {vddhv = 3.0}' \
	  '[[corner]]' 'name = "slow_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = -20' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vddhv = 3.0}' \
	  '[[corner]]' 'name = "fast_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = -20' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vddhv = 3.6}' > build/crossings/crossings.toml
	signoff sim build/crossings/crossings.toml sparam tone idle startup \
	  --corner fast_hot_lowv,slow_bcs,fast_wcs --samples 0 -j $(CORES) --out build/crossings/run
	@cat build/crossings/run/spec/table.md

# the datasheet's PNG plots (doc/*.png) from the runs of the last signoff run (make signoff) and
# the records of make model; RUN names that run in its plots, and RECORDS_RUN the make model run
plots:
	@test -n "$(RUN)" || { echo "make plots: RUN=NAME names the run the plots come from" >&2; exit 1; }
	$(PYTHON) -m haydrive.plots build/signoff/haydrive doc $(wildcard build/model/records.csv) --run "$(RUN)" \
	  $(if $(RECORDS_RUN),--records-run "$(RECORDS_RUN)")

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

# test_touchstone runs the sparam bench on the extracted blocks
pytest: $(NETLIST)
	$(PYTHON) -m pytest -q tests

signoff: $(NETLIST) $(OSDI)
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config -j $(CORES); done

# the drawn blocks: each one's GDS and own sign-off, then the whole driver on the three extractions
layout:
	@set -e; for block in $(BLOCKS); do \
	  $(PYTHON) layout/$$block.py; \
	  signoff run signoff/$$block.toml -j $(CORES); \
	done
	$(MAKE) $(NETLIST)
	signoff run $(CONFIG) -j $(CORES)

# the output-stage model's records, once and outside CI (build/model/records.md). The model is fitted
# for each of typ and slow_cold in both ranges, and the two-tone, modulated-envelope, trap-against-
# capacitor, phase budget and AM-PM split records run on each one's cards, the order of the
# mechanisms at slow_cold RANGE=lo. A bench that only checks its files gives each case's header.
model: $(NETLIST) $(OSDI)
	mkdir -p build/model
	printf '%s\n' 'include = "signoff/haydrive.toml"' '[[bench]]' 'name = "corner"' 'cell = "hd_core"' \
	  'command = "grep -q subckt $$SIGNOFF_NETLIST && grep -q range_hi $$SIGNOFF_HEADER && echo corner_found = 1"' \
	  > build/model/corners.toml
	signoff sim build/model/corners.toml corner --corner typ,slow_cold --at range_hi=0,1 --samples 0 \
	  --out build/model/corners
	$(PYTHON) -m haydrive.records build/model --corners build/model/corners/spec/corner --osdi $(OSDI) -j $(CORES)

clean:
	rm -rf build
