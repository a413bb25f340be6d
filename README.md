# mysid-tank

mysid-tank is a 2.45 GHz LC VCO macro in SKY130 for the synthesizer of a duty-cycled low-power radio. It reaches full amplitude within 40 ns of enable, so the radio can sleep between packets. The drawn core, `vco_core`, holds the complementary cross-coupled pair, the varactor, the 4-bit MIM bank and the tail mirror with its 4-bit current trim. The level `vco` adds the off-core 6.5 nH coil, the output buffer and the peak detector. The trim bits are pins, and the Python package `mysid` sets them in production.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply |
| en | in | 0 or vdd | enable, active high |
| iref | in | 20 uA, at 641 mV tt, 705 mV ss_cold, 626 mV ss_hot, 589 mV ff_hot and 655 mV sf_cold while enabled | reference current from a PMOS source, sunk by the mirror diode while en is high and blocked while en is low, so the pin draws only leakage in sleep and rises to the source's compliance. With 100 fF on the net the tail current is within 5% of its enabled value at most 10.6 ns after the en edge, and with 1 pF at most 25.7 ns, at the five corners (`restore_step`, schematic). The mirror's ratio error at code 8 is -2.5% tt, -5.0% ss_cold, -2.4% ss_hot, 0.0% ff_hot and -3.0% sf_cold (`tail_ratio`, schematic), and the restore's offset spreads from -2.1 to +3.7 mV (sigma 2.1 mV) over ten mismatch samples at tt (about 2% of tail current per mV, `restore_step`, schematic). The amp trim absorbs both |
| vtune | in | 0.2 to 1.6 V | fine tuning, frequency rises with vtune |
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
| `make review` | the block benches behind `doc/design_review.rst`, each at its corner |
| `make codes` | the trim at the five corners on the extracted core, written to `benches/trimmed_codes.csv` for the wake benches; run it again after any change to the core |
| `make block BENCH=name CORNER=corner` | one block bench from `benches/blocks.toml` |
| `make crossings` | the core's GDS, then each block's shortest bench and the trim at the 40 crossings of process, supply, temperature and MIM corner, written to `doc/crossings.rst` (about 55 minutes on 8 cores, not run by CI) |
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
