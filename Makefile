# Telemetry delta-sigma ADC on IHP SG13G2

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/dsadc.toml

.PHONY: all netlists clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem runs started together can exit without a netlist unless undo stays in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $< >/dev/null
	@test -s $@

clean:
	rm -rf build

# integrator 1's DAC array, drawn by Magic with the kit's generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/dac_array.gds build/layout/dac_array.spice

build/layout/dac_array.gds: layout/dac_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 </dev/null
	@test -s $@

# LVS compares the drawn devices alone, so the schematic's estimated wire loads are left out here
build/layout/dac_array.spice: build/xschem/dac_array.spice
	@mkdir -p $(@D)
	grep -v -i ' cparasitic ' $< > $@

# logic inside ngspice: d_cosim runs the compiled Icarus image
LOGIC := build/logic/testmode_tester.vvp
RTL := rtl/dsadc_regs.sv rtl/dsadc_ctrl.sv

.PHONY: logic logic-sim unit-tests signoff test convert

logic: $(LOGIC)

$(LOGIC): $(RTL) benches/testmode_tester.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) benches/testmode_tester.sv

# the same tester running the six-unit sweep, for make testmode-sweep
SWEEP_LOGIC := build/logic/testmode_sweep.vvp

$(SWEEP_LOGIC): $(RTL) benches/testmode_tester.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P testmode_tester.SWEEP=1 -o $@ $(RTL) benches/testmode_tester.sv

unit-tests:
	tclsh tests/all.tcl

# Every configuration, whole, all started at once: dac_array's few minutes of checks then run
# beside dsadc's first simulations instead of before them. Each log is printed when its run
# ends, in the configurations' order; signoff/pending lists what is not met yet.
signoff: netlists logic layout
	@mkdir -p build/signoff-logs; status=0; runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; cat build/signoff-logs/$${run#*:}.log; \
	done; \
	echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

test: unit-tests signoff

# One DC conversion with the whole modulator at the typical corner. It exits 0 once the
# conversion has run and printed its error and power, whatever the figures.
VIN ?= 0.1
convert: netlists logic layout
	@echo "Converting VIN = $(VIN) FS with the whole modulator at the typical corner; this takes 15 to 20 minutes of one core, the model's block runs included."
	@mkdir -p build
	@signoff sim $(CONFIG) mod_dc --corner typical --at vin_fs=$(VIN) --out build/convert > build/convert.log 2>&1; \
	  grep -E '^(mod_dc |row (function_typical|dc_tracking|power|model_agreement),)' build/convert.log || { cat build/convert.log; echo "convert: the conversion did not finish"; exit 1; }

# Self-checking bench of the logic around the model, the logic_sim bench of signoff. It fails
# when the bench does not compile or stops before it prints its figures.
.PHONY: logic-bench logic-lockstep logic-flow

logic-bench:
	@out=$${SIGNOFF_DIR:-build/logic}; mkdir -p $$out; \
	iverilog -g2012 -o $$out/tb_dsadc_ctrl.vvp $(RTL) tb/tb_dsadc_ctrl.sv model/dsadc_model.sv || exit 1; \
	vvp -n $$out/tb_dsadc_ctrl.vvp > $$out/tb_dsadc_ctrl.log; status=$$?; cat $$out/tb_dsadc_ctrl.log; \
	test $$status -eq 0 && grep -q '^failures = ' $$out/tb_dsadc_ctrl.log && grep -q '^unknown_outputs = ' $$out/tb_dsadc_ctrl.log

# The transistor test-mode bench's tester against the logic it was written for, clock by clock
LOCKSTEP_BASE := 090a775

logic-lockstep:
	@mkdir -p build/lockstep
	git show $(LOCKSTEP_BASE):rtl/dsadc_ctrl.sv | sed 's/^module dsadc_ctrl /module dsadc_ctrl_old /' > build/lockstep/dsadc_ctrl_old.sv
	sed 's/^module testmode_tester\b/module testmode_tester_old/; s/^    dsadc_ctrl ctrl /    dsadc_ctrl_old ctrl /' \
	  benches/testmode_tester.sv > build/lockstep/testmode_tester_old.sv
	iverilog -g2012 -o build/lockstep/tb_lockstep.vvp $(RTL) tb/tb_lockstep.sv benches/testmode_tester.sv \
	  build/lockstep/testmode_tester_old.sv build/lockstep/dsadc_ctrl_old.sv
	vvp -n build/lockstep/tb_lockstep.vvp

# the logic through the stock OpenROAD flow, the logic_flow bench of signoff
logic-flow:
	tclsh scripts/logic_flow.tcl

# test-mode readings of the logic around the model, many draws
logic-sim:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_testmode.vvp $(RTL) tb/tb_testmode.sv model/dsadc_model.sv
	vvp -n build/logic/tb_testmode.vvp

# Records outside CI, failures kept: mod_dc at 0.8 FS in three mismatch samples, and at
# +-0.95 FS at the slow corner, where OTA1's swing is tightest
.PHONY: dc-records
dc-records: netlists logic
	@mkdir -p build/records
	-signoff sim records/dc_records.toml mod_dc --corner typical --at vin_fs=0.8 -j 4 --out build/records/mismatch 2>&1 | tee build/records/mismatch.log
	-signoff sim $(CONFIG) mod_dc --corner slow --at vin_fs=0.95,-0.95 -j 2 --out build/records/edge 2>&1 | tee build/records/edge.log

# One six-unit sweep with HOLD set on transistors at typical, outside CI, failures kept; about
# 90 minutes of one core (records/testmode_sweep.toml)
.PHONY: testmode-sweep
testmode-sweep: netlists logic layout $(SWEEP_LOGIC)
	@mkdir -p build/records
	-signoff sim records/testmode_sweep.toml testmode_sweep --corner typical --samples 0 --out build/records/sweep 2>&1 | tee build/records/sweep.log

# picture of the drawn array for its design note
.PHONY: layout-picture

layout-picture: build/layout/dac_array.gds
	$(PYTHON_EXE) layout/picture.py $< doc/dac_array_layout.png

# Short block benches once at the crossings of the ranges, outside CI, failures kept.
# The whole-modulator benches are left out, and signoff sim runs at most two simulations at once.
# int1_start goes last, because one of its runs takes over ten times as long as any other.
CROSSINGS := ota_dc ota_step bias_start clkgen int1_settle comp_offset quantizer
DAC_CROSSINGS := slow_cold,fast_hot_low,slow_bcs,fast_wcs

define crossing
signoff sim $(1) $(2) -j 2 $(3) --out build/records/crossings/$(2) > build/records/crossings-$(2).log 2>&1; \
grep -E '^row ' build/records/crossings-$(2).log || tail -n 5 build/records/crossings-$(2).log;
endef

.PHONY: crossings
crossings: netlists layout
	@mkdir -p build/records
	@start=$$(date +%s); \
	$(foreach bench,$(CROSSINGS),$(call crossing,records/crossings.toml,$(bench))) \
	$(call crossing,records/crossings_dac.toml,dac_units,--corner $(DAC_CROSSINGS)) \
	$(call crossing,records/crossings.toml,int1_start) \
	echo "crossings: $$(( $$(date +%s) - start )) s"

# The datasheet's curves, drawn by gnuplot from fresh runs of int1_settle and the model. The DC
# plot reads make model-records and the last make test (build/signoff). gnuplot comes from
# Debian's gnuplot-nox when the machine has none.
.PHONY: plots
SETTLE_RUN := build/plots/settle/spec/int1_settle/slow_temp_125.0
MODEL_RUN := build/plots/model/spec/model/typical
MODEL_RECORDS ?= build/records/model/spec/model_records
VALUES ?= build/signoff/dsadc/spec/values.csv

plots: netlists layout
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	@mkdir -p build/plots
	signoff sim $(CONFIG) int1_settle --corner slow --at temp=125 --out build/plots/settle > build/plots/settle.log 2>&1
	read edge band < $(SETTLE_RUN)/settle_edge.txt && \
	  gnuplot -e "data='$(SETTLE_RUN)/settle.txt'; edge=$$edge; step_mv=$$(echo "puts [expr {$$band * 1e6}]" | tclsh); corner='slow, 125 C'; out='doc/settling.png'" doc/plots/settling.gp
	signoff sim $(CONFIG) model --corner typical --samples 0 --out build/plots/model > build/plots/model.log 2>&1
	tclsh doc/plots/spectrum_data.tcl $(MODEL_RUN) build/plots/spectrum.txt
	gnuplot -e "data='build/plots/spectrum.txt'; label='typical, no mismatch'; sndr='$$(sed -n 's/^sndr_db = //p' $(MODEL_RUN)/command.log)'; out='doc/spectrum.png'" doc/plots/spectrum.gp
	tclsh doc/plots/dc_error_data.tcl $(MODEL_RECORDS) $(VALUES) build/plots/dc
	gnuplot -e "folder='build/plots/dc'; out='doc/dc_error.png'" doc/plots/dc_error.gp
	$(MAKE) layout-picture

# Records on the model, outside CI, failures kept: DC transfer error from -0.95 to +0.95 FS
# before correction, and SNDR after correction from -80 to 0 dBFS, at each corner
.PHONY: model-records
model-records: netlists layout
	@mkdir -p build/records
	-signoff sim records/model_records.toml model_records --corner typical,slow,fast --samples 0 -j 2 \
	  --out build/records/model 2>&1 | tee build/records/model.log
	@for run in build/records/model/spec/model_records/*/; do \
	  echo "$$run"; cat "$$run/model_records.txt" 2>/dev/null || echo "  no records"; \
	 done
