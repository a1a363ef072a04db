SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)

.PHONY: all run check test logic signoff dac-sweep crossings clean

all: build/ebedge_cal.vvp

build/ebedge_cal.vvp: rtl/ebedge_cal_cosim.sv rtl/ebedge_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

run: all
	$(SIGNOFF) sim signoff/ebedge.toml function --corner tt --out build/run

test:
	python3 -m pytest -q tests

logic: all
	bash tests/logic/run.sh build/logic

signoff: all
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(CORES); done

check: all test signoff

dac-sweep: all
	$(SIGNOFF) sim signoff/ebedge.toml dac_sweep --corner tt --out build/dac_sweep

crossings: all
	@set -e; for corner in ff_low_hot ss_high_cold ss_cold_rc_low ff_hot_rc_high; do \
	  for bench in latency path_delay; do \
	    $(SIGNOFF) sim crossings/ebedge.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner; \
	  done; \
	done

clean:
	rm -rf build
