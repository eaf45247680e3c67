# Threshold flip-flop training (docs/train.md): `make train-report` trains every threshold cell from all-ones
# fingers at tt and ss with the robustness sweep, and writes build/train/train_report.md plus G_L/G_R plots.
# The trained fingers are NOT written back into cells/ (use `make train-write` for that, then commit).
# Not part of `make` (40-43 min a cell, both cells at once on 3 cores: reports/train.md): a long run of its own.
TRAIN_CELLS   := scv_tlff5_maj3_1 scv_tlff5_seed4_1
TRAIN_CORNERS ?= tt,ss
TRAIN_STEPS   ?= 0.1,0.2,0.3,0.5,0.75,1,1.5,2,3
TRAIN_VENV    := $(BUILD)/venv-train
.PHONY: train-report train-write

$(TRAIN_VENV)/.ok:
	@python3 -m venv $(TRAIN_VENV) && $(TRAIN_VENV)/bin/pip install -q matplotlib && touch $@

$(BUILD)/train/%.md: $(SV) cells/%/fingers.txt
	@mkdir -p $(BUILD)/train
	@# progress (one line per iteration and handicap step) goes to stderr and to build/train/<cell>.log
	@set -o pipefail; $(SV) train $* --corners $(TRAIN_CORNERS) --robust --steps $(TRAIN_STEPS) \
	  --csv $(BUILD)/train/$*.csv --fingers-out $(BUILD)/train/$*.fingers.txt --report $@.tmp 2>&1 >/dev/null | tee $(BUILD)/train/$*.log >&2 && mv $@.tmp $@

$(BUILD)/train/%_g.png: $(BUILD)/train/%.md $(TRAIN_VENV)/.ok flow/ngspice/plot_g.py
	@$(TRAIN_VENV)/bin/python flow/ngspice/plot_g.py $(BUILD)/train/$*.csv $@ "$* G_L/G_R at tt"

# The ff corner (not a training corner) is simulated once on the trained fingers of each cell; the report shows
# its count of correct minterms whatever it is (bench exits 1 on a wrong minterm, the count is the result).
$(BUILD)/train/%_ff.txt: $(BUILD)/train/%.md
	@$(SV) bench $* --corners ff --fingers $(BUILD)/train/$*.fingers.txt --work $(BUILD)/train/$*/ff > $@.tmp; \
	  grep -q '^# ff .*/32 correct' $@.tmp && mv $@.tmp $@

train-report: $(foreach c,$(TRAIN_CELLS),$(BUILD)/train/$(c).md $(BUILD)/train/$(c)_g.png $(BUILD)/train/$(c)_ff.txt)
	@{ echo "# Threshold flip-flop training from all-ones"; echo; \
	   echo "$$(flow/made_by.sh "make train-report TRAIN_CORNERS=$(TRAIN_CORNERS) TRAIN_STEPS=$(TRAIN_STEPS)") (mk/train.mk:"; \
	   echo "\`scint-vote train CELL --corners $(TRAIN_CORNERS) --robust --steps $(TRAIN_STEPS)\`, then a bench of the trained"; \
	   echo "fingers at ff; \`make train-report-commit\` copies it to reports/train.md). The trained fingers are not the committed"; \
	   echo "ones: those are cells/<cell>/fingers.txt, whose header says how they were made. G_L/G_R plots: build/train/<cell>_g.png."; echo; \
	   for c in $(TRAIN_CELLS); do cat $(BUILD)/train/$$c.md; echo "ff corner check of the trained fingers (\`scint-vote bench $$c --corners ff\`):"; \
	   echo; grep '^# ff' $(BUILD)/train/$${c}_ff.txt | sed 's/^# /    /'; echo; done; } > $(BUILD)/train/train_report.md
	@echo "train: report in $(BUILD)/train/train_report.md, plots $(BUILD)/train/*_g.png"
.PHONY: train-report-commit
train-report-commit: train-report
	@cp $(BUILD)/train/train_report.md reports/train.md

train-write: $(SV)
	@for c in $(TRAIN_CELLS); do $(SV) train $$c --corners $(TRAIN_CORNERS) --robust --steps $(TRAIN_STEPS) \
	  --write --csv $(BUILD)/train/$$c.csv --report $(BUILD)/train/$$c.md || exit 1; done

# Training on the extracted netlist (docs/postlayout.md), with the robustness sweep, from the committed fingers:
# maj3 moves only its trim codes (a finger change re-routes the cell), seed4 all its fingers. About 10-20 min per
# cell on 8 cores; not part of `make`. Writes build/train-post/*.md and reports/train_post.md.
TRAIN_POST_MODES_scv_tlff5_maj3_1 := --modes trim
$(BUILD)/train-post/%.md: $(SV) cells/%/fingers.txt
	@mkdir -p $(@D)
	@set -o pipefail; $(SV) train $* --post --init file $(TRAIN_POST_MODES_$*) --corners $(TRAIN_CORNERS) --robust \
	  --steps $(TRAIN_STEPS) --jobs $$(( $(NPROC) / 2 > 0 ? $(NPROC) / 2 : 1 )) --work $(BUILD)/train-post/$* \
	  --fingers-out $(BUILD)/train-post/$*.fingers.txt --report $@.tmp 2>&1 >/dev/null | tee $(BUILD)/train-post/$*.log >&2 \
	  && mv $@.tmp $@
.PHONY: train-post-report
train-post-report: $(foreach c,$(TRAIN_CELLS),$(BUILD)/train-post/$(c).md)
	@{ echo "# Training on the extracted netlists"; echo; \
	   echo "$$(flow/made_by.sh "make train-post-report TRAIN_CORNERS=$(TRAIN_CORNERS) TRAIN_STEPS=$(TRAIN_STEPS)") (mk/train.mk:"; \
	   echo "\`scint-vote train CELL --post --init file --robust --corners $(TRAIN_CORNERS) --steps $(TRAIN_STEPS)\` from the committed"; \
	   echo "fingers, maj3 with \`--modes trim\`). Benches: docs/train.md (three cycles, hold checked)."; \
	   echo; for c in $(TRAIN_CELLS); do cat $(BUILD)/train-post/$$c.md; echo; done; } > reports/train_post.md
