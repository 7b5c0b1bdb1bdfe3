# nestmatch_lna. `make` runs every bench at the typical corner through signoff and prints the table;
# `make test` is CI: the project's tests, then the sign-off, then the pending list.
CONFIG  := signoff/nestmatch_lna.toml
BENCHES := sp noise p1db iip3 tran idle settle off ringdown
PYTHON  ?= python3

.PHONY: all benches test pytest signoff sizing clean

all: benches

benches:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/signoff/tt
	cat build/signoff/tt/spec/table.md

sizing:
	$(PYTHON) -m sizing.run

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
