mysid-tank datasheet
====================

mysid-tank is a 2.45 GHz LC VCO macro in SKY130 for the synthesizer of a duty-cycled low-power radio. Its main figure is start-up. The tank reaches full amplitude within 40 ns of enable, so the radio can sleep between packets. A complementary cross-coupled pair, sized by gm/ID in moderate inversion, drives a tank made of an off-core 6.5 nH coil (Q = 8), a PMOS varactor pair and a 4-bit MIM bank. An NMOS tail mirror with a 4-bit current trim sets the amplitude. A source-follower buffer drives the next stage, and a peak detector gives a DC reading of the amplitude. The trim bits are pins and there is no on-chip logic. A Python procedure (``mysid``) sets them in production.

::

                     vdd
                      |
            +---------+---------+
            |   vco_pair (P+N)  |
     tankp -+-------------------+- tankn ----> vco_buffer ---> outp, outn (50 fF a side)
       |  tank_coil 6.5 nH, Q 8, centre tap tankcm   \-----> vco_detector --> det, detref
       +-- vco_varactor (vtune) -------+
       +-- vco_bank (band3..band0) ----+
            |   vco_pair (N)    |
            +-------tail--------+
                      |
            vco_tail (amp3..amp0, en) <--- iref 20 uA
                      |  nbias --> buffer and detector sinks
                     vss

The core (``vco_core``) contains the pair, the varactor, the bank and the tail, and it is the only drawn part. The coil, buffer and detector are placed outside it in ``vco``. The coil is a lumped model of two 3.25 nH halves with 6.25 ohm each, and its centre tap is a sense node for the detector's replica only.

Every figure in this datasheet names the run that made it and says whether it comes from the extracted core, the schematic or the model. The extraction holds wiring capacitance only, so the extracted core is the drawn ``vco_core`` with its wiring capacitance and no wire resistance, written "extracted core, capacitance only" below. The runs are these:

- The sign-off run is the ``signoff run signoff/vco.toml`` of one ``.ci/run`` on a clean clone of commit 5fc2ef1, on 8 cores (SIGNOFF PASS, 22 min 25 s for the whole of CI, 1333 s of it for the tests and both sign-off runs). Its folder was copied to ``build/ci/signoff/vco``. It simulates the extracted core (capacitance only) together with the coil, buffer and detector from their schematics, and judges ``model_agreement`` on the Verilog-A model against that core. Its three planted faults, both buffer followers on one tank side, a varactor of 4 fingers a side in place of 10 and the keeper's feed cut, are caught by the rows buffer_swing_mid, tuning_span and wake_kept.
- The core run is the ``signoff run signoff/core.toml`` of the same CI run (SIGNOFF PASS, copied to ``build/ci/signoff/core``). It holds DRC, LVS, the C-only extraction and the core with the coil at three corners.
- The model bench at the five corners (``make model``) and the records on the model (``make model-records``) are in Behavioural model and in ``doc/model_records.rst``. The records were made with the model fitted to the core before the keeper and the restore, and were not made again. The model bench at tt is the sign-off run's; at the other corners it was last run on the core before the varactor couplers (Behavioural model).
- The block benches of ``make review`` are recorded in ``doc/design_review.rst`` and ``doc/failures.rst``. Each names its netlist there.
- The crossings of ``make crossings`` are recorded in ``doc/crossings.rst``, run on the present core with its tuning sweep.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 58

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - One supply for the whole macro.
   * - en
     - in
     - 0 or vdd
     - Enable, active high. Low puts the macro to sleep with its bias kept.
   * - iref
     - in
     - 20 uA
     - Reference current from a PMOS source of the system. It is sunk by the mirror diode while en is high and blocked while en is low, so the pin draws only leakage in sleep.
   * - vtune
     - in
     - 0.2 to 1.6 V
     - Fine tuning. The frequency rises with vtune. The trim runs at 0.9 V.
   * - band3..band0
     - in
     - 0 or vdd
     - Bank code, band3 is the MSB. The frequency falls as the code rises.
   * - amp3..amp0
     - in
     - 0 or vdd
     - Tail current code, amp3 is the MSB. The tail current is Iu (11 + code) with Iu = 15 uA.
   * - outp, outn
     - out
     -
     - Buffer outputs, each loaded by the next stage (50 fF on the benches).
   * - det, detref
     - out
     - DC
     - Amplitude reading, read as det minus detref.

Operating conditions
--------------------

The macro runs from one supply of 1.7 to 1.9 V over -40 to 85 C. It is judged at the five corners below, which combine process, supply, temperature and the kit's MIM and poly corners. In this kit the MIM and poly corners move together, and the last column names both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - MIM and poly
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ss_hot
     - ss
     - 1.7
     - 85
     - high
   * - ff_hot
     - ff
     - 1.9
     - 85
     - low
   * - sf_cold
     - sf (NMOS slow, PMOS fast)
     - 1.7
     - -40
     - low

sf_cold gives the highest untrimmed frequency of the process, supply, temperature and MIM extremes. The 40 crossings of the five process corners with both temperature ends, both supply ends and MIM low and high are run once by ``make crossings``, outside CI.

The reference on iref is a PMOS current source of 20 uA, whose drain rises to its own supply and whose current stops while the pin is blocked. The benches model it with a kit pfet_01v8 (L = 4 um, W = 8 um) from a 1.8 V bench supply, and put 100 fF on the iref net. The restore was also run with 1 pF on the net (Sleep and wake timing), where the tail takes up to 25.7 ns to settle within 5%, against 10.6 ns with 100 fF. The wake rows were run with 100 fF only.

The benches drive the macro as follows, and its figures hold for these conditions:

- en through 100 ohm with a 100 ps edge.
- band and amp pins through 1 kohm each.
- vtune through 1 kohm with 10 pF on the pin.
- 50 fF on each of outp, outn, det and detref. The level ``vco`` adds an estimated 5 fF of wire on each output and 2 fF on each detector pin.
- A start-up begins from the disabled operating point that the keeper sets, and a 100 uV differential imbalance (a 10 ps current pulse of 65 aC across the tank at the 50% point of the en edge).

Function
--------

Tuning
~~~~~~

The varactor is a pair of pfet_01v8 devices, 50 um by 0.5 um a side, with their sources, drains and well on vtune. Their gates sit behind MIM couplers of 1.08 pF a side, five times the varactor's largest capacitance, with the top plate on the tank. The gates are biased through 21 kohm of poly a side from varbias, a node of the tail block that does not follow vdd: one NMOS diode in strong inversion fed with 80 uA from the mirror. varbias is 1.28 V at tt, 1.22 V at ss_cold, 1.37 V at ss_hot, 1.34 V at ff_hot and 1.16 V at sf_cold (operating point of the whole circuit at mid codes, schematic, from a scratch deck that is not kept). It rises with temperature, as the varactor's inversion upturn comes nearer, so the upturn stays above 1.6 V of vtune and the frequency rises with vtune over the whole range. In sleep the branch is off and a switch holds varbias at vdd.

Note that the curve is steep near the middle of the range and flat at its low end, since 0.2 to 0.8 V of vtune puts the varactor in accumulation. The ``tune_sweep`` bench reads the frequency at 15 points from 0.2 to 1.6 V at codes 0, 8 and 15 (sign-off run, extracted core, capacitance only, amp code 8):

.. list-table::
   :header-rows: 1

   * - Corner
     - Span at codes 0, 8, 15 (MHz)
     - Kvco, least and greatest over the three codes (MHz/V)
     - Kvco at 0.9 V, code 8 (MHz/V)
     - Largest fall with rising vtune (MHz)
   * - tt
     - 139.9, 111.4, 93.7
     - 11.9, 255.1
     - 70
     - 0
   * - ss_cold
     - 135.5, 104.1, 85.9
     - 8.1, 281.4
     - 36
     - 0
   * - ss_hot
     - 130.3, 101.3, 83.9
     - 9.1, 236.8
     - 67
     - 0
   * - ff_hot
     - 141.5, 116.8, 100.5
     - 13.7, 237.2
     - 115
     - 0
   * - sf_cold
     - 150.0, 122.0, 104.0
     - 13.9, 295.9
     - 45
     - 0

The tuning span at bank codes 0 and 15 from the ends alone is the ``tuning_span`` row of Table 1 and Table 2 (``tune``). The range that the bank and vtune cover together at amp code 8 is below (``tune``, sign-off run, extracted core, capacitance only).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 15, vtune 0.2 V (MHz)
     - Code 0, vtune 1.6 V (MHz)
   * - tt
     - 2284.4
     - 2714.9
   * - ss_cold
     - 2188.3
     - 2647.5
   * - ss_hot
     - 2189.6
     - 2637.7
   * - ff_hot
     - 2377.7
     - 2778.3
   * - sf_cold
     - 2378.7
     - 2796.0

Supply pushing at 0.9 V of tuning, at the codes the trim keeps, over the corner's supply plus and minus 50 mV, is 5.2 MHz/V at tt, 58.3 at ss_cold, 2.0 at ss_hot, -8.1 at ff_hot and 31.0 at sf_cold (``pushing``, sign-off run, extracted core, capacitance only). At ss_cold and sf_cold the supply moves the amplitude, because the tail sits in triode there, and the amplitude moves the frequency. The previous core, whose varactor gates sat on the tank, was pushed by -206.8 MHz/V at tt (the same bench run on that core before the change, with its trimmed codes, extracted core, capacitance only).

At wake the tank common mode falls from its park, 0.34 to 0.50 V above its balanced operating point (same scratch deck), and drags the varactor gates down through the couplers. The gates then return to varbias through the bias resistors, so the frequency settles after the envelope does. The figures are in Sleep and wake timing.

.. figure:: tuning_curves.png

   Frequency against vtune at each of the 16 band codes at tt, from the Verilog-A model fitted to the extracted core, capacitance only (``make model-records``), as it was before the varactor couplers; the records were not made again. The other corners are tabled in ``doc/model_records.rst``.

Bank
~~~~

The bank is one unit cell repeated 1, 2, 4 and 8 times beside a fixed MIM pad of 295 fF a side. Each unit is a 28.5 fF MIM capacitor on each tank side with an NMOS switch between their plates, and an off unit leaves about 7 fF a side on the tank. A higher band code adds capacitance and lowers the frequency. At 0.9 V tuning and amp code 8 the steps are 15.3 to 27.3 MHz over the five corners, and 2.45 GHz falls at code 6.9 at tt, 3.1 at ss_cold, 3.3 at ss_hot, 12.2 at ff_hot and 11.6 at sf_cold (``band_sweep``, extracted core, capacitance only, ``make review``). At the 40 crossings of process, supply, temperature and MIM corner the trim keeps band codes 3 to 12, the MIM corner setting most of the spread, with trimmed errors of -10.9 to 13.0 MHz (``doc/crossings.rst``, extracted core, capacitance only).

Amplitude trim
~~~~~~~~~~~~~~

The tail contains eleven units of Iu that are always on and 15 binary units switched by amp3..amp0 in their drains, so the tail current is Iu (11 + code). Every unit's gate stays on ngate, which the restore drives and nbias follows, and en acts through a series switch in the tail and in each buffer and detector sink. The trim picks the amp code that brings the tank near 300 mV peak differential.

.. figure:: amplitude_code.png

   Tank amplitude against amp code at band code 8 and 0.9 V, from the Verilog-A model at each corner (``make model-records``).

Enable, sleep and wake
~~~~~~~~~~~~~~~~~~~~~~

The tail fingers' gates sit on an internal node, ngate, which a keeper holds through sleep and a restore amplifier drives while en is high. The port nbias, which biases the buffer and detector sinks, follows ngate through 2 kohm of poly, which keeps the sinks' pole apart from the restore loop's. The restore takes the sinks' enable kick.

- **Keeper.** A beta multiplier in weak inversion runs from power-up, asleep and awake. With the restore's bias stack it draws about 1 uA (0.69 uA and 0.35 uA at ff_hot). Its 0.31 uA feeds a stack of sixteen tail fingers in series, which sits at the gate voltage of one finger at sixteen times that current, the diode's own density. While en is low that voltage, k, stands on the diode's gate, on ngate and on the restore's mirror through three small switches, and the keep-alive leg on ngate keeps the tank parked with the PMOS pair conducting.
- **Reference.** iref is blocked while en is low, so the pin draws only leakage and rises to the reference's compliance. At wake the pin's charge lands on the diode's gate, which the diode sinks within a few ns. The diode has a cascode on its drain, so its VDS is near that of the tail fingers.
- **Restore.** A five-transistor amplifier with a PMOS input pair, biased from the keeper, drives ngate from the diode's gate at unity gain. It draws 151 uA at tt while enabled and nothing in sleep, where its tail switch is a T with a grounded middle so that it leaks nothing into k. It sources and sinks up to its tail current, so it takes up the enable kick on ngate in either direction.

- **Varactor bias.** Two mirror fingers on ngate feed a PMOS mirror that sources 80 uA into the varbias diode (Tuning). The branch switches with en. In sleep a PMOS switch holds varbias, and through the bias resistors the varactor gates, at vdd. The fall of the tank's common mode at wake brings the gates near varbias, and the bias resistors carry the rest. It adds 90 uA to the supply current while enabled and nothing in sleep.

The restore's offset moves the tail current by about 2% per mV, and the enabled and the woken tail carry it alike. The amp trim absorbs it with the mirror's ratio error. The first enable after power-up waits for the keeper, because the restore's tail is biased from it (Sleep and wake timing).

Trim procedure
--------------

The trim procedure is the package ``mysid`` (``python/mysid/trim.py``). It runs from the command line as ``python -m mysid trim --corner CORNER``, against the transistors through ``signoff sim`` or, with ``--model``, against the Verilog-A core, and prints each step as it runs (the README, section Trim). It needs two measurements of the part at given codes: the oscillation frequency, and the DC reading det minus detref. vtune is held at 0.9 V throughout. The steps are:

1. At band code 8 and amp code 8, read the detector and preset the amp code for 300 mV, taking the amplitude as proportional to the tail current (11 + code). The frequency of this run is the untrimmed one.
2. Measure the frequency at band codes 3 and 12 at the preset amp code.
3. Fit 1/f\ :sup:`2` as linear in the band code and predict the code for 2.45 GHz. A code outside 0 to 15 is clamped and reported.
4. Measure the predicted code and its two neighbours, and keep the one nearest 2.45 GHz (the lower code on a tie).
5. Read the detector again at the kept band code and set the amp code from it. After a move of two codes or more the detector is read once more at the new code, and the line through the two readings sets the final code when its slope lies within a factor of three of the proportional one. If the amp code changed, the kept band code and its neighbours are measured again at the final amp code.
6. Enable from the disabled state at the chosen codes and record the start-up time, the tank and buffer amplitudes and the trimmed error.

The detector reading is turned into an amplitude by a line of 72.839 mV at 300 mV with a slope of 0.36232, from the detector's block bench at tt. A reading above 135 mV means a tank far over its target, as at cold corners with mid codes, so the amp code is halved and the detector read again. A reading below 10 mV, a failed measurement or a reading still above range at amp code 0 stops the trim with an error that names the step.

The codes that the trim chose in the sign-off run (trim bench, extracted core, capacitance only) are these. The wake benches start from the same codes, kept in ``benches/trimmed_codes.csv`` (``make codes``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band code
     - Amp code
   * - tt
     - 7
     - 7
   * - ss_cold
     - 3
     - 8
   * - ss_hot
     - 3
     - 9
   * - ff_hot
     - 12
     - 8
   * - sf_cold
     - 11
     - 6
   * - ten samples at tt
     - 7 on every sample
     - 5 to 10

The amp codes spread wider over the samples than the band codes, mostly through the restore's offset, which moves the tail current by about 2% per mV (Enable, sleep and wake).

.. figure:: trim_steps.png

   The trim's steps at tt, run on the Verilog-A model (``make model-records``): each frequency measured, the fitted code and the kept code. The steps are listed in ``doc/model_records.rst``.

Electrical characteristics
--------------------------

Table 1 holds every row of the specification with its limit and its worst figure over the run, and Table 2 gives every figure at each corner. Both are written by ``doc/datasheet_tables.py`` from the sign-off run and the core run. Supply current is stated at tt and disabled current at ff_hot only, as the specification states them. The tuning span row has two figures at each corner, at band code 0 and at band code 15 in that order.

.. include:: datasheet_figures.rst

.. figure:: startup_envelope.png

   Start-up envelope at mid codes after a sleep, from the Verilog-A model at each corner, with the slowest corner drawn heavier (``make model-records``). The model bench at each corner gives its start-up time beside the transistors' (Behavioural model).

Sleep and wake timing
---------------------

Start-up after a sleep is judged by the project's wake rows in Table 1 and Table 2, on the extracted core (capacitance only) at the codes that the trim keeps at each corner (``benches/trimmed_codes.csv``, written by ``make codes``). Every case starts from the disabled operating point that the keeper sets, with nothing forced, or with nbias forced to an edge of the keeper's band:

- ``wake_kept``: the kept state, whose distance from the enabled nbias is the ``keeper_band`` row.
- ``wake_band_low`` and ``wake_band_high``: nbias 15 mV below and above its enabled value, read from the same run.
- ``wake_vtune``: the kept state at 0.2 and 1.6 V of tuning.
- ``wake_short_10`` to ``wake_short_100``: a full start, a sleep of 10, 20, 30 or 100 ns, and a wake, at tt and ss_cold.

The restore and the keeper have block benches of their own (``make review``), on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Figure
     - Value
     - Run
   * - kept ngate against enabled, tail alone
     - -7.6 to +6.9 mV over the five corners, and over the 40 crossings on the tail before its varactor bias branch
     - ``restore_step``, schematic
   * - tail current within 5% after the en edge, kept state and band edges, 100 fF on iref
     - 8.4 to 10.7 ns at the five corners (the plan's budget is 2 ns); 8.1 to 11.8 ns over the 40 crossings on the tail before its varactor bias branch
     - ``restore_step``, schematic
   * - the same with 1 pF on iref
     - 17.4 to 25.8 ns at the five corners
     - ``restore_step``, schematic
   * - the same after a kick of 0.12 pC up and down on ngate
     - 11.5 to 14.3 ns up, 4.2 to 7.4 ns down, at the five corners
     - ``restore_step``, schematic
   * - restore loop: gain at low frequency, unity-gain frequency, phase margin
     - 18.2 to 23.0 dB, 58.6 to 87.9 MHz, 103.4 to 106.1 degrees
     - ``restore_step``, schematic, loop broken at the feedback input, five corners
   * - restore current while enabled
     - 151 uA at tt, 124 to 174 uA over the five corners, 111 to 189 uA over the 40 crossings on the tail before its varactor bias branch
     - ``restore_step``, schematic
   * - envelope overshoot of its final value after wake, mid codes
     - 3.4 dB tt, 1.2 dB ss_cold, 0.9 dB ss_hot, 4.9 dB ff_hot, 3.7 dB sf_cold
     - ``startup_cm``, extracted, capacitance only
   * - frequency after wake from the kept state against its value 140 to 160 ns after the edge, trimmed codes
     - 40 ns after the en edge: -4.7 MHz tt, -2.6 ss_cold, +6.7 ss_hot, -9.4 ff_hot, -3.0 sf_cold. 100 ns after: -1.2, -0.8, +1.1, -1.5 and -0.5 MHz
     - ``wake_settle``, extracted, capacitance only, ``make review``
   * - detector within 3% after wake, mid codes
     - 52 to 78 ns at the five corners
     - ``startup_cm``, extracted, capacitance only
   * - keeper within 15 mV after vdd rises with en low
     - 6.5 to 12.9 us (the plan's goal is 100 us)
     - ``power_up``, schematic
   * - cold start, en 10 ns after the supply, to the 1 dB band
     - 5.5 to 11.9 us
     - ``power_up``, schematic

The frequency settles after the envelope because the varactor gates, dragged down at wake by the tank's common mode, return to varbias through the bias resistors with a time constant near 27 ns (Tuning). A loop that locks after wake sees a frequency error that decays over about 100 ns.

The restore's tail is biased from the keeper, so a cold start waits for the keeper, and the tank then starts as from a wake. A radio should therefore give the macro the keeper's settling time after power-up before the first enable. The cold start is printed and not judged.

Detector readout
----------------

det and detref are DC outputs, and the reading is det minus detref. The detector holds the peak of the tank on 0.78 pF of MIM, and its replica on the coil's centre tap makes detref follow the tank common mode. Note that the reading is valid only once the detector has settled after enable. While disabled its hold nodes float up to about 1.4 V, and the 10 uA sinks pull them down slowly after enable.

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Figure
     - Value
     - Run
   * - settling after a step in amplitude, detector already enabled
     - 10.9 ns at tt, 7.6 to 14.8 ns at the 40 crossings
     - ``detector_transfer``, schematic, ``make block`` and ``make crossings``
   * - det minus detref within 3% of its value at 80 ns, after enable from sleep
     - after 52 to 78 ns at the five corners
     - ``startup_cm``, extracted core, capacitance only
   * - reading at 300 mV of amplitude
     - 72.8 mV at tt, 67.0 to 79.6 mV over the 40 crossings
     - ``detector_transfer``, schematic, ``make block`` and ``make crossings``
   * - offset, one sigma over ten samples at tt
     - 6.2 mV, about 17 mV of amplitude
     - first circuit, schematic

The reading must be taken with the macro enabled for at least 80 ns, the length of the ``startup_cm`` run, and its drift after 80 ns was not measured. The trim reads it in runs that start from the enabled operating point, with the detector already on, and takes the mean over the last 3 ns of a 30 ns run. The reading at a given amplitude is about 11 mV lower at 85 C than at -40 C (``detector_transfer`` at the crossings), so the amplitude that the trim sets moves with temperature. In Table 2 the trimmed amplitude is higher at the hot corners (326 and 321 mV) than at the cold ones (300 and 275 mV).

Phase noise
-----------

The phase noise at 1 MHz offset is a Leeson estimate from .noise, not a simulated phase noise. ngspice has no periodic noise analysis, so the ``pnoise`` bench takes the noise current across the tank at the enabled operating point, at mid codes, and the tank's parallel loss from an AC run with the pair off. It then applies Leeson's formula with a 300 mV amplitude and the 6.5 nH coil. In the sign-off run (extracted core, capacitance only) the estimate is -109.1 to -111.5 dBc/Hz over the five corners, with a parallel loss of 749 to 774 ohm and a tank Q of 7.5 to 7.7. The figures at each corner are in Table 2. The row is a stretch row of the specification (-105 dBc/Hz) and gates nothing.

Note that the noise is taken at the balanced bias point and not over the cycle, and at mid codes and an assumed 300 mV rather than at the trimmed codes and amplitude. The estimate also leaves out low-frequency noise on the varactor gates (varbias) and on vtune, which modulates the frequency through Kvco. That term was not estimated, and the macro's phase noise can be well above this figure.

Behavioural model
-----------------

``model/vco_core.va`` is a Verilog-A drop-in for ``vco_core``, compiled by OpenVAF, for records too long for transistors. Each tank side carries a capacitance set by the band bits and a tanh in vtune, and a loss set by the band bits. The pair is a differential current that limits as a tanh, scaled with the tail current, and the tail current is linear in the amp code behind a first-order enable lag. nbias follows the restore through ``r_nbias`` while enabled, and the keeper through ``r_keeper``, offset by ``v_kept``, while asleep. These three and the keeper's current ``i_keeper`` are set from the block benches, not fitted (``v_kept`` is 0 by default, and ``restore_step`` gives -7.6 to +6.9 mV).

Its parameters are fitted at each corner by the ``model`` bench, which drives the extracted core (capacitance only) with one 2.45 GHz sine across the tank at each band code, at five vtune values and at three amplitudes, and reads the admittance at the fundamental. The tail current against amp code comes from the tail alone. The model and the transistors then run in the whole circuit at all 16 band codes at 0.9 V. The figures below come from ``make model``, which runs that bench at the five corners, on the core before the varactor couplers; it was not run again. On the present core the sign-off run gives a largest frequency error of 0.39% at tt (``model_agreement``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest frequency error over 16 codes (%)
     - Amplitude at mid codes, model and transistors (mV)
     - Start-up at mid codes, model and transistors (ns)
   * - tt
     - 0.15
     - 339 and 319
     - 18.4 and 14.4
   * - ss_cold
     - 0.17
     - 310 and 268
     - 30.5 and 33.0
   * - ss_hot
     - 0.09
     - 266 and 249
     - 30.7 and 18.7
   * - ff_hot
     - 0.25
     - 352 and 338
     - 20.9 and 14.9
   * - sf_cold
     - 0.21
     - 398 and 366
     - 13.7 and 13.3

The transistor start-up in this table comes from the model bench's start-up run, which is the trim's step 6 at mid codes (band and amp code 8, 0.9 V) and lasts 110 ns. On that core the ``startup_cm`` block bench, which starts the core with the same codes, gave 14.5 ns at tt and 33.1 ns at ss_cold (80 ns runs), next to 14.4 and 33.0 ns here; on the present core it gives 14.4 and 36.3 ns. The model's tail follows en through a first-order lag, while the transistors' tail runs high for about 10 ns after wake until the restore settles. The transistors therefore start faster than the model at the hot corners, 18.7 against 30.7 ns at ss_hot.

The specification holds the frequency error to 0.5% at tt only. The side-by-side speed of the model and the extracted core (capacitance only) at tt is in ``doc/model_records.rst``. It comes from one process that runs 12 points on each in turn (``benches/model_records.py --speed tt``), a step that ``make model-records`` runs alone after the records at the five corners. The model bench's own timing note is not a speed comparison (Design failures, Model bench over its time limit).

Layout
------

The core is drawn by ``layout/vco_core.py`` with gdstk into ``build/gds/vco_core.gds`` (``make layout``), and no GDS is committed. It measures 297.6 um along the tank axis by 44.4 um (the bounding box of the GDS from ``make layout``), and the core run reports an area of 13214 um\ :sup:`2`, over the plan's 12000 um\ :sup:`2`. The NMOS and PMOS pairs are common-centroid quads, the varactor pair is mirrored about the tank axis with its bias resistors across the axis below it, and the bank is one mirrored column of unit cells a side with the fixed pads below it. The varactor's coupling MIMs lie over the bank's switches, one a side, with their top plates joined to the tank through the unit cells' met4 stripes. The varactor bias sits between the tail's enable switch and its leg switches, and varbias rises to the varactor on met4 along the axis. The tail units are interdigitated with dummies at both ends. Below them a row of switches, the restore (its input pair in common centroid and its mirror interleaved, each with a dummy at both ends) and the keeper close the strip. The tank nets run on met4 to the edge where the coil connects, and every port is labelled on metal in the top cell.

.. figure:: vco_core_layout.png

   Layout of ``vco_core``, drawn by ``layout/vco_core.py --plot`` (``make layout-png``) from the same geometry.

The core run checks the present drawing as follows:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result in the core run
   * - DRC (Magic)
     - No violation. Density rules are not run on the core, and antenna rules are not run.
   * - LVS (netgen)
     - 235 devices, 125 nets and 16 ports match the core's schematic, after netgen merges parallel fingers.
   * - Extraction
     - C only, 1625 fF of wiring, 118 fF of it on tankp and 120 fF on tankn, and 69 fF on each varactor gate node. Wire resistance is not extracted.
   * - Core with the coil (``core_osc``)
     - 2390.9 MHz at tt, 2302.7 MHz at ss_cold and 2479.8 MHz at ff_hot, at mid codes with 60 fF a side standing in for the buffer and detector inputs.
   * - Planted faults
     - The PMOS-diode slip in the schematic and the varactor gate stacks stopping at met2 in the drawing are both caught by LVS.

What is not verified
--------------------

Both sign-off runs end in SIGNOFF PASS. The pending list holds the restore's 2 ns budget and the parts of the plan not built yet, among them the redraw of the core (``signoff/pending``). The points below were not run, or were run only in part, or miss a budget of the plan while the row it protects holds.

- The CI run took 22 min 25 s on 8 cores, within the aim of 30 minutes. The trims at the five corners and on the ten samples take most of it. A second ``.ci/run`` on a clean clone of commit b2d5344, which changes only documents, comments and the planted varactor slip's context after 5fc2ef1, gave the same figures and SIGNOFF PASS on both configurations but took 37 min 23 s, over the aim. Every bench ran about twice as long in it as in the first run on the same machine (the trim at tt 8 min against 4 min), and no other job of the project was running then.
- Budgets of the plan that are still missed, each with the row that still holds (``doc/failures.rst``):

  - tail droop from 0.4 V to 0.15 V on the tail node, 8.1% at ss_cold against 5% (``tail_ratio``, schematic)
  - bank off state, 110 fF a side at ss_cold and 93 fF at ff_hot against 60 fF (``bank_steps``, schematic)
  - varactor Q with its coupler and bias resistor, at least 12.9 over vtune at the 40 crossings against 30 (``varactor_cv``, schematic); at 0.9 V the varactor is in accumulation, where its Q is lowest
  - supply current, 0.837 mA at tt against the plan's goal of 0.8 mA (the row is 1.2 mA), since the varactor bias draws 90 uA
  - tank-to-vss capacitance, 118.2 fF of wiring on tankp against 120.0 fF on tankn, 1.5% apart (the redraw's budget is 2%)
  - tank common-mode slew at enable, 0.8 to 3.4 ns against 2 ns (``startup_cm``, extracted core, capacitance only)
  - detector settling after enable, 52 to 78 ns against 20 ns (``startup_cm``, extracted core, capacitance only)
  - buffer enable switch drop, 139 mV at ss_cold against 20 mV (``buffer_gain``, schematic)
  - pair stack at the balanced point at ss_cold, a margin of -10 mV against +50 mV (``pair_stack``, schematic). The tail sits in triode at balance there, which is accepted and budgeted.

- After a wake the envelope overshoots its final value by up to 4.9 dB (ff_hot, mid codes), because the tail runs high until the restore settles, about 10 ns. The start-up rows count the overshoot, since the envelope must stay within 1 dB of its final value, and they are met. A peak of the tank above its trimmed amplitude for a few ns after wake was not judged against any limit.
- The core is not redrawn as the plan's RF layout (``core_redraw`` in ``signoff/pending``). The extraction holds no wire resistance, and the series resistance of the gate poly, the tank bars, the single-cut vias and the rails is neither bounded by the drawing nor estimated by hand for the present core. On the previous core such resistances, added by hand to a scratch copy at tt, cost 27% of the amplitude and 25 MHz.
- After a wake the frequency is up to 9.4 MHz from its final value 40 ns after the en edge and up to 1.5 MHz after 100 ns (``wake_settle``). No row judges it.
- The model's agreement at tt is 0.39% against 0.5% in the sign-off run. At the other corners the model bench and the records on the model were not run on the present core.
- At mid codes (band and amp code 8) the start-up at ss_cold is 36.3 ns (``startup_cm``, extracted, capacitance only), against 26.8 ns at the codes the trim keeps there. The varactor sits in accumulation at 0.9 V, where its Q is lowest, so mid codes at ss_cold leave less margin than on the previous core (33.0 ns).
- The deep n-well NMOS pair, proposed for the stack at ss_cold, is not built.
- The restore misses the plan's 2 ns budget (Sleep and wake timing, ``doc/failures.rst``), and stands on the pending list. Its bench, ``restore_step``, and the keeper's ``power_up`` run on the schematic only. The wake rows run the extracted core (capacitance only).
- Over ten mismatch samples at tt the kept value lies within -2.5 and +4.8 mV of the enabled one (sigma 2.4 mV), and the restore's offset within -2.1 and +3.7 mV (sigma 2.1 mV) (``restore_step``, schematic). Mismatch was not combined with the other corners, where the kept value already sits up to 7.6 mV from the enabled one, so a sample beyond the keeper's 15 mV band is possible there. The wake rows judge the band's edges, not beyond them.
- The detector offset was measured on the first circuit only, and mismatch was run only on the trim rows, with ten fixed-seed samples at tt.
- Only the core is drawn. The coil is a lumped model with no layout, and the buffer and detector are schematics with estimated wire loads. The extraction holds capacitance only. Antenna and density rules were not run on the core.
- The phase noise is an estimate from the noise current across the tank at the carrier (.noise). Frequency noise from varbias and vtune is not estimated.
- The trim procedure has run only against ngspice. No interface to a tester is written, and the time that the trim takes in production is not known.
- Away from 0.9 V the model's frequency differs from the extracted core's (capacitance only) by up to 0.64% (band codes 0 to 15 at 0.2 and 1.6 V, tt, ``doc/model_records.rst``), and below amp code 3 the model barely oscillates at ss_cold and ss_hot. Neither was checked against the transistors over the whole range.
- The tuning curves, the amplitude against amp code, the start-up envelopes and the trim's steps in the plots come from the model. Only its frequency over the 16 band codes at 0.9 V is held to a limit (at tt), and its amplitude and start-up time are compared with the transistors' at mid codes only.
