# Views: the library LEF (lib/scv.lef, committed) written by our C++ from the same layouts as the GDS.
# `make` rewrites it; `make test` regenerates it under build/ and requires it to equal the committed file.
SCELL_OF = $(if $(filter scv_tlff5_%,$(1)),$(BUILD)/scell/$(1).scell,cells/$(1)/$(1).scell)
LIB_SCELLS := $(foreach c,$(CELLS),$(call SCELL_OF,$(c)))

lib/scv.lef: $(LIB_SCELLS) $(SV) $(TECH)
	@$(SV) lef -o $@ $(LIB_SCELLS)

ALL_TARGETS += lib/scv.lef
.PHONY: lef-check
# writes the regenerated LEF beside the committed one for the consistency test
$(BUILD)/views/scv.lef: $(LIB_SCELLS) $(SV) $(TECH)
	@mkdir -p $(@D)
	@$(SV) lef -o $@ $(LIB_SCELLS)

# the block's own copy (mk/block.mk says why)
$(BLK)/scv.lef: $(LIB_SCELLS) $(SV) $(TECH)
	@mkdir -p $(@D)
	@$(SV) lef -o $@ $(LIB_SCELLS) > /dev/null

# Verilog models of every cell (lib/scv.v, committed)
lib/scv.v: $(wildcard cells/*/*.v) flow/lib_verilog.sh
	@flow/lib_verilog.sh $@ $(CELLS)
ALL_TARGETS += lib/scv.v
