# ========================================================================
# Makefile  builds netlists and layouts, and runs tests and sign-off
# ========================================================================

KIT     ?= sky130
KITS    := sky130 sg13g2
PYTHON  ?= python3
JOBS    ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))
BUILD   := build/$(KIT)
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile circuits/$(KIT)/xschemrc
PACKAGE := PYTHONPATH=src $(PYTHON) -m cesta_noise.cli

.PHONY: all netlist benches layout fit fit-build test signoff flow clean

ifneq ($(words $(KIT)) $(filter $(KIT),$(KITS)),1 $(KIT))
$(error unknown kit '$(KIT)': the known kits are $(KITS))
endif

all: netlist benches layout fit-build

# ------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------

CELLS   := $(if $(wildcard circuits/$(KIT)/bioamp.sch),bioamp_ota bioamp,bioamp_ota)

netlist: $(CELLS:%=$(BUILD)/%.spice)

$(BUILD)/%.spice: circuits/$(KIT)/%.sch design/$(KIT)/sizes.toml $(wildcard circuits/$(KIT)/*.sch) \
                  $(wildcard circuits/$(KIT)/*.sym) $(wildcard circuits/common/*.sym) $(wildcard src/cesta_noise/*.py)
	mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice circuits/$(KIT)/$*.sch
	$(PACKAGE) netlist --kit $(KIT) $(CELL_NETLISTS) $(BUILD)/xschem/$*.spice $@

# the block holds the OTA core, whose symbol is a primitive so that its benches include it
$(BUILD)/bioamp.spice: $(BUILD)/bioamp_ota.spice
$(BUILD)/bioamp.spice: CELL_NETLISTS = --cell $(BUILD)/xschem/bioamp_ota.spice

# ------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------
# Sign-off runs the decks; the cells come from sign-off, not from the decks.

BENCHES := $(patsubst circuits/$(KIT)/%.sch,$(BUILD)/bench/%.spice,$(wildcard circuits/$(KIT)/bioamp_tb_*.sch))

benches: $(BENCHES)

$(BUILD)/bench/%.spice: circuits/$(KIT)/%.sch circuits/$(KIT)/bioamp.sym
	mkdir -p $(BUILD)/bench $(HOME)/.xschem
	$(XSCHEM) --command "set top_is_subckt 0; xschem netlist" -o $(BUILD)/bench -N $*.spice $<

# ------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------

LAYOUT  := layout/$(KIT)
DEVICES := $(BUILD)/devices
SIZES   := design/$(KIT)/sizes.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(KIT)A/libs.tech/magic/$(KIT)A.magicrc

# one floor-plan script for each block, then bioamp.py joins the blocks
BLOCKS        := ota caps bias shift prs rst
SCRIPT_ota    := ota.py
SCRIPT_caps   := caps.py
SCRIPT_bias   := bias.py
SCRIPT_shift  := shifter.py
SCRIPT_prs    := prs.py
SCRIPT_rst    := rst.py
LIBRARY       := $(LAYOUT)/blocks.py $(LAYOUT)/checks.py $(LAYOUT)/placement.py $(LAYOUT)/units.py

layout: $(if $(filter sky130,$(KIT)),$(BUILD)/bioamp.gds)

$(DEVICES)/units.txt: $(SIZES) $(LAYOUT)/units.py $(wildcard src/cesta_noise/*.py)
	PYTHONPATH=src $(PYTHON) $(LAYOUT)/units.py --sizes $(SIZES) --out $@

$(DEVICES)/devices.log: $(DEVICES)/units.txt $(LAYOUT)/devices.tcl
	test -n "$(PDK_ROOT)" || { echo "set PDK_ROOT to the folder that holds $(KIT)A"; exit 1; }
	rm -f $(DEVICES)/*.gds
	UNITS=$< DEVICES=$(DEVICES) $(MAGIC) $(LAYOUT)/devices.tcl > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

.SECONDEXPANSION:
$(BUILD)/bioamp_%.gds: $(DEVICES)/devices.log $(SIZES) $(LIBRARY) $$(LAYOUT)/$$(SCRIPT_$$*)
	PYTHONPATH=src $(PYTHON) $(LAYOUT)/$(SCRIPT_$*) --sizes $(SIZES) --devices $(DEVICES) --out $@

$(BUILD)/bioamp.gds: $(BLOCKS:%=$(BUILD)/bioamp_%.gds) $(LAYOUT)/bioamp.py
	PYTHONPATH=src $(PYTHON) $(LAYOUT)/bioamp.py --blocks $(BUILD) --out $@

# ------------------------------------------------------------------------
# Fitted noise constants
# ------------------------------------------------------------------------
# `fit` renews the committed fit.toml and its plots; `fit-build` makes the copy that
# sign-off holds against the committed one.

FIT_SOURCES := $(SIZES) signoff/bioamp_$(KIT).toml signoff/bioamp_$(KIT).limits.toml \
               $(wildcard src/cesta_noise/*.py)

fit:
	$(PACKAGE) fit --kit $(KIT) --jobs $(JOBS) --work $(BUILD)/fit --plots doc/fit --report doc/fit/fit_$(KIT).rst

fit-build: $(BUILD)/fit.toml

$(BUILD)/fit.toml: $(FIT_SOURCES)
	$(PACKAGE) fit --kit $(KIT) --jobs $(JOBS) --work $(BUILD)/fit --out $@

# ------------------------------------------------------------------------
# Sizer
# ------------------------------------------------------------------------
# `size` renews the committed sizes.toml and fit.toml; `size-build` makes the copy that
# sign-off holds against the committed one; `bench-size` times one sizing run against
# one OTA bench run at tt on this machine, and writes nothing committed.

.PHONY: size size-build bench-size

size:
	$(PACKAGE) size --kit $(KIT) --jobs $(JOBS) --work $(BUILD)/size

size-build: $(BUILD)/sizes.toml

$(BUILD)/sizes.toml: signoff/bioamp_$(KIT).toml signoff/bioamp_$(KIT).limits.toml $(wildcard src/cesta_noise/*.py)
	$(PACKAGE) size --kit $(KIT) --jobs $(JOBS) --work $(BUILD)/size --out $@ --fit-out $(BUILD)/size_fit.toml

BENCH := $(BUILD)/bench

bench-size: $(BUILD)/bioamp_ota.spice
	mkdir -p $(BENCH) $(HOME)/.xschem
	@start=$$(date +%s.%N); \
	$(PACKAGE) size --kit $(KIT) --jobs $(JOBS) --work $(BENCH)/size --out $(BENCH)/sizes.toml \
	    --fit-out $(BENCH)/fit.toml > $(BENCH)/size.txt || exit 1; \
	middle=$$(date +%s.%N); \
	PYTHONPATH=src $(PYTHON) -m cesta_noise.otabench --corner tt --jobs 1 --out $(BENCH)/ota > $(BENCH)/ota.txt || exit 1; \
	end=$$(date +%s.%N); \
	rounds=$$(sed -n 's/^rounds = //p' $(BENCH)/size.txt); \
	awk -v a=$$start -v b=$$middle -v c=$$end -v r=$$rounds 'BEGIN { \
	    printf "size_s = %.1f\nota_bench_tt_s = %.1f\nratio = %.2f\nrounds = %s\n", b - a, c - b, (b - a) / (c - b), r }'

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# sign-off holds the rebuilt sizes against the committed ones where the kit is sized
REBUILT := $(if $(filter sky130,$(KIT)),size-build)

signoff: all $(REBUILT)
	signoff run signoff/bioamp_$(KIT).toml

# the whole flow of a kit: the sizer, then netlist, layout, fits and sign-off
flow:
	$(MAKE) size KIT=$(KIT)
	$(MAKE) signoff KIT=$(KIT)

clean:
	rm -rf build

# ------------------------------------------------------------------------
# OTA open-loop bench
# ------------------------------------------------------------------------

OTABENCH := PYTHONPATH=src $(PYTHON) -m cesta_noise.otabench

.PHONY: ota-bench

ota-bench: $(BUILD)/bioamp_ota.spice
	@test "$(KIT)" = sky130 || { echo "ota-bench: the bench is drawn for sky130 only" >&2; exit 1; }
	mkdir -p $(HOME)/.xschem
	$(OTABENCH) --out $(BUILD)/ota_bench
