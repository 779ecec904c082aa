PYTHON ?= python3
CONFIG := signoff/phase_adc.toml
CONFIGS := $(CONFIG) $(sort $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)))
STAMP := build/.installed
RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv
DRAWN := pvcn comparator
comma := ,
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all gfsk test logic layout crossings offset200 offset-levels powerup pictures install clean

all: gfsk

install: $(STAMP)

$(STAMP): requirements.txt
	command -v iverilog >/dev/null && command -v ngspice >/dev/null || \
	  { apt-get update -qq && apt-get install -y -qq iverilog ngspice; }
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

logic: build/sar_cosim.vvp

build/sar_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

layout: $(DRAWN:%=build/layout/%.gds)

# magic writes the generated device cells beside the script's working folder, so it runs in a folder of its own
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< $(CURDIR)/$@ </dev/null

gfsk: install logic layout
	signoff sim $(CONFIG) gfsk --corner tt

test: install logic layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# runs outside CI, whose results go into the design notes
crossings: install logic layout
	signoff run signoff/crossings/crossings.toml

offset200: install logic
	signoff sim $(CONFIG) offset --corner tt --samples 200

offset-levels: install layout
	signoff run signoff/mismatch/mismatch.toml

powerup: install logic layout
	signoff run signoff/powerup/powerup.toml

# the layout pictures of the datasheet
pictures: layout
	QT_QPA_PLATFORM=offscreen klayout -zz -r layout/render.py -rd names=$(subst $(eval) ,$(comma),$(DRAWN))

clean:
	rm -rf build
