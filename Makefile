# Bakrune build and checks

export OMP_NUM_THREADS = 1

# Use the sources of this tree, also where an editable install points elsewhere
export PYTHONPATH := $(CURDIR)/src

VENV = .venv
BUILD ?= build
CONFIG = signoff/meyer_detector.toml
GOALS := $(or $(MAKECMDGOALS),all)

# tools that make cannot install, by goal
TOOLS_views =
TOOLS_update-views =
TOOLS_test = ngspice klayout
TOOLS_klayout-lvs = klayout
TOOLS_guard-check = klayout
TOOLS_antenna = klayout
TOOLS_layout-checks = klayout
TOOLS_signoff = signoff ngspice magic netgen klayout
TOOLS_check = signoff ngspice magic netgen klayout
HINT_ngspice = install Debian's ngspice package
HINT_klayout = install KLayout 0.30 (Debian's klayout package)
HINT_magic = install Debian's magic package
HINT_netgen = install Debian's netgen-lvs package
HINT_signoff = install the sign-off tool that the README names

# Stop before any work when the kit or a tool is missing, with one line that names it
ifneq ($(filter-out clean,$(GOALS)),)
ifeq ($(PDK_ROOT),)
$(error missing kit: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2, the IHP Open PDK)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error missing kit: $(PDK_ROOT)/ihp-sg13g2 not found; install the IHP Open PDK there or point PDK_ROOT at it)
endif
endif
$(foreach tool,$(sort $(foreach goal,$(GOALS),$(TOOLS_$(goal)))),\
	$(if $(shell command -v $(tool) 2>/dev/null),,$(error missing tool: $(tool) is not on PATH; $(HINT_$(tool)))))

# An interpreter given on the command line is used as it is. Otherwise the project's own
# environment is made on first use and kept while pyproject.toml stays the same.
ifeq ($(origin PYTHON),command line)
SETUP =
else
PYTHON = $(VENV)/bin/python
SETUP = venv
BASE_PYTHON = $(firstword $(foreach candidate,python3.11 python3 python3.12 python3.13,\
	$(shell $(candidate) -c 'import sys, venv; sys.exit(sys.version_info < (3, 11))' 2>/dev/null && echo $(candidate))))
ifneq ($(filter-out clean,$(GOALS)),)
ifeq ($(wildcard $(VENV)/.installed),)
ifeq ($(BASE_PYTHON),)
$(error missing tool: Python 3.11 or newer with its venv module; install Debian's python3 and python3-venv packages)
endif
endif
endif
endif

.PHONY: all views update-views test klayout-lvs guard-check antenna layout-checks signoff check clean venv

all: views

# make the project's Python environment, the same install as CI's
venv:
	@wanted="$$(sha256sum pyproject.toml | cut -d ' ' -f 1)"; \
	if [ -x $(VENV)/bin/python ] && [ "$$(cat $(VENV)/.installed 2>/dev/null)" = "$$wanted" ]; then exit 0; fi; \
	base="$(BASE_PYTHON)"; \
	[ -n "$$base" ] || { echo "missing tool: Python 3.11 or newer with its venv module"; exit 1; }; \
	echo "setting up $(VENV) with $$($$base --version)"; \
	rm -rf $(VENV) && $$base -m venv $(VENV) \
		&& $(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]' \
		&& echo "$$wanted" > $(VENV)/.installed \
		|| { echo "setting up $(VENV) failed"; rm -rf $(VENV); exit 1; }

views: $(SETUP)
	$(PYTHON) -m bakrune.build --out $(BUILD)

# replace the committed views by the freshly built ones, dropping views of removed cells
update-views: views
	rm -f views/*.spice views/*.cdl views/*.lef
	cp $(BUILD)/views/*.spice $(BUILD)/views/*.cdl $(BUILD)/views/*.lef views/

# The square-law test runs a long transient, so it runs beside the others, one process per core
SLOW_TEST = test_square_law_limit_agrees_with_ngspice
test: $(SETUP)
	@mkdir -p $(BUILD); $(PYTHON) -m pytest -q -p no:cacheprovider tests -k "$(SLOW_TEST)" > $(BUILD)/slow_test.out 2>&1 & slow=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests -k "not $(SLOW_TEST)"; rest=$$?; \
	wait $$slow; slow_status=$$?; cat $(BUILD)/slow_test.out; \
	[ $$rest -eq 0 ] && [ $$slow_status -eq 0 ]

# the kit's LVS and the antenna rules, each written once for its own target and for layout-checks
KLAYOUT_LVS = $(PYTHON) -m bakrune.checks.klayout_lvs --gds $(BUILD)/gds --netlists $(BUILD)/views --runs $(BUILD)/klayout_lvs
ANTENNA = $(PYTHON) -m bakrune.checks.antenna --gds $(BUILD)/gds --runs $(BUILD)/antenna

klayout-lvs: views
	$(KLAYOUT_LVS)

guard-check: views
	$(PYTHON) -m bakrune.checks.guard_ring --gds $(BUILD)/gds --lef $(BUILD)/views

antenna: views
	$(ANTENNA)

signoff: views
	signoff run $(CONFIG)

# the kit's LVS and antenna rules side by side, each on one core, with their outputs kept apart
layout-checks: views
	@mkdir -p $(BUILD); \
	$(ANTENNA) > $(BUILD)/antenna.out 2>&1 & antenna=$$!; \
	$(KLAYOUT_LVS); lvs=$$?; \
	wait $$antenna; antenna_status=$$?; cat $(BUILD)/antenna.out; \
	[ $$lvs -eq 0 ] && [ $$antenna_status -eq 0 ]

# run each step in order and print its time
check: $(SETUP)
	@for step in views guard-check test layout-checks signoff; do \
		start=$$(date +%s); \
		echo "== $$step"; \
		$(MAKE) --no-print-directory $$step || { echo "step $$step failed"; exit 1; }; \
		took=$$(( $$(date +%s) - start )); \
		echo "step $$step took $$(( took / 60 )) min $$(( took % 60 )) s"; \
	done

clean:
	rm -rf $(BUILD)
