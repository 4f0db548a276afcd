# fumarole-sizer

VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

COMPILER := $(wildcard src/fumarole/*.py src/fumarole/templates/*)
ENGINE := src/fumarole/ota.py src/fumarole/ota_cell.py src/fumarole/ota_prediction.py \
	src/fumarole/loop.py src/fumarole/devices.py src/fumarole/spec.py src/fumarole/simulate.py \
	src/fumarole/kit.py src/fumarole/models.py src/fumarole/transient.py

# the integrator's arrays: its capacitors, and its switches as one array a
# role and device kind
ARRAYS := cfb_array cmfb_caps hold_caps \
	$(foreach r,sample hold integrate drive reset,$(foreach k,nfet pfet,cds_$(r)_$(k)))
VIEWS := $(foreach c,$(ARRAYS),build/spice/$(c).spice build/gds/$(c).gds build/lef/$(c).lef)

# the OTAs, sized from the device tables into build/sizing and committed to designs/
OTAS := ota ota2
SIZING := $(foreach c,$(OTAS),build/sizing/$(c).json)
OTA_VIEWS := $(foreach c,$(OTAS),build/spice/$(c).spice)

# the SC CMFB's switches, sized from the device tables and committed to designs/
CMFB_ENGINE := src/fumarole/cmfb.py src/fumarole/cmfb_cell.py src/fumarole/cmfb_prediction.py \
	$(ENGINE) src/fumarole/arrays.py src/fumarole/descriptions.py src/fumarole/netlist.py
SIZING += build/sizing/cmfb.json

# the CDS integrator's switches, sized from the device tables and the OTA's
# predictions, committed to designs/
SWITCH_ENGINE := src/fumarole/switches.py $(CMFB_ENGINE) src/fumarole/loop.py
SIZING += build/sizing/cds_switches.json

# the compiler's fixed test list, signed off by signoff/arrays.toml
CASES := mim_050 mim_100 mim_150 mim_200 mim_smallest mim_pair mim_series
CASE_VIEWS := $(foreach c,$(CASES),build/cases/spice/$(c).spice build/cases/gds/$(c).gds build/cases/lef/$(c).lef)

# the MOS compiler's fixed test list, signed off by signoff/mos_arrays.toml
MOS_CASES := mos_pair_p mos_load_n mos_mirror_p mos_mirror_p2 mos_switch_n
MOS_CASE_VIEWS := $(foreach c,$(MOS_CASES),build/cases/spice/$(c).spice build/cases/gds/$(c).gds build/cases/lef/$(c).lef)

# the res_xhigh_po compiler's fixed test list, signed off by signoff/res_arrays.toml
RES_CASES := res_nulling res_vicm res_one_dummy
RES_CASE_VIEWS := $(foreach c,$(RES_CASES),build/cases/spice/$(c).spice build/cases/gds/$(c).gds build/cases/lef/$(c).lef)

.PHONY: all views case-views update-views test checks pytest signoff signoff-arrays \
	check-guard check-pending check-floating check-parasitics check-family lock clean tables sizing \
	update-sizing agree signoff-mos signoff-res

all: views case-views

# the virtual environment with the Python dependencies of pyproject.toml
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"

# the drawn cells: netlist, GDS and LEF from their descriptions
DRAWN := ota cmfb
DRAWN_VIEWS := $(foreach c,$(DRAWN),build/spice/$(c).spice build/gds/$(c).gds build/lef/$(c).lef)

views: $(VIEWS) $(OTA_VIEWS) $(DRAWN_VIEWS) build/spice/cds_integrator.spice

$(VIEWS) &: $(COMPILER) designs/integrator.py designs/cds_switches.json specs/integrator.toml | $(PYTHON)
	$(PYTHON) -m fumarole build $(ARRAYS)

case-views: $(CASE_VIEWS) $(MOS_CASE_VIEWS) $(RES_CASE_VIEWS)

$(CASE_VIEWS) &: $(COMPILER) tests/cases/mim_arrays.py | $(PYTHON)
	$(PYTHON) -m fumarole build --design tests/cases/mim_arrays.py --out build/cases $(CASES)

$(MOS_CASE_VIEWS) &: $(COMPILER) tests/cases/mos_arrays.py | $(PYTHON)
	$(PYTHON) -m fumarole build --design tests/cases/mos_arrays.py --out build/cases $(MOS_CASES)

$(RES_CASE_VIEWS) &: $(COMPILER) tests/cases/res_arrays.py | $(PYTHON)
	$(PYTHON) -m fumarole build --design tests/cases/res_arrays.py --out build/cases $(RES_CASES)

# netlist the second OTA from its committed description
build/spice/%.spice: designs/%.json src/fumarole/ota_cell.py src/fumarole/devices.py \
		src/fumarole/models.py | $(PYTHON)
	$(PYTHON) -m fumarole netlist $< --out $@

# draw the OTA and the CMFB from their descriptions, the CMFB's capacitor
# array from designs/integrator.py
build/spice/ota.spice build/gds/ota.gds build/lef/ota.lef &: designs/ota.json $(COMPILER) | $(PYTHON)
	$(PYTHON) -m fumarole layout designs/ota.json --out build

build/spice/cmfb.spice build/gds/cmfb.gds build/lef/cmfb.lef &: designs/cmfb.json designs/integrator.py \
		$(COMPILER) | $(PYTHON)
	$(PYTHON) -m fumarole layout designs/cmfb.json --out build

# netlist the integrator from designs/integrator.py and its switches' sizes
build/spice/cds_integrator.spice: designs/cds_switches.json designs/integrator.py $(COMPILER) | $(PYTHON)
	$(PYTHON) -m fumarole netlist $< --out $@

# lookup tables of the OTA's devices at every corner, in build/devices
tables: build/devices/stamp

build/devices/stamp: src/fumarole/devices.py src/fumarole/simulate.py \
		signoff/integrator.limits.toml | $(PYTHON)
	$(PYTHON) -m fumarole.devices --out build/devices
	touch $@

# Size both OTAs and the CMFB; signoff's rebuilt check compares them with
# designs/.  The integrator's report adds the gain spread of its drawn array.
sizing: $(SIZING)

build/sizing/ota.json: build/devices/stamp $(ENGINE) specs/integrator.toml \
		signoff/integrator.limits.toml designs/integrator.py src/fumarole/spread.py \
		src/fumarole/checks/parasitics.py \
		src/fumarole/arrays.py | $(PYTHON)
	$(PYTHON) -m fumarole size integrator

build/sizing/ota2.json: build/devices/stamp $(ENGINE) specs/ota2.toml | $(PYTHON)
	$(PYTHON) -m fumarole size ota2

build/sizing/cmfb.json: build/devices/stamp $(CMFB_ENGINE) specs/integrator.toml \
		signoff/integrator.limits.toml | $(PYTHON)
	$(PYTHON) -m fumarole size cmfb

build/sizing/cds_switches.json: build/devices/stamp $(SWITCH_ENGINE) designs/ota.json \
		designs/integrator.py specs/integrator.toml signoff/integrator.limits.toml | $(PYTHON)
	$(PYTHON) -m fumarole size switches

# copy the sized descriptions to designs/ after a change to the engine
update-sizing: sizing
	cp $(SIZING) designs/

# the family of OTA specifications, each sized or refused on its binding limit
FAMILY := $(wildcard tests/cases/ota_family/*.toml)
# three sized members of the family that also go through the agreement
AGREE_FAMILY := fastest_clock large_caps low_noise

check-family: build/devices/stamp | $(PYTHON)
	$(PYTHON) -m fumarole.checks.family $(FAMILY) --out build/family --jobs 2

# the sizing engine's predictions against ngspice at each corner
agree: sizing check-family | $(PYTHON)
	$(PYTHON) -m fumarole agree --also $(AGREE_FAMILY:%=tests/cases/ota_family/%.toml)

# copy the built small views to views/, which signoff's rebuilt check compares
update-views: views
	mkdir -p views/lef views/spice
	cp $(foreach c,$(ARRAYS) $(DRAWN),build/lef/$(c).lef) views/lef/
	cp $(foreach c,$(ARRAYS) $(OTAS) cmfb cds_integrator,build/spice/$(c).spice) views/spice/

pytest: sizing views | $(PYTHON)
	$(PYTHON) -m pytest -q

# Run the integrator's sign-off at most two simulations to a core.  signoff
# hands a fault -j // faults cores and lets the spec check run -j simulations
# at once.  With -j at the core count the dropped-unit fault's 120 mc_gain
# runs went one after another.  With -j at the faults times the cores, every
# fault on every core, the spec check ran four to a core, its runs slowed
# each other, and it took half as long again.
# nproc obeys OMP_NUM_THREADS, which this file sets to 1, so it runs without it.
INTEGRATOR_FAULTS := $(shell grep -c '^\[\[fault\]\]' signoff/integrator.toml)
INTEGRATOR_CORES := $(shell echo $$(( $$(env -u OMP_NUM_THREADS nproc) * \
	($(INTEGRATOR_FAULTS) < 2 ? $(INTEGRATOR_FAULTS) : 2) )))

# Run a sign-off and keep its wall time in build/times/NAME.seconds
define timed_signoff
	@mkdir -p build/times
	@echo "signoff run $(2) signoff/$(1).toml"
	@start=$$(date +%s); signoff run $(2) signoff/$(1).toml; status=$$?; \
		echo $$(( $$(date +%s) - start )) > build/times/$(1).seconds; exit $$status
endef

signoff: views sizing
	$(call timed_signoff,integrator,-j $(INTEGRATOR_CORES))

signoff-arrays: case-views
	$(call timed_signoff,arrays)

signoff-mos: case-views
	$(call timed_signoff,mos_arrays)

signoff-res: case-views
	$(call timed_signoff,res_arrays)

# Run the integrator's sign-off beside the tests and the other checks, each
# target's output printed whole when it ends.
test: views case-views sizing
	$(MAKE) -j2 --output-sync=target checks signoff

# one after another: the tests and check-floating both run signoff extract
checks:
	$(MAKE) -j1 pytest check-pending check-guard check-floating check-parasitics check-family agree \
		signoff-arrays signoff-mos signoff-res

# own checks
check-guard: views case-views
	$(PYTHON) -m fumarole.checks.guard $(foreach c,$(ARRAYS) $(DRAWN),build/gds/$(c).gds) \
		$(foreach c,$(CASES) $(MOS_CASES) $(RES_CASES),build/cases/gds/$(c).gds)

check-pending: views case-views | $(PYTHON)
	$(PYTHON) -m fumarole.checks.pending signoff/pending

# Hold that the emulator strings' middle nodes are the only nets without a DC
# path, on the schematic and on signoff's extracted netlist.
check-floating: views | $(PYTHON)
	$(PYTHON) -m fumarole.checks.floating build/spice/cfb_array.spice \
		--design designs/integrator.py --cell cfb_array
	signoff extract signoff/integrator.toml cfb_array
	$(PYTHON) -m fumarole.checks.floating build/extracted/cfb_array.spice \
		--design designs/integrator.py --cell cfb_array

# measure each middle node's parasitic and each half's drive-to-X coupling
check-parasitics: views | $(PYTHON)
	$(PYTHON) -m fumarole.checks.parasitics build/gds/cfb_array.gds \
		--design designs/integrator.py --cell cfb_array --out build/parasitics/cfb_array

# refresh the locked copies on a developer's machine (CI compares through signoff)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
