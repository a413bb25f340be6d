# mysid-tank: benches, trim and sign-off
PYTHON ?= python3
CORNER ?= tt
BLOCKS = benches/blocks.toml

.PHONY: all typical test pytest signoff gmid block review crossings clean

all: typical

# MAIN JOB AT TYPICAL
typical:
	signoff sim signoff/vco.toml osc --corner tt
	signoff sim signoff/vco.toml trim --corner tt --samples 0

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

# GM/ID TABLES
gmid:
	$(PYTHON) benches/gmid/tables.py

# BLOCK BENCHES
block:
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# The runs recorded in doc/design_review.rst, each at the corner its row names.
review:
	signoff sim $(BLOCKS) tail_turnon --corner ss_cold
	signoff sim $(BLOCKS) tail_turnon --corner ff_hot
	for corner in tt ss_hot ff_hot; do signoff sim $(BLOCKS) startup_cm --corner $$corner; done
	cp build/plots/startup_ss_hot.png doc/
	signoff sim $(BLOCKS) buffer_gain --corner ss_cold
	signoff sim $(BLOCKS) pair_stack --corner ss_cold
	signoff sim $(BLOCKS) tail_ratio --corner ss_cold
	for corner in tt ss_cold ss_hot ff_hot; do signoff sim $(BLOCKS) varactor_cv --corner $$corner; done
	for corner in tt ss_cold ss_hot ff_hot; do signoff sim $(BLOCKS) detector_transfer --corner $$corner; done
	signoff sim $(BLOCKS) bank_loss --corner ff_hot
	signoff sim $(BLOCKS) bank_steps --corner ss_cold
	signoff sim $(BLOCKS) bank_steps --corner ff_hot
	signoff sim $(BLOCKS) kick_step --corner tt

# Each block's shortest bench at the crossings of the specification's ranges.
crossings:
	for corner in x_ss_cold_lowcap x_ff_hot_highcap x_ff_hot_1v7; do \
		for bench in pair_stack varactor_cv bank_steps tail_ratio buffer_gain detector_transfer; do \
			signoff sim $(BLOCKS) $$bench --corner $$corner; \
		done; \
	done

clean:
	rm -rf build
