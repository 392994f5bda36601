# ==============================================================================
# lane.mk                   lane runs outside CI
# ==============================================================================

.PHONY: lane-behavioural

# The development lane on behavioural leaves; about 40 CPU minutes.
lane-behavioural: venv
	$(PYTHON) benches/lane.py --behavioural build/lane_behavioural
