PROJECT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK_HOME ?= $(PROJECT)/build/flow
ORFS      := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(PROJECT)/flow/config.mk WORK_HOME=$(WORK_HOME)

.PHONY: route clean

route:
	$(ORFS) finish

clean:
	rm -rf $(WORK_HOME)
