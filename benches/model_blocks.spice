*------------------------------------------------------------------------------
* model_blocks.spice  low-pass input load and input chopper injection
*------------------------------------------------------------------------------
.include fixture.spice

.param vbp  = BP_CM_V

vdd     vdd  0  {vdd}

* output chopper and low-pass, driven at bp on one side
vhigh   high 0  {vdd}
vbpa    bpa  0  dc {vbp} ac 1
vbpb    bpb  0  dc {vbp}
blpbias 0 lpibn i = 10n*(temper+273.15)/300.15
xchout  vdd 0 high bpa bpb dma dmb chopper
xlpf    vdd 0 dma dmb outp outn outp outn lpibn lpf

* input chopper and gm1 on the bridge, outputs held at bp
vclk    clks 0  pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
vsig    inp  midp  0
bgm1    ibpg 0  i = 20n*(temper+273.15)/300.15
vgmp    gmp  0  {vbp}
vgmn    gmn  0  {vbp}
xchin   vdd 0 clk inp inn chp chn chopper
xgm1    vdd 0 chp chn gmp gmn ibpg gm1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 CLOCK_HZ CLOCK_HZ
let iload = -i(vbpa)
wrdata model_load.dat iload

tran 100n PERIODS_S 0 1u
let clk = v(clk)
let iinp = i(vsig)
let iinn = i(vinn)
wrdata model_injection.dat clk iinp iinn
.endc
.end
