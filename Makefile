PYTHON ?= python3
CSENSE ?= 2p
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/haytick_logic.vvp
GDS := build/layout/rarray.gds build/layout/bias.gds build/layout/vco.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all rtl typ corners test pytest signoff blocks layout model datasheet clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/haytick_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

typ: rtl layout
	$(PYTHON) -m haytick.typ $(CSENSE)

corners: rtl layout
	signoff run signoff/haytick.toml

pytest:
	$(PYTHON) -m pytest -q tests

# The ring's configuration extracts nothing, so it runs beside the others, which
# share build/extracted and run one after another.
ALONE := signoff/vco.toml
signoff: rtl layout
	@mkdir -p build/logs; status=0; \
	signoff run $(ALONE) > build/logs/alone.log 2>&1 & alone=$$!; \
	for config in $(filter-out $(ALONE),$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	wait $$alone || status=1; \
	echo "== signoff run $(ALONE)"; cat build/logs/alone.log; \
	exit $$status

test: pytest signoff

# Block benches, outside the sign-off rows: make blocks CORNER=slow
CORNER ?= typ
blocks:
	signoff sim benches/blocks/vco.toml vco_supply --corner $(CORNER)
	signoff sim benches/blocks/comp.toml comp_ramps --corner $(CORNER)
	signoff sim benches/blocks/bias.toml bias_dc --corner $(CORNER)

# The core cells and their pictures in doc/
layout: $(GDS)

$(GDS) &: layout/core.py spice/bias.spice spice/vco.spice
	klayout -zz -r layout/core.py

model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 2

clean:
	rm -rf build
