# signsharecorrelator build
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
SEQUENCER_RTL := rtl/sequencer.sv
COSIM_RTL := rtl/sequencer_cosim.sv $(SEQUENCER_RTL)
STIM_BENCHES := function power transfer orthogonal supply
STIMULI := $(foreach bench,$(STIM_BENCHES),build/stim/$(bench).spice build/stim/$(bench).json) build/stim/plates.spice
CONFIG := signoff/correlator.toml

.PHONY: all setup netlists sequencer stimuli layout layout_png flow function crossed_function signoff supply_sweep test clean

all: netlists sequencer stimuli layout flow

netlists: $(NETLISTS)

sequencer: build/synth/sequencer.v build/rtl/sequencer_cosim

stimuli: $(STIMULI)

layout: build/layout/bank.gds

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# xschem exits 1 with no netlist where HOME has no .xschem folder, and the kit's xschemrc
# looks for its own files under $PDK, which may name another kit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# d_cosim model; sequencer.spice names this exact file
build/rtl/sequencer_cosim: $(COSIM_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(COSIM_RTL)

# synthesis to the kit's standard cells, for the sequencer's netlist power
SYNTH_SCRIPT = read_slang $(SEQUENCER_RTL) --top sequencer; \
	synth -top sequencer -flatten; dfflibmap -liberty $(LIBERTY_TYP); \
	abc -liberty $(LIBERTY_TYP); opt_clean; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	tee -o build/synth/sequencer_stat.txt stat -liberty $(LIBERTY_TYP); \
	write_verilog -noattr -noexpr build/synth/sequencer.v

build/synth/sequencer.v: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/sequencer.log -p '$(SYNTH_SCRIPT)'

# the sequencer through the stock OpenROAD flow, then timed at each corner alone. It runs
# on two threads, the count that its recorded figures came from, because the placer and
# router need not give the same result on another count (FLOW_CORES overrides).
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?= 2
FLOW_SOURCES := $(SEQUENCER_RTL) $(wildcard flow/*)

flow: build/flow/flow.done

build/flow/flow.done: $(FLOW_SOURCES)
	FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(FLOW_CORES) flow/run.sh

$(STIMULI) &: signshare/benchstim.py signshare/stimulus.py signshare/chips.py
	$(PYTHON) -m signshare.benchstim --out build/stim

# The drawn bank. Magic reads any .mag left in its folder before drawing a cell of that
# name, so the folder is emptied first, and a failed script leaves no GDS behind.
build/layout/bank.gds: layout/bank.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bank.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; rm -f bank.gds; exit 1; }
	@test -s $@ || { echo "no GDS in $@"; exit 1; }

# main job: the four-user function bench at typical, and a plot of the held outputs
function: all
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) -m signshare.plot build/signoff/correlator.sim.function/spec/function/tt/function.dat \
		build/function_tt.png

signoff: all
	signoff run $(CONFIG)

# the whole-circuit function bench at the two temperature-crossed corners: slow and cold at
# the high supply, fast and hot at the low one, with the strobe delay of the transistors' corner
crossed_function: all
	signoff sim $(CONFIG) function --corner slow_cold --at vdd=1.32 --at vdrv=1.32 \
		--at seq_delay=1.5e-9 --out build/crossed_function/slow_cold_high
	signoff sim $(CONFIG) function --corner fast_hot --at vdd=1.14 --at vdrv=1.14 \
		--at seq_delay=1.1e-9 --out build/crossed_function/fast_hot_low

# supply error at eight ripple phases, 12.5 ns apart from the share edge, at every corner
RIPPLE_SHIFTS := 0,1.25e-8,2.5e-8,3.75e-8,5e-8,6.25e-8,7.5e-8,8.75e-8
SWEEP_CORNERS ?= tt slow_cold fast_hot
supply_sweep: all
	rm -f build/sweep/supply_sweep.md
	for corner in $(SWEEP_CORNERS); do \
		signoff sim $(CONFIG) supply --corner $$corner --at ripple_shift=$(RIPPLE_SHIFTS) -j 8 \
			--out build/sweep/supply_$$corner || exit 1; \
		$(PYTHON) -m signshare.sweep build/sweep/supply_$$corner/spec/values.csv supply ripple_shift \
			--period 1e-7 >> build/sweep/supply_sweep.md || exit 1; \
		echo >> build/sweep/supply_sweep.md; \
	done
	cat build/sweep/supply_sweep.md

.PHONY: logic
logic:
	$(PYTHON) -m signshare.logic

test: all
	$(PYTHON) -m pytest -q tests

# bit-error rate and dynamic range of the real-number model over eight dies (model seeds),
# typical parameters unless MODEL_PARAMS names another corner's
.PHONY: ber dynamic_range
MODEL_PARAMS ?= model/params/tt.svh
MODEL_SOURCES := $(SEQUENCER_RTL) model/correlator_model.sv model/correlator_model_run.sv \
	signshare/model_sweep.py

ber: $(MODEL_SOURCES) $(MODEL_PARAMS)
	$(PYTHON) -m signshare.model_sweep ber --params $(MODEL_PARAMS) --out build/model

dynamic_range: $(MODEL_SOURCES) $(MODEL_PARAMS)
	$(PYTHON) -m signshare.model_sweep dynamic_range --params $(MODEL_PARAMS) --out build/model

clean:
	rm -rf build

# the datasheet's plots from a whole signoff run, the ripple phase sweep and make ber, not part of all
.PHONY: plots
PLOTS_RUN ?= build/signoff/correlator
BER_PNG ?= build/model/ber.png
DYNAMIC_RANGE_PNG ?= build/model/dynamic_range.png
plots:
	$(PYTHON) -m signshare.datasheet_plots --run $(PLOTS_RUN) --sweep build/sweep/supply_tt/spec/values.csv \
		--stimulus build/stim/transfer.json --ber $(BER_PNG) --period 1e-7 --out doc
	@test -s $(DYNAMIC_RANGE_PNG) || { echo "no $(DYNAMIC_RANGE_PNG): run make dynamic_range"; exit 1; }
	cp $(DYNAMIC_RANGE_PNG) doc/dynamic_range.png

# picture of the drawn bank for the datasheet, not part of all
layout_png: build/layout/bank.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py \
		-rd gds=build/layout/bank.gds -rd png=doc/layout.png
	@test -s doc/layout.png
