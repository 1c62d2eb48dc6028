# -----------------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of akeso-tracker
# -----------------------------------------------------------------------------

CELLS    := bias linear sense driver power
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(CELLS:%=build/%.spice)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KPYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout layout-png run crossings check test signoff clean \
        sweep-code sweep-supply sweep-frequency loop-gain offset-samples model-record \
        datasheet-plots area-estimate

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
	signoff sim benches/crossings.toml sense tout driver release -j 2 --samples 0 \
	  --corner ss_cold_hv,ff_hot_lv,ss_hot_rc_low,ff_cold_rc_high,sf_lv,fs_lv --out build/signoff/crossings_switch
	signoff sim benches/crossings.toml track_hs_high track_hs_low -j 2 --schematic \
	  --corner tt --out build/signoff/crossings_offset

# ---------------------------------------------------------------------------
# Datasheet sweeps, outside CI
# ---------------------------------------------------------------------------

# Each writes its table into doc/data with the command that made it. A run
# that fails stays in the table with its reason, so signoff's own exit status
# is ignored and the table script judges every run.
SWEEP_CODE      := signoff sim benches/sweeps.toml code0 code2 code4 code6 code8 \
                   code10 code12 code14 code15 -j 3 --samples 0 --corner tt \
                   --out build/signoff/sweep_code
SWEEP_SUPPLY    := signoff sim benches/sweeps.toml track -j 3 --samples 0 \
                   --corner tt_4v5,tt,tt_5v5 --out build/signoff/sweep_supply
SWEEP_FREQUENCY := signoff sim benches/sweeps.toml envelope_0p5mhz envelope_1mhz \
                   envelope_2mhz envelope_4mhz -j 3 --samples 0 --corner tt \
                   --out build/signoff/sweep_frequency
LOOP_GAIN       := signoff sim benches/sweeps.toml loop_gain -j 1 --samples 0 \
                   --corner ss_hot --out build/signoff/loop_gain
OFFSET_SAMPLES  := signoff sim signoff/akeso.toml trim --corner tt -j 3 --samples 30 \
                   --out build/signoff/offset_samples
MODEL_RECORD    := signoff sim benches/sweeps.toml model -j 3 --samples 0 \
                   --corner tt_4v5,tt,tt_5v5 --out build/signoff/model_record

sweep-code: netlists layout
	-$(SWEEP_CODE)
	$(PYTHON) doc/sweep_table.py code build/signoff/sweep_code doc/data/sweep_code.txt \
	  --command "$(SWEEP_CODE)"

sweep-supply: netlists layout
	-$(SWEEP_SUPPLY)
	$(PYTHON) doc/sweep_table.py supply build/signoff/sweep_supply doc/data/sweep_supply.txt \
	  --command "$(SWEEP_SUPPLY)"

sweep-frequency: netlists layout
	-$(SWEEP_FREQUENCY)
	$(PYTHON) doc/sweep_table.py frequency build/signoff/sweep_frequency \
	  doc/data/sweep_frequency.txt --command "$(SWEEP_FREQUENCY)"

loop-gain: netlists layout
	-$(LOOP_GAIN)
	$(PYTHON) doc/sweep_table.py loop-gain build/signoff/loop_gain doc/data/loop_gain.txt \
	  --command "$(LOOP_GAIN)"

offset-samples: netlists layout
	-$(OFFSET_SAMPLES)
	$(PYTHON) doc/sweep_table.py offset-samples build/signoff/offset_samples \
	  doc/data/offset_samples.txt --command "$(OFFSET_SAMPLES)"

# the model beside the transistors at each supply, and against frequency
model-record: netlists layout
	-$(MODEL_RECORD)
	$(PYTHON) doc/sweep_table.py model build/signoff/model_record doc/data/model_supply.txt \
	  --command "$(MODEL_RECORD)"

# curves of the datasheet from the committed tables
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py --data doc/data --out doc

area-estimate: netlists
	$(PYTHON) doc/area_estimate.py --build build > build/area_estimate.txt
	mv build/area_estimate.txt doc/data/area_estimate.txt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/sense.toml
	signoff run signoff/akeso.toml

check: netlists test layout signoff

clean:
	rm -rf build
