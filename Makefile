SHELL := /bin/bash
PYTHON := .venv/bin/python
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff lane lane-behavioural channel review-monitor review-interpolator

# ENVIRONMENT
$(PYTHON): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $(PYTHON)

# CI
test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: $(PYTHON)
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	    status=$${PIPESTATUS[0]}; \
	    verdict=$$(tail -n 1 build/signoff-$$name.log); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1;; esac; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# LANE
lane: $(PYTHON)
	$(PYTHON) -m riceye.lane --corner $(CORNER) --plot build/lane/$(CORNER)/eye.png

lane-behavioural: $(PYTHON)
	$(PYTHON) -m riceye.lane --corner $(CORNER) --behavioural --decision-offset-ps 0 --folder build/lane/behavioural

# CHANNEL
channel: $(PYTHON)
	$(PYTHON) -m riceye.channel

# REVIEW BENCHES
review-monitor: $(PYTHON)
	$(PYTHON) benches/review/monitor_path.py --corner $(CORNER)

review-interpolator: $(PYTHON)
	$(PYTHON) benches/review/quadrant_crossing.py --corner $(CORNER)
