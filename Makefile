# =============================================================================
# Makefile: builds, benches and checks of divshare
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := pixel_sf col_source col_amp bias_tree cms_net level_shifter out_buffer out_clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl test line plots clean

all: netlists rtl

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
# Main job and tests
# -----------------------------------------------------------------------------

CORNER ?= tt
KIT    ?= ihp-sg13g2

line:
	tclsh tcl/main.tcl --corner $(CORNER) --kit $(KIT)

test: all
	tclsh tests/run.tcl

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------

RTL := rtl/cms_sequencer.sv rtl/cms_sequencer_cosim.sv

rtl: build/rtl/cms_sequencer.vvp

build/rtl/cms_sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cms_sequencer_cosim -o $@ $(RTL)

# -----------------------------------------------------------------------------
# Plot of the last sign-off run's order-8 line at tt (needs gnuplot)
# -----------------------------------------------------------------------------

RUN ?= last sign-off run
LINE_TABLE := build/signoff/divshare/spec/line/tt/line_o8g64.txt

plots:
	gnuplot -e "table='$(LINE_TABLE)'; run='$(RUN)'; output='doc/line_o8g64_tt.png'" plots/line.gp

clean:
	rm -rf build
