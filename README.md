# mysid-tank

mysid-tank is a 2.45 GHz LC VCO macro in SKY130 for the synthesizer of a duty-cycled low-power radio. It reaches full amplitude within 40 ns of enable, so the radio can sleep between packets. The drawn core, `vco_core`, holds the complementary cross-coupled pair, the MIM-coupled varactor, the 4-bit MIM bank and the tail mirror with its 4-bit current trim, keeper and restore. The level `vco` adds the off-core 6.5 nH coil, the output buffer and the peak detector. The trim bits are pins, and the Python package `mysid` sets them in production.

```
                 vdd
                  |
        +---------+---------+
        |   vco_pair (P+N)  |
 tankp -+-------------------+- tankn ----> vco_buffer ---> outp, outn (50 fF a side)
   |  tank_coil 6.5 nH, Q 8, centre tap tankcm   \-----> vco_detector --> det, detref
   +-- 1.08 pF -- vco_varactor (vtune) -- 1.08 pF --+
   |              gates on varbias through 21 kohm   |
   +-- vco_bank (band3..band0) ----------------------+
        |   vco_pair (N)    |
        +-------tail--------+
                  |
        vco_tail (amp3..amp0, en) <--- iref 20 uA
                  |  nbias --> buffer and detector sinks, varbias --> varactor gates
                 vss
```

## Results

Every figure below comes from the sign-off run of one `.ci/run` on a clean clone of commit 5fc2ef1 (`signoff run signoff/vco.toml`, SIGNOFF PASS), on the extracted core (capacitance only) with the coil, buffer and detector from their schematics. The model row compares the Verilog-A model with that core.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| start-up, trimmed codes (ns) | at most 40 | 14.8 | 26.8 | 17.1 | 14.9 | 16.6 |
| trimmed frequency error (MHz) | -15 to 15 | -3.2 | 2.6 | 13.0 | 5.0 | 5.2 |
| untrimmed error, mid codes (MHz) | printed | -21.0 | -112.1 | -106.6 | 71.6 | 61.0 |
| tuning span at codes 0 and 15 (MHz) | at least 50 | 140.6, 94.6 | 137.6, 87.5 | 131.6, 85.4 | 141.7, 100.8 | 150.3, 104.4 |
| largest fall with rising vtune (MHz) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| supply pushing, trimmed codes (MHz/V) | at most 100 | 5.2 | 58.3 | 2.0 | -8.1 | 31.0 |
| tank amplitude after trim (mV) | 200 to 400 | 297 | 300 | 326 | 321 | 275 |
| buffer output into 50 fF (mV) | at least 100 | 189 | 194 | 187 | 194 | 186 |
| slowest wake after a sleep (ns) | at most 40 | 17.6 | 34.4 | 18.5 | 17.7 | 20.1 |
| supply current, mid codes (mA) | at most 1.2 | 0.837 | | | | |
| disabled current (uA) | at most 2 | | | | 1.26 | |
| phase noise at 1 MHz, Leeson estimate of the noise across the tank only (dBc/Hz) | stretch, -105 | -109.8 | -111.5 | -109.3 | -109.1 | -111.0 |
| model frequency error, 16 codes (%) | at most 0.5 | 0.39 | | | | |

On ten fixed-seed mismatch samples at tt the trimmed error lies between -6.3 and 3.3 MHz and the amplitude between 280 and 328 mV. The slowest wake is the worst of the project's wake rows at that corner: the kept state, each edge of the keeper's band, vtune at 0.2 and 1.6 V, and at tt and ss_cold sleeps of 10 to 100 ns. The core alone passes DRC and LVS in its own configuration (`signoff run signoff/core.toml`, SIGNOFF PASS in the same CI run). A second CI run on commit b2d5344 gave the same figures. `doc/datasheet.rst` gives every row at each corner, the design and what is not verified, and `signoff/pending` lists what is not met or not built yet, among them the RF redraw of the core.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| en | in | 0 or vdd | enable, active high |
| iref | in | 20 uA, at 641 mV tt, 705 mV ss_cold, 626 mV ss_hot, 589 mV ff_hot and 655 mV sf_cold while enabled | reference current from a PMOS source, sunk by the mirror diode while en is high and blocked while en is low, so the pin draws only leakage in sleep and rises to the source's compliance. With 100 fF on the net the tail current is within 5% of its enabled value at most 10.7 ns after the en edge, and with 1 pF at most 25.8 ns, at the five corners (`restore_step`, schematic). The mirror's ratio error at code 8 is -2.5% tt, -5.0% ss_cold, -2.4% ss_hot, 0.0% ff_hot and -3.0% sf_cold (`tail_ratio`, schematic), and the restore's offset spreads from -2.1 to +3.7 mV (sigma 2.1 mV) over ten mismatch samples at tt (about 2% of tail current per mV, `restore_step`, schematic). The amp trim absorbs both |
| vtune | in | 0.2 to 1.6 V | fine tuning, frequency rises with vtune at every corner; Kvco 8 to 296 MHz/V over codes 0, 8 and 15, 36 to 115 MHz/V at 0.9 V and code 8 (`tune_sweep`, extracted core, capacitance only) |
| band3..band0 | in | 0 or vdd | bank code, band3 is the MSB |
| amp3..amp0 | in | 0 or vdd | tail current Iu (11 + code), Iu = 15 uA |
| outp, outn | out | | buffer outputs |
| det, detref | out | DC | amplitude reading, det minus detref |

## Documents

The datasheet describes the design and holds every figure, each with the run that made it.

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the design, pins, operating conditions, trim procedure, every row of the specification at each corner (Table 1 and Table 2, from the CI sign-off run), timing, the model, the layout and what is not verified |
| `doc/design_review.rst` | each finding of the design reviews, its fix and the run that covers it |
| `doc/failures.rst` | what failed during the design, its cause and its fix |
| `doc/crossings.rst` | the block benches and the trim at the 40 crossings of process, supply, temperature and MIM corner |
| `doc/model_records.rst` | the longer records run on the Verilog-A model |

## Layout

`layout/vco_core.py` draws the core with gdstk into `build/gds/vco_core.gds` (`make layout`), and no GDS is committed. `signoff run signoff/core.toml` checks the core alone: DRC, LVS against its schematic, the extraction and the core with the coil. The extraction holds wiring capacitance only, and it replaces the core in every row of `signoff/vco.toml`, where the coil, buffer and detector stay schematics. The datasheet's Layout section describes the floorplan and the results of these checks.

## Sleep and wake

While en is low a keeper, about 1 uA from vdd, holds the tail's bias within 15 mV of its enabled value for any length of sleep, and the tank stays parked on the keep-alive leg. At wake a restore amplifier drives the tail from the mirror diode, and the tank starts from there. The datasheet (Enable, sleep and wake; Sleep and wake timing) describes both and gives the wake figures at each corner. After power-up the keeper needs about 13 us at most before the first enable counts as a wake.

## Model

`model/vco_core.va` is a Verilog-A drop-in for `vco_core`, compiled by OpenVAF, so that long records need not run on transistors. Its bench is `model` in `signoff/vco.toml` (`python/mysid/model.py`), which `make model` runs at the five corners. The datasheet's Behavioural model section gives the fit and how well the model agrees with the transistors.

## Trim

`python -m mysid trim --corner CORNER` runs the production trim at one corner of the specification and prints each step as it runs: the codes tried, the frequency and detector reading of every run, and the codes kept. It ends with the final codes and figures as `name = value` lines, the same lines that the trim bench gives in sign-off. The package is not installed, so from the project's root it runs as:

    PYTHONPATH=python python3 -m mysid trim --corner tt

The transistor trim runs through `signoff sim signoff/vco.toml trim --corner CORNER --samples 0 --out build/trim/CORNER`, so `signoff` must be on the PATH. signoff's own output is kept in `build/trim/CORNER.log`. With `--model` the Verilog-A core is trimmed in-process instead, from the parameters that `make model` fitted at that corner. At tt one transistor trim on the extracted core (capacitance only) took 8 min 31 s beside another simulation job, and one model trim took 30 s.

A trim that fails prints one line on stderr, `trim failed: setup: reason` or `trim failed: step N: reason`. The exit status is 0 for a finished trim, 1 for a trim that failed in a step, and 2 for a usage or setup error (an unknown corner, a missing tool or missing model parameters).

## Running it

The main job at typical, the oscillator and the whole trim procedure at tt:

    make typical

The tests, which run pytest and then `signoff run` on each configuration in `signoff/`:

    make test

One bench of the whole circuit at one corner, as in the sign-off run:

    signoff sim signoff/vco.toml BENCH --corner CORNER

The project needs `signoff`, the sign-off tool on this machine, ngspice with libngspice (`/usr/local/lib/libngspice.so`) and OpenVAF (`openvaf`), which compiles the Verilog-A core. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also lists the parts not built yet.

Other targets:

| Target | What it runs |
|---|---|
| `make gmid` | gm/ID tables of the kit devices (`build/gmid/gmid.csv`) and `doc/gmid_ic.png` |
| `make review` | the block benches behind `doc/design_review.rst`, each at its corner, and the frequency after wake (`wake_settle`) |
| `make codes` | the trim at the five corners on the extracted core, written to `benches/trimmed_codes.csv` for the wake benches; run it again after any change to the core |
| `make block BENCH=name CORNER=corner` | one block bench from `benches/blocks.toml` |
| `make crossings` | the core's GDS, then each block's shortest bench, the tuning sweep and the trim at the 40 crossings of process, supply, temperature and MIM corner, written to `doc/crossings.rst` (91 minutes on 8 cores, beside other jobs, not run by CI) |
| `make layout` | the core's GDS, `build/gds/vco_core.gds`, from `layout/vco_core.py` |
| `make layout-png` | `doc/vco_core_layout.png`, the plot of that layout |
| `make model` | the model bench at the five corners, which fits the Verilog-A core to the extracted core (capacitance only) into `build/model` (about 15 minutes on 8 cores) |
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

`cells/vco_tail.spice` and `benches/blocks/vco_tail_probe.spice` (the same tail with its restore loop broken, for the loop-gain run) are written by `cells/vco_tail.py`, `benches/trimmed_codes.csv` (the codes the wake benches start from) by `benches/trimmed_codes.py` through `make codes`, `doc/gmid_ic.png` by `benches/gmid/tables.py`, `doc/vco_core_layout.png` by `layout/vco_core.py --plot`, `doc/crossings.rst` by `benches/crossings_table.py`, `doc/datasheet_figures.rst` by `doc/datasheet_tables.py`, and `doc/model_records.rst` with `doc/tuning_curves.png`, `doc/amplitude_code.png`, `doc/startup_envelope.png` and `doc/trim_steps.png` by `benches/model_records.py`. `doc/startup_ss_hot.png` is drawn by the post step of the `startup_cm` block bench (`benches/plot_startup.py`) and copied there by `make review`.
