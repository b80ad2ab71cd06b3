# jetsam-divider build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := jd_bias jd_cml_latch_x1 jd_s2d jd_cml_buf_x1 jd_cml2cmos jd_schm_bicmos jd_schm_cmos
SLICE := jd_refdiv_slice

NARROW := --itail 200u --rload 3k --w 2.0
NARROW_TAG := jd_cml_latch_x1-itail200u-rload3k-w2.0

.PHONY: cells slice template-check wiring block pytest signoff benches chain corners pending test datasheets clean

# build every cell into build/
cells:
	@for cell in $(CELLS); do $(PYTHON) -m jetsam.cell $$cell || exit 1; done

# build the refdiv slice from the cells' generators into build/
slice:
	@$(PYTHON) -m jetsam.block refdiv --views-only

# hold every built cell and the slice to the template table
template-check:
	@for cell in $(CELLS) $(SLICE); do \
		$(PYTHON) -m jetsam.template_check build/gds/$$cell.gds build/lef/$$cell.lef --cell $$cell || exit 1; \
	done

# extract the CML cells and hold their differential wiring to the library's matching rule (jetsam/netcap.py)
WIRED := jd_cml_latch_x1 jd_s2d jd_cml_buf_x1 jd_cml2cmos

wiring:
	$(SIGNOFF) extract signoff/jetsam.toml $(WIRED) $(SLICE)
	@for cell in $(WIRED); do $(PYTHON) -m jetsam.netcap build/extracted/$$cell.spice --rules $$cell || exit 1; done
	$(PYTHON) -m jetsam.netcap build/extracted/$(SLICE).spice --slice refdiv --cells build/extracted

# the refdiv slice: build, template, signoff's drawn checks, added wiring and rail currents, with its table
block:
	$(PYTHON) -m jetsam.block refdiv

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/jetsam.toml

# cross-checks of the benches that the sign-off has just run
benches:
	$(PYTHON) -m jetsam.benchcheck build/signoff/jetsam/spec s2d buf_x1 cml2cmos schm_bicmos schm_cmos

# the chain from jd_s2d through jd_cml_buf_x1 to a two-latch divider, on the extracted netlists
chain:
	$(SIGNOFF) sim signoff/jetsam.toml chain --corner tt,ss --out build/chain
	$(PYTHON) -m jetsam.benchcheck build/chain/spec chain

# the Schmitt and chain-cell benches at ff, sf and fs, outside CI, on freshly built cells
corners: cells
	$(PYTHON) -m jetsam.corners

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the test command: cells, template check, wiring, the slice, pytest, whole sign-off, bench cross-checks, the
# chain, open items and stage times
test:
	@set -u; status=0; times=""; \
	stage() { name=$$1; shift; begin=$$(date +%s); echo "== $$name"; "$$@" || status=1; \
		times="$$times$$name $$(( $$(date +%s) - begin )) s\n"; }; \
	stage cells $(MAKE) --no-print-directory cells slice; \
	stage template-check $(MAKE) --no-print-directory template-check; \
	stage wiring $(MAKE) --no-print-directory wiring; \
	stage block $(MAKE) --no-print-directory block; \
	stage pytest $(MAKE) --no-print-directory pytest; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	stage benches $(MAKE) --no-print-directory benches; \
	stage chain $(MAKE) --no-print-directory chain; \
	$(MAKE) --no-print-directory pending; \
	echo "== stage times"; printf "$$times"; \
	exit $$status

# measure every cell after extraction, keep the run records and write the datasheets from them
# The narrow-pair example misses its tail-current row by design, so its exit code 1 is accepted and 3 is not.
datasheets:
	@mkdir -p doc/datasheets/runs
	@for cell in $(CELLS); do \
		$(PYTHON) -m jetsam.check $$cell || exit 1; \
		cp build/check/$$cell/record.json doc/datasheets/runs/$$cell.json; \
	done
	@$(PYTHON) -m jetsam.check jd_cml_latch_x1 $(NARROW); test $$? -le 1
	@cp build/check/$(NARROW_TAG)/record.json doc/datasheets/runs/$(NARROW_TAG).json
	@for cell in jd_bias jd_s2d jd_cml_buf_x1 jd_cml2cmos; do \
		$(PYTHON) -m jetsam.datasheet doc/datasheets/runs/$$cell.json --out doc/datasheets/$$cell.md || exit 1; \
	done
	$(PYTHON) -m jetsam.datasheet doc/datasheets/runs/jd_cml_latch_x1.json \
		--side doc/datasheets/runs/$(NARROW_TAG).json --out doc/datasheets/jd_cml_latch_x1.md
	$(PYTHON) -m jetsam.datasheet doc/datasheets/runs/jd_schm_cmos.json \
		--plot doc/datasheets/jd_schm_cmos_transfer.png --out doc/datasheets/jd_schm_cmos.md
	$(PYTHON) -m jetsam.datasheet doc/datasheets/runs/jd_schm_bicmos.json --baseline doc/datasheets/runs/jd_schm_cmos.json \
		--plot doc/datasheets/jd_schm_bicmos_transfer.png --out doc/datasheets/jd_schm_bicmos.md

clean:
	rm -rf build
