# -----------------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of akeso-tracker
# -----------------------------------------------------------------------------

CELLS    := bias linear sense driver power
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(CELLS:%=build/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KPYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout layout-png run crossings check test signoff clean

all: netlists

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/%.spice: cells/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# magic exits 0 when the script fails, so the old GDS goes first
layout:
	@mkdir -p build
	@rm -f build/sense.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense.tcl
	@test -s build/sense.gds || { echo "magic wrote no build/sense.gds"; exit 1; }

# the datasheet's picture of the drawn cell
layout-png: layout
	$(KPYTHON) layout/plot_sense.py build/sense.gds doc/sense_layout.png

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# the whole modulator at typical, then its waveforms
run: netlists layout
	signoff sim signoff/akeso.toml track --corner tt
	$(PYTHON) benches/plot_track.py build/signoff/akeso.sim.track/spec/track/tt/track.dat build/run/track.png

# block benches at the crossed corners and track with a forced HS offset,
# outside CI; the forced runs alter a schematic device by name
crossings: netlists layout
	signoff sim benches/crossings.toml bias startup linear -j 1 \
	  --corner ss_cold_hv,ff_hot_lv,ss_hot_rc_low,ff_cold_rc_high --out build/signoff/crossings_analog
	signoff sim benches/crossings.toml sense tout driver -j 2 --samples 0 \
	  --corner ss_cold_hv,ff_hot_lv,ss_hot_rc_low,ff_cold_rc_high,sf_lv,fs_lv --out build/signoff/crossings_switch
	signoff sim benches/crossings.toml track_hs_high track_hs_low -j 2 --schematic \
	  --corner tt --out build/signoff/crossings_offset

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/sense.toml
	signoff run signoff/akeso.toml

check: netlists test layout signoff

clean:
	rm -rf build
