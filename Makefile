VENV := .venv
PYTHON := $(VENV)/bin/python
JAMLIMIT := $(VENV)/bin/jamlimit
SET ?= sample
JOBS ?=
WORKERS := $(if $(JOBS),--jobs $(JOBS))
CHARLIB_VENV := .venv-charlib

.PHONY: run test check-limits check-kit check-paths check-step venv venv-charlib

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# CharLib pins numpy below 2 and liberty-parser 0.0.16, so it gets an environment of its own
CHARLIB_INSTALL := test requirements-charlib.txt -ot $(CHARLIB_VENV)/installed || { python3 -m venv $(CHARLIB_VENV) \
	&& $(CHARLIB_VENV)/bin/python -m pip install --quiet --upgrade pip \
	&& $(CHARLIB_VENV)/bin/python -m pip install --quiet -r requirements-charlib.txt \
	&& touch $(CHARLIB_VENV)/installed; }

venv-charlib:
	@$(CHARLIB_INSTALL)

run: venv venv-charlib
	$(JAMLIMIT) run --set $(SET) $(WORKERS)
	$(JAMLIMIT) explain --set $(SET) $(WORKERS)
	$(JAMLIMIT) map --set $(SET)
	$(JAMLIMIT) paths --set $(SET)
	$(JAMLIMIT) wire --set $(SET) $(WORKERS)
	$(JAMLIMIT) current --set $(SET)
	$(JAMLIMIT) peer --set $(SET) $(WORKERS)
	$(JAMLIMIT) verdicts --set $(SET)
	$(JAMLIMIT) report --set $(SET)

# Every step runs even when one before it fails; the target fails at the end.
test: venv
	@failed=""; \
	$(CHARLIB_INSTALL) || failed="$$failed venv-charlib"; \
	$(PYTHON) -m pytest -q tests || failed="$$failed pytest"; \
	$(JAMLIMIT) run --set sample $(WORKERS) || failed="$$failed run"; \
	$(JAMLIMIT) explain --set sample $(WORKERS) || failed="$$failed explain"; \
	$(JAMLIMIT) map --set sample || failed="$$failed map"; \
	$(JAMLIMIT) paths --set sample || failed="$$failed paths"; \
	$(JAMLIMIT) wire --set sample $(WORKERS) || failed="$$failed wire"; \
	$(JAMLIMIT) current --set sample || failed="$$failed current"; \
	$(JAMLIMIT) peer --set sample $(WORKERS) || failed="$$failed peer"; \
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
