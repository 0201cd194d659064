#-------------------------------------------------------------------------------
# Makefile   netlists, typical-corner benches, tests and sign-off
#-------------------------------------------------------------------------------
CELLS    := lld_core lld_bias lld_dac
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := ac thd trim loop power function offset
PYTHON   ?= python3
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists typical test pytest signoff pending clean

all: typical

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
# typical corner, schematic
#-------------------------------------------------------------------------------
typical: netlists
	signoff sim signoff/dalvcsel.toml $(BENCHES) --corner typical --samples 0

#-------------------------------------------------------------------------------
# tests and sign-off
#-------------------------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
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
