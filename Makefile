#-------------------------------------------------------------------------------
# Makefile   netlists, typical-corner benches, tests and sign-off
#-------------------------------------------------------------------------------
CELLS    := lld_core lld_bias lld_dac
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := ac thd trim loop power function offset model enable glitch codes
PYTHON   ?= python3
PACKAGES := build/python.stamp
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUT   := $(DRAWN:%=build/layout/%.gds)
PEX      := $(DRAWN:%=build/pex/%.spice)
MODEL    := build/model/dalvcsel.osdi

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists packages layout pex layout-png model typical test pytest latchup signoff pending crossings sequencing \
        records model-fit thd-record im3-record trim-record gm-record plots clean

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
build/netlists/lld_dac.spice: xschem/lld_dac_unit.sch xschem/lld_dac_unit.sym

build/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

#-------------------------------------------------------------------------------
# drawn blocks
#-------------------------------------------------------------------------------
# Each drawn block has one Magic script, layout/CELL.tcl, and its own
# configuration of kind analog, signoff/CELL.toml.
layout: $(LAYOUT)

# Magic writes rppd without EXTBlock, which fix_gds.py adds.
build/layout/%.gds: layout/%.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	$(MAGIC) layout/$*.tcl </dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }
	$(PYTHON) layout/fix_gds.py $@

# Magic writes each finger, each DAC unit and each MIM plate as a device of its
# own, which makes every bench of the whole IP an order of magnitude slower.
# The benches take the extraction with every set of parallel MOS devices and
# MIM plates merged and every wiring capacitor kept.
pex: $(PEX)

build/pex/%.spice: build/layout/%.gds build/netlists/%.spice signoff/%.toml tools/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# picture size in pixels, width and height, to suit each cell's aspect
PICTURE_lld_core := 300 800
PICTURE_lld_dac  := 350 800
PICTURE_lld_bias := 1000 500

layout-png: $(LAYOUT) $(PACKAGES)
	$(foreach cell,$(DRAWN),$(PYTHON) tools/layout_png.py build/layout/$(cell).gds doc/$(cell)_layout.png \
	  --width $(word 1,$(PICTURE_$(cell))) --height $(word 2,$(PICTURE_$(cell))) &&) true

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
# Each part prints its wall time as "== time PART: N s", which .ci/run
# gathers into one table.
TIMED = start=$$(date +%s); $(2); status=$$?; echo "== time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call TIMED,pytest,$(MAKE) --no-print-directory pytest)
	@$(call TIMED,build,$(MAKE) --no-print-directory netlists $(PEX) $(MODEL))
	@$(call TIMED,latchup,$(MAKE) --no-print-directory latchup)
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# The kit's deck flags only an N+ Activ shape that no grown tie reaches at
# all; latchup.py holds every part of it to the 20 um of LU.b.
latchup: $(LAYOUT) $(PACKAGES)
	$(PYTHON) tools/latchup.py $(LAYOUT)

# Every configuration runs even after one fails, so that each gets its time.
signoff: netlists $(PEX) $(MODEL) $(PACKAGES)
	@failed=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || failed=1; \
	  echo "== time $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$failed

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

# The ac bench also runs on Magic's own netlist of the core, one device a
# finger, which signoff extract writes beside the merged one.
.PHONY: crossings-fingers
FINGER_CORNER  := ss_cold_low_wcs
FINGER_NETLIST := build/extracted/lld_core.spice
FINGER_RUN      = signoff sim --out build/runs/crossings_fingers -D core_netlist=$(FINGER_NETLIST) \
                  benches/crossings.toml ac --corner $(FINGER_CORNER) --samples 0
FINGER_TABLE    = --config benches/crossings.toml --limits signoff/dalvcsel.toml --fingers build/runs/crossings_fingers.log \
                  --fingers-netlist $(FINGER_NETLIST) --fingers-corner $(FINGER_CORNER) --commit "$(RUN_COMMIT)"

crossings: netlists $(PEX) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/crossings benches/crossings.toml ac thd trim power loop enable \
	  --samples 0 > build/runs/crossings.log 2>&1; echo $$? > build/runs/crossings.status
	$(FINGER_RUN) > build/runs/crossings_fingers.log 2>&1; echo $$? > build/runs/crossings_fingers.status
	@cat build/runs/crossings.log build/runs/crossings_fingers.log
	$(PYTHON) tools/crossings.py build/runs/crossings.log $(FINGER_TABLE) --command "make crossings" \
	  > build/runs/crossings.md; \
	  status=$$?; [ -s build/runs/crossings.md ] && cp build/runs/crossings.md doc/runs/crossings.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/crossings.status build/runs/crossings_fingers.status)" = "$$(printf '0\n0')" ]

# Only the per-finger section of doc/runs/crossings.md, from the ac bench on
# both netlists at one crossing.
crossings-fingers: netlists $(PEX) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim --out build/runs/crossings_merged benches/crossings.toml ac --corner $(FINGER_CORNER) --samples 0 \
	  > build/runs/crossings_merged.log 2>&1; echo $$? > build/runs/crossings_merged.status
	$(FINGER_RUN) > build/runs/crossings_fingers.log 2>&1; echo $$? > build/runs/crossings_fingers.status
	@cat build/runs/crossings_merged.log build/runs/crossings_fingers.log
	$(PYTHON) tools/crossings.py build/runs/crossings_merged.log $(FINGER_TABLE) --command "make crossings-fingers" \
	  --into doc/runs/crossings.md > build/runs/crossings.md; \
	  status=$$?; [ -s build/runs/crossings.md ] && cp build/runs/crossings.md doc/runs/crossings.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/crossings_merged.status build/runs/crossings_fingers.status)" = "$$(printf '0\n0')" ]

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

#-------------------------------------------------------------------------------
# long records, outside CI
#-------------------------------------------------------------------------------
# Each record writes doc/runs/NAME.md in the same way. The model runs take
# their parameters from the model bench at typical, which model-fit runs once
# a make.
AMPLITUDES   := 0.025,0.05,0.1,0.15,0.2
FREQUENCIES  := 100e6,150e6,200e6,250e6,300e6
CODES        := $(shell seq -s, 0 31)
TRIM_SAMPLES := 100
MODEL_AT      = $$($(PYTHON) tools/records.py parameters build/runs/model_fit.log --limits signoff/dalvcsel.toml)
RECORD        = signoff sim -j $(RUN_JOBS) benches/records.toml --corner typical --samples 0
PAIRED        = --fit build/runs/model_fit.log --config benches/records.toml --limits signoff/dalvcsel.toml \
                --commit "$(RUN_COMMIT)"

records: thd-record im3-record trim-record gm-record area-record

model-fit: netlists $(PEX) $(MODEL) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim --out build/runs/model_fit signoff/dalvcsel.toml model --corner typical --samples 0 \
	  > build/runs/model_fit.log 2>&1; echo $$? > build/runs/model_fit.status
	@cat build/runs/model_fit.log

thd-record: model-fit
	$(RECORD) --out build/runs/thd_model model_thd $(MODEL_AT) --at vpp=$(AMPLITUDES) --at fin=$(FREQUENCIES) \
	  > build/runs/thd_model.log 2>&1; echo $$? > build/runs/thd_model.status
	$(RECORD) --out build/runs/thd_transistors thd_sweep --at vpp=0.1,0.2 --at fin=100e6,300e6 \
	  > build/runs/thd_transistors.log 2>&1; echo $$? > build/runs/thd_transistors.status
	@cat build/runs/thd_model.log build/runs/thd_transistors.log
	$(PYTHON) tools/records.py thd build/runs/thd_model.log build/runs/thd_transistors.log $(PAIRED) \
	  --amplitudes $(AMPLITUDES) --frequencies $(FREQUENCIES) --command "make thd-record" > build/runs/thd.md; \
	  status=$$?; [ -s build/runs/thd.md ] && cp build/runs/thd.md doc/runs/thd.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/thd_model.status build/runs/thd_transistors.status)" = "$$(printf '0\n0')" ]

im3-record: model-fit
	$(RECORD) --out build/runs/im3_model model_im3 $(MODEL_AT) > build/runs/im3_model.log 2>&1; \
	  echo $$? > build/runs/im3_model.status
	$(RECORD) --out build/runs/im3_transistors im3 > build/runs/im3_transistors.log 2>&1; \
	  echo $$? > build/runs/im3_transistors.status
	@cat build/runs/im3_model.log build/runs/im3_transistors.log
	$(PYTHON) tools/records.py im3 build/runs/im3_model.log build/runs/im3_transistors.log $(PAIRED) \
	  --command "make im3-record" > build/runs/im3.md; \
	  status=$$?; [ -s build/runs/im3.md ] && cp build/runs/im3.md doc/runs/im3.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/im3_model.status build/runs/im3_transistors.status)" = "$$(printf '0\n0')" ]

gm-record: model-fit
	$(RECORD) --out build/runs/gm_model model_gm_code $(MODEL_AT) --at code=$(CODES) \
	  > build/runs/gm_model.log 2>&1; echo $$? > build/runs/gm_model.status
	$(RECORD) --out build/runs/gm_transistors gm_code --at code=$(CODES) \
	  > build/runs/gm_transistors.log 2>&1; echo $$? > build/runs/gm_transistors.status
	@cat build/runs/gm_model.log build/runs/gm_transistors.log
	$(PYTHON) tools/records.py gm build/runs/gm_model.log build/runs/gm_transistors.log $(PAIRED) \
	  --command "make gm-record" > build/runs/gm_code.md; \
	  status=$$?; [ -s build/runs/gm_code.md ] && cp build/runs/gm_code.md doc/runs/gm_code.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/gm_model.status build/runs/gm_transistors.status)" = "$$(printf '0\n0')" ]

# The mismatch samples print no line of their own in the log, so the table
# reads each sample's output in its run folder.
trim-record: netlists $(PEX) $(MODEL) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/trim signoff/dalvcsel.toml trim --corner typical \
	  --samples $(TRIM_SAMPLES) > build/runs/trim.log 2>&1; echo $$? > build/runs/trim.status
	@cat build/runs/trim.log
	$(PYTHON) tools/records.py trim build/runs/trim.log --runs build/runs/trim/spec/trim --samples $(TRIM_SAMPLES) \
	  --config signoff/dalvcsel.toml --command "make trim-record" --commit "$(RUN_COMMIT)" > build/runs/trim.md; \
	  status=$$?; [ -s build/runs/trim.md ] && cp build/runs/trim.md doc/runs/trim.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/trim.status)" = 0 ]

# THD at 100 mVpp over codes, and the largest input for 3 % THD at a few codes,
# at the locked corners. The swing searches run at 100 mVpp first, so the THD
# curve runs the thd bench only at the codes that they leave out.
.PHONY: area-record
AREA_CORNERS := typical,slow_cold,fast_hot
AREA_CODES   := 0,1,2,3,5,7,10,14,21,26,31
SWING_CODES  := 0,5,10,21,31
CURVE_CODES  := 1,2,3,7,14,26

area-record: netlists $(PEX) $(PACKAGES)
	@mkdir -p build/runs doc/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/area_thd benches/records.toml thd_sweep --corner $(AREA_CORNERS) \
	  --samples 0 --at code=$(CURVE_CODES) --at vpp=0.1 --at fin=100e6 \
	  > build/runs/area_thd.log 2>&1; echo $$? > build/runs/area_thd.status
	signoff sim -j $(RUN_JOBS) --out build/runs/area_swing benches/records.toml swing --corner $(AREA_CORNERS) \
	  --samples 0 --at code=$(SWING_CODES) > build/runs/area_swing.log 2>&1; echo $$? > build/runs/area_swing.status
	@cat build/runs/area_thd.log build/runs/area_swing.log
	$(PYTHON) tools/records.py area build/runs/area_thd.log build/runs/area_swing.log --config benches/records.toml \
	  --corners $(AREA_CORNERS) --codes $(AREA_CODES) --swing-codes $(SWING_CODES) \
	  --command "make area-record" --commit "$(RUN_COMMIT)" > build/runs/operating_area.md; \
	  status=$$?; [ -s build/runs/operating_area.md ] && cp build/runs/operating_area.md doc/runs/operating_area.md; \
	  [ $$status -eq 0 ] && [ "$$(cat build/runs/area_thd.status build/runs/area_swing.status)" = "$$(printf '0\n0')" ]


#-------------------------------------------------------------------------------
# datasheet curves
#-------------------------------------------------------------------------------
# The gm curves come from a short AC run at the locked corners, and the THD,
# bias and operating-area curves from the committed tables of the records.
plots: netlists $(PEX) $(MODEL) $(PACKAGES) layout-png
	@mkdir -p build/runs
	signoff sim -j $(RUN_JOBS) --out build/runs/plots benches/records.toml gm_curve \
	  --corner typical,slow_cold,fast_hot --samples 0 > build/runs/plots.log 2>&1; \
	  status=$$?; cat build/runs/plots.log; [ $$status -eq 0 ]
	$(PYTHON) tools/plots.py --gm-runs build/runs/plots/spec/gm_curve --thd doc/runs/thd.md \
	  --gm-code doc/runs/gm_code.md --area doc/runs/operating_area.md --out doc

clean:
	rm -rf build
