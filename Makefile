CORNER ?= tt
BLOCK ?= ring
JOBS ?= $(shell nproc)
# ngspice runs that each of the ring, injection and buffer benches keeps going at once
TALRING_WORKERS ?= 2
export TALRING_WORKERS
PYTHON ?= python3
CONFIG = signoff/talring.toml
SIMDIR = build/signoff/talring.sim

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= $(error PYTHON_EXE must name the Python that has the klayout module)

.PHONY: test pytest signoff pending cpu bench loop loop-full model params mismatch budget wires2x datasheet plots crossings temp-trim flow flow-plot clean

test: pytest signoff pending cpu

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending, the open items:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

# each bench's cpu_s from the last sign-off run, its planted faults' reruns included
cpu:
	$(PYTHON) -m talring.cpu_report build/signoff/talring/spec build/signoff/talring/faults

# the ring goes through signoff, which hands it the corner and the cells
bench:
ifeq ($(BLOCK),ring)
	signoff sim $(CONFIG) ring --corner $(CORNER)
	@cat $(SIMDIR).ring/spec/ring/$(CORNER)/ring_table.txt
else ifneq ($(filter $(BLOCK),pfd cp cp_step lpf preset),)
	$(PYTHON) benches/blocks/pump.py $(BLOCK) $(CORNER)
else
	$(PYTHON) benches/blocks/run_block.py $(BLOCK) $(CORNER)
endif

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor deck through the settling time, outside CI (over two CPU hours at tt)
loop-full:
	TALRING_LOOP=full signoff sim benches/loop_full.toml loop --corner $(CORNER) --out build/loop-full

# the lock controller through the stock OpenROAD flow, timed at the kit's slow and fast corners
FLOWDIR = $(SIMDIR).flow/spec/flow/tt/flow
flow:
	signoff sim $(CONFIG) flow --corner tt

# doc/img/controller_routed.png from the last make flow
flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOWDIR)/results/asap7/talring_ctrl/base/6_final.gds doc/img/controller_routed.png

# cold start and calibration in the real-number model at every corner
model:
	$(PYTHON) benches/replay.py

# the model bench's fitted parameters at every corner, committed for the logic bench, the loop bench and
# the replay; the bench writes params.txt before it compares it with the committed file, so a stale file
# fails its params_file row here and is still renewed, but only from a bench that printed its last figure
params:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  grep -q '^cpu_s = ' $(SIMDIR).model/spec/model/$$corner/command.log || exit 1; \
	  cp $(SIMDIR).model/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done

# each device group's share of the rings' mismatch, outside CI
SEEDS ?= 16
mismatch:
	$(PYTHON) benches/mismatch_shares.py --corner $(CORNER) --seeds $(SEEDS)

# the jitter estimate at ss, the plan's budget by source beside the figures that the jitter bench recorded
# in doc/jitter_ss.txt, whose first line names the run
budget:
	$(PYTHON) -m talring.jitter doc/jitter_ss.txt

# each block's shortest bench at the four crossings, outside CI (about three CPU hours), then one table
crossings:
	$(PYTHON) benches/crossings.py

# ring B's spur at tt and N = 20 with trim_b found at 0 C and held at 100 C and the reverse, outside CI
# (about 45 CPU minutes, two ngspice runs at once); the runs are in build/temp-trim
temp-trim:
	$(PYTHON) benches/temp_trim.py

# every row with the wire loads doubled beside the sign-off run REF, and the capacitance margins at ss; the
# steps run in turn and the table is written from whatever ran, so a failed run still leaves its table
REF ?= build/signoff/talring/spec/values.csv
REF_RUN ?= sign-off run in build/signoff/talring
wires2x:
	status=0; \
	$(PYTHON) benches/wires2x.py run -j 2 --ref "$(REF)" || status=1; \
	$(PYTHON) benches/wires2x.py margins || status=1; \
	$(PYTHON) benches/wires2x.py table --ref "$(REF)" --ref-run "$(REF_RUN)" || status=1; \
	exit $$status

# doc/datasheet.rst from the sign-off run in RUN; REF_RUN, when given, names that run and its commit, and
# without it the page names the working tree's commit, because signoff records none in the run folder
RUN ?= build/signoff/talring
datasheet:
	$(PYTHON) -m talring.datasheet --run "$(RUN)" $(if $(filter command line environment,$(origin REF_RUN)),--ref-run "$(REF_RUN)")

clean:
	rm -rf build
