PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3
CONFIG := signoff/wavstep.toml

.PHONY: all deps netlists rtl convert test signoff crossed startup-forced solver-check transfer-top clean

all: deps netlists rtl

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

# LOGIC
rtl: build/rtl/wavstep_logic.vvp

build/rtl/wavstep_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# MAIN JOB
convert: all
	signoff sim $(CONFIG) convert16 --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# RECORDED RUNS
# Runs too long for CI. Each writes its figures, failures too, under doc/ or build/.
CROSSED_CORNERS := ss_fast_passives ff_low_hot sf_low_cold fs_low_cold
CROSSED_BENCHES := stability startup settle flash clkgen
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench).$(corner).log))

crossed: doc/crossed_corners.rst

doc/crossed_corners.rst: $(CROSSED_LOGS)
	$(PYTHON) -m wavstep.report build/crossed --benches $(CROSSED_BENCHES) --corners $(CROSSED_CORNERS) --title "Crossed corners" > $@

# A failed bench is recorded in its log, so the target goes on to the page.
build/crossed/%.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/crossed/$* corners/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

# Each comparison runs a whole-core bench at both solver settings and keeps both outputs.
SOLVER_RUNS := convert16.tt convert16_tight.tt convert16.slow_cold convert16_tight.slow_cold offset.tt offset_tight.tt

solver-check: $(foreach run,$(SOLVER_RUNS),build/recorded/$(run).log)

transfer-top: build/recorded/transfer_top16.tt.log build/recorded/transfer_top32.tt.log

build/recorded/%.log: all
	@mkdir -p $(@D)
	-signoff sim -j 1 --samples 0 --out build/recorded/$* corners/recorded.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) > $@ 2>&1

clean:
	rm -rf build
