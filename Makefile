# Sasqlo build
PYTHON ?= python3
BUILD := build

.PHONY: all rtl model flow layout layout_png datasheet_plots setup test check signoff wake blocks skew crossings clean

all: rtl model layout flow

# RTL
rtl: $(BUILD)/sasqlo_seq.vvp

# d_cosim takes the first top-level module as the sequencer, so the top is named.
$(BUILD)/sasqlo_seq.vvp: rtl/sasqlo_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s sasqlo_seq -o $@ $<

# MODEL
model: $(BUILD)/sasqlo_model.osdi

$(BUILD)/sasqlo_model.osdi: model/sasqlo_model.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

# FLOW
# run.sh empties build/flow first, because ORFS does not track its configuration.
FLOW_FILES := flow/run.sh flow/config.mk flow/sasqlo_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl

flow: $(BUILD)/flow/sasqlo_seq.v

$(BUILD)/flow/sasqlo_seq.v: rtl/sasqlo_seq.sv $(FLOW_FILES)
	flow/run.sh

# LAYOUT
# Magic draws qvco_core from the kit's device generators, and KLayout then adds the
# EXTBlock marker over the rppd bodies, which Magic does not write.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/qvco_core.gds $(BUILD)/layout/qvco_core.pex.spice

$(BUILD)/layout/qvco_core.gds: layout/qvco_core.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl > $(BUILD)/layout/magic.log 2>&1 </dev/null
	test -s $@ || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic writes every finger as its own transistor, and the kit's model then gives each 5 um
# finger up to a quarter more gate capacitance than it has inside a multi-finger device, so the
# fingers are merged back into one transistor with ng, as in the schematic.
$(BUILD)/layout/qvco_core.pex.spice: $(BUILD)/layout/qvco_core.gds layout/extract.tcl layout/merge_fingers.py circuits/qvco_core.sp
	rm -f $@ $(BUILD)/layout/qvco_core.ext.spice
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 </dev/null
	test -s $(BUILD)/layout/qvco_core.ext.spice || { tail -n 20 $(BUILD)/layout/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py $(BUILD)/layout/qvco_core.ext.spice circuits/qvco_core.sp $@

layout_png: doc/qvco_core_layout.png

doc/qvco_core_layout.png: $(BUILD)/layout/qvco_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# DATASHEET CURVES
# Drawn from a finished sign-off run of the sasqlo configuration, outside CI.
SIGNOFF_RUN ?= $(BUILD)/signoff/sasqlo

datasheet_plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	$(PYTHON) doc/plots.py $(SIGNOFF_RUN)

# PYTHON PACKAGES
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# CHECKS
test: setup
	$(PYTHON) -m pytest -q tests

signoff: all setup
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config 2>&1 | tee $(BUILD)/signoff_$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 $(BUILD)/signoff_$$(basename $$config .toml).log); \
	  case $$verdict in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off failed: $$config" >&2; exit 1;; esac; \
	done
	$(PYTHON) tools/bench_times.py build/signoff

check: test signoff

# MAIN JOB
wake: all setup
	signoff sim signoff/sasqlo.toml wake --corner typical

# BLOCK BENCHES AND SWEEPS
blocks: all
	for bench in core buffer mixer_gate detector seq_check; do signoff sim signoff/sasqlo.toml $$bench --corner typical || exit 1; done

# Extra capacitance of 1% on the I tank, either sign. Half the change of the lead between the two
# is the phase error per percent of tank skew, free of the systematic error.
skew: all setup
	signoff sim signoff/sasqlo.toml quad --corner typical --samples 0 --at tank_skew=0.01,-0.01 -j 2 --out $(BUILD)/skew | tee $(BUILD)/skew.log
	sed -n 's/^quad typical tank_skew=\([-0-9.]*\):.* lead_deg=\([-0-9.e]*\),.*/\1 \2/p' $(BUILD)/skew.log | \
	  awk '{ lead[$$1] = $$2 } END { if (!("0.01" in lead) || !("-0.01" in lead)) { print "skew: a run gave no lead" > "/dev/stderr"; exit 1 } \
	  printf "lead %s deg at +1%%, %s deg at -1%%: %.3f deg per percent\n", lead["0.01"], lead["-0.01"], (lead["-0.01"] - lead["0.01"]) / 2 }'

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges that
# the three sign-off corners do not reach. Misses are recorded, so a failed run does not stop the rest.
CROSSINGS := slow_cold_high,slow_hot_low,fast_hot_low,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES := core buffer detector detector_margin bias bias_currents pd tune stress

crossings: all setup
	mkdir -p $(BUILD)
	-signoff sim crossings/sasqlo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 --out $(BUILD)/crossings | tee $(BUILD)/crossings.log

clean:
	rm -rf $(BUILD)
