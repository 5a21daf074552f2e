* kick.sp  attenuated gates, bp and it kicked by 20 mV from the operating point
.include ../cells/pomrix.spice
.include fixture.spice

xdut    vdd 0 ibias clk inp inn outp outn pomrix

vdd     vdd  0     {vdd}
vclk    clks 0     {vdd}
vsig    inp  midp  0

*------------------------------------------------------------------------------
* Initial conditions
*------------------------------------------------------------------------------

* The control block sets each node's operating point into these parameters
* and reloads the deck. Without uic the rest of the circuit is solved with
* these nodes held, so the common-mode loops can sit at a limit at the
* release and the step they see is larger than the kick.
.param kick = 0
.param g2p_op = 0  g2n_op = 0  g4p_op = 0  g4n_op = 0  g3p_op = 0  g3n_op = 0
.param bpp_op = 0  bpn_op = 0  itp_op = 0  itn_op = 0

.ic v(xdut.xres.g2p) = {g2p_op + kick}  v(xdut.xres.g2n) = {g2n_op + kick}
.ic v(xdut.xres.g4p) = {g4p_op + kick}  v(xdut.xres.g4n) = {g4n_op + kick}
.ic v(xdut.xres.g3p) = {g3p_op + kick}  v(xdut.xres.g3n) = {g3n_op + kick}
.ic v(xdut.bpp)      = {bpp_op + kick}  v(xdut.bpn)      = {bpn_op + kick}
.ic v(xdut.xres.itp) = {itp_op + kick}  v(xdut.xres.itn) = {itn_op + kick}

* Trapezoidal steps of 10 ms ring about the decay and stalled one run at
* fast, 0 C, so the deck integrates by Gear's method.
.options method=gear

* KLU solves this transient in about three quarters of the default solver's
* time, with the same figures (dcgain at typical: 40.573 and 40.572 dB).
* The .noise decks keep the default solver, which KLU would break.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
save v(xdut.xres.g2p) v(xdut.xres.g2n) v(xdut.xres.g4p) v(xdut.xres.g4n) v(xdut.xres.g3p) v(xdut.xres.g3n)
+ v(xdut.bpp) v(xdut.bpn) v(xdut.xres.itp) v(xdut.xres.itn)
op
let g2p = v(xdut.xres.g2p)
let g2n = v(xdut.xres.g2n)
let g4p = v(xdut.xres.g4p)
let g4n = v(xdut.xres.g4n)
let g3p = v(xdut.xres.g3p)
let g3n = v(xdut.xres.g3n)
let bpp = v(xdut.bpp)
let bpn = v(xdut.bpn)
let itp = v(xdut.xres.itp)
let itn = v(xdut.xres.itn)
wrdata kick_op.dat g2p g2n g4p g4n g3p g3n bpp bpn itp itn
alterparam g2p_op = $&g2p
alterparam g2n_op = $&g2n
alterparam g4p_op = $&g4p
alterparam g4n_op = $&g4n
alterparam g3p_op = $&g3p
alterparam g3n_op = $&g3n
alterparam bpp_op = $&bpp
alterparam bpn_op = $&bpn
alterparam itp_op = $&itp
alterparam itn_op = $&itn

* The clock is static, so the step grows to its 10 ms limit.
set amount = 0.02
foreach table kick_up.dat kick_down.dat
  alterparam kick = $amount
  reset
  save v(xdut.xres.g2p) v(xdut.xres.g2n) v(xdut.xres.g4p) v(xdut.xres.g4n) v(xdut.xres.g3p) v(xdut.xres.g3n) v(xdut.bpp) v(xdut.bpn) v(xdut.xres.itp) v(xdut.xres.itn)
  tran 10m 1.5
  let g2p = v(xdut.xres.g2p)
  let g2n = v(xdut.xres.g2n)
  let g4p = v(xdut.xres.g4p)
  let g4n = v(xdut.xres.g4n)
  let g3p = v(xdut.xres.g3p)
  let g3n = v(xdut.xres.g3n)
  let bpp = v(xdut.bpp)
  let bpn = v(xdut.bpn)
  let itp = v(xdut.xres.itp)
  let itn = v(xdut.xres.itn)
  wrdata $table g2p g2n g4p g4n g3p g3n bpp bpn itp itn
  set amount = -0.02
end

rusage totalcputime
.endc
.end
