# sarcoilrelay: inductive-coupling relay PHY on ASAP7

SHELL := /bin/bash
PYTHON := build/venv/bin/python
export PYTHONPATH := $(CURDIR)
CORNER ?= tt_0p70v_25c

CELLS := tx_pulse tx_hbridge rx_frontend rx_sampler rx_trim rx_srlatch dly_stage clk_split dqs_hyst dqs_trim
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: window-aggressor all venv netlist channel channel-check test signoff check corner-name lane window benches \
	txcoil sampler delayline hyst sharedtx offset dqstrim logic logic-synth flow plots crossed wires clean

all: netlist

venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# xschem can exit 0 with no netlist, or drop a device whose symbol it misses
netlist: $(NETLISTS)
build/xschem/%.spice: cells/%.sch cells/%.sym $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@want=$$(grep -c '^C {asap7/' $<); got=$$(grep -c '^N' $@); \
	  [ "$$want" = "$$got" ] || { echo "$@: $$got devices netlisted of $$want drawn"; rm -f $@; exit 1; }

# the channel SPICE is generated and committed; CI regenerates it and compares
channel: venv
	$(PYTHON) -m sarcoilrelay.channel

channel-check: venv
	$(PYTHON) -m sarcoilrelay.channel --out build/channel
	diff -q build/channel/lane_ch.sp spice/channel/lane_ch.sp

test: venv netlist
	$(PYTHON) -m pytest -q tests

signoff: venv netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: channel-check test signoff

CORNERS := tt_0p70v_25c ss_0p665v_95c ff_0p735v_0c ss_0p665v_0c ff_0p665v_95c ss_0p665v_95c_rc0p8 ff_0p735v_0c_rc1p2
corner-name:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER=$(CORNER); the corners are: $(CORNERS)"; exit 1;; esac

# the two-hop lane at one corner at 8 Gb/s, through signoff's own netlists
lane: corner-name venv netlist
	@echo "lane at $(CORNER), 8 Gb/s: driver taps, the model's block benches and a probe run,"
	@echo "the logic's training on the placed model, then two transistor runs of 64 and 63 bits."
	@echo "About 40 minutes on two cores; logs and decks land in build/lane/$(CORNER)."
	signoff sim signoff/relay.toml lane --corner $(CORNER) --at rate_gbps=8 --out build/lane/$(CORNER)

# the second hop's window at one corner through signoff's own netlists, as CI runs it; at slow
# signoff also runs the stretch point with every wire load doubled
window: corner-name venv netlist
	@echo "window at $(CORNER): the model's block benches and a probe run, then die 2's codes at each"
	@echo "edge of the window on four workers, 5 to 10 minutes on an idle machine;"
	@echo "runs land in build/window/$(CORNER)."
	signoff sim signoff/relay.toml window --corner $(CORNER) --out build/window/$(CORNER)

# the second hop's window at slow with the aggressor quiet and at the model's best phase, outside
# signoff, each on four workers (with make -j2 side by side, about 8 cores for 20 minutes); beside the
# sign-off run at the worst phase they give the aggressor's share. Every log ends with the bench's
# exit status, failures included.
AGGRESSOR_CORNER := ss_0p665v_95c
window-aggressor: build/window_aggressor/quiet.log build/window_aggressor/best.log
build/window_aggressor/%.log: | venv netlist
	@mkdir -p build/window_aggressor
	@$(PYTHON) benches/window.py $(AGGRESSOR_CORNER) --aggressor $* > $@.part 2>&1; \
	  echo "exit_status = $$?" >> $@.part; mv $@.part $@; tail -n 1 $@

# block benches, outside signoff
txcoil sampler delayline hyst sharedtx offset dqstrim: corner-name venv netlist
	$(PYTHON) benches/$@.py $(CORNER)

# the logic's cocotb cases on the typical model and its reset test, then a generic synthesis
logic: venv
	$(PYTHON) benches/logic.py

logic-synth: venv
	$(PYTHON) -m sarcoilrelay.logic build/logic/synth

# the die's logic through the stock OpenROAD flow and its timing at slow and fast, as CI runs it,
# then the flow's picture of the routed logic for the documents
flow: venv
	$(PYTHON) benches/flow.py
	$(PYTHON) -m sarcoilrelay.flow build/work/tt_0p70v_25c/flow doc/plots/routed_logic.png

# the datasheet's eyes (transistor lane), margin scan (model) and training trace (logic bench), all
# at typical
plots: venv netlist
	$(PYTHON) -m sarcoilrelay.plots

# each block's shortest bench at the crossed corners, once, outside signoff; every log ends with
# the bench's exit status, failures included
CROSSED := ss_0p665v_0c ff_0p665v_95c ss_0p665v_95c_rc0p8 ff_0p735v_0c_rc1p2
CROSSED_BENCHES := txcoil sampler delayline hyst
CROSSED_LOGS := $(foreach corner,$(CROSSED),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench)@$(corner).log))

crossed: $(CROSSED_LOGS)
build/crossed/%.log: | venv netlist
	@mkdir -p build/crossed
	@$(PYTHON) benches/$(word 1,$(subst @, ,$*)).py $(word 2,$(subst @, ,$*)) > $@.part 2>&1; \
	  echo "exit_status = $$?" >> $@.part; mv $@.part $@; tail -n 1 $@

# every sampling margin at slow with each wire load doubled, beside it as drawn, on four cores at
# most; writes doc/wire_load_table.rst and doc/plots/wire_margins.png, logs in build/wires
wires: venv netlist
	$(PYTHON) -m sarcoilrelay.wires

clean:
	rm -rf build
