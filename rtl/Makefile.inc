.PHONY: rtl

rtl: build/rtl/matlo_seq.vvp

build/rtl/matlo_seq.vvp: rtl/matlo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s matlo_seq -o $@ $<
