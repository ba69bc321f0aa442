# Espalto build and checks

CELLS := espalto_bias espalto_input_stage espalto_second_stage espalto_cmfb espalto_rrl espalto_feedback
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/espalto.toml
PYTHON ?= python3
BENCH ?= gain
CORNER ?= tt

.PHONY: all netlists layout seq cosim test typical sim signoff check pending clean

all: netlists seq cosim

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

# Synthesise the test-mode sequencer to kit cells for ngspice
# Synthesis may use only SEQ_CELLS, so every other cell of the Liberty is passed to it as
# dont_use. Each cell that the netlist uses needs a [[cell]] entry with parasitics = "c" in
# signoff/espalto.toml, or the supply bench has no model for it. abc hangs with a long TMPDIR.
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := inv_1 buf_2 nand2_1 nor2_1 and2_1 or2_1 a21oi_2 dfrtp_1 conb_1
SEQ_DONT_USE = $(addprefix -dont_use ,$(filter-out $(SEQ_CELLS:%=sky130_fd_sc_hd__%), \
	$(shell grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $(SEQ_LIBERTY) | sort -u)))

seq: build/seq/espalto_seq.spice

build/seq/espalto_seq.v: rtl/espalto_seq.sv
	@mkdir -p build/seq
	@printf '%s\n' 'read_liberty -lib $(SEQ_LIBERTY)' 'read_slang $<' 'synth -top espalto_seq -flatten' \
		'dfflibmap $(SEQ_DONT_USE) -liberty $(SEQ_LIBERTY)' \
		'abc $(SEQ_DONT_USE) -liberty $(SEQ_LIBERTY)' \
		'hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO' \
		'opt_clean -purge' 'check -assert' 'tee -q -o build/seq/cells.txt stat -liberty $(SEQ_LIBERTY)' \
		'write_verilog -noattr -noexpr $@' > build/seq/synth.ys
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s build/seq/synth.ys

build/seq/espalto_seq.spice: build/seq/espalto_seq.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py $< $@

# Compile the sequencer RTL for ngspice's d_cosim
COSIM := build/cosim/espalto_seq_cosim.vvp

cosim: $(COSIM)

$(COSIM): rtl/espalto_seq_cosim.sv rtl/espalto_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s espalto_seq_cosim -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

# Run every bench of the whole circuit at typical and print its figures
typical: netlists seq cosim
	@status=0; for bench in gain chop noise bw stab wake supply; do \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; exit $$status

sim: netlists seq cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Sign off every configuration in signoff/, then list what is still open
# The configurations run side by side, so that none waits for another to end. Each log
# is printed whole when all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout seq cosim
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
