CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
XIN ?= 0.3
VENV := build/venv
CROSSINGS := cold fast_hot_low fast_hot_high slow_bcs fast_wcs
CROSSING_BENCHES := startup stability settling decision sampling
# the op-amps' input pairs have least headroom with fast transistors at 85 C
CROSSINGS_SNDR := fast_hot_low fast_hot_high
JOBS ?= 2

.PHONY: run sim test pytest signoff venv crossings layout layout-png calibration flow characterise sndr tone plots

run: venv
	signoff sim signoff/kapmod.toml modulator --corner $(CORNER) --at xin=$(XIN)

sim: venv
	signoff sim signoff/kapmod.toml $(BENCH) --corner $(CORNER)

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: pytest signoff

# calibration logic around the model, and through the stock flow
calibration:
	python3 benches/calibration.py

flow:
	python3 flow/run.py

# the model's block figures, and its SNDR sweep, at one corner while designing
characterise: venv layout
	signoff sim signoff/model/kapmod.toml characterise --corner $(CORNER) --out build/model/characterise-$(CORNER)

sndr: venv layout
	signoff sim signoff/kapmod.toml sndr --corner $(CORNER) --out build/model/sndr-$(CORNER)

# the closed loop with a 10 kHz tone on the supply at tt, and its null run
# without the tone beside it, about an hour on two cores
tone: venv layout
	signoff sim signoff/model/kapmod.toml tone --corner tt --at tone_v=0.1,0 -j 2 --out build/model/tone-tt

# datasheet plots from the run folders of a whole signoff run
plots: venv
	PYTHONPATH=. $(VENV)/bin/python doc/plots.py

# the drawn first op-amp, rebuilt every time because the script runs in seconds
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/opamp1.py

# picture for the documentation, outside CI
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# the pending list first, so that signoff's verdict stays the last line
signoff: venv layout
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# each block's shortest bench once at the crossings of the ranges, outside CI
# Every crossing runs even after one fails, and the target fails at the end.
crossings: venv
	@status=0; for corner in $(CROSSINGS); do \
	  echo "== crossing $$corner"; \
	  signoff sim signoff/crossings/kapmod.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || status=1; \
	done; \
	for corner in $(CROSSINGS_SNDR); do \
	  echo "== crossing $$corner, sndr"; \
	  signoff sim signoff/crossings/kapmod.toml sndr --corner $$corner \
	    --out build/crossings/$$corner-sndr || status=1; \
	done; exit $$status
