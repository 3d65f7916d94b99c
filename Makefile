# zantank: benches, tests and sign-off
CONFIG := signoff/zantank.toml
CORNER ?= tt
PYTHON ?= python3
# klayout.db comes with the Python that KLayout was built against, else from the wheel that
# .ci/run puts into its environment
LAYOUT_PYTHON ?= $(if $(shell $(or $(PYTHON_EXE),false) -c "import klayout.db" 2>/dev/null && echo found),$(PYTHON_EXE),python3)

# CI's Python environment, which .ci/run makes and marks as installed
VENV := build/ci-venv
PDK_ROOT ?= /opt/pdk

.PHONY: all top loopgain startup tuning phasenoise phasenoise-half-filter headroom powerdown stress logic trim crossings band-tables unit gds layout picture flow datasheet signoff test lock clean

# the whole circuit at typical (frequency, divide ratio and current), from a fresh clone
# The top bench simulates the extracted core, so the layout and its extraction come first, and
# every Python step runs on CI's environment. The steps must run in this order.
all: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
all: $(VENV)/installed layout top

$(VENV)/installed:
	.ci/run --install-only

.NOTPARALLEL: all test

top loopgain startup tuning phasenoise powerdown stress logic trim:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# The headroom bench reads the tail's Vdsat by its schematic device name, which the
# extraction renumbers, so it runs on the schematic.
headroom:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --schematic

# each case of crossings/cases (or of CASES) once, JOBS at a time, outside CI
# A case's log keeps everything its bench printed, and its exit status is listed at the end.
CROSSINGS := crossings/zantank.crossings.toml
JOBS ?= 2
CASES ?= crossings/cases
crossings:
	@mkdir -p build/crossings && rm -f build/crossings/status
	@grep -v -e '^#' -e '^$$' $(CASES) | xargs -P $(JOBS) -L 1 sh -c \
	  'bench=$$0; corner=$$1; shift; settings=""; for setting in "$$@"; do settings="$$settings --at $$setting"; done; \
	   signoff sim -j 1 $(CROSSINGS) $$bench --corner $$corner $$settings --samples 0 $$([ $$bench = headroom ] && echo --schematic) --out build/crossings/$$bench.$$corner \
	   > build/crossings/$$bench.$$corner.log 2>&1; echo "$$bench $$corner: exit $$?" >> build/crossings/status'
	@grep -h -e '^row' -e ': error' build/crossings/*.log; cat build/crossings/status

# every band code at both tuning ends on transistors at tt, ss and ff, into tests/cases for the
# logic bench, outside CI (32 transients a corner, the three corners at once, each with its log);
# BAND_CORE=schematic runs the schematic core while the extraction is out of date, and each table
# names its core, its command and the commit it ran on ("-dirty" when the tree had changes)
BAND_CORE ?= extracted
band-tables:
	@mkdir -p build/band_tables; commit=$$(git describe --always --dirty --abbrev=7); jobs=""; \
	for corner in tt ss ff; do \
	  ( command="signoff sim -j 1 $(CROSSINGS) bandtable --corner $$corner --samples 0$(if $(filter schematic,$(BAND_CORE)), --schematic)"; \
	    $$command --out build/band_tables/$$corner > build/band_tables/$$corner.log 2>&1 || { echo "$$corner: failed, see build/band_tables/$$corner.log"; exit 1; }; \
	    { echo "# $(BAND_CORE) core, commit $$commit (make band-tables BAND_CORE=$(BAND_CORE))"; \
	      echo "# run: $$command"; \
	      cat build/band_tables/$$corner/spec/bandtable/$$corner/band.table; } > tests/cases/band_$$corner.table ) & \
	  jobs="$$jobs $$!"; \
	done; status=0; for job in $$jobs; do wait $$job || status=1; done; exit $$status

# phasenoise on a copy of the project with the vbp filter capacitor halved
HALF_FILTER := build/half_filter
phasenoise-half-filter:
	rm -rf $(HALF_FILTER) && mkdir -p $(HALF_FILTER)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(HALF_FILTER)
	cd $(HALF_FILTER) && patch -p1 < tests/cases/vbp_filter_half.patch
	cd $(HALF_FILTER) && signoff sim $(CONFIG) phasenoise --corner tt --samples 0

# zt_trim through ORFS into build/flow, timed at the slow and fast corners
flow:
	flow/run.sh

# runs for the datasheet's plots, outside CI, into build/datasheet, and the plots into doc/
DATASHEET := build/datasheet
# the plots take matplotlib, which goes into CI's Python environment here
$(VENV)/plots: $(VENV)/installed
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

datasheet: layout $(VENV)/plots
	signoff sim -j 1 $(CONFIG) startup --corner tt --at temp=27 --samples 0 --out $(DATASHEET)/startup
	signoff sim -j 1 $(CONFIG) phasenoise --corner tt --samples 0 --out $(DATASHEET)/phasenoise
	@for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(DATASHEET)/model-$$corner || exit 1; \
	done
	$(VENV)/bin/python3 doc/plots/startup.py $(DATASHEET)/startup/spec/startup/tt_temp_27.0 doc/startup.png
	$(VENV)/bin/python3 doc/plots/phase_noise.py $(DATASHEET)/phasenoise/spec/phasenoise/tt/command.log doc/phase_noise.png
	$(VENV)/bin/python3 doc/plots/tuning.py doc/tuning.png $(foreach corner,tt ss ff,$(corner)=$(DATASHEET)/model-$(corner)/spec/model/$(corner)/tuning.dat)
	klayout -zz -r layout/picture.py

unit:
	$(PYTHON) -m pytest -q tests

# zt_pair and zt_tank into build/gds, their LVS netlist and merged extractions (zt_tank's
# varactor well with the kit's RF junction and substrate resistance), the tank route's
# resistance as route_r, and a picture of the core for doc/
gds:
	$(LAYOUT_PYTHON) layout/core.py

layout: gds
	mkdir -p build/lvs
	$(PYTHON) cells/varactors.py cells/zt_tank.spice build/lvs/zt_tank.spice
	signoff extract signoff/zt_pair.toml zt_pair
	signoff extract signoff/zt_tank.toml zt_tank
	$(PYTHON) layout/merge_fingers.py build/extracted/zt_pair.spice build/extracted/zt_pair.merged.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/zt_tank.spice build/extracted/zt_tank.fingers.spice
	$(LAYOUT_PYTHON) layout/well_junctions.py build/gds/zt_tank.gds build/extracted/zt_tank.fingers.spice build/extracted/zt_tank.merged.spice
	$(LAYOUT_PYTHON) layout/route.py build/gds/zt_tank.gds $(PDK_ROOT)/sky130A/libs.tech/ngspice build/extracted/route.spice

picture: layout
	klayout -zz -r layout/picture.py

# every configuration in signoff/, whole, all at once, each with its log and wall time
# The drawn cells' configurations take under a minute and run beside zantank's, whose runs
# leave cores spare near their end; each log is printed whole when all have ended.
SIGNOFF_LOGS := build/signoff-logs
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); status=0; signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 || status=$$?; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s" >> $(SIGNOFF_LOGS)/$$name.log; \
	    echo $$status > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  test -s $(SIGNOFF_LOGS)/$$name.status || { echo "$$config: no exit status"; status=1; continue; }; \
	  code=$$(cat $(SIGNOFF_LOGS)/$$name.status); [ "$$code" = 0 ] || status=$$code; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
test: $(VENV)/installed unit layout signoff

lock:
	signoff lock

clean:
	rm -rf build
