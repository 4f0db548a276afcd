# fumarole-sizer

VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

COMPILER := $(wildcard src/fumarole/*.py src/fumarole/templates/*)

# the integrator's arrays
ARRAYS := cfb_array
VIEWS := $(foreach c,$(ARRAYS),build/spice/$(c).spice build/gds/$(c).gds build/lef/$(c).lef)

# the compiler's fixed test list, signed off by signoff/arrays.toml
CASES := mim_050 mim_100 mim_150 mim_200 mim_smallest mim_pair
CASE_VIEWS := $(foreach c,$(CASES),build/cases/spice/$(c).spice build/cases/gds/$(c).gds build/cases/lef/$(c).lef)

.PHONY: all views case-views update-views test pytest signoff signoff-arrays \
	check-guard check-pending lock clean

all: views case-views

# the virtual environment with the Python dependencies of pyproject.toml
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"

views: $(VIEWS)

$(VIEWS) &: $(COMPILER) designs/integrator.py specs/integrator.toml | $(PYTHON)
	$(PYTHON) -m fumarole build $(ARRAYS)

case-views: $(CASE_VIEWS)

$(CASE_VIEWS) &: $(COMPILER) tests/cases/mim_arrays.py | $(PYTHON)
	$(PYTHON) -m fumarole build --design tests/cases/mim_arrays.py --out build/cases $(CASES)

# copy the built small views to views/, which signoff's rebuilt check compares
update-views: views
	mkdir -p views/lef views/spice
	cp $(foreach c,$(ARRAYS),build/lef/$(c).lef) views/lef/
	cp $(foreach c,$(ARRAYS),build/spice/$(c).spice) views/spice/

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/integrator.toml

signoff-arrays: case-views
	signoff run signoff/arrays.toml

test: pytest check-pending check-guard signoff-arrays signoff

# own checks
check-guard: views case-views
	$(PYTHON) -m fumarole.checks.guard $(foreach c,$(ARRAYS),build/gds/$(c).gds) \
		$(foreach c,$(CASES),build/cases/gds/$(c).gds)

check-pending: views case-views | $(PYTHON)
	$(PYTHON) -m fumarole.checks.pending signoff/pending

# refresh the locked copies on a developer's machine (CI compares through signoff)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
