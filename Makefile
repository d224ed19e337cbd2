VENV := .venv
PYTHON := $(VENV)/bin/python
JAMLIMIT := $(VENV)/bin/jamlimit
SET ?= sample

.PHONY: run test check-limits check-kit check-paths check-step venv

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

run: venv
	$(JAMLIMIT) run --set $(SET)
	$(JAMLIMIT) explain --set $(SET)
	$(JAMLIMIT) map --set $(SET)
	$(JAMLIMIT) paths --set $(SET)
	$(JAMLIMIT) wire --set $(SET)
	$(JAMLIMIT) verdicts --set $(SET)
	$(JAMLIMIT) report --set $(SET)

# Every step runs even when one before it fails; the target fails at the end.
test: venv
	@failed=""; \
	$(PYTHON) -m pytest -q tests || failed="$$failed pytest"; \
	$(JAMLIMIT) run --set sample || failed="$$failed run"; \
	$(JAMLIMIT) explain --set sample || failed="$$failed explain"; \
	$(JAMLIMIT) map --set sample || failed="$$failed map"; \
	$(JAMLIMIT) paths --set sample || failed="$$failed paths"; \
	$(JAMLIMIT) wire --set sample || failed="$$failed wire"; \
	$(JAMLIMIT) verdicts --set sample || failed="$$failed verdicts"; \
	echo "== signoff/pending"; cat signoff/pending; \
	VENV=$(abspath $(VENV)) signoff run signoff/sample.toml || failed="$$failed signoff"; \
	$(JAMLIMIT) report --set sample >/dev/null || failed="$$failed report"; \
	$(JAMLIMIT) run --set corners || failed="$$failed corners-run"; \
	$(JAMLIMIT) map --set corners || failed="$$failed corners-map"; \
	$(JAMLIMIT) verdicts --set corners || failed="$$failed corners-verdicts"; \
	VENV=$(abspath $(VENV)) signoff run signoff/corners.toml || failed="$$failed corners-signoff"; \
	$(JAMLIMIT) report --set corners >/dev/null || failed="$$failed corners-report"; \
	if [ -n "$$failed" ]; then echo "make test: failed steps:$$failed"; exit 1; fi

# Signoff runs fault commands in a copy of the project. make test hands it this clone's venv
# by VENV, and python -m puts the copy first on the path, so the copy's sources are tested.
check-limits:
	@test -x $(PYTHON) || $(MAKE) venv
	$(PYTHON) -m pytest -q tests/test_limits.py

check-kit:
	@test -x $(PYTHON) || $(MAKE) venv
	$(PYTHON) -m pytest -q tests/test_kit.py

check-paths:
	@test -x $(PYTHON) || $(MAKE) venv
	$(PYTHON) -m pytest -q tests/test_paths.py -k "over_limit or flag"

# The deck's time step against a tight reference on the full grids of three arcs; not part of make test
check-step:
	@test -x $(PYTHON) || $(MAKE) venv
	$(JAMLIMIT) check-step
