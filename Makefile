VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/livenc.toml
BENCHES := pulse noise leakage linearity power stability stability_high_code startup trim

.PHONY: setup typical test signoff timing crossings clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

typical: setup layout
	signoff sim $(CONFIG) pulse --corner tt --samples 0
	$(PYTHON) benches/plot_pulse.py build/signoff/livenc.sim.pulse/spec/pulse/tt/pulse.txt doc/plots/pulse_tt.png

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
	signoff sim benches/crossings/livenc_crossings.toml pulse stability_high_code \
		--corner ff_passives_wcs,ss_passives_bcs --samples 0

# the long records of the model against the transistors, outside CI, two runs at a time
RECORDS := build/records

.PHONY: records trim-record plots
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
	signoff sim benches/records/livenc_trim.toml trim --corner tt,ss_cold,ff_hot --samples 100 -j 3 \
		--out $(RECORDS)/sim.trim
	$(PYTHON) -m trim.record $(RECORDS)/sim.trim/spec/values.csv $(RECORDS)/trim_record.txt doc/records/trim_record.txt

# the plots again from the curves of the last records
plots: setup
	$(PYTHON) -m model.plots $(RECORDS)/curves.json doc/plots

# the drawn core, with a Python that has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-plot
layout:
	$(PYTHON_EXE) layout/csa_core.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/csa_core.gds doc/plots/csa_core_layout.png

clean:
	rm -rf build
