# ==============================================================================
# Makefile  Build, tests, sign-off and hand runs
# ==============================================================================

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
VENV    := .venv/.requirements
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: build test signoff loop loop-behavioural venv clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# Made from requirements.txt on first use, and again when that file changes.
venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

include rtl/rtl.mk
include benches/crossings.mk

build: $(VENV) rtl

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Synthesis with its latch check runs ahead of the tests.
test: build rtl-synth
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# Every configuration runs whole. The pending list is printed in any case, and
# the target fails on SIGNOFF FAIL or ERROR.
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Hand runs
# ------------------------------------------------------------------------------

# The whole transistor run of one corner, about an hour of CPU. CI runs the
# two-run form of the same bench instead. DIVIDER_OFFSET starts the divider
# that many states off its lock point, and such a run keeps its plot in its
# own folder.
CORNER         ?= tt
DIVIDER_OFFSET ?= 0
LOOP_RUN       ?= runs/loop/$(CORNER)$(if $(filter-out 0,$(DIVIDER_OFFSET)),_offset$(DIVIDER_OFFSET))
LOOP_PLOT      := $(if $(filter tt0,$(CORNER)$(DIVIDER_OFFSET)),doc/plots/lock_transient.png,$(LOOP_RUN)/lock_transient.png)

loop: build
	$(PYTHON) benches/loop.py --whole --corner $(CORNER) --divider-offset $(DIVIDER_OFFSET) \
	    --folder $(LOOP_RUN) --plot $(LOOP_PLOT)

loop-behavioural: build
	$(PYTHON) benches/loop.py --behavioural --folder runs/loop/behavioural

clean:
	rm -rf build runs
