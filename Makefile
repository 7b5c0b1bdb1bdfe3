CONFIG  := signoff/nestmatch_lna.toml
CR_CONFIG := signoff/nestmatch_lna_cr.toml
BENCHES := sp noise noisepar p1db iip3 tran idle settle off ringdown loop model model_ext
PYTHON  ?= python3

.PHONY: all benches test pytest tune-cr tune-cr-p1db sizing-cr gds-cr layout-png-cr signoff signoff-cascade signoff-cr cr-benches sizing tune dr5-grid gds layout-png plots datasheet-tables model crossings crossings-doc crossings-cr crossings-cr-doc clean

all: benches

benches: gds
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/tt
	cat build/signoff/tt/spec/table.md

sizing:
	$(PYTHON) -m sizing.run

# the current-reuse variant's decks, from the cascade's
cr-benches:
	$(PYTHON) benches/generate_cr.py --out build/cr/benches

# whole-chain tuning of the rf passives, fixed seed
tune: gds
	signoff extract $(CORE_CONFIG)
	$(PYTHON) -m sizing.tune --core build/extracted/lna_core.spice

# the variant's passives on its extracted core
# S21 targets of 13 and 12 dB, which the variant reaches, and S21 at ff_cold under the tuner's ceiling
tune-cr: gds-cr
	signoff extract $(CR_CORE_CONFIG)
	$(PYTHON) -m sizing.tune --top lna_cr --build build/tune_cr --core build/extracted/lna_cr_core.spice \
	  --s21-tt 13 --s21-ss-hot 12

# p1db at ff_cold on a tune run's values, before they are written into the cells (DR-40)
# signoff sim exits 1 when the p1db row misses and 2 when it cannot run
TUNE_CR_RUN ?= $(lastword $(sort $(wildcard build/tune_cr/run-*)))
TUNE_CR_P1DB := build/tune_cr_p1db
tune-cr-p1db:
	@test -n "$(TUNE_CR_RUN)" || { echo 'make tune-cr-p1db: no tune run in build/tune_cr: run make tune-cr, or name one with TUNE_CR_RUN=...'; exit 1; }
	rm -rf $(TUNE_CR_P1DB) && mkdir -p $(TUNE_CR_P1DB)
	$(PYTHON) benches/generate_cr.py p1db --out $(TUNE_CR_P1DB)/benches
	$(PYTHON) -m sizing.tune --apply $(TUNE_CR_RUN) --deck $(TUNE_CR_P1DB)/benches/p1db.sp --out $(TUNE_CR_P1DB)
	@signoff sim $(TUNE_CR_P1DB)/p1db.toml p1db --corner ff_cold --samples 0 --out $(TUNE_CR_P1DB)/run \
	  > $(TUNE_CR_P1DB)/sim.log 2>&1; rc=$$?; cat $(TUNE_CR_P1DB)/sim.log; \
	grep -q 'ip1db_dbm' $(TUNE_CR_P1DB)/sim.log || { echo "make tune-cr-p1db: no ip1db_dbm in $(TUNE_CR_P1DB)/sim.log"; exit 1; }; \
	case $$rc in \
	  0) echo "make tune-cr-p1db: the p1db row holds at ff_cold on $(TUNE_CR_RUN)" ;; \
	  1) echo "make tune-cr-p1db: the p1db row misses at ff_cold on $(TUNE_CR_RUN)"; exit 1 ;; \
	  *) echo "make tune-cr-p1db: signoff sim stopped (exit $$rc), see $(TUNE_CR_P1DB)/sim.log"; exit 1 ;; \
	esac

sizing-cr:
	$(PYTHON) -m sizing.run --top lna_cr

# drawn core
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
gds:
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/lna_core.py build/gds/lna_core.gds

layout-png: gds
	$(KLAYOUT_PY) layout/png.py build/gds/lna_core.gds doc/layout.png 900

# the variant's drawn core
gds-cr:
	@mkdir -p build/gds
	$(KLAYOUT_PY) layout/lna_cr_core.py build/gds/lna_cr_core.gds

layout-png-cr: gds-cr
	$(KLAYOUT_PY) layout/png.py build/gds/lna_cr_core.gds doc/layout_cr.png 900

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
CR_CROSSING_BENCHES := sp noise idle settle off ringdown cr_loop
CR_CROSSING_RUN := build/crossings_cr/run
CR_CROSSING_LABEL ?= $(CR_CROSSING_RUN)
# the crossings to run, all six unless narrowed for a trial (CROSSING_ONLY=ff_hot_lv)
CROSSING_ONLY ?=

# config, run folder, benches
# signoff sim exits 1 when a row misses, so the runs are judged from their logs by doc/crossings.py
define run_crossings
	@rm -rf $(2) && mkdir -p $(2)
	@{ echo 'include = "$(1)"'; \
	  for c in $(CROSSINGS); do \
	    set -- $$(echo $$c | tr , ' '); \
	    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' $$1 $$2 $$3 $$4 $$5 $$5; \
	  done; } > $(2)/crossings.toml
	@date -u '+%Y-%m-%d %H:%M UTC' > $(2)/date
	@echo '$(3)' > $(2)/benches
	@for c in $(CROSSINGS); do \
	  name=$${c%%,*}; \
	  if [ -n "$(CROSSING_ONLY)" ] && ! echo " $(CROSSING_ONLY) " | grep -q " $$name "; then continue; fi; \
	  echo "crossing $$name"; \
	  signoff sim $(2)/crossings.toml $(3) --corner $$name --samples 0 -j 3 \
	    --out $(2)/$$name > $(2)/$$name.log 2>&1; \
	  rc=$$?; \
	  if [ $$rc -gt 1 ]; then echo "make crossings: signoff sim stopped (exit $$rc) at $$name, see $(2)/$$name.log"; exit 1; fi; \
	done
endef

crossings: gds
	$(call run_crossings,$(CONFIG),$(CROSSING_RUN),$(CROSSING_BENCHES))
	@$(MAKE) --no-print-directory crossings-doc

crossings-doc:
	$(PYTHON) doc/crossings.py --run $(CROSSING_RUN) --label "$(CROSSING_LABEL)" --notes doc/crossings_notes.toml \
	  --out doc/crossings.md

# the current-reuse variant on its schematic, the same crossings, its section of doc/crossings.md
crossings-cr: gds-cr cr-benches
	$(call run_crossings,$(CR_CONFIG),$(CR_CROSSING_RUN),$(CR_CROSSING_BENCHES))
	@$(MAKE) --no-print-directory crossings-cr-doc

crossings-cr-doc:
	$(PYTHON) doc/crossings.py --top lna_cr --run $(CR_CROSSING_RUN) --label "$(CR_CROSSING_LABEL)" \
	  --notes doc/crossings_notes.toml --pending signoff/pending --out doc/crossings.md

pytest:
	$(PYTHON) -m pytest -q tests

# sign-off, drawn core first
# only signoff's last line counts: PASS, or OPEN with every miss on signoff/pending
CORE_CONFIG := signoff/lna_core.toml
CR_CORE_CONFIG := signoff/lna_cr_core.toml
define run_signoff
	signoff run $(1) $(3) 2>&1 | tee build/$(2).log; \
	last=$$(tail -n 1 build/$(2).log); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "sign-off of $(1) did not pass: $$last"; exit 1 ;; \
	esac
endef

# both tops side by side, each log printed whole when its run ends
# the variant's run is held to three cores to leave the rest to the cascade's long benches
CR_JOBS ?= 3
signoff: gds gds-cr cr-benches
	@mkdir -p build
	@$(call run_signoff,$(CORE_CONFIG),signoff_core)
	@$(call run_signoff,$(CR_CORE_CONFIG),signoff_cr_core)
	@$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-cascade signoff-cr
	@echo "--- signoff/pending ---"; cat signoff/pending

signoff-cascade:
	@$(call run_signoff,$(CONFIG),signoff)

signoff-cr:
	@$(call run_signoff,$(CR_CONFIG),signoff_cr,-j $(CR_JOBS))

test: pytest signoff

clean:
	rm -rf build
