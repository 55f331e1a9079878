PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KITS := sky130 sg13g2
NETLISTS := $(foreach kit,$(KITS),build/netlist/lna_$(kit).spice)
# the raw netlists stay for kouzin size, kouzin.bias and the zin benches
.SECONDARY: $(foreach kit,$(KITS),build/netlist/lna_$(kit).raw.spice)
LAYOUTS := $(foreach kit,$(KITS),build/gds/lna_$(kit).gds)
REBUILT := $(foreach kit,$(KITS),build/rebuilt/sizes/$(kit).spice)

.PHONY: all kits install netlist layout rebuilt signoff pytest test clean crossings mc300

KIT_FOLDERS := sky130A/libs.tech/xschem sky130A/libs.tech/ngspice ihp-sg13g2/libs.tech/ngspice ihp-sg13g2/libs.tech/xschem

all: kits install netlist layout signoff

kits:
	@for folder in $(KIT_FOLDERS); do \
	    test -d "$(PDK_ROOT)/$$folder" || { echo "make: kit folder $(PDK_ROOT)/$$folder is missing (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; }; \
	done

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlist: $(NETLISTS)

# each kit's xschem start-up file
XSCHEMRC_sky130 := xschem/xschemrc
XSCHEMRC_sg13g2 := xschem/sg13g2/xschemrc

# xschem writes the netlist with the sizes as expressions, and kouzin puts in the numbers
.SECONDEXPANSION:
build/netlist/lna_%.raw.spice: xschem/$$*/lna_$$*.sch xschem/$$*/lna_$$*.sym $$(XSCHEMRC_$$*) | kits
	mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N lna_$*.raw.spice xschem/$*/lna_$*.sch

build/netlist/lna_%.spice: build/netlist/lna_%.raw.spice sizes/%.spice kouzin/netlist.py kouzin/sizes.py kouzin/output.py
	$(PYTHON) -m kouzin.netlist sizes/$*.spice build/netlist/lna_$*.raw.spice -o $@

layout: $(LAYOUTS)

build/gds/lna_%.gds: $(VENV)/.installed sizes/%.spice $(wildcard layout/*.py) kouzin/sizes.py kouzin/output.py | kits
	mkdir -p build/gds
	$(VENV_PYTHON) layout/lna.py $*

# the committed sizes are never regenerated here, only compared with a copy written afresh
rebuilt: $(REBUILT)

build/rebuilt/sizes/%.spice: $(VENV)/.installed sizes/%.fixed sizes/%.parasitics build/netlist/lna_%.spice kouzin/size.py kouzin/network.py kouzin/characterise.py kouzin/bias.py benches/%/board.spice | kits
	$(VENV_PYTHON) -m kouzin.size $* --output $@ --folder build/kouzin/$*/size

# the pending list goes first, so that the last line is signoff's verdict
signoff: netlist layout rebuilt
	@echo "signoff/pending:"; cat signoff/pending
	status=0; for kit in $(KITS); do signoff run signoff/lna_$$kit.toml || status=1; done; exit $$status

pytest: kits install netlist layout
	$(VENV_PYTHON) -m pytest -q

test: pytest signoff

clean:
	rm -rf build

# a sim that misses a row exits 1 and is kept; one that cannot run, or prints fewer runs than asked, stops make
ran = test $$status -le 1 && tail -n 1 $(1) | grep -q '^Not a sign-off' && test $$(grep -c '^rf $(2) temp=' $(1)) -eq $(3)

# outside CI: the rf bench once at each crossing of signoff/lna_KIT_crossings.toml, at -40, 27 and 125 C
CROSSINGS_sky130 := ss_lv_res_low ff_lv_res_high ff_hv_res_high sf_lv fs_lv sf_hv fs_hv
CROSSINGS_sg13g2 := ss_lv_bcs ss_hv_bcs ff_lv_wcs ff_hv_wcs sf_lv fs_lv sf_hv fs_hv

crossings: netlist layout
	mkdir -p build/crossings
	$(foreach kit,$(KITS),$(foreach corner,$(CROSSINGS_$(kit)),{ signoff sim signoff/lna_$(kit)_crossings.toml rf --corner $(corner) --samples 0 --at temp=-40,27,125 > build/crossings/lna_$(kit)_$(corner).log; status=$$?; cat build/crossings/lna_$(kit)_$(corner).log; $(call ran,build/crossings/lna_$(kit)_$(corner).log,$(corner),3); } && )) true

# outside CI: 300 mismatch samples of the rf bench at tt and 27 C, printed beside the nominal run
mc300: netlist layout
	mkdir -p build/mc300
	$(foreach kit,$(KITS),{ signoff sim signoff/lna_$(kit).toml rf --corner tt --samples 300 --at temp=27 > build/mc300/lna_$(kit).log; status=$$?; cat build/mc300/lna_$(kit).log; $(call ran,build/mc300/lna_$(kit).log,tt,2); } && ) true
