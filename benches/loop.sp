* loop.sp  loop gain of both common-mode loops and of one low-pass follower
.include fixture.spice

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  0

* The amplifier as in pomrix.spice, with the loops that the top cell closes
* opened between the resonator's CMO and CMI pins and between one follower's
* output and feedback pins. Each break has a series source for voltage
* injection and a shunt source at the driving side for current injection
* (Middlebrook); with both off the loop is closed.
xbias   vdd 0 ibias ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias
xchin   vdd 0 clk inp inn chp chn chopper
xgm1    vdd 0 chp chn bpp bpn ibp_gm1 gm1
xres    vdd 0 bpp bpn ibp_res ibn_res vcm1 vcm2 cmo1 cmi1 cmo2 cmi2 pon ponb resonator
xchout  vdd 0 clk bpp bpn dmp dmn chopper
xlpf    vdd 0 dmp dmn outp outn fbp outn ibn_lpf lpf

* breaks, load side first
vcm1    cmi1 cmo1  dc 0 ac 0
icm1    0    cmo1  dc 0 ac 0
vcm2    cmi2 cmo2  dc 0 ac 0
icm2    0    cmo2  dc 0 ac 0
vlpf    fbp  outp  dc 0 ac 0
ilpf    0    outp  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vcm1 ac = 1
ac dec 40 1m 100meg
let tv = -v(cmo1) / v(cmi1)
alter vcm1 ac = 0
alter icm1 ac = 1
ac dec 40 1m 100meg
let ti = (1 + i(vcm1)) / (-i(vcm1))
alter icm1 ac = 0
let tv = ac1.tv
wrdata loop_cm1.dat tv ti

alter vcm2 ac = 1
ac dec 40 1m 100meg
let tv = -v(cmo2) / v(cmi2)
alter vcm2 ac = 0
alter icm2 ac = 1
ac dec 40 1m 100meg
let ti = (1 + i(vcm2)) / (-i(vcm2))
alter icm2 ac = 0
let tv = ac3.tv
wrdata loop_cm2.dat tv ti

alter vlpf ac = 1
ac dec 40 0.01 10meg
let tv = -v(outp) / v(fbp)
alter vlpf ac = 0
alter ilpf ac = 1
ac dec 40 0.01 10meg
let ti = (1 + i(vlpf)) / (-i(vlpf))
let tv = ac5.tv
wrdata loop_lpf.dat tv ti

rusage totalcputime
.endc
.end
