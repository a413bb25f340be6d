Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below names its failing case, the fix that was built and the run that now covers it, with that run's result. The results of the first two tables come from the schematic netlists of the first circuit and are kept as they were found; the third table's results come from the present design. The block benches are in ``benches/blocks.toml`` and run with ``make review`` (or ``signoff sim benches/blocks.toml BENCH --corner CORNER``), where the benches of the whole circuit run the extracted core unless marked schematic (``--schematic``). The whole-circuit rows come from ``signoff run signoff/vco.toml``, which runs every row on the extracted core, and the crossings from ``make crossings`` (``doc/crossings.rst``).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 22 15 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - With en low the mirror gates were pulled to vss, and 20 uA needs 11 to 18 ns to recharge them at enable.
     - blocks the design
     - nbias and every mirror gate stay biased from iref while disabled. en acts through series NMOS switches in the tail and in each sink. A 12 pF MOS capacitor on nbias holds the enable kick of the finger drains to a few mV.
     - ``tail_turnon`` at ss_cold and ff_hot; the startup row
     - 90% of the tail current 0.006 ns (ss_cold) and 0.089 ns (ff_hot) after the 50% point of en, against 1.5 ns. Start-up after trim is 35.0 ns at ss_cold, the worst corner. In the whole circuit the enable still lifts nbias by 8.2 mV (tt, ss_hot) and 10.5 mV (ff_hot), and the tank envelope overshoots its 70 to 80 ns value by 1.35, 0.99 and 1.14 dB (``startup_cm``, mid codes). Open, see ``doc/failures.rst``.
   * - R2
     - While the tank common mode slews down from near vdd the PMOS pair is off and the 100 uV imbalance decays.
     - misses startup
     - A keep-alive leg of 0.3 uA from the tail node, not switched by en, holds the tank near 1.5 V with the PMOS conducting.
     - ``startup_cm`` at ss_hot, plotted in ``doc/startup_ss_hot.png``; disabled current at ff_hot
     - The common mode falls from 1.52 V to within 20 mV of its final 1.10 V in 2.5 ns (budget 2 ns), and the imbalance is held during the slew. Start-up 16.0 ns at mid codes.
   * - R3
     - A standard-threshold follower on the tank common mode has no headroom at ss_cold, and the detector output moves with the common mode.
     - misses buffer_swing
     - The DC-coupled follower failed at ss_cold (see ``doc/failures.rst``), so the buffer gates are MIM-coupled and biased to vdd through 50 kohm of poly. The detector replica sits on the coil's centre tap.
     - ``buffer_gain`` at ss_cold; ``detector_transfer`` at all four corners
     - Buffer gain 0.68 and 205 mV into 50 fF at ss_cold, sink at 0.75 V or more. Detector reading at 300 mV is 67.0 to 79.2 mV over the corners and moves by 1.8 mV over 0.85 to 1.25 V of common mode at tt.
   * - R4
     - VSG(p) + VGS(n) nearly fills 1.7 V at ss_cold, leaving the tail and switch no room.
     - blocks the design if confirmed
     - PMOS pair at minimum length and 0.9 uA/um (200 um), NMOS pair at 30 um, tail in moderate inversion. The deep n-well NMOS pair is not built yet.
     - ``pair_stack`` at ss_cold; trim bench at ss_cold
     - Confirmed at the balanced operating point: the stack is 1737 mV and the margin is -37 mV against +50 mV, with the tail node at 35 mV and 185 uA of tail current. In oscillation the circuit works at ss_cold (301 mV after trim, start-up 35.0 ns). Still open.
   * - R5
     - With the varactor in accumulation and depletion, inversion begins inside the tuning range at a short gate length.
     - misses tuning_span
     - Sources, drains and well on vtune, L = 0.5 um, 40 um a side.
     - ``varactor_cv`` at each corner's own common mode with 300 mV of swing; the tuning_span row
     - Swing 101 to 118 fF a side. Monotonic at tt and ff_hot; one rising step at the top of the sweep at ss_cold and ss_hot. Q falls to 17 at vtune 0.2 V, against a budget of 30. Tuning span 83 MHz or more at every corner.
   * - R6
     - Short pull-ups behind an off bank bit load the tank.
     - degrades margin
     - Pull-downs 0.42/6 and pull-ups 0.42/2, at least 50 kohm at ff_hot.
     - ``bank_loss``
     - Differential parallel resistance 15.2 kohm at code 0 and 34.3 kohm at code 15 at ff_hot, MSB Q 70.
   * - R7
     - The MIM edge term makes a step 23 MHz at cap high, and with DNL and the amp-trim shift the trimmed error exceeds 15 MHz.
     - misses freq_trimmed
     - One unit cell repeated 1, 2, 4, 8 times. The trim presets the amp code, and measures the kept band again if the final amp code moved.
     - ``bank_steps`` at ss_cold and ff_hot; the freq_trimmed rows
     - LSB 18.4 fF (ss_cold) and 12.3 fF (ff_hot) a side; DNL below 0.001 LSB without mismatch. Trimmed error within 6.1 MHz at every corner and within 5.8 MHz on ten samples.
   * - R8
     - The model's capacitance from schematic blocks disagrees with the extracted core.
     - misses model_agreement
     - The model bench drives the extracted core with a 2.45 GHz sine across the tank at each band code, five vtune values and three amplitudes, and fits the model to the admittance at the fundamental. The buffer and detector load both sides as transistors.
     - the model_agreement row at tt (``signoff sim signoff/vco.toml model --corner tt``, extracted core against the model)
     - Largest error 0.19% at band code 0, 0.04% at band code 8. Met.

Second review
-------------

A second reading of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 22 15 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - The disabled current must count the 20 uA reference that the pin table keeps on while the macro sleeps. If the radio turns iref off instead, nbias and its 12 pF must recharge within the start-up budget, which 20 uA cannot do.
     - misses disabled_current
     - None yet. The supply bench counts iref in ``idd_off_ua`` and prints the vdd pin alone as ``idd_off_pin_ua``. A sleep mode with iref off needs a bias restore at enable, which is an architecture change to be reviewed first.
     - ``supply`` at ff_hot
     - 20.45 uA, of which the vdd pin draws 0.34 uA. Open, listed in ``signoff/pending``.
   * - C2
     - An ``.ic`` of 100 uV on the tank, taken without uic, leaves current in the coil and starts growth from about 0.8 mV.
     - flatters startup
     - The imbalance is a 10 ps differential current pulse of 65 aC at the 50% point of the en edge, with no initial coil current. A 100 ps pulse gave only 66 uV, since the tank rings during it.
     - ``kick_step`` at tt (en held low)
     - The tank steps by 107 uV.

Review of the sleep, wake and drawn core
----------------------------------------

The plan was revised to hold the bias through sleep, to add the sf_cold corner and to draw the core, and was reviewed again on the same terms. Results below name their run: "extracted" is the drawn core extracted with its wiring capacitance (``parasitics = "c"``), "schematic" the hand-written netlists. The vco rows are those of one ``signoff run signoff/vco.toml``; the block benches are those of ``make review``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 22 15 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - W1
     - The disabled current counts every pin, and 20 uA of reference into the diode through sleep gave 20.45 uA at ff_hot against 2 uA.
     - misses disabled_current
     - ``vco_tail`` blocks iref while en is low and isolates the diode from nbias by a split switch whose middle node is pulled to vdd, so nbias holds on its 14 pF. The bench reference is a kit pfet_01v8 source from its own supply with 100 fF on iref.
     - the disabled_current row (``supply`` at ff_hot, vdd and iref pins)
     - 0.151 uA at ff_hot, extracted. Met.
   * - W2
     - At wake the iref net falls by about 1.05 V and its charge lands on nbias.
     - misses startup with a real iref net
     - The iref switch closes onto the isolated diode; the diode joins nbias about 15 ns later through 72 kohm of poly into a 0.35 pF MOS capacitor and a NAND with en, which opens the join at once on the falling edge.
     - ``wake`` (schematic) at the five corners with 100 fF, 300 fF, 500 fF and 1 pF on iref
     - Largest tail-current error after the join with 100 fF: 0.74% tt, 2.58% ss_cold, 0.56% ss_hot, 0.52% ff_hot, 2.10% sf_cold. With 1 pF: 12.2%, 2.6%, 8.9%, 14.2% and 15.7%. At ff_hot 500 fF gives 2.82%, which with the droop below stays inside 5%; at sf_cold 300 fF already gives 5.06%. The README's pin table states the limits.
   * - W3
     - Benches that force the enabled nbias start 8 to 10 mV high, and benches that start disabled without forcing nbias take it from leakage.
     - misses function and startup, judged from a false state
     - ``benches/held_bias.ngs`` runs through the disable edge, reads nbias 5 ns after en falls, and every start-up run (osc, trim step 6, startup_cm, supply, wake) forces that value in its disabled operating point.
     - ``wake`` (schematic) at the five corners; osc and the startup row (extracted)
     - Held value 7.7 to 16.5 mV below the enabled one; the error at wake, 1 ns after the edge, is 0.23 mV tt, 1.45 mV ss_cold, 0.38 mV ss_hot, -0.16 mV ff_hot and 0.63 mV sf_cold (0.28 to 3.0% of tail current). Start-up after trim 18.5 to 28.8 ns at the five corners, extracted. Met.
   * - W4
     - A diode isolation switch at VGS = 0 with 0.7 V across it leaks about 0.8 pA at ff_hot.
     - misses the wake budget
     - Amp switches stay in the finger drains; the isolation switch is split with its middle node at vdd while disabled, so the nbias-side device sits near VGS = -0.7 V.
     - ``nbias_hold`` (schematic) at ff_hot and tt
     - Current into nbias 0.53 pA at ff_hot on 14.4 pF: 0.37 mV of droop after 10 ms, 0.64% of tail current. 0.002 pA at tt. Met.
   * - W5
     - ngspice's default gmin puts about 1 mV per 10 ms of false droop on nbias.
     - misreports the longest sleep
     - The hold bench forces nbias in a disabled operating point with gmin and abstol at 1e-15 and reads the current into nbias, again at gmin 1e-14.
     - ``nbias_hold`` (schematic) at ff_hot and tt
     - ff_hot: 0.369 mV at gmin 1e-15 and 0.373 mV at 1e-14, 1% apart. At tt the current is 0.002 pA, and 0.007 pA at gmin 1e-14: there gmin dominates what little leaks, and both give under 0.01 mV per 10 ms. Cold start from nbias at 0 V: 787 ns at ff_hot and 856 ns at tt to the 1 dB band, with the capacitor as four 15-finger devices.
   * - W6
     - At ss_cold the stack leaves the tail in triode at balance, and the start-up margin is smallest there.
     - degrades the start-up margin
     - NMOS pair 30 to 45 um (pair, switches, buffer and detector load stay under 0.65 pF a side), every nbias finger 6/0.5 for a lower Vdsat.
     - ``pair_stack`` and ``core_balance`` at ss_cold; trim at ss_cold, schematic and extracted
     - Schematic: VSG(p) 897 mV, VGS(n) 756 mV, switch 3 mV, tail Vdsat 54 mV, stack 1710 mV (margin -10 mV, was -37 mV), tail node 47 mV, 194.6 uA and (gmn + gmp)/2 of 2.03 mS at balance. ``core_balance``: 194.5 uA schematic, 191.3 uA extracted. Start-up after trim at ss_cold 26.2 ns schematic and 28.8 ns extracted, a margin of 13.8 and 11.2 ns against 40 ns. Triode at balance accepted as budgeted.
   * - W7
     - With the diode on nbias at enable the kick ran the tail 25% high and the envelope overshot by 1.35 dB at tt.
     - degrades the start-up margin
     - Cancelled by the disable kick that the hold keeps (W3); no logic added.
     - ``startup_cm`` at the five corners (extracted)
     - Overshoot 0.33 dB tt, 0.40 dB ss_cold, 0.13 dB ss_hot, 0.15 dB ff_hot and 0.62 dB sf_cold; nbias ends within 0.6 mV of its enabled value. sf_cold passes 0.5 dB, but a scratch copy of the bench with nbias tied to its enabled value by an ideal source overshoots 0.72 dB there, so the kick is not its cause (``doc/failures.rst``). Start-up there is 13.9 ns at mid codes and 18.8 ns after trim. Open at sf_cold.
   * - W8
     - The trim landed on amp codes 3 and 4 everywhere, with no code left for a corner that needs less current.
     - risks tank_amplitude
     - Eleven always-on units of 15 uA beside the binary ones, so the tail is Iu (11 + code); the amp line is trusted only between readings two codes apart.
     - the trim's amp_code at the corners, samples and crossings (extracted)
     - Code 8 gives 329 mV at tt (osc, band 8, CI run of commit bb462c0). Trimmed amp codes 6 to 8 at the five corners and 6 to 7 on the ten samples in that run, and 4 to 9 at the 40 crossings (``doc/crossings.rst``).
   * - W9
     - The extracted wiring adds tank capacitance and pushes the needed code toward the end of the bank.
     - risks freq_trimmed
     - The pad is sized on the extracted core (13.55 um, 376 fF a side) for the spread of the crossings, whose slowest tank is at 85 C, 1.9 V and MIM high; the extracted tank wiring is 106 to 108 fF a side against the 40 fF estimate.
     - ``band_sweep`` at the five corners and the trim's band_code (extracted)
     - 2.45 GHz at 0.9 V falls at code 6.3 tt, 4.1 ss_cold, 3.5 ss_hot, 9.5 ff_hot and 13.9 sf_cold, and at 1.4 and 1.6 at 85 C, 1.9 V and MIM high in the fs and ff corners (``band_sweep``, extracted). With the first pad (399 fF) the fs crossing there trimmed to code 0 (``doc/failures.rst``). With the present pad the 40 crossings trim to codes 1 to 14.
   * - W10
     - At MIM low the steps shrink to about 14 MHz and code 15 cannot pull the highest corner back.
     - misses freq_trimmed
     - Units of 28.5 fF (3.6 um), steps 15 to 21 MHz at tt, and the pad centred for the asymmetric spread. sf_cold is a locked corner.
     - the freq_trimmed rows at the five corners and the samples; the trim at every crossing (extracted)
     - Steps 13.8 to 25.7 MHz over the five corners (``band_sweep``). Trimmed error -11.7 to 4.6 MHz at the corners and 2.6 to 4.7 MHz on the samples (CI run of commit bb462c0). At the 40 crossings the trimmed error lies between -11.7 and 8.2 MHz with band codes 1 to 14, start-up at most 28.9 ns, tank amplitude 271 to 335 mV and buffer swing at least 167 mV (``doc/crossings.rst``).
   * - W11
     - At -40 C with MIM low the detector reads above its range and the trim stopped at step 1.
     - misses every trim row at a cold corner
     - A reading above range steps the amp code down and reads again; only a dead tank, a failed simulation or a reading still above range at code 0 stops the trim, naming the step.
     - the trim rows at sf_cold (extracted); pytest (``test_an_amplitude_above_the_detector_range_steps_the_amp_code_down``)
     - sf_cold trims to band 14, amp 6, 288 mV, -4.8 MHz error. Met.
