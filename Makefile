# Galmo channel: simulations, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/galmo.toml
MODE ?= fast
VIN ?= 0.40
CORNERS ?= tt,ss_cold,ff_hot
JOBS ?= $(shell nproc)

mode_bit = $(if $(filter fast,$(MODE)),0,$(if $(filter fine,$(MODE)),1,$(error MODE must be fast or fine)))

RTL := rtl/galmo_controller.sv
COSIM := build/rtl/galmo_cosim.vvp

.PHONY: all rtl core-gds typ test unit corners mc crossed core plots results cost model-check sndr-long clean

all: rtl core-gds

rtl: $(COSIM)

# The drawn first integrator; the benches of both configurations simulate its extraction
INT1_GDS := build/core/galmo_int1.gds
core-gds: $(INT1_GDS)

$(COSIM): benches/galmo_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/galmo_cosim.sv $(RTL)

# one conversion on transistors at the typical corner
typ: all
	signoff sim $(CONFIG) convert_typ --corner tt --at vin=$(VIN) --at mode=$(mode_bit) --out build/typ
	@tclsh scripts/typ_report.tcl build/typ/spec/convert_typ

# the cost and results tables read their records with tcllib's json and csv
unit: all
	echo 'package require json; package require csv' | tclsh >/dev/null 2>&1 || \
	    (apt-get update && apt-get install -y tcllib)
	tclsh tests/all.tcl

test: unit
	signoff run signoff/int1.toml
	signoff run $(CONFIG)

corners: all
	for bench in integrator1 packet_sweep integrator2 loss1 transfer convert_typ convert_fine; do \
	    signoff sim $(CONFIG) $$bench --corner $(CORNERS) || exit 1; \
	done

# offset over 30 seeds, then the common-mode hold of a fast conversion over 10 seeds a corner
mc: all
	signoff sim $(CONFIG) offset1 --corner tt --samples 30 --out build/mc/offset1 -j $(JOBS)
	signoff sim sweeps/mc.toml convert_typ --corner $(CORNERS) --samples 10 --out build/mc/cm_hold -j $(JOBS)

# each block's shortest bench at the crossings of process, supply, temperature and passives
CROSSED := ss_cold_1v98,ff_hot_1v62,ss_rc_low,ff_rc_high,sf_cold,fs_cold,sf_hot,fs_hot,tt_cold,tt_hot
CROSSED_BENCHES := integrator1 integrator2 follower latch quant controller_smoke

crossed: all
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --out build/crossed -j $(JOBS)

# the model against the transistors on the seven-point fast transfer, at tt
# signoff's status (non-zero on a missed row) is kept, after the report
model-check: all
	signoff sim $(CONFIG) transfer --corner tt --out build/model-check; status=$$?; \
	tclsh scripts/long_report.tcl model-check build/model-check/spec/transfer/tt && exit $$status

# SNDR against amplitude and the fine-mode DNL on the model at each corner, into doc/
sndr-long: all
	signoff sim $(CONFIG) sndr_long --corner $(CORNERS) --out build/sndr-long -j 3
	tclsh scripts/long_report.tcl sndr-long build/sndr-long/spec/sndr_long doc \
	    "make sndr-long of $$(git describe --always --dirty 2>/dev/null || echo an unversioned tree)"

# drawn first integrator: the layout script, then DRC, LVS and C extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core: $(INT1_GDS)
	signoff run signoff/int1.toml --only drc,lvs,pex -j 1

# Magic exits 0 after a script error, so the rule checks for the GDS itself.
# integrator1 values the drawn C1, C2 and C_int from the include written beside the GDS
$(INT1_GDS): layout/galmo_int1.tcl circuits/galmo_int1.spice scripts/drawn_caps.tcl
	mkdir -p $(dir $@)
	rm -f $@
	tclsh scripts/drawn_caps.tcl circuits/galmo_int1.spice > $(dir $@)galmo_int1_drawn.tmp
	mv $(dir $@)galmo_int1_drawn.tmp $(dir $@)galmo_int1_drawn.inc
	$(MAGIC) layout/galmo_int1.tcl < /dev/null > $(dir $@)magic.log 2>&1
	@test -f $@ || (grep -i -B2 error $(dir $@)magic.log; exit 1)

# datasheet figures from the files the runs leave, for example
# make plots RUN="sign-off run of 3f2a1c0, first stage extracted"
PLOT_SPEC := build/signoff/galmo/spec
AMPLITUDE_RUN ?= $(RUN)

plots:
	command -v gnuplot >/dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	tclsh scripts/plots.tcl -out doc -run "$(RUN)" -amplitude-run "$(AMPLITUDE_RUN)" \
	    -transfer $(PLOT_SPEC)/transfer/tt/transfer.csv \
	    -spectrum $(PLOT_SPEC)/sndr/tt/spectrum_fine.csv \
	    -amplitude doc/sndr_amplitude.csv \
	    -dnl $(PLOT_SPEC)/sndr/tt/dnl.csv

# processor time of every run of both sign-off configurations, into doc/cost.rst
cost:
	tclsh scripts/cost_table.tcl -o doc/cost.rst "$(RUN)" build/signoff/galmo build/signoff/int1

# the datasheet's table of rows from the same run's values.csv
results:
	tclsh scripts/results_table.tcl signoff/galmo.limits.toml $(PLOT_SPEC)/values.csv "$(RUN)" > build/results.rst
	mv build/results.rst doc/results.rst

clean:
	rm -rf build
