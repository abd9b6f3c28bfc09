# ivtrak: the stages of one variant, each producing files the next reads (all under build/<variant>/).
#   make [VARIANT=fast200_nmos]   generate, simulate, lay out, sign off, extract, re-simulate, datasheet
#   make test                     the tests CI runs (unit tests, the whole flow, planted faults)
VARIANT ?= fast200_nmos
B       := build/$(VARIANT)
S       := $(B)/stamps
CELL    := th_$(VARIANT)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCL     := tclsh tcl/ivtrak.tcl
SRC     := $(wildcard tcl/*.tcl) variants/$(VARIANT).tcl

.PHONY: family all deps netlist sim layout drc lvs xschem xfaults guardring centroid pex devsim postsim xsim xpostsim xcheck datasheet faults mccheck mutants test unit kitfit clean
all: datasheet

# every built member of the family (variants/*.tcl), each through its whole flow
family:
	for v in $(basename $(notdir $(wildcard variants/*.tcl))); do $(MAKE) VARIANT=$$v datasheet || exit 1; done

netlist:   $(B)/sizing.dict
sim:       $(S)/sim
layout:    $(S)/layout
drc:       $(S)/drc
lvs:       $(S)/lvs
xschem:    $(S)/xschem
guardring: $(S)/guardring
centroid:  $(S)/centroid
pex:       $(S)/pex
devsim:    $(S)/devsim
postsim:   $(S)/postsim
xsim:      $(S)/xsim
xpostsim:  $(S)/xpostsim
xcheck:    $(S)/xcheck
datasheet: $(S)/datasheet

# netlists, benches (sch and pex decks) and the Magic layout script; prints the hand hold step
$(B)/sizing.dict: $(SRC) $(wildcard scripts/*)
	$(TCL) gen $(VARIANT)

# the schematic decks of both families (primary and cross-check) in one pool, the longest first
# over nproc workers (scripts/stage_sims.sh)
$(S)/sim $(S)/xsim &: $(B)/sizing.dict
	scripts/stage_sims.sh $(VARIANT) sch xsch
	@mkdir -p $(S) && touch $(S)/sim $(S)/xsim

$(S)/layout: $(B)/sizing.dict
	scripts/layout.sh $(VARIANT)
	@mkdir -p $(S) && touch $@

$(S)/drc: $(S)/layout
	scripts/drc.sh $(VARIANT)
	@touch $@

$(S)/lvs: $(S)/layout
	scripts/lvs.sh $(VARIANT)
	@touch $@

# the xschem views (written by the netlist stage): xschem's LVS netlist of th_V.sch equal to the
# CDL and the layout's LVS against it; its simulation netlist in the hold deck at tt against the
# generated SPICE; the schematic's picture for the datasheet (scripts/xschem.sh)
$(S)/xschem: $(S)/layout
	scripts/deps.sh
	scripts/xschem.sh $(VARIANT)
	@touch $@

$(S)/guardring: $(S)/layout
	scripts/guardring.sh $(VARIANT)
	@touch $@

$(S)/centroid: $(S)/layout
	scripts/centroid.sh $(VARIANT)
	@touch $@

$(S)/pex: $(S)/lvs
	scripts/pex.sh $(VARIANT)
	@touch $@

# the extracted netlist's decks of both families and the devices-only decks in one pool, the
# longest first, with the planted layout faults (they need only the layout; tests/faults.sh
# report gives their verdict in the test's faults stage)
$(S)/postsim $(S)/xpostsim $(S)/devrun &: $(S)/pex
	scripts/stage_sims.sh $(VARIANT) pex xpex dev faults
	@touch $(S)/postsim $(S)/xpostsim $(S)/devrun

# the devices-only extraction in the schematic's hold and settle benches at tt, held to the
# schematic's figures (10 uV / 1 %): the two netlists describe each device alike
$(S)/devsim: $(S)/devrun $(S)/sim
	$(TCL) devcheck $(VARIANT)
	@touch $@

# the cross-check family (tcl/xbench.tcl: PWL clocks, own timing and sample instants, waveforms
# measured by tcl/xmeas.tcl; simulated with the sim and postsim pools above) on the schematic and
# on the extracted netlist, and every figure of the primary benches held to it (tcl/xcheck.tcl:
# 10 % or a floor near zero)
$(S)/xcheck: $(S)/sim $(S)/postsim $(S)/xsim $(S)/xpostsim
	$(TCL) xcheck $(VARIANT)
	@touch $@

$(S)/datasheet: $(S)/sim $(S)/drc $(S)/lvs $(S)/xschem $(S)/guardring $(S)/centroid $(S)/devsim $(S)/postsim $(S)/xcheck $(wildcard spec/*.tsv)
	scripts/deps.sh
	$(TCL) datasheet $(VARIANT)
	@touch $@

# planted faults: damage applied to copies (tests/faults/<id>.tcl), each caught by its check
faults: $(S)/layout
	tests/faults.sh $(VARIANT)

# the xschem views' planted copies (tests/xfaults/<id>.tcl), each failing the netlist comparison and
# the layout's LVS, each undamaged twin passing both
xfaults: $(S)/layout
	tests/xschem_faults.sh $(VARIANT)

# Monte Carlo bench checks: mismatch is active (sch and pex), the same seed repeats byte for byte
mccheck: $(S)/pex
	tclsh tests/mc_checks.tcl $(VARIANT)

# planted measurement slips in a scratch copy of the primary measurement, each caught by the
# cross-check or the spec gate's row tests (tests/mutants.tcl; after xcheck)
mutants: $(S)/xcheck
	tclsh tests/mutants.tcl $(VARIANT)

# Debian packages the flow uses that the machine may lack (gnuplot for the datasheet's plots)
deps:
	scripts/deps.sh

unit:
	tclsh tests/unit.tcl
	tclsh tests/gate.tcl
	tclsh tests/spec_frozen.tcl
	tclsh tests/limits.tcl
	tclsh tests/bench_meas.tcl
	tclsh tests/xcheck_fake.tcl
	tclsh tests/xmeas_cache.tcl

test:
	tests/run.sh

kitfit:
	kitfit/run.sh

clean:
	rm -rf build
