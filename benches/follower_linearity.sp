* follower_linearity.sp  low-pass DC output on the demodulated waveform at +-42 degrees

.param fclk  = 8k
.param vcm   = 0.9
.param theta = 42
.param small = 6.5m
.param large = 65m

vdd     vdd  0    {vdd}
vclk    clks 0    pulse(0 {vdd} 0 20n 20n {0.5/fclk-20n} {1/fclk})
rclk    clks clk  1k

* Each case is its own copy of the output chopper and the low-pass, so one
* transient settles all five. The bp sine crosses zero theta after the
* clock edge (sin(wt - theta)), or theta before it for the negative cases.
* Each bp node is 1.5 pF behind 100 kOhm, which holds the node through the
* charge sharing of the edges.
.subckt demodulator VDD CLK OUTP OUTN amplitude=0 phase=0
bibn    0    ibn  i = 10n*(temper+273.15)/300.15
vbpp    sp   0    sin({vcm} {amplitude} {fclk} 0 0 {phase})
vbpn    sn   0    sin({vcm} {-amplitude} {fclk} 0 0 {phase})
rbpp    sp   bpp  100k
rbpn    sn   bpn  100k
cbpp    bpp  0    1.5p
cbpn    bpn  0    1.5p
xchop   VDD 0 CLK bpp bpn dmp dmn chopper
xlpf    VDD 0 dmp dmn OUTP OUTN OUTP OUTN ibn lpf
coutp   OUTP 0    0.216p
coutn   OUTN 0    0.216p
.ends demodulator

* cases: zero, then small and large at +theta and at -theta
xzero   vdd clk z_p  z_n  demodulator amplitude=0       phase=0
xsp     vdd clk sp_p sp_n demodulator amplitude={small} phase={-theta}
xlp     vdd clk lp_p lp_n demodulator amplitude={large} phase={-theta}
xsn     vdd clk sn_p sn_n demodulator amplitude={small} phase={theta}
xln     vdd clk ln_p ln_n demodulator amplitude={large} phase={theta}

* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(z_p) v(z_n) v(sp_p) v(sp_n) v(lp_p) v(lp_n) v(sn_p) v(sn_n) v(ln_p) v(ln_n)
tran 1u 12m 0 2u
let clk         = v(clk)
let zero        = v(z_p) - v(z_n)
let small_plus  = v(sp_p) - v(sp_n)
let large_plus  = v(lp_p) - v(lp_n)
let small_minus = v(sn_p) - v(sn_n)
let large_minus = v(ln_p) - v(ln_n)
wrdata follower_linearity.dat clk zero small_plus large_plus small_minus large_minus
.endc
.end
