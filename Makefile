PYTHON := build/venv/bin/python
PAIRS := n p

.PHONY: all views check test signoff benchmark clean

all: views

# The venv holds a plain install, because an editable one warns on every install; the targets below run
# loupgen from the checkout with python -m, so a source change needs no reinstall.
$(PYTHON): pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet '.[test]'
	touch $(PYTHON)

views: $(PYTHON)
	$(PYTHON) -m loupgen.cli build --out build

check: views
	$(PYTHON) -m loupgen.cli check build/gds/*.gds

test: $(PYTHON)
	$(PYTHON) -m pytest -q

# Each reference pair is its own variant, because a sigma row takes one offset a sample.
signoff: views
	@status=0; for pair in $(PAIRS); do \
		signoff run signoff/loupgen.toml -D pair=$$pair || status=1; \
	done; exit $$status

benchmark: $(PYTHON)
	$(PYTHON) scripts/benchmark_build.py

clean:
	rm -rf build
