# kudrel: the targets of the specification. Every simulation goes through
# signoff (the project's sign-off tool), one bench at a time; `make test` runs
# the unit tests and then signoff on every configuration in signoff/.
CONFIG   := signoff/kudrel.toml
CONFIGS  := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
SIM      := signoff sim $(CONFIG)
PYTHON   ?= python3
DEPS     := build/.deps

.PHONY: all adc stage lut mc logic sndr plots flow test pytest signoff deps clean

all: adc

# Python packages the project imports (numpy, pytest), once per checkout
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

deps: $(DEPS)

# the main job: the whole converter on the 96-conversion ramp at tt, 40 MS/s;
# prints raw and corrected codes, max_err_lsb and idd_ma
adc: $(DEPS) extract
	$(SIM) adc --corner tt --at speed=1
	cat build/signoff/kudrel.sim.adc/spec/adc/tt_speed_1*/command.log

# stage 1: residue transfer, G, output common mode, settling and current, both modes
stage: $(DEPS) extract
	$(SIM) settle --corner tt --at speed=1,0
	grep -h -E "^(#|tr_|g |vocm|idd|err|yfinal|tfinal|drift)" build/signoff/kudrel.sim.settle/spec/settle/tt_speed_*/run.log build/signoff/kudrel.sim.settle/spec/settle/tt_speed_*/post.log

# the inverse tables of stages 1-3 at tt in both modes, written to build/lut/
lut: $(DEPS) extract
	$(SIM) lut --corner tt --at speed=1,0

# fixed-seed mismatch: stage-1 amplifier offset, gain and output common mode, and
# comparator offset, 50 samples, both modes
mc: $(DEPS) extract
	$(SIM) amp_offset comp_offset --corner tt --samples 50 --at speed=1,0

# the correction RTL in Icarus: recorded and random decisions against the
# reference, unknown outputs from reset on, and the table pattern through TBL_Q
logic: $(DEPS)
	$(SIM) logic --corner tt
	grep -h -E "^(#|mismatches|unknown_bits|table_errors)" build/signoff/kudrel.sim.logic/spec/logic/tt*/command.log

# the model on a coherent -1 dBFS sine at tt in both modes: SNDR and SFDR after
# correction, SNDR before it (raw), the sampler fit, the comparators' thresholds
# and the noise estimate
sndr: $(DEPS) extract
	$(SIM) sndr --corner tt --at speed=1,0
	grep -h -E "^(#.*(sine|fit)|noise|ktc|threshold|residue|sndr|sfdr)" build/signoff/kudrel.sim.sndr/spec/sndr/tt_speed_*/command.log

# the datasheet's curves from the last `signoff run signoff/kudrel.toml`;
# matplotlib is needed here only
plots: $(DEPS)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m kudrel.plots build/signoff/kudrel/spec "$(RUN)"

# the correction logic through ORFS into build/flow/ (2 threads), then OpenSTA at
# the slow and fast corners and the kit's DRC deck; prints the flow bench's figures
flow:
	$(PYTHON) -m kudrel.flow

pytest: $(DEPS)
	$(PYTHON) -m pytest -q -rP tests

# every configuration, each to its verdict; the drawn core's needs its GDS first
signoff: $(DEPS) $(if $(wildcard signoff/stage1.toml),extract)
	@status=0; for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# stage-1 layout: `gds` only draws (CI builds it before signoff runs), `layout`
# draws and signs off the drawn core (DRC, LVS, PEX, extracted amp_offset),
# `layout-png` renders the picture in doc/
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3
CORE1_GDS    := build/layout/kudrel_core1.gds
CORE1_PNG    := doc/kudrel_core1-layout.png
CORE1_SIM    := build/layout/kudrel_core1.merged.spice

.PHONY: gds extract layout layout-png

gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core1.py $(CORE1_GDS)

# Magic's netlist of the drawn core with identical pieces of 0.5 um or longer
# written once with a multiplier, which the converter's benches simulate
# (kudrel.toml, extracted)
extract: gds
	signoff extract signoff/stage1.toml kudrel_core1
	$(PYTHON) layout/merge.py build/extracted/kudrel_core1.spice $(CORE1_SIM)

layout: gds
	signoff run signoff/stage1.toml

layout-png: gds
	GDS=$(CORE1_GDS) PNG=$(CORE1_PNG) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/png.py
