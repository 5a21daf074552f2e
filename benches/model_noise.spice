*------------------------------------------------------------------------------
* model_noise.spice  input densities near the clock harmonics, low-pass alone
*------------------------------------------------------------------------------
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  dc 0 ac 1

* low-pass alone with both inputs at the bp common mode
vlpin   lpin 0  0.9
blpbias 0 lpibn i = 10n*(temper+273.15)/300.15
xlpf    vdd 0 lpin lpin lpoutp lpoutn lpoutp lpoutn lpibn lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
alter vlpin dc = $&cm

noise v(xdut.bpp,xdut.bpn) vsig lin 29 LOW1_HZ HIGH1_HZ
setplot previous
wrdata model_noise_k1.dat inoise_spectrum onoise_spectrum
noise v(xdut.bpp,xdut.bpn) vsig lin 29 LOW3_HZ HIGH3_HZ
setplot previous
wrdata model_noise_k3.dat inoise_spectrum onoise_spectrum
noise v(xdut.bpp,xdut.bpn) vsig lin 29 LOW5_HZ HIGH5_HZ
setplot previous
wrdata model_noise_k5.dat inoise_spectrum onoise_spectrum
noise v(lpoutp,lpoutn) vsig lin 14 0.5 7
setplot previous
wrdata model_noise_lpf.dat onoise_spectrum
.endc
.end
