# Hacro build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := hacro_bias hacro_vcm hacro_csa hacro_gain hacro_demod hacro_lpf hacro_driver hacro_clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/hacro_csa.gds

.PHONY: all netlists channel test unit signoff pending records offset100 blanking crossings blocks budget nodesets channel-nodesets clean
.PHONY: layout pex
.PHONY: model model-linearity model-noise

all: channel

# Python environment of the scripts and of signoff's post commands, which call python3 from PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 1 now and then in batch where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

channel: netlists pex
	signoff sim signoff/hacro.toml channel --corner tt

unit: $(VENV)/ready model
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
signoff: netlists pex model
	@status=0; for config in $(CONFIGS); do signoff run $$config || { echo "$$config failed"; status=1; }; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the open items are printed whatever signoff's verdict
test: netlists model unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

# operating-point guess of the channel benches, from each block's own operating point
NODESET_CORNERS := tt ss_cold ff_hot
OP_BENCHES := op_bias op_vcm op_driver op_csa op_gain op_demod op_lpf clock_state
nodesets: netlists pex
	@set -e; for corner in $(NODESET_CORNERS); do \
	  for bench in $(OP_BENCHES); do \
	    signoff sim records/hacro_records.toml $$bench --corner $$corner --out build/records/$$corner/$$bench; \
	  done; \
	  $(PYTHON) scripts/nodesets.py build/records $$corner benches/nodeset_$$corner.inc; \
	done
	@set -e; for corner in $(NODESET_CORNERS); do \
	  signoff sim signoff/hacro.toml noise --corner $$corner --out build/records/$$corner/noise \
	    || echo "noise at $$corner did not run through with the old guess; its deck still seeds the new one"; \
	  $(PYTHON) scripts/nodesets.py build/records $$corner benches/noise_nodeset_$$corner.inc --blocks; \
	done

# the channel benches' operating point alone, without the noise bench's guess
channel-nodesets: netlists pex
	@set -e; for corner in $(NODESET_CORNERS); do \
	  for bench in $(OP_BENCHES); do \
	    signoff sim records/hacro_records.toml $$bench --corner $$corner --out build/records/$$corner/$$bench; \
	  done; \
	  $(PYTHON) scripts/nodesets.py build/records $$corner benches/nodeset_$$corner.inc; \
	done

# block benches at one corner: make blocks CORNER=ss_cold, or CORNER=ff_hot AT=vdd=3.0
# Every bench runs even after one fails, and each has its own folder under build/records.
CORNER ?= tt
AT ?=
BLOCKS_OUT := build/records/blocks/$(CORNER)$(if $(AT),_$(subst =,,$(subst .,p,$(AT))))
BLOCK_BENCHES := csa_open csa_pseudo_r gain_room gain_ratio amps_tran amps_ac amps_noise clockgen settle_timer
# csa_pseudo_r reads operating points of the CSA's devices by name, which only its schematic keeps
SCHEMATIC_BENCHES := csa_pseudo_r
blocks: netlists pex
	@status=0; for bench in $(BLOCK_BENCHES); do \
	  case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) view=--schematic;; *) view=;; esac; \
	  signoff sim records/blocks.toml $$bench --corner $(CORNER) $(if $(AT),--at $(AT)) $$view --out $(BLOCKS_OUT)/$$bench \
	    || { echo "$$bench failed at $(CORNER) $(AT)"; status=1; }; \
	done; exit $$status

budget: $(VENV)/ready
	$(PYTHON) scripts/budget.py

# runs kept outside CI; copy their figures into doc/records.rst
# Each run has its own folder, so two of them can run side by side (make -j 2 records).
RECORDS := old_start/ss_cold power_up_slow/ss_cold power_up_late_clock/tt
records: $(RECORDS:%=record/%)

record/%: netlists pex
	signoff sim records/hacro_records.toml $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) -j 1 \
	  --out build/records/$(word 2,$(subst /, ,$*))/$(word 1,$(subst /, ,$*))

# offset at ss_cold over 100 mismatch samples (CI takes 10); JOBS=2 runs two samples at once
JOBS ?= 1
offset100: netlists pex
	signoff sim signoff/hacro.toml offset --corner ss_cold --samples 100 -j $(JOBS) --out build/records/ss_cold/offset100

# transfer bench at each corner with the blanking stretched from 300 to 600 ns. The make target
# resizes the delay's capacitors (XCn, XCp) on its own copy of hacro_clockgen and of the channel,
# so the product netlists keep theirs.
BLANKING_CORNERS := tt,ss_cold,ff_hot
BLANKING_NS := 300,400,500,600
BLANKING_COPY := build/records/blanking
blanking: netlists pex
	@mkdir -p $(BLANKING_COPY)
	sed -e 's/^\*\*\.subckt hacro_clockgen /.subckt hacro_clockgen_blanking /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  -e '/^XC[np] / s/w=[^ ]* l=[^ ]*/w={blanking_side} l={blanking_side}/' \
	  build/xschem/hacro_clockgen.spice >$(BLANKING_COPY)/hacro_clockgen.sp
	@test "$$(grep -c blanking_side $(BLANKING_COPY)/hacro_clockgen.sp)" = 2 || \
	  { echo "the blanking capacitors XCn and XCp were not found in hacro_clockgen"; exit 1; }
	sed -e 's/^\.subckt hacro /.subckt hacro_blanking /' -e 's/^\.ends hacro$$/.ends hacro_blanking/' \
	  -e 's/ hacro_clockgen$$/ hacro_clockgen_blanking/' netlist/hacro.sp >$(BLANKING_COPY)/hacro.sp
	sed -e 's#^\.include \.\./netlist/hacro\.sp#.include hacro.sp\n.include hacro_clockgen.sp#' \
	  -e 's#^\.include \.\./#.include ../../../#' -e 's#^\.include sensor\.inc#.include ../../../benches/sensor.inc#' \
	  -e 's/ hacro$$/ hacro_blanking/' benches/rig.inc >$(BLANKING_COPY)/rig.inc
	signoff sim records/hacro_records.toml blanking --corner $(BLANKING_CORNERS) --at blanking_ns=$(BLANKING_NS) \
	  -j $(JOBS) --out build/records/blanking/runs

# transfer bench with the passives of one extreme and the transistors of the other (the row of
# signoff/hacro_crossings.toml), and its copy with a 5 ns step cap
crossings: netlists pex
	@status=0; \
	signoff sim signoff/hacro_crossings.toml transfer --corner ss_cold_bcs,ff_hot_wcs -j $(JOBS) --out build/records/crossings/transfer || status=1; \
	signoff sim records/hacro_records.toml transfer_fine_step --corner ss_cold_bcs,ff_hot_wcs -j $(JOBS) --out build/records/crossings/transfer_fine_step || status=1; \
	exit $$status

# real-number model of the channel in Verilator (model/, doc/model.md)
# The binary is replaced by a rename, so a record that is running keeps its own copy.
MODEL := build/model/hacro_model
MODEL_SOURCES := model/hacro_model_pkg.sv model/hacro_model_clock.sv model/hacro_model_csa.sv \
  model/hacro_model_gain.sv model/hacro_model_demod.sv model/hacro_model_lpf.sv model/hacro_model_noise.sv \
  model/hacro_model_offset.sv model/hacro_model_channel.sv model/hacro_model_tb.sv
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@version=$$(verilator --version 2>/dev/null | awk '{print $$2}'); \
	  case "$$version" in \
	    5.04[6-9]*|5.0[5-9]*|5.[1-9]*|[6-9].*) echo "Verilator $$version";; \
	    "") echo "verilator is not on PATH; the model needs Verilator 5.046 or later"; exit 1;; \
	    *) echo "Verilator $$version is too old; the model needs 5.046 or later"; exit 1;; \
	  esac
	rm -rf build/model/obj
	@mkdir -p build/model
	verilator --binary -O3 --x-assign fast --x-initial fast -j 2 -MAKEFLAGS OPT_FAST=-O2 \
	  -Mdir build/model/obj --top-module hacro_model_tb -o hacro_model $(MODEL_SOURCES) >build/model.log 2>&1 \
	  || { tail -30 build/model.log; echo "Verilator failed; see build/model.log"; exit 1; }
	cp build/model/obj/hacro_model $@.new
	mv -f $@.new $@

# records on the model: make model-linearity PARAMS=FILE, make model-noise PARAMS=FILE SECONDS=100 [PARTS=1]
# The default is where `signoff sim signoff/hacro.toml model --corner tt --out build/records/model/tt` leaves it.
PARAMS ?= build/records/model/tt/spec/model/tt/model_params.txt
SECONDS ?= 100
MODEL_RUN = $(notdir $(patsubst %/,%,$(dir $(PARAMS))))_$(notdir $(basename $(PARAMS)))
model-linearity: $(MODEL) $(VENV)/ready
	@test -f $(PARAMS) || { echo "$(PARAMS) is missing; run the model bench or give PARAMS=FILE"; exit 1; }
	$(PYTHON) scripts/model.py linearity $(PARAMS) build/records/model/linearity/$(MODEL_RUN)

model-noise: $(MODEL) $(VENV)/ready
	@test -f $(PARAMS) || { echo "$(PARAMS) is missing; run the model bench or give PARAMS=FILE"; exit 1; }
	$(PYTHON) scripts/model.py noise $(PARAMS) build/records/model/noise/$(MODEL_RUN) --seconds $(SECONDS) $(if $(PARTS),--parts)

# drawn CSA: layout/hacro_csa.tcl places the kit's generators and wires them
layout: $(LAYOUT)

# Magic reuses cells that it finds on disk, so every build starts in an empty folder
$(LAYOUT): layout/hacro_csa.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hacro_csa.tcl >magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/magic.log"; exit 1; }

# Magic's extraction with wiring capacitance and no resistance, its parallel fingers merged
# into one instance each with M=, then an operating point of the CSA in its loop.
# Every MOS gets pre_layout=0, because the extraction carries the gate fringe capacitance that
# the hv models would otherwise add. Every capacitor is kept. The rppd bodies are nodes with capacitors alone, so each gets
# 1e15 ohm to VSS. The kit's rppd model already carries the body's capacitance to VSS.
pex: $(LAYOUT) build/xschem/hacro_csa.spice $(VENV)/ready
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >pex.log 2>&1
	$(PYTHON) scripts/merge_fingers.py build/layout/pex/hacro_csa.spice build/xschem/hacro_csa.spice hacro_csa \
	  build/layout/hacro_csa_pex.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/layout/
	cd build/layout && PDK=ihp-sg13g2 ngspice -b ../../layout/pex_op.sp >pex_op.log 2>&1
	@grep -q "^out_dc_v" build/layout/pex_op.log && ! grep -q "^Error" build/layout/pex_op.log || \
	  { echo "ngspice did not simulate the extracted netlist; see build/layout/pex_op.log"; exit 1; }
	@grep "^out_dc_v" build/layout/pex_op.log

doc/hacro_csa_layout.png: $(LAYOUT) scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$(LAYOUT) -rd png=$@

clean:
	rm -rf build
