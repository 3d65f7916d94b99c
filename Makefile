# zantank: benches, tests and sign-off
CONFIG := signoff/zantank.toml
CORNER ?= tt
PYTHON ?= python3
# klayout.db comes with the Python that KLayout was built against
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all top loopgain startup tuning phasenoise headroom unit gds layout picture signoff test lock clean

# the whole circuit at typical: frequency, divide ratio and current
all: top

top loopgain startup tuning phasenoise headroom:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

unit:
	$(PYTHON) -m pytest -q tests

# zt_pair and zt_tank into build/gds, their LVS netlist and merged extractions, and a
# picture of the core for doc/
gds:
	$(LAYOUT_PYTHON) layout/core.py

layout: gds
	mkdir -p build/lvs
	$(PYTHON) cells/varactors.py cells/zt_tank.spice build/lvs/zt_tank.spice
	signoff extract signoff/zt_pair.toml zt_pair
	signoff extract signoff/zt_tank.toml zt_tank
	$(PYTHON) layout/merge_fingers.py build/extracted/zt_pair.spice build/extracted/zt_pair.merged.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/zt_tank.spice build/extracted/zt_tank.merged.spice

picture: layout
	klayout -zz -r layout/picture.py

# every configuration in signoff/, whole, with its wall time
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || status=$$?; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit layout signoff

lock:
	signoff lock

clean:
	rm -rf build
