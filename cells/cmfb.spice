*------------------------------------------------------------------------------
* cmfb.spice  triode-sensing common-mode feedback amplifier
*------------------------------------------------------------------------------

* Eight series triode devices, one gate. The gate-to-channel capacitance feeds
* the output common mode forward into the sense node with the wrong sign,
* which sets a right-half-plane zero, so the string is no longer than the
* loop gain needs. The top device is lvt because its source and body bias
* stand highest, and a regular device there falls below threshold at fast
* and 0 C with bp at its low peak.
.subckt cmfb_string TOP G VSS
x1    TOP   G     n1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42               $ lvt top, on at the low peak
x2    n1    G     n2    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42               $ triode segment, long for high R
x3    n2    G     n3    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
x4    n3    G     n4    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
x5    n4    G     n5    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
x6    n5    G     n6    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
x7    n6    G     n7    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
x8    n7    G     VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.122          as=0.122          pd=1.42               ps=1.42
.ends cmfb_string

* CMO is a low-impedance diode node. Its current falls as the sensed
* common mode rises above VCM, so the PMOS loads mirrored from it back off.
* The strings stand on a diode floor near 0.3 V, which lowers their overdrive
* and raises the sense gain about six times at the raised common mode.
.subckt cmfb VDD VSS INP INN VCM VBP CMO

* sense branch source, a copy of one tail unit
xs1   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58               $ unit source, VBP/8
xs2   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs3   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs4   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs5   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs6   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs7   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58
xs8   d     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1         l=8   ad=0.29           as=0.29           pd=2.58               ps=2.58

* level shift pair
xd    d     d     sense VSS  sky130_fd_pr__nfet_01v8  w=2         l=8   ad=0.58           as=0.58           pd=4.58               ps=4.58               $ weak inversion, long for low DIBL
xo    CMO   d     ref   VSS  sky130_fd_pr__nfet_01v8  w=2         l=8   ad=0.58           as=0.58           pd=4.58               ps=4.58               $ weak inversion, long for low DIBL

* sense and reference strings
xtp   sense INP   sb    cmfb_string
xtn   sense INN   sb    cmfb_string
xr1   ref   VCM   sb    cmfb_string
xr2   ref   VCM   sb    cmfb_string

* string floor
xf1   sb    sb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xf2   sb    sb    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45  as=1.45  pd=10.58  ps=10.58

* output diode, replica of one load unit
xa    CMO   CMO   VDD   load_unit

.ends cmfb

