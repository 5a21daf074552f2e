*------------------------------------------------------------------------------
* model_ac.spice  bandpass, transimpedance and low-pass gain, choppers static
*------------------------------------------------------------------------------
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  dc 0 ac 1

* differential test current into bp, off while H is run
iinj    xdut.bpn  xdut.bpp  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with the choppers straight
op
let bpcm = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
let vbp  = v(xdut.bpp) - v(xdut.bpn)
let vdm  = v(xdut.dmp) - v(xdut.dmn)
let vout = v(outp) - v(outn)
wrdata model_op_straight.dat bpcm vbp vdm vout

* bandpass, then exactly at the odd harmonics of the clock
ac dec 400 2k 32k
let h = v(xdut.bpp) - v(xdut.bpn)
wrdata model_h.dat h
ac lin 3 CLOCK_HZ FIFTH_HZ
let h = v(xdut.bpp) - v(xdut.bpn)
wrdata model_h_harmonics.dat h

* followers' DC gain
ac lin 1 0.1 0.1
let glpf = (v(outp) - v(outn)) / (v(xdut.dmp) - v(xdut.dmn))
wrdata model_lowpass_gain.dat glpf

* transimpedance at the harmonics
alter @vsig[acmag] = 0
alter @iinj[acmag] = 1
ac lin 3 CLOCK_HZ FIFTH_HZ
let z = v(xdut.bpp) - v(xdut.bpn)
wrdata model_z_harmonics.dat z

* operating point with the choppers crossed
alter vclk dc = 0
op
let bpcm = 0.5 * (v(xdut.bpp) + v(xdut.bpn))
let vbp  = v(xdut.bpp) - v(xdut.bpn)
let vdm  = v(xdut.dmp) - v(xdut.dmn)
let vout = v(outp) - v(outn)
wrdata model_op_crossed.dat bpcm vbp vdm vout
.endc
.end
