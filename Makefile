SHELL := bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))
CHANNEL_BENCHES := ac noise stability offset power cmrr psrr step startup
BLOCK_BENCHES := bias first_stage dda_open_loop headroom servo_dc servo_sign
MODE_BENCHES := fast_settle servo_loop power_down mode_startup
CELLS := dda bias feedback servo channel
JOBS := $(shell nproc)

.PHONY: setup tt blocks crossings mismatch curves thd noise-record step-train test pytest layout lu-b wide-space coupling signoff release pending

# a venv of its own, because an externally managed python refuses pip
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# channel benches at the typical corner
tt: setup layout
	signoff sim signoff/channel.toml $(CHANNEL_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/tt

blocks: setup layout
	signoff sim signoff/channel.toml $(BLOCK_BENCHES) --corner tt,slow,fast -j $(JOBS) --out build/blocks

# every row and block bench at the crossings that ci does not run, failures kept in the logs
# step and startup run again as block benches for their settling figures, and the mode benches
# for the figures that their rows take at fewer corners
CROSSINGS := ss_2v7_0c_bcs ss_2v7_70c_bcs ss_3v6_70c_bcs ff_2v7_70c_bcs ff_2v7_70c_wcs \
  ff_3v6_70c_wcs ss_3v6_0c_wcs tt_2v7_70c tt_3v6_0c
comma := ,
empty :=
space := $(empty) $(empty)

crossings: setup layout
	@mkdir -p build/crossings
	@status=0; \
	signoff run crossings/crossings.toml --out build/crossings/signoff 2>&1 | tee build/crossings/signoff.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim crossings/crossings.toml $(BLOCK_BENCHES) $(MODE_BENCHES) step startup --samples 0 \
	  --corner $(subst $(space),$(comma),tt slow fast $(CROSSINGS)) \
	  --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	$(PYTHON) crossings/table.py build/crossings/signoff/spec/values.csv build/crossings/blocks.log \
	  > build/crossings/table.rst || status=1; \
	exit $$status

# gain, gain drop and cmrr over 100 mismatch samples at each of the three corners, which ci
# takes with ten at tt
mismatch: setup layout
	signoff sim signoff/channel.toml ac offset cmrr --corner tt,slow,fast --samples 100 -j $(JOBS) \
	  --out build/mismatch 2>&1 | tee build/mismatch.log; exit $${PIPESTATUS[0]}

# datasheet pictures in doc/: ac at the three corners, noise, step, startup and a step with fast
# settle at tt, the drawn dda and the tile
curves: setup layout
	rm -rf build/curves
	signoff sim signoff/channel.toml ac --corner tt,slow,fast --samples 0 -j 2 --out build/curves/ac
	signoff sim signoff/channel.toml noise step startup fast_settle --corner tt --samples 0 -j 2 --out build/curves/tt
	$(PYTHON) -m nerveband.curves build/curves

# the model's long records, which ci does not run
RECORD_CORNERS := tt,slow,fast

thd: setup layout
	signoff sim signoff/channel.toml model --corner $(RECORD_CORNERS) --samples 0 -j 2 \
	  --out build/records/thd
	$(PYTHON) -m nerveband.records thd build/records/thd --corner $(RECORD_CORNERS)

noise-record: setup layout
	signoff sim signoff/channel.toml model noise --corner $(RECORD_CORNERS) --samples 0 -j 2 \
	  --out build/records/noise
	$(PYTHON) -m nerveband.records noise build/records/noise --corner $(RECORD_CORNERS)

step-train: setup layout
	signoff sim signoff/channel.toml model --corner $(RECORD_CORNERS) --samples 0 -j 2 \
	  --out build/records/step_train
	$(PYTHON) -m nerveband.records step-train build/records/step_train --corner $(RECORD_CORNERS)

pytest: setup
	$(PYTHON) -m pytest -q tests

# the specification's LU.b on every drawn cell and the tile
lu-b: setup layout
	@for cell in $(CELLS); do echo "== lu_b $$cell"; $(PYTHON) layout/lu_b.py build/gds/$$cell.gds || exit 1; done

# the specification's spaces beside wide metal on every drawn cell and the tile, which the kit's
# deck does not report where the wide line's own polygon shields its neighbour
wide-space: setup layout
	@for cell in $(CELLS); do echo "== wide_space $$cell"; $(PYTHON) layout/wide_space.py build/gds/$$cell.gds || exit 1; done

# capacitance between the tile's nets against their budgets
coupling: setup layout
	signoff extract signoff/tile.toml channel
	$(PYTHON) -m nerveband.coupling build/extracted/channel.spice

signoff: layout
	@for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the release bars, which allow nothing open
release: setup layout
	@for config in $(RUNS); do \
	  echo "== signoff run --release $$config"; \
	  signoff run $$config --release || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: setup pytest lu-b wide-space blocks signoff coupling pending

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# the tile reads the leaves' gds, so it comes last
# each run gets a temporary folder of its own, because the kit's pcell library writes its
# preprocessed modules there under fixed names, and signoff builds the faults' copies at once
layout:
	@for cell in $(CELLS); do \
	  tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/$$cell.py; status=$$?; rm -rf "$$tmp"; \
	  [ $$status -eq 0 ] || exit 1; \
	done
	$(PYTHON) layout/lef.py build/gds/channel.gds build/lef/channel.lef
