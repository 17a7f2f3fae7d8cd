PYTHON ?= python3
DESIGN ?= designs/class_e_pa.toml
BUILD ?= build
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
FLOW = PYTHONPATH=$(CURDIR) $(PYTHON) -m aquastack.build --design $(DESIGN) --out $(BUILD)
SIGNOFF ?= signoff

CASES = tests/cases/switch_sizes.toml

.PHONY: all cases schematics layout own-lvs compare test signoff lock clean

all: schematics layout cases

# Other switch sizes, which signoff checks beside the block's own cells
cases:
	for case in $(CASES); do \
		$(MAKE) schematics layout DESIGN=$$case BUILD=$(BUILD)/cases/$$(basename $$case .toml) CASES= || exit 1; \
	done

schematics:
	$(FLOW) schematics

# Magic draws the cells in the order that the flow prints, children first.
# A cell's old .mag would be loaded and drawn over, so every run starts from none.
layout:
	rm -rf $(BUILD)/magic
	$(FLOW) tcl
	cells="$$($(FLOW) cells)" && test -n "$$cells" && cd $(BUILD)/magic && for cell in $$cells; do \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.log 2>&1 < /dev/null \
			|| { tail -20 $$cell.log; exit 1; }; \
		grep -q '^aquastack:' $$cell.log && { grep '^aquastack:' $$cell.log; exit 1; }; \
		test -s $$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	done
	$(FLOW) finish

# The kit's deck with the isolbox taken care of, where signoff can't take these cells (signoff/pending)
own-lvs: all
	$(MAKE) compare

# own-lvs on cells already built, the block's and each case's
compare:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m aquastack.lvs --gds "$(BUILD)/gds/{cell}.gds" --schematics $(BUILD)/schematics \
		--out $(BUILD)/lvs $$($(FLOW) cells)
	for case in $(CASES); do \
		$(MAKE) compare DESIGN=$$case BUILD=$(BUILD)/cases/$$(basename $$case .toml) CASES= || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) compare
	$(SIGNOFF) run signoff/class_e_pa.toml

signoff: all
	$(SIGNOFF) run signoff/class_e_pa.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
