# ---------------------------------------------------------------------------
# Makefile -- build, simulate and sign off Zanotch
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

CELLS    := lna_core lna_bias level_shifter notch_capbank negr_pair
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES  := ac wakeup stability swing pd pd_from_on iip3 model
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
RTL      := rtl/sequencer.sv
TRAP     := notch_capbank negr_pair
LAYOUTS  := $(TRAP) lna_core

.PHONY: all netlists layout merged layout-png sim crossings pd-sweep channels kick-sweep montecarlo plots image-sweep flow model-params test unit signoff release clean
.DELETE_ON_ERROR:

all: netlists layout merged build/sequencer.vvp build/synth/sequencer.spice build/synth/sequencer.v

# ---------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl scripts/layout.sh scripts/extblock.py
	scripts/layout.sh $<

# The HBTs are the kit's KLayout PCells, read into Magic unchanged
HBTS := build/hbt/npn13G2_nx10.gds build/hbt/npn13G2_nx5.gds

$(HBTS) &: scripts/hbt_gds.py
	python3 scripts/hbt_gds.py 10 5

build/layout/lna_core.gds: $(HBTS)

# The trap as Magic extracts it, with parallel fingers and MIM units merged,
# for the macro's benches (design notes, "Operating point with the pair
# extracted")
merged: $(TRAP:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice scripts/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/trap.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# Datasheet pictures of the drawn cells
layout-png: layout $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd cell=$*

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

# One Yosys run writes the SPICE netlist for the pd benches and the
# gate-level Verilog for the logic bench.
build/synth/sequencer.spice build/synth/sequencer.v &: $(RTL) synth/sequencer.ys build/synth/cell_blackboxes.v
	yosys -q -l build/synth/sequencer.log -s synth/sequencer.ys

# ---------------------------------------------------------------------------
# Simulation at the typical corner
# ---------------------------------------------------------------------------

# Every bench runs side by side, one ngspice each.
sim: all
	signoff sim signoff/zanotch.toml $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES)) \
	    --out build/sim > build/sim.log 2>&1 || { tail -n 20 build/sim.log; exit 1; }
	@cat build/sim/spec/table.md

# ---------------------------------------------------------------------------
# Records outside sign-off
# ---------------------------------------------------------------------------

CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
JOBS      ?= $(shell nproc)

# Each block's shortest bench at the crossings of the specification's ranges,
# the drawn core's own bench with them
crossings: all
	@signoff sim benches/crossings.toml ac stability swing pd --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; status=$$?; \
	grep -E '^(ac|stability|swing|pd) ' build/crossings.log; \
	cat build/crossings/spec/table.md; \
	signoff sim benches/core_crossings.toml core_gain --corner $(CROSSINGS) --samples 0 \
	    -j $(JOBS) --out build/core_crossings > build/core_crossings.log 2>&1 || status=1; \
	grep -E '^core_gain ' build/core_crossings.log; \
	cat build/core_crossings/spec/table.md; exit $$status

# Power-down current over trim codes at ff_hot, which sets the pd bench's codes
pd-sweep: all
	@signoff sim signoff/zanotch.toml pd --corner ff_hot --samples 0 -j $(JOBS) \
	    --at cap_code=0,43,85,127 --at tail_code=0,16,31 \
	    --out build/pd_sweep > build/pd_sweep.log 2>&1; status=$$?; \
	grep -E '^pd ' build/pd_sweep.log; \
	cat build/pd_sweep/spec/values.csv; exit $$status

# Trim table of channels 36 to 64 at every corner, for the datasheet
CHANNELS := 36,40,44,48,52,56,60,64

channels: all
	@mkdir -p build/channels
	@signoff sim benches/channels.toml channel --samples 0 -j $(JOBS) --at channel=$(CHANNELS) \
	    --out build/channels/runs > build/channels/sim.log 2>&1; status=$$?; \
	grep -E '^channel ' build/channels/sim.log; \
	python3 scripts/channel_table.py build/channels/runs/spec/values.csv build/channels/table.md || status=1; \
	cat build/channels/table.md; exit $$status

# Ring growth after a small kick at every tail code at the cap codes of
# channels 36, 40 and 64, at the trimmed tail code and the one above for
# every channel of the trim table, and there for channels 36 and 40 with the
# trim pins tied to the rails through 1 Ohm and through 1 kOhm
KICK_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
KICK_TAILS   := $(shell seq -s, 0 31)

kick-sweep: all
	@mkdir -p build/kick_sweep
	@signoff sim benches/kick_sweep.toml kick --corner $(KICK_CORNERS) --samples 0 -j $(JOBS) \
	    --at channel=36,40,64 --at kick_tail=$(KICK_TAILS) \
	    --out build/kick_sweep/tails > build/kick_sweep/tails.log 2>&1; status=$$?; \
	signoff sim benches/kick_sweep.toml kick --corner $(KICK_CORNERS) --samples 0 -j $(JOBS) \
	    --at channel=$(CHANNELS) --at tail_step=0,1 \
	    --out build/kick_sweep/channels > build/kick_sweep/channels.log 2>&1 || status=1; \
	signoff sim benches/kick_sweep.toml kick --corner $(KICK_CORNERS) --samples 0 -j $(JOBS) \
	    --at channel=36,40 --at tail_step=0,1 --at tie_ohms=1,1000 \
	    --out build/kick_sweep/ties > build/kick_sweep/ties.log 2>&1 || status=1; \
	grep -hE '^kick ' build/kick_sweep/tails.log build/kick_sweep/channels.log build/kick_sweep/ties.log; \
	cat build/kick_sweep/tails/spec/table.md build/kick_sweep/channels/spec/table.md \
	    build/kick_sweep/ties/spec/table.md; exit $$status

# 100 fixed-seed mismatch samples of the ac bench at tt and ff_cold
montecarlo: all
	@signoff sim signoff/zanotch.toml ac --corner tt,ff_cold --samples 100 \
	    -j $(JOBS) --out build/montecarlo > build/montecarlo.log 2>&1; status=$$?; \
	grep -E '^ac ' build/montecarlo.log; \
	cat build/montecarlo/spec/table.md; exit $$status

# The model's typical parameters, committed for the logic bench
model-params: all
	@signoff sim signoff/zanotch.toml model --corner tt --samples 0 -j 1 \
	    --out build/model > build/model.log 2>&1 || { tail -n 20 build/model.log; exit 1; }
	cp build/model/spec/model/tt/params.txt model/params_tt.txt

# Sequencer through the stock OpenROAD flow into build/flow
flow:
	python3 flow/run_flow.py

# Datasheet curves at tt and the corners of lowest gain and rejection, and
# the wake-up at tt (matplotlib needed)
PLOT_CORNERS := tt,ss_hot,ff_cold

plots: all
	@mkdir -p build/plots
	@run="make plots, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	signoff sim benches/plots.toml curves --corner $(PLOT_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/plots/curves > build/plots/curves.log 2>&1 || { tail -n 20 build/plots/curves.log; exit 1; }; \
	signoff sim benches/plots.toml wakeup --corner tt --samples 0 -j 1 \
	    --out build/plots/wakeup > build/plots/wakeup.log 2>&1 || { tail -n 20 build/plots/wakeup.log; exit 1; }; \
	python3 scripts/plots.py build/plots/curves build/plots/wakeup doc "$$run"

# Two-tone rejection and wanted gain against image level at tt and ff_cold,
# with its table and curve. The rejection row misses at the top levels, so
# the script, which needs every run's figures, sets the status.
IMAGE_LEVELS := -40,-35,-30,-25,-20,-15,-10

image-sweep: all
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	@mkdir -p build/image_sweep
	@run="make image-sweep, $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)"; \
	signoff sim benches/image_sweep.toml two_tone --corner tt,ff_cold --samples 0 -j $(JOBS) \
	    --at image_dbm=$(IMAGE_LEVELS) --out build/image_sweep/runs > build/image_sweep/runs.log 2>&1; \
	grep -E '^two_tone ' build/image_sweep/runs.log; \
	python3 scripts/image_sweep.py build/image_sweep/runs build/image_sweep doc/plot_image_level.png "$$run"

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

unit: all
	python3 -m unittest discover -s tests -p 'test_*.py'
	python3 tests/test_cell_pins.py

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Release bars on every configuration: nothing may be open
release: all
	@status=0; for config in $(CONFIGS); do signoff run $$config --release || status=1; done; exit $$status

test: unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
