# fumarole-sizer: `make` builds every view from source into build/;
# `make test` runs the tests, builds, and runs the whole sign-off.

VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

ARRAYS := cfb_array
VIEWS := $(foreach c,$(ARRAYS),build/spice/$(c).spice build/gds/$(c).gds build/lef/$(c).lef)
SOURCES := $(wildcard src/fumarole/*.py src/fumarole/templates/*) designs/integrator.py specs/integrator.toml

.PHONY: all views update-views test pytest signoff check-guard check-pending lock clean

all: views

# the virtual environment with the Python dependencies of pyproject.toml
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"

views: $(VIEWS)

$(VIEWS) &: $(SOURCES) | $(PYTHON)
	$(PYTHON) -m fumarole build $(ARRAYS)

# the committed copies of the small views; signoff's rebuilt check compares them
update-views: views
	mkdir -p views/lef views/spice
	cp $(foreach c,$(ARRAYS),build/lef/$(c).lef) views/lef/
	cp $(foreach c,$(ARRAYS),build/spice/$(c).spice) views/spice/

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/integrator.toml

test: pytest views check-pending check-guard signoff

# own checks
check-guard: views
	$(PYTHON) -m fumarole.checks.guard $(foreach c,$(ARRAYS),build/gds/$(c).gds)

check-pending: views | $(PYTHON)
	$(PYTHON) -m fumarole.checks.pending signoff/pending

# refresh the locked copies on a developer's machine (CI compares through signoff)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
