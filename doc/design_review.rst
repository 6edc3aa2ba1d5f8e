Design review
=============

The channel plan was reviewed before any design work by reading the
specification and the plan and working failing cases through them by hand.
A second reading of the plan added case C1. The first channel in transistors
was then reviewed from its netlists, benches and waveforms (cases L1 to L5),
the plan for the drawn core from the changed plan and the circuit (cases
P1 to P5), the drawn core and the model from their runs (cases V1 to V4), and
the plan for the other leaves, the modes and the macro (cases B1 to B8, of
which B1, B2, B6 and B8 concern the leaves and the macro built so far), the
drawn DAC and follower from their runs (cases W1 to W7), the plan for the
tails (cases T1 to T3, of which T3 belongs to the low-gain range and is not
built yet), the cases met while drawing bias_trim and the macro (M1 to M3),
and the cases found on the drawn macro afterwards (A1 and A2). The
table keeps each case that held, its severity, the change made and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At ff_hot with vref_k at 0.40 V the input (Vgs of a short M1, about
       0.34 V) and the tail (vref_k less Vgs of a long pair device, about
       0.33 V) leave MK1 with 10 to 20 mV of Vds. MK1 falls into triode, the
       baseline drops and the feedback resistance falls.
     - Headroom is one window across corners. M1 is short (0.5/0.13 um) and
       sits near IC 2 to 3, so the input stays above 0.45 V at ff_hot, and
       vref_k is fixed at every corner, at 0.29 V and since W2 at 0.35 V.
     - in_tail_mv and tail_mv from the pulse bench at every corner in CI.
       The crossing of ff with 70 C at 1.14 V is run by ``make crossings``.
   * - R2
     - serious
     - The tail capacitance Ct delays MK1, so the feedback behaves as a
       resistor in series with an inductance and rings with Cf at a damping
       of sqrt(n Cf / Ct). With Ct of 20 fF the output undershoots by about
       22 %, the return stretches and the ENC rises.
     - The DAC's units sink through a mirror, so only its two output
       stacks sit on the tails, and a lead capacitor from fb to each tail
       (6.3 fF to tail_a, 18.9 fF to tail_b) moves it with fb about as far
       as it moves at low frequency at code 20.
     - undershoot_mv from the pulse bench, and the model bench, whose
       tail_a and tail_b nodes carry the tail capacitance read at their pins.
   * - R3
     - serious
     - With the trim units on the input side of the first mirror a sample
       that reads +10 % is corrected the wrong way and ends near +20 %.
     - The trim units sit in the output branch, so the LSB scales with
       52 + t, and the code is round(68 x 255 nA / I_fs) - 52, clamped to
       0 and 31. Only a missing or garbled reading is an error.
     - tests/test_trim.py (readings of +10 % and -10 %, one beyond the
       range, one garbled) and the dac_lsb row over 30 samples.
   * - R4
     - minor
     - At ss_cold a follower with Vsg near 0.475 V and out at 0.55 V reaches
       1.025 V, above vdd - 0.15 V, and the 4000-electron point clips.
     - vref_k of 0.29 V kept out under 0.45 V, and the follower is wide and
       in weak inversion. With vref_k at 0.35 V (W2) out peaks at 0.899 V at
       4000 electrons at ss_cold.
     - The linearity row at ss_cold in CI, and the headroom bench of
       ``make tails-record``.
   * - R5
     - minor
     - The sensor leakage is an ideal current source, which .noise treats as
       silent, so 2 q Ileak is missing from the ENC.
     - The sensor model copies the noise current of a resistor of
       2 kT / (q Ileak) into the pixel.
     - The noise bench, and the sensor test in tests/test_measure.py, which
       checks the copied density against 2 q Ileak at 27 and 70 C.
   * - R6
     - minor
     - At ff_hot the six off bit switches at code 20 may leak a few nA into
       the tail, and a reading at code 255 cannot see it.
     - Minimum-length switches with the gate at 0 V. The trim bench also
       reads the DAC at codes 1 and 20 at every corner.
     - code1_na and code20_na from the trim bench at ff_hot.
   * - R7
     - minor
     - idac_mon held at 0.30 V reads the LSB at another Vds than the tail
       works at.
     - idac_mon is held at 0.20 V, the tail's typical rest voltage, and the
       trim bench reports the full-scale change from 0.15 to 0.35 V.
     - rout_error_pct from the trim bench. The 1 % aimed for is not met
       after three recorded attempts and stands in signoff/pending as
       ``review-dac-rout``.
   * - R8
     - minor
     - The CI time count left out rows and faults, so it implied 1.5 s a
       run.
     - Recounted at about 470 runs. Each bench is timed once at ss_cold.
     - ``make timing``, recorded in the README with the CI wall time.
   * - R9
     - minor
     - krum_fb draws 2Ip + Ileak / 2, about 21 nA, not 30 nA.
     - Budget corrected.
     - The power row.
   * - C1
     - serious
     - The fallback replica for vref_k adds the pair's full Vgs to the pin
       voltage. The resting output then moves by the pair's Vgs change,
       about 0.16 V from ff_hot to ss_cold. With M2 needing out at 0.23 V or
       more at ff_hot, out rests near 0.39 V at ss_cold and reaches 0.54 V at
       4000 electrons, so the follower needs 1.09 V from a 1.14 V supply.
     - The replica is not built, since the fixed vref_k holds the window at
       the three corners. If it is ever needed it must follow only about a
       third of the pair's Vgs change, so that out rests between about
       0.24 V at ff_hot and 0.29 V at ss_cold.
     - The fixed window is covered as in R1. ``make crossings`` found in
       minus tail at 232 mV or more at every crossing, so the condition for
       the replica was never met.
   * - L1
     - serious
     - At code 255 with 30 fF the pair's weak-inversion transconductance
       puts the feedback time constant under the amplifier's rise time, and
       each connected unit adds its drain to the tail. The margin fell to
       about 0 deg at tt, and at ff_hot the channel oscillated after a pulse.
     - The tail is split. MK1 and MK2 sit on tail_a and tail_b, each sunk by
       half of the DAC, and MR between them carries no rest current. Its gate
       sits one replica Vgs above the tails, so it acts as about 1.1 MOhm and
       holds the pair's transconductance under about 0.7 uS at any code. No
       tail voltage is spent and code 20 keeps its margin.
     - The row stability_high_code of signoff/livenc.toml (codes 120 and 255,
       cdet 0 and 30 fF, at least 45 deg at every corner) on the extracted
       core. The locked stability row stays at code 20.
   * - L2
     - serious
     - The unwrapped phase of a loop can start a turn away, so a margin read
       360 deg high (420.69 deg once) lets a failing loop pass.
     - benches/loopgain.py wraps every margin into -180 to 180 deg.
     - tests/test_loopgain.py, with known loops whose phase starts a turn
       high and a turn low.
   * - L3
     - minor
     - After trim the full scale spread by +/-2.5 % at tt against +/-0.74 %
       from the step alone, since each trim group of m short units carries
       the width and length draws of one device.
     - Each trim unit is four parallel strings of 32 devices of
       0.31u/0.13u, so its weight carries 32 independent draws, and each
       trim switch is a stack of eight. With dac8 and bias_trim drawn and
       extracted, the worst over 100 samples is 3.77 % at ss_cold, within
       the 4 % aimed for at every corner.
     - The dac_lsb row over 30 samples at every corner, and the reported row
       dac_full_scale_spread at tt.
   * - L4
     - minor
     - Return at low codes exceeds 1 us, and the gain falls when the charge
       arrives over 40 ns instead of 9 ns. Neither is a row.
     - Datasheet curves of gain and return against the code and of gain
       against the charge collection time.
     - ``make records``, whose gain and return against the code and gain
       against the collection time are curves of doc/datasheet.rst.
   * - L5
     - minor
     - The passives crossed against the transistors had not been run.
     - Two corners of their own, ff with res and cap wcs at 1.14 V and 70 C,
       and ss with res and cap bcs at 1.26 V and 0 C, in
       benches/crossings/livenc_crossings.toml.
     - ``make crossings`` runs the pulse and stability_high_code benches
       there. The README records the results.
   * - P1
     - serious
     - The tail capacitance grows with the code, about 0.25 fF per connected
       unit, so a fixed lead capacitor cancels the tail pole at one code only.
     - The units sink from a PMOS diode near vdd and an NMOS mirror of two
       output stacks drives the tails, so the tail capacitance no longer
       depends on the code.
     - stability_high_code at codes 120 and 255 and the locked stability row
       at code 20, on the extracted core.
   * - P2
     - serious
     - Degeneration in a common tail spends tail voltage that the window
       lacks, and at code 255 the tail already falls near 62 mV at ss_cold,
       below what the DAC needs, unseen by any row.
     - MR between the split tails carries only the leakage imbalance. The
       pulse bench reads the rest point at code 255.
     - tail_255_mv, tail_255_na and tail_255_deviation_pct (against 255 / 20
       times the code-20 current) from the pulse bench at every corner. The
       code range within 5 % (codes 10 to 80 at every corner) comes from
       the tail_code bench of benches/records/livenc_records.toml and is
       given in doc/datasheet.rst.
   * - P3
     - serious
     - A model fault drawn in Cf cannot move the model once csa_core is
       drawn, since the model then sees the extraction and the schematic
       patch only breaks LVS. A fault judged by charge_gain alone runs only
       the pulse bench.
     - The model fault sits in bias_trim, whose drawing reads every count
       from its schematic, so the fault reaches the rebuilt extraction. The
       load replica's sink is given 9 units instead of 97, so the amplifier
       runs far below its current and both the transistor gain and the model
       gain fall under 16 mV. The model bench prints its own gain under the
       project's row model_charge_gain (at least 16 mV).
     - The two [[fault]] entries load_replica_sink_transistors (charge_gain)
       and load_replica_sink_model (model_charge_gain) of
       signoff/livenc.toml, with the patch
       tests/faults/load_replica_sink_short.patch.
   * - P4
     - serious
     - A code-255 margin printed as phase_margin_deg would be judged by the
       locked stability row.
     - The stability deck runs a second time as the bench
       stability_high_code, so its margins print under a figure of its own.
     - The row stability_high_code of the project's configuration.
   * - P5
     - serious
     - The model bench cannot read operating points or inner nets of the
       extracted core, which is one flat subcircuit with renumbered devices.
       A model fitted to the schematic blocks would not follow a drawn slip.
     - The model takes the core's parameters from pin-level runs of the
       listed csa_core inside the channel. With in, out, tail_a and tail_b
       held at their rest, one run drives each pin and reads the currents
       of all four, which gives the in-to-out transconductance, the
       admittances at in, out and the tails, and the pair's transconductances
       from fb and from the tails to in. The pair's current comes from dac8's
       pins and the follower's gain from its output.
     - model_gain in ``signoff run signoff/livenc.toml`` on the extracted
       core, and the extraction tests in tests/test_model.py, which recover
       known parameters from the admittances that they give.
   * - V1
     - serious
     - Over 100 samples 2 of 200 dac_lsb results exceeded 5 % (5.45 % at
       ff_hot). After the trim at tt the held code's full scale drifted by
       about -2 % at ss_cold and +3 % at ff_hot, a systematic drift that the
       30 samples of the row hid.
     - Every stage whose drain works at another voltage than its reference
       was measured. The DAC reference's cascode is three minimum devices, so
       its drain follows the units' drains over the corners, the second
       stage's output has a cascode from vbp, and the DAC's PMOS mirror is
       3u/24u. The drift without mismatch fell to -1.08 % and +1.57 %. With
       bias_trim drawn as well, the worst over 100 samples is 1.83, 3.77 and
       3.55 % at tt, ss_cold and ff_hot, within the 4 % aimed for.
     - The dac_lsb row over 30 samples in CI, and ``make trim-record``, whose
       summary doc/records/trim_record.txt gives the worst and the sigma at
       each corner over 100 samples.
   * - V2
     - minor
     - stability_high_code gave 43.6 deg at the ss crossing of the passives
       (res and cap bcs, 1.26 V, 0 C), code 255, 30 fF.
     - Mended with W3. The crossing is a corner of signoff/livenc.toml.
     - stability_high_code at ss_passives_bcs, and ``make crossings``.
   * - V3
     - minor
     - The datasheet gave no gain, peaking, return or margin beyond 30 fF,
       though its range reached 200 fF.
     - The datasheet gives those figures at 100 and 200 fF at the three
       corners and narrows the range in which the specification's gain
       holds.
     - ``make cdet-record``.
   * - V4
     - minor
     - The ENC rose from 97.8 e to 115 e (extracted, tt), with MC carrying
       about half of the output noise.
     - The breakdown by device is recorded in doc/design_notes.rst. MC's
       induced gate noise, after MC became 0.6u/12u, is most of the rise.
       MC's share is to be reduced when csa_core is redrawn.
     - The enc row, and ``make noise-breakdown``.
   * - B1
     - serious
     - Magic's extraction lists every gate as its own device. dac8 drawn
       holds 2,529 devices, which would make each channel run several times
       slower.
     - dac8 joins every series level of a unit group on shared nets, as its
       schematic does, and layout/merge.py merges the exactly parallel
       devices of Magic's netlist into m instances with every capacitor
       kept. signoff signs dac8 off on that netlist (142 instances), in
       signoff/dac8.toml and signoff/livenc.toml. bias_trim is drawn the
       same way and signed off on its merged netlist (321 instances of
       14,591 devices), whose couplings under 0.1 fF lie on vss at both
       their nets.
     - tests/test_merge.py, the pex and lvs checks of signoff/dac8.toml, and
       the pulse run time at ss_cold from ``make timing``, recorded in the
       README.
   * - B2
     - serious
     - A circuit fault that patches a drawn leaf's schematic alone leaves the
       old layout in the fault copy.
     - The degeneration-bias fault changes cells/dac8.spice and
       layout/dac8.py alike and rebuilds with ``make layout``. The
       load-replica fault patches bias_trim's schematic, from which
       layout/bias_trim.py draws every count, and rebuilds with
       ``make layout``.
     - The [[fault]] entries of signoff/livenc.toml, and the layout fault of
       signoff/dac8.toml (a unit tapped on its neighbour's drain, caught by
       lvs).
   * - B6
     - minor
     - dac8 alone sinks one replica-sink unit on each tail besides the code,
       and a diode reference leaves its units high at ff_hot.
     - dac8_function reads code 20 less code 0, with a bench reference unit
       whose drain is held at 0.2 V.
     - dac8_function in ``signoff run signoff/dac8.toml``.
   * - B8
     - minor
     - The macro's LVS cannot take livenc_channel, since channel_wires holds
       plain capacitors, which LVS refuses as ideal elements.
     - cells/livenc_macro.spice is the top without channel_wires, and
       livenc_channel stays the schematic top with the estimated wires for
       signoff/livenc.toml. The test crosstalk on the macro's routing belongs
       to the test injection, which is not built yet.
     - The lvs check of signoff/livenc_macro.toml, and its planted fault (the
       labels of vref_k and idac_mon exchanged at the macro's edge).
   * - W1
     - serious
     - On the drawn dac8 the 1000-electron pulse at code 20 undershot by 2.2
       to 3.3 mV and returned in 340 to 521 ns. The steering switches sat
       between each tail and its output stack in their linear region, so
       15 to 17 fF of drawn wiring behind them joined the tails.
     - Each DAC output is a self-cascoded composite whose top sits at the
       tail and shields the stack and its wiring. Test mode switches the
       tops' gates, so no switch sits on a tail. The lead capacitors are
       6.3 and 24.6 fF, sized on the extracted leaves.
     - Rows undershoot (at most 1 mV) and return_fast (at most 250 ns) of
       signoff/livenc.toml at every corner, extracted.
   * - W2
     - serious
     - At code 255 the tails rested at 56, 104 and 165 mV and got 16.6, 6.0
       and 4.7 % less than 255 / 20 of the code-20 current, so only codes 10
       to 80 were rated.
     - The composite is a current source from about 5 UT, and vref_k went
       from 0.29 to 0.35 V, which lifts the tails by 60 mV.
     - Row tail_full_code (-5 to +5 %) at every corner, row in_tail at codes
       5 and 20, and the code range of ``make records`` in the datasheet.
   * - W3
     - serious
     - The ss crossing of the passives gave 39.8 deg at code 255 and 30 fF.
       With the lifted tails the DAC gives its full current there, and the
       margin fell to 32.5 deg.
     - MR sits between the split tails with its gate one replica Vgs above
       them, and its size and the replicas' now follow case A2.
     - stability_high_code at the corner ss_passives_bcs of
       signoff/livenc.toml, where every row without a corner list also runs,
       and ``make crossings``.
   * - W4
     - minor
     - ENC on the extracted leaves was 121.9 e at tt and 133.0 e at ff_hot.
     - Not addressed here. It is carried by the redrawn core's ENC target.
     - The enc row and ``make noise-breakdown``.
   * - W5
     - minor
     - dac8 takes 17,803 um2, 18.7 times csa_core, which limits the pixel
       pitch.
     - The datasheet gives each leaf's area and the channel's total against
       common pixel pitches.
     - The area rows of each leaf's configuration.
   * - W6
     - minor
     - A 10 mV supply step and the start-up of an unbonded input were not
       stated.
     - Both are recorded in the datasheet.
     - The supply_step and startup_unbonded benches of
       benches/records/livenc_records.toml.
   * - W7
     - minor
     - ``make typical`` rewrote doc/plots/pulse_tt.png, a committed file, and
       a pending row quoted figures of another run.
     - ``make typical`` writes build/plots/pulse_tt.png, and
       ``make pulse-plot`` refreshes the committed picture. Pending rows
       quote the runs named in them.
     - ``git status`` after ``make typical`` on a clean clone.
   * - T1
     - serious
     - A cascode of its own above each output stack needs about 8 UT, a lift
       of the tails by 132 mV at ss_cold, while MK1 allows at most 116 mV at
       ff_hot.
     - The self-cascoded composite needs about 5 UT, so a lift of 60 mV
       suffices. The follower's and M4's headroom is kept at 4,000
       electrons and at the output swing of 25,000 electrons in the low-gain
       range.
     - Rows tail_full_code and in_tail at every corner, and the headroom
       bench of benches/records/livenc_records.toml at ss_cold.
   * - T2
     - serious
     - At code 255 the output stacks' drains fell with the code while the
       diode's rose, which added to the compliance loss.
     - The diode is the same composite, so its bottom stack works at the
       outputs' drain voltage.
     - Row tail_full_code at every corner.
   * - M1
     - serious
     - Some of the reference diode's units in bias_trim were drawn 0.31 um
       wide, at the trim strings' width. LVS passed, since after merging the
       parallel devices the width it compares moved by well under its 1 %,
       but the diode's ratio to the fixed units did not hold.
     - Each row of a column is drawn at its own device's size. The merged
       extraction's devices were counted by nets, width and length against
       the schematic by hand, once.
     - The lvs check of signoff/bias_trim.toml alone, which does not catch a
       slip of this size. No automated count is in place.
   * - M2
     - serious
     - channel_wires estimated 1 fF on each tail and 2 fF on each bias line.
       The macro's extraction, less the leaves' own, gives 3.1 and 2.2 fF on
       the tails, 9.7 fF on deg_bias and 21 to 56 fF on the bias lines.
     - channel_wires now holds the drawn values. The undershoot at ff_hot
       rose from 0.74 to 0.95 mV and the code-255 margin at ss_passives_bcs
       fell from 48.6 to 47.6 deg, both still within their rows.
     - The rows of signoff/livenc.toml, and macro_function on the macro's
       extraction in signoff/livenc_macro.toml.
   * - M3
     - minor
     - The pulse run at ss_cold on the extracted leaves took about 36 s
       with other runs on the machine, at the limit of twice the 18 s of
       the schematic channel. About 7 s is signoff's extraction and match
       of bias_trim before each run.
     - bias_trim's PCells are placed without their text and pin shapes, and
       its couplings under 0.1 fF lie on vss at both their nets, which took
       the run from 44 to 63 s down to about 36 s. On an idle machine the
       run takes 27.2 s, of which the deck is 17.6 s. Lumping bias_trim's
       couplings under 1 fF or 1 pF as well saves only 1.1 and 0.7 s of the
       deck, so the threshold stays at 0.1 fF.
     - ``make timing``, recorded in the README.
   * - A1
     - serious
     - dac_lsb read idac_mon, not the tails. Read at the tails after the
       trim at tt, the LSB error reached 9.9 % at ss_cold against 5 %.
     - One top a branch, switched at its drain, and the reading at 0.15 V.
       Still 5.37 %, listed unmet.
     - dac_lsb over 30 samples at the tails.
   * - A2
     - serious
     - At ff, 1.26 V and 0 C the baseline shift was 33.2 mV, with MR most
       resistive there.
     - Replicas of 0.5u/0.5u and MR of 2.7u/0.7u give 24.3 mV.
     - baseline_shift_ff_cold in signoff/livenc.toml.
