# Liberty: flow/liberty/char.py characterises each threshold flip-flop with ngspice on its extracted netlist (Magic,
# tap context: the post-layout flow's robust variant = the committed fingers), worst case over data and history
# (docs/liberty.md). Results are small JSON files, committed in lib/char/ as the record the Liberty is written from;
# flow/liberty/write_lib.py turns them (plus the areas of the regenerated layouts) into lib/scv_<corner>.lib.
# The typ records come from the worst-case characteriser; the slow and fast records hold its CLK->Y tables
# (char.py --arcs-only) and setup/hold tables (char.py --cons-only) and older other entries until every corner is
# characterised again (make char-all).
#   make liberty       characterise what is missing (one cell-corner at a time, all NPROC workers) and rewrite the
#                      three Liberty files
#   make char-typ      re-characterise both cells at typ
#   make char-all      re-characterise everything
#   make char-cons-typ, char-cons-slow, char-cons-fast
#                      re-make only the setup/hold tables of that corner's records
# A committed JSON is a record, not a build product: it is made only when missing (the netlist is an order-only
# prerequisite), so a fresh clone, whose files all carry the checkout time, never re-characterises by itself.
# After a layout change run `make char-all`; t_views_liberty re-simulates one arc per cell and fails a stale table.
# the corners and their Liberty names: spec/scint.yaml
LIB_CORNERS   := $(SPEC_CORNERS)
VIEWS         ?= $(BUILD)/views
$(foreach k,$(LIB_CORNERS),$(eval LIB_NAME_$(k) := $(shell $(PYTHON_EXE) flow/spec.py get corners.$(k).liberty)))
CHAR_NETLIST   = $(BUILD)/post/$(1)/robust/x/sim.spice
CHAR_CELL      = $(shell echo $(1) | sed 's/_\(typ\|slow\|fast\)$$//')
CHAR_CORNER    = $(shell echo $(1) | sed 's/.*_//')

.SECONDEXPANSION:
lib/char/%.json: | $$(call CHAR_NETLIST,$$(call CHAR_CELL,$$*))
	@mkdir -p $(@D) $(BUILD)/char
	@# one characterisation at a time (flock), each with a pool of all NPROC workers: never two pools at once
	@flock $(BUILD)/char/.lock $(PYTHON_EXE) flow/liberty/char.py $(call CHAR_CELL,$*) $(call CHAR_NETLIST,$(call CHAR_CELL,$*)) $(call CHAR_CORNER,$*) $@ --jobs $(NPROC)

define LIB_RULE
lib/scv_$(LIB_NAME_$(1)).lib: $(foreach c,$(TLFF_CELLS),lib/char/$(c)_$(1).json) flow/liberty/write_lib.py spec/scint.yaml $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)
	@$(PYTHON_EXE) flow/liberty/write_lib.py $(1) $$@ cells $(BUILD)/gds $(foreach c,$(TLFF_CELLS),lib/char/$(c)_$(1).json)
# the test's copy: written from the committed characterisation data, compared with the committed file
$(VIEWS)/scv_$(LIB_NAME_$(1)).lib: flow/liberty/write_lib.py $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds) FORCE
	@mkdir -p $$(@D)
	@$(PYTHON_EXE) flow/liberty/write_lib.py $(1) $$@ cells $(BUILD)/gds $(foreach c,$(TLFF_CELLS),lib/char/$(c)_$(1).json)
endef
$(foreach k,$(LIB_CORNERS),$(eval $(call LIB_RULE,$(k))))
ifeq ($(strip $(LIB_CORNERS)),)
$(error spec/scint.yaml names no corners (flow/spec.py keys corners failed))
endif
.PHONY: FORCE liberty char-all char-typ
FORCE:

LIB_FILES := $(foreach k,$(LIB_CORNERS),lib/scv_$(LIB_NAME_$(k)).lib)
liberty: $(LIB_FILES)
char-all:
	@rm -f $(foreach c,$(TLFF_CELLS),$(foreach k,$(LIB_CORNERS),lib/char/$(c)_$(k).json))
	@$(MAKE) --no-print-directory -j1 liberty
char-typ:
	@rm -f $(foreach c,$(TLFF_CELLS),lib/char/$(c)_typ.json)
	@$(MAKE) --no-print-directory -j1 liberty
ALL_TARGETS += liberty

# PPA comparison with the kit's cone + sg13g2_dfrbp_1 (reports/ppa.md and its figures reports/ppa.json, flow/ppa/ppa.py)
reports/ppa.md: $(LIB_FILES) flow/ppa/ppa.py flow/ppa/kit_cone.py spec/scint.yaml flow/spec.py $(foreach c,$(TLFF_CELLS),cells/$(c)/fingers.txt)
	@TMPDIR=/tmp $(PYTHON_EXE) flow/ppa/ppa.py $@ $(BUILD) $(TLFF_CELLS)
ALL_TARGETS += reports/ppa.md

# Energy per cycle of each library cell (its extracted netlist, trim pins at the committed codes) and of the kit's
# cone + sg13g2_dfrbp_1 in one ngspice bench (flow/ppa/energy_bench.py), merged into reports/energy_bench.json
$(BUILD)/energy/%/library.json: $$(call CHAR_NETLIST,$$*) cells/$$*/fingers.txt flow/ppa/energy_bench.py spec/scint.yaml
	@mkdir -p $(@D)
	@$(PYTHON_EXE) flow/ppa/energy_bench.py $* $< cells/$*/fingers.txt $@
reports/energy_bench.json: $(foreach c,$(TLFF_CELLS),$(BUILD)/energy/$(c)/library.json)
	@$(PYTHON_EXE) flow/ppa/energy_bench.py merge $@ $^
ALL_TARGETS += reports/energy_bench.json

# re-make only the setup/hold tables of the committed records of one corner (char.py --cons-only, worst case over
# every sensitising minterm and previous output): make char-cons-typ, char-cons-slow, char-cons-fast; CHAR_CELLS picks
# cells (each record is rewritten when its cell is done, so a cut run resumes with the cells not yet done)
CHAR_CELLS ?= $(TLFF_CELLS)
$(foreach k,$(LIB_CORNERS),char-cons-$(k)): char-cons-%: $(foreach c,$(TLFF_CELLS),$(call CHAR_NETLIST,$(c)))
	@mkdir -p $(BUILD)/char
	@for c in $(CHAR_CELLS); do \
	  $(PYTHON_EXE) flow/liberty/char.py $$c $(call CHAR_NETLIST,$$c) $* lib/char/$${c}_$*.json --cons-only \
	    --jobs $(NPROC) || exit 1; done
.PHONY: $(foreach k,$(LIB_CORNERS),char-cons-$(k))

# re-measure only the leakage entries of the committed characterisation (char.py --leakage-only, about 5 s a file)
.PHONY: char-leakage
# the extracted netlists char.py and check_arc.py read; make test builds them before its tests run in parallel
char-netlists: $(foreach c,$(TLFF_CELLS),$(call CHAR_NETLIST,$(c)))
.PHONY: char-netlists
char-leakage: $(foreach c,$(TLFF_CELLS),$(call CHAR_NETLIST,$(c)))
	@for c in $(TLFF_CELLS); do for k in $(LIB_CORNERS); do \
	  $(PYTHON_EXE) flow/liberty/char.py $$c $(call CHAR_NETLIST,$$c) $$k lib/char/$${c}_$$k.json --leakage-only || exit 1; done; done
