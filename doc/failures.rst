Design failures
===============

Each note gives what was seen, the cause and the fix. Figures of a superseded version come from the schematic netlists, in scratch runs of that version, which are not kept. Figures of the present design name their bench and say whether the core was the schematic or the extracted one. The extraction holds wiring capacitance only, so "extracted, capacitance only" means the drawn core with that capacitance and no wire resistance.

Buffer headroom at ss_cold
--------------------------
With DC-coupled low-threshold followers the buffer gave 95 mV at ss_cold against the 100 mV limit. The tank common mode is only 0.82 V there, so the follower output sat at 0.25 V and squeezed its sink. The gates are now MIM-coupled (155 fF) and biased to vdd through 50 kohm of poly, which puts the outputs near 0.9 V at ss_cold and gives 205 mV.

Pair stack at ss_cold
---------------------
With an 80 um PMOS pair the tail node sat at 0.09 V in oscillation at ss_cold. The PMOS threshold at minimum length and -40 C leaves too little of 1.7 V. Widening the PMOS to 200 um and the NMOS to 30 um raised it to 0.15 V in oscillation, but at the balanced operating point the stack still misses its margin by 87 mV. A deep n-well NMOS pair was proposed for this. The present design instead widens the NMOS pair and the nbias fingers and accepts the tail in triode at balance (see No start at ss_cold once the kick was gone, and design review row W6).

Tail mirror ratio
-----------------
The first tail gave Iu of 14.45 uA at tt, 3.7% low, because the diode fingers sat at 0.68 V of VDS while the output fingers saw about 0.38 V. An 11 kohm poly resistor in the diode drain brings the diode's VDS near the outputs' and Iu to 14.9 uA.

Enable kick on nbias
--------------------
The finger drains step up at enable and lifted nbias by 48 mV, doubling the tail current for about 8 ns. nbias was held only by the diode's 1/gm. A 4 to 8 pF capacitor made the kick smaller but slower, so the current stayed 10% high for 5 to 12 ns. 12 pF of MOS capacitance at L = 2 um keeps the kick small enough that the current is within 10% after 0.3 ns.

Bank pull-ups
-------------
Pull-ups of 0.42/8 coupled the off plate to the bit line through their channel, adding 9.5 fF per unit of off capacitance. L = 2 um is the shortest that keeps 50 kohm at ff_hot, and gives about 6 fF per unit. The off state is still 90 fF a side against a budget of 60 fF, which shrinks the LSB to 15 fF at tt.

Bank switch at ss_hot
---------------------
A 6 um switch met an MSB Q of 40 at three corners but gave 32.7 at ss_hot, where the switch resistance is highest and the MIM largest. The switch was widened to 7.5 um (Q 41.3 at ss_hot); it is 8.5 um in the present bank.

Tank amplitude above the plan
-----------------------------
At code 8 the tank swings 455 mV at tt, not 300 mV, because the tank's parallel loss is about 1.1 kohm rather than the 650 ohm of the plan. The first amp trim took amplitude as proportional to the tail current and moved from code 8 to 0 and then to 4, ending at 340 mV. The trim then drew a line through its two detector readings, and ended within 301 to 324 mV at every corner of the first circuit.

Start-up imbalance
------------------
A 100 ps current pulse of 65 aC put only 66 uV across the tank, because the tank rings for a quarter period during the pulse. The pulse is now 10 ps long and gives 107 uV.

Buffer current
--------------
Thirty mirror fingers a side drew 320 uA against a budget of 300 uA, because the sinks sit at a higher VDS than the diode. Twenty-eight fingers draw 305 uA at ss_cold.

Enable kick on nbias in the whole circuit
-----------------------------------------
The tail bench loaded nbias with stand-ins for the other sinks. In the whole circuit the drains of the tail, buffer and detector fingers step up at enable and lift nbias by 8.2 mV at tt and ss_hot and 10.5 mV at ff_hot (``startup_cm`` at mid codes, with the diode always on nbias). The 12 pF holds it, so it decays with a time constant near 40 ns, and the tail current ran up to 25% high meanwhile. The envelope overshot its value at 70 to 80 ns by 1.35 dB at tt, 0.99 dB at ss_hot and 1.14 dB at ff_hot.

The held bias cancels it. The disable edge kicks nbias down by about as much, the isolated nbias keeps that through sleep, and the next enable returns it. Every start-up run now starts from that held value (design review rows W3 and W7).

Budgets still missed
--------------------
Each budget of the plan that is still missed, with the row it protects and the run that shows that row still holds. Block figures are from ``make review``.

- Tail droop from 0.4 V to 0.15 V on the tail node is 8.1% at ss_cold against 5% (``tail_ratio``, schematic). A single L = 0.5 um finger alone droops 8%, so the finger size sets it. It protects the tank amplitude, which the amp trim sets and which stays inside 200 to 400 mV at the five corners (tank_amplitude, Table 2 of the datasheet, sign-off run, extracted, capacitance only).
- The bank's off state is 110 fF a side at ss_cold and 93 fF at ff_hot against a budget of 60 fF (``bank_steps``, schematic), since the 28.5 fF units leave about 7 fF each when off. It protects the bank's range and step, and ``band_sweep`` still places 2.45 GHz between codes 3.1 and 12.2 at the five corners with steps of 15.3 to 27.3 MHz (extracted, capacitance only, 295 fF pad).
- Varactor Q is 16.6 to 17.7 at vtune 0.2 V against 30, in accumulation at every corner (``varactor_cv``, schematic). The tank amplitude and start-up rows hold.
- The common mode slews to within 20 mV of its final value in 2.9 ns at tt, 3.1 ns at ss_cold, 4.0 ns at ss_hot, 2.4 ns at ff_hot and 2.0 ns at sf_cold against a 2 ns budget (``startup_cm``, extracted, capacitance only). Start-up at mid codes in the same runs is still 32.0 ns at ss_cold and 33.3 ns at ss_hot, the slowest, each measured against the envelope over the last 10 ns of the 80 ns run. After trim the startup row holds at every corner (Table 2 of the datasheet).
- The detector's offset has a sigma of 6.2 mV over ten samples at tt, about 17 mV of amplitude (first circuit). The trim still keeps the amplitude of the ten samples inside 200 to 400 mV (tank_amplitude_mismatch, Table 2 of the datasheet, sign-off run, extracted, capacitance only).
- While disabled, the detector's hold nodes float up to about 1.4 V. After enable the 10 uA sinks pull them down slowly, and det minus detref comes within 3% of its value at the end of the 80 ns ``startup_cm`` run only after 60 to 78 ns (extracted, capacitance only, five corners). The 20 ns settling budget holds for a step in amplitude with the detector already enabled, which is how the trim reads it. ``detector_transfer`` settles in 7.6 to 14.8 ns over the 40 crossings (schematic, ``doc/crossings.rst``).
- The buffer's enable switches drop 139 mV at ss_cold against a budget of 20 mV (``buffer_gain``, schematic), because the AC-coupled outputs sit near 0.9 V and leave the switches little gate drive. The sinks keep 0.75 V of headroom and the buffer gives 199 mV into 50 fF there; the buffer swing row holds at every corner.

Overshoot at sf_cold is not the kick
------------------------------------
With the held bias, ``startup_cm`` on the extracted core (capacitance only) overshoots its final envelope by 0.33 dB at tt, 0.40 dB at ss_cold, 0.13 dB at ss_hot and 0.15 dB at ff_hot, but 0.62 dB at sf_cold, where the tank grows fastest (start-up 13.9 ns) and swings 430 mV at mid codes. nbias there is back within 0.6 mV of its enabled value (1.4% of tail current) as soon as the enable kick has returned it. A scratch copy of the bench at sf_cold, with nbias tied to its enabled value by an ideal source and so with no kick at all, overshot by 0.72 dB at 17 ns. The overshoot is the envelope's own settling while the tank common mode rises from 0.78 V to its final 0.85 V as the swing grows, not the bias. It stays inside the 1 dB band, so it does not set the start-up time, and no fix was made. The case is kept open in design review row W7.

No start at ss_cold once the kick was gone
------------------------------------------
With the held bias the tail no longer runs 25% high after enable, and the first sleep-and-wake circuit did not oscillate at ss_cold. With the amp code re-centred to 19 units at code 8 and the 30 um NMOS pair, ``osc`` at ss_cold gave 5 uV of tank swing at 52 to 62 ns, and the trim stopped at step 1 with a dead tank. At the balanced point the stack leaves the tail in triode, and ``pair_stack`` at ss_cold gave (gmn + gmp)/2 of 1.60 mS at 154 uA, about the tank loss. The old circuit had started there only because of the kick.

Widening the NMOS pair lowers VGS(n) and raises the current the stack allows, and wider tail fingers lower their Vdsat. Scratch variants of ``pair_stack`` at ss_cold gave:

.. list-table::
   :header-rows: 1

   * - NMOS pair (um)
     - nbias fingers (um / um)
     - (gmn + gmp)/2 (mS)
     - tail current (uA)
   * - 30
     - 3 / 0.5
     - 1.60
     - 154
   * - 45
     - 3 / 0.5
     - 1.77
     - 167
   * - 60
     - 3 / 0.5
     - 1.88
     - 175
   * - 30
     - 6 / 0.5
     - 1.80
     - 176
   * - 45
     - 6 / 0.5
     - 2.03
     - 195

We took 45 um and 6 / 0.5 fingers for every device on nbias (tail diode, units and legs, buffer and detector sinks), so the mirror ratios are unchanged. On the schematic the trim at ss_cold then ended at amp code 9 with 331 mV and a start-up of 22.8 ns.

Amp trim from two close readings
--------------------------------
With amp code 8 re-centred near 300 mV, the preset after step 1 lands one or two codes from 8, and the trim drew its line through two readings one code apart, taken at different band codes. On two mismatch samples at tt (schematic) this sent the amp code to 5 (239 mV) and to 0, where the tank did not settle within the 110 ns start-up run, so step 6 failed. The line is now used only for readings at least two codes apart whose slope lies within a factor of three of the proportional one. Step 5 reads the detector a second time at the kept band after a move of two codes or more, so the line comes from two readings at one band, whose detector offset cancels. Before that change the trim on the extracted core (capacitance only) at tt moved from code 9 to 5 on the proportional law and ended at 251 mV.

Wake with a large iref net
--------------------------
With 1 pF on iref the net takes about 50 ns to fall from the reference's supply to the pin voltage, and the first join delay (about 10 ns at tt) put the rest of its charge on nbias. ``wake`` at tt gave a tail-current error of 12.6% with 1 pF. The delay was lengthened to about 15 ns (72 kohm). The largest iref net capacitance that still meets the wake budget is stated in the README's pin table.

Ideal reference into a blocked pin
----------------------------------
The tail turn-on bench fed iref from an ideal 20 uA source with 10 Mohm beside it. Once iref is blocked while en is low, that source drives the pin to about 200 V. The bench now uses the same kit PMOS reference as the whole-circuit benches.

Bank steps on the extracted core
--------------------------------
The pad was first re-centred on the extracted core with the 23.8 fF units (3.3 um MIM) of the schematic design, moving it by the tank wiring beyond the 40 fF estimate (106 to 108 fF a side, extracted, capacitance only). ``band_sweep`` on that extracted core then put 2.45 GHz at code 2.5 at ss_hot and code 15.5 at sf_cold, with steps of 12.1 to 19.2 MHz: the extracted wiring on each unit's plates adds to the off capacitance, so the steps came out about 12% smaller than on the schematic, and the corner spread took 13 codes with no spare code at sf_cold. The units are now 3.6 um (28.5 fF), for steps of 15 to 21 MHz at tt, and the pad was re-centred for that step on the extracted core. The switch stays 8.5 um: the MSB Q falls from 41 to 35 at ss_hot (``bank_loss``, schematic), against the coil's Q of 8, and a wider switch would add plate capacitance again.

A schematic fault that the whole circuit no longer sees
-------------------------------------------------------
The planted PMOS-diode slip patches ``cells/vco_pair.spice``. Once ``signoff/vco.toml`` simulates the extracted core, that patch no longer reaches the simulated netlist, and ``function_tt`` passed under it in the faults check of ``signoff run signoff/vco.toml``. The slip is now planted in the core's own configuration, where LVS catches the schematic that no longer matches the drawing. The whole circuit carries a slip in a block that stays a schematic there, the buffer.

A dead buffer stopped the trim
------------------------------
Under the buffer slip (both followers on one tank side) step 6 of the trim stopped with "fewer than two whole half periods in the window" at every corner, because the buffer's swing was read from the half-period peaks between zero crossings. The trim then printed no buffer figure at all, where it should print a low one. The buffer swing is now half the peak-to-peak value over the last 10 ns, which needs no crossing.

No spare band code at 85 C and 1.9 V with MIM high
--------------------------------------------------
With the 399 fF pad centred on the five locked corners, ``make crossings`` trimmed the fs corner at 85 C, 1.9 V and MIM high to band code 0, 5.8 MHz high, with no code left below it; the ff, tt, ss and sf corners there took code 1. The locked corners all run the slow ends at 1.7 V, but the higher supply raises the tank's common mode and with it the varactor and pair capacitance, so 1.9 V at 85 C with MIM high is the slowest tank of all (161 MHz low at code 8). The highest code anywhere was 12, at -40 C, 1.7 V and MIM low, so the spread sat about one code too low in the bank. The pad is now 13.55 um (376 fF a side, one LSB less), and ``band_sweep`` on the extracted core (capacitance only) puts 2.45 GHz at code 1.4 there, 1.6 in the ff corner, 6.3 at tt and 13.9 at sf_cold, leaving a spare code at each end. On the present pad ``make crossings`` trimmed all 40 crossings to band codes 1 (fs, 85 C, 1.9 V, MIM high) to 14 (ss and sf, -40 C, 1.7 V, MIM low), so a spare code is left at each end (``doc/crossings.rst``, extracted, capacitance only). Six tt trims of that run timed out while another job shared the cores and were run again alone.

Detector bench at twice its sink current
----------------------------------------
When every nbias finger became 6 / 0.5, the mirror diode in ``detector_transfer`` kept its four 3 um fingers, so the bench ran the detector's 6 um sinks at 10 uA instead of 5 uA, and ``tail_ratio`` loaded nbias with 3 um stand-ins for the buffer and detector sinks. Both benches now use the product's 6 um fingers. At tt (``signoff sim benches/blocks.toml detector_transfer --corner tt``) the detector reads 72.8 mV at 300 mV with a slope of 0.362, against 70.5 mV and 0.356 with the wrong mirror, and each sink now carries 4.5 uA with nbias at 638 mV, next to the 640 mV of the whole circuit. The trim's constants (72.84 mV and 0.3623) match the corrected bench, so they stand, and the whole-circuit benches never used the bench mirror. Over the 40 crossings the corrected bench settles in 7.6 to 14.8 ns after a step in amplitude (4.3 to 8.2 ns before) and the tail droop is unchanged at 8.1 to 8.6% (``doc/crossings.rst``, schematic blocks).

Model drive that pinned the common mode
---------------------------------------
The first model fit drove each tank side from its own grounded sine source about the enabled DC level. That held the tank's common mode at its balanced level, 1.095 V at tt, while under a free drive it rises to 1.138 V, so the PMOS pair had about 45 mV more gate drive than in the oscillator. The extracted core (capacitance only) then showed -3.7 mS a side at 300 mV peak differential, more than a current-limited pair can give and far more than the coil's 2.5 mS of loss. The limiting could not be fitted (the bench stopped with "beyond the pair's limiting"). The bench now drives one floating source across the tank, so the common mode is the core's own, and reads -2.66 mS a side at 300 mV at tt, close to the coil's loss plus the buffer and detector loads.

Pair limiting past the tail current
-----------------------------------
With the pair's limit set to the tail current, the two drive amplitudes (20 and 300 mV) gave a negative loss of -0.61 mS a side, because the complementary pair's differential current at the fundamental passes 4/pi of the tail once the common mode moves. The fit now reads a third amplitude (450 mV) and fits the limiting current as well: 331 uA, 1.16 times the tail at amp code 8, over 172 mV at tt, with -0.30 mS a side left as a linear term (``g_fixed``, ``make model``). The first search for v_limit took the best point of a 400-point grid, which left the loss 12% off in a synthetic pytest case; it now bisects between the grid points. OpenVAF then stopped on that parameter's lower bound of zero. Three amplitudes do not fix the limiter's shape and the tank loss apart (an algebraic limiter in place of the tanh gives +0.02 mS at tt from the same three readings), so ``g_fixed`` is a fitted linear term, the loss plus whatever pair gain the tanh does not carry, and it has no bound. The model's amplitude at mid codes is 338 mV against 328 mV on the transistors (model bench at tt).

Model bench over its time limit
-------------------------------
Run in one process, the 22 drives, 16 whole-circuit frequency runs and two start-up runs on the extracted core (capacitance only) took about 25 minutes at tt, over the bench's 20 minutes. The bench now shares them among six processes, each with its own ngspice, and takes 5 min 9 s at tt with the machine otherwise idle (``signoff sim signoff/vco.toml model --corner tt``). In that run the bench's note gave 552 s for the 16 frequency runs on the transistors and 13 s on the model. The first figure is the sum of the two processes that share those runs while four others run beside them, and the second is one process run afterwards, so the two are not a speed comparison. The side-by-side speed run is in ``doc/model_records.rst``.

Model tail fitted at the balanced level
---------------------------------------
The first model bench held the tail alone at the tail node's level at the balanced operating point (353 mV at tt) and took the tank level for the model from the same point. Under the 300 mV working drive the tail node sits at 441 mV and the tank common mode at 1138 mV (a waveform of the drive at band code 8, tt). At the lower level the tail alone gave 162.6 uA + 14.7 uA a code, against the design's 15 uA (11 + code). The bench now reads both levels as means over the drive's read window and holds the tail alone there, which gives 165.7 uA + 15.0 uA a code. The frequency agreement at tt moved from 0.191% to 0.189% (``signoff sim signoff/vco.toml model --corner tt``).

Planted fault that shorted two ports
------------------------------------
The first try at a fault that moves the model tied the varactor's well to vdd by drawing its n-well into the PMOS pair's. The well also joins the varactor's sources and drains, so vtune and vdd became one net, and ``signoff sim signoff/vco.toml tune`` on the patched copy stopped with "the ports vtune and vdd are shorted" before any simulation. A fault caught only because the netlist cannot be built tests nothing about the circuit, so it was dropped for the half-size varactor (``tests/faults/varactor_half.patch``), which the tuning_span row catches at ss_hot with 41.2 MHz against 50 MHz.

Keeper pulled up by the restore's mirror
----------------------------------------
The first restore kept its NMOS mirror's gates on k through sleep with the drains connected, so the mirror conducted and the kept voltage fell to 0.37 V at tt. The mirror drains now open in sleep through two switches (XRD, XRE), matched so that both drains see the same drop while enabled, and k sits within 1 mV of the enabled ngate at tt (``restore_step``, schematic).

Leakage into k at ff_hot
------------------------
With a single PMOS enable on the restore's tail, its leakage at ff_hot (about 40 nA, Vgs = 0) flowed through the input pair into ngate and mn and on through the sleep switches into k, which then sat 21 mV above the enabled value at ff_hot and 1.9 V. Grounding the common source instead let the low-threshold pair leak 44 nA the other way and pulled k 14 mV low. The enable is now a T whose middle is grounded in sleep, so the inner switch is held at a negative gate drive and nothing reaches k. Over the 45 corners and crossings of ``restore_step`` (schematic) the kept value then lies within -7.6 and +6.9 mV of the enabled one.

Restore's own tail bias after wake
----------------------------------
At ff_hot the tail current stayed 5% high for more than 20 ns after wake. The restore's tail fingers leave triode at wake and their gate charge pulled the bias node pt down by about 55 mV, and the bias stack, at 0.31 uA, restores pt only over about a microsecond. With 20 dB of loop gain the restore's offset follows its tail current. A 1.7 pF MOS capacitor on pt holds it, and the kept case then settles in 10.3 ns at ff_hot (``restore_step``, schematic).

Sinks behind a large resistor
-----------------------------
With 5 kohm between the restore's output and the buffer and detector sinks, the sinks' enable kick (their 1.4 pF of gate loses a third of its capacitance as the drains leave triode) flowed back through the resistor for about 15 ns, and the closed-loop output resistance of the restore, about 1/gm of its input pair, turned that current into several mV on ngate. At 50 kohm the tail settled in 5.5 ns, but nbias itself then held the kick, 84 mV at tt, with a time constant of 70 ns, so the buffer drew more for 100 ns after wake and the supply bench read 1.11 mA at tt, 80 to 100 ns after enable (whole circuit, schematic). The resistor is now 2 kohm and the restore takes the sinks' kick. The kept case settles in 8.7 to 10.5 ns at the five corners, and the supply bench reads 0.74 mA at tt.

Restore's tail switch leakage
-----------------------------
The outer switch of the T on the restore's tail has the whole supply across it in sleep. At minimum length it leaked 1.38 uA at ff_hot, and the disabled current came to 2.62 uA against 2 uA (``supply`` at ff_hot, schematic). At L = 0.35 um and twice the width it leaks 1 pA, and the disabled current is 1.25 uA.

Restore within 2 ns
-------------------
The restore's budget is a tail current within 5% of its enabled value from 2 ns after the en edge. It is not met. Three attempts are recorded here, each from ``restore_step`` on the schematic at tt.

1. A catch device on the iref pin (a low-threshold PMOS from the pin to ground, gated by k and later by g), meant to take the blocked pin's charge down to a threshold above the diode before it reached g. It gave no gain, because the iref block switch is wide and closes in the same edge, so the pin's charge is shared onto g at once. At 2 ns the error stayed at 63% and at 3 ns at 29%. On the present tail a 0.42 um catch in place of the 4 um one settled in 10.01 ns against 10.05 ns at tt, so the catch was removed from schematic and drawing. Over the five corners the 100 fF cases did not move, and with 1 pF the slowest settling went from 25.0 to 25.7 ns (ss_cold), which the start-up rows, run with 100 fF, do not see.
2. Isolation of the sinks behind 50 kohm, which took their enable kick off the restore (error 56% at 2 ns, within 5% after 5.5 ns). It moved the kick to nbias and the buffer's current for 100 ns, as noted above, and was undone.
3. A smaller input pair (8 and 4 fingers in place of 16) to cut the capacitance on g, and a smaller restore tail: 65% and 68% at 2 ns, no better.

The charge that lands on g at wake (the iref pin's 100 fF falling from the compliance to the diode, and the switches' own channel charge) sets an error area of about Q / gm of the diode, roughly 290 mV ns at 100 fF, and a linear buffer passes that area to ngate. Only a diode far stronger than 20 uA allows, or a pin that does not rise in sleep, would shrink it, and the disabled current forbids the latter. The best figures are those of the present design: within 5% after 8.4 to 10.7 ns from the kept state and the band edges with 100 fF, and after 17.4 to 25.8 ns with 1 pF, at the five corners (``restore_step``, schematic). The item is open in ``signoff/pending``. The wake benches judge what it costs the start-up.

Ideal reference in tail_ratio
-----------------------------
``tail_ratio`` fed iref from an ideal 20 uA source with 10 Mohm across it. In its disabled run the blocked pin then rose to 44.5 V at ff_hot, leaked through the block switch into g and lifted k by 58 mV, and the disabled current it printed moved with the sinks' stand-ins (0.197 against 0.397 uA). The 10 Mohm also added 0.12 uA to the reference, which read the mirror ratio 0.6% high. The bench now uses the same source as ``restore_step``, which stops at the supply: 0.197 uA at ff_hot, and a ratio error at code 8 of -2.5% at tt and -5.0% at ss_cold, where the cascode holds the diode's drain at 0.48 V against the fingers' 0.27 V. Its stand-in sinks are now the shared ``benches/blocks/sinks.spice``.

A dead tank as an error
-----------------------
In the first CI run with the keeper fault planted, ``wake_kept`` stopped with "fewer than two whole half periods in the window", because the tank never started. signoff counts a bench that gives no value as an error, not as a failing row, so the fault was not caught. A wake run whose tank stays below 1 mV over its last 10 ns now prints the run's length after the edge as the start-up time, a lower bound, and the fault fails ``wake_kept`` with 60 ns at every corner. A tank that still grows at the end of the run stays an error.

CI over 30 minutes
------------------
That first CI run took 37 min 11 s on 8 cores, 893 s of it for the planted faults. The buffer fault reran the whole trim at each corner to reach the buffer_swing row. It now aims at a row of the project's own on the osc bench's buffer swing at mid codes (``buffer_swing_mid``, at least 100 mV), which it reruns in about a minute, and the next two CI runs took 25 min 31 s and 22 min 42 s.

Varactor bias that fell with temperature
----------------------------------------
The first bias for the MIM-coupled varactor gates was two NMOS diodes in moderate inversion, fed from the mirror. Their voltage falls about 1.2 mV/K, so varbias came to 1.56 V at ss_cold against 1.38 V at ff_hot. At ss_cold that put the steep part of the C-V at the top of vtune, and the tuning span at code 15 fell to 54 MHz (``tune_sweep``, schematic). The inversion upturn that the bias must keep out of the range moves the other way, nearer at hot corners. One diode in strong inversion (W = 2 um, L = 1.35 um at 80 uA) has the opposite slope: varbias is 1.16 V at sf_cold, 1.22 V at ss_cold, 1.28 V at tt, 1.34 V at ff_hot and 1.37 V at ss_hot (the same scratch operating points), and the span at code 15 is at least 83.9 MHz (``tune_sweep``, sign-off run, extracted core, capacitance only).

Varactor gates at wake
----------------------
In sleep the keep-alive parks the tank common mode 0.34 to 0.50 V above its enabled operating point (whole circuit, operating points at the five corners, schematic, a scratch deck that is not kept). At wake it falls, and through the coupling MIMs it drags the varactor gates down with it. With the bias kept alive in sleep on 0.3 uA from the keeper, the gates' charge then came back through the bias resistors from varbias, which sagged from 1.43 to 1.18 V and recovered at about 70 mV per us. The frequency was 5 MHz high 100 ns after the en edge and still moving at 400 ns (tt, mid codes, schematic). The bias branch now runs only while enabled, at 80 uA, and in sleep a PMOS switch holds varbias and the gates at vdd, which the common mode's fall brings near varbias. The frequency is within 2.4 MHz of its final value 100 ns after the edge at tt, 3.8 MHz at ff_hot, where vdd lies furthest above the level the gates need, and 1 MHz at ss_cold, sf_cold and ss_hot (mid codes, schematic). A bias resistor of 14 kohm in place of 21 kohm halved these figures, at 4% more tank loss, and was not kept, to spare the start-up at ss_cold.

Tuning sweep read after a long settle
-------------------------------------
The first ``tune_sweep`` read its first point, at 0.2 V, after a 17 ns settle from the operating point and every other point 1 ns after a step of vtune. The first point then read 0.5 to 2 MHz above the second at the cold corners, a fall that a sweep with the same history at every point does not show. The sweep now starts at 0.1 V and steps to 0.2 V like every other point. With four periods a point its figures scattered by about 0.1 MHz where the curve is flat, near vtune 0.2 V at ss_cold; six periods a point, 5 ns apart, read that region rising by 0.8 MHz a step.
