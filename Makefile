PYTHON ?= python3
AXCORNER ?= $(PYTHON) -m axcorner.cli
CORNER ?= tt_105C_1v70
JOBS ?= $(shell nproc)

.PHONY: library test pytest sample signoff pending

library:
	$(AXCORNER) run --corner $(CORNER) --jobs $(JOBS)

# every part runs, so the log shows them all; the target fails when any of them failed
test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory sample || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q

sample:
	$(AXCORNER) ci ci/sample.toml --jobs $(JOBS)

signoff:
	signoff run signoff/axcorner.toml

pending:
	$(PYTHON) -m axcorner.pending signoff/pending
