# Espalto build and checks

CELLS := espalto_bias espalto_input_stage espalto_second_stage espalto_cmfb espalto_rrl espalto_feedback
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/espalto.toml
PYTHON ?= python3
BENCH ?= gain
CORNER ?= tt

.PHONY: all netlists layout test typical sim signoff check pending clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf; HOME/.xschem must exist or xschem can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Draw the input stage with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/espalto_input_stage.gds

layout: $(LAYOUT)

$(LAYOUT): layout/espalto_input_stage.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/espalto_input_stage.log 2>&1 \
		|| { tail -20 build/layout/espalto_input_stage.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	@grep 'espalto_input_stage:' build/layout/espalto_input_stage.log

test:
	$(PYTHON) -m pytest -q tests

# Run every bench of the whole circuit at typical and print its figures
typical: netlists
	@status=0; for bench in gain chop noise bw stab wake supply; do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; exit $$status

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Sign off every configuration in signoff/, then list what is still open
# The configurations run side by side, so that none waits for another to end. Each log
# is printed whole when all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@mkdir -p build/logs && rm -f build/logs/*.log build/logs/*.rc
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config (log in build/logs/$$name.log)"; \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
		[ "$$rc" = 0 ] || { echo "signoff run $$config exited with $$rc"; status=1; }; \
	done; exit $$status

check: test signoff pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
