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
draws under 10 uW. The core of amplifier and feedback, csa_core, and the
follower, pmos_sf, are drawn.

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

The figures below come from the run `signoff run signoff/livenc.toml`. The core,
csa_core, is simulated as its extraction from build/gds/csa_core.gds (the run
folders' cells.spice hold it, with 73 wiring capacitors), and dac8, bias_trim
and pmos_sf as their schematics with estimated wire loads. The worst value over
the corners tt, ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.26 V, 70 C) is given,
with code 20, 30 fF and 1 nA of leakage unless a row says otherwise.

| row | limit | result | where |
|---|---|---|---|
| return to baseline, 1000 electrons (function) | at most 1000 ns | 182 ns | ff_hot |
| charge gain | at least 16 mV | 19.1 mV | ss_cold |
| ENC estimate | at most 250 e (stretch 160) | 125 e | ff_hot |
| peaking time, 10 % to peak | at most 100 ns | 28.1 ns | ff_hot |
| baseline shift, leakage 0 to 5 nA | at most 30 mV | 25.4 mV | ff_hot |
| baseline sigma, 30 samples (stretch) | at most 5 mV | 3.2 mV | tt |
| linearity, 1000 to 4000 electrons | at most 2 % | 0.55 % | ss_cold |
| DAC LSB error after trim, 30 samples | at most 5 % | 4.91 % | ss_cold, sample 21 |
| DAC LSB error before trim, 30 samples | reported | 11.7 % largest | tt |
| full scale after trim, sigma of 30 samples | reported | 1.32 nA | tt |
| power at 1.2 V, 27 C | at most 10 uW | 8.01 uW | tt |
| phase margin at code 20, cdet 0 and 30 fF | at least 45 deg | 77.7 deg | ss_cold, 30 fF |
| phase margin at codes 120 and 255 (stability_high_code) | at least 45 deg | 50.3 deg | ss_cold, 30 fF, code 255 |
| start-up to within 5 mV | at most 500 us | 218 us | ss_cold |
| model charge gain against transistors (model_gain) | at most 5 % | 0.42 % | ff_hot |
| model charge gain (model_charge_gain) | at least 16 mV | 19.2 mV | ss_cold |
| model peaking time (model_peaking) | at most 100 ns | 28.1 ns | ff_hot |

The drawn core passes `signoff run signoff/csa_core.toml` (DRC, LVS, extraction,
and its own bench: 1000 electrons return in at most 1000 ns). It covers
954 um2, with 60 fF of extracted wiring capacitance.

The drawn follower passes `signoff run signoff/pmos_sf.toml` (DRC, LVS,
extraction, and its bench follower: the gain from in to out at 1 MHz with the
gate at 0.3 V and 100 fF on out). On its extraction the gain is 0.992 at tt,
0.991 at ss_cold and 0.992 at ff_hot, against at least 0.9. It covers 69.4 um2,
with 4.2 fF of extracted wiring capacitance. The channel's rows above still
simulate the follower's schematic.

At code 255 the pulse bench reads the rest point of the tails. They sit at 104,
56 and 164 mV at tt, ss_cold and ff_hot, and the DAC outputs sink 250, 215 and
267 nA, which is 5.4, 16.1 and 4.0 % below 255 / 20 times their code-20 current.
At ss_cold the tails fall below the outputs' saturation, so the top codes give
less current than the code asks for.

The pulse and stability_high_code benches were also run at the crossings of the
ranges and of the passives against the transistors (`make crossings`).
At ff with 1.14 V, ss with 1.26 V, ss at 70 C and ff at 0 C the channel
returned in 121 to 208 ns with 19.0 to 21.4 mV of gain, and the input stayed
at least 232 mV above tail_a. Linearity at ss and 70 C was 0.51 %. With the
passives crossed, ff with res and cap wcs at 1.14 V and 70 C gave 18.9 mV and
215 ns, and ss with res and cap bcs at 1.26 V and 0 C gave 21.7 mV and 197 ns.
The margin at codes 120 and 255 stayed between 43.6 and 63.3 deg there, the
least at the ss crossing at code 255 and 30 fF, under the 45 deg that the
stability_high_code row holds at the three corners.

The model rows come from the bench model (`python3 -m model.bench`), which
runs the transistor pulse and pin-level runs of the channel around csa_core at
each corner, fits model/ to them and compares the charge gains. The planted
faults are caught in the same run: the degeneration bias drawn on the wrong
node in dac8 (function_typical), and the load replica's sink in bias_trim with
9 units instead of 97, which takes the gain under 16 mV both on the
transistors (charge_gain) and on the model (model_charge_gain).

doc/datasheet.rst is the integrator's reference, with the characteristics over
the corners, the usable code range, the trim procedure and the curves of the
long records. What is not met yet is listed in signoff/pending, which CI
prints. Only two targets of the design review remain there, each after three
recorded attempts.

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

`make layout` draws csa_core and pmos_sf into build/gds/, and `make layout-plot`
also renders doc/plots/csa_core_layout.png and doc/plots/pmos_sf_layout.png. `make signoff` runs the whole
sign-off of the channel, `make timing` runs each bench once at ss_cold and prints
its wall time, and `make crossings` runs the short benches at the crossings of
the ranges outside CI. `make records` runs the long records on the model with
their transistor points and redraws the datasheet's curves into doc/plots/
(about 8 minutes), and `make plots` redraws them from the last records.
`make trim-record` runs the trim bench over 100 mismatch samples at tt, ss_cold
and ff_hot outside CI (about 32 minutes on three threads) and writes the worst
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
| layout/ | the drawing scripts of csa_core and pmos_sf with their shared helpers, the merge of parallel devices in Magic's extraction, and the picture script |
| signoff/ | livenc.toml, csa_core.toml, the copied limits and the pending list |
| tests/ | pytest tests, their inputs in cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, design notes and plots |

## Run times

Wall time of `signoff sim` for one run of each bench at ss_cold, with no
mismatch samples (`make timing`, one ngspice thread a run):

| bench | time |
|---|---|
| pulse | 17.8 s |
| noise | 13.7 s |
| leakage | 16.8 s |
| linearity | 56.1 s |
| power | 4.8 s |
| stability | 5.6 s |
| stability_high_code | 6.3 s |
| startup | 27.1 s |
| trim | 17.0 s |

A whole CI run (.ci/run on a clean clone with an empty HOME) took 7.1 minutes on
8 cores, with the model bench at three corners and the three planted faults.
