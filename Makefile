PYTHON ?= python3
CSENSE ?= 2p
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/haytick_logic.vvp

.PHONY: all rtl typ corners test pytest signoff blocks layout model datasheet clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/haytick_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

typ: rtl
	$(PYTHON) -m haytick.typ $(CSENSE)

corners: rtl
	signoff run signoff/haytick.toml

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# Block benches, outside the sign-off rows: make blocks CORNER=slow
CORNER ?= typ
blocks:
	signoff sim benches/blocks/vco.toml vco_period --corner $(CORNER)
	signoff sim benches/blocks/comp.toml comp_ramps --corner $(CORNER)
	signoff sim benches/blocks/bias.toml bias_dc --corner $(CORNER)

layout model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 2

clean:
	rm -rf build
