PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_REPORTS := $(patsubst signoff/%.toml,build/signoff/%/report.json,$(CONFIGS))
RUN ?= the latest signoff run in build/signoff
EXTRACTED := build/extracted/rx_comparator.spice build/extracted/rx_bias.spice
export PYTHONPATH := $(CURDIR)

.PHONY: install tables coils blocks lane corners skew logic flow comparator layout plots datasheet test signoff check clean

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

# the drawn comparator and rx_bias stand in by their extracted netlists, and the table names the netlist of each
lane: install $(EXTRACTED)
	$(PYTHON) benches/corners.py $(CORNER) $(addprefix --extracted ,$(EXTRACTED)) --name lane_$(CORNER)

corners: install $(EXTRACTED)
	$(PYTHON) benches/corners.py tt ss ff $(addprefix --extracted ,$(EXTRACTED))

skew: install $(EXTRACTED)
	$(PYTHON) benches/corners.py sf fs --comparator $(addprefix --extracted ,$(EXTRACTED)) --name skew

logic: install
	$(PYTHON) benches/logic/run.py

flow:
	bash flow/run.sh

comparator: install
	$(PYTHON) benches/comparator.py --corner $(CORNER)

build/layout/rx_comparator.gds: layout/rx_comparator.py build/.installed
	$(PYTHON) layout/rx_comparator.py

build/layout/rx_bias.gds: layout/rx_bias.py layout/rx_comparator.py build/.installed
	$(PYTHON) layout/rx_bias.py

$(EXTRACTED) &: build/layout/rx_comparator.gds build/layout/rx_bias.gds
	signoff extract signoff/comparator.toml rx_comparator rx_bias

layout: build/layout/rx_comparator.gds build/layout/rx_bias.gds
	signoff run signoff/comparator.toml
	signoff extract signoff/comparator.toml rx_comparator rx_bias

$(SIGNOFF_REPORTS) &:
	$(MAKE) --no-print-directory signoff

# the eye, bathtub and training plots come from the latest signoff run of signoff/lane.toml
plots: install $(SIGNOFF_REPORTS)
	$(PYTHON) design/plots.py
	$(PYTHON) layout/rx_comparator.py --png doc/plots/rx_comparator_layout.png
	$(PYTHON) layout/rx_bias.py --png doc/plots/rx_bias_layout.png
	klayout -zz -r flow/plot.py

datasheet: plots
	$(PYTHON) design/datasheet.py --run "$(RUN)"

test: install
	$(PYTHON) -m thocs.cores --priority 3 -- $(PYTHON) -m pytest -q tests

# The configurations run side by side, each printing to its own file, which is shown whole when all have ended.
# The benches pace themselves on the machine's core tokens (thocs/cores.py), so signoff starts every bench run
# of the lane's check at once. The comparator's drawn checks run signoff's own tools two at a time, under two
# tokens that its signoff holds.
signoff: install build/layout/rx_comparator.gds build/layout/rx_bias.gds
	@mkdir -p build/signoff
	@pids=""; for config in $(CONFIGS); do \
		case $$config in \
			*/comparator.toml) run="$(PYTHON) -m thocs.cores --count 2 --priority 0 -- signoff run -j 2" ;; \
			*) run="signoff run -j 64" ;; \
		esac; \
		$$run $$config > build/signoff/$$(basename $$config .toml).out 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/signoff/$$(basename $$config .toml).out; \
	done; \
	exit $$status

# the tests run beside signoff, which prints its reports when it ends
check: install
	@echo "pending (signoff/pending):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory -j2 test signoff

clean:
	rm -rf build
