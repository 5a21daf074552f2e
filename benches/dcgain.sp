* dcgain.sp  demodulated DC gain, 1 mV linearity and supply current
.include ../cells/pomrix.spice
.include fixture.spice
.include steps.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

.end
