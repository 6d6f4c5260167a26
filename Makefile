# Ingaro first pipeline stage

ifndef PDK_ROOT
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/ingaro.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists cosim demo test bench signoff crossed area clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem comments out the top .subckt line, so restore it for the SPICE levels above
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/$* $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

# Verilator library for d_cosim
cosim: build/cosim/ingaro_cosim.so

build/cosim/ingaro_cosim.so: benches/cosim/ingaro_cosim.v $(RTL)
	@mkdir -p build/cosim
	cp benches/cosim/ingaro_cosim.v $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen ingaro_cosim.v $(notdir $(RTL))

# run one bench at one corner while designing: make bench BENCH=ota_loop CORNER=tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: setup all
	$(PYTHON) -m ingaro.demo

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the crossed corners, outside CI
CROSSED_BENCHES := bias_startup ota_loop ota_cm comparator_gain comparator_skew phases sfdr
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

# device area of every leaf cell
area: netlists
	$(PYTHON) -m ingaro.area $(NETLISTS) --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

clean:
	rm -rf build
