# ==============================================================================
# crossings.mk  Corner crossings, outside CI
# ==============================================================================

.PHONY: crossings

# One simulation at a time; the summary is runs/crossings/summary.md.
crossings: build
	$(PYTHON) benches/crossings.py --folder runs/crossings
