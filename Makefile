# ---------------------------------------------------------------------------
# Makefile -- build, simulate and sign off Zanotch
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

CELLS    := lna_core lna_bias level_shifter notch_capbank negr_pair
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES  := ac wakeup stability swing pd iip3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL      := rtl/sequencer.sv

.PHONY: all netlists sim test unit signoff clean
.DELETE_ON_ERROR:

all: netlists build/sequencer.vvp build/synth/sequencer.spice

# ---------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------

build/sequencer.vvp: $(RTL) rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv $(RTL) \
	    -l $(STDCELL)/verilog/sg13g2_stdcell.v -l $(STDCELL)/verilog/sg13g2_udp.v \
	    > build/iverilog.log 2>&1 || { cat build/iverilog.log; exit 1; }

# Yosys reads no environment variables, so the kit's cells are reached
# through a link in build/synth.
build/synth/cell_blackboxes.v: synth/cell_blackboxes.py
	@mkdir -p build/synth
	ln -sfn $(STDCELL) build/synth/stdcell
	python3 synth/cell_blackboxes.py build/synth/stdcell/spice/sg13g2_stdcell.spice \
	    build/synth/stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib > $@

build/synth/sequencer.spice: $(RTL) synth/sequencer.ys build/synth/cell_blackboxes.v
	yosys -q -l build/synth/sequencer.log -s synth/sequencer.ys

# ---------------------------------------------------------------------------
# Simulation at the typical corner
# ---------------------------------------------------------------------------

sim: all
	@for bench in $(BENCHES); do \
	    signoff sim signoff/zanotch.toml $$bench --corner tt --samples 0 > build/sim_$$bench.log 2>&1 || true; \
	done
	@sed -n '1,2p' build/signoff/zanotch.sim.ac/spec/table.md
	@for bench in $(BENCHES); do \
	    sed -n '3,$$p' build/signoff/zanotch.sim.$$bench/spec/table.md 2>/dev/null \
	        || echo "| $$bench | | no table, see build/sim_$$bench.log | | | | | failed |"; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

unit: all
	python3 -m unittest discover -s tests -p 'test_*.py'
	python3 tests/test_cell_pins.py

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
