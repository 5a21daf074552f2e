* gate_dc_ramp.sp  attenuated gates after a 50 ms supply ramp, clock static
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0  pwl(0 0 50m {vdd})
eclk    clks 0  vdd 0 1
vsig    inp  midp  0

* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.pon) v(xdut.xbias.det) v(xdut.xbias.tim)
+ v(xdut.bpp) v(xdut.bpn) v(xdut.xres.itp) v(xdut.xres.itn)
+ v(xdut.xres.g2p) v(xdut.xres.g2n) v(xdut.xres.g4p) v(xdut.xres.g4n) v(xdut.xres.g3p) v(xdut.xres.g3n)
tran 10u 51.2m 0 20u
let supply = v(vdd)
let pon    = v(xdut.pon)
let det    = v(xdut.xbias.det)
let timer  = v(xdut.xbias.tim)
let bpp    = v(xdut.bpp)
let bpn    = v(xdut.bpn)
let itp    = v(xdut.xres.itp)
let itn    = v(xdut.xres.itn)
let g2p    = v(xdut.xres.g2p)
let g2n    = v(xdut.xres.g2n)
let g4p    = v(xdut.xres.g4p)
let g4n    = v(xdut.xres.g4n)
let g3p    = v(xdut.xres.g3p)
let g3n    = v(xdut.xres.g3n)
wrdata gate_dc_ramp.dat supply pon det timer bpp bpn itp itn g2p g2n g4p g4n g3p g3n
.endc
.end
