* dcgain_gm1_offset.sp  demodulated gain of a part with a 3-sigma gm1 offset
.include fixture.spice
.include steps.spice

* The amplifier as in pomrix.spice, with 1.8 mV (three times the 0.6 mV sigma
* of gm1's input offset) in series with gm1's positive input. The offset sits
* inside the input chopper, so it shifts the DC of it and bp.
xbias   vdd 0 ibias ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias
xchin   vdd 0 clk inp inn chp chn chopper
vgm1os  chp chq  1.8m
xgm1    vdd 0 chq chn bpp bpn ibp_gm1 gm1
xres    vdd 0 bpp bpn ibp_res ibn_res vcm1 vcm2 cm1 cm1 cm2 cm2 pon ponb resonator
xchout  vdd 0 clk bpp bpn dmp dmn chopper
xlpf    vdd 0 dmp dmn outp outn outp outn ibn_lpf lpf

.end
