VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
AXCORNER ?= $(PYTHON) -m axcorner.cli
CORNER ?= tt_105C_1v70
JOBS ?= $(shell nproc)
STAMP := $(VENV)/installed

.PHONY: library test pytest sample signoff pending

library: $(STAMP)
	$(AXCORNER) run --corner $(CORNER) --jobs $(JOBS)

# every part runs, so the log shows them all; the target fails when any of them failed
test: $(STAMP)
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory sample || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

pytest: $(STAMP)
	$(PYTHON) -m pytest -q

sample: $(STAMP)
	$(AXCORNER) ci ci/sample.toml --jobs $(JOBS)

# the sign-off run reads build/extract directly, so each library must come from the present extraction
signoff: $(STAMP)
	$(AXCORNER) verify signoff/axcorner.toml
	signoff run signoff/axcorner.toml

pending: $(STAMP)
	$(PYTHON) -m axcorner.pending signoff/pending

# ENVIRONMENT

# The stamp is written last, so a cut-off venv or pip install is made again on the next target.
$(STAMP): pyproject.toml
	rm -f $(STAMP)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test,plot]"
	touch $(STAMP)
