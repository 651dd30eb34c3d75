# the interpreter that scripts/setup.sh fills; signoff's bench commands find it first on PATH
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PYTHON := $(CURDIR)/.venv/bin/python3
MAKEFLAGS += -j$(shell nproc)
DEVICES := nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt
TABLE_CORNERS := tt_27 ss_-40 ss_85 ff_85 ff_-40
TABLES := $(foreach c,$(TABLE_CORNERS),$(foreach d,$(DEVICES),build/tables/$(c)/$(d).csv))
DELAYS := $(foreach c,$(TABLE_CORNERS),build/tables/$(c)/delay.csv)

.PHONY: all setup tables response rate test crossings mismatch trim-transfer cheb5-psrr cheb5-trim swing lot clean gds picture flow flow-picture logic
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: tables

setup:
	scripts/setup.sh

# the filter at typical: sampled-data response, then the transistor record of 1 and 12 kHz
response: setup all gds logic
	$(PYTHON) sizing/ladder.py
	signoff sim signoff/ladder.toml passband --corner tt

# CPU seconds per simulated millisecond of the whole-filter transient at tt, side by side with the
# same bench of BASE in a worktree (782473d holds the trim path before it was made lean); BASE= alone
# times this tree only. LOAD=1 BASE=f2a0911 runs that commit's passband on every core at once, the
# loaded reading that scales CI's CPU to the budget's machine.
BASE := 782473d

rate: setup gds logic
	scripts/rate.sh $(if $(LOAD),--load) $(BASE)

# pytest, then every configuration's sign-off side by side, then what is still open
test: setup all gds logic
	$(PYTHON) -m pytest -q tests
	status=0; scripts/signoff_all.sh $(CONFIGS) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Outside CI: each block's shortest bench once at every crossing of sweeps/crossings.toml, then
# doc/crossings.md. A subset runs with, for example, make crossings CROSSINGS=ss_hot_low BENCHES=tg.
CROSSINGS := ss_cold_typ ss_hot_low ff_hot_low ff_cold_high ss_cold_rc_low ff_hot_rc_high
BENCHES := tg phase_gen ota stability trim_dac trim_path common_mode
JOBS := 2
# the commit that a page generated from a run names, marked when the tree holds uncommitted changes
COMMIT = $(shell git describe --always --dirty)

crossings: setup logic
	@mkdir -p build/crossings
	rm -f build/crossings/*.status
	for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $(BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1; echo $$? > build/crossings/$$corner.status; \
	  tail -n 1 build/crossings/$$corner.log; \
	done
	$(PYTHON) scripts/crossings.py --corners "$(CROSSINGS)" --benches "$(BENCHES)" --commit $(COMMIT) doc/crossings.md

# Outside CI: supply rejection and the trim over mismatch samples at ss_cold, with seeds that CI
# never draws (--seed 1 gives 10001 onwards, CI's are 1 to 4), then doc/mismatch.md
SAMPLES := 30
MISMATCH := signoff sim signoff/ladder.toml psrr trim --corner ss_cold --samples $(SAMPLES) --seed 1

mismatch: setup gds logic
	@mkdir -p build
	$(MISMATCH) -j $(JOBS) --out build/mismatch > build/mismatch.log 2>&1; status=$$?; \
	tail -n 3 build/mismatch.log; \
	$(PYTHON) scripts/mismatch.py --samples $(SAMPLES) --command "$(MISMATCH)" --status $$status --commit $(COMMIT) doc/mismatch.md

# Outside CI: the fifth-order variant's supply rejection over its 4 mismatch samples at ss_cold (seeds
# 1 to 4, as a row of signoff/cheb5.toml would draw them), which its CI budget cannot carry, then
# doc/cheb5_psrr.md
CHEB5_PSRR := signoff sim sweeps/cheb5_psrr.toml psrr --corner ss_cold --samples 4

cheb5-psrr: setup logic
	@mkdir -p build
	$(CHEB5_PSRR) -j 4 --out build/cheb5_psrr > build/cheb5_psrr.log 2>&1; status=$$?; \
	tail -n 3 build/cheb5_psrr.log; \
	$(PYTHON) scripts/cheb5_psrr.py --samples 4 --command "$(CHEB5_PSRR)" --status $$status --commit $(COMMIT) doc/cheb5_psrr.md

# Outside CI: the trim path on tt devices at -40, 27 and 85 C, for the datasheet's trim transfer
TRANSFER := tt_cold tt tt_hot

trim-transfer: setup
	@mkdir -p build/trim_transfer
	for corner in $(TRANSFER); do \
	  signoff sim sweeps/trim_transfer.toml trim_path --corner $$corner --out build/trim_transfer/$$corner \
	    > build/trim_transfer/$$corner.log 2>&1 || exit 1; tail -n 4 build/trim_transfer/$$corner.log | head -n 1; \
	done
	$(PYTHON) scripts/trim_transfer.py build/trim_transfer doc/data/trim_transfer.csv --corners "$(TRANSFER)"

# Outside CI: the fifth-order variant's production trim over CI's 4 mismatch samples at ff_hot, one
# sample a core, then doc/cheb5_trim.md. About 3,800 CPU s (2,946 s at 8.2 ms a sample before its hold windows were lengthened), which the variant's CI budget can't carry.
CHEB5_TRIM := signoff sim sweeps/cheb5_trim.toml trim --corner ff_hot --samples 4 -j 4 --out build/cheb5_trim

cheb5-trim: setup logic
	@mkdir -p build
	$(CHEB5_TRIM) > build/cheb5_trim.log 2>&1; status=$$?; \
	tail -n 3 build/cheb5_trim.log; \
	$(PYTHON) scripts/cheb5_trim.py --samples 4 --command "$(CHEB5_TRIM)" --status $$status --commit $(COMMIT) doc/cheb5_trim.md

# Outside CI: the passband deck from 1 Vpp differential in steps of 0.25 Vpp at each corner, two levels
# at a time, until THD on the held samples passes 1%, then doc/swing.md, the levels in
# doc/data/swing.csv and the interpolated 1% level of each corner in doc/data/swing_limit.csv
SWING_CORNERS := tt ss_cold ff_hot

swing: setup gds logic
	$(PYTHON) scripts/swing.py --corners "$(SWING_CORNERS)" -j $(JOBS) doc/data/swing.csv doc/data/swing_limit.csv doc/swing.md

# Outside CI: the production trim of a simulated lot of 1,000 parts on the real-number model, with
# the model's parameters from its bench at tt and the OTA offsets drawn from the mismatch runs' spread
lot: setup gds
	signoff sim signoff/ladder.toml model --corner tt --out build/lot/model > build/lot.log 2>&1 || (cat build/lot.log; exit 1)
	$(PYTHON) scripts/lot.py --params build/lot/model/spec/model/tt/model_parameters.txt --folder build/lot/run

tables: $(TABLES) $(DELAYS)
$(TABLES) $(DELAYS): | setup

# gate delays for the phase generator
build/tables/%/delay.csv: tables/delay.py
	@mkdir -p $(dir $@)
	$(PYTHON) tables/delay.py $(subst _, ,$*) $@

# build/tables/CORNER_TEMP/DEVICE.csv
build/tables/%.csv: tables/gmid.py tables/gmid.sp.in
	@mkdir -p $(dir $@)
	$(PYTHON) tables/gmid.py $(notdir $*) $(subst _, ,$(patsubst %/,%,$(dir $*))) $@

# the drawn core: Magic's resistor generator, then the floorplan script
gds: build/gds/integ2.gds

build/magic/res_high_po_0p69.gds: layout/devices.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl $(dir $@) > $(dir $@)devices.log 2>&1
	test -f $@

build/gds/integ2.gds: layout/integ2.py build/magic/res_high_po_0p69.gds | setup
	$(PYTHON) layout/integ2.py $@

# ladder_ctrl on the kit's standard cells: the synthesised netlist, compiled for d_cosim (the
# whole-filter benches) and written as a SPICE subcircuit of the cells' transistors (start-up, power)
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC := build/logic/ladder_ctrl.spice build/logic/ladder_ctrl_cosim.vvp build/logic/ladder_ctrl_cosim.model

logic: $(LOGIC)

build/logic/ladder_ctrl.json build/logic/ladder_ctrl.v &: rtl/ladder_ctrl.sv scripts/synth_logic.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/ladder_ctrl.spice: build/logic/ladder_ctrl.json scripts/logic_spice.py | setup
	$(PYTHON) scripts/logic_spice.py $< $(CELLS_HD)/spice/sky130_fd_sc_hd.spice $@

# The model line names the compiled netlist by its full path, because ngspice runs in each bench's own
# folder.
build/logic/ladder_ctrl_cosim.vvp build/logic/ladder_ctrl_cosim.model &: benches/ladder_ctrl_cosim.sv build/logic/ladder_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ladder_ctrl_cosim -o build/logic/ladder_ctrl_cosim.vvp $^ \
	  $(CELLS_HD)/verilog/primitives.v $(CELLS_HD)/verilog/sky130_fd_sc_hd.v
	printf '%s\n' '* written by make logic' \
	  '.model ladder_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$(CURDIR)/build/logic/ladder_ctrl_cosim.vvp"]' \
	  > build/logic/ladder_ctrl_cosim.model

# the picture in doc/layout.md, committed with its script
picture: build/gds/integ2.gds
	klayout -zz -r doc/layout_png.py -rd gds=build/gds/integ2.gds -rd out=doc/integ2.png -rd style=core -rd size=900

# ladder_ctrl through the stock flow into build/flow, and the picture of the routed block
FLOW_GDS := build/flow/results/sky130hd/ladder_ctrl/base/6_final.gds

flow: $(FLOW_GDS)

$(FLOW_GDS): rtl/ladder_ctrl.sv $(wildcard flow/*) | setup
	flow/run.sh build/flow

flow-picture: $(FLOW_GDS)
	klayout -zz -r doc/layout_png.py -rd gds=$(FLOW_GDS) -rd out=doc/ladder_ctrl.png -rd style=routed -rd size=600

clean:
	rm -rf build
