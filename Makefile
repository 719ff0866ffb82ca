# catwalk-spine build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt
TEMP ?=
N ?= 16
SAMPLES ?= 0
RUN_FOLDER ?= build/signoff
RUN_NAME ?=
SIM := signoff sim signoff/catwalk.toml
AT_TEMP = $(if $(TEMP),--at temp=$(TEMP))

# CORNER, TEMP and N are checked before anything is built, so a bad value writes nothing
RUN_GOALS := loop hold rnm budget datasheet
ifneq ($(filter $(RUN_GOALS),$(MAKECMDGOALS)),)
ARGUMENT_ERROR := $(shell $(PYTHON) benches/targets.py check --corner '$(CORNER)' --temp '$(TEMP)' --n '$(N)' 2>&1 || echo failed)
ifneq ($(strip $(ARGUMENT_ERROR)),)
$(error make $(filter $(RUN_GOALS),$(MAKECMDGOALS)): $(filter-out failed,$(ARGUMENT_ERROR)))
endif
endif

CELLS := bias pfd cp_prop cp_int vtoi_prop vtoi_int band_dac ring d2c divider spine
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(filter $(addprefix cells/,$(addsuffix .sch,$(CELLS))),$(SCHEMATICS)))
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
DRAWN_NETLISTS := $(patsubst build/cells/%,build/cells/drawn/%,$(filter $(DRAWN:%=build/cells/%.spice),$(NETLISTS)))

.PHONY: all netlists gds ring-gds python-packages test pytest signoff pending loop loop-sweep crossings hold rnm budget datasheet clean

all: netlists gds

netlists: $(NETLISTS) $(DRAWN_NETLISTS)

# xschem needs its own folder in HOME, and undo in memory when several run at once
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o build/cells $< >build/cells/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/cells/$*.xschem.log)"; exit 1; }

# A drawn block's own configuration checks its drawing against the schematic less the estimated wire
# loads that the drawing replaces, listed here by instance name, as SUBCKT/NAME inside a subcircuit.
ESTIMATED_LOADS_cp_int := C3 C4 cp_int_ota/C1
ESTIMATED_LOADS_divider := C1 C2

build/cells/drawn/%.spice: build/cells/%.spice
	@mkdir -p build/cells/drawn
	awk -v cell='$*' -v loads='$(ESTIMATED_LOADS_$*)' 'BEGIN { n = split(loads, names, " "); for (i = 1; i <= n; i++) drop[names[i]] = 1 } \
	  /^\.subckt/ { part = $$2 } /^\.ends/ { part = "" } !((part == cell && ($$1 in drop)) || ((part "/" $$1) in drop))' $< >$@

# the drawn blocks, one Magic script each in layout/; Magic's box reports go to the logs
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds: $(DRAWN:%=build/gds/%.gds)
ring-gds: build/gds/ring.gds

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/gds/$*.log 2>&1 </dev/null || { echo "magic failed (see build/gds/$*.log)"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/gds/$*.log)"; exit 1; }

# the Python packages that the benches and tests import, installed once for each change of the list
PACKAGES := build/python-packages.stamp
python-packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

pytest: netlists $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn when all are done.
# They share the cores at one priority. At a lower one, the ring configuration's ring_tune got under
# a tenth of a core for as long as catwalk kept every core busy, and in one CI run beside other work
# it did not finish within its 90 minutes.
signoff: netlists gds $(PACKAGES)
	@mkdir -p build; status=0; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; cat build/signoff-$${run#*:}.log; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: netlists gds pytest signoff pending

# signoff sim judges every row of a bench at any corner, and reads a row set at another corner as not
# measured, so targets.py judges the rows that apply at CORNER (and TEMP) from the run's table and
# lists the others. It must follow signoff sim directly, since it takes sim's exit status from $$?.
JUDGE = --corner '$(CORNER)' --temp '$(TEMP)' --sim-status $$?

# one corner of the whole transistor loop; CATWALK_BEHAVIOURAL=ring,divider swaps in stand-ins for bring-up
loop: netlists gds $(PACKAGES)
	CATWALK_LOOP=whole CATWALK_N=$(N) $(SIM) loop --corner $(CORNER) $(AT_TEMP) --out build/signoff/loop-$(CORNER)$(TEMP)-n$(N); \
	  $(PYTHON) benches/targets.py loop build/signoff/loop-$(CORNER)$(TEMP)-n$(N) $(JUDGE)

# make loop at every corner, temperature and N of the sweep, SWEEP_JOBS at a time, each in its own
# folder, with one markdown table of every run (failures too) in build/signoff/loop-sweep.md
SWEEP_CORNERS ?= tt ss ff
SWEEP_TEMPS ?= -40 27 125
SWEEP_N ?= 10 13 16
SWEEP_JOBS ?= 6
loop-sweep: netlists gds $(PACKAGES)
	$(PYTHON) benches/targets.py sweep --corners '$(SWEEP_CORNERS)' --temps '$(SWEEP_TEMPS)' --n '$(SWEEP_N)' \
	  --jobs '$(SWEEP_JOBS)' --out build/signoff/loop-sweep.md

# holdover bench at one corner, both pumps; SAMPLES=8 adds the mismatch draws of the sign-off row
hold: netlists gds $(PACKAGES)
	@$(SIM) holdover --corner $(CORNER) $(AT_TEMP) --samples $(SAMPLES) --out build/signoff/hold-$(CORNER)$(TEMP); \
	  $(PYTHON) benches/targets.py hold build/signoff/hold-$(CORNER)$(TEMP) $(JUDGE)

# block benches at one corner, then the real-number model at every N; the table is printed even
# where a row is missed
rnm: netlists gds $(PACKAGES)
	@$(SIM) model --corner $(CORNER) $(AT_TEMP) --out build/signoff/rnm-$(CORNER)$(TEMP); \
	  $(PYTHON) benches/targets.py rnm build/signoff/rnm-$(CORNER)$(TEMP) $(JUDGE)

# every block bench at the four crossings of the ranges, outside CI (doc/crossings.md)
CROSSING_BENCHES := bias_op pfd_step pump_prop pump_int vtoi_prop_dc vtoi_int_dc vtoi_int_settle band_dac_dc ring_tune d2c_duty divider_count spine bias_start model
crossings: netlists gds $(PACKAGES)
	$(PYTHON) benches/crossings.py $(CROSSING_BENCHES) --out build/crossings

# phase noise by source with the jitter estimate, and power by block
budget: netlists gds $(PACKAGES)
	@$(SIM) budget --corner $(CORNER) $(AT_TEMP) --out build/signoff/budget-$(CORNER)$(TEMP); \
	  $(PYTHON) benches/targets.py budget build/signoff/budget-$(CORNER)$(TEMP) $(JUDGE)

# doc/datasheet.md from a sign-off run's tables, for example
# make datasheet RUN_FOLDER=/tmp/ci3/main/build/signoff RUN_NAME="CI run of 42dc4ce"
datasheet: $(PACKAGES)
	$(PYTHON) doc/datasheet.py $(RUN_FOLDER) $(if $(RUN_NAME),--name '$(RUN_NAME)') --out doc/datasheet.md

clean:
	rm -rf build
