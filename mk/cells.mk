# Cells: layout (our generator), PNG, DRC and LVS in context (flow/klayout/check_cell.py), abutment array.
# Cells drawn from a hand-written .scell, and threshold flip-flops placed from their schematic (CDL, generated
# from fingers.txt) with the shared floorplan cells/tlff5.floorplan: a change of finger counts regenerates all.
SCELL_CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.scell)))))
TLFF_CELLS  := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/scv_tlff5_*/fingers.txt)))))
CELLS       := $(SCELL_CELLS) $(TLFF_CELLS)
TAP        := scv_tapdbl_1
PROBE      := t_probe
TECH       := tech/sg13g2.tech
GDS        = $(BUILD)/gds/$(1).gds
CHECK_DEPS := $(call GDS,$(TAP)) cells/$(TAP)/$(TAP).cdl $(call GDS,$(PROBE)) tests/cases/probe/t_probe.cdl flow/klayout/check_cell.py

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.scell $(SV) $(TECH)
	@mkdir -p $(@D)
	@$(SV) layout $* -o $@

$(BUILD)/scell/%.scell: cells/$$*/$$*.cdl cells/tlff5.floorplan $(SV)
	@mkdir -p $(@D)
	@$(SV) place $* --floorplan cells/tlff5.floorplan -o $@

$(BUILD)/gds/scv_tlff5_%.gds: $(BUILD)/scell/scv_tlff5_%.scell $(SV) $(TECH)
	@mkdir -p $(@D)
	@$(SV) layout --desc $< -o $@

$(BUILD)/gds/$(PROBE).gds: tests/cases/probe/t_probe.scell $(SV) $(TECH)
	@mkdir -p $(@D)
	@$(SV) layout --desc $< -o $@

$(BUILD)/png/%.png: $(BUILD)/gds/%.gds flow/klayout/png.py
	@mkdir -p $(@D)
	@$(PYTHON_EXE) flow/klayout/png.py $< $* $@ 600

# A failing check is recorded in result.txt and reported by the summary; it does not stop the other cells.
$(BUILD)/check/%/result.txt: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl $(CHECK_DEPS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@$(PYTHON_EXE) flow/klayout/check_cell.py $* $< cells/$*/$*.cdl $(@D) \
	  --tap $(call GDS,$(TAP)) cells/$(TAP)/$(TAP).cdl --probe $(call GDS,$(PROBE)) tests/cases/probe/t_probe.cdl > $(@D)/check.log 2>&1; \
	  rc=$$?; cat $(@D)/check.log; test -f $@ || echo "drc -1" > $@

$(BUILD)/check/array/result.txt: $(foreach c,$(CELLS) $(PROBE),$(call GDS,$(c))) flow/klayout/array.py
	@rm -rf $(@D) && mkdir -p $(@D)
	@set -o pipefail; $(PYTHON_EXE) flow/klayout/array.py $(@D)/scv_array.gds scv_array \
	  $(call GDS,$(TAP)):$(TAP) $(foreach c,$(filter-out $(TAP),$(CELLS)) $(PROBE),$(call GDS,$(c)):$(c)) | tee $(@D)/array.log
	@$(PYTHON_EXE) flow/klayout/drc.py $(@D)/scv_array.gds scv_array $(@D)/drc > $(@D)/check.log 2>&1; \
	  cat $(@D)/check.log; n=$$(sed -n 's/^DRC scv_array: \(-*[0-9]*\) error.*/\1/p' $(@D)/check.log); \
	  echo "drc $${n:--1}" > $@; echo "lvs n/a" >> $@; sed -n 's/^array: \(kit_types [0-9]*\/[0-9]*\):.*/\1/p' $(@D)/array.log >> $@

CELL_RESULTS := $(foreach c,$(CELLS),$(BUILD)/check/$(c)/result.txt)
ARRAY_RESULT := $(BUILD)/check/array/result.txt
CELL_PNGS    := $(foreach c,$(CELLS),$(BUILD)/png/$(c).png)
ALL_TARGETS  += $(CELL_RESULTS) $(ARRAY_RESULT) $(CELL_PNGS)

# every cell alone (what the flow tests read) and, in check-cells, the abutment array as well: tests/run.py makes
# check-each-cell before the flow tests and the array in t_cells_check.sh beside them (the kit deck runs the array on
# one core for about six minutes)
check-each-cell: $(CELL_RESULTS) $(CELL_PNGS)
check-cells: check-each-cell $(ARRAY_RESULT)
.PHONY: check-each-cell

reports/cells.md: $(CELL_RESULTS) $(ARRAY_RESULT) flow/cell_report.py
	@$(PYTHON_EXE) flow/cell_report.py $(BUILD) $@ $(CELLS)
ALL_TARGETS += reports/cells.md
