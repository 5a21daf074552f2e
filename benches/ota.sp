* ota.sp  resonator transconductors at full swing and their phase at 8 kHz

.param abp = 0
.param ait = 0

* host bias, as in fixture.spice
bibias  0      ibias  i = 50n*(temper+273.15)/300.15
ribias  ibias  0      1g

xbias   vdd 0 ibias ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias
xres    vdd 0 bpp bpn ibp_res ibn_res vcm1 vcm2 cm1 cm1 cm2 cm2 pon ponb resonator

vdd     vdd  0  {vdd}

* The folds of gm1 draw this from each bp node in the amplifier.
igp     bpp  0  4.5n
ign     bpn  0  4.5n

* Each node pair is driven by two sources in series through a floating
* midpoint, so only differential current is injected and the loops keep the
* common mode. With its amplitude at zero the pair is shorted, and the current
* in the short is what the transconductor driving that pair delivers.
vbpa    bpp       bpmid     dc 0 sin(0 {abp} 8k)
vbpb    bpmid     bpn       dc 0 sin(0 {abp} 8k)
vita    xres.itp  itmid     dc 0 sin(0 {ait} 8k)
vitb    itmid     xres.itn  dc 0 sin(0 {ait} 8k)

* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bpp) v(bpn) v(xres.itp) v(xres.itn) i(vbpa) i(vita)

* full swing of a 1 mV input and 1/100 of it, bp driven, it shorted
alterparam abp = 0.088
reset
tran 0.5u 1m 0 0.5u
let vbd = v(bpp) - v(bpn)
let vid = v(xres.itp) - v(xres.itn)
let ibp = i(vbpa)
let iit = i(vita)
wrdata ota_bp_full.dat vbd vid ibp iit

alterparam abp = 0.00088
reset
tran 0.5u 1m 0 0.5u
let vbd = v(bpp) - v(bpn)
let vid = v(xres.itp) - v(xres.itn)
let ibp = i(vbpa)
let iit = i(vita)
wrdata ota_bp_small.dat vbd vid ibp iit

* it driven, bp shorted
alterparam abp = 0
alterparam ait = 0.044
reset
tran 0.5u 1m 0 0.5u
let vbd = v(bpp) - v(bpn)
let vid = v(xres.itp) - v(xres.itn)
let ibp = i(vbpa)
let iit = i(vita)
wrdata ota_it_full.dat vbd vid ibp iit

alterparam ait = 0.00044
reset
tran 0.5u 1m 0 0.5u
let vbd = v(bpp) - v(bpn)
let vid = v(xres.itp) - v(xres.itn)
let ibp = i(vbpa)
let iit = i(vita)
wrdata ota_it_small.dat vbd vid ibp iit

.endc
.end
