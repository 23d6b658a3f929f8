ROOT := $(abspath ../..)
BUILD := $(ROOT)/build/rtl_test
RTL := $(wildcard $(ROOT)/rtl/*.sv)
PYTHON ?= python3

.PHONY: all early-fanout
all: $(BUILD)/cayfab_ctrl_tb.vvp early-fanout
	vvp -n $< | tee $(BUILD)/cayfab_ctrl_tb.log
	grep -q ' 0 failed' $(BUILD)/cayfab_ctrl_tb.log

early-fanout:
	$(PYTHON) early_fanout.py

$(BUILD)/cayfab_ctrl_tb.vvp: $(RTL) plant.sv cayfab_ctrl_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array -o $@ $^
