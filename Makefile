# =============================================================================
# Makefile: builds, benches and checks of divshare
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := pixel_sf col_source col_amp bias_tree cms_net level_shifter out_buffer out_clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout layout-png test line seq model-records plots crossings flow clean

all: netlists rtl layout

# -----------------------------------------------------------------------------
# Netlists from the schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs a writable home with a .xschem folder, and exits 0 on some failures
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist build/home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ \
	  || { echo "netlist of $* failed, see build/netlist/$*.log"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Layout of col_amp (Magic batch; the time-out stops a script that loops)
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/col_amp.gds

build/layout/col_amp.gds: layout/col_amp.tcl
	@mkdir -p build/layout
	@rm -f build/layout/*.mag build/layout/*.gds
	timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) layout/col_amp.tcl >build/layout/col_amp.log 2>&1 </dev/null
	@test -s $@ || { echo "layout of col_amp failed, see build/layout/col_amp.log"; exit 1; }

# picture for the datasheet (KLayout's Python)
layout-png: build/layout/col_amp.gds
	$(PYTHON_EXE) layout/col_amp_png.py $< doc/col_amp_layout.png

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------

CORNER ?= tt
KIT    ?= ihp-sg13g2

line:
	tclsh tcl/main.tcl --corner "$(CORNER)" --kit "$(KIT)"

test: all
	tclsh tests/run.tcl

# -----------------------------------------------------------------------------
# Crossings of the ranges, outside CI: each block's shortest bench at each
# crossing corner of crossings/crossings.toml, one log a run
# -----------------------------------------------------------------------------

CROSS_BENCHES := gain settle stability linearity cms seq_smoke
CROSS_CORNERS := ss_cold_apart ff_hot_low ss_passives_bcs ff_passives_wcs
CROSS_LOGS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)@$(c).log))

crossings: all
	@rm -f $(CROSS_LOGS)
	@$(MAKE) -k -j 4 $(CROSS_LOGS); status=$$?; grep -h '^row ' $(CROSS_LOGS) | sort; exit $$status

build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --samples 0 --out build/crossings/$* >$@ 2>&1 || { cat $@; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------

RTL := rtl/cms_sequencer.sv rtl/cms_sequencer_cosim.sv

rtl: build/rtl/cms_sequencer.vvp

build/rtl/cms_sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cms_sequencer_cosim -o $@ $(RTL)

# -----------------------------------------------------------------------------
# Sequencer through the OpenROAD flow, into build/flow
# -----------------------------------------------------------------------------

flow:
	tclsh flow/flow.tcl

# -----------------------------------------------------------------------------
# Sequencer bench and reset test in Icarus, as the seq bench runs them
# -----------------------------------------------------------------------------

seq:
	@mkdir -p build/seq
	SIGNOFF_DIR=$(CURDIR)/build/seq tclsh benches/seq.tcl

# -----------------------------------------------------------------------------
# Model records outside CI: linearity over the whole output range at both
# gains and orders 2, 4 and 8, from a model bench run's parameters
# -----------------------------------------------------------------------------

MODEL_RUN ?= build/signoff/divshare/spec/model/tt

model-records:
	tclsh tcl/model_records.tcl "$(MODEL_RUN)" "$(RUN)" doc/model_records.rst

# -----------------------------------------------------------------------------
# Plots of a whole sign-off run (needs gnuplot)
# -----------------------------------------------------------------------------

RUN        ?= last sign-off run
RUN_DIR    ?= build/signoff/divshare
PLOT_DIR   := build/plots
LINE_TABLE := $(RUN_DIR)/spec/line/tt/line_o8g64.txt

plots:
	tclsh tcl/plot_tables.tcl "$(RUN_DIR)" $(PLOT_DIR)
	gnuplot -e "table='$(LINE_TABLE)'; run='$(RUN)'; output='doc/line_o8g64_tt.png'" plots/line.gp
	gnuplot -e "table='$(PLOT_DIR)/gain_noise.txt'; run='$(RUN)'; output='doc/gain_noise.png'" plots/gain_noise.gp
	gnuplot -e "table='$(PLOT_DIR)/noise_orders.txt'; run='$(RUN)'; output='doc/noise_orders.png'" plots/noise_orders.gp

clean:
	rm -rf build
