# Block (issue 7): tests/cases/block_pixels.v placed and routed by OpenROAD (flow/openroad/block.tcl) on mixed rows,
# merged GDS (kit cells + build/gds/scv_*.gds), kit DRC (--no_density) and kit LVS against the routed netlist,
# OpenSTA on the routed block, report reports/block.md.   make block  |  make block-report
OPENROAD   ?= openroad
STA        ?= sta
FLOW_HOME  ?= /opt/orfs/flow
export FLOW_HOME
BLK        := $(BUILD)/block
KIT_REF    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BLOCK_SCV  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/scv_*/*.cdl)))))
BLOCK_GDS  := $(foreach c,$(BLOCK_SCV),$(BUILD)/gds/$(c).gds)

.PHONY: block block-report
ALL_TARGETS += $(BLK)/result.txt
block: $(BLK)/result.txt
block-report: reports/block.md

# The block reads the committed Liberty and a LEF written into its own folder from the layouts just built, and no
# other shared file: make test runs it beside the view tests, and a target shared with them (lib/scv.lef, the
# extracted netlists behind lib/char) would be rewritten by two makes at once (CI: block_pnr failed in 14 s).
# ($(BLK)/scv.lef: rule in mk/views.mk, where the cell list is known)
$(BLK)/scv_route.lef: $(BLK)/scv.lef flow/openroad/pin_access_lef.py
	@mkdir -p $(@D)
	@python3 flow/openroad/pin_access_lef.py $< $@ > $(BLK)/pin_access.log || { cat $(BLK)/pin_access.log; exit 1; }

# the block's SDC and sign-off corner (Liberty name, RC file) from spec/scint.yaml
$(BLK)/block.sdc: spec/scint.yaml flow/spec.py flow/openroad/block_sdc.py
	@mkdir -p $(@D)
	@$(PYTHON_EXE) flow/openroad/block_sdc.py $@ $(BLK)/block.corner
$(BLK)/block.corner: $(BLK)/block.sdc

# place and route: DEF, ODB, netlist, SPEF, key = value numbers
$(BLK)/pnr/block_pnr.rpt: tests/cases/block_pixels.v flow/openroad/block.tcl $(BLK)/scv_route.lef $(BLK)/block.corner
	@rm -rf $(@D) && mkdir -p $(@D)
	@start=$$(date +%s.%N); BLOCK_OUT=$(@D) SCV_ROUTE_LEF=$(BLK)/scv_route.lef BLOCK_CORNER=$(BLK)/block.corner \
	  $(OPENROAD) -exit -no_init -threads 2 flow/openroad/block.tcl > $(@D)/pnr.log 2>&1; rc=$$?; \
	  if [ $$rc -ne 0 ] || ! grep -q '^pnr_seconds' $(@D)/block_pnr.rpt 2>/dev/null; then \
	    tail -20 $(@D)/pnr.log; echo "block: OpenROAD failed (exit $$rc), log $(@D)/pnr.log"; rm -f $@; exit 1; fi; \
	  grep '^drt_violations\|^pnr_seconds' $@ | sed 's/^/block: /'

$(BLK)/block.gds: $(BLK)/pnr/block_pnr.rpt $(BLK)/scv.lef $(BLOCK_GDS) flow/openroad/merge_gds.py
	@$(PYTHON_EXE) flow/openroad/merge_gds.py $(BLK)/pnr/block.def $@ block_pixels $(BLK)/scv.lef $(KIT_REF)/gds/sg13g2_stdcell.gds $(BLOCK_GDS) \
	  --labelled $(BLK)/block_labelled.gds

$(BLK)/block.cdl: $(BLK)/pnr/block_pnr.rpt flow/openroad/v2cdl.py $(wildcard cells/*/*.cdl)
	@python3 flow/openroad/v2cdl.py $(BLK)/pnr/block.v $@ $(KIT_REF)/cdl/sg13g2_stdcell.cdl $(wildcard cells/*/*.cdl)

$(BLK)/sta.rpt: $(BLK)/pnr/block_pnr.rpt flow/openroad/sta.tcl $(BLK)/block.sdc $(BLK)/block.corner
	@BLOCK_OUT=$(BLK)/pnr BLOCK_SDC=$(BLK)/block.sdc BLOCK_CORNER=$(BLK)/block.corner \
	  $(STA) -no_init -exit flow/openroad/sta.tcl > $@ 2>&1 || { tail -20 $@; exit 1; }

$(BLK)/block.png: $(BLK)/block.gds flow/klayout/png.py
	@$(PYTHON_EXE) flow/klayout/png.py $< block_pixels $@ 1600 > /dev/null 2>&1 || echo "block: no picture"

# DRC and LVS of the merged GDS; verdicts from the report databases (flow/klayout/drc.py, lvs.py)
$(BLK)/result.txt: $(BLK)/block.gds $(BLK)/block.cdl $(BLK)/sta.rpt $(BLK)/block.png flow/openroad/check_block.py
	@$(PYTHON_EXE) flow/openroad/check_block.py $(BLK) > $(BLK)/check.log 2>&1; rc=$$?; cat $(BLK)/check.log; exit $$rc

reports/block.md: $(BLK)/result.txt flow/openroad/block_report.py
	@python3 flow/openroad/block_report.py $(BLK) > $@.tmp && mv $@.tmp $@
