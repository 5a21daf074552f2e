*------------------------------------------------------------------------------
* lpf.spice  output low-pass, two gm-C followers
*------------------------------------------------------------------------------

* reference and tail unit
.subckt tail_stack D G S B
x1    D     G     n1    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ 1/20 unit, W/L of 1/400 for the stack
x2    n1    G     n2    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x3    n2    G     n3    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x4    n3    G     n4    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x5    n4    G     n5    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x6    n5    G     n6    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x7    n6    G     n7    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x8    n7    G     n8    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x9    n8    G     n9    B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x10   n9    G     n10   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x11   n10   G     n11   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x12   n11   G     n12   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x13   n12   G     n13   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x14   n13   G     n14   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x15   n14   G     n15   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x16   n15   G     n16   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x17   n16   G     n17   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x18   n17   G     n18   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x19   n18   G     n19   B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
x20   n19   G     S     B    sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ stacked for length
.ends tail_stack

* output sink unit
.subckt sink_stack D G S B
x1    D     G     n1    B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ mirror unit, 1/f area
x2    n1    G     n2    B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ stacked for length and offset area
x3    n2    G     n3    B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ stacked for length and offset area
x4    n3    G     n4    B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ stacked for length and offset area
x5    n4    G     n5    B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ stacked for length and offset area
x6    n5    G     S     B    sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58 $ stacked for length and offset area
.ends sink_stack

* pair load and output source unit
.subckt load_stack D G S B
x1    D     G     n1    B    sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16 $ low VSG for headroom
x2    n1    G     S     B    sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16 $ stacked for offset area
.ends load_stack


.subckt follower VDD VSS IN FB OUT IBN

* reference and tails
XREF      IBN     IBN     VSS     VSS  tail_stack                                                                               $ 1/f area
XTA       sa      IBN     VSS     VSS  tail_stack                                                                               $ copy of reference
XTB       sb      IBN     VSS     VSS  tail_stack                                                                               $ copy of reference

* input pair
XINA      da      IN      sa      VSS  sky130_fd_pr__nfet_01v8     w=17    l=1   nf=1 ad=4.93   as=4.93   pd=34.58  ps=34.58    $ largest area the bp load allows, regular VT for mismatch and headroom
XINB      db      FB      sb      VSS  sky130_fd_pr__nfet_01v8     w=17    l=1   nf=1 ad=4.93   as=4.93   pd=34.58  ps=34.58    $ matches XINA

* degeneration
XDGA      sa      IN      sb      VSS  sky130_fd_pr__nfet_01v8     w=6.15  l=0.7   nf=1 ad=1.784  as=1.784  pd=12.88  ps=12.88  $ short for less bp load, W/L sets the cubic null at every corner
XDGB      sa      FB      sb      VSS  sky130_fd_pr__nfet_01v8     w=6.15  l=0.7   nf=1 ad=1.784  as=1.784  pd=12.88  ps=12.88  $ matches XDGA

* pair loads
XLDA_1    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDA_2    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDA_3    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDA_4    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDA_5    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDA_6    da      da      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_1    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_2    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_3    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_4    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_5    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom
XLDB_6    db      db      VDD     VDD  load_stack                                                                               $ mirror unit, low VSG for headroom

* copy of load B
XCPY_1    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPY_2    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPY_3    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPY_4    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPY_5    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPY_6    pf      db      VDD     VDD  load_stack                                                                               $ mirror unit
XCPC      fl      IBN     pf      pf   sky130_fd_pr__pfet_01v8     w=60   l=2   nf=6 ad=8.7    as=11.6   pd=61.74  ps=82.32     $ sets copy VDS equal to output source

* output source
* All three cascodes take their gate from the reference stack (about 0.56 V),
* which leaves the output source at least 0.3 V of drain headroom.
XSRC      pc      da      VDD     VDD  load_stack                                                                               $ mirror unit, offset and 1/f area
XCAS      OUT     IBN     pc      pc   sky130_fd_pr__pfet_01v8     w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58     $ weak inversion, headroom

* output sink
XFL1      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit, 1/f area
XFL2      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit
XFL3      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit
XFL4      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit
XFL5      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit
XFL6      fl      fl      VSS     VSS  sink_stack                                                                               $ mirror unit
XNCS      OUT     IBN     ns      VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58      $ sets sink VDS near diode stack
XSNK      ns      fl      VSS     VSS  sink_stack                                                                               $ one unit, 6:1 division

* integrating capacitor
XC1       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ 30x30 unit, 27 give 49 pF for 50 Hz
XC2       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC3       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC4       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC5       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC6       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC7       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC8       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC9       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC10      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC11      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC12      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC13      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC14      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC15      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC16      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC17      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC18      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC19      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC20      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC21      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC22      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC23      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC24      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC25      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC26      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1
XC27      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                  $ unit, as XC1

* wire estimates
CWIN      IN      VSS     3f
CWDA      da      VSS     3f
CWDB      db      VSS     3f
CWFL      fl      VSS     3f
CWPC      pc      VSS     2f
CWPF      pf      VSS     2f
CWNS      ns      VSS     2f
CWOUT     OUT     VSS     5f

.ends follower


* Each follower's feedback input is a pin, joined to its output in the top
* cell, so the loop bench can open it on this cell.
.subckt lpf VDD VSS INP INN OUTP OUTN FBP FBN IBN

* IBN feeds both reference stacks, so each follower takes half.
XFP       VDD VSS INP FBP OUTP IBN follower
XFN       VDD VSS INN FBN OUTN IBN follower

.ends lpf
