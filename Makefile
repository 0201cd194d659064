#-------------------------------------------------------------------------------
# Makefile   netlists, typical-corner benches, tests and sign-off
#-------------------------------------------------------------------------------
CELLS    := lld_core lld_bias lld_dac
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := ac thd trim loop power function offset model
PYTHON   ?= python3
PACKAGES := build/python.stamp
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout/lld_core.gds
PEX      := build/pex/lld_core.spice
MODEL    := build/model/dalvcsel.osdi

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists packages layout pex layout-png model typical test pytest signoff pending crossings sequencing clean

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

# Magic writes each finger as a device of its own, which makes every bench of
# the whole IP an order of magnitude slower. The benches take the extraction
# with the parallel fingers of each device merged and every capacitor kept.
pex: $(PEX)

$(PEX): $(LAYOUT) build/netlists/lld_core.spice signoff/lld_core.toml tools/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/lld_core.toml lld_core
	$(PYTHON) tools/merge_fingers.py build/extracted/lld_core.spice $@

layout-png: $(LAYOUT)
	$(PYTHON) tools/layout_png.py $(LAYOUT) doc/lld_core_layout.png --width 500 --height 1000

#-------------------------------------------------------------------------------
# Verilog-A model
#-------------------------------------------------------------------------------
model: $(MODEL)

$(MODEL): model/dalvcsel.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "$@: not written"; exit 1; }

#-------------------------------------------------------------------------------
# typical corner, schematic
#-------------------------------------------------------------------------------
typical: netlists $(PEX) $(MODEL) $(PACKAGES)
	signoff sim signoff/dalvcsel.toml $(BENCHES) --corner typical --samples 0

#-------------------------------------------------------------------------------
# tests and sign-off
#-------------------------------------------------------------------------------
test: pytest signoff pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: netlists $(PEX) $(MODEL) $(PACKAGES)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

#-------------------------------------------------------------------------------
# recorded runs, outside CI
#-------------------------------------------------------------------------------
# Each run writes its table to doc/runs/ even when a row misses or a bench
# fails, and the target then exits non-zero.
RUN_JOBS     := 2
RUN_COMMIT    = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/runs' || echo ' with uncommitted changes')
SWEEP_RAMPS  := 10e-6,20e-6,30e-6,40e-6,50e-6,55e-6,60e-6,70e-6,80e-6
ORDER_RAMPS  := 10e-6,55e-6
SEQ_CORNERS  := typical,slow_cold,fast_hot

crossings: netlists $(PEX) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/crossings benches/crossings.toml ac thd trim power loop \
	  --samples 0 > build/runs/crossings.log 2>&1; echo $$? > build/runs/crossings.status
	@cat build/runs/crossings.log
	$(PYTHON) tools/crossings.py build/runs/crossings.log --config benches/crossings.toml \
	  --command "make crossings" --commit "$(RUN_COMMIT)" > build/runs/crossings.md; \
	  status=$$?; [ -s build/runs/crossings.md ] && cp build/runs/crossings.md doc/runs/crossings.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/crossings.status)" = 0 ]

sequencing: netlists $(PEX) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/sequencing_vdd benches/sequencing.toml sequencing \
	  --corner $(SEQ_CORNERS) --at anode_first=0 --at tanode=$(SWEEP_RAMPS) \
	  > build/runs/sequencing_vdd.log 2>&1; echo $$? > build/runs/sequencing_vdd.status
	signoff sim -j $(RUN_JOBS) --out build/runs/sequencing_anode benches/sequencing.toml sequencing \
	  --corner $(SEQ_CORNERS) --at anode_first=1 --at tanode=$(ORDER_RAMPS) \
	  > build/runs/sequencing_anode.log 2>&1; echo $$? > build/runs/sequencing_anode.status
	@cat build/runs/sequencing_vdd.log build/runs/sequencing_anode.log
	$(PYTHON) tools/sequencing.py report build/runs/sequencing_vdd.log build/runs/sequencing_anode.log \
	  --config benches/sequencing.toml --command "make sequencing" --commit "$(RUN_COMMIT)" > build/runs/sequencing.md; \
	  status=$$?; [ -s build/runs/sequencing.md ] && cp build/runs/sequencing.md doc/runs/sequencing.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/sequencing_vdd.status build/runs/sequencing_anode.status)" = "$$(printf '0\n0')" ]

clean:
	rm -rf build
