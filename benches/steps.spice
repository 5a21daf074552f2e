*------------------------------------------------------------------------------
* steps.spice  input steps, clock and run of the dcgain benches
*------------------------------------------------------------------------------

.param fclk  = 8k
.param tstep = 6m

vdd     vdd  0  {vdd}
vclk    clks 0  pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})

* steps of +0.1, -0.1, +1 and -1 mV, each held tstep
vsig    inp  midp  pwl(0 0.1m  {tstep} 0.1m  {tstep+10u} -0.1m  {2*tstep} -0.1m
+                      {2*tstep+10u} 1m  {3*tstep} 1m  {3*tstep+10u} -1m  {4*tstep} -1m)

* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(midp) v(outp) v(outn) v(clk) i(vdd)
tran 1u 24m 0 2u
let vin  = v(inp) - v(midp)
let vout = v(outp) - v(outn)
let clk  = v(clk)
let idd  = i(vdd)
wrdata dcgain.dat vin vout clk idd
.endc
