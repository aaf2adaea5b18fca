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
CELLS := $(shell sed -e 's/\#.*//' $(CELL_LIST))
DEFAULT_LIB := $(BUILD)/hd/tt_025C_0v90/sky130_fd_sc_hd__tt_025C_0v90.lib

full = sky130_fd_sc_$(1)__$(2)
library_file = $(BUILD)/$(1)/$(2)/$(call full,$(1),$(2)).lib

.PHONY: all venv test ci libraries abc-read map signoff figures pending check bench samples clean
.DELETE_ON_ERROR:
# keep every file a rule makes, intermediate ones too (cell views, reach and netlist records)
.SECONDARY:

# the default build runs JOBS steps at a time, unless make was given its own -j
ifeq ($(filter -j%,$(MAKEFLAGS)),)
DEFAULT_JOBS := -j$(JOBS)
endif

all: $(STAMP)
	$(MAKE) --no-print-directory $(DEFAULT_JOBS) $(DEFAULT_LIB)
	$(HELVCHAR) summary $(DEFAULT_LIB) --netlists $(BUILD)/hd/netlists/netlists.json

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

# cell views, one target a library
$(BUILD)/%/cellview/header.json: $(CELL_LIST) $(STAMP)
	$(HELVCHAR) views $* --cells $(CELL_LIST) --out $(BUILD)/$*/cellview

# cell netlists, one target a library: extracted by signoff, or the schematic where the layout can't be matched
$(BUILD)/%/netlists/netlists.json: $(BUILD)/%/cellview/header.json signoff/%.toml signoff/pending
	$(HELVCHAR) netlists $* --config signoff/$*.toml --cells $(CELL_LIST) --views $(BUILD)/$*/cellview \
	  --pending signoff/pending --out $(BUILD)/$*/netlists

# one library at one corner
define corner_rules
$(BUILD)/$(1)/$(2)/reach/%.json: $(BUILD)/$(1)/cellview/header.json $(BUILD)/$(1)/netlists/netlists.json $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice corners/$(2).toml
	$(HELVCHAR) reach $(1) corners/$(2).toml $$* --views $(BUILD)/$(1)/cellview --netlists $(BUILD)/$(1)/netlists \
	  --models $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice --run $(BUILD)/$(1)/$(2)/run/reach/$$* --out $$@

$(BUILD)/$(1)/$(2)/ceiling.json: $(foreach cell,$(CELLS),$(BUILD)/$(1)/$(2)/reach/sky130_fd_sc_$(1)__$(cell).json)
	$(HELVCHAR) ceiling $$^ --out $$@

$(BUILD)/$(1)/$(2)/cells/%.json: $(BUILD)/$(1)/$(2)/ceiling.json
	$(HELVCHAR) characterise $(1) corners/$(2).toml $$* --views $(BUILD)/$(1)/cellview --netlists $(BUILD)/$(1)/netlists \
	  --models $(BUILD)/models/$(firstword $(subst _, ,$(2))).spice --run $(BUILD)/$(1)/$(2)/run/$$* \
	  --ceiling $$< --out $$@

$(call library_file,$(1),$(2)): $(foreach cell,$(CELLS),$(BUILD)/$(1)/$(2)/cells/sky130_fd_sc_$(1)__$(cell).json)
	$(HELVCHAR) merge $(1) corners/$(2).toml --cells $(CELL_LIST) --views $(BUILD)/$(1)/cellview \
	  --records $(BUILD)/$(1)/$(2)/cells --out $$@
endef
$(foreach lib,$(LIBS),$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(lib),$(corner)))))

LIBRARIES := $(foreach lib,$(LIBS),$(foreach corner,$(CORNERS),$(call library_file,$(lib),$(corner))))

libraries: $(LIBRARIES)

test: $(STAMP)
	$(VENV)/bin/python -m pytest -q

# the CI sample, built afresh
ci: $(STAMP)
	rm -rf $(BUILD)/hd $(BUILD)/hdll
	$(MAKE) -j$(JOBS) libraries

abc-read: $(LIBRARIES)
	$(HELVCHAR) abc-read $(LIBRARIES)

# the small design on every corner library, with its cell counts
DESIGN := designs/counter_shift.v
map: $(LIBRARIES) $(DESIGN)
	$(VENV)/bin/python -m helvchar.mapping $(LIBRARIES) --design $(DESIGN) --out $(BUILD)/mapping

# both configurations run whole; either failing fails the target
signoff: $(LIBRARIES)
	status=0; for config in $(LIBS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

figures:
	$(HELVCHAR) figures $(foreach lib,$(LIBS),$(BUILD)/signoff/$(lib)/report.json) --configs $(foreach lib,$(LIBS),signoff/$(lib).toml)

pending:
	$(VENV)/bin/python -m helvchar.pending signoff/pending

check: test ci abc-read map signoff figures pending

# committed samples of the CI corners, copied from a build of this tree
samples: $(LIBRARIES)
	cp $(LIBRARIES) lib/

bench: $(LIBRARIES)
	$(VENV)/bin/python -m helvchar.bench $(BUILD) $(LIBS) -- $(CORNERS)

clean:
	rm -rf $(BUILD)
