*------------------------------------------------------------------------------
* resonator.spice  attenuated gm-C bandpass core with common-mode loops
*------------------------------------------------------------------------------

* The common-mode loops close outside the cell: each CMO pin drives the CMI pin
* of its loop in the top cell, so the loop bench can open them on this cell.
.subckt resonator VDD VSS BPP BPN IBP IBN VCM1 VCM2 CMO1 CMI1 CMO2 CMI2 PON PONB

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------

* tail gate, 20 nA a unit
xtm   VSS   IBN   VCM1  tail_master

* The sense current of both common-mode loops is a copy of one tail unit, so
* the loads that the loops set match the tails they feed.
xtc   VSS   vbp   IBN   VCM1  tail_copy
xp1   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp2   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp3   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp4   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp5   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp6   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp7   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xp8   vbp   vbp   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA

* fixed load gate, one load unit at the tail current
xlc   VSS   vbl   IBN   VCM1  tail_copy
xld   vbl   vbl   VDD   load_unit

* The folds of gm1 sink 3 to 6 nA from each bp node. These sources return
* most of it, so the bp loop trims only the rest.
xtrp  BPP   vbl   VDD   load_trim
xtrn  BPN   vbl   VDD   load_trim

* PMOS reference on IBP, 2.5 nA a unit
xb1   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xb2   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xb3   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA
xb4   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit diode, 2.5 nA

* Gates of the attenuators' DC feeds. The wide replica at 2.5 nA sets each
* feed near 1 pA per UT at VDS = 0, 25 to 40 GOhm over the corners and within
* 15% from 0 to 70 C. The narrow feed units sit in another bin than the
* replica, so the W/L ratio sets the level only roughly.
xf1   vr1   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit source, 2.5 nA
xr11  vr1   vr1   VCM1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr12  vr1   vr1   VCM1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr13  vr1   vr1   VCM1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr14  vr1   vr1   VCM1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr15  vr1   vr1   VCM1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xf2   vr2   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ unit source, 2.5 nA
xr21  vr2   vr2   VCM2  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr22  vr2   vr2   VCM2  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr23  vr2   vr2   VCM2  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr24  vr2   vr2   VCM2  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053
xr25  vr2   vr2   VCM2  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ wide replica, W/L 25 against 0.0053

*------------------------------------------------------------------------------
* Transconductors
*------------------------------------------------------------------------------

* gm2, bp to it, two slices; the it loop trims the loads of the first only
xgm21 VDD VSS g2p g2n ITP ITN IBN CMI2 vbl ota_slice
xgm22 VDD VSS g2p g2n ITP ITN IBN vbl  vbl ota_slice

* gm3, it to bp, inverting, three slices; the bp loop trims the loads of the
* first as well as gm4's, so it holds the common mode under mismatch
xgm31 VDD VSS g3p g3n BPN BPP IBN CMI1 vbl ota_slice
xgm32 VDD VSS g3p g3n BPN BPP IBN vbl vbl ota_slice
xgm33 VDD VSS g3p g3n BPN BPP IBN vbl vbl ota_slice

* gm4, bp damping
xgm4  VDD VSS g4p g4n BPN BPP IBN CMI1 ota_narrow

* common-mode loops
xcm1  VDD VSS BPP BPN VCM1 vbp CMO1 cmfb
xcm2  VDD VSS ITP ITN VCM2 vbp CMO2 cmfb

*------------------------------------------------------------------------------
* Attenuators
*------------------------------------------------------------------------------

* Each gate sees its node through MIM units above gate-oxide units, and gets
* its DC from the same node through a feed. A transmission gate across each
* feed holds the gate on its node while PON is high. An nfet alone is near
* its threshold at the node's 1.1 V at slow, 70 C and 1.7 V: its resistance
* against the gate capacitance turned the unattenuated loop into an
* oscillator of 0.5 V, and the gates were let go mid-swing.

* gm2, 2 MIM over 12 oxide units a side
xag2p1  BPP  g2p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag2p2  BPP  g2p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog2p1  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p2  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p3  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p4  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p5  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p6  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p7  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p8  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p9  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p10  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p11  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2p12  VSS  g2p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg2p   BPP  g2p  vr1  VDD  VSS  dc_feed
xsg2p   BPP  PON  g2p  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp2p   BPP  PONB  g2p  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak
xag2n1  BPN  g2n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag2n2  BPN  g2n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog2n1  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n2  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n3  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n4  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n5  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n6  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n7  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n8  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n9  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n10  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n11  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog2n12  VSS  g2n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg2n   BPN  g2n  vr1  VDD  VSS  dc_feed
xsg2n   BPN  PON  g2n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp2n   BPN  PONB  g2n  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak

* gm4, 5 MIM over 12 oxide units a side
xag4p1  BPP  g4p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4p2  BPP  g4p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4p3  BPP  g4p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4p4  BPP  g4p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4p5  BPP  g4p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog4p1  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p2  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p3  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p4  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p5  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p6  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p7  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p8  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p9  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p10  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p11  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4p12  VSS  g4p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg4p   BPP  g4p  vr1  VDD  VSS  dc_feed
xsg4p   BPP  PON  g4p  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp4p   BPP  PONB  g4p  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak
xag4n1  BPN  g4n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4n2  BPN  g4n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4n3  BPN  g4n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4n4  BPN  g4n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag4n5  BPN  g4n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog4n1  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n2  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n3  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n4  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n5  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n6  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n7  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n8  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n9  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n10  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n11  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog4n12  VSS  g4n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg4n   BPN  g4n  vr1  VDD  VSS  dc_feed
xsg4n   BPN  PON  g4n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp4n   BPN  PONB  g4n  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak

* gm3, 6 MIM over 7 oxide units a side
xag3p1  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3p2  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3p3  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3p4  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3p5  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3p6  ITP  g3p  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog3p1  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p2  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p3  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p4  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p5  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p6  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3p7  VSS  g3p  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg3p   ITP  g3p  vr2  VDD  VSS  dc_feed
xsg3p   ITP  PON  g3p  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp3p   ITP  PONB  g3p  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak
xag3n1  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3n2  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3n3  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3n4  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3n5  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xag3n6  ITN  g3n  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, Ca
xog3n1  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n2  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n3  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n4  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n5  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n6  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xog3n7  VSS  g3n  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=5  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ oxide unit, Cb
xdg3n   ITN  g3n  vr2  VDD  VSS  dc_feed
xsg3n   ITN  PON  g3n  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ power-on switch, minimum diffusions
xsp3n   ITN  PONB  g3n  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ its pfet half, on where the nfet is weak

*------------------------------------------------------------------------------
* Integrating capacitance
*------------------------------------------------------------------------------

* Each floating pair is placed in opposite orientation so both nodes see the
* same bottom plate. The oxide units are nfet gates held in inversion by the
* node common mode.

* bp
xcb1  BPP  BPN  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, floating
xcb2  BPN  BPP  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, reversed
xmbp1  BPP  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmbp2  BPP  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmbn1  BPN  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmbn2  BPN  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded

* it
xci1  ITP  ITN  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, floating
xci2  ITN  ITP  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, reversed
xmip1  ITP  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmip2  ITP  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmin1  ITN  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded
xmin2  ITN  VSS  sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ MIM unit, grounded


.ends resonator
