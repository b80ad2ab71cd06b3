# jetsam-divider build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := jd_bias jd_cml_latch_x1

.PHONY: cells template-check pytest signoff pending test clean

# build every cell into build/
cells:
	@for cell in $(CELLS); do $(PYTHON) -m jetsam.cell $$cell || exit 1; done

# hold every built cell to the template table
template-check:
	@for cell in $(CELLS); do \
		$(PYTHON) -m jetsam.template_check build/gds/$$cell.gds build/lef/$$cell.lef --cell $$cell || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/jetsam.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the test command: cells, template check, pytest, whole sign-off, open items and stage times
test:
	@set -u; status=0; times=""; \
	stage() { name=$$1; shift; begin=$$(date +%s); echo "== $$name"; "$$@" || status=1; \
		times="$$times$$name $$(( $$(date +%s) - begin )) s\n"; }; \
	stage cells $(MAKE) --no-print-directory cells; \
	stage template-check $(MAKE) --no-print-directory template-check; \
	stage pytest $(MAKE) --no-print-directory pytest; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	$(MAKE) --no-print-directory pending; \
	echo "== stage times"; printf "$$times"; \
	exit $$status

clean:
	rm -rf build
