Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below names its failing case, the fix that was built and the run that now covers it, with that run's result. Results come from the schematic netlists. The block benches are in ``benches/blocks.toml`` and run with ``make review`` (or ``signoff sim benches/blocks.toml BENCH --corner CORNER``); the whole-circuit rows come from ``signoff/vco.toml``.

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
     - The model bench drives the core as simulated, extracted once drawn.
     - the model_agreement row
     - Not built yet, listed in ``signoff/pending``.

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
