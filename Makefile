SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all run check test logic signoff dac-sweep crossings layout layout-plot clean flow temp-sweep noise area model map

all: build/ebedge_cal.vvp layout model

build/ebedge_cal.vvp: rtl/ebedge_cal_cosim.sv rtl/ebedge_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

layout: build/layout/ebedge_nsensor.gds

build/layout/ebedge_nsensor.gds: layout/ebedge_nsensor.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ebedge_nsensor.tcl

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ebedge_nsensor.gds doc/nsensor_layout.png 500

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

model: build/model/ebedge_bics.osdi

build/model/ebedge_bics.osdi: model/ebedge_bics.va
	mkdir -p build/model
	openvaf $< -o $@

map: all
	$(SIGNOFF) sim signoff/ebedge.toml model_map flip_map --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --out build/map
	python3 plots/detection_map.py build/map doc/detection_map.png

clean:
	rm -rf build

flow:
	bash flow/run.sh build/flow

temp-sweep: all
	$(SIGNOFF) sim signoff/ebedge.toml model --corner tt,ss_hot,ff_hot --at temp=-40,0,27,85,125 -j $(CORES) --out build/temp
	python3 plots/threshold_temperature.py build/temp doc/threshold_temperature.png

noise: all
	$(SIGNOFF) sim signoff/ebedge.toml noise --corner tt --out build/noise

area:
	python3 -m ebedge.area cells/ebedge_nsensor.sp cells/ebedge_psensor.sp
