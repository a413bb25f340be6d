Design failures
===============

Each note gives what was seen, the cause and the fix. Figures are from the schematic netlists. Figures of a superseded version come from scratch runs of that version, which are not kept. Figures of the present design name their bench.

Buffer headroom at ss_cold
--------------------------
With DC-coupled low-threshold followers the buffer gave 95 mV at ss_cold against the 100 mV limit. The tank common mode is only 0.82 V there, so the follower output sat at 0.25 V and squeezed its sink. The gates are now MIM-coupled (155 fF) and biased to vdd through 50 kohm of poly, which puts the outputs near 0.9 V at ss_cold and gives 205 mV.

Pair stack at ss_cold
---------------------
With an 80 um PMOS pair the tail node sat at 0.09 V in oscillation at ss_cold. The PMOS threshold at minimum length and -40 C leaves too little of 1.7 V. Widening the PMOS to 200 um and the NMOS to 30 um raised it to 0.15 V in oscillation, but at the balanced operating point the stack still misses its margin by 87 mV. The deep n-well NMOS pair is the next step.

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
A 6 um switch met an MSB Q of 40 at three corners but gave 32.7 at ss_hot, where the switch resistance is highest and the MIM largest. The switch is now 7.5 um (Q 41.3 at ss_hot).

Tank amplitude above the plan
-----------------------------
At code 8 the tank swings 455 mV at tt, not 300 mV, because the tank's parallel loss is about 1.1 kohm rather than the 650 ohm of the plan. The first amp trim took amplitude as proportional to the tail current and moved from code 8 to 0 and then to 4, ending at 340 mV. The trim now draws a line through its two detector readings, and ends within 301 to 324 mV at every corner.

Start-up imbalance
------------------
A 100 ps current pulse of 65 aC put only 66 uV across the tank, because the tank rings for a quarter period during the pulse. The pulse is now 10 ps long and gives 107 uV.

Buffer current
--------------
Thirty mirror fingers a side drew 320 uA against a budget of 300 uA, because the sinks sit at a higher VDS than the diode. Twenty-eight fingers draw 305 uA at ss_cold.

Enable kick on nbias in the whole circuit
-----------------------------------------
The tail bench loaded nbias with stand-ins for the other sinks. In the whole circuit the drains of the tail, buffer and detector fingers step up at enable and lift nbias by 8.2 mV at tt and ss_hot and 10.5 mV at ff_hot (``startup_cm`` at mid codes). The 12 pF holds it, so it decays with a time constant near 40 ns, and the tail current runs up to 25% high meanwhile. The envelope overshoots its value at 70 to 80 ns by 1.35 dB at tt, 0.99 dB at ss_hot and 1.14 dB at ff_hot. Where it passes the 1 dB band, the start-up time is set by the decay of the overshoot back into the band (at tt 14.2 ns, against 12.6 ns for the entry from below). At 100 to 110 ns, where the trim reads the final amplitude, nbias is still 1.4 to 1.7 mV high. The fix belongs at the cause: keep the finger drains near their operating voltage while disabled, or drive nbias from a low impedance. Neither is built yet.

Budgets still missed
--------------------
- Tail droop from 0.4 V to 0.15 V on the tail node is 7.5 to 8.8% against 5%. A single L = 0.5 um finger alone droops 8%, so the finger size sets it.
- Varactor Q is 17 at vtune 0.2 V against 30, in accumulation at every corner.
- The common mode slews to within 20 mV of its final value in 2.5 ns at ss_hot against a 2 ns budget. Start-up still meets its row there.
- The detector's offset has a sigma of 6.2 mV over ten samples at tt, about 17 mV of amplitude.
- While disabled, the detector's hold nodes float up to about 1.4 V. After enable the 10 uA sinks pull them down slowly, and det minus detref comes within 3% of its value at the end of the 80 ns ``startup_cm`` run only after 74 ns at tt and 78 ns at ss_hot. The 20 ns settling budget holds only for a step in amplitude with the detector already enabled, which is how the trim reads it.
- The buffer's enable switches drop 156 mV at tt and 139 mV at ss_cold against a budget of 20 mV (``buffer_gain``), because the AC-coupled outputs sit near 1 V and leave the switches 0.9 V of gate drive. The sinks keep 0.6 V of headroom, so the swing is not affected.
