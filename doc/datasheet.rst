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

csa_amp and krum_fb form csa_core. csa_core, dac8 and pmos_sf are drawn and
signed off on their extractions. bias_trim is still a schematic, and the wires
between the leaves are estimated.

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
     - Sensor pixel. Rests at the input device's Vgs, 0.48 to 0.64 V over the
       corners.
   * - out
     - analog output
     - Follower output, for a load of 100 fF. Rests near 0.68 V at tt.
   * - vref_k
     - analog input
     - Krummenacher reference, 0.29 V at every corner, from a source of up to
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
     - High steers the DAC current from the tails to idac_mon.
   * - idac_mon
     - analog output
     - DAC current in test, to be held near 0.2 V.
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
   * - DAC code, tail current within 5 %
     - 10
     - 20
     - 80
     -

Electrical characteristics
--------------------------

Unless a row says otherwise, the conditions are code 20, trim 16, 30 fF of
detector capacitance, 1 nA of leakage and 1000 electrons collected over 8 ns.
Min and max are taken over the corners tt (27 C, 1.2 V), ss_cold (ss, 0 C,
1.14 V) and ff_hot (ff, 70 C, 1.26 V). The source is the channel with
csa_core, dac8 and pmos_sf extracted and bias_trim as its schematic, from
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
     - 20.0
     - 21.3
     - 22.5
     - mV
     - at least 16
   * - Peaking time, 10 % to peak
     - 25.9
     - 29.2
     - 32.4
     - ns
     - at most 100
   * - Return to within 1 mV
     - 340
     - 414
     - 521
     - ns
     - at most 1000
   * - Undershoot
     - 2.17
     - 2.92
     - 3.27
     - mV
     -
   * - ENC estimate, 1 kHz to 1 GHz
     - 112
     - 122
     - 133
     - e rms
     - at most 250
   * - ENC, no leakage
     - 105
     - 113
     - 124
     - e rms
     - model, before dac8 was drawn
   * - ENC, 5 nA of leakage
     - 113
     - 123
     - 134
     - e rms
     - model, before dac8 was drawn
   * - Baseline shift, leakage 0 to 5 nA
     - 15.8
     - 20.0
     - 25.4
     - mV
     - at most 30
   * - Baseline sigma, 30 samples
     -
     - 2.67
     -
     - mV
     - tt, at most 5 (stretch)
   * - Deviation from a line, 1000 to 4000 e
     - 0.41
     -
     - 0.46
     - % FS
     - at most 2
   * - Power, excluding iref
     -
     - 8.01
     -
     - uW
     - tt, at most 10
   * - Phase margin at code 20, cdet 0 and 30 fF
     - 83.1
     -
     -
     - deg
     - at least 45
   * - Phase margin at codes 120 and 255
     - 48.2
     -
     -
     - deg
     - at least 45
   * - Start-up to within 5 mV
     - 110
     - 161
     - 227
     - us
     - at most 500
   * - DAC LSB error after trim, 30 samples
     -
     -
     - 4.89
     - %
     - at most 5
   * - DAC LSB error before trim, 30 samples
     -
     -
     - 13.7
     - %
     - tt
   * - Full scale after trim, sigma of 30 samples
     -
     - 1.79
     -
     - nA
     - tt
   * - Full-scale change, idac_mon 0.15 to 0.35 V
     - 1.40
     -
     - 3.19
     - %
     - 100 samples, ``make trim-record``
   * - Model charge gain against transistors
     - 0.02
     -
     - 0.72
     - %
     - at most 5, model bench

The ENC rows are estimates from the ``.noise`` output integrated from 1 kHz to
1 GHz and divided by the charge gain. The ENC rows at no leakage and at 5 nA
come from the model on the parameters of the model bench at each corner, whose
ENC at 1 nA agreed with the transistors within 1 %, in ``make records`` run
before dac8 was drawn. The drawn DAC raised the ENC at 1 nA by 4 to 6 %.

The drawn dac8 adds about 17 fF of wiring on each side of the pair's tails,
which rings the feedback. The return and the undershoot are therefore about
2.5 times those of the channel with the DAC's schematic (122 to 182 ns and 0.4
to 0.8 mV).

Detector capacitance
--------------------

The rows above hold at 30 fF. With more detector capacitance the feedback
factor falls, the rise slows and the gain falls. The figures below come from
``make cdet-record`` (pulse, stability and stability_high_code benches at 100
and 200 fF, extracted leaves as above).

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
     - 16.6
     - 15.8
     - 17.1
     - 13.2
     - 12.7
     - 13.2
   * - Peaking time, ns
     - 49.3
     - 43.0
     - 54.9
     - 69.0
     - 60.2
     - 76.8
   * - Return, ns
     - 445
     - 362
     - 568
     - 509
     - 415
     - 645
   * - Margin at code 20, deg
     - 77.4
     - 70.2
     - 85.4
     - 65.1
     - 59.2
     - 74.4
   * - Margin at code 120, deg
     - 49.4
     - 36.3
     - 58.0
     - 41.0
     - 25.4
     - 53.8
   * - Margin at code 255, deg
     - 42.2
     - 29.5
     - 51.5
     - 38.3
     - 20.9
     - 51.3

The 16 mV of the charge gain row holds up to 100 fF at tt and ff_hot and up
to about 95 fF at ss_cold, by interpolation between 30 and 100 fF. Beyond 30 fF the margin of 45 deg is shown at code
20 only, so a pixel with more than 30 fF must run at low codes. The rated
range of detector capacitance is therefore 100 fF.

DAC code range
--------------

The feedback current 2Ip follows the code. At the highest codes the tails rest
close to ground, and at ss_cold the DAC outputs then leave saturation. The
table gives the codes over which the tail current stays within 5 % of the code
times the LSB that code 20 shows, from ``make records``
(``signoff sim benches/records/livenc_records.toml tail_code``), run with the
DAC's schematic and the extracted core before dac8 was drawn. The drawn DAC
gives the same currents within 0.6 % at code 255 (pulse bench).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Lowest code
     - Highest code
     - Deviation at code 255
   * - tt
     - 1
     - 220
     - -5.4 %
   * - ss_cold
     - 1
     - 80
     - -16.1 %
   * - ff_hot
     - 10
     - 255
     - -4.0 %

At ff_hot the off units leak about 0.5 nA, so codes below 10 read high. The
codes from 10 to 80 therefore hold the tail current within 5 % at every
corner. The phase margin holds at least 45 deg at every code that was run:
codes 20, 120 and 255 at the three corners, and 160 and 200 at tt. The charge
gain falls as the code rises, since the feedback discharges Cf during the rise,
from 22.1 mV at code 10 to 15.8 mV at code 120 and 14.5 mV at code 255 at tt
(transistors, ``make records``). The 16 mV of the charge gain row therefore
holds up to about code 100. The return is shortest between codes 60 and 200.

Trim procedure
--------------

1. Set dac_test high, code 255 and trim 16, and hold idac_mon near 0.2 V.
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
code held at the corner (dac8 extracted, bias_trim schematic). Its summary is
doc/records/trim_record.txt.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Worst LSB error
     - Sigma of the LSB error
     - Mean full scale
     - Sigma of the full scale
   * - tt
     - 1.73 %
     - 0.38 %
     - 254.9 nA
     - 1.65 nA
   * - ss_cold
     - 4.10 %
     - 0.92 %
     - 251.7 nA
     - 3.35 nA
   * - ff_hot
     - 4.89 %
     - 0.85 %
     - 259.4 nA
     - 2.27 nA

The held code's full scale sits 1.3 % low at ss_cold and 1.8 % high at ff_hot
on average. Every result is within 5 %.

Curves
------

All curves come from ``make records`` (model/records.py and model/plots.py),
on the model bench's parameters at each corner and on transistor runs with the
extracted core, run before dac8 and pmos_sf were drawn. They do not show the
slower return of the drawn DAC.

.. figure:: plots/pulse_corners.png

   The 1000-electron pulse at the three corners, transistors and model.

.. figure:: plots/enc_cdet.png

   ENC against detector capacitance, model from 0 to 200 fF and transistors
   at 0, 30 and 100 fF. The model gives 98, 115 and 166 e at tt, within 0.8 %
   of the transistors, and 247 e at 200 fF (266 e at ff_hot).

.. figure:: plots/gain_return_code.png

   Charge gain and return against the DAC code at tt, model and transistors.

.. figure:: plots/baseline_leakage.png

   Baseline against leakage at tt, model up to 2Ip and transistors at 0 and
   5 nA. The model gives 91 mV at 20 nA.

.. figure:: plots/dac_transfer.png

   DAC current against the code for three mismatch samples at tt, at trim 16
   and at the trim code of the procedure above (transistors).

.. figure:: plots/gain_collection.png

   Charge gain against the charge collection time at tt (model). The gain
   falls 3.9 % at 32 ns and 24 % at 100 ns against the 8 ns of the benches.

.. figure:: plots/linearity.png

   Pulse height against charge at tt. The model is within 5 % of the
   transistors up to 16,000 electrons. Above that csa_amp and pmos_sf
   compress, which the model does not hold.

.. figure:: plots/pulse_train.png

   A stretch of a random train of 200 pulses of 1000 electrons at a mean rate
   of 1 MHz (model, tt, fixed seed). The mean peak is 0.995 of a single
   pulse's gain and the baseline moves by -0.52 mV with 0.25 mV of spread.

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
     - 21.33 mV
     - 21.27 mV
     - 412 ns
   * - ss_cold
     - 20.05 mV
     - 20.05 mV
     - 298 ns
   * - ff_hot
     - 22.49 mV
     - 22.33 mV
     - 528 ns

The figures come from ``signoff sim signoff/livenc.toml model`` on the drawn
leaves. The model's return is within 1.5 % of the transistors' at tt and
ff_hot and 12 % early at ss_cold (414, 340 and 521 ns).

Layout
------

Three leaves are drawn by klayout.db scripts with the kit's PCells and signed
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
     - 954 um2
     - return within 1000 ns, at most 192 ns
     - 61 fF
     - signoff/csa_core.toml
   * - dac8
     - 18,830 um2
     - code 20 less code 0, 20.7 to 21.1 nA
     - 2,979 fF
     - signoff/dac8.toml
   * - pmos_sf
     - 69 um2
     - gain at 1 MHz, at least 0.991
     - 4.2 fF
     - signoff/pmos_sf.toml

In csa_core the pair MK1 and MK2 and the mirror MD and MC are each in common
centroid. In dac8 the bit units, the two degeneration units and the two
replica-sink units share one array with each bit group in common centroid
about its centre and a ring of dummy units. The bottoms of the two output
composites are interleaved with the diode's bottom in common centroid, and so
are the tops, level by level, apart from the two levels next to the tails. The
PMOS diode and copy are ABBA. The follower of pmos_sf sits in its own n-well
tied to out. dac8 is simulated as Magic's netlist with its exactly parallel
devices merged into 164 instances.

.. figure:: plots/csa_core_layout.png

   The drawn csa_core.

.. figure:: plots/dac8_layout.png

   The drawn dac8, the unit array on the left with the mirror tops and the
   test steering above it, and the mirror bottoms on the right.

.. figure:: plots/pmos_sf_layout.png

   The drawn pmos_sf.

Not met and not built
---------------------

signoff/pending lists what remains open. No row of the specification is
missed. These targets of the design review are not met.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Target
     - Best figure
   * - DAC LSB error after trim, 100 samples
     - 4 % aimed for (5 % limit met)
     - 4.10 % at ss_cold and 4.89 % at ff_hot
   * - Full-scale change at idac_mon
     - 1 %
     - 1.40 to 3.19 % over 100 samples, the most at ff_hot
   * - Wiring of the drawn DAC on the tails
     - about 6 fF a side
     - about 17 fF a side, return 340 to 521 ns
   * - Margin at code 255 at the ss crossing of the passives
     - 45 deg
     - 39.8 deg at 30 fF (``make crossings``)

bias_trim is not drawn, the macro is not assembled, and the test injection,
the low-gain range and the radiation-tolerant layout are not built.
