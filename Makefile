#-------------------------------------------------------------------------------
# Makefile   netlists, typical-corner benches, tests and sign-off
#-------------------------------------------------------------------------------
CELLS    := lld_core lld_bias lld_dac
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := ac thd trim power function offset
PYTHON   ?= python3
PACKAGES := build/python.stamp
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout/lld_core.gds

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists packages layout layout-png typical test pytest signoff pending clean

all: typical

#-------------------------------------------------------------------------------
# Python packages
#-------------------------------------------------------------------------------
# Every script and bench post runs on these, so they go in before the first.
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

#-------------------------------------------------------------------------------
# netlists
#-------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem stops without a .xschem folder in HOME, which CI starts empty.
build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

#-------------------------------------------------------------------------------
# layout of the core
#-------------------------------------------------------------------------------
layout: $(LAYOUT)

# Magic writes rppd without EXTBlock, which fix_gds.py adds.
$(LAYOUT): layout/lld_core.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	$(MAGIC) layout/lld_core.tcl </dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }
	$(PYTHON) layout/fix_gds.py $@

layout-png: $(LAYOUT)
	$(PYTHON) tools/layout_png.py $(LAYOUT) doc/lld_core_layout.png --width 500 --height 1000

#-------------------------------------------------------------------------------
# typical corner, schematic
#-------------------------------------------------------------------------------
typical: netlists layout $(PACKAGES)
	signoff sim signoff/dalvcsel.toml $(BENCHES) --corner typical --samples 0

#-------------------------------------------------------------------------------
# tests and sign-off
#-------------------------------------------------------------------------------
test: pytest signoff pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout $(PACKAGES)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
