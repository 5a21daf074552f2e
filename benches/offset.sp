* offset.sp  residual input offset, gain and supply over mismatch
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

.param fclk     = 8k
.param polarity = 1
.param tzero    = 3.25m
.param tsmall   = 3.25m
.param tlevel   = 2.25m

vdd     vdd  0  {vdd}
vclk    clks 0  pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})

* zero, 0.1 mV and 1 mV, each level of one sign
.param ts = {tzero+tsmall}
vsig    inp  midp  pwl(0 0  {tzero} 0  {tzero+10u} {polarity*0.1m}  {ts} {polarity*0.1m}
+                      {ts+10u} {polarity*1m}  {ts+tlevel} {polarity*1m})

* The negative levels run from the operating point again. Following the
* positive ones, the reversal of the bp envelope kicks the attenuated gates,
* whose feeds take milliseconds to bring them back, and the -1 mV level then
* drifts on some draws.
* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(midp) v(outp) v(outn) v(clk) i(vdd) v(xdut.dmp) v(xdut.dmn)

tran 1u 8.75m 0 2u
let vin  = v(inp) - v(midp)
let vout = v(outp) - v(outn)
let clk  = v(clk)
let idd  = i(vdd)
let vdm  = v(xdut.dmp) - v(xdut.dmn)
wrdata offset.dat vin vout clk idd vdm

alterparam polarity = -1
alterparam tzero = 0.1m
alterparam tsmall = 2.25m
reset
tran 1u 4.6m 0 2u
let vin  = v(inp) - v(midp)
let clk  = v(clk)
let vdm  = v(xdut.dmp) - v(xdut.dmn)
wrdata offset_minus.dat vin clk vdm
.endc
.end
