PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: install tables coils blocks lane corners logic comparator layout plots test signoff check clean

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

build/layout/rx_comparator.gds: layout/rx_comparator.py build/.installed
	$(PYTHON) layout/rx_comparator.py

layout: build/layout/rx_comparator.gds
	signoff run signoff/comparator.toml
	signoff extract signoff/comparator.toml rx_comparator

plots: install
	$(PYTHON) design/plots.py
	$(PYTHON) layout/rx_comparator.py --png doc/plots/rx_comparator_layout.png

test: install
	$(PYTHON) -m pytest -q tests

signoff: install build/layout/rx_comparator.gds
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
