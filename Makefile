SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON ?= python3
ROOT := $(CURDIR)

CELLS := ladder bias sampler preamp latch phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists render comparator_png encoder flow encoder_png layout slice pex layout_png records test demo signoff block clean
all: netlists encoder layout slice pex

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o $(ROOT)/build/xschem -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# every leaf cell as SVG and PNG in build/render
SHEETS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
render:
	@mkdir -p build/render $(HOME)/.xschem
	@command -v rsvg-convert >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq librsvg2-bin; }
	for cell in $(SHEETS); do \
	  xschem -q -x --rcfile cells/xschemrc --svg --plotfile $(ROOT)/build/render/$$cell.svg cells/$$cell.sch || exit 1; \
	  rsvg-convert -w 2800 build/render/$$cell.svg -o build/render/$$cell.png || exit 1; \
	done

# the comparator's figure in the datasheet, redrawn after a schematic change
comparator_png: render
	$(PYTHON) doc/comparator_figure.py build/render doc/comparator.png 1600

# drawn cells, one magic script each
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl > build/layout/$*.magic.log 2>&1 || { tail -20 build/layout/$*.magic.log; exit 1; }
	$${PYTHON_EXE:-$(PYTHON)} layout/extblock.py build/layout/$*_magic.gds $@

# the row of three slices reads the slice's own GDS
build/layout/slice_row.gds: build/layout/slice.gds

# the pictures in the documentation, redrawn with make layout_png after a layout change
layout_png: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KIT)/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/render.py build/layout/$$cell.gds doc/$${cell}_layout.png 1000 || exit 1; \
	done

slice: build/slice/slice.spice

build/slice/slice.spice: spice/slice.spice build/xschem/sampler.spice build/xschem/preamp.spice build/xschem/latch.spice
	@mkdir -p build/slice
	cat $^ > $@

# signoff's extraction of each drawn cell, which the converter's benches simulate unchanged
pex: $(patsubst %,build/extracted/%.spice,$(filter-out slice_row,$(DRAWN)))

build/extracted/slice.spice: build/layout/slice.gds build/slice/slice.spice
	signoff extract signoff/slice.toml slice

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml $*

encoder: build/encoder/encoder.spice build/encoder/encoder.v

build/encoder/encoder.spice build/encoder/encoder.v &: rtl/encoder.sv synth/encoder.ys synth/encoder_drive.sv synth/write_spice.py
	@mkdir -p build/encoder
	ln -sf $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/encoder/stdcell.lib
	yosys -q -l build/encoder/yosys.log -s synth/encoder.ys
	$(PYTHON) synth/write_spice.py build/encoder/encoder.json $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# the encoder through the kit's OpenROAD flow, as the encoder_flow bench runs it
flow:
	$(PYTHON) benches/encoder_flow.py build/encoder_flow

# the routed encoder's picture in the documentation, from the last make flow
encoder_png:
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} flow/render.py build/encoder_flow/flow/results/ihp-sg13g2/encoder/base/6_final.gds doc/encoder_layout.png 600

# block benches: make block BENCH=phases_timing CORNER=typ
CORNER ?= typ
block:
	@test -n "$(BENCH)" || { echo "BENCH is not set"; exit 1; }
	@rm -rf build/blocks/$(BENCH)-$(CORNER) && mkdir -p build/blocks/$(BENCH)-$(CORNER)
	@cat benches/blocks/corners/$(CORNER).spice > build/blocks/$(BENCH)-$(CORNER)/corner.spice
	@{ grep '^osdi' $(KIT)/libs.tech/ngspice/.spiceinit | sed 's|$$PDK_ROOT/$$PDK|$(KIT)|'; \
	   echo "set num_threads=1"; \
	   echo "setcs sourcepath = ( \$$sourcepath $(ROOT) $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell/spice )"; \
	 } > build/blocks/$(BENCH)-$(CORNER)/.spiceinit
	cd build/blocks/$(BENCH)-$(CORNER) && ngspice -b $(ROOT)/benches/blocks/$(BENCH).sp 2>&1 | tee run.log

# the converter on a staircase through every code centre, typical corner
demo: all
	signoff sim signoff/flash4.toml function --corner typ
	@cat build/signoff/flash4.sim.function/spec/function/typ/post.log

# runs outside the sign-off, each in its own folder under build/records: a larger input source,
# a sine near Nyquist, and power-down released in 25 ps steps through a clock edge
records: all
	for corner in typ fast; do \
	  for source in 50 200; do \
	    signoff sim signoff/flash4.toml function sine --corner $$corner --at rsource=$$source -j 2 --out build/records/source$$source-$$corner || echo "records: a row missed or a run failed at $$corner, $$source ohm"; \
	  done; \
	done
	for corner in slow fast; do \
	  signoff sim signoff/flash4.toml wake --corner $$corner --at edge_sweep=1 -j 1 --out build/records/wake_edge-$$corner || echo "records: a row missed or a run failed at $$corner"; \
	done

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/flash4.toml

clean:
	rm -rf build
