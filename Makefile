# scint-vote: `make` builds every cell and its views and prints the verification summary; `make test` runs the tests.
# Build output lives under build/ only. Stage fragments live in mk/*.mk and add their targets to ALL_TARGETS.
SHELL      := /bin/bash
BUILD      := build
SV         := $(BUILD)/bin/scint-vote
# parallel jobs: the cores this process may use; `make NPROC=4` caps it (a machine whose throughput stops
# growing before its core count, docs/postlayout.md "Parallel scaling")
NPROC      ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
# the specification's corners (typ slow fast), read once for every stage fragment
SPEC_CORNERS := $(shell $(PYTHON_EXE) flow/spec.py keys corners)
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE

ALL_TARGETS :=
# independent cells check in parallel; each target's output stays together
ifeq ($(MAKELEVEL),0)
MAKEFLAGS += -j$(NPROC) --output-sync=line
endif
.PHONY: all test clean bin check-cells
all: summary

bin: $(SV)
$(SV): $(shell find src tests/unit -name '*.cpp' -o -name '*.h') CMakeLists.txt
	@mkdir -p $(BUILD)
	@cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake.log 2>&1 || { mkdir -p $(BUILD); cat $(BUILD)/cmake.log; exit 1; }
	@MAKEFLAGS= cmake --build $(BUILD)/cmake -j$(NPROC) 2>&1 | grep -E 'error|warning' || true
	@test -x $(BUILD)/cmake/scint-vote && mkdir -p $(BUILD)/bin
	@# copy then rename: a running binary (a long training run) is replaced, not overwritten
	@for b in scint-vote scint-vote-tests; do cp $(BUILD)/cmake/$$b $(BUILD)/bin/.$$b.new && mv -f $(BUILD)/bin/.$$b.new $(BUILD)/bin/$$b; done

include $(sort $(wildcard mk/*.mk))

# the verification summary, then the one list of unmet targets and owed items (spec/scint.yaml, flow/unmet.py)
summary: $(ALL_TARGETS)
	@$(PYTHON_EXE) flow/summary.py $(BUILD); rc=$$?; $(PYTHON_EXE) flow/unmet.py --build $(BUILD); exit $$rc

# the runner times make test from here, before the binaries are built (the make_test_s_2core figure)
test: TEST_T0 := $(shell date +%s)
test: $(SV)
	@SV_TEST_T0=$(TEST_T0) python3 tests/run.py

clean:
	rm -rf $(BUILD)
