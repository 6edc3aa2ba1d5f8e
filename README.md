# Livenc

Livenc is a pixel readout channel for a hybrid X-ray detector with an
electron-collecting CdZnTe sensor, built as a hard macro on IHP SG13G2 with
sg13_lv devices and one 1.2 V supply. A charge-sensitive amplifier integrates the
pixel charge on a 5 fF MIM capacitor. A Krummenacher feedback pair restores the
baseline with a current set by an 8-bit DAC (2Ip from 0 to 255 nA), while a
compensation transistor with its gate on a hold capacitor absorbs the sensor
leakage. The pair sits on two tails, each sunk by half of the DAC, with a
degeneration device between them that keeps the feedback damped at every code.
A cascoded bias mirror with a 5-bit trim divides a 1 uA reference down to the
DAC's 1 nA unit, and a PMOS source follower drives the next stage. The channel
draws under 10 uW. The core of amplifier and feedback (csa_core), the DAC
(dac8) and the follower (pmos_sf) are drawn. The bias mirror (bias_trim) is
not drawn yet.

```
                         vref_k
                           |
             +-------- krum_fb ---------+     Cf, MK1/MK2 on split tails, MR,
             | tail_a tail_b ^          |     MD, MC, Ch, lead capacitors
             |  deg_bias     |          |
 sensor ---- in ------- csa_amp ---- amp_out ---- pmos_sf ---- out (100 fF)
                         ^  ^  ^                     ^
                      vbp vcp vcn                 vbp_sf
                         |  |  |                     |
 iref 1 uA ----------- bias_trim --------------------+
 trim0..trim4              | vbn_dac
 dac0..dac7, dac_test --- dac8 --- tail_a, tail_b (Ip each) or idac_mon
```

## Results

The figures below come from the run `signoff run signoff/livenc.toml`. csa_core
and pmos_sf are simulated as Magic's extraction of build/gds/csa_core.gds and
build/gds/pmos_sf.gds, dac8 as Magic's extraction of build/gds/dac8.gds with its
exactly parallel devices merged (layout/merge.py), and bias_trim as its
schematic. The wires between the leaves are estimated in channel_wires. The
worst value over the corners tt, ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff,
1.26 V, 70 C) is given, with code 20, 30 fF and 1 nA of leakage unless a row
says otherwise.

| row | limit | result | where |
|---|---|---|---|
| return to baseline, 1000 electrons (function) | at most 1000 ns | 521 ns | ff_hot |
| charge gain | at least 16 mV | 20.0 mV | ss_cold |
| ENC estimate | at most 250 e (stretch 160) | 133 e | ff_hot |
| peaking time, 10 % to peak | at most 100 ns | 32.4 ns | ff_hot |
| baseline shift, leakage 0 to 5 nA | at most 30 mV | 25.4 mV | ff_hot |
| baseline sigma, 30 samples (stretch) | at most 5 mV | 2.67 mV | tt |
| linearity, 1000 to 4000 electrons | at most 2 % | 0.46 % | ss_cold |
| DAC LSB error after trim, 30 samples | at most 5 % | 4.89 % | ff_hot, sample 24 |
| DAC LSB error before trim, 30 samples | reported | 13.7 % largest | tt |
| full scale after trim, sigma of 30 samples | reported | 1.79 nA | tt |
| power at 1.2 V, 27 C | at most 10 uW | 8.01 uW | tt |
| phase margin at code 20, cdet 0 and 30 fF | at least 45 deg | 83.1 deg | ss_cold, 30 fF |
| phase margin at codes 120 and 255 (stability_high_code) | at least 45 deg | 48.2 deg | ss_cold, 30 fF, code 255 |
| start-up to within 5 mV | at most 500 us | 227 us | ss_cold |
| model charge gain against transistors (model_gain) | at most 5 % | 0.72 % | ff_hot |
| model charge gain (model_charge_gain) | at least 16 mV | 20.1 mV | ss_cold |
| model peaking time (model_peaking) | at most 100 ns | 32.2 ns | ff_hot |

The drawn DAC returns the pulse more slowly than its schematic did (122 to
182 ns). Its wiring adds about 17 fF on each side of the pair's tails, most of
it on the output nodes behind the steering switches, and the output undershoots
by 2.2 to 3.3 mV. doc/design_notes.rst records the floor plans tried, and the
case stands in signoff/pending.

Each drawn leaf is signed off by its own configuration (DRC, LVS, extraction
and a bench of the leaf alone):

| leaf | configuration | function row | result (extracted) | area | wiring |
|---|---|---|---|---|---|
| csa_core | signoff/csa_core.toml | 1000 electrons return within 1000 ns | 192 ns at ff_hot | 954 um2 | 61 fF |
| dac8 | signoff/dac8.toml | code 20 less code 0, 15 to 25 nA | 20.7 to 21.1 nA | 18,830 um2 | 2,979 fF |
| pmos_sf | signoff/pmos_sf.toml | gain at 1 MHz, at least 0.9 | 0.991 at ss_cold | 69.4 um2 | 4.2 fF |

Magic's extraction of dac8 holds 2,681 devices, 562 of them shorted dummies,
which the merge turns into 164 instances with every capacitor kept.

At code 255 the pulse bench reads the rest point of the tails. They sit at 104,
56 and 165 mV at tt, ss_cold and ff_hot, and the DAC sinks 250, 216 and 265 nA
there (read at idac_mon held at the tails' voltage), which is 6.0, 16.6 and
4.3 % below 255 / 20 times its code-20 current. At ss_cold the tails fall below
the outputs' saturation, so the top codes give less current than the code asks
for.

The margin at codes 120 and 255 was also run at the crossings of the passives
against the transistors (`make crossings`). ff with res and cap wcs at 1.14 V
and 70 C gave at least 54.9 deg, and ss with res and cap bcs at 1.26 V and 0 C
gave 39.8 deg at code 255 and 30 fF, under the 45 deg that the
stability_high_code row holds at the three corners. That case stands in
signoff/pending.

The model rows come from the bench model (`python3 -m model.bench`), which
runs the transistor pulse and pin-level runs of the channel around csa_core at
each corner, fits model/ to them and compares the charge gains. The planted
faults are caught in the same run: the degeneration bias drawn on the wrong
node in dac8's schematic and drawing alike (function_typical, rebuilt with
`make layout`), and the load replica's sink in bias_trim with 9 units instead
of 97, which takes the gain under 16 mV both on the transistors (charge_gain)
and on the model (model_charge_gain). The layout faults are MK1 and MK2's
drains exchanged in csa_core and a bit unit tapped on its neighbour's drain in
dac8, each caught by its leaf's lvs.

Over 100 mismatch samples (`make trim-record`, doc/records/trim_record.txt)
the LSB error after trim is at most 1.73 % at tt, 4.10 % at ss_cold and 4.89 %
at ff_hot, with sigmas of 0.38, 0.92 and 0.85 %. Every one of the 300 results
is within the 5 % of the specification, and the 4 % aimed for is not reached
at ss_cold and ff_hot.

doc/datasheet.rst is the integrator's reference. What is not met or not built
yet is listed in signoff/pending, which CI prints.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, GNU make,
Python 3 with venv, a Python with KLayout's module for the layout (`PYTHON_EXE`,
by default /opt/eda/bin/python3), and `signoff`, the sign-off command that judges the benches
against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. `make setup` installs numpy, scipy, matplotlib and
pytest into build/venv.

## Use

Set up and run the channel at typical, print its gain, peaking and return time,
and write doc/plots/pulse_tt.png:

```
make typical
```

Run the tests:

```
make test
```

`make layout` draws csa_core, pmos_sf and dac8 into build/gds/, extracts dac8
and merges its extraction into build/extracted/dac8.merged.spice, and
`make layout-plot` also renders the three leaves' pictures in doc/plots/. `make signoff` runs the whole
sign-off of the channel, `make timing` runs each bench once at ss_cold and prints
its wall time, and `make crossings` runs the short benches at the crossings of
the ranges outside CI. `make records` runs the long records on the model with
their transistor points and redraws the datasheet's curves into doc/plots/
(about 8 minutes), and `make plots` redraws them from the last records.
`make cdet-record` runs the pulse and the margins at 100 and 200 fF of detector
capacitance, and `make noise-breakdown` splits the output noise by device.
`make trim-record` runs the trim bench over 100 mismatch samples at tt, ss_cold
and ff_hot outside CI (about 28 minutes on five threads) and writes the worst
and sigma of the LSB error after trim and the mean and sigma of the full scale
at each corner to build/records/trim_record.txt and doc/records/trim_record.txt.

Turn full-scale readings of idac_mon (code 255, trim 16) into trim codes, for
one reading or a file of one reading a line:

```
python3 -m trim.trim 241.0
python3 -m trim.trim readings.txt
```

## Layout of the project

| folder | content |
|---|---|
| cells/ | one subcircuit per block, csa_core and the livenc_channel macro |
| benches/ | ngspice decks, the sensor model in lib/, the measurement scripts, hand benches of single blocks in blocks/, the records' configuration in records/ |
| trim/ | the trim procedure and the trim bench |
| model/ | the channel model, its bench, the long records and their plots |
| layout/ | the drawing scripts of csa_core, dac8 and pmos_sf with their shared helpers, the merge of parallel devices in Magic's extraction, and the picture script |
| signoff/ | livenc.toml, one configuration for each drawn leaf, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, design notes and plots |

## Run times

Wall time of `signoff sim` for one run of each bench at ss_cold, with no
mismatch samples, on the drawn leaves (`make timing`, one ngspice thread a
run). The pulse run took 17.8 s with dac8 and pmos_sf as schematics, so the
drawn leaves keep it within twice that. The runs from power on shared the
cores with a CI run and read high.

| bench | time |
|---|---|
| pulse | 33.8 s |
| noise | 20.7 s |
| leakage | 23.3 s |
| linearity | 79.9 s |
| power | 11.6 s |
| stability | 15.8 s |
| stability_high_code | 15.0 s |
| startup | 35.3 s |
| trim | 27.6 s |

A whole CI run (.ci/run on a clean clone with an empty HOME) took 11.1
minutes on 8 cores, with the four configurations, the model bench at three
corners and the five planted faults.
