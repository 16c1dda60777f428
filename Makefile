CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
XIN ?= 0.3
VENV := build/venv

.PHONY: run sim test pytest signoff venv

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

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
