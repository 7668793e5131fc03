PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3
CONFIG := signoff/wavstep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists rtl model layout picture convert test signoff crossed startup-forced solver-check solver-check-blocks transfer-top offset-breakdown memory lock sfdr-draws clean

all: deps netlists rtl model layout

# PYTHON PACKAGES
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Magic draws the first integrator in batch. A KLayout pass adds the layer that Magic leaves out of rppd.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/wavstep_int1.gds build/layout/wavstep_int1.spice

build/layout/wavstep_int1.gds: layout/wavstep_int1.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wavstep_int1.tcl > build/layout/magic.log 2>&1
	klayout -zz -r layout/extblock.py -rd gds=$@
	@test -s $@

# The benches simulate this extraction of the drawn first integrator (extracted in signoff/).
build/layout/wavstep_int1.spice: build/layout/wavstep_int1.gds layout/extract.tcl layout/merge_fingers.py netlist/wavstep_int1.spice
	@rm -f $@ build/layout/*.ext
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1
	$(PYTHON) layout/merge_fingers.py build/layout/wavstep_int1_flat.spice netlist/wavstep_int1.spice $@

picture: doc/wavstep_int1_layout.png

doc/wavstep_int1_layout.png: build/layout/wavstep_int1.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd size=900

# LOGIC
rtl: build/rtl/wavstep_logic.vvp

build/rtl/wavstep_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# MODEL
MODEL := $(wildcard model/*.sv)

model: build/model/wavstep_model.vvp

build/model/wavstep_model.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL)

# MAIN JOB
convert: all
	signoff sim $(CONFIG) convert16 --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# RECORDED RUNS
# Runs too long for CI. Each writes its figures, failures too, under doc/ or build/.
CROSSED_CORNERS := ss_fast_passives ff_low_hot sf_low_cold fs_low_cold
CROSSED_BENCHES := stability startup settle flash clkgen
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench).$(corner).log))

crossed: doc/crossed_corners.rst

doc/crossed_corners.rst: $(CROSSED_LOGS) wavstep/report.py
	$(PYTHON) -m wavstep.report build/crossed --benches $(CROSSED_BENCHES) --corners $(CROSSED_CORNERS) --title "Crossed corners" > $@

# A failed bench is recorded in its log, so the target goes on to the page. Every log depends on
# the phony all, so make crossed reruns every bench, and make -o all crossed writes the page from
# the logs already made.
build/crossed/%.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/crossed/$* corners/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

# Each comparison runs a bench at both solver settings and keeps both outputs. startup, the one block
# bench with a looser setting, runs at every corner of CI, its tight setting given through a deck
# parameter. settle runs at its tight setting in CI.
CORNERS := tt slow_hot slow_cold fast_cold
SOLVER_RUNS := $(foreach corner,$(CORNERS),convert16.$(corner) convert16_tight.$(corner)) convert32.tt convert32_tight.tt offset.tt offset_tight.tt
BLOCK_SOLVER_RUNS := $(foreach corner,$(CORNERS),startup.$(corner).loose startup.$(corner).tight)
TIGHT_startup := solver_reltol=1e-4

solver-check: solver-check-blocks $(foreach run,$(SOLVER_RUNS),build/recorded/$(run).log)

solver-check-blocks: $(foreach run,$(BLOCK_SOLVER_RUNS),build/recorded/solver/$(run).log)

build/recorded/solver/%.loose.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/recorded/solver/$*.loose $(CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

build/recorded/solver/%.tight.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/recorded/solver/$*.tight --at $(TIGHT_$(word 1,$(subst ., ,$*))) $(CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

transfer-top: build/recorded/transfer_top16.tt.log build/recorded/transfer_top32.tt.log

# Memory between conversions (design review R4 and R14), both modes at slow_cold and tt, the longer
# P = 32 runs first.
memory: $(foreach mode,memory32 memory16,build/recorded/$(mode).slow_cold.log build/recorded/$(mode).tt.log)

# SFDR at P = 32 over 1 000 draws of the capacitor units at tt, from one run of the model's fixtures.
sfdr-draws: build/recorded/sfdr_draws.tt.log

# Reset cycles alone after the power-up at every corner, for the reset cycles of the whole-core decks.
lock: $(foreach corner,$(CORNERS),build/recorded/lock.$(corner).log)

# Both rails at the two cold corners, the rail set through the deck's parameter.
FORCED_RUNS := $(foreach corner,slow_cold fast_cold,$(foreach rail,0 1,build/recorded/startup_forced.$(corner).rail$(rail).log))

startup-forced: $(FORCED_RUNS)

build/recorded/startup_forced.%.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/recorded/startup_forced.$* --at rail=$(subst rail,,$(word 2,$(subst ., ,$*))) corners/recorded.toml startup_forced --corner $(word 1,$(subst ., ,$*)) > $@ 2>&1

offset-breakdown: build/recorded/stage_offset.log

build/recorded/stage_offset.log: all
	@mkdir -p $(@D)
	-signoff sim -j 2 --samples 16 --out build/recorded/stage_offset corners/offset_breakdown.toml stage_offset --corner tt > $@ 2>&1

build/recorded/%.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --samples 0 --out build/recorded/$* corners/recorded.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

clean:
	rm -rf build
