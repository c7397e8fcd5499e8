# Sasqlo build
PYTHON ?= python3
BUILD := build

.PHONY: all rtl setup test check signoff wake blocks skew clean

all: rtl

# RTL
rtl: $(BUILD)/sasqlo_seq.vvp

# d_cosim takes the first top-level module as the sequencer, so the top is named.
$(BUILD)/sasqlo_seq.vvp: rtl/sasqlo_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s sasqlo_seq -o $@ $<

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
	for bench in core buffer detector seq_check; do signoff sim signoff/sasqlo.toml $$bench --corner typical || exit 1; done

skew: all setup
	signoff sim signoff/sasqlo.toml quad --corner typical --samples 0 --at tank_skew=0.0025

clean:
	rm -rf $(BUILD)
