# PYTHON only makes the virtual environment, whose own Python runs every step
PYTHON ?= python3
VENV = $(CURDIR)/build/venv
VENV_PYTHON = $(VENV)/bin/python
DESIGN ?= designs/class_e_pa.toml
BUILD ?= build
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
FLOW = PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.build --design $(DESIGN)
SIGNOFF ?= signoff

# A step writes its folders under STAGE, and they take the place of the built ones only when the step has
# succeeded, so a failed step leaves the last good outputs as they were
STAGE = $(BUILD)/stage
swap = rm -rf $(addprefix $(BUILD)/,$(1)) && mv $(addprefix $(STAGE)/,$(1)) $(BUILD)/

CASES = tests/cases/switch_sizes.toml

# pip's editable install of the package with its test extras, into a virtual environment of the clone's own,
# because a distribution's Python refuses pip's install into it (PEP 668). The install is redone when
# pyproject.toml is newer than the stamp, when the environment can't import these from outside this folder (-P
# keeps the folder off its path), or when the aquastack it imports is another checkout's.
INSTALLED = build/installed.stamp
IMPORTS = aquastack, jinja2, klayout.db, numpy, pytest, sympy
FOUND := $(shell $(VENV_PYTHON) -P -c 'import os, $(IMPORTS); \
	raise SystemExit(os.path.realpath(aquastack.__path__[0]) != os.path.realpath("$(CURDIR)/aquastack"))' \
	2> /dev/null && echo yes)

.PHONY: all install versions sizing model figures am-study choke-study acceleration-study cases schematics benches layout own-lvs compare test signoff lock \
	clean FORCE

# The steps depend on each other's output in the order given
.NOTPARALLEL:

all: install sizing schematics benches layout cases

install: $(INSTALLED)

# An environment whose pip doesn't run (half made, or its Python gone) is made again from scratch
$(INSTALLED): pyproject.toml $(if $(FOUND),,FORCE)
	$(VENV_PYTHON) -m pip --version > /dev/null 2>&1 || { rm -rf $(VENV) && $(PYTHON) -m venv $(VENV); }
	$(VENV_PYTHON) -m pip install -e ".[test]"
	mkdir -p $(@D)
	touch $@

# The versions of the tools and the kit that a run used
versions:
	@echo "magic $$(magic -dnull -noconsole --version 2> /dev/null)"
	@klayout -v
	@ngspice -v 2>&1 | sed -n 's/^\*\* \(ngspice-[^ ]*\) .*/\1/p'
	@echo "ihp-sg13g2, latest entry of its CHANGELOG.md: $$(grep -m1 '^## ' $(PDK_ROOT)/ihp-sg13g2/CHANGELOG.md \
		| sed 's/^## //')"
	@$(if $(wildcard $(VENV_PYTHON)),$(VENV_PYTHON),$(PYTHON)) --version
	@$(SIGNOFF) --version

# The sizing writes its part of the design description and its report, which are copied beside their sources
# when they differ, so a fresh clone recomputes them and a stale commit shows. A sizing part that is missing
# or newer than the stamp is written again.
SIZED = designs/class_e_pa.sizing.toml
SIZING_INPUTS = designs/class_e_pa.toml signoff/class_e_pa.limits.toml $(wildcard aquastack/design/*.py) \
	aquastack/description.py aquastack/block.py aquastack/spice.py \
	aquastack/templates/coupling_check.spice.j2 aquastack/templates/device_probe.spice.j2 \
	aquastack/templates/sizing.rst.j2

sizing: $(BUILD)/design/sizing.stamp model

$(BUILD)/design/sizing.stamp: $(SIZING_INPUTS) $(if $(wildcard $(SIZED)),$(SIZED),FORCE)
	rm -rf $(STAGE)/design
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.design.sizing --design designs/class_e_pa.toml \
		--limits signoff/class_e_pa.limits.toml --out $(STAGE)/design --report $(STAGE)/design/sizing.rst
	$(call swap,design)
	cmp -s $(BUILD)/design/class_e_pa.sizing.toml $(SIZED) || cp $(BUILD)/design/class_e_pa.sizing.toml $(SIZED)
	cmp -s $(BUILD)/design/sizing.rst doc/sizing.rst || cp $(BUILD)/design/sizing.rst doc/sizing.rst
	touch $@

# The inductor2 model, rendered from the kit's layer stack
model:
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.design.winding model --out $(BUILD)/inductor2.spice
	cmp -s $(BUILD)/inductor2.spice models/inductor2.spice || cp $(BUILD)/inductor2.spice models/inductor2.spice

# Figures for the documents, from the runs of make sizing and a run of the power bench at typical; outside
# make and CI, like the studies
figures: install $(BUILD)/design/sizing.stamp benches
	$(VENV_PYTHON) -P -c 'import matplotlib' 2> /dev/null || $(VENV_PYTHON) -m pip install -e ".[figures]"
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.benches --design $(DESIGN) --out $(BUILD)/benches --run typical
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.figures --runs $(BUILD)/design/runs --out doc/figures \
		--power $(BUILD)/benches/power_typical --setup $(BUILD)/benches/power.json

# The AM study (doc/am.rst): the am bench at the three corners with the sign-off's steps and with 0.5 dB steps
# to 30 dB below V_main,max, in build/am_study; outside make and CI, like the figures
AM_JOBS ?= 3
am-study: install benches
	$(VENV_PYTHON) -P -c 'import matplotlib' 2> /dev/null || $(VENV_PYTHON) -m pip install -e ".[figures]"
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.am_study --design $(DESIGN) --out $(BUILD)/am_study --jobs $(AM_JOBS) \
		--doc doc/am.rst --figure doc/figures/am_sweep.png

# The choke study (doc/choke.rst): width, turns and feed inductance of the choke at diameters the kit's PCell
# draws, with the winding held, in build/choke_study; outside make and CI, like the other studies
CHOKE_JOBS ?= 3
choke-study: install
	OPENBLAS_NUM_THREADS=1 PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.design.choke_study --design $(DESIGN) \
		--out $(BUILD)/choke_study --jobs $(CHOKE_JOBS) --doc doc/choke.rst

# The charging-acceleration study (doc/charging_acceleration.rst): the conventional stack, an uncoupled
# intermediary inductor and the coupled winding on the power bench, each at its own supply, in
# build/acceleration_study; outside make and CI, like the other studies
ACCEL_JOBS ?= 3
acceleration-study: install benches
	$(VENV_PYTHON) -P -c 'import matplotlib' 2> /dev/null || $(VENV_PYTHON) -m pip install -e ".[figures]"
	OPENBLAS_NUM_THREADS=1 PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.design.acceleration_study --design $(DESIGN) \
		--out $(BUILD)/acceleration_study --jobs $(ACCEL_JOBS) --doc doc/charging_acceleration.rst \
		--figure doc/figures/acceleration_waveforms.png

# Other switch sizes, which signoff checks beside the block's own cells
cases:
	for case in $(CASES); do \
		$(MAKE) schematics layout DESIGN=$$case BUILD=$(BUILD)/cases/$$(basename $$case .toml) CASES= || exit 1; \
	done

schematics:
	rm -rf $(STAGE)/schematics
	$(FLOW) --out $(STAGE) schematics
	$(call swap,schematics)

# The testbenches of the block, with the terminal list that aquastack.measure reads
benches: schematics
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.benches --design $(DESIGN) --out $(BUILD)/benches

# Magic draws the cells in the order that the flow prints, children first.
# A cell's old .mag would be loaded and drawn over, so every run starts from none.
layout:
	rm -rf $(STAGE)/magic $(STAGE)/gds
	$(FLOW) --out $(STAGE) tcl
	@cells="$$($(FLOW) cells)" && test -n "$$cells" && cd $(STAGE)/magic && for cell in $$cells; do \
		echo "magic $$cell.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.log 2>&1 < /dev/null \
			|| { tail -20 $$cell.log; exit 1; }; \
		grep -q '^aquastack:' $$cell.log && { grep '^aquastack:' $$cell.log; exit 1; }; \
		test -s $$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	done
	$(FLOW) --out $(STAGE) finish
	$(call swap,magic gds)

# The kit's deck with the isolbox taken care of, where signoff can't take these cells (signoff/pending).
# signoff runs this in its copy of the project, where pip must not install the copy, so it leaves out install.
# The copy gets its own copy of build/venv with the paths moved into the copy, so its steps find their Python.
own-lvs: schematics layout cases
	$(MAKE) compare

# own-lvs on cells already built, the block's and each case's
compare:
	PYTHONPATH=$(CURDIR) $(VENV_PYTHON) -m aquastack.lvs --gds "$(BUILD)/gds/{cell}.gds" --schematics $(BUILD)/schematics \
		--out $(BUILD)/lvs $$($(FLOW) cells)
	for case in $(CASES); do \
		$(MAKE) compare DESIGN=$$case BUILD=$(BUILD)/cases/$$(basename $$case .toml) CASES= || exit 1; \
	done

# signoff's post commands call python3, which must be the environment's
SIGNOFF_RUN = PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/class_e_pa.toml

test: all
	$(VENV_PYTHON) -m pytest -q
	$(MAKE) compare
	$(SIGNOFF_RUN)

signoff: all
	$(SIGNOFF_RUN)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

FORCE:

clean:
	rm -rf $(BUILD)
