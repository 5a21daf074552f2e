* offset.sp  residual input offset and gain over mismatch
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

.param fclk  = 8k
.param tzero = 5m
.param tstep = 6m
.param tlevel = 2.25m

vdd     vdd  0  {vdd}
vclk    clks 0  pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})

* zero and 0.1 mV for the output, then short levels of -0.1, +1 and -1 mV
* for the gain ahead of the low-pass
.param tl1 = {tzero+tstep}
.param tl2 = {tl1+tlevel}
.param tl3 = {tl2+tlevel}
vsig    inp  midp  pwl(0 0  {tzero} 0  {tzero+10u} 0.1m  {tl1} 0.1m
+                      {tl1+10u} -0.1m  {tl2} -0.1m  {tl2+10u} 1m  {tl3} 1m
+                      {tl3+10u} -1m  {tl3+tlevel} -1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(midp) v(outp) v(outn) v(clk) i(vdd) v(xdut.dmp) v(xdut.dmn)
tran 1u 17.75m 0 2u
let vin  = v(inp) - v(midp)
let vout = v(outp) - v(outn)
let clk  = v(clk)
let idd  = i(vdd)
let vdm  = v(xdut.dmp) - v(xdut.dmn)
wrdata offset.dat vin vout clk idd vdm
.endc
.end
