CONFIG  := signoff/nestmatch_lna.toml
BENCHES := sp noise p1db iip3 tran idle settle off ringdown loop model model_ext
PYTHON  ?= python3

.PHONY: all benches test pytest signoff sizing tune dr5-grid gds layout-png plots datasheet-tables model crossings crossings-doc clean

all: benches

benches: gds
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/tt
	cat build/signoff/tt/spec/table.md

sizing:
	$(PYTHON) -m sizing.run

# whole-chain tuning of the rf passives, fixed seed
tune: gds
	signoff extract $(CORE_CONFIG)
	$(PYTHON) -m sizing.tune --core build/extracted/lna_core.spice

# drawn core
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
gds:
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/lna_core.py build/gds/lna_core.gds

layout-png: gds
	$(KLAYOUT_PY) layout/png.py build/gds/lna_core.gds doc/layout.png 900

# datasheet plots, LABEL names the run
RUN ?= build/signoff/nestmatch_lna
plots:
	@test -n "$(LABEL)" || { echo 'make plots: LABEL is required, the run the plots read (make plots LABEL="...")'; exit 1; }
	$(PYTHON) doc/plots.py --run $(RUN) --label "$(LABEL)" --out doc/plots

# datasheet tables
CORE_RUN ?= build/signoff/lna_core
datasheet-tables:
	@test -n "$(LABEL)" || { echo 'make datasheet-tables: LABEL is required, the run the tables read'; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --run $(RUN) --core-run $(CORE_RUN) --label "$(LABEL)"

# sp at ten times the k and delta density (DR-5)
dr5-grid:
	@mkdir -p build/dr5
	sed 's/^sp dec 200 0.1e9 20e9/sp dec 2000 0.1e9 20e9/' benches/sp.sp > build/dr5/sp10.sp
	grep -q '^sp dec 2000 ' build/dr5/sp10.sp
	sed 's#deck = "benches/sp.sp"#deck = "build/dr5/sp10.sp"#' $(CONFIG) > build/dr5/dr5.toml
	grep -q 'build/dr5/sp10.sp' build/dr5/dr5.toml
	signoff sim build/dr5/dr5.toml sp --corner tt --samples 0 --out build/dr5/out
	signoff sim $(CONFIG) sp --corner tt --samples 0 --out build/dr5/base

# model alone, both simulators
PARAMS ?= tests/cases/model_tt.params
model:
	rm -rf build/model
	$(PYTHON) -m model.run $(PARAMS) --out build/model

# crossings, outside CI
# name,process,vdd,temp,passives (res and cap move together)
CROSSINGS := ss_cold_low,ss,1.62,-40,low ss_hot_low,ss,1.62,85,low ss_cold_hv,ss,1.98,-40,high \
             ff_hot_lv,ff,1.62,85,low ff_hot_lv_high,ff,1.62,85,high ff_cold_high,ff,1.98,-40,high
CROSSING_BENCHES := sp noise idle settle off ringdown loop
CROSSING_RUN := build/crossings/run
CROSSING_LABEL ?= $(CROSSING_RUN)

# signoff sim exits 1 when a row misses, so the runs are judged from their logs by doc/crossings.py
crossings: gds
	@rm -rf $(CROSSING_RUN) && mkdir -p $(CROSSING_RUN)
	@{ echo 'include = "$(CONFIG)"'; \
	  for c in $(CROSSINGS); do \
	    set -- $$(echo $$c | tr , ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' $$1 $$2 $$3 $$4 $$5 $$5; \
	  done; } > $(CROSSING_RUN)/crossings.toml
	@date -u '+%Y-%m-%d %H:%M UTC' > $(CROSSING_RUN)/date
	@echo '$(CROSSING_BENCHES)' > $(CROSSING_RUN)/benches
	@for c in $(CROSSINGS); do \
	  name=$${c%%,*}; \
	  echo "crossing $$name"; \
	  signoff sim $(CROSSING_RUN)/crossings.toml $(CROSSING_BENCHES) --corner $$name --samples 0 -j 3 \
	    --out $(CROSSING_RUN)/$$name > $(CROSSING_RUN)/$$name.log 2>&1; \
	  rc=$$?; \
	  if [ $$rc -gt 1 ]; then echo "make crossings: signoff sim stopped (exit $$rc) at $$name, see $(CROSSING_RUN)/$$name.log"; exit 1; fi; \
	done
	@$(MAKE) --no-print-directory crossings-doc

crossings-doc:
	$(PYTHON) doc/crossings.py --run $(CROSSING_RUN) --label "$(CROSSING_LABEL)" --notes doc/crossings_notes.toml \
	  --out doc/crossings.md

pytest:
	$(PYTHON) -m pytest -q tests

# sign-off, drawn core first
# only signoff's last line counts: PASS, or OPEN with every miss on signoff/pending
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
