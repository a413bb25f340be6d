# mysid-tank: benches, trim and sign-off
PYTHON ?= python3
CORNER ?= tt
BLOCKS = benches/blocks.toml

.PHONY: all typical test pytest signoff layout layout-png gmid block review codes crossings model model-records clean

all: typical

# MAIN JOB AT TYPICAL
typical:
	signoff sim signoff/vco.toml osc --corner tt
	PYTHONPATH=python $(PYTHON) -m mysid trim --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

# CORE LAYOUT
layout:
	$(PYTHON) layout/vco_core.py

# The layout plot in doc/, drawn from the same geometry.
layout-png:
	$(PYTHON) layout/vco_core.py --plot

# GM/ID TABLES
gmid:
	$(PYTHON) benches/gmid/tables.py

# BLOCK BENCHES
block:
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# The runs recorded in doc/design_review.rst, each at the corner its row names.
review:
	signoff sim $(BLOCKS) restore_step --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	signoff sim $(BLOCKS) power_up --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	signoff sim $(BLOCKS) startup_cm --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	cp build/plots/startup_ss_hot.png doc/
	signoff sim $(BLOCKS) buffer_gain --corner ss_cold
	signoff sim $(BLOCKS) pair_stack --corner ss_cold
	signoff sim $(BLOCKS) core_balance --corner ss_cold --schematic
	signoff sim $(BLOCKS) core_balance --corner ss_cold
	signoff sim signoff/vco.toml trim --corner ss_cold --schematic
	signoff sim $(BLOCKS) tail_ratio --corner ss_cold
	signoff sim $(BLOCKS) varactor_cv --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	signoff sim $(BLOCKS) detector_transfer --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	signoff sim $(BLOCKS) bank_loss --corner ff_hot
	signoff sim $(BLOCKS) bank_steps --corner ss_cold,ff_hot
	signoff sim $(BLOCKS) band_sweep --corner tt,ss_cold,ss_hot,ff_hot,sf_cold
	signoff sim $(BLOCKS) kick_step --corner tt
	signoff sim $(BLOCKS) wake_settle --corner tt,ss_cold,ss_hot,ff_hot,sf_cold -j 5

# The codes that the wake benches start from: the trim at the five corners on the extracted
# core. Run it again after any change to the core.
codes: layout
	signoff sim signoff/vco.toml trim --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0 -j 5 --out build/codes
	$(PYTHON) benches/trimmed_codes.py build/codes > benches/trimmed_codes.csv

# Each block's shortest bench and the trim at every crossing of the specification's
# ranges, then doc/crossings.rst from their logs. The trim runs on the extracted core, so
# the GDS comes first. signoff exits 1 when a run fails, and the table records that run,
# so the table is still written then and the target fails afterwards. Any other status
# leaves the committed table as it was.
CROSSINGS = $(shell sed -n 's/^name = "\(x_[^"]*\)"/\1/p' benches/crossings.toml | paste -sd, -)
CROSSING_BENCHES = pair_stack varactor_cv bank_steps tail_ratio buffer_gain detector_transfer tune_sweep trim

crossings: layout
	signoff sim $(BLOCKS) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 6 --out build/crossings; \
	status=$$?; [ $$status -le 1 ] || exit $$status; \
	$(PYTHON) benches/crossings_table.py build/crossings > build/crossings.rst || exit 1; \
	mv build/crossings.rst doc/crossings.rst; exit $$status

# VERILOG-A MODEL
# The model bench fits the core at each corner into its run folder, which the records and
# python -m mysid trim --model read.
MODEL_CORNERS = tt ss_cold ss_hot ff_hot sf_cold

model:
	signoff sim signoff/vco.toml model --corner $(shell echo $(MODEL_CORNERS) | tr ' ' ,) -j 2 --out build/model

# Tuning curves, amplitude against amp code, start-up envelope and the trim, on the model at
# every corner, then the side-by-side speed run and doc/model_records.rst with its plots.
model-records: model
	printf '%s\n' $(MODEL_CORNERS) | xargs -P 5 -I{} $(PYTHON) benches/model_records.py {}
	$(PYTHON) benches/model_records.py --speed tt
	$(PYTHON) benches/model_records.py --write $(MODEL_CORNERS)

clean:
	rm -rf build
