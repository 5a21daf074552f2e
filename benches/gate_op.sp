* gate_op.sp  attenuated gates against their nodes at the operating point
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let pon    = v(xdut.pon)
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
wrdata gate_op.dat supply pon bpp bpn itp itn g2p g2n g4p g4n g3p g3n
.endc
.end
