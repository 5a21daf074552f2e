* noise_bp.sp  noise bench with a baseband noise injected at bp
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  dc 0 ac 1

* low-pass alone, both inputs held at the bp common mode, for its own noise;
* in the amplifier the low-frequency noise of bp is chopped away from baseband
vlpin   lpin 0  0.9
blpbias 0 lpibn i = 10n*(temper+273.15)/300.15
xlpf    vdd 0 lpin lpin lpoutp lpoutn lpoutp lpoutn lpibn lpf

* Baseband noise into bp: the noise of rinj, low-passed twice at 10 Hz so
* that nothing of it reaches the odd clock harmonics. The output chopper
* moves such noise away from baseband, so vn_uvrms must not count it.
.param ginj = 1m
rinj    inj1 0  1g
cinj1   inj1 0  15.9p
ginj1   0    inj2  inj1 0  1n
grinj   inj2 0     inj2 0  1n
cinj2   inj2 0  15.9p
ginj    xdut.bpn xdut.bpp  inj2 0  {ginj}

* The chopped figure is an estimate: ngspice has no periodic noise analysis,
* so the bandpass-node noise near each odd clock harmonic is folded to
* baseband by pomrix.bench and referred through the demodulated gain.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
alter vlpin dc = $&cm

* bandpass gain at the clock harmonics, low-pass gain near DC
ac lin 1 8k 8k
let h = v(xdut.bpp) - v(xdut.bpn)
wrdata noise_h1.dat h
ac lin 1 24k 24k
let h = v(xdut.bpp) - v(xdut.bpn)
wrdata noise_h3.dat h
ac lin 1 40k 40k
let h = v(xdut.bpp) - v(xdut.bpn)
wrdata noise_h5.dat h
ac lin 1 0.5 0.5
let h = (v(outp) - v(outn)) / (v(xdut.dmp) - v(xdut.dmn))
wrdata noise_glpf.dat h

* bandpass-node noise around each harmonic, low-pass output noise; the
* summary point of 1 keeps each device's own density for the shares

noise v(xdut.bpp,xdut.bpn) vsig lin 29 7993 8007 1
setplot previous
wrdata noise_k1.dat all
noise v(xdut.bpp,xdut.bpn) vsig lin 29 23993 24007 1
setplot previous
wrdata noise_k3.dat all
noise v(xdut.bpp,xdut.bpn) vsig lin 29 39993 40007 1
setplot previous
wrdata noise_k5.dat all
noise v(lpoutp,lpoutn) vsig lin 14 0.5 7
setplot previous
wrdata noise_lpf.dat onoise_spectrum
* the injection at the baseband output, choppers static
noise v(outp,outn) vsig lin 14 0.5 7 1
setplot previous
wrdata noise_out.dat all
.endc
.end
