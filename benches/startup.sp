* startup.sp  common-mode settling of bp and it after a 100 us supply ramp
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

.param fclk   = 8k
.param vstart = {vdd}

vdd     vdd  0  pwl(0 {vstart} 100u {vdd})
vclk    clks 0  pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
vsig    inp  midp  0

* The first run starts from the operating point at full supply, as dcgain
* does; its common modes are the values the ramp must reach.
* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.bpp) v(xdut.bpn) v(xdut.xres.itp) v(xdut.xres.itn)
tran 1u 2m 0 2u
let cm1 = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
let cm2 = 0.5 * (v(xdut.xres.itp) + v(xdut.xres.itn))
wrdata startup_steady.dat cm1 cm2

alterparam vstart = 0
reset
tran 1u 6m 0 2u
let supply = v(vdd)
let cm1 = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
let cm2 = 0.5 * (v(xdut.xres.itp) + v(xdut.xres.itn))
wrdata startup_ramp.dat supply cm1 cm2
.endc
.end
