CONFIG := signoff/concorr.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := bias we_buffer commutator tia_amp gain_ladder
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: demo test unit layout pictures signoff multiplier-offset datasheet model

demo:
	signoff sim $(CONFIG) function --corner typical

unit:
	python3 -m pytest -q tests

# the Verilog-A model, which the model benches load with pre_osdi
model: build/model/concorr.osdi

build/model/concorr.osdi: model/concorr.va
	mkdir -p build/model
	openvaf $< -o $@

# each script draws its block from the kit's generators and writes build/layout/BLOCK.gds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/row.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< </dev/null >$*.log 2>&1 || { tail -n 30 $*.log; exit 1; }
	test -s $@

# the committed layout pictures in doc/, remade from the built GDS
pictures: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; done

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# block sweep, outside CI
multiplier-offset:
	python3 -m measure.multiplier_offset

# the datasheet's plots and tables from a sign-off run, such as
# make datasheet BUILD=build/signoff RUN="the CI run on commit 0bfbd4b"
BUILD ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"...\""; exit 1; }
	python3 -m doc.plots $(BUILD) --run "$(RUN)"
