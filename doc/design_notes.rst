Design notes
============

Each note records a failure met while the channel was designed, its cause and
the change that removed it. Figures come from schematic runs named in each note.

Return rings on the tail capacitance
------------------------------------

With the real DAC in place the 1000-electron pulse undershot its baseline by
4.7 mV at tt and 5.3 mV at ff_hot, about a fifth of the pulse, and the return
took 217 to 229 ns (``signoff sim signoff/livenc.toml pulse --samples 0``). The
tail node carries about 20 fF from the stacked bit switches, the pair's sources
and the wire, against the 2 n Cf of about 13 fF that keeps the feedback damped.
A lead capacitor of 12 fF (cap_cmim, 2.8 um square) from fb to the tail then
cancelled the tail pole. The undershoot fell to 0.5 to 1.0 mV and the return to
104 to 108 ns at the three corners, for a gain loss of about 2 mV. The split
tails below have since replaced the common tail and its lead capacitor.

Amplifier load below saturation
-------------------------------

The first bias held the PMOS load M3 at 0.22 V of Vsd, under its saturation
voltage of about 0.3 V, so M3 gave 3.3 uA instead of 4 uA. The input device's
drain sat at 0.11 V, below the 0.13 V it needs. Both were set by single triode
devices in the cascode bias branches that were too short. Each is now two
devices of 10 um (PMOS) or 7 um (NMOS) in series, which puts M3 at 0.34 to
0.38 V and M1's drain at 0.145 to 0.152 V over the corners. The load replica's
sink was raised from 85 to 97 units, so M1 carries 3.94 to 4.01 uA.

Follower source low
-------------------

The follower's current source gave 1.77 uA instead of 2 uA, because its replica
is a stack of five short devices whose output resistance differs from the single
4u/2u device. The replica's sink was raised from 68 to 76 units, and the source
now gives 1.96 to 2.02 uA.

DAC LSB outside the limit after trim
------------------------------------

The trim bench over 30 mismatch samples (``signoff sim signoff/livenc.toml trim``)
left 14 of 90 results above 5 %, the worst at 7.7 % at ss_cold. The first mirror
stage was built of minimum devices (0.15u/0.13u, four in series a unit), whose
mismatch gave 6.2 % sigma before trim, and some samples fell outside the range
that 5 trim bits can correct. The units are now eight 0.3u/0.13u devices in series,
with four times the gate area and the same current density. The spread before trim
is 2.8 % sigma and the worst result after trim is 4.1 %. Units of 0.3u/0.26u gave
the same area but moved the held code's full scale by 7 % at ff_hot, because the
longer devices' threshold falls further with temperature, so they were dropped.

DAC unit and switches leak at ff_hot
------------------------------------

A single 0.8u/10u unit passes 1 nA at Vgs = 0 at ff_hot, so a 1 nA unit would
need a negative gate voltage. The unit is three 0.3u/10u devices in series, which
pass 0.22 nA at Vgs = 0. One minimum bit switch leaks 0.16 nA at ff_hot with its
gate at 0 V, and three in series leak 0.045 nA, so every bit switch is a stack of
three.

DAC reference drain at ff_hot
-----------------------------

A plain diode for vbn_dac sits at about 2 UT of Vds at ff_hot, while the DAC
units work at 0.1 to 0.3 V, so the units ran about 15 % above their reference. A
follower now drives vbn_dac and a cascode from vcn holds the reference drain near
0.25 V. A MOS capacitor on the reference node leaked gate current out of the 4 nA
branch, so the loop's 0.95 pF is a MIM capacitor.

Start-up record too short
-------------------------

The start-up bench first ran for 200 us, and at ss_cold the output had not
settled by its end (``signoff run signoff/livenc.toml``). The DAC reference node
charges its 0.95 pF from the 4 nA second mirror stage, which takes about 200 us
when cold. The record is now 600 us. The output settles in 93 to 210 us, within
the 500 us limit.

Latched channel read as a fast return
-------------------------------------

A channel with the Krummenacher pair's gates exchanged latches with its output
near ground and shows no pulse. The pulse measurement first stopped with an
error in that case, which does not count as catching a planted fault, and a flat
output would have read as a return of 0 ns. A pulse that never leaves the 1 mV
band, or is still outside it at the end of the record, now counts as not
restored, and its return time is the whole record after the charge arrives
(1500 ns). The planted fault tests/faults/pair_gates_exchanged.patch checks it.

Silent shot noise of the sensor leakage
---------------------------------------

The resistor that carries the leakage's shot noise first took its value from an
expression in ``temper``. ngspice then turns it into a behavioural source, which
is silent in .noise. The resistor is set at 27 C with a first-order temperature
coefficient of 1/300.15 K, so its noise current stays 2 q Ileak at every
temperature.

Loop rings at high DAC codes
----------------------------

With one common tail the margin at 30 fF fell from 78 deg at code 20 to 0 deg
at code 255 at tt and to -5 deg at ff_hot (stability deck at ``--at
code=255``, schematic). Two causes add up. The pair's transconductance grows
with Ip until the feedback is faster than the amplifier, and every connected
unit adds its drain to the tail, which grew from about 30 fF at code 20 to
about 120 fF at code 255. With an ideal DAC on the tail the margin was still
only 8 to 12 deg, so the tail capacitance alone was not the cause. The tail
is now split, with the degeneration device MR between the halves, and the DAC
drives the two halves through a mirror. The code-255 margin is 50 to 62 deg at
the three corners on the extracted core (``signoff run signoff/livenc.toml``).

Poly degeneration too slow
--------------------------

A 1 to 2 MOhm rhigh resistor between the split tails needs 400 to 700 um of
0.5 um wide poly. The kit gives it 0.1 fF per um to the substrate, about 30 fF
at each end, and the code-255 margin at ff_hot fell to -1 to -4 deg. MR, a
weak-inversion device with no rest current, gives the same resistance with a
few femtofarads.

Split tails ring on their own capacitance
-----------------------------------------

With split tails and no lead capacitor the 1000-electron pulse undershot by
5.2 mV at code 20 and returned after 322 ns at tt. Each tail carries about
13 fF, and the pair only responds once its tail has moved through MR, which
is the tail pole of the common tail again. A lead capacitor from fb to each
tail, first 4.6 fF to tail_a and 13.9 fF to tail_b, moves each tail with fb as
far as it moves at low frequency at code 20. On the extracted core the
undershoot grew again to 1.4 mV at ff_hot and held the return near 380 ns, and
leads of 6.3 and 18.9 fF bring it to 0.8 mV and the return to 182 ns
(``signoff run signoff/livenc.toml``).

Hold undershoot above the return band
-------------------------------------

The degeneration raises the feedback resistance at code 20 from about 7 to
about 8 MOhm. The charge that a pulse leaves on Ch returns through MC as an
undershoot, which grew to 0.9 to 1.2 mV and held the output outside the 1 mV
band for the hold time constant. MD and MC are now 0.6u/12u, near strong
inversion, and their lower transconductance brings the undershoot on the
schematic to 0.3 to 0.8 mV.

DAC mirror diode in its linear region
-------------------------------------

The first NMOS mirror of the DAC used 4u/6u devices. At ff_hot their threshold
is so low that the diode rests at a Vgs of 30 to 60 mV, which is also its Vds,
and the outputs gave 1.7 times the diode's current at code 20. A follower from
a short device did not help, since it passes 2 nA at Vgs = 0 at ff_hot. The
mirror was then built of 0.3u/0.13u devices, twelve in series, whose
short-channel threshold lifts the diode's Vgs clear of its linear region. It
now has 24 in series for a higher output resistance. The pulse bench's rest
point at code 255 reads the DAC outputs 4.0 to 16.1 % below 255 / 20 times
their code-20 current (tail_255_deviation_pct on the extracted core), the most
at ss_cold, where the tails rest near 56 mV.

Degeneration against baseline shift
-----------------------------------

MR carries half the leakage imbalance, so its resistance adds to the baseline
shift at 5 nA. With MR at 3 um the shift at ff_hot was 27.2 mV and the code-255
margin at ss_cold 50 deg, at 4.5 um the shift was 22.8 mV and the margin 38 deg
(schematic). MR is 3.5 um, which gives 25.4 mV and 50 deg on the extracted core.

Feedback capacitance grows in the drawing
-----------------------------------------

The first extraction of the drawn core gave 18.0 mV of gain at ss_cold against
20.5 mV on the schematic. About 0.6 fF of the input's wiring, half of it the
exit of Cf's top plate, lies between in and fb and adds to Cf. Cf is now drawn
1.7 um square, 4.6 fF, so that the feedback capacitance in the extraction is
about 5.2 fF again. The gain at ss_cold is 19.1 mV in the final run, after the
larger lead capacitors.

Input wire coupled to the hold node
-----------------------------------

The first drawing ran the input track under Cf's bottom plate to the pin, and
the input carried 8.1 fF of wiring, 3.7 fF of it to md. Cf now sits above the
track, which keeps 1 um from md and 2 um from the capacitor plates, and the
input carries 6.2 fF.

Phase margin read a turn away
-----------------------------

The stability post-processing once printed 420.69 deg at ss_cold, cdet 0,
code 255. numpy's unwrap starts from the angle of the first sample, so a loop
whose phase already lies beyond 180 deg at 1 kHz read a turn off. Every margin
is now wrapped into -180 to 180 deg.

Trim made on another mismatch sample
------------------------------------

The trim bench rewrote its header to typical and dropped the ``_mismatch``
suffix of the resistor, capacitor and HBT libraries. The MIM capacitors then
drew no numbers in the typical run, and every device after them, all of dac8,
took other draws than at the corner. Sample 28 read 255.5 nA when trimmed and
247.9 nA in the same deck at tt. The rewrite now keeps every suffix.

Trim weights off by about a unit
--------------------------------

Over 30 seeds the 16-unit trim group was off by 6.5 %, about one unit. All m
copies of one kit instance share its length draw, and at 0.13 um that alone
gives about 3.3 % for a group of any size. The trim units are now four
parallel strings of 32 devices of 0.31u/0.13u, and each trim switch is a stack
of eight, since a single one leaked 0.14 nA at ff_hot. The worst dac_lsb at tt
fell from 3.6 to 1.7 % (trim bench, 30 samples, schematic).

DAC operating point lost at ss_cold
-----------------------------------

In one or two of the 30 ss_cold samples ngspice's operating point failed at
code 20, and its transient fallback left the node y of the DAC reference near
0 V. The 4 nA branch then needs about 180 us to charge the 0.95 pF at y, so
the trim bench read no current after its 100 us record and failed. A shunt of
1e13 Ohm on every node (``rshunt``, 0.1 pA at 1 V) lets the operating point
converge. A cascode from vcn under the PMOS diode, tried to hold the units'
drains at the reference's drain voltage, brought the failures back and did
not lower the worst dac_lsb, so it was taken out.

Planted pair fault lost with the drawn core
-------------------------------------------

The channel's planted fault exchanged the pair's gates in cells/krum_fb.spice.
Once csa_core is drawn, the channel simulates its extraction, and the drawing
script takes its nets from that same schematic, so the patch either changes
both or stops the drawing. A second fault that put both DAC outputs on tail_a
was not caught either, since MR still carries MK2's current from tail_a. The
channel's fault is now the degeneration bias drawn on the wrong node in dac8
(tests/faults/degeneration_bias_open.patch), after which the pulse does not
return within the 1.5 us record at tt. The drawn core has its own fault, the
pair's drains exchanged in the layout, which lvs catches.

Model return slow on a lagging degeneration bias
------------------------------------------------

The first model held in, out, tail_a and tail_b in its pin-level runs and read
their admittances at 10 MHz. Its charge gain agreed with the transistors within
0.4 %, but the return took 163, 148 and 217 ns at tt, ss_cold and ff_hot against
148, 122 and 182 ns (``python3 -m model.bench`` under ``signoff sim``). The
deg_bias node follows the tails through the replica diodes with a time constant
near 0.25 us, so the tails' admittance changes between 100 kHz and 10 MHz and no
single frequency fits both the rise and the return. deg_bias is a pin of
csa_core, so it is now held and driven as a fifth node of the model. The return
came to 156, 141 and 193 ns, with the gain unchanged.

DAC output resistance against the return
----------------------------------------

rout_error_pct, the change of the full scale at idac_mon from 0.15 to 0.35 V,
stays at 1.4 to 3.1 % over 30 samples against the 1 % aimed for, the most at
ff_hot. Three changes of the NMOS output mirror were run on branch copies of
dac8 (``signoff sim`` of trim, pulse and stability_high_code at the three
corners). A 0.2 um top device in each stack gave 1.85 % at ff_hot but a
312 ns return at ss_cold. The same with twice the width gave 0.49 to 1.69 %
over 30 samples and returns of 394 to 432 ns. 48 devices in series gave
2.17 % and took the code-255 current 19.2 % low at ss_cold. Each stronger
or longer top section adds tail capacitance that the lead capacitors were
not sized for, so the undershoot grew to 1.5 to 2.4 mV. At 70 C the 0.15 V
end of the window is only about 5 UT, where a stack of the kit's devices
alone loses 1.5 to 3.7 % of its current, so the mirror was left as it is.

ENC raised by the compensation device's gate noise
--------------------------------------------------

The ENC at 30 fF and tt rose from 97.7 e in the first transistor channel to
109.0 e on the present schematic and 115.2 e on the extracted core (125.1 e at
ff_hot), from the noise bench (``signoff sim signoff/livenc.toml noise``, with
``--schematic`` for the schematic, and the first channel's own configuration).
``make noise-breakdown`` splits the integrated output noise by device
(benches/records/noise_detail.sp, one noise summary over 1 kHz to 1 GHz).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - First channel, schematic, tt
     - Schematic, tt
     - Extracted, tt
     - Extracted, ff_hot
   * - MC, compensation copy
     - 43.1 %
     - 55.8 %
     - 52.2 %
     - 52.6 %
   * - MK1, pair
     - 12.6 %
     - 9.8 %
     - 10.7 %
     - 10.0 %
   * - M1, input device
     - 13.4 %
     - 8.7 %
     - 9.2 %
     - 8.3 %
   * - M3, amplifier load
     - 8.1 %
     - 5.1 %
     - 5.1 %
     - 4.5 %
   * - MR, degeneration
     -
     - 2.8 %
     - 3.1 %
     - 3.5 %
   * - sensor leakage shot noise
     - 2.1 %
     - 1.9 %
     - 2.1 %
     - 2.1 %
   * - output noise, rms
     - 2.07 mV
     - 2.57 mV
     - 2.34 mV
     - 2.68 mV

In the extraction MC is the two fingers X14 and X19 (drain in, gate md), MK1
the fingers X4 and X11, M1 is X12 and M3 is X13. The output noise power on the
schematic grew from 4.27 to 6.58 mV2, and MC's share of it from 1.84 to
3.67 mV2, which is 79 % of the growth. Of MC's share, the induced gate noise
grew from 0.64 to 2.31 mV2 and the drain current noise only from 1.20 to
1.36 mV2. MC and MD changed from 2u/4u to 0.6u/12u to hold the undershoot of
the charge that a pulse leaves on Ch under the return band, and the kit's
model gives the longer channel at its lower transconductance far more
induced gate noise. The lower shares of M1, MK1 and M3 follow from
the larger total, as their own noise power stayed within 10 %.

Held trim code drifts over the corners
--------------------------------------

Over 100 samples (``signoff sim signoff/livenc.toml trim --corner
ss_cold,ff_hot --samples 100``) the held code's full scale sat about 2 % low
at ss_cold and 3 % high at ff_hot, and 2 of 200 results exceeded 5 %, the worst
5.45 % at ff_hot. Without mismatch the trim bench gave the same drift, -1.93 %
and +2.82 % against tt at trim 14. Hand runs of bias_trim and dac8 with a
zero-volt source in the output branch of every stage, trim 14, code 255 and
idac_mon held at 0.2 V, split it as follows.

============================================  ===========  ==========
stage                                         ss_cold      ff_hot
============================================  ===========  ==========
reference, 100 MOhm of the bench's source     -0.23 %      +0.26 %
fixed units against the diode stack           -0.25 %      +0.53 %
trim units against the fixed units            +0.06 %      +0.14 %
second stage, 25 to 1                         -0.37 %      +0.33 %
dac units against their reference             -0.50 %      +0.76 %
dac PMOS mirror                               -0.46 %      +0.39 %
dac NMOS output mirror                        -0.20 %      +0.38 %
============================================  ===========  ==========

Every stage drifts with a drain that works at another voltage than its
reference. With the fixed units' drain forced to the diode stack's drain the
first stage held its ratio within 0.01 % at every corner, so that stage's share
is the DIBL of its 0.13 um cascode. The 255 units sit at the PMOS diode's gate,
0.65 to 0.90 V, while the cascode from vcn held the reference drain near 0.3 V
at every corner, and at 8 % per volt of the units' drain the difference moved
the ratio by -0.5 and +0.8 %. The follower's gate, 0.31 V at ff_hot, caps the
reference drain, so it cannot follow the units up to vdd less a Vsg. The
cascode is now three minimum devices in series, whose threshold falls with the
corner as the diode's Vsg does, and the reference drain moves from 0.14 V at
ss_cold to 0.23 V at ff_hot. The PMOS mirror of dac8 is now 3u/24u, which
lowers its share to -0.16 and +0.14 % and brings sum down to 0.53 to 0.76 V,
nearer the reference drain. The output of the second stage has a cascode from
vbp, which holds its drain within 0.14 V of the diode's while y moves by
0.44 V. The drift without mismatch is now -1.08 % and +1.57 %. The stages left
are the bench's source, the first stage, where ss_cold leaves no room under pb
for a lower cascode drain, and the NMOS output mirror.

With these changes the worst of 100 samples was 2.47 % at tt, 4.09 % at
ss_cold and 4.23 % at ff_hot, with sigmas of 0.43, 1.02 and 0.94 % (trim bench,
``--samples 100``, schematic), against the 4 % aimed for. In the worst ss_cold
sample the first stage, the unit reference and the NMOS output mirror each
moved by about a third of their own mismatch error at tt, so the remaining
excess is mismatch that the trim at 27 C cannot follow. Three ss_cold samples
lost the operating point and settled too slowly in the 100 us record, as in
the note on the DAC operating point above, so the record run gave no table.

Four parallel stacks for the diode and the fixed units, against the shared
length draw, and sixteen reference units fed 16 nA brought the sigma at
ss_cold to 0.88 %, but ss_cold sample 13 then stopped with a failed transient
operating point, which would fail the dac_lsb row. Without the second stage's
cascode the same circuit did not settle at ss_cold even without mismatch. Both
were taken out again.

Drawn DAC wiring rings the tails
--------------------------------

With dac8's schematic the channel returned in 122 to 182 ns with 0.4 to
0.8 mV of undershoot. On the first drawing of dac8 it returned in 376 to
538 ns with 3.2 to 4.6 mV (``signoff sim signoff/livenc.toml pulse --samples
0`` at the three corners, extracted). Each tail carried about 10 fF of wiring
to the replica-sink units at the centre of the unit array, and each output
node between its mirror stack and its steering switches another 14 to 15 fF,
against the 13 fF or so of tail capacitance that the lead capacitors of
csa_core are sized for. Taking exactly those capacitors out of the merged
netlist gave the schematic's pulse again at tt (0.57 mV, 152 ns).

The replica sinks now sit at the end of the unit column nearest the steering
switches, which sit just above the array, and the tails carry 0.9 and 1.8 fF.
The output nodes then run about 93 um to the output mirror's top level and
carry 15.0 and 16.6 fF, mostly to vss. The channel returns in 339 to 503 ns
with 2.2 to 3.3 mV of undershoot. A third floor plan, with the steering at the
mirror's corner and long tails, gave the same pulse at tt (2.95 mV, 410 ns),
since the sum on each side stays near 17 fF. The output mirror's top level
must sit beside the replica sinks to bring the sum down, which needs the
mirror moved or the unit columns turned. Every row is still met, and the
case stands in signoff/pending as ``review-dac8-tail-wiring``.

Each output of the DAC is now a self-cascoded composite (see the next note),
so the steering switches are gone from the tails and the bottom stacks and
their wiring hang below an inner node that barely moves. The tops stand over
the unit array, the run tops in the middle above the replica sinks' buses,
each tail's drains in one diffusion, and the bottoms stay on the right. The
inner nodes carry most of the mirror's wiring, since they run about 190 um
from the tops to the bottoms. Magic's extraction gives these sums of the
capacitors on each net.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - tail_a, tail_b
     - 2.0 fF, 2.1 fF
   * - oa_x, ob_x, nd_x
     - 30 fF, 32 fF, 33 fF
   * - idac_mon
     - 19 fF
   * - run_gate, mon_gate
     - 35 fF, 42 fF
   * - copy
     - 238 fF

With this drawing and the lead capacitors sized again (below), the channel
returns in 116 to 207 ns with 0.31 to 0.73 mV of undershoot at tt, ss_cold,
ff_hot and ss_passives_bcs (``signoff sim signoff/livenc.toml pulse --samples
0``, extracted).

DAC outputs out of saturation at code 255
-----------------------------------------

At code 255 the tails rested at 56, 104 and 165 mV (ss_cold, tt, ff_hot) and
got 16.6, 6.0 and 4.7 % less than 255 / 20 of their code-20 current. The
output stacks need about 4 UT across them, and the tail sits at vref_k less
the pair's Vgs, which grows by n UT ln(Ip) with the code. Their drains also
fell with the code while the diode's rose. A separate cascode above each stack
would need about 8 UT, more than MK1's headroom at ff_hot allows.

Each branch of the NMOS mirror is now a self-cascoded composite on the copy
line: 18 short devices below an inner node and 6 above it with the same
count, so the top has three times the bottom's W/L and the inner node rests
near UT ln 4 (38 to 56 mV over corners and codes). The diode is built the same
way, so its bottom works at the outputs' drain voltage. Test mode passes the
copy line to the gates of a second pair of tops on the same inner nodes, which
drive idac_mon, and holds the run tops' gates at vss. vref_k went from 0.29 to
0.35 V, which lifts the tails by 60 mV. At code 255 the tails now rest at 104,
155 and 216 mV, and the current is 4.1, 2.8 and 3.3 % below 255 / 20 of the
code-20 current (tail_full_code). With dac8 alone at fixed voltages the ratio
is already 1.4 to 2.7 % low, so about half of what is left is not compliance.
The off tops leak 0.09 nA into idac_mon at ff_hot in normal mode and 0.01 nA
into the tails in test mode (``off_tops`` in benches/records/livenc_records.toml).

Lifted tails take the code-255 margin
-------------------------------------

With the composite outputs and vref_k at 0.35 V the margin at code 255 and
30 fF fell to 44.7 deg at ss_cold and 32.5 deg at the ss crossing of the
passives (``stability_high_code``, dac8 as its schematic). At vref_k of 0.29 V
the same circuit gave 56.7 deg at ss_cold. The tails had been too low for the
DAC, and its outputs in their linear region gave less current and a lower
pair transconductance at code 255. The bcs capacitors and the 1.26 V supply of
the crossing each took about 5.5 deg more.

Changing the lead capacitors moved the margin by under 3 deg. A narrower MR
helps at once but raises the baseline shift at ff_hot: 3 um gave 49.4 deg at
ss_cold, 38.1 deg at the crossing and 28.2 mV, and 2.5 um gave 53.9 deg and
31.0 mV. A longer MR (7u/1u) went the wrong way, 20.8 deg at ss_cold, since the
long-channel threshold is lower. The replicas that set deg_bias were then made
longer than MR instead. Their threshold now sits below MR's, and the gap is
largest at ss and cold, where MR is weakest exactly where the margin is least.
With replicas of 0.15u/2u and MR at 3.5u/0.5u the margin at code 255 and 30 fF
is 49.5 deg at the crossing and 55.0 deg at ss_cold on the extracted leaves,
and the baseline shift at ff_hot is 26.9 mV (``signoff sim
signoff/livenc.toml stability_high_code leakage``).

Lead capacitors on the shielded tails
-------------------------------------

With the tails shielded the lead capacitors of 6.3 and 18.9 fF were sized for a
tail that no longer carries the DAC's wiring. Smaller leads let the pulse ring
(1.5 and 3.0 um squares: 1.5 mV of undershoot and 370 ns at ff_hot, dac8 as its
schematic), and larger ones cost gain (2.5 and 4 um: 0.6 to 0.9 mV less). On the
extracted leaves 2.0 and 4.0 um squares (6.3 and 24.6 fF) keep the undershoot
at 0.73 mV at ff_hot and the gain at 19.45 mV at ss_cold.

Operating point missed at ss_cold
---------------------------------

With the lead capacitor on tail_a at 2.3 um the pulse run at ss_cold gave no
pulse. ngspice's operating point had failed through gmin and source stepping,
and its transient fallback left tail_b near 0.97 V and the output on the rail
for the whole record. benches/lib/rest.spice now gives nodesets for the tails,
amp_out and in, which every deck of the whole channel includes, and the same
run then finds the rest point. The pulse bench's test-mode operating point at
code 5 also failed, since the tails then carry almost no current, so the bench
now reads the code-20 and code-255 rest points at those codes whatever the
run's code.

Mirror well tie beyond the latch-up distance
--------------------------------------------

The DAC's PMOS mirror became 3u/24u for its output resistance. Its fingers
stand upright, so their drain ends lay more than 20 um from the well tie
below the row, and the kit's rule LU.a failed six times (``signoff run
signoff/dac8.toml``). A second tie now runs above the row's tracks.

Trim cases left unsettled by a lost operating point
---------------------------------------------------

In the 100-sample record 3 to 4 ss_cold samples stopped the trim bench at
code 1 with a reading near 1 pA that had not settled, and in the 30 samples of
``signoff run signoff/livenc.toml`` sample 10 did the same. ngspice's
operating point had failed and its transient fallback left the DAC
reference's filter node near 0 V. From there the code-1 current came back
only after about 0.5 ms, against the 100 us record (hand run of sample 10's
deck over 2 ms). A guess of 0.3 V on vbn_dac for the operating point mended
one such sample but not all. A case that has not settled is now run again on
a record of 2 ms, and all 300 runs of ``make trim-record`` gave a value.

Model bench lost with the load-replica fault
--------------------------------------------

With the drawn dac8 and the load replica's sink at 9 units the model's pulse
no longer returned within its record at tt and ss_cold, and the model bench
stopped with an error, which counts as no catch. The bench now prints the
model's gain and its return over the whole record in that case and leaves out
the peaking time, so model_charge_gain still judges the fault (11.5 mV at
ff_hot in a patched copy).

Shorted dummies on the bias line
--------------------------------

The first drawing of bias_trim ran each column's gate poly through its dummy
rows, whose diffusion sat on vss, and shorted the spare fingers of part-filled
cascode rows onto their last terminal. Signoff's LVS drops only dummies whose
four terminals share one net, so these stood as extra devices on nb and iref,
and bias_trim did not match its schematic (``signoff extract
signoff/bias_trim.toml bias_trim``). Every dummy of bias_trim now lies wholly on
vss: a row beyond each column's gate bar, with its own poly bar, and a column at
either end of the array. Rows a group leaves free stay empty, and each cascode
is drawn in rows of as many fingers as divide its count, so no row is part
filled.

Diode units at the trim width
-----------------------------

The diode's units that fill the free ends of the trim strings' columns were
first drawn at those columns' 0.31 um. LVS passed, since the width it compares
after merging parallel devices moved by well under its 1 %, but the diode's
ratio to the fixed units did not hold. A count of the merged extraction's
devices by nets, width and length against the schematic found it. Each row of
a column is now drawn at its own device's size.

Pulse run slowed by the drawn bias
----------------------------------

With bias_trim simulated as its merged extraction the pulse run at ss_cold took
44 to 63 s, against 26 to 33 s with its schematic in the same minutes
(``signoff sim signoff/livenc.toml pulse --corner ss_cold --samples 0 -j 3``).
Two causes added up. Before every run signoff extracts bias_trim with Magic,
which took 10 s while each of the thirteen thousand PCells carried its text
and pin shapes, and 6 s without them. And the merged netlist kept 3,747
capacitors, 3,455 of them couplings between its nets, which gave the solver a
factor time of 5.9 s in one run against 1.0 s with the schematic. The units now
place copies of the PCells without their text and pin shapes, and the merge
lays bias_trim's couplings under 0.1 fF on vss at both their nets
(``--lump 0.1f --ground vss``), which keeps each net's total capacitance and
leaves 843 of the drawn cell's 3,897 capacitors. The factor time fell to 1.5 s
and the run to 32 to 37 s, against 22 to 29 s with the schematic.

Follower input on a long run in the macro
-----------------------------------------

The macro's first floor plan put pmos_sf beside csa_core, so amp_out ran from
the core's output across the top of the core and down to the follower's input,
about 60 um with fb's riser. Magic's extraction of the macro (``signoff
extract signoff/livenc_macro.toml livenc_macro``, with a stand-in for
bias_trim, which amp_out does not reach) gave amp_out 20.1 fF against 13.0 fF
on the leaves' own extractions. The macro added 7.1 fF where channel_wires
estimates 2 fF, on the node whose rise sets the margin at code 255, 4.5 deg
above its limit. pmos_sf now sits over csa_core with its input straight above
the core's output, and fb's riser joins that run over the bias tracks. The
wiring on amp_out is 2.0 fF.

Tails coupled side by side over dac8
------------------------------------

The tails first rose on Metal5 straight up from dac8's pins, 1 um apart over
the mirror tops. The coupling between them came to 5.0 fF in the macro's
extraction against 2.4 fF on the leaves alone, and it bridges the degeneration
device that keeps the split tails apart. The tails now step apart before they
rise, the inner one to just clear of csa_core's lead capacitors and the outer
one 3 um the other way, and the coupling is 2.9 fF. The longer outer run also
evens out the two loads, 10.7 fF on tail_a and 10.8 fF on tail_b in all.

Wire estimates below the drawn macro
------------------------------------

channel_wires had estimated 1 fF on each tail, 0.5 fF on deg_bias and 2 fF on
each bias line. Magic's extraction of the macro, less the leaves' own
extractions, gave 3.1 and 2.2 fF on the tails, 9.7 fF on deg_bias and 21 to
56 fF on the bias lines, which run about 230 um from bias_trim to csa_core and
pmos_sf. channel_wires now holds those values. The tails' extra load lowers the
loop's damping: the undershoot at ff_hot rose from 0.74 to 0.95 mV and the
code-255 margin at ss_passives_bcs fell from 48.6 to 47.6 deg (``signoff sim
signoff/livenc.toml pulse stability_high_code``). Both rows still hold, and the
macro's own extraction gives 0.89 mV at ff_hot, so the lead capacitors were
left as they are.

Trim record samples with no DAC current
---------------------------------------

With bias_trim drawn, ``make trim-record`` lost samples 37 and 91 at ss_cold:
the code-20 case read no sink current at all. Its operating point had failed,
and ngspice's transient fallback left the DAC reference's filter node y near
20 mV, from where the 4 nA branch charges its 0.95 pF for about 100 us, the
whole normal record, while the units stay off. The bench already ran an
unsettled case again on a record twenty times as long, but took a case with
no current for a fault and stopped. A case with no current now gets the long
record too, and fails only if it still sinks nothing there.

Two drawings at once
--------------------

A CI run lost both load-replica faults as build failures, not catches. The
sign-off builds both fault copies with ``make layout`` at the same time, and
the kit's PCell library writes one fixed file, via_stack_code_pre.py, into the
temporary folder as it loads and deletes it afterwards. The second drawing
found it gone and stopped. layout/drawing.py now points Python's temporary
folder at a fresh folder of its own before it loads the library, and removes
that folder on exit.

Baseline shift at fast transistors and 0 C
------------------------------------------

At ff, 1.26 V and 0 C the baseline moved 33.2 mV as the leakage rose from 0 to
5 nA, against 26.9 mV at ff_hot (``signoff sim signoff/livenc.toml leakage
--corner ff_hot --at temp=0``, now the row baseline_shift_ff_cold). MR carries
half of the leakage imbalance, and there it took 17.2 mV of the 33.8 mV by
which fb moved against in. MR with one replica at 1 nA, both on a tail at
0.15 V, gave 1.3 MOhm at ss and 8.4 MOhm at ff, both at 0 C. The 0.15u/2u
replicas are narrow enough that their threshold moves by corner apart from
MR's, so MR was least resistive at ss_passives_bcs, where the code-255 margin
is least, and most resistive at ff and 0 C. The replicas are now 0.5u/0.5u and
MR is 2.7u/0.7u, which gives 2.1 MOhm at ss and 4.5 MOhm at ff at 0 C, and
3.3 MOhm at ff_hot. The shift at ff and 0 C fell to 24.3 mV, and the code-255
margin at ss_passives_bcs rose from 47.6 to 53.1 deg. The pulse at ff and 0 C
now returns in 205 ns with 0.85 mV of undershoot, against 701 ns and 1.07 mV,
and the return at ss_cold slowed from 136 to 166 ns.

DAC full scale at the tails
---------------------------

The trim bench read the held code's full scale at idac_mon in test mode, held
at 0.23 V beside tails held at the same level, so dac_lsb never saw what the
tails get. Read at the tails of the channel at rest instead (net sink on
meters at dac8's tail and deg_bias pins, 30 fF and 1 nA on in), the 30
samples gave 6.09, 9.85 and 6.96 % at tt, ss_cold and ff_hot. Two causes
separated the reading from the tails.

The monitor path had tops of its own. A quarter of a top's mismatch reaches
its composite's current, and the tails' current over the reading spread from
0.940 to 1.033 at tt. dac8 now has one top on each inner node, on the copy
line, and switches on the tops' drains steer them to the tails or to
idac_mon. At tt the tails then get 0.9998 to 1.0043 times the reading.

The tails rest at code 255 near 0.105, 0.155 and 0.21 V at ss_cold, tt and
ff_hot, and the output composites are far from flat there. Swept alone at tt,
they sink 5.2 % less at 0.10 V than at 0.20 V, about two and a half times what
a weak-inversion sink loses at 3.9 UT. Composites eight times as wide or built
of longer devices did not sharpen the knee. The trim now reads idac_mon at
0.15 V, the tails' rest at tt, which centres the held code between the
corners.

With both changes (``signoff sim signoff/livenc.toml trim --samples 30``,
dac8 and bias_trim extracted) the worst errors are 1.70, 5.37 and 4.99 %. From
tt to ss_cold and ff_hot the tails' full scale moves by -3.2 and +2.7 % on
average, while the reading at idac_mon held at 0.15 V moves by only -0.7 and
+1.0 %, and the spread about that has a sigma of 0.8 %. The sigma follows each sample's untrimmed
error with a slope of 0.16 at ss_cold and -0.12 at ff_hot, as a threshold
offset in weak inversion does when the temperature moves from 27 C. Two more
attempts were recorded. Output composites twice as wide gave 4.91 % at
ss_cold on the schematic's own draws, but moved the mean drift by only
0.3 %, and the drawing grew to 22,750 um2 and failed rule LU.b. vref_k at
0.36 V with the reading at 0.16 V lifted the tails and moved the mean drift at
ss_cold to -2.7 %, but gave 5.11 % at ff_hot. The row stays open in
signoff/pending.
