PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SC_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
export LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all area netlist trim layout python-packages plot-packages test signoff function-tt logic flow crossings trim-dies input-timing whole-trim retention-sweep vwl-sweep top-codes plots clean

all: netlist trim layout

netlist: $(NETLISTS)

# xschem needs its own settings folder, and exits 1 without a netlist when
# several start in the same second, so each run gets a private HOME
build/xschem/%.spice: cells/xschem/%.sch
	@mkdir -p $(@D) build/xschem/home/$*/.xschem
	HOME=$(CURDIR)/build/xschem/home/$* xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(LAYOUTS)

# each block is one Magic script; the column block reads the blocks it assembles
build/layout/sram_column.gds: build/layout/sram_array.gds build/layout/sense_amp.gds build/layout/write_driver.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc $< > build/layout/$*.log 2>&1 </dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

trim: build/trim/trim.spice

build/trim/trim.spice: rtl/trim.sv synth/trim.ys synth/netlist_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -c synth/trim.ys > build/trim/synth.log 2>&1 || { tail -20 build/trim/synth.log; exit 1; }
	$(PYTHON) synth/netlist_to_spice.py build/trim/trim.json $(SC_HD)/spice/sky130_fd_sc_hd.spice trim $@

# the packages that the benches and tests import, for a fresh machine
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir pytest numpy

# the datasheet's curves also need matplotlib, which nothing else imports
plot-packages: python-packages
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir matplotlib

test: all python-packages
	$(PYTHON) -m pytest -q tests

function-tt: all python-packages
	signoff sim signoff/passive_guard.toml function --corner tt

logic:
	signoff sim signoff/passive_guard.toml logic --corner tt

# the trim through the kit's OpenROAD flow, read at its slow and fast corners
flow:
	signoff sim signoff/passive_guard.toml flow --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_high_supply,ff_low_supply,ff_passives_high,ss_passives_low
crossings: all
	@for bench in loop startup margins access; do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	    --out build/signoff/crossings.$$bench || exit 1; done

# the production trim on 100 fixed-seed dies at fs and ss, outside CI; the
# histogram fails on any trim_fail
trim-dies: all python-packages
	signoff sim benches/trim_dies.toml code --corner fs,ss --samples 100 -j 8 \
	  --out build/signoff/trim_dies
	$(PYTHON) benches/trim_histogram.py build/signoff/trim_dies/spec/code | tee build/signoff/trim_dies/histogram.md

# retention current against temperature, run once outside CI
RETENTION_CORNERS := tt_0c,tt,tt_50c,tt_70c,ff_0c,ff_25c,ff_50c,ff
retention-sweep: all
	signoff sim benches/retention.toml retention --corner $(RETENTION_CORNERS) --samples 0 -j 3 \
	  --out build/signoff/retention

# vwl of codes 28 to 31 under word-line pulses at 1.62 V, 0 and 70 C, run once outside CI
TOP_CODES_CORNERS := tt_0c,tt_70c,ss_0c,ss_70c,ff_0c,ff_70c,sf_0c,sf_70c,fs_0c,fs_70c
top-codes: all
	signoff sim benches/top_codes.toml top_codes --corner $(TOP_CODES_CORNERS) --samples 0 -j 2 \
	  --out build/signoff/top_codes
	$(PYTHON) -m pgmeasure.topcodes --table build/signoff/top_codes --corners $(TOP_CODES_CORNERS)

# the datasheet's curves from a full run (RUN) and the sweeps beside it
RUN ?= build/signoff/passive_guard
PYTHON_EXE ?= python3
vwl-sweep:
	$(PYTHON) benches/vwl_vs_vdd.py $(RUN)/spec/loop/tt --every-code build/signoff/vwl_sweep

plots: layout vwl-sweep plot-packages
	$(PYTHON) doc/plots/plot_main_curves.py $(RUN) --vwl build/signoff/vwl_sweep/vwl_codes.csv \
	  --retention build/signoff/retention
	@for gds in $(LAYOUTS); do $(PYTHON_EXE) doc/plots/plot_layout.py $$gds || exit 1; done

# the production trim RTL under d_cosim against the core on transistors at
# 1.62 V and 25 C, outside CI; it runs for hours on one core
whole-trim: all
	signoff sim benches/whole_trim.toml whole_trim --corner trim_tt -j 1 --samples 0 \
	  --out build/signoff/whole_trim

# setup and hold of the input pins at every corner, outside CI
input-timing: all
	signoff sim benches/input_timing.toml input_timing --corner tt,ss,ff,sf,fs --samples 0 -j 5 \
	  --out build/signoff/input_timing

# cell area of the levels that stay standard cells
area:
	$(PYTHON) -m pgmeasure.area

# signoff's last line is the verdict; only SIGNOFF PASS is signed off
signoff: all python-packages
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
