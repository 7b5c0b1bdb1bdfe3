# nestmatch_lna. `make` runs every bench at the typical corner through signoff and prints the table;
# `make test` is CI: the project's tests, then the sign-off, then the pending list.
CONFIG  := signoff/nestmatch_lna.toml
BENCHES := sp noise p1db iip3 tran idle settle off ringdown
PYTHON  ?= python3

.PHONY: all benches test pytest signoff sizing dr5-grid clean

all: benches

benches:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/tt
	cat build/signoff/tt/spec/table.md

sizing:
	$(PYTHON) -m sizing.run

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

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's last line is the verdict: only SIGNOFF PASS is a sign-off; OPEN means every miss is on
# signoff/pending. FAIL or ERROR fails the target.
signoff:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	last=$$(tail -n 1 build/signoff.log); \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; \
	  *) echo "sign-off did not pass: $$last"; exit 1 ;; \
	esac

test: pytest signoff

clean:
	rm -rf build
