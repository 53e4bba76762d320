# Bakrune build and checks

export OMP_NUM_THREADS = 1

# Use the sources of this tree, also where an editable install points elsewhere
export PYTHONPATH := $(CURDIR)/src

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD ?= build
CONFIG = signoff/meyer_detector.toml

.PHONY: all views update-views test klayout-lvs signoff check clean

all: views

views:
	$(PYTHON) -m bakrune.build --out $(BUILD)

# replace the committed views by the freshly built ones, dropping views of removed cells
update-views: views
	rm -f views/*.spice views/*.cdl views/*.lef
	cp $(BUILD)/views/*.spice $(BUILD)/views/*.cdl $(BUILD)/views/*.lef views/

test:
	$(PYTHON) -m pytest -q tests

klayout-lvs: views
	$(PYTHON) -m bakrune.checks.klayout_lvs --gds $(BUILD)/gds --netlists $(BUILD)/views --runs $(BUILD)/klayout_lvs

signoff: views
	signoff run $(CONFIG)

# run each step in order and print its time
check:
	@for step in views test klayout-lvs signoff; do \
		start=$$(date +%s); \
		echo "== $$step"; \
		$(MAKE) --no-print-directory $$step || { echo "step $$step failed"; exit 1; }; \
		took=$$(( $$(date +%s) - start )); \
		echo "step $$step took $$(( took / 60 )) min $$(( took % 60 )) s"; \
	done

clean:
	rm -rf $(BUILD)
