# Sequencer for ngspice's d_cosim (Icarus through ivlng)

RTL_VVP := build/rtl/ilm_sequencer.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/ilm_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s ilm_sequencer -o $@ $<
