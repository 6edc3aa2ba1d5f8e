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
(dac8), the follower (pmos_sf) and the bias mirror (bias_trim) are drawn.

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
exactly parallel devices merged (layout/merge.py), and bias_trim the same way
with its couplings under 0.1 fF laid on vss. The wires between the leaves are
set in channel_wires to their capacitance in the macro's extraction. The worst value over the four corners is given:
tt, ss_cold (ss, 1.14 V, 0 C), ff_hot (ff, 1.26 V, 70 C) and ss_passives_bcs
(ss, 1.26 V, 0 C, resistors and capacitors bcs), with code 20, 30 fF and 1 nA
of leakage unless a row says otherwise. signoff runs every row without a
corner list at ss_passives_bcs too.

| row | limit | result | where |
|---|---|---|---|
| return to baseline, 1000 electrons (function) | at most 1000 ns | 208 ns | ff_hot |
| charge gain | at least 16 mV | 20.21 mV | ss_cold |
| ENC estimate | at most 250 e (stretch 160) | 121 e | ff_hot |
| peaking time, 10 % to peak | at most 100 ns | 28.4 ns | ff_hot |
| baseline shift, leakage 0 to 5 nA | at most 30 mV | 26.7 mV | ff_hot |
| baseline shift at ff, 1.26 V, 0 C (baseline_shift_ff_cold) | at most 30 mV | 24.3 mV | ff_hot at 0 C |
| baseline sigma, 30 samples (stretch) | at most 5 mV | 3.50 mV | tt |
| linearity, 1000 to 4000 electrons | at most 2 % | 0.48 % | ss_passives_bcs |
| DAC LSB error after trim, 30 samples | at most 5 % | 5.37 %, not met | ss_cold, sample 4 |
| DAC LSB error before trim, 30 samples | reported | 14.7 % largest | tt |
| full scale after trim, sigma of 30 samples | reported | 1.25 nA | tt |
| power at 1.2 V, 27 C | at most 10 uW | 8.00 uW | tt |
| phase margin at code 20, cdet 0 and 30 fF | at least 45 deg | 77.5 deg | ss_passives_bcs, 30 fF |
| phase margin at codes 120 and 255 (stability_high_code) | at least 45 deg | 50.0 deg | ss_passives_bcs, 30 fF, code 255 |
| start-up to within 5 mV | at most 500 us | 229 us | ss_cold |
| undershoot after the pulse (undershoot) | at most 1 mV | 0.92 mV | ff_hot |
| return to baseline (return_fast) | at most 250 ns | 208 ns | ff_hot |
| tail current at code 255 against 255 / 20 of code 20 (tail_full_code) | -5 to +5 % | -4.26 % | ss_cold |
| in minus tail_a at codes 5 and 20 (in_tail) | at least 118 mV | 133 mV | ff_hot, code 5 |
| model charge gain against transistors (model_gain) | at most 5 % | 1.19 % | ff_hot |
| model charge gain (model_charge_gain) | at least 16 mV | 20.33 mV | ss_cold |
| model peaking time (model_peaking) | at most 100 ns | 28.5 ns | ff_hot |

The DAC LSB error is the held code's full scale as the tails sink it at code
255 in normal mode, at their rest, after a trim at tt that reads idac_mon at
0.15 V. It misses 5 % at ss_cold in one sample of 30 and stands in
signoff/pending with its three attempts: from tt the full scale moves by
-3.2 % to ss_cold and +2.7 % to ff_hot on average, with a sigma of 0.8 % that
follows each sample's error before trim.

The DAC's outputs are self-cascoded composites whose tops sit at the tails, so
the stacks and their drawn wiring do not load the tails, and vref_k at 0.35 V
keeps the tails above the composites' knee. Each branch has one top, whose
drain is switched to its tail in normal mode or to idac_mon in test mode, so
the trim reads the devices that feed the tails. The pulse returns in 137 to
208 ns with 0.46 to 0.92 mV of undershoot. At code 255 the tails rest at 104
to 216 mV, and the DAC gives 2.8 to 4.3 % less than 255 / 20 times its
code-20 current. doc/design_notes.rst records the steps.

Each drawn leaf is signed off by its own configuration (DRC, LVS, extraction
and a bench of the leaf alone):

| leaf | configuration | function row | result (extracted) | area | wiring |
|---|---|---|---|---|---|
| csa_core | signoff/csa_core.toml | 1000 electrons return within 1000 ns | 201 ns at ff_hot | 967 um2 | 63 fF |
| dac8 | signoff/dac8.toml | code 20 less code 0, 15 to 25 nA | 20.8 to 21.2 nA | 18,830 um2 | 2,774 fF |
| pmos_sf | signoff/pmos_sf.toml | gain at 1 MHz, at least 0.9 | 0.991 at ss_cold | 69.4 um2 | 4.2 fF |
| bias_trim | signoff/bias_trim.toml | current of an M3 copy at 0.35 V of Vsd, 3.6 to 4.4 uA | 3.93 to 4.01 uA | 10,897 um2 | 2,620 fF |

Magic's extraction of dac8 holds 2,533 devices, 562 of them shorted dummies,
which the merge turns into 148 instances with every capacitor kept. That of
bias_trim holds 14,591 devices, 1,519 of them shorted dummies, which the merge
turns into 321 instances. Its couplings under 0.1 fF, all between bias lines,
lie on vss at both their nets (`--lump 0.1f --ground vss`), which keeps each
net's capacitance and leaves 843 of its 3,897 capacitors.

The macro livenc_macro places and wires the four drawn leaves and brings its
21 pins to its edges on Metal3. It is signed off by signoff/livenc_macro.toml:
DRC and LVS of the whole macro, its LEF abstract lef/livenc_macro.lef, and a
pulse bench on its extraction.

| macro row | limit | result (macro extracted) | where |
|---|---|---|---|
| return of 1000 electrons at 30 fF, code 20 (macro_function) | at most 1000 ns | 213 ns | ff_hot |
| area (macro_area) | reported | 50,830 um2, 260.8 by 194.9 um | |

Magic's extraction of the macro holds 17,145 devices, which the merge turns
into 481 instances with every capacitor kept. channel_wires in
cells/livenc_channel.spice holds each net's capacitance in that extraction
less the leaves' own, so that signoff/livenc.toml simulates the loads that the
macro has. Before, it estimated 1 fF on each tail and 2 fF on most other nets.
Both sets are in the datasheet's Macro section.

`make crossings` runs the pulse, the rest points and the margins at the
crossings. At ff with resistors and capacitors wcs, 1.14 V and 70 C the pulse
returns in 247 ns with 0.62 mV of undershoot and the margin at codes 120 and
255 is at least 51.8 deg. At ss, 1.26 V and 0 C, at ss, 1.14 V and 70 C and at
ff, 1.14 V and 70 C the pulse returns within 218 ns, and at ff, 1.26 V and 0 C
in 201 ns with 0.90 mV of undershoot.

The model rows come from the bench model (`python3 -m model.bench`), which
runs the transistor pulse and pin-level runs of the channel around csa_core at
each corner, fits model/ to them and compares the charge gains. The planted
faults are caught in the same run: the degeneration bias drawn on the wrong
node in dac8's schematic and drawing alike (function_typical, rebuilt with
`make layout`), and the load replica's sink in bias_trim with 9 units instead
of 97, which layout/bias_trim.py draws from the patched schematic (charge_gain
and model_charge_gain, both at ff_hot, rebuilt with `make layout`, where the
gain falls to about 10 mV on the transistors and in the model). The layout faults are MK1
and MK2's drains exchanged in csa_core and a bit unit tapped on its
neighbour's drain in dac8, each caught by its leaf's lvs, and the labels of
vref_k and idac_mon exchanged at the macro's edge, caught by the macro's lvs.

The record of 100 mismatch samples (`make trim-record`,
doc/records/trim_record.txt) predates the full scale read at the tails and the
shared tops: it reads idac_mon held at 0.23 V and was not run again. Over the
30 samples of the sign-off the LSB error after trim is at most 1.70 % at tt,
5.37 % at ss_cold and 4.99 % at ff_hot, and the full-scale change at idac_mon
from 0.15 to 0.35 V is 1.46 to 3.21 %, against the 1 % aimed for.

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
and write build/plots/pulse_tt.png (`make pulse-plot` copies it to
doc/plots/pulse_tt.png):

```
make typical
```

Run the tests:

```
make test
```

`make layout` draws csa_core, pmos_sf, dac8 and bias_trim into build/gds/,
extracts dac8 and bias_trim and merges their extractions into
build/extracted/dac8.merged.spice and build/extracted/bias_trim.merged.spice,
then draws the macro livenc_macro from the leaves' GDS files and extracts and
merges it in the same way. `make layout-plot` also renders the leaves' and the
macro's pictures in doc/plots/. `make signoff` runs the whole
sign-off of the channel, `make timing` runs each bench once at ss_cold and prints
its wall time, and `make crossings` runs the short benches at the crossings of
the ranges outside CI. `make records` runs the long records on the model with
their transistor points and redraws the datasheet's curves into doc/plots/
(about 8 minutes), and `make plots` redraws them from the last records.
`make cdet-record` runs the pulse and the margins at 100 and 200 fF of detector
capacitance, `make tails-record` the follower's headroom, a supply step, the
start-up with the input unbonded and the leakage of dac8's off tops, and
`make noise-breakdown` splits the output noise by device.
`make trim-record` runs the trim bench over 100 mismatch samples at tt, ss_cold
and ff_hot outside CI (about 28 minutes on five threads) and writes the worst
and sigma of the LSB error after trim and the mean and sigma of the full scale
at each corner to build/records/trim_record.txt and doc/records/trim_record.txt.

Once the macro livenc_macro is drawn, `make layout` also writes its LEF
abstract to lef/livenc_macro.lef with layout/lef.py, which takes the pins from
the pin shapes and labels of the top cell and covers the rest of the metal and
vias with obstructions. The same script prints a drawn cell's pin map as an RST
table, with each pin's edge, metal and centre from the lower left corner:

```
/opt/eda/bin/python3 layout/lef.py build/gds/livenc_macro.gds livenc_macro --pin-map
```

The macro's own bench runs livenc_macro in the channel's bench sources
(benches/lib/sources.spice) and prints the pulse figures, of which
macro_function judges the return:

```
signoff sim signoff/livenc_macro.toml macro --corner tt --samples 0
```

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
| benches/ | ngspice decks, the sensor model and the bench sources in lib/, the measurement scripts, hand benches of single blocks in blocks/, the records' configuration in records/ |
| trim/ | the trim procedure and the trim bench |
| model/ | the channel model, its bench, the long records and their plots |
| layout/ | the drawing scripts of csa_core, dac8, pmos_sf and bias_trim with their shared helpers, the macro's placement and wiring of the drawn leaves, the merge of parallel devices in Magic's extraction, the LEF writer and the picture script |
| lef/ | the macro's LEF abstract |
| signoff/ | livenc.toml, one configuration for each drawn leaf and one for the macro, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, design notes and plots |

## Run times

Wall time of `signoff sim` for one run of each bench at ss_cold, with no
mismatch samples, on the four drawn leaves (`make timing`, one ngspice thread
a run, nothing else running). Each run includes signoff's extraction and match
of dac8 and bias_trim. The pulse run took 17.8 s with dac8, pmos_sf and
bias_trim as schematics, and stays within twice that. Of its 27.2 s here, the
deck itself takes 17.6 s. The rest bench steps the DAC into test mode by two
transients of 40 us. The times come from the drawing before dac8's tops were
shared, apart from the trim bench, which now runs every case in the whole
channel and was timed once at ss_cold with two other runs on the machine.

| bench | time |
|---|---|
| pulse | 27.2 s |
| rest | 31.6 s |
| noise | 27.5 s |
| leakage | 28.3 s |
| linearity | 80.6 s |
| power | 15.4 s |
| stability | 22.3 s |
| stability_high_code | 18.4 s |
| startup | 42.2 s |
| trim | about 60 s |

A whole CI run (.ci/run on a clean clone with an empty HOME) took 22.2
minutes on 8 cores and 129 CPU-minutes, with 295 tests, the six configurations,
the model bench at four corners and the six planted faults.
