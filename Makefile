# helvchar build

PYTHON ?= python3.11
VENV := .venv
STAMP := $(VENV)/.installed
HELVCHAR := $(VENV)/bin/helvchar
BUILD := build
JOBS ?= $(shell nproc)

LIBS := hd hdll
CORNERS := tt_025C_1v80 tt_025C_0v90
CELL_LIST := cells/ci.txt
PENDING := signoff/pending
DESIGN := designs/counter_shift.v
CELLS := $(shell sed -e 's/\#.*//' $(CELL_LIST))
DEFAULT_LIB := $(BUILD)/hd/tt_025C_0v90/sky130_fd_sc_hd__tt_025C_0v90.lib

full = sky130_fd_sc_$(1)__$(2)
library_file = $(BUILD)/$(1)/$(2)/$(call full,$(1),$(2)).lib
# the summary of each library, then the final check of what was left out against the pending list
final_check = $(foreach library,$(1),$(HELVCHAR) summary $(library) \
	  --netlists $(dir $(patsubst %/,%,$(dir $(library))))netlists/netlists.json && ) \
	$(VENV)/bin/python -m helvchar.exclusions $(1) --pending $(PENDING) --design $(DESIGN)

.PHONY: all venv test ci libraries vddmin abc-read map signoff figures pending check bench samples clean
ifeq ($(filter notintermediate,$(.FEATURES)),)
$(error GNU make 4.4 or newer is needed: without .NOTINTERMEDIATE a failed cell would not be tried again)
endif
.DELETE_ON_ERROR:
# Every file a rule makes is a target of its own, never an intermediate one, so that a record that is
# missing (a cell that failed leaves only its .failed record) is made again on the next build.
.NOTINTERMEDIATE:

# the default build runs JOBS steps at a time, unless make was given its own -j
ifeq ($(filter -j%,$(MAKEFLAGS)),)
DEFAULT_JOBS := -j$(JOBS)
endif

all: $(STAMP)
	$(MAKE) --no-print-directory $(DEFAULT_JOBS) $(DEFAULT_LIB)
	$(call final_check,$(DEFAULT_LIB))

# virtual environment
venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# model includes, one pair a process
$(BUILD)/models/%.spice: $(STAMP)
	$(HELVCHAR) models --process $* --out $(BUILD)/models

# Views and netlists are written by one command a library, and each cell's file only when it changes, so
# that a cell added to the list rebuilds nothing of the others.
$(BUILD)/%/cellview/views.stamp: $(CELL_LIST) $(STAMP)
	$(HELVCHAR) views $* --cells $(CELL_LIST) --out $(BUILD)/$*/cellview
	touch $@
$(BUILD)/%/cellview/header.json: $(BUILD)/%/cellview/views.stamp ;

# cell netlists: extracted by signoff, or the schematic where the layout can't be matched
$(BUILD)/%/netlists/netlists.stamp: $(BUILD)/%/cellview/views.stamp signoff/%.toml $(PENDING)
	$(HELVCHAR) netlists $* --config signoff/$*.toml --cells $(CELL_LIST) --views $(BUILD)/$*/cellview \
	  --pending $(PENDING) --out $(BUILD)/$*/netlists
	touch $@
$(BUILD)/%/netlists/netlists.json: $(BUILD)/%/netlists/netlists.stamp ;

# a cell's view and netlist, made by its library's step
define library_rules
$(BUILD)/$(1)/cellview/%.json: $(BUILD)/$(1)/cellview/views.stamp ;
$(BUILD)/$(1)/netlists/%.spice: $(BUILD)/$(1)/netlists/netlists.stamp ;
endef
$(foreach lib,$(LIBS),$(eval $(call library_rules,$(lib))))

# one library at one corner
define corner_rules
$(BUILD)/$(1)/$(2)/reach/%.json: $(BUILD)/$(1)/cellview/header.json $(BUILD)/$(1)/cellview/%.json \
	  $(BUILD)/$(1)/netlists/%.spice $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice corners/$(2).toml
	$(HELVCHAR) reach $(1) corners/$(2).toml $$* --views $(BUILD)/$(1)/cellview --netlists $(BUILD)/$(1)/netlists \
	  --models $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice --run $(BUILD)/$(1)/$(2)/run/reach/$$* --out $$@

# The ceiling file holds the value alone and is rewritten only when it changes, so that every table is
# rebuilt when a cell moves the ceiling and none when it does not.
$(BUILD)/$(1)/$(2)/ceiling.stamp: $(CELL_LIST) $(foreach cell,$(CELLS),$(BUILD)/$(1)/$(2)/reach/sky130_fd_sc_$(1)__$(cell).json)
	$(HELVCHAR) ceiling $$(filter %.json,$$^) --out $(BUILD)/$(1)/$(2)/ceiling.json
	touch $$@
$(BUILD)/$(1)/$(2)/ceiling.json: $(BUILD)/$(1)/$(2)/ceiling.stamp ;

$(BUILD)/$(1)/$(2)/cells/%.json: $(BUILD)/$(1)/$(2)/reach/%.json $(BUILD)/$(1)/$(2)/ceiling.json
	$(HELVCHAR) characterise $(1) corners/$(2).toml $$* --views $(BUILD)/$(1)/cellview --netlists $(BUILD)/$(1)/netlists \
	  --models $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice --run $(BUILD)/$(1)/$(2)/run/$$* \
	  --reach $$< --ceiling $(BUILD)/$(1)/$(2)/ceiling.json --out $$@

# The merge writes the library and its .excluded list and exits 0 whatever was left out, so that make
# keeps the library and goes on with the other corners; the final check gives the verdict.
$(call library_file,$(1),$(2)): $(CELL_LIST) $(BUILD)/$(1)/$(2)/ceiling.json \
	  $(foreach cell,$(CELLS),$(BUILD)/$(1)/$(2)/cells/sky130_fd_sc_$(1)__$(cell).json)
	$(HELVCHAR) merge $(1) corners/$(2).toml --cells $(CELL_LIST) --views $(BUILD)/$(1)/cellview \
	  --records $(BUILD)/$(1)/$(2)/cells --ceiling $(BUILD)/$(1)/$(2)/ceiling.json --out $$@
endef
$(foreach lib,$(LIBS),$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(lib),$(corner)))))

LIBRARIES := $(foreach lib,$(LIBS),$(foreach corner,$(CORNERS),$(call library_file,$(lib),$(corner))))

# VDDmin studies, one a process and temperature, seeds 1 to 200
VDDMIN_LIST := cells/vddmin.txt
VDDMIN_GROUPS := tt_025C
tt_025C_PROCESS := tt
tt_025C_TEMP := 25
SEEDS := 1-200
CORNER_FILES := $(foreach corner,$(CORNERS),corners/$(corner).toml)
VDDMIN_PAIRS := $(shell sed -e 's/\#.*//' $(VDDMIN_LIST) | awk 'NF == 2 { print $$1 "/" $$2 }')
VDDMIN := $(foreach group,$(VDDMIN_GROUPS),$(foreach pair,$(VDDMIN_PAIRS),\
	$(BUILD)/$(dir $(pair))$(group)/vddmin/$(call full,$(patsubst %/,%,$(dir $(pair))),$(notdir $(pair))).csv))

define vddmin_rules
$(BUILD)/$(1)/$(2)/vddmin/fo4.json: $(BUILD)/$(1)/cellview/$(call full,$(1),inv_1).json \
	  $(BUILD)/$(1)/netlists/$(call full,$(1),inv_1).spice $(BUILD)/models/$($(2)_PROCESS).spice
	$(HELVCHAR) fo4 $(1) --process $($(2)_PROCESS) --temp $($(2)_TEMP) --views $(BUILD)/$(1)/cellview \
	  --netlists $(BUILD)/$(1)/netlists --models $(BUILD)/models --run $(BUILD)/$(1)/$(2)/run/fo4 --out $$@

# the mismatch section's include is written with the nominal one
$(BUILD)/$(1)/$(2)/vddmin/sky130_fd_sc_$(1)__%.csv: $(BUILD)/$(1)/$(2)/vddmin/fo4.json \
	  $(BUILD)/$(1)/cellview/sky130_fd_sc_$(1)__%.json $(BUILD)/$(1)/netlists/sky130_fd_sc_$(1)__%.spice \
	  $(BUILD)/$(1)/netlists/$(call full,$(1),inv_1).spice $(BUILD)/models/$($(2)_PROCESS).spice $(CORNER_FILES)
	$(HELVCHAR) vddmin $(1) $$* --process $($(2)_PROCESS) --temp $($(2)_TEMP) --corners $(CORNER_FILES) \
	  --views $(BUILD)/$(1)/cellview --netlists $(BUILD)/$(1)/netlists --models $(BUILD)/models \
	  --fo4 $(BUILD)/$(1)/$(2)/vddmin/fo4.json --seeds $(SEEDS) --run $(BUILD)/$(1)/$(2)/run/vddmin/$$* --out $$@
endef
$(foreach lib,$(LIBS),$(foreach group,$(VDDMIN_GROUPS),$(eval $(call vddmin_rules,$(lib),$(group)))))

vddmin: $(VDDMIN)

libraries: $(LIBRARIES)
	$(call final_check,$(LIBRARIES))

test: $(STAMP)
	$(VENV)/bin/python -m pytest -q

# the CI sample, built afresh; make check gives the final check last
ci: $(STAMP)
	rm -rf $(BUILD)/hd $(BUILD)/hdll
	$(MAKE) -j$(JOBS) $(VDDMIN) $(LIBRARIES)

abc-read: $(LIBRARIES)
	$(HELVCHAR) abc-read $(LIBRARIES)

# the small design on every corner library, with its cell counts
map: $(LIBRARIES) $(DESIGN)
	$(VENV)/bin/python -m helvchar.mapping $(LIBRARIES) --design $(DESIGN) --out $(BUILD)/mapping

# both configurations run whole; either failing fails the target
signoff: $(LIBRARIES)
	status=0; for config in $(LIBS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

figures:
	$(HELVCHAR) figures $(foreach lib,$(LIBS),$(BUILD)/signoff/$(lib)/report.json) --configs $(foreach lib,$(LIBS),signoff/$(lib).toml)

pending:
	$(VENV)/bin/python -m helvchar.pending $(PENDING)

# The unit tests run beside the build of the CI sample, because most of them run one ngspice at a time and
# would leave the other cores idle; the checks of the written libraries follow.
check: $(STAMP)
	$(MAKE) --no-print-directory -j2 test ci
	$(MAKE) --no-print-directory abc-read map signoff figures pending
	$(call final_check,$(LIBRARIES))

# committed samples of the CI corners, copied from a build of this tree
samples: $(LIBRARIES)
	cp $(LIBRARIES) lib/

bench: $(LIBRARIES)
	$(VENV)/bin/python -m helvchar.bench $(BUILD) $(LIBS) -- $(CORNERS)

clean:
	rm -rf $(BUILD)
