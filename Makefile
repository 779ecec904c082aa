PYTHON ?= python3
CONFIG := signoff/phase_adc.toml
STAMP := build/.installed
RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv

.PHONY: all gfsk test logic install clean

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

gfsk: install logic
	signoff sim $(CONFIG) gfsk --corner tt
	@cat build/signoff/phase_adc.sim.gfsk/spec/gfsk/tt/post.log

test: install logic
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
