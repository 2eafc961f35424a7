# pdbgr build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
TOOLS := ngspice magic netgen klayout yosys iverilog verilator openroad signoff
KITS := sky130 ihp

.PHONY: all test tools build design $(KITS:%=design-%) $(KITS:%=check-core-%) netlist $(KITS:%=netlist-%) $(KITS:%=netlist-files-%) headroom $(KITS:%=headroom-%) layout-sky130 check-layout-sky130 signoff clean

all: build
	$(MAKE) signoff

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools: $(VENV)/.done
	$(PY) -m pdbgr.tools $(TOOLS)

build: tools design netlist headroom layout-sky130 check-layout-sky130

# device parameters and the design table of each kit
design: $(KITS:%=design-%)

$(KITS:%=design-%): design-%: $(VENV)/.done
	$(PY) -m pdbgr.characterise $* build/design/devices_$*.json
	$(PY) -m pdbgr.sizing $* build/design/devices_$*.json build/design/sizing_$*.json

# every code of a design table on the core deck
$(KITS:%=check-core-%): check-core-%: $(VENV)/.done
	$(PY) -m pdbgr.coredeck build/design/sizing_$*.json

# pdbgr_core netlists and their bench decks from the committed design tables, then their rules
netlist: $(KITS:%=netlist-%)

$(KITS:%=netlist-%): netlist-%: netlist-files-%
	$(PY) -m pdbgr.netcheck $* design/sizing_$*.json build/netlist/pdbgr_core_$*.spice

$(KITS:%=netlist-files-%): netlist-files-%: $(VENV)/.done
	$(PY) -m pdbgr.netlist $* design/sizing_$*.json build/netlist/pdbgr_core_$*.spice
	$(PY) -m pdbgr.benches $* design/sizing_$*.json build/benches

# headroom, supply current and VOUT1 leakage of each netlist
headroom: $(KITS:%=headroom-%)

$(KITS:%=headroom-%): headroom-%: netlist-%
	$(PY) -m pdbgr.headroom $* design/sizing_$*.json build/netlist/pdbgr_core_$*.spice build/design/headroom_$*.md

layout-sky130: $(VENV)/.done
	$(PY) -m pdbgr.build sky130 build/sky130

check-layout-sky130: $(VENV)/.done
	$(PY) -m pdbgr.checks.guard_ring build/sky130/gds/bjt_array.gds bjt_array

# both kits side by side, each whole
signoff:
	@mkdir -p build; status=0; pids=""; \
	for kit in $(KITS); do signoff run signoff/pdbgr_$$kit.toml > build/signoff_$$kit.out 2>&1 & pids="$$pids $$!"; done; \
	set -- $$pids; \
	for kit in $(KITS); do wait $$1 || { echo "signoff: pdbgr_$$kit exited non-zero"; status=1; }; shift; done; \
	for kit in $(KITS); do cat build/signoff_$$kit.out; done; \
	for kit in $(KITS); do verdict=$$(tail -n 1 build/signoff_$$kit.out); echo "$$verdict"; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; done; \
	exit $$status

test: tools
	$(PY) -m pytest -q tests

clean:
	rm -rf build
