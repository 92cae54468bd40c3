# ----------------------------------------------------------------------------------------------
# Makefile  build, test and sign off every block
# ----------------------------------------------------------------------------------------------
PYTHON ?= python3
BLOCKS := primitives
CONFIGS := signoff/primitives.toml
STAMP := build/.installed

.PHONY: all install build test signoff check check-rings clean

all: build

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

install: $(STAMP)

build: $(STAMP)
	for b in $(BLOCKS); do $(PYTHON) -m nipstack build $$b || exit 1; done

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails if any ends in SIGNOFF FAIL or ERROR.
signoff: build
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

# The shell expands RING_GDS when the recipe runs, after build has written the files (make's
# own wildcard can read a stale listing). A pattern that matches nothing fails as a missing file.
RING_GDS = build/primitives/*.gds

check-rings: build
	$(PYTHON) -m nipstack.checks.guard_rings $(RING_GDS)

check: test
	@rc=0; $(MAKE) --no-print-directory check-rings || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	echo "== signoff/pending (open items) =="; cat signoff/pending; exit $$rc

clean:
	rm -rf build
