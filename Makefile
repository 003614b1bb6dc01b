# Galmo channel: simulations, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/galmo.toml
MODE ?= fast
VIN ?= 0.40
CORNERS ?= tt,ss_cold,ff_hot

mode_bit = $(if $(filter fast,$(MODE)),0,$(if $(filter fine,$(MODE)),1,$(error MODE must be fast or fine)))

RTL := rtl/galmo_controller.sv
COSIM := build/rtl/galmo_cosim.vvp

.PHONY: all rtl typ test unit corners mc signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): benches/galmo_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/galmo_cosim.sv $(RTL)

# one conversion on transistors at the typical corner
typ: rtl
	signoff sim $(CONFIG) convert_typ --corner tt --at vin=$(VIN) --at mode=$(mode_bit) --out build/typ
	@tclsh scripts/typ_report.tcl build/typ/spec/convert_typ

unit: rtl
	tclsh tests/all.tcl

test: unit
	signoff run $(CONFIG)

corners: rtl
	for bench in integrator1 loss1 transfer convert_typ convert_fine; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNERS) || exit 1; \
	done

mc: rtl
	signoff sim $(CONFIG) offset1 --corner tt --samples 30

clean:
	rm -rf build
