# Hacro build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := hacro_bias hacro_vcm hacro_csa hacro_gain hacro_demod hacro_lpf hacro_driver hacro_clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists channel test unit signoff pending records crossings blocks budget nodesets channel-nodesets clean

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

signoff: netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists unit signoff pending

# operating-point guess of the channel benches, from each block's own operating point
NODESET_CORNERS := tt ss_cold ff_hot
OP_BENCHES := op_bias op_vcm op_driver op_csa op_gain op_demod op_lpf clock_state
nodesets: netlists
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
channel-nodesets: netlists
	@set -e; for corner in $(NODESET_CORNERS); do \
	  for bench in $(OP_BENCHES); do \
	    signoff sim records/hacro_records.toml $$bench --corner $$corner --out build/records/$$corner/$$bench; \
	  done; \
	  $(PYTHON) scripts/nodesets.py build/records $$corner benches/nodeset_$$corner.inc; \
	done

# block benches at one corner: make blocks CORNER=ss_cold
CORNER ?= tt
BLOCK_BENCHES := csa_open csa_pseudo_r gain_room gain_ratio amps_tran amps_ac amps_noise clockgen settle_timer
blocks: netlists
	@set -e; for bench in $(BLOCK_BENCHES); do signoff sim records/blocks.toml $$bench --corner $(CORNER); done

budget:
	$(PYTHON) scripts/budget.py

# runs kept outside CI; copy their figures into doc/records.rst
records: netlists
	signoff sim records/hacro_records.toml old_start --corner ss_cold
	signoff sim records/hacro_records.toml power_up_slow --corner ss_cold
	signoff sim records/hacro_records.toml power_up_late_clock --corner tt

# transfer bench with the passives of one extreme and the transistors of the other, and its copy with a 5 ns step cap
# Both --at values are given because the crossing rows of signoff/hacro.toml would otherwise add runs at 3.0 V and 85 C.
crossings: netlists
	@status=0; \
	signoff sim records/hacro_records.toml transfer --corner ss_cold_bcs --at vdd=3.0 --at temp=-40 -j 1 --out build/records/ss_cold_bcs/transfer || status=1; \
	signoff sim records/hacro_records.toml transfer --corner ff_hot_wcs --at vdd=3.6 --at temp=85 -j 1 --out build/records/ff_hot_wcs/transfer || status=1; \
	signoff sim records/hacro_records.toml transfer_fine_step --corner ss_cold_bcs,ff_hot_wcs -j 1 --out build/records/crossings/transfer_fine_step || status=1; \
	exit $$status

clean:
	rm -rf build
