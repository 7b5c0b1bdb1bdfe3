# nestmatch_lna. `make` runs every bench at the typical corner through signoff and prints the table;
# `make test` is CI: the project's tests, then the sign-off, then the pending list.
CONFIG  := signoff/nestmatch_lna.toml
BENCHES := sp noise p1db iip3 tran idle settle off ringdown model model_ext
PYTHON  ?= python3

.PHONY: all benches test pytest signoff sizing tune dr5-grid gds layout-png plots datasheet-tables model clean

all: benches

benches: gds
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/tt
	cat build/signoff/tt/spec/table.md

sizing:
	$(PYTHON) -m sizing.run

# The whole-chain tuning of the RF passives (sizing/tune.py: its objective is in its header),
# fixed seed; it prints the values for the cells and checks them at the four corners.
tune: gds
	signoff extract $(CORE_CONFIG)
	$(PYTHON) -m sizing.tune --core build/extracted/lna_core.spice

# The drawn core: layout/lna_core.py (klayout.db) writes build/gds/lna_core.gds, which
# signoff/lna_core.toml checks (DRC, LVS, extraction); layout-png draws doc/layout.png from it.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
gds:
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/lna_core.py build/gds/lna_core.gds

layout-png: gds
	$(KLAYOUT_PY) layout/png.py build/gds/lna_core.gds doc/layout.png 900

# The datasheet's plots (doc/plots.py) from a run folder of the sign-off, or of
# `signoff sim ... --out RUN`; LABEL names that run in each plot's footer and in doc/plots/README.md.
RUN ?= build/signoff/nestmatch_lna
plots:
	@test -n "$(LABEL)" || { echo 'make plots: LABEL is required, the run the plots read (make plots LABEL="...")'; exit 1; }
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)" --out doc/plots

# The datasheet's tables (doc/datasheet_tables.py) from the sign-off run folders (the whole
# amplifier's and the core's), written between the results markers of doc/datasheet.md.
CORE_RUN ?= build/signoff/lna_core
datasheet-tables:
	@test -n "$(LABEL)" || { echo 'make datasheet-tables: LABEL is required, the run the tables read'; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --run $(RUN) --core-run $(CORE_RUN) --label "$(LABEL)"

# DR-5's grid check: the sp bench at ten times its K and Delta density (2000 points a decade) at tt,
# from a copy in build/ of the deck and the configuration; compare its k_min with the sp bench's.
dr5-grid:
	@mkdir -p build/dr5
	sed 's/^sp dec 200 0.1e9 20e9/sp dec 2000 0.1e9 20e9/' benches/sp.sp > build/dr5/sp10.sp
	grep -q '^sp dec 2000 ' build/dr5/sp10.sp
	sed 's#deck = "benches/sp.sp"#deck = "build/dr5/sp10.sp"#' $(CONFIG) > build/dr5/dr5.toml
	grep -q 'build/dr5/sp10.sp' build/dr5/dr5.toml
	signoff sim build/dr5/dr5.toml sp --corner tt --samples 0 --out build/dr5/out
	signoff sim $(CONFIG) sp --corner tt --samples 0 --out build/dr5/base

# The model alone on a parameter file (default: the tt case of the tests), in both simulators.
PARAMS ?= tests/cases/model_tt.params
model:
	rm -rf build/model
	$(PYTHON) -m model.run $(PARAMS) --out build/model

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict: only SIGNOFF PASS is a sign-off; OPEN means every miss is on
# signoff/pending. FAIL or ERROR of either configuration fails the target: first the drawn core
# (DRC, LVS, extraction, its own row), then the whole amplifier on the extracted core.
CORE_CONFIG := signoff/lna_core.toml
define run_signoff
	signoff run $(1) 2>&1 | tee build/$(2).log; \
	last=$$(tail -n 1 build/$(2).log); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "sign-off of $(1) did not pass: $$last"; exit 1 ;; \
	esac
endef

signoff: gds
	@mkdir -p build
	@$(call run_signoff,$(CORE_CONFIG),signoff_core)
	@$(call run_signoff,$(CONFIG),signoff)
	@echo "--- signoff/pending ---"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
