PYTHON ?= python3
CONFIG := signoff/howlatch.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C
CORNERS := tt_1p20V_27C ss_1p08V_105C ff_1p32V_m40C sf_1p08V_m40C fs_1p32V_105C
BLOCKS := sense_amp_block sense_timer_block bitcell_block column_block control_block
CROSSINGS_CONFIG := signoff/crossings/howlatch_crossings.toml
CROSSINGS := ss_1p08V_m40C ff_1p08V_105C tt_passives_wcs tt_passives_bcs
HOLD_CORNERS := ss_1p08V_105C,ff_1p32V_m40C
MODEL_BLOCKS := sense_amp_block sensitivity noise
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: setup generated main test check signoff blocks crossings read_slow hold access_supply layout extracted model picture

setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH"; exit 1; }
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# generated netlists and stimuli, typed out by their committed scripts
generated:
	$(PYTHON) cells/array.py
	$(PYTHON) -m howlatch.stimulus

# the main job: the slice writes and reads the checkerboard at one corner
main: setup extracted
	signoff sim $(CONFIG) checkerboard --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed whatever the verdict
# The layout_rules bench reads the drawn core, so the GDS is built first.
# The model's agreement with the extracted offset is printed for each corner after the runs.
signoff: setup layout extracted model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m model.agreement build/signoff/howlatch || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# block benches, one corner at a time, outside CI
blocks: setup extracted
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup extracted
	@for bench in $(BLOCKS); do for corner in $(CROSSINGS); do signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner || exit 1; done; done

# the read on a 25 ns clock, whose energy must match the 12.5 ns read
read_slow: setup extracted
	@for corner in $(CORNERS); do signoff sim $(CONFIG) read_slow --corner $$corner || exit 1; done

# drawn core, with the kit's PCells
# One run of layout/core.py writes core.gds and, beside it, the columns and the sense amplifier alone and two
# abutted cores. It takes every device size from the schematics in cells/.
KLAYOUT_ENV := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py $(wildcard cells/*.spice)
	mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/core.py -rd output=$@

build/gds/core_columns.gds build/gds/sense_amp.gds build/gds/core_pair.gds: build/gds/core.gds

# the extracted core, with the schematic's mismatch groups, which every bench of the slice simulates
extracted: build/extracted/core_groups.spice

build/extracted/core_groups.spice: build/gds/core.gds layout/groups.py $(wildcard cells/*.spice)
	signoff extract layout/drawn.toml core
	$(PYTHON) layout/groups.py cells/core.spice core build/extracted/core.spice $@

# the model's block figures at every corner: the gain, each device's weight and the noise estimate
model: build/model/parameters.json

build/model/parameters.json: build/extracted/core_groups.spice $(wildcard cells/*.spice benches/* howlatch/*.py model/*.py)
	rm -rf build/model/blocks
	@# signoff sim exits 1 on any missed row, and first_stage_gain is missed at four corners, so its status is
	@# not taken. model.parameters then fails on any figure that a run did not leave.
	signoff sim $(CONFIG) $(MODEL_BLOCKS) --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model/blocks \
		|| echo "model: signoff sim reported a missed row or a failed run; every figure is checked next"
	$(PYTHON) -m model.parameters build/model/blocks $@

# The picture names the last commit of the layout script, so it is drawn after the script is committed.
picture: build/gds/core.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/picture.py -rd input=$< -rd output=doc/core.png \
		-rd commit=$$(git log -1 --format=%h -- layout/core.py)

# setup and hold of the inputs for the datasheet, both corners in one call, since each call empties the run folder
hold: setup extracted
	signoff sim $(CONFIG) hold --corner $(HOLD_CORNERS) -j 2

# clock to valid data against supply for the datasheet, both corners in one call, since each call empties the run folder
ACCESS_CORNERS := ss_1p08V_105C,tt_1p20V_27C
ACCESS_SUPPLIES := 1.0,1.08,1.2,1.32

access_supply: setup extracted
	signoff sim $(CONFIG) read --corner $(ACCESS_CORNERS) --at vdd=$(ACCESS_SUPPLIES) -j 2 --out build/access_supply
