PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: install tables coils blocks lane corners logic comparator plots test signoff check clean

build/.installed: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build && touch $@

install: build/.installed

tables: install
	$(PYTHON) design/tables.py --corner $(CORNER)

coils: install
	$(PYTHON) -m model.coil --corner $(CORNER)

blocks: install
	$(PYTHON) benches/lane.py blocks --corner $(CORNER)

lane: install
	$(PYTHON) benches/lane.py lane --corner $(CORNER)

corners: install
	$(PYTHON) benches/corners.py tt ss ff

logic: install
	$(PYTHON) benches/logic/run.py

comparator: install
	$(PYTHON) benches/comparator.py --corner $(CORNER)

plots: install
	$(PYTHON) design/plots.py

test: install
	$(PYTHON) -m pytest -q tests

signoff: install
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test
	@echo "pending (signoff/pending):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
