# compiled sequencer for d_cosim (ivlng)
build/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s seq -o $@ rtl/seq.sv
