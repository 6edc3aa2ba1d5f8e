Livenc pixel readout channel
============================

Livenc is one readout channel for a pixel of an electron-collecting CdZnTe
X-ray sensor, delivered as a hard macro on IHP SG13G2 with sg13_lv devices and
one 1.2 V supply. A charge-sensitive amplifier integrates the pixel charge on a
5 fF MIM capacitor. A Krummenacher feedback pair on two split tails restores
the baseline with a current set by an 8-bit DAC, and a compensation device on a
hold capacitor absorbs the sensor leakage up to twice the pair current. A
cascoded bias mirror with a 5-bit trim divides a 1 uA reference down to the
DAC's 1 nA unit, and a PMOS source follower drives 100 fF. The channel draws
8.0 uW and holds no logic. Codes and trim arrive as static levels from the
chip's configuration register.

Block diagram
-------------

::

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

csa_amp and krum_fb form csa_core. csa_core, dac8, pmos_sf and bias_trim are
drawn and signed off on their extractions, and the wires between the leaves
are estimated.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Function
   * - in
     - analog input
     - Sensor pixel. Rests at the input device's Vgs, 0.48 to 0.65 V over the
       corners.
   * - out
     - analog output
     - Follower output, for a load of 100 fF. Rests near 0.74 V at tt.
   * - vref_k
     - analog input
     - Krummenacher reference, 0.35 V at every corner, from a source of up to
       10 kOhm.
   * - iref
     - current input
     - 1 uA sourced into the pin.
   * - dac0 to dac7
     - static input
     - DAC code for 2Ip in nA, dac0 the LSB.
   * - trim0 to trim4
     - static input
     - DAC unit trim, trim0 the LSB, 16 at mid-range.
   * - dac_test
     - static input
     - High steers the DAC current from the tails to idac_mon. Switches on
       the output tops' drains steer it, so the reading comes through the
       same devices that feed the tails.
   * - idac_mon
     - analog output
     - DAC current in test, to be held near 0.15 V, the tails' rest at
       code 255 at tt.
   * - vdd, vss
     - supply
     - 1.2 V and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current iref
     -
     - 1.0
     -
     - uA
   * - Detector capacitance
     -
     - 30
     - 100
     - fF
   * - Sensor leakage
     - 0
     - 1
     - 2Ip
     - nA
   * - DAC code
     - 5
     - 20
     - 255
     -

Electrical characteristics
--------------------------

Unless a row says otherwise, the conditions are code 20, trim 16, 30 fF of
detector capacitance, 1 nA of leakage and 1000 electrons collected over 8 ns.
Min and max are taken over the four corners of signoff/livenc.toml: tt (27 C,
1.2 V), ss_cold (ss, 0 C, 1.14 V), ff_hot (ff, 70 C, 1.26 V) and
ss_passives_bcs (ss, 0 C, 1.26 V, resistors and capacitors bcs). Typ is tt.
The source is the channel with its four leaves extracted, from
``signoff run signoff/livenc.toml``, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit and source
   * - Charge gain at out
     - 20.21
     - 21.40
     - 23.12
     - mV
     - at least 16
   * - Peaking time, 10 % to peak
     - 23.8
     - 26.0
     - 28.4
     - ns
     - at most 100
   * - Return to within 1 mV
     - 137
     - 200
     - 208
     - ns
     - at most 250 (return_fast)
   * - Undershoot
     - 0.46
     - 0.65
     - 0.92
     - mV
     - at most 1
   * - ENC estimate, 1 kHz to 1 GHz
     - 105
     - 114
     - 121
     - e rms
     - at most 250
   * - ENC, no leakage
     - 105
     - 113
     - 122
     - e rms
     - model, three corners
   * - ENC, 5 nA of leakage
     - 113
     - 123
     - 131
     - e rms
     - model, three corners
   * - Baseline shift, leakage 0 to 5 nA
     - 19.4
     - 23.9
     - 26.7
     - mV
     - at most 30
   * - Baseline sigma, 30 samples
     -
     - 3.50
     -
     - mV
     - tt, at most 5 (stretch)
   * - Deviation from a line, 1000 to 4000 e
     - 0.38
     -
     - 0.48
     - % FS
     - at most 2
   * - Power, excluding iref
     -
     - 8.00
     -
     - uW
     - tt, at most 10
   * - Phase margin at code 20, cdet 0 and 30 fF
     - 77.5
     -
     -
     - deg
     - at least 45
   * - Phase margin at codes 120 and 255
     - 50.0
     -
     -
     - deg
     - at least 45
   * - Start-up to within 5 mV
     - 113
     - 164
     - 229
     - us
     - at most 500
   * - Tail current at code 255 against 255 / 20 of code 20
     - -4.26
     - -2.84
     - -2.84
     - %
     - -5 to +5 (tail_full_code)
   * - in minus tail_a, codes 5 and 20
     - 133
     -
     -
     - mV
     - at least 118 (in_tail)
   * - DAC LSB error after trim, 30 samples
     -
     -
     - 5.37
     - %
     - at most 5, not met (ss_cold)
   * - DAC LSB error before trim, 30 samples
     -
     -
     - 14.7
     - %
     - tt
   * - Full scale after trim, sigma of 30 samples
     -
     - 1.25
     -
     - nA
     - tt
   * - Full-scale change, idac_mon 0.15 to 0.35 V
     - 1.46
     -
     - 3.21
     - %
     - 30 samples, trim bench
   * - Model charge gain against transistors
     - 0.61
     -
     - 1.19
     - %
     - at most 5, model bench

The ENC rows are estimates from the ``.noise`` output integrated from 1 kHz to
1 GHz and divided by the charge gain. The ENC rows at no leakage and at 5 nA
come from the model (Channel.enc) on the parameters of the model runs of
``make records`` at tt, ss_cold and ff_hot, made with bias_trim as its
schematic, whose ENC at 1 nA was within 1 % of the transistors'.

The DAC's outputs are self-cascoded, so their stacks and the wiring behind
them hang below an inner node that barely moves, and each tail carries only
about 2 fF of the DAC's drawn wiring. The pulse then returns without ringing
at every corner.

The records outside the sign-off, from ``make records``, ``make cdet-record``,
``make tails-record`` (apart from its off_tops bench) and ``make
noise-breakdown``, were made with bias_trim as its schematic and the earlier
estimates of the wires between the leaves, and have not been run again on the
drawn bias_trim. The sections below that quote them say so by naming their
run. ``make crossings`` was run again on the drawn leaves with the shared DAC
tops.

At the crossing ff, 1.26 V and 0 C the baseline shift is 24.3 mV (row
baseline_shift_ff_cold), and ``make crossings`` gives a return of 201 ns with
0.90 mV of undershoot there.

Detector capacitance
--------------------

The rows above hold at 30 fF. With more detector capacitance the feedback
factor falls, the rise slows and the gain falls. The figures below come from
``make cdet-record`` (pulse, stability and stability_high_code benches at 100
and 200 fF, csa_core, dac8 and pmos_sf extracted and bias_trim as its schematic).
They predate the drawn bias_trim and the wire loads taken from the macro's
extraction.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt 100 fF
     - ss_cold 100 fF
     - ff_hot 100 fF
     - tt 200 fF
     - ss_cold 200 fF
     - ff_hot 200 fF
   * - Charge gain, mV
     - 16.0
     - 15.3
     - 16.8
     - 12.8
     - 12.3
     - 13.2
   * - Peaking time, ns
     - 42.3
     - 37.4
     - 46.7
     - 60.1
     - 52.7
     - 66.5
   * - Return, ns
     - 193
     - 147
     - 220
     - 227
     - 285
     - 495
   * - Undershoot, mV
     - 0.52
     - 0.60
     - 0.87
     - 0.94
     - 1.21
     - 1.21
   * - Margin at code 20, deg
     - 72.6
     - 66.6
     - 75.1
     - 67.0
     - 59.1
     - 70.9
   * - Margin at code 120, deg
     - 59.7
     - 50.8
     - 61.1
     - 58.5
     - 43.5
     - 61.0
   * - Margin at code 255, deg
     - 58.6
     - 51.4
     - 59.6
     - 58.2
     - 41.0
     - 60.5

The 16 mV of the charge gain row holds up to 100 fF at tt and ff_hot and up
to about 87 fF at ss_cold, by interpolation between 30 and 100 fF. Up to
100 fF every margin is at least 45 deg at tt, ss_cold and ff_hot. At
ss_passives_bcs and 100 fF the margin falls under 45 deg at codes 120 and 255,
the pulse rings, and the undershoot passes 1 mV at code 20, so 100 fF is rated
at tt, ss_cold and ff_hot only. At 200 fF the margin at codes 120 and 255 falls
under 45 deg at ss_cold, and the undershoot exceeds 1 mV at ss_cold and
ff_hot.

DAC code range
--------------

The feedback current 2Ip follows the code. Each DAC output is a self-cascoded
composite, a current source from about 5 UT, and vref_k of 0.35 V keeps the
tails above that at code 255 at every corner. The tails rest as follows
(``rest`` bench, idac_mon held at the tails' voltage for the current).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_passives_bcs
   * - Tails at code 20, mV
     - 228
     - 171
     - 299
     - 171
   * - Tails at code 255, mV
     - 155
     - 104
     - 216
     - 104
   * - Current at code 255 against 255 / 20 of code 20
     - -2.84 %
     - -4.26 %
     - -4.01 %
     - -4.12 %

The table below gives the codes over which the tail current stays within 5 %
of the code times the LSB that code 20 shows, and in minus tail_a at rest,
from ``make records`` (``signoff sim benches/records/livenc_records.toml
tail_code``, extracted leaves). Code 1 is left out, since its 1 nA does not
exceed the 1 nA of leakage of the benches.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Lowest code
     - Highest code
     - in minus tail, code 5
     - in minus tail, code 2
   * - tt
     - 2
     - 255
     - 305 mV
     - 267 mV
   * - ss_cold
     - 2
     - 255
     - 441 mV
     - 405 mV
   * - ff_hot
     - 5
     - 255
     - 140 mV
     - 104 mV

MK1 needs at least 4 UT (118 mV at 70 C) between in and tail_a. At ff_hot that
holds from code 5 up, and below code 5 the off units' leakage also lifts the
current by more than 5 %. The rated code range is therefore 5 to 255. The
phase margin holds at least 45 deg at codes 120 and 255 at the four corners
and at codes 160 and 200 at tt. The charge gain falls as the code rises, since
the feedback discharges Cf during the rise, from 22.4 mV at code 10 to 15.9 mV
at code 120 and 14.4 mV at code 255 at tt (transistors, ``make records``). The
16 mV of the charge gain row therefore holds up to about code 110. The return
is shortest at the highest codes, 106 ns at code 255 against 187 ns at code 20.

Trim procedure
--------------

1. Set dac_test high, code 255 and trim 16, and hold idac_mon near 0.15 V.
2. Read the current into idac_mon in nA.
3. Run ``python3 -m trim.trim READING``, or give it a file of one reading a
   line, one line per pixel. It prints the trim code for each reading.
4. Set trim0 to trim4 to that code, and dac_test low for operation.

The trim code is round(68 x 255 nA / reading) - 52. A reading beyond the
range is clamped to 0 or 31 and flagged "clamped", and a missing, empty or
garbled reading is an error with a non-zero exit. The code found at typical
conditions is held at every corner.

DAC accuracy over 100 samples
-----------------------------

``make trim-record`` runs the trim bench over 100 mismatch samples at each
corner, with each sample trimmed at typical by the procedure above and its
code held at the corner (dac8 and bias_trim extracted). Its summary is
doc/records/trim_record.txt. The record below was made before the full scale
was read at the tails and before dac8's tops were shared, with the full scale
read at idac_mon held at 0.23 V, and has not been run again. The sign-off's 30
samples at the tails give the figures of the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Worst LSB error
     - Sigma of the LSB error
     - Mean full scale
     - Sigma of the full scale
   * - tt
     - 1.83 %
     - 0.39 %
     - 255.2 nA
     - 1.60 nA
   * - ss_cold
     - 3.77 %
     - 0.93 %
     - 252.4 nA
     - 3.34 nA
   * - ff_hot
     - 3.55 %
     - 0.89 %
     - 259.4 nA
     - 2.43 nA

The held code's full scale sits 1.0 % low at ss_cold and 1.7 % high at ff_hot
on average. Every result is within 4 %. On bias_trim's schematic the same
record gave 2.05, 3.69 and 4.23 %. The drawn bias_trim is simulated as 321
merged instances, whose mismatch the kit scales with each instance's m, W and
L, so each sample draws other numbers than on the schematic and the two
records differ by their draws as well as by the wiring.

Curves
------

All curves come from ``make records`` (model/records.py and model/plots.py),
on the model bench's parameters at each corner and on transistor runs with
csa_core, dac8 and pmos_sf extracted.

.. figure:: plots/pulse_corners.png

   The 1000-electron pulse at the three corners, transistors and model.

.. figure:: plots/enc_cdet.png

   ENC against detector capacitance, model from 0 to 200 fF and transistors
   at 0, 30 and 100 fF. The model gives 99, 115 and 165 e at tt, within 1 %
   of the transistors, and 243 e at 200 fF (261 e at ff_hot).

.. figure:: plots/gain_return_code.png

   Charge gain and return against the DAC code at tt, model and transistors.

.. figure:: plots/baseline_leakage.png

   Baseline against leakage at tt, model up to 2Ip and transistors at 0 and
   5 nA. The model gives 119 mV at 20 nA.

.. figure:: plots/dac_transfer.png

   DAC current against the code for three mismatch samples at tt, at trim 16
   and at the trim code of the procedure above (transistors).

.. figure:: plots/gain_collection.png

   Charge gain against the charge collection time at tt (model). The gain
   falls 3.9 % at 32 ns and 24 % at 100 ns against the 8 ns of the benches.
   The model understates the fall. The charge gain row holds for the 8 ns of
   the benches, and at 100 ns the transistors give less than 16 mV at tt and
   ss_cold.

.. figure:: plots/linearity.png

   Pulse height against charge at tt. The model is within 5 % of the
   transistors up to 12,000 electrons. Above that csa_amp and pmos_sf
   compress, which the model does not hold.

.. figure:: plots/pulse_train.png

   A stretch of a random train of 200 pulses of 1000 electrons at a mean rate
   of 1 MHz (model, tt, fixed seed). The mean peak is 0.9995 of a single
   pulse's gain and the baseline moves by -0.53 mV with 0.25 mV of spread.

Model
-----

model/ holds the channel's equations. The nodes in, out, tail_a, tail_b and
deg_bias carry the conductances and capacitances that pin-level runs of the
channel around csa_core give, the pair's two sides follow their gates against
their own tails in weak inversion, the hold of MD, Ch and MC is one pole, and
the follower is its gain and one pole. The series and parallel noise are the
short-circuit noise currents at out and in from the same runs, with the
leakage's shot noise added. ``python3 -m model.bench``, the bench model of
signoff/livenc.toml, makes those runs at each corner and compares the model's
charge gain with the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistor gain
     - Model gain
     - Model return
   * - tt
     - 20.64 mV
     - 20.65 mV
     - 185 ns
   * - ss_cold
     - 19.45 mV
     - 19.46 mV
     - 134 ns
   * - ff_hot
     - 21.97 mV
     - 22.00 mV
     - 205 ns

The figures come from ``signoff sim signoff/livenc.toml model`` on the drawn
leaves in ``make records``. The model's return is within 1.2 % of the
transistors' (187, 135 and 207 ns).

Layout
------

Four leaves are drawn by klayout.db scripts with the kit's PCells and signed
off on their extractions by their own configurations, each with DRC, LVS and a
bench of the leaf alone.

.. list-table::
   :header-rows: 1
   :widths: 15 15 30 20 20

   * - Leaf
     - Area
     - Function row, extracted
     - Wiring capacitance
     - Configuration
   * - csa_core
     - 967 um2
     - return within 1000 ns, at most 201 ns
     - 63 fF
     - signoff/csa_core.toml
   * - dac8
     - 18,830 um2
     - code 20 less code 0, 20.8 to 21.2 nA
     - 2,774 fF
     - signoff/dac8.toml
   * - pmos_sf
     - 69 um2
     - gain at 1 MHz, at least 0.991
     - 4.2 fF
     - signoff/pmos_sf.toml
   * - bias_trim
     - 10,897 um2
     - current of an M3 copy at 0.35 V of Vsd, trim 16, 3.93 to 4.01 uA
     - 2,620 fF
     - signoff/bias_trim.toml

In csa_core the pair MK1 and MK2 and the mirror MD and MC are each in common
centroid. In dac8 the bit units, the two degeneration units and the two
replica-sink units share one array with each bit group in common centroid
about its centre and a ring of dummy units. The bottoms of the two output
composites are interleaved with the diode's bottom in common centroid. The two
output tops stand in common centroid between the halves of the diode's top,
and the four steering switches sit in a row below them, each tail switch with
its drain on its tail's bus. The PMOS diode and copy are ABBA. The follower of pmos_sf sits in its own n-well
tied to out. dac8 is simulated as Magic's netlist with its exactly parallel
devices merged into 148 instances.

In bias_trim the reference diode, the 52 fixed units, the five trim strings
and the three replica sinks share one array of 0.3 um unit columns whose
series levels are joined on vertical Metal1 straps and across the columns on
Metal2 lines. The smallest trim string stands in the centre column, and every
other group stands in pairs of columns mirrored through the centre with its
pieces centred in height. The diode fills the free ends of the other groups'
columns point for point about the centre and keeps three pairs of full
columns. Each trim string runs its stacks one above the other, turned from
stack to stack so that each junction stays on one strap. A dummy row on vss
lies beyond the gate bars at both ends of every column, and a dummy column at
either end of the array. The cascodes stand in their own columns at the left,
the replicas, the second stage, the DAC reference and its follower in blocks
above the array, and the 0.95 pF filter capacitor lies over the array.
bias_trim is simulated as Magic's netlist with its exactly parallel devices
merged into 321 instances and its couplings under 0.1 fF laid on vss.

The four drawn leaves take 30,763 um2 together, and the macro that wires them
50,830 um2 (260.8 by 194.9 um). Against common pixel pitches the leaves alone
would need a pixel of about 175 um square, so neither they nor the macro fit a
172 um pixel (29,584 um2), a 110 um pixel (12,100 um2) or a 55 um one
(3,025 um2). dac8
takes 61 % of the drawn area, most of it the 255 unit stacks that its
matching needs, and bias_trim 35 %, most of it its 13,000 unit gates.

.. figure:: plots/csa_core_layout.png

   The drawn csa_core.

.. figure:: plots/dac8_layout.png

   The drawn dac8, the unit array on the left with the mirror tops and the
   test steering above it, and the mirror bottoms on the right.

.. figure:: plots/pmos_sf_layout.png

   The drawn pmos_sf.

.. figure:: plots/bias_trim_layout.png

   The drawn bias_trim, the unit array below with the cascodes at its left
   and the filter capacitor over it, and the blocks and trim switches above.

Macro
-----

layout/livenc_macro.py draws the hard macro livenc_macro from the four drawn
leaves and reads each leaf's pins from the labels in its GDS. dac8 lies across
the middle with bias_trim under it. csa_core sits over dac8, mirrored so that
its input, tails and fb face right, with its tail pins 2 um left of dac8's,
and pmos_sf sits over csa_core with its input straight above the core's
output. The macro measures 260.8 by 194.9 um (50,830 um2). Its outline is
drawn on prBoundary with the origin at its lower left corner.

The tails rise on Metal5 from dac8's pins over its mirror tops and step apart
first, so that their coupling stays small. The input leaves csa_core's right
edge and rises to the top edge, away from the code bits, the trim bits and
dac_test. bias_trim's pins all face dac8, and each runs on a track of its own
between the two. The biases then climb on Metal2 lanes along the left side to
tracks over csa_core. Wires cross a leaf only on Metal5, apart from the short
runs into its pins and the code bits, which leave dac8 on Metal3 through its
empty lower right corner, and no wire passes over a MIM capacitor. A 2 um vdd
rail runs along the top edge and a 2 um vss rail between dac8 and bias_trim,
both on Metal5. Each leaf's supply pins join them through straps of 1 um,
after short Metal1 stubs out of the leaves' own ties.

All pins are on Metal3 and end on the macro's edge, 0.4 um deep and 0.26 um
wide, or 1 um wide for vdd and vss. A position is the pin's centre along its
edge, from the lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Pin
     - Edge
     - Position
   * - idac_mon, vref_k, vdd
     - top
     - 64.70, 66.00, 67.00 um
   * - out, in
     - top
     - 95.61, 109.40 um
   * - dac_test
     - top
     - 138.73 um
   * - iref
     - left
     - 57.30 um
   * - trim0 to trim4
     - right
     - 61.50 to 64.30 um, 0.7 um apart
   * - vss
     - right
     - 67.00 um
   * - dac0 to dac7
     - right
     - 73.15 to 85.75 um, 1.8 um apart

The wiring between the leaves adds to each net of channel_wires what the table
below gives. It is the net's capacitance in Magic's extraction of the macro
less the sum over the leaves' own extractions.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Net
     - Macro
     - Leaves alone
     - Between leaves
     - Estimate before
     - channel_wires
   * - in
     - 8.60 fF
     - 6.22 fF
     - 2.38 fF
     - 2 fF
     - 2.4 fF
   * - amp_out
     - 15.01 fF
     - 13.06 fF
     - 1.95 fF
     - 2 fF
     - 2.0 fF
   * - tail_a
     - 9.34 fF
     - 6.35 fF
     - 2.99 fF
     - 1 fF
     - 3.0 fF
   * - tail_b
     - 9.35 fF
     - 7.31 fF
     - 2.04 fF
     - 1 fF
     - 2.0 fF
   * - deg_bias
     - 16.99 fF
     - 7.44 fF
     - 9.55 fF
     - 0.5 fF
     - 9.6 fF
   * - vbp
     - 113.3 fF
     - 76.8 fF
     - 36.5 fF
     - 2 fF
     - 36.5 fF
   * - vcp
     - 89.4 fF
     - 43.6 fF
     - 45.8 fF
     - 2 fF
     - 45.8 fF
   * - vcn
     - 104.8 fF
     - 48.5 fF
     - 56.3 fF
     - 2 fF
     - 56.3 fF
   * - vbp_sf
     - 65.7 fF
     - 33.4 fF
     - 32.4 fF
     - 2 fF
     - 32.4 fF
   * - vbn_dac
     - 655.9 fF
     - 635.1 fF
     - 20.8 fF
     - 2 fF
     - 20.8 fF
   * - out
     - 2.29 fF
     - 1.90 fF
     - 0.40 fF
     - 1.5 fF
     - 0.4 fF

The tails carried more wire than channel_wires had assumed, 2 to 3 fF each,
and the biases far more, since they run about 230 um from bias_trim to csa_core and
pmos_sf. The two tails end up within 0.2 fF of each other. The macro's wiring
adds no coupling from a code bit or a trim bit to in, amp_out, the tails or
the biases, 0.01 fF from dac_test to each tail and 0.05 fF from dac_test to
deg_bias. DRC and LVS of the
macro pass in ``signoff run signoff/livenc_macro.toml``, which flattens the
leaves. Magic's extraction holds 17,145 devices, which the merge turns into 481
instances with all 5,117 capacitors kept. channel_wires now holds the wiring
between the leaves as drawn, so that signoff/livenc.toml simulates the loads
that the macro has.

The macro's own bench (benches/macro.sp) drives the extracted macro from the
channel's bench sources with 1000 electrons at 30 fF, code 20, trim 16 and
1 nA of leakage. The figures below come from ``signoff run
signoff/livenc_macro.toml``, on the macro's extraction with its parallel
devices merged.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Gain
     - Peaking
     - Undershoot
     - Return (macro_function)
   * - tt
     - 21.05 mV
     - 25.6 ns
     - 0.61 mV
     - 204 ns
   * - ss_cold
     - 19.92 mV
     - 23.5 ns
     - 0.44 mV
     - 166 ns
   * - ff_hot
     - 22.38 mV
     - 28.0 ns
     - 0.85 mV
     - 213 ns

The macro is delivered in these views. The GDS, the extraction and the LEF
are built by ``make layout`` and never committed, apart from the LEF, which is
committed as it was last written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Source
   * - Layout
     - build/gds/livenc_macro.gds, drawn by layout/livenc_macro.py from the
       leaves' GDS files
   * - Abstract
     - lef/livenc_macro.lef, written by layout/lef.py from the drawn macro
       (size, pins on Metal3, obstructions on every layer used)
   * - Schematic netlist
     - cells/livenc_macro.spice with the leaves' subcircuits in cells/
   * - Extracted netlist
     - build/extracted/livenc_macro.merged.spice
   * - Model
     - model/, with the channel's schematic top cells/livenc_channel.spice
   * - Datasheet
     - this document

``python3 layout/lef.py build/gds/livenc_macro.gds livenc_macro --pin-map``
prints each pin's edge, metal and centre as a table, with the Python that has
the klayout module.

.. figure:: plots/livenc_macro_layout.png

   The macro, with dac8 across the middle, bias_trim under it, and csa_core
   and pmos_sf over it.

Supply step and start-up
------------------------

A step of 10 mV on vdd at rest, with a 1 ns edge, moves out by at most 1.9 mV
(ff_hot; 1.5 mV at tt and 1.1 mV at ss_cold), and out is back within 1 mV of
its new level 0.02 to 0.52 us after the step. The lasting shift is -0.15 to
-0.16 mV. With the input unbonded, no sensor capacitance and no leakage, out
settles to within 5 mV 110, 171 and 245 us after the supply ramp at ff_hot, tt
and ss_cold, inside the 500 us of the start-up row. Both come from
``make tails-record`` (benches supply_step and startup_unbonded of
benches/records/livenc_records.toml, extracted leaves).

Headroom
--------

The follower must stay at least 0.15 V below vdd, and the load cascode M4 in
saturation, at the top of a pulse. At ss_cold with 4,000 electrons out peaks at
0.899 V, 91 mV under vdd - 0.15 V, and M4 keeps 0.35 V of Vsd. The low-gain
range that is planned lifts the amplifier output by about 150 mV at 25,000
electrons, as 6,200 electrons do in the normal range. There out peaks at
0.955 V, 35 mV under the limit, and M4 keeps 0.29 V. These figures come from
the headroom bench of ``make tails-record`` on csa_core's schematic, whose
inner nets can be probed.

The off steering switches leak under 1 pA into idac_mon in normal mode and
into the tails in test mode at tt, ss_cold and ff_hot (off_tops bench of
``make tails-record``, dac8 extracted, tails and idac_mon held at 0.23 V).

Not met and not built
---------------------

signoff/pending lists what remains open. One row of the specification is
missed: the DAC LSB error after trim reaches 5.37 % at ss_cold and 4.99 % at
ff_hot over 30 samples, against 5 %, after three recorded attempts. The
held code's full scale moves from tt by -3.2 % to ss_cold and +2.7 % to
ff_hot on average, and by a sigma of 0.8 % that follows each sample's error
before trim. These targets of the design review are not met either.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Target
     - Best figure
   * - Full-scale change at idac_mon
     - 1 %
     - 1.46 to 3.21 % over 30 samples, the most at ff_hot

The test injection, the low-gain range and the radiation-tolerant layout are
not built.
