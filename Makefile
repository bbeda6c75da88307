# maize-baseband / lpf
#   make          the main job: signoff on every configuration, then the results table
#   make test     the tests: measurement code (pytest), signoff on every configuration,
#                 then the pending list
#   make design   the design benches (no rows), results in build/design/
#   make sim BENCH=cutoff CORNER=tt    one bench at one corner while designing

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
BENCH   ?= cutoff
CORNER  ?= tt
DESIGN_BENCHES := design_gm design_bias
CORNERS := tt slow fast

.PHONY: all test pytest signoff pending results design sim lock clean

all: signoff results

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a FAIL stops make, OPEN (all failures pending) does not
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (figures not met yet, parts not built yet)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "(empty)"

# the table of results that signoff leaves, copied for the README and datasheet
results:
	@mkdir -p docs/results
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  cp build/signoff/$$n/spec/table.md docs/results/$$n.table.md; \
	  cp build/signoff/$$n/spec/values.csv docs/results/$$n.values.csv; done
	@echo "results in docs/results/"

design:
	@mkdir -p build/design
	@for b in $(DESIGN_BENCHES); do for k in $(CORNERS); do \
	  signoff sim signoff/lpf.toml $$b --corner $$k | tee build/design/$$b.$$k.txt; done; done

sim:
	signoff sim signoff/lpf.toml $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build
