# Ingaro first pipeline stage

ifndef PDK_ROOT
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ingaro.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists cosim layout extracted layout-plot demo test bench signoff crossed sfdr-residue area clean
.PHONY: logic logic-sim logic-reset flow logic-plot
.PHONY: model model-tone model-offsets datasheet

all: netlists cosim logic model layout extracted

netlists: $(NETLISTS) build/xschem/mdac_core_full.spice

# the drawn core with its three leaves, for LVS
build/xschem/mdac_core_full.spice: spice/mdac_core.spice build/xschem/ota.spice build/xschem/cap_array.spice build/xschem/mdac_switches.spice
	cat $^ > $@

# xschem comments out the top .subckt line, so restore it for the SPICE levels above
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

# MDAC core layout, drawn from scratch in its own folder
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/mdac_core.mag

build/layout/mdac_core.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac_core.tcl > magic.log 2>&1 < /dev/null
	test -f build/layout/mdac_core.gds

# Magic's extraction of the core with the fingers of each device merged, which the benches simulate
extracted: build/layout/mdac_core_merged.spice

build/layout/mdac_core_merged.spice: build/layout/mdac_core.mag build/xschem/mdac_core_full.spice
	signoff extract layout/extract.toml mdac_core
	$(PYTHON) -m ingaro.merge_fingers build/extracted/mdac_core.spice $@

# picture of the drawn core for the documents
layout-plot: layout
	$(PYTHON_EXE) -m ingaro.layout_plot build/layout/mdac_core.gds doc/mdac_core_layout.png --width 640 --height 760

# datasheet tables and curves from the sign-off runs in build/signoff: make datasheet RUN="the run's name"
datasheet: layout-plot logic-plot
	$(PYTHON) -m ingaro.curves "$(RUN)"

# Verilator library for d_cosim
cosim: build/cosim/ingaro_cosim.so

build/cosim/ingaro_cosim.so: benches/cosim/ingaro_cosim.v $(RTL)
	@mkdir -p build/cosim
	cp benches/cosim/ingaro_cosim.v $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen ingaro_cosim.v $(notdir $(RTL))

# self-checking bench of the logic around the model (Verilator) and its reset test (Icarus)
MODEL_SV := model/stage_model.sv model/backend_model.sv
logic: build/logic/obj/logic_bench build/logic/logic_reset.vvp

build/logic/obj/logic_bench: benches/logic/logic_bench.sv $(RTL) $(MODEL_SV)
	@mkdir -p build/logic
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-INITIALDLY -O2 --top-module logic_bench \
	  -Mdir build/logic/obj -o logic_bench $(MODEL_SV) $(RTL) benches/logic/logic_bench.sv > build/logic/verilator.log

build/logic/logic_reset.vvp: benches/logic/logic_reset.sv $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL) benches/logic/logic_reset.sv

logic-sim: logic
	$(PYTHON) -m ingaro.logic sim

logic-reset: logic
	$(PYTHON) -m ingaro.logic reset

# the logic through the stock OpenROAD flow into build/flow/
flow:
	flow/run.sh

# picture of the routed logic for the documents
logic-plot:
	$(PYTHON_EXE) -m ingaro.layout_plot build/flow/results/ihp-sg13g2/ingaro_logic/base/6_final.gds doc/logic_layout.png --width 600 --height 600

# pipeline model around the stage logic, compiled once for the model benches
MODEL_FILES := model/model_top.sv model/stage_model.sv model/backend_model.sv
model: build/model/obj/model_top build/model/match/match_top

build/model/obj/model_top: $(MODEL_FILES) $(RTL)
	@mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -O2 -Wno-fatal -Wno-lint -Wno-style --top-module model_top \
	  -Mdir build/model/obj -o model_top $(MODEL_FILES) $(RTL) > build/model/verilator.log 2>&1

build/model/match/match_top: model/match_top.sv model/stage_model.sv
	@mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -O2 -Wno-fatal -Wno-lint -Wno-style --top-module match_top \
	  -Mdir build/model/match -o match_top $^ > build/model/verilator_match.log 2>&1

# trim runs with a tone at fs/4 against the calibration sine, on the model alone, outside CI
model-tone: model
	$(PYTHON) -m ingaro.model --tone

# configuration offsets of the extracted core under the kit's mismatch, seeds 1 to 20 at tt, outside CI
model-offsets: all
	rm -rf build/model_offsets
	signoff sim sweeps/model_offsets.toml model_offsets --corner tt --samples 20 -j 2 --out build/model_offsets
	$(PYTHON) -m ingaro.model --offset-table build/model_offsets/spec/model_offsets

# run one bench at one corner while designing: make bench BENCH=ota_loop CORNER=tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: setup all
	$(PYTHON) -m ingaro.demo

test: setup model
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES := bias_startup ota_loop ota_cm comparator_gain comparator_skew phases sfdr residue
CROSSED_CORNERS := sf fs ss_cold_high ff_hot_low tt_wcs tt_bcs
crossed: all
	@mkdir -p build
	rm -f build/crossed.log
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    echo "running $$bench at $$corner"; \
	    signoff sim sweeps/crossed.toml $$bench --corner $$corner >> build/crossed.log 2>&1 || exit 1; \
	  done; \
	done
	cat build/crossed.log

# sampled SFDR from the amplified residue at ss_cold and tt, outside CI
SFDR_RESIDUE_CORNERS := ss_cold tt
sfdr-residue: all
	@mkdir -p build
	rm -f build/sfdr_residue.log
	for corner in $(SFDR_RESIDUE_CORNERS); do \
	  echo "running sfdr_residue at $$corner"; \
	  signoff sim sweeps/sampling.toml sfdr_residue --corner $$corner -j 1 --out build/sim/sfdr_residue_$$corner >> build/sfdr_residue.log 2>&1 || exit 1; \
	done
	grep -h "_dbc\|distortion_difference" build/sim/sfdr_residue_*/spec/sfdr_residue/*/post.log

# device area of every leaf cell
area: netlists
	$(PYTHON) -m ingaro.area $(NETLISTS) --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

clean:
	rm -rf build
