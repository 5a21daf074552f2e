* core.sp  resonator centre frequency, differential current into bp
* The common-mode loops are closed as in the top cell. The input stage is left
* out, so its output conductance and capacitance do not load bp. The bias cell
* is included here rather than listed in the configuration, because an undrawn
* cell in a bench holds its row to the schematic.
.include ../cells/bias.spice
xbias   vdd 0 ibias ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias
xres    vdd 0 bpp bpn ibp_res ibn_res vcm1 vcm2 cm1 cm1 cm2 cm2 pon ponb resonator

vdd     vdd  0       {vdd}
bibias  0    ibias   i = 50n*(temper+273.15)/300.15
ribias  ibias 0      1g
iin     bpn  bpp     dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bpp) v(bpn)
ac dec 400 2k 32k
let h = v(bpp) - v(bpn)
wrdata resonance.dat h
.endc
.end
