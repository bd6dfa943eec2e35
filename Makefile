# FaithfulDelay: the main job and the tests.
#   make sim    S-parameter bench at typical: 32 Touchstone files, figures, state table and
#               group-delay plot (docs/sim/state_table.md, docs/sim/group_delay.png)
#   make test   extraction tests (pytest), then the sign-off run of every bench and corner
#   make logic  the control logic's bench alone
SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/faithfuldelay.toml
SIMDIR  := build/sim

.PHONY: sim test pytest signoff logic clean

sim:
	$(SIGNOFF) sim $(CONFIG) sparams --corner tt --samples 0 --out $(SIMDIR)
	$(PYTHON) benches/state_table.py $(SIMDIR)/spec/sparams/tt docs/sim tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

logic:
	bash benches/logic.sh

clean:
	rm -rf build
