*------------------------------------------------------------------------------
* pomrix.spice  chopper-stabilized resonant bandpass amplifier, top cell
*------------------------------------------------------------------------------

.subckt pomrix VDD VSS IBIAS CLK INP INN OUTP OUTN

xbias   VDD VSS IBIAS ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias

* signal path
xchin   VDD VSS CLK INP INN chp chn chopper
xgm1    VDD VSS chp chn bpp bpn ibp_gm1 gm1
xres    VDD VSS bpp bpn ibp_res ibn_res vcm1 vcm2 cm1 cm1 cm2 cm2 pon ponb resonator
xchout  VDD VSS CLK bpp bpn dmp dmn chopper
xlpf    VDD VSS dmp dmn OUTP OUTN OUTP OUTN ibn_lpf lpf

.ends pomrix
