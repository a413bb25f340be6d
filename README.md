# mysid-tank

mysid-tank is a 2.45 GHz LC VCO macro in SKY130 for the synthesizer of a duty-cycled low-power radio. Its main figure is start-up: the tank reaches full amplitude within 40 ns of enable, so the radio can sleep between packets. A complementary cross-coupled pair, sized by gm/ID in moderate inversion, drives a tank made of an off-core 6.5 nH coil (Q = 8), a PMOS varactor pair and a 4-bit MIM bank. An NMOS tail mirror with a 4-bit current trim sets the amplitude. A source-follower buffer drives the next stage and a peak detector gives a DC amplitude reading. The trim bits are pins, and a Python procedure (`mysid`) sets them in production.

```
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
```

The core (`vco_core`) holds the pair, varactor, bank and tail. The coil, buffer and detector sit outside it in `vco`.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| en | in | 0 or vdd | enable, active high |
| iref | in | 20 uA | reference current from a PMOS source, sunk by the mirror diode while en is high and blocked while en is low, so the pin draws only leakage in sleep. Net capacitance at most 500 fF for the wake budget at ff_hot (5% of tail current after a 10 ms sleep); at most 100 fF keeps the error at wake within 2.6% at every one of the five corners (300 fF gives 5.1% at sf_cold), from the `wake` and `nbias_hold` block benches on the schematic; the droop during sleep was run at tt and ff_hot only |
| vtune | in | 0.2 to 1.6 V | fine tuning, frequency rises with vtune |
| band3..band0 | in | 0 or vdd | bank code, band3 is the MSB |
| amp3..amp0 | in | 0 or vdd | tail current Iu (11 + code), Iu = 15 uA |
| outp, outn | out | | buffer outputs |
| det, detref | out | DC | amplitude reading, det minus detref |

## Results

Every figure below comes from the `signoff run signoff/vco.toml` of one `.ci/run` on a clean clone of commit bb462c0 on this machine (SIGNOFF PASS), which simulates the extracted core (the drawn `vco_core` with its wiring capacitance) with the coil, buffer and detector from their schematics (`spec/values.csv` of that run, and the trim bench's `command.log` for the codes). The model agreement row compares the Verilog-A model with that extracted core. The tool's own table labels these rows "met on the schematic", since the buffer and detector have no layout; the core in them is extracted. `signoff sim signoff/vco.toml BENCH --corner CORNER` repeats any one of them. The trim figures are after the full trim procedure at that corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| start-up (ns), trim bench | at most 40 | 18.5 | 28.9 | 24.4 | 20.4 | 18.8 |
| trimmed error (MHz), trim bench | within 15 | 4.6 | -2.2 | -11.7 | -7.5 | -4.8 |
| untrimmed error at code 8 (MHz), trim bench | printed | -30.8 | -86.9 | -96.6 | 23.2 | 92.6 |
| band code, amp code after trim |  | 6, 7 | 4, 6 | 4, 8 | 10, 8 | 14, 6 |
| tank amplitude after trim (mV peak diff.), trim bench | 200 to 400 | 316 | 272 | 309 | 321 | 288 |
| buffer swing (mV peak diff.), trim bench | at least 100 | 200 | 181 | 181 | 194 | 194 |
| oscillation at mid codes (MHz), osc bench | 2200 to 2700 | 2419.9 | 2363.5 | 2354.9 | 2473.6 | 2542.4 |
| tuning span, code 0 and 15 (MHz), tune bench | at least 50 | 140, 99 | 127, 84 | 118, 78 | 147, 110 | 153, 110 |
| supply current (mA), supply bench | at most 1.2 at tt | 0.59 |  |  |  |  |
| disabled current, vdd and iref pins (uA), supply bench | at most 2 at ff_hot |  |  |  | 0.150 |  |
| model against transistors, 16 band codes (%), model bench | at most 0.5 at tt | 0.19 |  |  |  |  |
| phase noise at 1 MHz (dBc/Hz), pnoise bench, Leeson estimate | stretch, -105 | -109.8 | -111.5 | -109.2 | -109.1 | -111.0 |

On the ten fixed-seed mismatch samples at tt of the same run, every sample trims to band code 6 and amp codes 6 to 7, the trimmed error lies between 2.6 and 4.7 MHz and the tank amplitude between 273 and 321 mV.

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its worst figure and corner, the operating conditions, the timing of sleep and wake and of the detector, and what is not verified. The crossings of process, supply, temperature and MIM corner are in `doc/crossings.rst`, the design review of each finding in `doc/design_review.rst`, and the records made with the Verilog-A model in `doc/model_records.rst`.

## Layout

`layout/vco_core.py` draws the core (pair, varactor, bank and tail) with gdstk into `build/gds/vco_core.gds` (`make layout`); no GDS is committed. The NMOS and PMOS pairs are common-centroid quads, the varactor pair is mirrored about the tank axis, the bank is one mirrored column of unit cells a side with the fixed pads below it, the tail units are interdigitated with dummies at both ends, and the nbias capacitor and the hold switches close the strip. The tank nets run on met4 to the edge where the coil connects, and every port is labelled on metal in the top cell.

![Layout of vco_core](doc/vco_core_layout.png)

`signoff run signoff/core.toml` checks it alone: DRC, LVS against the core's schematic, its C-only extraction, and the core with the coil at mid codes at tt and two extreme corners. The same extraction replaces the core in every row of `signoff/vco.toml`; the coil, buffer and detector stay schematic there.

## Sleep and wake

While en is low the tail blocks iref and isolates the mirror diode, and nbias holds its voltage on a 12 pF MOS capacitor (14.4 pF on nbias with the gates it drives). At wake the reference flows into the isolated diode first, and the diode joins nbias about 15 ns later, once the iref net has discharged. The hold and the cold start come from the `nbias_hold` block bench on the schematic (`make review`), the error at wake from the `wake` block bench; `doc/design_review.rst` (round 2, rows W1 to W5) gives the figures at each corner.

| Figure | Value | Run |
|---|---|---|
| current into nbias while asleep, ff_hot | 0.53 pA | nbias_hold, schematic |
| droop after a 10 ms sleep, ff_hot | 0.37 mV, 0.64% of tail current | nbias_hold, schematic |
| longest sleep for the 5% wake budget at ff_hot with 100 fF on iref | about 70 ms | from the two rows above and wake at ff_hot (0.52% at wake) |
| cold start, first enable after power-up with nbias at 0 V, to the 1 dB band | 856 ns tt, 787 ns ff_hot | nbias_hold, schematic |

## Model

`model/vco_core.va` is a Verilog-A drop-in for `vco_core`, compiled by OpenVAF, with continuous-time operators only. Each tank side carries a capacitance set by the band bits and a tanh in vtune, and a loss set by the band bits. The pair is a differential current `limit_ratio * tail * tanh(vd / v_limit)`, the tail current is `i_code0 + i_step * code` behind a first-order enable lag, and nbias follows the mirror while enabled and holds on its capacitor in sleep.

The model bench (`model` in `signoff/vco.toml`, in `python/mysid/model.py`) fits it at each corner to the core as simulated, the extracted one. It drives one 2.45 GHz sine across the tank at each band code at 0.9 V, at five vtune values and at 20, 300 and 450 mV peak differential, and reads the admittance at the fundamental. The tail current against amp code comes from the tail alone. The parameters go into the bench's own run folder, and the model and the transistors then run at all 16 band codes in the whole circuit, with the coil, buffer and detector. In the CI run named under Results the largest frequency error at tt was 0.19%, against the specification's 0.5%. In `make model` (the bench at the five corners) it was 0.19% at tt and at most 0.26% elsewhere, and at tt the model gave 338 mV at mid codes against 328 mV on the transistors and started up in 17.6 ns against 17.9 ns. Its 16 frequency runs took 9.7 s against 707 s on the transistors, with two corners sharing the cores. `make model-records` runs the longer records on the model at every corner (`doc/model_records.rst`).

## Trim

`python -m mysid trim --corner CORNER` runs the production trim at one corner of the specification and prints each step as it runs: the codes tried, the frequency and detector reading of every run, and the codes kept. It ends with the final codes and figures as `name = value` lines, the same lines that the trim bench gives in sign-off. The package is not installed, so from the project's root it runs as:

    PYTHONPATH=python python3 -m mysid trim --corner tt

The transistor trim runs through `signoff sim signoff/vco.toml trim --corner CORNER --samples 0 --out build/trim/CORNER`, so `signoff` must be on the PATH. signoff's own output is kept in `build/trim/CORNER.log`. With `--model` the Verilog-A core is trimmed in-process instead, from the parameters that `make model` fitted at that corner. At tt one transistor trim took 8 min 31 s beside another simulation job, and one model trim 30 s; both kept band code 6, with amp codes 7 and 6.

A trim that fails prints one line on stderr, `trim failed: setup: reason` or `trim failed: step N: reason`. The exit status is 0 for a finished trim, 1 for a trim that failed in a step, and 2 for a usage or setup error (an unknown corner, a missing tool or missing model parameters).

## Running it

The main job at typical, the oscillator and the whole trim procedure at tt:

    make typical

The tests, which run pytest and then `signoff run` on each configuration in `signoff/`:

    make test

The project needs `signoff`, the sign-off tool on this machine, ngspice with libngspice (`/usr/local/lib/libngspice.so`) and OpenVAF (`openvaf`), which compiles the Verilog-A core. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also lists the parts not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make gmid` | gm/ID tables of the kit devices (`build/gmid/gmid.csv`) and `doc/gmid_ic.png` |
| `make review` | the block benches behind `doc/design_review.rst`, each at its corner |
| `make block BENCH=name CORNER=corner` | one block bench from `benches/blocks.toml` |
| `make crossings` | each block's shortest bench and the trim at the 40 crossings of process, supply, temperature and MIM corner, written to `doc/crossings.rst` (about 55 minutes on 8 cores, not run by CI) |
| `make layout` | the core's GDS, `build/gds/vco_core.gds`, from `layout/vco_core.py` |
| `make layout-png` | `doc/vco_core_layout.png`, the plot of that layout |
| `make model` | the model bench at the five corners, which fits the Verilog-A core to the extracted core into `build/model` (about 15 minutes on 8 cores) |
| `make model-records` | the tuning curves, amplitude against amp code, start-up envelope and trim on the model at every corner, and the model's speed against the transistors, written to `doc/model_records.rst` and its plots (not run by CI) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `vco_core` and `vco` |
| `layout/` | `vco_core.py`, the gdstk script that draws the core |
| `benches/` | whole-circuit decks, the shared stimulus `drive.spice`, block benches and the gm/ID sweep |
| `model/` | `vco_core.va`, the Verilog-A core |
| `python/mysid/` | the trim procedure and its command line, the model fit, the libngspice driver and the waveform measurements |
| `signoff/` | the sign-off configurations (`vco.toml`, the whole circuit; `core.toml`, the drawn core alone), the locked limits and the pending list |
| `tests/` | pytest suite, its inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failure notes, records and plots |

`cells/vco_tail.spice` is written by `cells/vco_tail.py`, `doc/gmid_ic.png` by `benches/gmid/tables.py`, `doc/vco_core_layout.png` by `layout/vco_core.py --plot` `doc/crossings.rst` by `benches/crossings_table.py`, `doc/datasheet_figures.rst` by `doc/datasheet_tables.py`, and `doc/model_records.rst` with `doc/tuning_curves.png`, `doc/amplitude_code.png`, `doc/startup_envelope.png` and `doc/trim_steps.png` by `benches/model_records.py`. `doc/startup_ss_hot.png` is drawn by the post step of the `startup_cm` block bench (`benches/plot_startup.py`) and copied there by `make review`.
