# Post-layout (docs/postlayout.md): every threshold cell is regenerated from fingers, extracted with Magic in its tap
# context (all parasitic capacitances), and benched on the extracted netlist: truth table at tt/ss/ff against the
# Verilog model, and Monte Carlo with device mismatch (yield and clk->Y) for up to two finger sets per cell:
#   robust = the committed fingers (trained with the handicap sweep, reports/train.md): the library's cells
#   plain  = trained from all-ones without handicap (`scint-vote train CELL`, schematic level): the comparison that
#            shows why the handicap sweep exists; `make post-mc-full` and `make POST_VARIANTS="plain robust"` run it,
#            plain `make` does not (its training takes 3-10 min a cell on 2 cores)
# Everything goes to build/post/; the summary is build/post/postlayout_report.md (copied to reports/postlayout.md
# by `make post-report-commit`). MC_SAMPLES per variant (make: 4; post-mc-full: 1000), run in chunks of MC_CHUNK
# samples, MC_COPIES samples per deck (1: measured fastest, docs/postlayout.md), MC_CHAIN=1 the chained bench (every
# minterm of a sample in one deck, two cycles each: 2.1x faster than a deck per minterm).
POST_CELLS   := scv_tlff5_maj3_1 scv_tlff5_seed4_1
POST         := $(BUILD)/post
# `make` runs a modest count (MC_SAMPLES, MC_STAT_SAMPLES below) so that it ends in bounded time; `make post-mc-full`
# the 1,000 + 200 samples the post-layout targets ask for (hours; resumes by chunk)
MC_SAMPLES   ?= 4
MC_CHUNK     ?= $(shell echo $$(( $(MC_SAMPLES) < 25 ? $(MC_SAMPLES) : 25 )))
MC_COPIES    ?= 1
MC_CHAIN     ?= 1
MC_SEED      ?= 1
MC_TSTEP     ?= 20
# the transient's method and maximum step are the benches' settings of spec/scint.yaml (`transient:`); they name the
# chunk folder, so chunks run with other settings are never merged. MC_TRTOL: ngspice's truncation-error factor
# (0 = its default, 7; docs/postlayout.md "Time step")
MC_TRAN      := $(shell $(PYTHON_EXE) flow/spec.py get transient.method)$(shell $(PYTHON_EXE) flow/spec.py get transient.maxstep_ps)
MC_TRTOL     ?= 0
MC_TRIM      ?= 3
MC_JOBS      ?= 1
# global process variation plus mismatch (--lib-suffix _stat_mismatch, docs/postlayout.md): a smaller count
MC_STAT_SAMPLES ?= 4
POST_VARIANTS ?= robust
ALL_TARGETS  += post-report
.PHONY: post-report post-tables post-mc post-report-commit

# extracted netlist of a finger file: $(POST)/<cell>/<variant>/x/<cell>_sim.spice (remade when any script of the
# extraction changes: the flow tests read the robust variant's as the cells' extracted netlists), copied to
# x/sim.spice only when it differs, so Monte Carlo chunks (hours) stay valid when a rebuilt binary extracts the same netlist again
$(POST)/%/robust/fingers.txt: cells/$$(*)/fingers.txt
	@mkdir -p $(@D) && cp $< $@
# (the binary is order-only: a rebuilt binary must not retrain and so void hours of Monte Carlo chunks; after a
# trainer change, delete build/post/<cell>/plain)
$(POST)/%/plain/fingers.txt: cells/$$(*)/fingers.txt | $(SV)
	@mkdir -p $(@D)
	@echo "post: $*: training from all-ones without handicap (schematic, tt,ss)"
	@$(SV) train $* --corners tt,ss --quiet --work $(@D)/train --fingers-out $@.tmp > /dev/null && mv $@.tmp $@

.SECONDEXPANSION:
$(POST)/%/x/sim.spice: $(POST)/%/fingers.txt $(SV) flow/postlayout/extract.sh flow/postlayout/extract_gds.sh flow/postlayout/pex.py flow/klayout/place.py cells/tlff5.floorplan
	@c=$$(echo $* | cut -d/ -f1); flow/postlayout/extract.sh $$c $< $(@D) && \
	  { cmp -s $(@D)/$${c}_sim.spice $@ || cp $(@D)/$${c}_sim.spice $@; }

# the bench drives the trim pins with the variant's own trim code, so it reads the variant's fingers.txt
$(POST)/%/table.txt: $(POST)/%/x/sim.spice $(POST)/%/fingers.txt
	@c=$$(echo $* | cut -d/ -f1); t=$$(flow/ngspice/verilog_table.sh $$c) && \
	  $(SV) bench $$c --corners tt,ss,ff --table $$t --netlist $< --fingers $(@D)/fingers.txt --work $(@D)/bench > $@.tmp; \
	  mv $@.tmp $@; echo "post: $*: $$(grep '^# [a-z][a-z] (' $@ | sed 's/^# //' | tr '\n' ';')"

# Monte Carlo in chunks of MC_CHUNK samples (deck group g of chunk k draws ngspice seed MC_SEED + k*MC_CHUNK/MC_COPIES
# + g, so chunks never share a seed), one file per chunk, merged by flow/postlayout/mc_merge.py into what one run
# would print: a stopped 1,000-sample run resumes at the next chunk.
MC_CHUNKS    = $(shell seq 0 $$(( ($(MC_SAMPLES) + $(MC_CHUNK) - 1) / $(MC_CHUNK) - 1 )))
MC_TAG       := mc$(MC_CHUNK)c$(MC_COPIES)$(if $(filter 1,$(MC_CHAIN)),chain)$(MC_TRAN)t$(MC_TRTOL)
$(POST)/%/mc.txt: $$(foreach k,$$(MC_CHUNKS),$(POST)/$$*/$(MC_TAG)/$$(k).chunk) flow/postlayout/mc_merge.py
	@c=$$(echo $* | cut -d/ -f1); $(PYTHON_EXE) flow/postlayout/mc_merge.py $$(flow/ngspice/verilog_table.sh $$c) \
	  $@.tmp $(@D)/mc.csv $(filter %.chunk,$^) && mv $@.tmp $@ && cat $@
# a chunk always runs MC_CHUNK samples: a count that is not a multiple of it would run more samples than it names
$(foreach n,MC_SAMPLES MC_STAT_SAMPLES,$(if $(filter-out 0,$(shell echo $$(( $($(n)) % $(MC_CHUNK) )))),\
  $(error $(n)=$($(n)) is not a multiple of MC_CHUNK=$(MC_CHUNK))))
MC_STAT_CHUNKS = $(shell seq 0 $$(( ($(MC_STAT_SAMPLES) + $(MC_CHUNK) - 1) / $(MC_CHUNK) - 1 )))
$(POST)/%/mcstat.txt: $$(foreach k,$$(MC_STAT_CHUNKS),$(POST)/$$*/$(MC_TAG)stat/$$(k).chunk) flow/postlayout/mc_merge.py
	@c=$$(echo $* | cut -d/ -f1); $(PYTHON_EXE) flow/postlayout/mc_merge.py $$(flow/ngspice/verilog_table.sh $$c) \
	  $@.tmp $(@D)/mcstat.csv $(filter %.chunk,$^) && mv $@.tmp $@ && cat $@

# kept, not deleted as intermediates: a missing netlist would be re-extracted by a rebuilt binary and void every chunk
.PRECIOUS: $(POST)/%.chunk $(POST)/%/x/sim.spice $(POST)/%/fingers.txt
$(POST)/%.chunk: $(POST)/$$(dir $$(*D))x/sim.spice $(POST)/$$(dir $$(*D))fingers.txt
	@mkdir -p $(@D); c=$$(echo $* | cut -d/ -f1); k=$$(basename $*); t=$$(flow/ngspice/verilog_table.sh $$c) && \
	  s=$$(( $(MC_SEED) + k * $(MC_CHUNK) / $(MC_COPIES) )) && \
	  lib=$$(case $* in */$(MC_TAG)stat/*) echo _stat_mismatch;; *) echo _mismatch;; esac) && \
	  echo "post: $$(dirname $*): Monte Carlo chunk $$k (mos_tt$$lib, seeds from $$s, $(MC_CHUNK) samples)" && \
	  $(SV) bench $$c --corners tt --table $$t --netlist $< --fingers $(word 2,$^) --mc $(MC_CHUNK) --copies $(MC_COPIES) \
	    $(if $(filter 1,$(MC_CHAIN)),--chain) --lib-suffix $$lib --seed $$s --tstep $(MC_TSTEP) --trtol $(MC_TRTOL) --trim-search $(MC_TRIM) --jobs $(MC_JOBS) \
	    --csv $(@D)/$$k.csv --work $(@D)/run$$k > $@.tmp 2> $(@D)/$$k.log \
	  && mv $@.tmp $@ || { tail -5 $(@D)/$$k.log; exit 1; }

$(POST)/%_mc.png: $$(foreach v,$(POST_VARIANTS),$(POST)/$$*/$$(v)/mc.txt) $(BUILD)/venv-train/.ok flow/postlayout/plot_mc.py
	@$(BUILD)/venv-train/bin/python flow/postlayout/plot_mc.py $@ "$* post-layout, mos_tt_mismatch" \
	  $(foreach v,$(POST_VARIANTS),$(v)=$(POST)/$*/$(v)/mc.csv)

POST_TABLES := $(foreach c,$(POST_CELLS),$(foreach v,$(POST_VARIANTS),$(POST)/$(c)/$(v)/table.txt))
POST_MC     := $(foreach c,$(POST_CELLS),$(foreach v,$(POST_VARIANTS),$(POST)/$(c)/$(v)/mc.txt $(POST)/$(c)/$(v)/mcstat.txt))
post-tables: $(POST_TABLES)
post-mc: $(POST_MC) $(foreach c,$(POST_CELLS),$(POST)/$(c)_mc.png)

# the settings a report names in its header (flow/postlayout/report.sh): what the run was made with
POST_SETTINGS = MC_SAMPLES=$(MC_SAMPLES) MC_STAT_SAMPLES=$(MC_STAT_SAMPLES) MC_CHUNK=$(MC_CHUNK) POST_VARIANTS="$(POST_VARIANTS)" MC_SEED=$(MC_SEED) MC_TRIM=$(MC_TRIM)
post-report: post-tables post-mc flow/postlayout/report.sh
	@flow/postlayout/report.sh $(POST) "$(POST_CELLS)" "$(POST_VARIANTS)" '$(POST_SETTINGS)' > $(POST)/postlayout_report.md.tmp && \
	  mv $(POST)/postlayout_report.md.tmp $(POST)/postlayout_report.md
	@echo "post: report in $(POST)/postlayout_report.md, histograms $(POST)/*_mc.png"

post-mc-full:
	@$(MAKE) --no-print-directory post-report MC_SAMPLES=1000 MC_STAT_SAMPLES=200 MC_CHUNK=25 POST_VARIANTS="plain robust"
.PHONY: post-mc-full

post-report-commit: post-report
	@cp $(POST)/postlayout_report.md reports/postlayout.md
