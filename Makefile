PYTHON ?= python3
CSENSE ?= 2p
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/haytick_logic.vvp
GDS := build/layout/rarray.gds build/layout/bias.gds build/layout/vco.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all rtl typ corners schematic test pytest signoff blocks layout logic flow model datasheet clean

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

# The converter's run is the longest, so the cell configurations run beside it,
# one after another on two cores.
LONG := signoff/haytick.toml
signoff: rtl layout
	@mkdir -p build/logs; status=0; \
	signoff run $(LONG) > build/logs/haytick.log 2>&1 & long=$$!; \
	for config in $(filter-out $(LONG),$(CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run -j 2 $$config || status=1; \
	done; \
	wait $$long || status=1; \
	echo "== signoff run $(LONG)"; cat build/logs/haytick.log; \
	exit $$status

test: pytest signoff

# Block benches, outside the sign-off rows: make blocks CORNER=slow
CORNER ?= typ
JOBS ?= 8
blocks:
	signoff sim benches/blocks/vco.toml vco_supply --corner $(CORNER)
	signoff sim benches/blocks/comp.toml comp_ramps --corner $(CORNER)
	signoff sim benches/blocks/bias.toml bias_dc --corner $(CORNER)

# The core cells and their pictures in doc/
layout: $(GDS)

$(GDS) &: layout/core.py spice/bias.spice spice/vco.spice
	klayout -zz -r layout/core.py

# The logic bench with its reset test, and the OpenROAD flow of the logic
logic: rtl
	$(PYTHON) -m haytick.logic

flow:
	$(PYTHON) -m haytick.flow

# Model fit, agreement and sweep at one corner: make model CORNER=slow
model: rtl layout
	signoff sim signoff/haytick.toml model --corner $(CORNER)

# Every converter row on the schematics, for the datasheet's schematic column. One bench can
# be run again on its own (make schematic BENCHES=bias_loop), and the newest figure counts.
BENCHES ?= convert sensitivity supply temperature bias_loop startup
empty :=
space := $(empty) $(empty)
schematic: rtl
	signoff sim signoff/haytick.toml $(BENCHES) --schematic --samples 0 -j $(JOBS) \
	  --out build/signoff/haytick-schematic-$(subst $(space),-,$(strip $(BENCHES)))

# From the last make corners, make schematic and the cell sign-off runs
datasheet:
	$(PYTHON) -m haytick.datasheet

clean:
	rm -rf build
