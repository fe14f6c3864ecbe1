# Hacro build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := hacro_bias hacro_vcm hacro_csa hacro_gain hacro_demod hacro_lpf hacro_driver hacro_clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
LAYOUT := build/layout/hacro_csa.gds

.PHONY: all netlists channel test unit signoff pending records offset100 blanking crossings blocks budget nodesets channel-nodesets clean
.PHONY: layout drc lvs pex

all: channel

netlists: $(NETLISTS)

# xschem exits 1 now and then in batch where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

channel: netlists
	signoff sim signoff/hacro.toml channel --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists $(LAYOUT)
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists unit signoff pending

# operating-point guess of the channel benches, from each block's own operating point
NODESET_CORNERS := tt ss_cold ff_hot
OP_BENCHES := op_bias op_vcm op_driver op_csa op_gain op_demod op_lpf clock_state
nodesets: netlists $(LAYOUT)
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
channel-nodesets: netlists $(LAYOUT)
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
blocks: netlists
	@status=0; for bench in $(BLOCK_BENCHES); do \
	  case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) view=--schematic;; *) view=;; esac; \
	  signoff sim records/blocks.toml $$bench --corner $(CORNER) $(if $(AT),--at $(AT)) $$view --out $(BLOCKS_OUT)/$$bench \
	    || { echo "$$bench failed at $(CORNER) $(AT)"; status=1; }; \
	done; exit $$status

budget:
	$(PYTHON) scripts/budget.py

# runs kept outside CI; copy their figures into doc/records.rst
# Each run has its own folder, so two of them can run side by side (make -j 2 records).
RECORDS := old_start/ss_cold power_up_slow/ss_cold power_up_late_clock/tt
records: $(RECORDS:%=record/%)

record/%: netlists
	signoff sim records/hacro_records.toml $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) -j 1 \
	  --out build/records/$(word 2,$(subst /, ,$*))/$(word 1,$(subst /, ,$*))

# offset at ss_cold over 100 mismatch samples (CI takes 10); JOBS=2 runs two samples at once
JOBS ?= 1
offset100: netlists
	signoff sim signoff/hacro.toml offset --corner ss_cold --samples 100 -j $(JOBS) --out build/records/ss_cold/offset100

# transfer bench at each corner with the blanking stretched from 300 to 600 ns. The make target
# resizes the delay's capacitors (XCn, XCp) on its own copy of hacro_clockgen and of the channel,
# so the product netlists keep theirs.
BLANKING_CORNERS := tt,ss_cold,ff_hot
BLANKING_NS := 300,400,500,600
BLANKING_COPY := build/records/blanking
blanking: netlists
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
crossings: netlists
	@status=0; \
	signoff sim signoff/hacro_crossings.toml transfer --corner ss_cold_bcs,ff_hot_wcs -j $(JOBS) --out build/records/crossings/transfer || status=1; \
	signoff sim records/hacro_records.toml transfer_fine_step --corner ss_cold_bcs,ff_hot_wcs -j $(JOBS) --out build/records/crossings/transfer_fine_step || status=1; \
	exit $$status

# drawn CSA: layout/hacro_csa.tcl places the kit's generators and wires them
layout: $(LAYOUT)

# Magic reuses cells that it finds on disk, so every build starts in an empty folder
$(LAYOUT): layout/hacro_csa.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/hacro_csa.tcl >magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/magic.log"; exit 1; }

# the kit's main and maximal rule decks, flat, on one thread
drc: $(LAYOUT)
	@mkdir -p build/layout/drc
	@set -e; for deck in ihp-sg13g2.drc rule_decks/sg13g2_maximal.drc; do \
	  name=$$(basename $$deck .drc); \
	  klayout -b -r $(KLAYOUT_DRC)/$$deck -rd input=$(CURDIR)/$(LAYOUT) -rd topcell=hacro_csa -rd run_mode=flat \
	    -rd threads=1 -rd no_recommended=false -rd report=$(CURDIR)/build/layout/drc/$$name.lyrdb \
	    -rd log=$(CURDIR)/build/layout/drc/$$name.log >build/layout/drc/$$name.out 2>&1; \
	  grep -q "completed" build/layout/drc/$$name.out && ! grep -q "ERROR" build/layout/drc/$$name.out || \
	    { echo "$$deck did not finish; see build/layout/drc/$$name.out"; exit 1; }; \
	done
	$(PYTHON) scripts/drc_count.py build/layout/drc/ihp-sg13g2.lyrdb build/layout/drc/sg13g2_maximal.lyrdb

# Magic's extraction against the xschem netlist in netgen. The schematic's meanders give one
# stripe's l and the bends b, which netgen does not read, so their l becomes the whole length.
# Dummies with all four terminals on one net are left out, as netgen would count them.
lvs: $(LAYOUT) build/xschem/hacro_csa.spice
	cd build/layout && EXTRACT_MODE=lvs magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >lvs.log 2>&1
	awk '!($$1 ~ /^X/ && $$6 ~ /^sg13_hv_/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5)' \
	  build/layout/lvs/hacro_csa.spice >build/layout/lvs/layout.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/hacro_csa.spice | \
	  awk '/ rppd / { b = 0; for (i = 1; i <= NF; i++) if ($$i ~ /^b=/) b = substr($$i, 3) + 0; \
	    if (b > 0) for (i = 1; i <= NF; i++) if ($$i ~ /^l=/) { v = substr($$i, 3); \
	      if (v ~ /u$$/) v = substr(v, 1, length(v) - 1) * 1e-6; $$i = "l=" v * (b + 1) } } { print }' \
	  >build/layout/lvs/schematic.spice
	cd build/layout/lvs && netgen -batch lvs "layout.spice hacro_csa" "schematic.spice hacro_csa" \
	  ../../../layout/lvs_setup.tcl report.txt >netgen.log 2>&1
	@grep -q "^Final result: Circuits match uniquely" build/layout/lvs/report.txt || \
	  { echo "LVS: no match; see build/layout/lvs/report.txt"; exit 1; }
	@echo "LVS: circuits match uniquely (build/layout/lvs/report.txt)"

# Magic's extraction with wiring capacitance and no resistance, for ngspice with the kit's models.
# The hv models add gate fringe capacitance unless pre_layout=0, and the extraction carries it.
# Magic gives each resistor body a node that touches capacitors alone, and with those ngspice
# finds no operating point, so their capacitors (about 170 fF to VSS for each filter meander)
# are left out.
pex: $(LAYOUT)
	cd build/layout && EXTRACT_MODE=pex magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl >pex.log 2>&1
	sed -e '/ sg13_hv_[np]mos / s/$$/ pre_layout=0/' build/layout/pex/hacro_csa.spice | \
	  awk 'NR == FNR { if ($$1 ~ /^X/) for (i = 2; i <= NF && $$i !~ /=/; i++) used[$$i] = 1; next } \
	    !($$1 ~ /^C/ && !($$2 in used && $$3 in used))' build/layout/pex/hacro_csa.spice - \
	  >build/layout/hacro_csa_pex.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/layout/
	cd build/layout && PDK=ihp-sg13g2 ngspice -b ../../layout/pex_op.sp >pex_op.log 2>&1
	@grep -q "^out_dc_v" build/layout/pex_op.log && ! grep -q "^Error" build/layout/pex_op.log || \
	  { echo "ngspice did not simulate the extracted netlist; see build/layout/pex_op.log"; exit 1; }
	@grep "^out_dc_v" build/layout/pex_op.log

doc/hacro_csa_layout.png: $(LAYOUT) scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$(LAYOUT) -rd png=$@

clean:
	rm -rf build
