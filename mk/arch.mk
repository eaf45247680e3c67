.SECONDEXPANSION:
# The compact circuit under study (docs/arch.md), at schematic level, from cells/<cell>/compact/fingers.txt:
#   make arch-window     the trim window of each cell at tt and ss (`scint-vote window`), centred codes to
#                        build/arch/<cell>/fingers_centred.txt (copy them into the committed file after a change)
#   make arch-report     truth tables at tt/ss/ff, the window, and a mismatch Monte Carlo at tt and ss at the committed
#                        trim code (ARCH_MC_SAMPLES per cell and corner; `make` runs a modest count), written to
#                        build/arch/arch_report.md
#   make arch-mc-full    the same with 200 samples per cell and corner (resumes by chunk)
#   make arch-report-commit   arch-mc-full, then copies the report to reports/arch.md
ARCH_CELLS      := scv_tlff5_maj3_1 scv_tlff5_seed4_1
ARCH            := $(BUILD)/arch
ARCH_MC_SAMPLES ?= 4
ARCH_MC_CHUNK   ?= $(shell echo $$(( $(ARCH_MC_SAMPLES) < 25 ? $(ARCH_MC_SAMPLES) : 25 )))
ARCH_MC_CORNERS := tt ss
ARCH_FINGERS     = cells/$(1)/compact/fingers.txt
ARCH_MC_CHUNKS   = $(shell seq 0 $$(( ($(ARCH_MC_SAMPLES) + $(ARCH_MC_CHUNK) - 1) / $(ARCH_MC_CHUNK) - 1 )))
ARCH_MC_TAG     := mc$(ARCH_MC_CHUNK)
.PHONY: arch-window arch-report arch-mc-full arch-report-commit
ALL_TARGETS += arch-report

$(ARCH)/%/table.txt: cells/$$*/compact/fingers.txt $(SV)
	@mkdir -p $(@D)
	@t=$$(flow/ngspice/verilog_table.sh $*) && $(SV) bench $* --fingers $< --corners tt,ss,ff --table $$t \
	  --work $(@D)/bench > $@.tmp; mv $@.tmp $@; echo "arch: $*: $$(grep '^# [a-z][a-z] (' $@ | sed 's/^# //' | tr '\n' ';')"

# the same tables with ideal pin and clock drivers (the Liberty's ideal ramps, docs/arch.md "Pin drive")
$(ARCH)/%/table_ideal.txt: cells/$$*/compact/fingers.txt $(SV)
	@mkdir -p $(@D)
	@t=$$(flow/ngspice/verilog_table.sh $*) && $(SV) bench $* --fingers $< --corners tt,ss,ff --table $$t --drive ideal \
	  --work $(@D)/bench_ideal > $@.tmp; mv $@.tmp $@; echo "arch: $*: ideal drive: $$(grep '^# [a-z][a-z] (' $@ | sed 's/^# //' | tr '\n' ';')"

# the compact circuit at tt with the Liberty's second load point on Y (the target's load), and the library's tlff5
# fingers in the same bench as the compact table
ARCH_LOAD_FF := $(shell $(PYTHON_EXE) -c "print(round($$($(PYTHON_EXE) flow/spec.py get liberty.delay_load_pf.1) * 1000, 3))")
$(ARCH)/%/table_load.txt: cells/$$*/compact/fingers.txt $(SV)
	@mkdir -p $(@D)
	@t=$$(flow/ngspice/verilog_table.sh $*) && { echo "# load $(ARCH_LOAD_FF) fF on Y"; $(SV) bench $* --fingers $< \
	  --corners tt --table $$t --load $(ARCH_LOAD_FF) --work $(@D)/bench_load; } > $@.tmp; mv $@.tmp $@
$(ARCH)/%/tlff5_table.txt: cells/$$*/fingers.txt $(SV)
	@mkdir -p $(@D)
	@t=$$(flow/ngspice/verilog_table.sh $*) && $(SV) bench $* --fingers $< --corners tt,ss,ff --table $$t \
	  --work $(@D)/bench_tlff5 > $@.tmp; mv $@.tmp $@

# energy per cycle of the compact schematic beside the kit cone + sg13g2_dfrbp_1 in one bench
$(ARCH)/%/energy.json: cells/$$*/compact/fingers.txt flow/ppa/energy_bench.py spec/scint.yaml | $(SV)
	@mkdir -p $(@D)
	@$(SV) schematic $* --fingers $< --spice -o $(@D)/compact.sp > /dev/null && \
	  $(PYTHON_EXE) flow/ppa/energy_bench.py $* $(@D)/compact.sp $< $@

$(ARCH)/%/window.txt: cells/$$*/compact/fingers.txt $(SV)
	@mkdir -p $(@D)
	@$(SV) window $* --fingers $< --corners tt,ss --drives inv1,ideal --work $(@D)/window --fingers-out $(@D)/fingers_centred.txt > $@.tmp \
	  2> $(@D)/window.log && mv $@.tmp $@ && grep '^# window' $@ | sed 's/^# /arch: $*: /'

# chunk k of corner c: samples from seed 1 + k * ARCH_MC_CHUNK (one sample per deck, every minterm chained); the
# binary is order-only, so that a rebuilt binary does not void the chunks of a long run (a changed fingers file does)
.PRECIOUS: $(ARCH)/%.chunk
$(ARCH)/%.chunk: $$(call ARCH_FINGERS,$$(firstword $$(subst /, ,$$*))) | $(SV)
	@mkdir -p $(@D); c=$$(echo $* | cut -d/ -f1); k=$$(basename $*); corner=$$(echo $* | cut -d/ -f2); \
	  t=$$(flow/ngspice/verilog_table.sh $$c) && s=$$(( 1 + k * $(ARCH_MC_CHUNK) )) && \
	  echo "arch: $$c: Monte Carlo mos_$${corner}_mismatch chunk $$k ($(ARCH_MC_CHUNK) samples, seeds from $$s)" && \
	  $(SV) bench $$c --fingers $< --corners $$corner --table $$t --mc $(ARCH_MC_CHUNK) --copies 1 --chain \
	    --lib-suffix _mismatch --seed $$s --tstep 20 --jobs 1 --csv $(@D)/$$k.csv --work $(@D)/run$$k > $@.tmp \
	    2> $(@D)/$$k.log && mv $@.tmp $@ || { tail -5 $(@D)/$$k.log; exit 1; }

$(ARCH)/%/mc.txt: $$(foreach k,$$(ARCH_MC_CHUNKS),$(ARCH)/$$*/$(ARCH_MC_TAG)/$$(k).chunk) flow/postlayout/mc_merge.py
	@c=$$(echo $* | cut -d/ -f1); $(PYTHON_EXE) flow/postlayout/mc_merge.py $$(flow/ngspice/verilog_table.sh $$c) \
	  $@.tmp $(@D)/mc.csv $(filter %.chunk,$^) && mv $@.tmp $@ && grep '^# mc mos' $@ | sed "s/^# /arch: $$c: /"

ARCH_PARTS = $(foreach c,$(ARCH_CELLS),$(ARCH)/$(c)/compact_sim.sp $(ARCH)/$(c)/table.txt $(ARCH)/$(c)/table_ideal.txt $(ARCH)/$(c)/table_load.txt $(ARCH)/$(c)/tlff5_table.txt $(ARCH)/$(c)/window.txt $(ARCH)/$(c)/energy.json \
                $(foreach k,$(ARCH_MC_CORNERS),$(ARCH)/$(c)/$(k)/mc.txt))
arch-window: $(foreach c,$(ARCH_CELLS),$(ARCH)/$(c)/window.txt)
arch-report: $(ARCH_PARTS) flow/arch_report.py
	@$(PYTHON_EXE) flow/arch_report.py $(ARCH) $(ARCH)/arch_report.md $(ARCH_CELLS)
	@echo "arch: report in $(ARCH)/arch_report.md"
arch-mc-full:
	@$(MAKE) --no-print-directory arch-report ARCH_MC_SAMPLES=200 ARCH_MC_CHUNK=25
# the committed report is the full one: with `arch-report` as its prerequisite a changed fingers file would make the
# 4-sample Monte Carlo of `make` again and overwrite the 200-sample figures
arch-report-commit: arch-mc-full
	@cp $(ARCH)/arch_report.md reports/arch.md && cp $(ARCH)/arch.json reports/arch.json

# ---- setup and hold of the compact circuit (docs/arch.md "Setup and hold"): flow/liberty/char.py --cons-first on
# the schematic (CELL_sim, sense nodes brought out), at the first constraint index point, worst case over every
# sensitising minterm and previous output, at every corner of the spec. A long run (about 10 min a cell and corner on
# 4 cores), not part of `make`: `make arch-cons` writes build/arch/<cell>/cons_<corner>.json and copies them to
# reports/arch_cons/ (committed; the report reads those and names a record whose netlist no longer matches the
# schematic as stale). The netlist is rewritten only when its text changes, so a rebuilt binary voids no record.
ARCH_CONS_DIR   := reports/arch_cons
# kept when made on the way to another target (make deletes such intermediates otherwise)
.PRECIOUS: $(ARCH)/%/compact_sim.sp $(ARCH)/%/train.md
$(ARCH)/%/compact_sim.sp: cells/$$*/compact/fingers.txt $(SV)
	@mkdir -p $(@D)
	@$(SV) schematic $* --fingers $< --sim -o $@.tmp > /dev/null && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }
define ARCH_CONS_RULE
$(ARCH)/%/cons_$(1).json: $(ARCH)/%/compact_sim.sp cells/$$$$*/compact/fingers.txt flow/liberty/char.py
	@echo "arch: $$*: setup/hold at $(1), first constraint point (char.py --cons-first)"
	@$(PYTHON_EXE) flow/liberty/char.py $$* $$< $(1) $$@ --cons-first --fingers cells/$$*/compact/fingers.txt \
	  --jobs $(NPROC) 2> $$(@D)/cons_$(1).log || { tail -5 $$(@D)/cons_$(1).log; exit 1; }
endef
$(foreach k,$(SPEC_CORNERS),$(eval $(call ARCH_CONS_RULE,$(k))))
.PHONY: arch-cons
# one record at a time, each with all NPROC ngspice workers
arch-cons: $(SV)
	@mkdir -p $(ARCH_CONS_DIR) && for c in $(ARCH_CELLS); do for k in $(SPEC_CORNERS); do \
	  $(MAKE) --no-print-directory -j1 $(ARCH)/$$c/cons_$$k.json || exit 1; \
	  cp $(ARCH)/$$c/cons_$$k.json $(ARCH_CONS_DIR)/$${c}_$$k.json; done; done
	@echo "arch: setup/hold records in $(ARCH_CONS_DIR)/"

# ---- training of the compact circuit (docs/arch.md "Training"): from all-ones at tt and ss with the handicap sweep
# (`scint-vote train --robust`, the steps of mk/train.mk; the sweep keeps no solution over the spec's arch_fingers
# target of the cell), then window centring of the trained codes. A long run,
# not part of `make`: `make arch-train` writes build/arch/<cell>/train.md, trained.txt, trained_window.txt and
# trained_centred.txt, one cell at a time with all NPROC workers, and reports/arch_train.md (committed).
$(ARCH)/%/train.md: cells/$$*/compact/fingers.txt | $(SV)
	@mkdir -p $(@D)
	@echo "arch: $*: training from all-ones with the handicap sweep (progress in $(@D)/train.log)"
	@$(SV) train $* --fingers $< --init ones --corners tt,ss --robust --steps $(TRAIN_STEPS) --jobs $(NPROC) \
	  --finger-budget $$($(PYTHON_EXE) flow/spec.py target $* arch_fingers max) \
	  --work $(@D)/train --fingers-out $(@D)/trained.txt --report $@.tmp 2> $(@D)/train.log > /dev/null \
	  && mv $@.tmp $@ || { tail -5 $(@D)/train.log; exit 1; }
$(ARCH)/%/trained_window.txt: $(ARCH)/%/train.md
	@$(SV) window $* --fingers $(@D)/trained.txt --corners tt,ss --drives inv1,ideal --jobs $(NPROC) --work $(@D)/trained_window \
	  --fingers-out $(@D)/trained_centred.txt > $@.tmp 2> $(@D)/trained_window.log && mv $@.tmp $@ \
	  || { tail -5 $(@D)/trained_window.log; exit 1; }
.PHONY: arch-train
arch-train: $(SV)
	@for c in $(ARCH_CELLS); do $(MAKE) --no-print-directory -j1 $(ARCH)/$$c/trained_window.txt || exit 1; done
	@{ echo "# Training of the compact circuit"; echo; \
	   echo "Regenerated by \`make arch-train\` (mk/arch.mk): \`scint-vote train CELL --fingers cells/CELL/compact/fingers.txt"; \
	   echo "--init ones --corners tt,ss --robust --steps $(TRAIN_STEPS)\`, then \`scint-vote window\` on the trained fingers."; \
	   echo; for c in $(ARCH_CELLS); do cat $(ARCH)/$$c/train.md; echo "Window of the trained codes at tt and ss:"; echo; \
	   grep '^# window' $(ARCH)/$$c/trained_window.txt | sed 's/^# /    /'; echo; done; } > reports/arch_train.md
	@echo "arch: training report in reports/arch_train.md"
