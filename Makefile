VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/livenc.toml
BENCHES := pulse rest noise leakage linearity power stability stability_high_code startup trim

.PHONY: setup typical pulse-plot test signoff timing crossings clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typical: setup layout
	signoff sim $(CONFIG) pulse --corner tt --samples 0
	@mkdir -p build/plots
	$(PYTHON) benches/plot_pulse.py build/signoff/livenc.sim.pulse/spec/pulse/tt/pulse.txt build/plots/pulse_tt.png

# the datasheet's pulse picture, from a fresh typical run
pulse-plot: typical
	cp build/plots/pulse_tt.png doc/plots/pulse_tt.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

# one run of every bench at ss_cold, for the CPU-time budget
timing: setup layout
	@mkdir -p build
	@for bench in $(BENCHES); do \
		start=$$(date +%s%N); \
		signoff sim $(CONFIG) $$bench --corner ss_cold --samples 0 > build/timing_$$bench.log 2>&1; \
		status=$$?; \
		end=$$(date +%s%N); \
		echo "$$bench $$(( (end - start) / 1000000 )) ms exit $$status"; \
	done

# the shortest benches once at the crossings of the ranges and of the passives, outside CI
crossings: setup layout
	signoff sim $(CONFIG) pulse --corner ff_hot --at vdd=1.14 --samples 0
	signoff sim $(CONFIG) pulse --corner ss_cold --at vdd=1.26 --samples 0
	signoff sim $(CONFIG) pulse --corner ss_cold --at temp=70 --samples 0
	signoff sim $(CONFIG) pulse --corner ff_hot --at temp=0 --samples 0
	signoff sim $(CONFIG) linearity --corner ss_cold --at temp=70 --samples 0
	signoff sim benches/crossings/livenc_crossings.toml pulse rest stability_high_code \
		--corner ff_passives_wcs,ss_passives_bcs --samples 0

# the long records of the model against the transistors, outside CI, two runs at a time
RECORDS := build/records

.PHONY: records trim-record plots noise-breakdown cdet-record tails-record
records: setup layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(RECORDS)/sim.model
	signoff sim $(CONFIG) noise --corner tt --samples 0 --at cdet=0,30f,100f -j 2 --out $(RECORDS)/sim.noise
	signoff sim $(CONFIG) leakage linearity --corner tt --samples 0 -j 2 --out $(RECORDS)/sim.leakage_linearity
	signoff sim $(CONFIG) stability_high_code --corner tt --samples 0 --at code=120,160,200,255 -j 2 \
		--out $(RECORDS)/sim.stability
	signoff sim benches/records/livenc_records.toml tail_code --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
		--out $(RECORDS)/sim.tail_code
	$(PYTHON) -m model.records $(RECORDS)
	$(PYTHON) -m model.plots $(RECORDS)/curves.json doc/plots

# the trim bench over 100 mismatch samples at the three corners, outside CI
trim-record: setup layout
	signoff sim benches/records/livenc_trim.toml trim --corner tt,ss_cold,ff_hot --samples 100 -j 5 \
		--out $(RECORDS)/sim.trim
	$(PYTHON) -m trim.record $(RECORDS)/sim.trim/spec/values.csv $(RECORDS)/trim_record.txt doc/records/trim_record.txt

# the pulse and the margins with 100 and 200 fF of detector capacitance, outside CI
cdet-record: setup layout
	signoff sim $(CONFIG) pulse stability stability_high_code --corner tt,ss_cold,ff_hot --samples 0 --at cdet=100f,200f -j 3 \
		--out $(RECORDS)/sim.cdet

# the follower's headroom on the schematic core, a supply step, the unbonded start-up and the off
# tops' leakage in dac8, outside CI
tails-record: setup layout
	signoff sim benches/records/livenc_records.toml headroom --schematic --corner ss_cold --samples 0 \
		--out $(RECORDS)/sim.headroom
	signoff sim benches/records/livenc_records.toml supply_step startup_unbonded off_tops \
		--corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(RECORDS)/sim.tails

# each noise source's share of the output noise, extracted at tt and ff_hot and schematic at tt
noise-breakdown: setup layout
	signoff sim benches/records/livenc_records.toml noise_detail --corner tt,ff_hot --samples 0 -j 2 \
		--out $(RECORDS)/sim.noise_detail
	signoff sim benches/records/livenc_records.toml noise_detail --corner tt --schematic --samples 0 \
		--out $(RECORDS)/sim.noise_detail_schematic

# the plots again from the curves of the last records
plots: setup
	$(PYTHON) -m model.plots $(RECORDS)/curves.json doc/plots

# the drawn leaves and then the macro, with a Python that has the klayout module; dac8, bias_trim and the
# macro are simulated as Magic's netlists with their exactly parallel devices merged, and a cell that does
# not match its schematic is left with no netlist, so that signoff's lvs names the fault; bias_trim's
# couplings under 0.1 fF, all between bias lines, lie on vss, since their thousands of entries tripled the
# solver's factor time; the macro's LEF abstract in lef/ is written again from each new drawing
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-plot
layout:
	$(PYTHON_EXE) layout/csa_core.py
	$(PYTHON_EXE) layout/pmos_sf.py
	$(PYTHON_EXE) layout/dac8.py
	$(PYTHON_EXE) layout/bias_trim.py
	rm -f build/extracted/dac8.spice build/extracted/dac8.merged.spice
	signoff extract signoff/dac8.toml dac8 -D merged= || echo "dac8 does not match its schematic: no extraction" >&2
	test ! -f build/extracted/dac8.spice || python3 layout/merge.py build/extracted/dac8.spice build/extracted/dac8.merged.spice
	rm -f build/extracted/bias_trim.spice build/extracted/bias_trim.merged.spice
	signoff extract signoff/bias_trim.toml bias_trim -D merged= || echo "bias_trim does not match its schematic: no extraction" >&2
	test ! -f build/extracted/bias_trim.spice || python3 layout/merge.py build/extracted/bias_trim.spice build/extracted/bias_trim.merged.spice --lump 0.1f --ground vss
	$(PYTHON_EXE) layout/livenc_macro.py
	rm -f build/extracted/livenc_macro.spice build/extracted/livenc_macro.merged.spice
	signoff extract signoff/livenc_macro.toml livenc_macro -D merged= || echo "livenc_macro does not match its schematic: no extraction" >&2
	test ! -f build/extracted/livenc_macro.spice || python3 layout/merge.py build/extracted/livenc_macro.spice \
		build/extracted/livenc_macro.merged.spice
	$(PYTHON_EXE) layout/lef.py build/gds/livenc_macro.gds livenc_macro lef/livenc_macro.lef

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/csa_core.gds doc/plots/csa_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/pmos_sf.gds doc/plots/pmos_sf_layout.png --width 400
	$(PYTHON_EXE) layout/plot.py build/gds/dac8.gds doc/plots/dac8_layout.png --width 1200
	$(PYTHON_EXE) layout/plot.py build/gds/bias_trim.gds doc/plots/bias_trim_layout.png --width 1200
	$(PYTHON_EXE) layout/plot.py build/gds/livenc_macro.gds doc/plots/livenc_macro_layout.png --width 1000

clean:
	rm -rf build
