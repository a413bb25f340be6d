Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below names its failing case, the fix that was built and the run that now covers it, with that run's result. The results of the first two tables come from the schematic netlists of the first circuit and are kept as they were found, unless a row names a run of the present design. The third table's results come from the design that held its bias on a capacitor, and its rows on the hold are superseded. The fourth table's results come from the present design.

The block benches are in ``benches/blocks.toml`` and run with ``make review`` (or ``signoff sim benches/blocks.toml BENCH --corner CORNER``). The benches of the whole circuit run the extracted core unless marked schematic (``--schematic``). The extraction holds wiring capacitance only, so "extracted, capacitance only" below means the drawn core with that capacitance and no wire resistance. The whole-circuit rows come from the sign-off run named in the datasheet (``signoff run signoff/vco.toml``, every row on the extracted core), and the crossings from ``make crossings`` (``doc/crossings.rst``).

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
     - A keep-alive leg from the tail node to vss, not switched by en, parks the tank near 1.5 V with the PMOS conducting. It is one NMOS of L = 3.3 um and W = 0.42 um with its gate on the finger gates (ngate), and in sleep it is the tail's only path to vss.
     - ``startup_cm`` at ss_hot, plotted in ``doc/startup_ss_hot.png``; ``tail_ratio`` at ff_hot; the disabled_current row
     - On the first circuit the imbalance was held during the slew. The plot is the ``startup_cm`` run at ss_hot and mid codes that ``make review`` last copied, with its netlist in the title. Above, the tank common mode falls from its parked level to its final value. Below, the envelope grows from the 100 uV imbalance, and the start-up time is marked where it enters the 1 dB band of its mean over the last 10 ns. The bench prints both times (``cm_slew_ns``, ``startup_ns``), and the slew still misses its 2 ns budget (``doc/failures.rst``, Budgets still missed). With en low and the tail node at 1.0 V, the tail draws 0.197 uA at ff_hot on the schematic, through the leg since the enable switch is open (``signoff sim benches/blocks.toml tail_ratio --corner ff_hot --schematic``, ``i_off_ua``). The whole macro's disabled current is the disabled_current row of the datasheet (``supply`` bench).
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
     - Confirmed at the balanced operating point: the stack is 1737 mV and the margin is -37 mV against +50 mV, with the tail node at 35 mV and 185 uA of tail current. In oscillation the circuit works at ss_cold (301 mV after trim, start-up 35.0 ns). Closed by row W6, which widened the NMOS pair and the nbias fingers and accepts the tail in triode at balance as budgeted.
   * - R5
     - With the varactor in accumulation and depletion, inversion begins inside the tuning range at a short gate length.
     - misses tuning_span
     - Sources, drains and well on vtune, L = 0.5 um, 40 um a side.
     - ``varactor_cv`` at each corner's own common mode with 300 mV of swing; the tuning_span row
     - Swing 101 to 118 fF a side. Monotonic at tt and ff_hot; one rising step at the top of the sweep at ss_cold and ss_hot. Q falls to 17 at vtune 0.2 V, against a budget of 30. The tuning span of the present design at each corner is the tuning_span row of Table 2 of the datasheet (sign-off run, extracted, capacitance only).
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
     - the model_agreement row at tt (``signoff sim signoff/vco.toml model --corner tt``, the model against the extracted core, capacitance only)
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
     - The tail blocks iref while en is low, so the pin draws only leakage in sleep (row W1). The supply bench counts both pins in ``idd_off_ua`` and prints the vdd pin alone as ``idd_off_pin_ua``.
     - the disabled_current row (``supply`` at ff_hot, vdd and iref pins)
     - First circuit: 20.45 uA, of which the vdd pin drew 0.34 uA. Closed by row W1, whose figure is the disabled_current row of the sign-off run.
   * - C2
     - An ``.ic`` of 100 uV on the tank, taken without uic, leaves current in the coil and starts growth from about 0.8 mV.
     - flatters startup
     - The imbalance is a 10 ps differential current pulse of 65 aC at the 50% point of the en edge, with no initial coil current. A 100 ps pulse gave only 66 uV, since the tank rings during it.
     - ``kick_step`` at tt (en held low)
     - The tank steps by 107 uV.

Review of the sleep, wake and drawn core
----------------------------------------

The plan was revised to hold the bias through sleep, to add the sf_cold corner and to draw the core, and was reviewed again on the same terms. Results below name their run and netlist: "extracted, capacitance only" is the drawn core extracted with its wiring capacitance (``parasitics = "c"``), and "schematic" is the hand-written netlists. The vco rows are those of the sign-off run, and the block benches those of ``make review``.

Rows W1 to W5 and W7 describe the hold circuit of that revision (a 12 pF capacitor on nbias, an isolation T-switch and a delayed join). The keeper and the restore replaced it after the third review below, and the benches those rows name (``nbias_hold``, ``wake``, ``tail_turnon`` and the held-bias script) were removed with it, so their results are those of the superseded circuit and can no longer be repeated.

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
     - Met at ff_hot in the sign-off run (disabled_current in Table 1 of the datasheet, extracted, capacitance only).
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
     - ``wake`` (schematic) at the five corners; osc and the startup row (extracted, capacitance only)
     - Held value 7.7 to 16.5 mV below the enabled one; the error at wake, 1 ns after the edge, is 0.23 mV tt, 1.45 mV ss_cold, 0.38 mV ss_hot, -0.16 mV ff_hot and 0.63 mV sf_cold (0.28 to 3.0% of tail current). Start-up after trim is the startup row of Table 2 of the datasheet (sign-off run, extracted, capacitance only). Met.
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
     - ``pair_stack`` and ``core_balance`` at ss_cold; trim at ss_cold, schematic (``make review``) and extracted, capacitance only (sign-off run)
     - Schematic: VSG(p) 897 mV, VGS(n) 756 mV, switch 3 mV, tail Vdsat 54 mV, stack 1710 mV (margin -10 mV, was -37 mV), tail node 47 mV, 194.6 uA and (gmn + gmp)/2 of 2.03 mS at balance. ``core_balance``: 194.5 uA schematic, 191.3 uA extracted, capacitance only. Start-up after trim at ss_cold 26.2 ns schematic and 28.9 ns extracted, capacitance only, a margin of 13.8 and 11.1 ns against 40 ns. Triode at balance accepted as budgeted.
   * - W7
     - With the diode on nbias at enable the kick ran the tail 25% high and the envelope overshot by 1.35 dB at tt.
     - degrades the start-up margin
     - Cancelled by the disable kick that the hold keeps (W3); no logic added.
     - ``startup_cm`` at the five corners (extracted, capacitance only)
     - Overshoot 0.33 dB tt, 0.40 dB ss_cold, 0.13 dB ss_hot, 0.15 dB ff_hot and 0.62 dB sf_cold; nbias ends within 0.6 mV of its enabled value. sf_cold passes 0.5 dB, but a scratch copy of the bench with nbias tied to its enabled value by an ideal source overshoots 0.72 dB there, so the kick is not its cause (``doc/failures.rst``). Start-up there is 13.9 ns at mid codes and 18.8 ns after trim. Open at sf_cold.
   * - W8
     - The trim landed on amp codes 3 and 4 everywhere, with no code left for a corner that needs less current.
     - risks tank_amplitude
     - Eleven always-on units of 15 uA beside the binary ones, so the tail is Iu (11 + code); the amp line is trusted only between readings two codes apart.
     - the trim's amp_code at the corners, samples and crossings (extracted, capacitance only)
     - Code 8 gives 314 mV at tt (osc, band 8, CI run of commit 5fc2ef1, extracted, capacitance only). Trimmed amp codes 6 to 9 at the five corners and 5 to 10 on the ten samples in that run, and 5 to 10 at the 40 crossings (``doc/crossings.rst``).
   * - W9
     - The extracted wiring adds tank capacitance and pushes the needed code toward the end of the bank.
     - risks freq_trimmed
     - The pad is sized on the extracted core (12.0 um, 295 fF a side) for the spread of the crossings, which the MIM corner sets; the extracted tank wiring capacitance is 118 to 120 fF a side against the 40 fF estimate.
     - ``band_sweep`` at the five corners and the trim's band_code (extracted, capacitance only)
     - 2.45 GHz at 0.9 V falls at code 6.9 tt, 3.1 ss_cold, 3.3 ss_hot, 12.2 ff_hot and 11.6 sf_cold (``band_sweep``, extracted, capacitance only). With the first pad (399 fF) an fs crossing trimmed to code 0 (``doc/failures.rst``). With the present pad the 40 crossings trim to codes 3 to 12.
   * - W10
     - At MIM low the steps shrink to about 14 MHz and code 15 cannot pull the highest corner back.
     - misses freq_trimmed
     - Units of 28.5 fF (3.6 um), steps 15 to 21 MHz at tt, and the pad centred for the asymmetric spread. sf_cold is a locked corner.
     - the freq_trimmed rows at the five corners and the samples; the trim at every crossing (extracted, capacitance only)
     - Steps 15.3 to 27.3 MHz over the five corners (``band_sweep``). Trimmed error -3.2 to 13.0 MHz at the corners and -6.3 to 3.3 MHz on the samples (CI run of commit 5fc2ef1). At the 40 crossings the trimmed error lies between -10.9 and 13.0 MHz with band codes 3 to 12, start-up at most 26.8 ns, tank amplitude 273 to 336 mV and buffer swing at least 180 mV (``doc/crossings.rst``).
   * - W11
     - At -40 C with MIM low the detector reads above its range and the trim stopped at step 1.
     - misses every trim row at a cold corner
     - A reading above range steps the amp code down and reads again; only a dead tank, a failed simulation or a reading still above range at code 0 stops the trim, naming the step.
     - the trim rows at sf_cold (extracted, capacitance only); pytest (``test_an_amplitude_above_the_detector_range_steps_the_amp_code_down``)
     - sf_cold trims to band 14, amp 6, 288 mV, -4.8 MHz error. Met.

Review of the wake
------------------

The third review found that the held bias did not last a long sleep and that start-up was judged at one tuning voltage only. A fresh reading of the revised plan then found faults in the revision itself. The rows below are those of that review that bear on the tail; the rest (the core's redraw, the macro, pushing, the tuning sweep and the integration data) are listed in ``signoff/pending`` as parts not built yet. Wake figures come from the sign-off run on the extracted core (capacitance only), at the codes the trim keeps at each corner; block-bench figures come from ``make review`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 22 15 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - X1
     - A long sleep at 85 C. The held nbias leaked 0.53 pA at ff_hot through the isolation switch's junction, so a start-up after 0.3 s took 116 ns and after 4 s the tank did not start within 300 ns (extracted, capacitance only, trimmed codes).
     - misses startup in ordinary use
     - The hold is gone. A beta-multiplier keeper, about 1 uA with the restore's bias, feeds a sixteen-finger series copy of the diode, whose voltage k stands on the diode's gate, on ngate and on the restore's mirror while en is low, and feeds the keep-alive leg through ngate.
     - ``keeper_band`` and ``wake_kept`` at the five corners; ``wake_band_low`` and ``wake_band_high``; ``power_up`` for the keeper's settling
     - The kept value lies 0.8 to 7.9 mV from the enabled one at the five corners (``keeper_band``), and start-up from it takes 14.7 to 28.5 ns (``wake_kept``), extracted, capacitance only. After power-up the keeper is within 15 mV in 6.5 to 12.9 us (``power_up``, schematic). The disabled current is the disabled_current row of Table 1. Met.
   * - X2
     - The diode restored nbias through two 1/0.5 um switches with a time constant of about 170 ns.
     - degrades startup and frequency settling
     - A five-transistor amplifier drives ngate from the diode's gate at unity gain, 151 uA at tt. The buffer and detector sinks hang on ngate through 2 kohm.
     - ``restore_step`` at the five corners and the 40 crossings, 100 fF and 1 pF on iref, kicks of 0.12 pC both ways, loop gain
     - The tail current is within 5% 8.4 to 10.7 ns after the en edge with 100 fF and 17.4 to 25.8 ns with 1 pF at the five corners (8.1 to 11.8 ns with 100 fF over the crossings, on the tail before its varactor bias branch), schematic. The plan's 2 ns is missed after three recorded attempts (``doc/failures.rst``, Restore within 2 ns) and stands on the pending list; the wake rows, which judge the start-up it serves, are met.
   * - X3
     - Start-up was judged at 0.9 V only; at ss_cold with the trimmed codes it took 38.0 ns at vtune 0.2 V against 28.9 ns at 0.9 V.
     - risks startup where the loop leaves vtune
     - The wake benches also start at 0.2 and 1.6 V of tuning.
     - ``wake_vtune`` at the five corners
     - 13.7 to 35.5 ns, the slowest at ss_cold and 0.2 V, against 27.1 ns at 1.6 V there (extracted, capacitance only). Met.
   * - Y1
     - A follower inside a loop around the diode, with at most 60 uA, had a phase margin of about 20 degrees with 100 fF on iref and pulled nbias down only at its bias current.
     - blocks the design
     - No follower loop. The restore is an amplifier in unity-gain feedback that sources and sinks up to its tail current, with its poles written beside its devices in ``cells/vco_tail.py``.
     - ``restore_step``: loop gain with the loop broken at the feedback input, and the kick cases
     - Phase margin 102.1 to 107.6 degrees over the five corners and the 40 crossings, loop gain 16.8 to 23.0 dB, unity gain at 49 to 107 MHz. After a kick of 0.12 pC on ngate the tail is within 5% after 10.2 to 15.6 ns upwards and 2.8 to 7.5 ns downwards. Schematic. Met, apart from the 2 ns of X2.
   * - Y2
     - A follower's gate would sit at nbias plus a VGS, beyond what the NMOS iref switch passes at ss_cold, and the blocked pin's charge would land on the loop's high-impedance node.
     - blocks the design at ss_cold
     - The reference stays on a real diode with a cascode on its drain, so the pin sits at the diode's gate. The pin's charge lands on the diode, and the restore isolates ngate from it.
     - ``tail_ratio`` (pin voltage and ratio); ``restore_step`` with 1 pF on iref
     - The pin sits at 589 mV (ff_hot) to 705 mV (ss_cold) while enabled, and the mirror's ratio error at code 8 is -5.0% (ss_cold) to 0.0% (ff_hot), schematic. With 1 pF on iref the wake rows are not run; ``restore_step`` gives the settling above.
   * - Y3
     - A restore from 0 V cannot carry a 40 ns start-up at ss_cold, because the imbalance decays while the tail builds.
     - misses startup
     - nbias never falls far: the keeper holds it within 15 mV, and the first enable after power-up that comes before the keeper settles is a cold start, printed and not judged.
     - ``wake_band_low`` and ``wake_band_high`` at the five corners; ``power_up``
     - 15 mV below the enabled nbias start-up takes 17.3 to 31.9 ns, the slowest at ss_cold, and 15 mV above it 12.9 to 23.5 ns (extracted, capacitance only). A cold start, en 10 ns after the supply, takes 5.5 to 11.9 us (``power_up``, schematic). Met.

Review of the tank
------------------

The third review also found that the core's extraction hides series resistance, that the supply pushes the frequency through the varactor, and that the tune bench cannot see a fold in the tuning curve. The varactor and the benches are built; the redraw of the core is not. Figures come from the sign-off run named in the datasheet (extracted core, capacitance only) unless a row names a block bench.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 22 15 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - X4
     - The extraction holds capacitance only and the kit's MOS models have no gate resistance. Hand resistances added to a scratch copy of the extracted core at tt cost 27% of the amplitude and 25 MHz.
     - hides a loss that the silicon has
     - The core is to be redrawn with quads in line at the coil edge, gates contacted at both ends, doubled bars and 2 by 2 cuts.
     - a scratch run with the hand resistances
     - Open. The core is not redrawn and the scratch run is not made (``core_redraw`` in ``signoff/pending``).
   * - X5
     - No decoupling between vdd and vss, no guard rings, and vdd and vss as 0.8 um met2 lines along the whole core.
     - risks supply ripple and substrate coupling
     - At least 5 pF of MOS decoupling beside the pair, p+ and n+ rings, rails strapped full width.
     - the core's DRC and LVS; the drop by hand
     - Open, with X4 (``core_redraw``).
   * - X7
     - The varactor's gates rode the tank's common mode, which follows vdd, so the supply pushed the frequency by -153 to -219 MHz/V, and by -206.8 MHz/V at tt with the trimmed codes of the previous core (``pushing``, extracted, capacitance only).
     - degrades phase noise in use
     - The gates sit behind 1.08 pF MIM couplers, five times the varactor's largest capacitance, with the top plate on the tank. They are biased through 21 kohm of poly a side from varbias, a diode in strong inversion fed with 80 uA from the mirror, 1.16 to 1.37 V above vss over the corners. In sleep the branch is off and a switch holds varbias and the gates at vdd.
     - the project's ``pushing`` row at the five corners, trimmed codes
     - 5.2 MHz/V at tt, 58.3 at ss_cold, 2.0 at ss_hot, -8.1 at ff_hot and 31.0 at sf_cold, against 100 MHz/V. At ss_cold the supply moves the amplitude, since the tail sits in triode there. Met.
   * - X8
     - The varactor's C-V stepped up near the top of vtune at 19 of the 20 crossings at 1.7 V, and the tune bench read only the two ends.
     - risks lock
     - ``tune_sweep`` reads 15 points from 0.2 to 1.6 V at codes 0, 8 and 15. varbias rises with temperature, so the inversion upturn, which comes nearer at hot corners, stays above 1.6 V.
     - the project's ``tuning_monotonic`` row at the five corners; ``make crossings``
     - No fall at any corner. Kvco lies between 8.1 (ss_cold) and 295.9 MHz/V (sf_cold), and the span at code 15 between 83.9 (ss_hot) and 104.0 MHz (sf_cold). At the 40 crossings there is no fall either, with Kvco 8.1 to 298.2 MHz/V and the span at code 15 83.6 to 104.5 MHz (``doc/crossings.rst``). Met.
   * - Y4
     - The fallback biased the MIM-coupled gates to vss, where the pfet inverts once vtune passes abs(Vtp) and the tuning reverses.
     - misses a locked row
     - The gates are biased from varbias, never below 1.16 V, through the bias resistors.
     - ``tune_sweep`` and the tuning_span row
     - As X8. Met.
