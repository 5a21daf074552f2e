*------------------------------------------------------------------------------
* ota_kj.spice  attenuated Krummenacher transconductors of the resonator
*------------------------------------------------------------------------------

* Current into OUTP rises with V(INP)-V(INN). Loads on VBL are biased from a
* copy of the tail current; those on CMI are trimmed by a common-mode loop,
* so each loop drives only a few load units a side.

* Every nfet of the pairs, their degeneration, the tails and the tail master
* is built from one unit device of the nfet_01v8_lvt bin at W 0.42 to 1 um
* and L 8 to 20.2 um, whose mobility exponent (ute -1.18) holds the inversion
* level flat on the PTAT bias.

*------------------------------------------------------------------------------
* Unit devices
*------------------------------------------------------------------------------

.subckt res_unit D G S B
x1    D     G     S     B    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=20  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ unit of every pair, tail and mirror
.ends res_unit

* Tail at 20 nA, four units two in series by two in parallel. It keeps the
* unit's W/L and inversion level at four times its area, to halve the
* threshold mismatch that sets G2 and G3.
.subckt tail_unit D G S B
x1    D     G     m     B    res_unit
x2    D     G     m     B    res_unit
x3    m     G     S     B    res_unit
x4    m     G     S     B    res_unit
.ends tail_unit

* Master diode at 20 nA, four tail units two in series by two in parallel.
* Its threshold mismatch moves every G at once, so it gets four times the
* tail's area.
.subckt master_unit D G S B
x1    D     G     m     B    tail_unit
x2    D     G     m     B    tail_unit
x3    m     G     S     B    tail_unit
x4    m     G     S     B    tail_unit
.ends master_unit

* input device, IC 6 at 40 nA
.subckt input_stack D G S B
x1    D     G     n1    B    res_unit
x2    n1    G     n2    B    res_unit
x3    n2    G     S     B    res_unit
.ends input_stack

* self-cascoded PMOS load, 20 nA
.subckt load_unit D G VDD
x1    q     G     VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=16  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ triode top device
x2    D     G     q     VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=4   ad=0.122  as=0.122  pd=1.42  ps=1.42  $ saturated, L ratio 4
.ends load_unit

* five load units in series, about a fifth of the unit current
.subckt load_trim D G VDD
x1    n1    G     VDD   load_unit
x2    n2    G     n1    load_unit
x3    n3    G     n2    load_unit
x4    n4    G     n3    load_unit
x5    D     G     n4    load_unit
.ends load_trim

* Subthreshold feed of an attenuated gate from its own node. Near VDS = 0 its
* conductance is I/UT of the replica current scaled by W/L, so it stays flat
* on the PTAT bias instead of moving by decades as a leakage element would.
* At 70 C its n+ junctions and the power-on switch's nfet leak about 0.3 pA
* into the substrate, several mV across the feed. The p+ diffusions of the
* switch's pfet half (at the gate) and of xc1 and xc2 (at the gate and at n3,
* where a leak counts three quarters) return that current from the VDD well.
* Their ratio to the n+ leakage does not move with the FET corner. Each leak
* return spans two nets, because the extraction counts the junction of a
* device whose drain and source share a net about 1.5 times. They were w=0.75
* before the switch had its pfet half; at w=0.42 the gates sit within 0.3 mV
* of their nodes at 0 and 70 C.
.subckt dc_feed NODE GATE VR VDD VSS
x1    NODE  VR    n1    VSS  res_unit
x2    n1    VR    n2    VSS  res_unit
x3    n2    VR    n3    VSS  res_unit
x4    n3    VR    GATE  VSS  res_unit
xc1   GATE  VDD   n3    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ leak return, off
xc2   GATE  VDD   n3    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ leak return
.ends dc_feed

*------------------------------------------------------------------------------
* Tail master
*------------------------------------------------------------------------------

* The replica input stack puts the master's drain at the pairs' source
* voltage, so the tails copy IIN at the same VDS at every corner.
.subckt tail_master VSS IIN VCM
x1    IIN   VCM   y1    VSS  input_stack
x2    y1    VCM   y     VSS  input_stack
x3    y     IIN   VSS   VSS  master_unit
.ends tail_master

* copy of the master branch, so its drain voltage matches the master's
.subckt tail_copy VSS OUT VBN VCM
x1    OUT   VCM   y1    VSS  input_stack
x2    y1    VCM   y     VSS  input_stack
x3    y     VBN   VSS   VSS  tail_unit
.ends tail_copy

*------------------------------------------------------------------------------
* Transconductors
*------------------------------------------------------------------------------

* The attenuator ahead of each pair leads by about as much as the input
* stacks lag at 8 kHz, so no lag compensation is needed.

* One slice per 40 nA a side, K = 1/6. gm2 is two slices and gm3 three, all
* on the same inputs and outputs.
.subckt ota_slice VDD VSS INP INN OUTP OUTN VBN CMI VBL

* input pair
x1    OUTN  INP   s1    VSS  input_stack
x2    OUTP  INN   s2    VSS  input_stack

* triode degeneration
x3    s1    INP   mid   VSS  res_unit
x4    s1    INP   mid   VSS  res_unit
x5    s2    INN   mid   VSS  res_unit
x6    s2    INN   mid   VSS  res_unit

* tails
x7    s1    VBN   VSS   VSS  tail_unit
x8    s1    VBN   VSS   VSS  tail_unit
x9    s2    VBN   VSS   VSS  tail_unit
x10   s2    VBN   VSS   VSS  tail_unit

* loads
x11   OUTN  CMI   VDD   load_unit
x12   OUTN  VBL   VDD   load_unit
x13   OUTP  CMI   VDD   load_unit
x14   OUTP  VBL   VDD   load_unit

.ends ota_slice

* gm4: two stacks in series per side, 20 nA, K = 1/6
.subckt ota_narrow VDD VSS INP INN OUTP OUTN VBN CMI

* input pair
x1    OUTN  INP   a1    VSS  input_stack
x2    a1    INP   s1    VSS  input_stack
x3    OUTP  INN   a2    VSS  input_stack
x4    a2    INN   s2    VSS  input_stack

* triode degeneration
x5    s1    INP   mid   VSS  res_unit
x7    s2    INN   mid   VSS  res_unit

* tails
x9    s1    VBN   VSS   VSS  tail_unit
x10   s2    VBN   VSS   VSS  tail_unit

* loads
x11   OUTN  CMI   VDD   load_unit
x12   OUTP  CMI   VDD   load_unit

.ends ota_narrow
