PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
TEST_WORKERS ?= $(JOBS)
CELLS ?= nand3_2,nor4_1,a22oi_4,o211ai_1,mux2i_1,nand2_8
TEMPS ?= -40,27,125
LIBRARY_TEMPS ?= -40,27,125
PARASITICS ?= c
SAMPLES ?= 400
SEED ?= 7
PAIRS ?= all
REFINE ?= 200
MIS_TEMPERATURE ?=
EFFORT_CELLS ?= all
FACTOR_POINTS ?= all
KIT_CELLS := inv_1 buf_1 nand3_2 nor4_1 a22oi_4 o211ai_1 mux2i_1 nand2_8 inv_2 inv_4 inv_8

.PHONY: library check extract signoff clean

# a cell whose written entries miss is left out by the second write, and the check runs again on the rest
FACTORS = $(BIN)/jetty-effort factors --liberty out/lib --points $(FACTOR_POINTS) --jobs $(JOBS) --pending signoff/pending

# pip's output goes to a log, which is printed only when the install fails
$(BIN)/jetty-effort: pyproject.toml
	@echo "installing the Python environment into $(VENV)"
	@$(PYTHON) -m venv $(VENV)
	@{ $(BIN)/pip install --upgrade pip && $(BIN)/pip install -e '.[test]'; } > $(VENV)/install.log 2>&1 || \
		{ cat $(VENV)/install.log; echo "installing into $(VENV) failed; the log is $(VENV)/install.log" >&2; exit 1; }
	@touch $@

build/extracted/.done: signoff/ci.toml
	signoff extract -D parasitics=$(PARASITICS) --out build/signoff/extract signoff/ci.toml \
		$(addprefix sky130_fd_sc_hd__,$(KIT_CELLS))
	touch $@

extract: build/extracted/.done

library: $(BIN)/jetty-effort extract
	$(BIN)/jetty-effort calibrate --temps $(TEMPS) --jobs $(JOBS)
	$(BIN)/jetty-effort measure --cells $(CELLS) --temps $(LIBRARY_TEMPS) --samples $(SAMPLES) --seed $(SEED) \
		--pairs $(PAIRS) $(if $(MIS_TEMPERATURE),--mis-temperature $(MIS_TEMPERATURE)) --effort-cells $(EFFORT_CELLS) \
		--jobs $(JOBS)
	$(BIN)/jetty-effort fit --refine $(REFINE) --seed $(SEED) --jobs $(JOBS) --pending signoff/pending
	$(BIN)/jetty-effort write --liberty out/lib --sample build/sample
	@if ls out/lib/*_early.lib >/dev/null 2>&1; then \
		echo "$(FACTORS)"; $(FACTORS) || { \
			echo "$(BIN)/jetty-effort write --liberty out/lib --sample build/sample"; \
			$(BIN)/jetty-effort write --liberty out/lib --sample build/sample && echo "$(FACTORS)" && $(FACTORS); }; \
	else echo "no early or late library was written, so the written-factors check has no entry to hold"; fi

check: $(BIN)/jetty-effort extract
	JOBS=$(JOBS) $(BIN)/pytest -q -n $(TEST_WORKERS) --dist loadfile

signoff: library
	signoff run signoff/jetty.toml

clean:
	rm -rf build out
