CONFIG := signoff/concorr.toml
# the crossings run outside CI, as the specification runs them (make crossings-run)
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
DRAWN := bias we_buffer commutator tia_amp gain_ladder multiplier integrator offset_dac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: demo python-packages test unit layout pictures signoff multiplier-offset multiplier-headroom crossings-run datasheet crossings logic flow model linearity

# the function bench simulates the drawn blocks from their GDS, and its measurement imports numpy
demo: python-packages layout
	signoff sim $(CONFIG) function --corner typical

python-packages:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy

unit:
	python3 -m pytest -q tests

# the Verilog-A model, which the model benches load with pre_osdi
model: build/model/concorr.osdi

build/model/concorr.osdi: model/concorr.va
	mkdir -p build/model
	openvaf $< -o $@

# each script draws its block from the kit's generators and writes build/layout/BLOCK.gds
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl layout/row.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< </dev/null >$*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	test -s $@

# Magic's extraction with parallel fingers merged, which the drawn blocks' configurations and the
# channel simulate; signoff extract runs without the merged netlist, which it would otherwise check
build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py signoff/%.toml
	signoff extract signoff/$*.toml -D merged= >/dev/null
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# gate-level sequencer: Yosys maps the RTL on the kit's cells and logic/netlist.py writes it as SPICE
# with the cells' power pins and the kit's cell netlists
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY_TT := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
logic: build/logic/sequencer.spice

build/logic/sequencer.json: rtl/sequencer.sv Makefile
	mkdir -p build/logic
	yosys -q -l build/logic/synthesis.log -p "read_liberty -lib $(LIBERTY_TT); read_slang $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(LIBERTY_TT); abc -liberty $(LIBERTY_TT); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/CLK; clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A; opt_clean -purge; check -assert; stat -liberty $(LIBERTY_TT); write_json $@"

build/logic/sequencer.spice: build/logic/sequencer.json logic/netlist.py
	python3 -m logic.netlist $< $(CELLS)/spice/sky130_fd_sc_hd.spice $@

# the stock OpenROAD flow on the sequencer, every output under build/flow
FLOW_WORK := $(CURDIR)/build/flow
flow: build/flow/results/sky130hd/sequencer/base/6_final.odb

build/flow/results/sky130hd/sequencer/base/6_final.odb: rtl/sequencer.sv flow/config.mk flow/constraint.sdc
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=2 \
	  >$(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }

# the committed layout pictures in doc/, remade from the built GDS
pictures: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; done

signoff: layout model logic flow
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# block runs outside CI: the chopped multiplier's offset at P over 40 mismatch seeds at typical and at
# each corner without mismatch, and the quad's and pair's headroom over TAP at slow_cold in both phases
multiplier-offset:
	python3 -m measure.multiplier_offset
	python3 -m measure.multiplier_offset --corners

multiplier-headroom:
	python3 -m measure.multiplier_headroom slow_cold

# every configuration's rows at the crossings of the supply, temperature and sheet ranges, outside CI
crossings-run: layout model logic flow
	signoff run signoff/crossings.toml

# the model at 26 currents and each corner, outside CI, recorded in doc/linearity.rst even when a
# corner fails; each sim empties its run folder, so its log is kept under build/linearity
LINEARITY_RUNS := build/signoff/linearity.sim.linearity/spec/linearity
linearity: model layout
	mkdir -p build/linearity
	for corner in typical slow_cold fast_hot; do \
	  signoff sim model/linearity.toml linearity --corner $$corner >build/linearity/$$corner.out 2>&1; \
	  cp $(LINEARITY_RUNS)/$$corner/command.log build/linearity/$$corner.log || true; \
	done
	python3 -m model.linearity --record doc/linearity.rst build/linearity

# the datasheet's plots and tables from a sign-off run, such as
# make datasheet BUILD=build/signoff RUN="the CI run on commit 0bfbd4b"
BUILD ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"...\""; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib
	python3 -m doc.plots $(BUILD) --run "$(RUN)"

# the crossings record's tables in doc/tables/ from a run of signoff/crossings.toml, such as
# make crossings BUILD=build/signoff RUN="the CI run on commit 0bfbd4b"
crossings:
	@test -n "$(RUN)" || { echo "name the run: make crossings RUN=\"...\""; exit 1; }
	python3 -m doc.plots $(BUILD) --run "$(RUN)" --crossings
