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
| iref | in | 20 uA | reference current from a PMOS source, sunk by the mirror diode while en is high and blocked while en is low, so the pin draws only leakage in sleep. Net capacitance at most 500 fF for the wake budget at ff_hot (5% of tail current after a 10 ms sleep); at most 100 fF keeps every one of the five corners inside it (300 fF gives 5.1% at sf_cold) |
| vtune | in | 0.2 to 1.6 V | fine tuning, frequency rises with vtune |
| band3..band0 | in | 0 or vdd | bank code, band3 is the MSB |
| amp3..amp0 | in | 0 or vdd | tail current Iu (11 + code), Iu = 15 uA |
| outp, outn | out | | buffer outputs |
| det, detref | out | DC | amplitude reading, det minus detref |

## Results

Every figure below is from the schematic netlists (no layout is drawn yet). They are the values of one `signoff run signoff/vco.toml` in `.ci/run` on a clean clone (`build/signoff/vco/spec/values.csv`, and the trim bench's `command.log` for the codes). `signoff sim signoff/vco.toml BENCH --corner CORNER` repeats any one of them. The trim figures are after the full trim procedure at that corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| start-up (ns), trim bench | at most 40 | 20.5 | 35.0 | 23.6 | 26.8 |
| trimmed error (MHz), trim bench | within 15 | -4.9 | 2.6 | 6.0 | 5.6 |
| untrimmed error at code 8 (MHz), trim bench | printed | -1.3 | -63.2 | -79.2 | 60.3 |
| band code, amp code after trim | | 8, 3 | 4, 3 | 3, 4 | 12, 4 |
| tank amplitude after trim (mV peak diff.), trim bench | 200 to 400 | 315 | 301 | 324 | 317 |
| buffer swing (mV peak diff.), trim bench | at least 100 | 203 | 202 | 194 | 196 |
| oscillation at mid codes (MHz), osc bench | 2200 to 2700 | 2449.5 | 2387.2 | 2372.2 | 2511.6 |
| tuning span, code 0 and 15 (MHz), tune bench | at least 50 | 140, 105 | 127, 93 | 115, 83 | 145, 117 |
| supply current (mA), supply bench | at most 1.2 at tt | 0.69 | | | |
| disabled current (uA), supply bench | at most 2 at ff_hot | | | | 20.45 (not met) |
| phase noise at 1 MHz (dBc/Hz), pnoise bench, Leeson estimate | stretch, -105 | -109.1 | -111.5 | -108.5 | -108.5 |

On the ten fixed-seed mismatch samples at tt of the same run, the trimmed error lies between -5.7 and -4.2 MHz and the tank amplitude between 296 and 322 mV.

The disabled current counts the 20 uA reference, which stays on while en is low. The vdd pin alone draws 0.34 uA at ff_hot. This row is open, as listed in `signoff/pending`.

## Running it

The main job at typical, the oscillator and the whole trim procedure at tt:

    make typical

The tests, which run pytest and then `signoff run` on each configuration in `signoff/`:

    make test

The project needs `signoff`, the sign-off tool on this machine, and ngspice with libngspice (`/usr/local/lib/libngspice.so`). The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also lists the parts not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make gmid` | gm/ID tables of the kit devices (`build/gmid/gmid.csv`) and `doc/gmid_ic.png` |
| `make review` | the block benches behind `doc/design_review.rst`, each at its corner |
| `make block BENCH=name CORNER=corner` | one block bench from `benches/blocks.toml` |
| `make crossings` | each block's shortest bench and the trim at the 40 crossings of process, supply, temperature and MIM corner, written to `doc/crossings.rst` (about 55 minutes on 8 cores, not run by CI) |
| `make layout` | the core's GDS, `build/gds/vco_core.gds`, from `layout/vco_core.py` |
| `make layout-png` | `doc/vco_core_layout.png`, the plot of that layout |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `vco_core` and `vco` |
| `layout/` | `vco_core.py`, the gdstk script that draws the core |
| `benches/` | whole-circuit decks, the shared stimulus `drive.spice`, block benches and the gm/ID sweep |
| `python/mysid/` | the trim procedure, the libngspice driver and the waveform measurements |
| `signoff/` | the sign-off configurations (`vco.toml`, the whole circuit; `core.toml`, the drawn core alone), the locked limits and the pending list |
| `tests/` | pytest suite, its inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, failure notes and plots |

`cells/vco_tail.spice` is written by `cells/vco_tail.py`, `doc/gmid_ic.png` by `benches/gmid/tables.py`, `doc/vco_core_layout.png` by `layout/vco_core.py --plot` and `doc/crossings.rst` by `benches/crossings_table.py`. `doc/startup_ss_hot.png` is drawn by the post step of the `startup_cm` block bench (`benches/plot_startup.py`) and copied there by `make review`.
