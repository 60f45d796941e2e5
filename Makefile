PYTHON := build/venv/bin/python
PAIRS := n p

.PHONY: all views netlists check test signoff signoff-library signoff-stage benchmark clean

all: views

# The venv holds a plain install, because an editable one warns on every install. The targets below run
# loupgen from the checkout with python -m; the package is installed again when its sources change, so that
# build/venv/bin/loupgen runs the same code.
SOURCES := $(wildcard loupgen/*.py loupgen/benches/*.sp)
$(PYTHON): pyproject.toml $(SOURCES)
	test -x $(PYTHON) || python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet '.[test]'
	touch $(PYTHON)

views: $(PYTHON) netlists
	$(PYTHON) -m loupgen.cli build --out build
	$(PYTHON) -m loupgen.cli build --from mdac.layout --out build/layout

# Schematic netlists of the stage's cells, written by xschem with the kit's symbols.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
netlists:
	mkdir -p build/spice $(HOME)/.xschem
	cd mdac/xschem && xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/spice mdac_ota.sch
	cd mdac/xschem && xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/spice mdac_comp.sch
	test -s build/spice/mdac_ota.spice
	test -s build/spice/mdac_comp.spice

# The check fails a file with no matched group, so it is given only the cells that carry a marker (the block
# and switch cells carry none).
MATCHED := lg_mirror_n lg_mirror_p lg_pair_n lg_pair_p lg_caps lg_resistor lg_compose lg_stack lg_rows
check: views
	$(PYTHON) -m loupgen.cli check $(MATCHED:%=build/gds/%.gds) build/layout/gds/mdac_comp.gds \
		build/layout/gds/mdac_ota.gds

test: $(PYTHON) netlists
	$(PYTHON) -m pytest -q

# Each reference pair is its own variant, because a sigma row takes one offset a sample.
# The comparator threshold is compared with a hand calculation from the extracted capacitances of that run.
# signoff/mdac-ota-crossings.toml runs the op amp's loop bench at the two crossings that keep a row.
signoff: views
	@status=0; $(MAKE) --no-print-directory signoff-library || status=1; \
	$(MAKE) --no-print-directory signoff-stage || status=1; \
	exit $$status

signoff-library: views
	@status=0; for pair in $(PAIRS); do \
		signoff run signoff/loupgen.toml -D pair=$$pair || status=1; \
	done; \
	exit $$status

signoff-stage: views
	@status=0; signoff run signoff/mdac.toml || status=1; \
	$(PYTHON) -m mdac.threshold_check || status=1; \
	signoff run signoff/mdac-ota-crossings.toml || status=1; \
	exit $$status

benchmark: $(PYTHON)
	$(PYTHON) scripts/benchmark_build.py

clean:
	rm -rf build
