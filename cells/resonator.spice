*------------------------------------------------------------------------------
* resonator.spice  gm-C bandpass core with common-mode loops
*------------------------------------------------------------------------------

* The common-mode loops close outside the cell: each CMO pin drives the CMI pin
* of its loop in the top cell, so the loop bench can open them on this cell.
.subckt resonator VDD VSS BPP BPN IBP IBN VCM1 VCM2 CMO1 CMI1 CMO2 CMI2

* bias
xb1   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58               $ unit diode, 2.5 nA
xb2   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58               $ unit diode, 2.5 nA
xb3   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58               $ unit diode, 2.5 nA
xb4   IBP   IBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58               $ unit diode, 2.5 nA
xb5   vbn   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4.2       l=8   ad=1.218          as=1.218          pd=8.98               ps=8.98               $ NMOS mirror master, 10 nA
xb6   IBN   IBN   vbn   VSS  sky130_fd_pr__nfet_01v8  w=0.42      l=8   ad=0.122          as=0.122          pd=1.42               ps=1.42               $ lifts IBN to cascode gate

* gm2, bp to it
xgm2  VDD VSS BPP BPN ITP ITN vbn IBN CMI2 ota_kj
+ win=0.42 lin=4 wdeg=0.42 ldeg=4 wtail=2.6 ltop=7.6 lbot=1.9

* gm3, it to bp, inverting
xgm3  VDD VSS ITP ITN BPN BPP vbn IBN CMI1 ota_kj
+ win=0.42 lin=4 wdeg=0.42 ldeg=4 wtail=12.6 ltop=1.43 lbot=0.36

* gm4, bp damping
xgm4  VDD VSS BPP BPN BPN BPP vbn IBN CMI1 ota_kj
+ win=0.42 lin=8 wdeg=0.42 ldeg=8 wtail=1.68 ltop=8.6 lbot=2.15

* common-mode loops
xcm1  VDD VSS BPP BPN VCM1 IBP CMO1 cmfb
xcm2  VDD VSS ITP ITN VCM2 IBP CMO2 cmfb

* bp integrator
* Each pair is placed in opposite orientation so both nodes see the same
* bottom-plate parasitic.
xcb1  BPP BPN sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45   $ floating share of bp, half of 0.84 pF
xcb2  BPN BPP sky130_fd_pr__cap_mim_m3_1 w=14.45 l=14.45   $ reversed so both nodes see one bottom plate

* grounded share at bp, slows the bp common-mode loop
xcg1  BPP VSS sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4   $ grounded share of bp, 0.54 pF
xcg2  BPN VSS sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4   $ matches xcg1

* it integrator
xci1  ITP ITN sky130_fd_pr__cap_mim_m3_1 w=16.85 l=16.85   $ floating share of it, half of 1.14 pF
xci2  ITN ITP sky130_fd_pr__cap_mim_m3_1 w=16.85 l=16.85   $ reversed so both nodes see one bottom plate

* oxide share of the integrating capacitance
xgbp1 VSS   BPP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbp2 VSS   BPP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbp3 VSS   BPP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbp4 VSS   BPP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbn1 VSS   BPN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbn2 VSS   BPN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbn3 VSS   BPN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgbn4 VSS   BPN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgip1 VSS   ITP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgip2 VSS   ITP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgip3 VSS   ITP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgip4 VSS   ITP   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgin1 VSS   ITN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgin2 VSS   ITN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgin3 VSS   ITN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias
xgin4 VSS   ITN   VSS   VSS  sky130_fd_pr__nfet_01v8  w=4         l=4   ad=1.16           as=1.16           pd=8.58               ps=8.58               $ gate capacitor, inverted by node bias

* wire estimates
cwbp  BPP VSS 5f
cwbn  BPN VSS 5f
cwip  ITP VSS 5f
cwin  ITN VSS 5f

.ends resonator
