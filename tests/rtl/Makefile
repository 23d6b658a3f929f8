ROOT := $(abspath ../..)
BUILD := $(ROOT)/build/rtl_test
RTL := $(wildcard $(ROOT)/rtl/*.sv)

.PHONY: all
all: $(BUILD)/cayfab_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/cayfab_ctrl_tb.log
	grep -q ' 0 failed' $(BUILD)/cayfab_ctrl_tb.log

$(BUILD)/cayfab_ctrl_tb.vvp: $(RTL) plant.sv cayfab_ctrl_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array -o $@ $^
