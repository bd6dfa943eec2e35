# FaithfulDelay: the main job and the tests.
#   make sim    S-parameter bench at typical: 32 Touchstone files, figures, state table and
#               group-delay plot (docs/sim/state_table.md, docs/sim/group_delay.png)
#   make test   the drawn cells (make layout), fd_ctrl's one build (make flow_build) and
#               the model's Verilator build (make model_build) side by side, then side by
#               side: the tests (pytest), the sign-off runs of the three drawn cells and the
#               sign-off run of every bench and corner; each one's output is printed whole
#               when it ends
#   make layout the drawn cells' GDS (layout/switch_cells.py for the two switch cells,
#               layout/atten_cell.py for the attenuator, with the kit's PCells from
#               KLAYOUT_PATH, by default the kit's), their klayout-pex netlists
#               (layout/extract.sh: build/extracted/CELL.pex.spice) and their LVS against the
#               schematics with the kit's deck (layout/lvs.sh)
#   make logic  the control logic's bench alone
#   make flow_build  fd_ctrl through the OpenROAD flow, once, into build/flow (flow/build.sh):
#               the routed layout that the flow, gate-level and supply benches read
#   make model_build  the real-number model and its bench built once with Verilator into
#               build/model_vl (model/build.sh), which bench switching runs
#   make flow   the flow build and its checks (benches/flow.sh, build/flow_checks);
#               make gate_level: fd_ctrl's bench on the built routed netlist with its delays
#   make plots  the datasheet's plots (docs/datasheet/*.png) from the last sign-off run
#               (benches/datasheet_plots.py, reading build/signoff/faithfuldelay/spec)
#   make tables the datasheet's and the README's tables from the last sign-off run
#               (benches/datasheet_tables.py); RUN_NAME="..." names that run in them
#   make trim_table  the tt trim table (benches/trim_table_tt.txt, generated: the trim bench at
#               tt through signoff, its table with a header), which the trim bench applies at
#               every corner
#   make model  the real-number model's bench at typical (benches/model.sh through signoff):
#               the block tables in build/model/spec/model/tt/blocks, the model's 32 states in
#               build/model/spec/model/tt/model_states.txt
SIGNOFF ?= signoff
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CONFIG  := signoff/faithfuldelay.toml
CELLS   := signoff/fd_spdt_sw.toml signoff/fd_dpdt_sw.toml signoff/fd_atten_sw.toml
# Parallelism from the machine: the main sign-off run keeps one run a core going (each run is
# one ngspice thread); the drawn cells' runs, small, take one core between them beside it.
# docs/failures.md 27 has the earlier tries with a fixed count.
NPROC        := $(shell nproc)
SIGNOFF_JOBS ?= $(NPROC)
SIMDIR  := build/sim

.PHONY: sim test pytest layout flow_build model_build signoff signoff-cells signoff-main logic flow gate_level model plots tables trim_table clean

sim: layout
	$(SIGNOFF) sim $(CONFIG) sparams --corner tt --samples 0 --out $(SIMDIR)
	$(PYTHON) benches/state_table.py $(SIMDIR)/spec/sparams/tt docs/sim tt "make sim (bench sparams at tt, $(SIMDIR))"

# Every target runs, and test fails if any of them does (-k).
test:
	$(MAKE) -j3 --output-sync=target layout flow_build model_build
	$(MAKE) -k -j3 --output-sync=target pytest signoff-cells signoff-main

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout} $(PYTHON_EXE) layout/switch_cells.py
	KLAYOUT_PATH=$${KLAYOUT_PATH:-$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout} $(PYTHON_EXE) layout/atten_cell.py
	bash layout/extract.sh fd_spdt_sw fd_dpdt_sw fd_atten_sw
	bash layout/lvs.sh fd_spdt_sw fd_dpdt_sw fd_atten_sw

# Every configuration runs, and the target fails if any of them does.
signoff: signoff-cells signoff-main

signoff-cells:
	status=0; for c in $(CELLS); do $(SIGNOFF) run $$c -j 1 || status=1; done; exit $$status

signoff-main:
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS)

logic:
	bash benches/logic.sh

flow_build:
	bash flow/build.sh build/flow

model_build:
	bash model/build.sh build/model_vl

flow: flow_build
	bash benches/flow.sh

gate_level:
	bash benches/gate_level.sh

plots:
	$(PYTHON) benches/datasheet_plots.py --run build/signoff/faithfuldelay/spec --out docs/datasheet

RUN_NAME ?= the last make test in this tree
tables:
	$(PYTHON) benches/datasheet_tables.py --name '$(RUN_NAME)' --run build/signoff/faithfuldelay

model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

# The sim's own verdict is not this target's: row tt_table_current misses there while the table
# is stale, which is what this target mends; the table file must be there.
trim_table: layout
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --out build/trim_tt
	test -s build/trim_tt/spec/trim/tt/trim_table.txt
	{ echo "# trim table at tt (code trim), written by \`make trim_table\` (benches/trim.sh at tt, the rule of rf/trim.py)"; \
	  grep -v '^#' build/trim_tt/spec/trim/tt/trim_table.txt; } > benches/trim_table_tt.txt

clean:
	rm -rf build
