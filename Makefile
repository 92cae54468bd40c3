# ----------------------------------------------------------------------------------------------
# Makefile  build, test and sign off every block
# ----------------------------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
BLOCKS  := primitives cascode_bias cascode_cs_stage
CONFIGS := signoff/primitives.toml signoff/cascode_bias.toml signoff/cascode_cs_stage.toml
OPENVAF      ?= openvaf
MODEL_SOURCE ?= blocks/cascode_bias/cascode_bias.va
MODEL        ?= build/cascode_bias/cascode_bias.osdi

.PHONY: all install build model lef test signoff configs check check-rings rings clean

all: build

# The project runs in a virtual environment of its own, made by $(PYTHON), because a
# distribution's python3 refuses pip. Every command runs as `python -m` from the root, so the
# tree's own sources (in a fault run, those of signoff's copy) come ahead of the editable install.

# PYTHON= on the command line remakes a venv that another interpreter made
ifeq ($(origin PYTHON),command line)
ifneq ($(shell cat $(VENV)/.made-by 2>/dev/null),$(PYTHON))
.PHONY: $(STAMP)
endif
endif

$(STAMP): pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	echo "$(PYTHON)" > $(VENV)/.made-by
	touch $@

install: $(STAMP)

build: $(STAMP)
	for b in $(BLOCKS); do $(PY) -m nipstack build $$b || exit 1; done
	$(MAKE) --no-print-directory model

# The block's build empties build/cascode_bias, so build compiles the model after it. The old
# file goes first, so a failed compile leaves none. openvaf's default CPU is the build machine's
# own (native), hence generic.
model:
	rm -f $(MODEL)
	mkdir -p $(dir $(MODEL))
	$(OPENVAF) --target_cpu generic $(MODEL_SOURCE) -o $(MODEL)

# The committed LEF of each block is the one just built (signoff's [[rebuilt]] compares them).
lef: build
	mkdir -p lef && cp build/lef/*.lef lef/

test: build
	$(PY) -m pytest -q tests

# signoff and check-rings build first. check, which has built for its tests, and a fault's copy,
# which has run its own build, call configs and rings, which check what is built.

# Every configuration is run, and the target fails if any ends in SIGNOFF FAIL or ERROR.
signoff: build
	@$(MAKE) --no-print-directory configs

configs: $(STAMP)
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

# The shell expands RING_GDS when the recipe runs, after build has written the files (make's
# own wildcard can read a stale listing). A pattern that matches nothing fails as a missing file.
RING_GDS = build/primitives/*.gds build/cascode_bias/cascode_bias.gds

check-rings: build
	@$(MAKE) --no-print-directory rings

rings: $(STAMP)
	$(PY) -m nipstack.checks.guard_rings $(RING_GDS)

check: test
	@rc=0; $(MAKE) --no-print-directory rings || rc=1; \
	$(MAKE) --no-print-directory configs || rc=1; \
	echo "== signoff/pending (open items) =="; cat signoff/pending; exit $$rc

clean:
	rm -rf build
