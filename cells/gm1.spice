*------------------------------------------------------------------------------
* gm1.spice  cascoded PMOS input transconductor
*------------------------------------------------------------------------------

* Four series units of the NMOS mirror. The reference and the sinks are all
* built from it, so their ratio is set by the count of stacks alone.
.subckt fold_stack D G S B
x1      D       G     n1       B    sky130_fd_pr__nfet_01v8     w=2.4   l=20  nf=1  ad=0.696   as=0.696   pd=5.38    ps=5.38      $ long unit, gm/ID 7, 1/f area
x2      n1      G     n2       B    sky130_fd_pr__nfet_01v8     w=2.4   l=20  nf=1  ad=0.696   as=0.696   pd=5.38    ps=5.38      $ unit, as x1
x3      n2      G     n3       B    sky130_fd_pr__nfet_01v8     w=2.4   l=20  nf=1  ad=0.696   as=0.696   pd=5.38    ps=5.38      $ unit, as x1
x4      n3      G     S        B    sky130_fd_pr__nfet_01v8     w=2.4   l=20  nf=1  ad=0.696   as=0.696   pd=5.38    ps=5.38      $ unit, as x1
.ends fold_stack

.subckt gm1 VDD VSS INP INN OUTP OUTN IBP

* Every current is mirrored from IBP alone, so the fold balance does not
* depend on how well two reference currents match.

*------------------------------------------------------------------------------
* PMOS mirrors, unit 40 nA
*------------------------------------------------------------------------------

* Every mirror is built from one unit device, because the kit's corner
* threshold shift scales with total width and would upset the fold balance.

* reference on IBP
XPREF1     pref1    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58      $ two units in series, 20 nA
XPREF2     pref     IBP   pref1    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XPREF1
XPREFC     IBP      IBP   pref     VDD  sky130_fd_pr__pfet_01v8     w=48    l=1.5 nf=12 ad=6.96    as=8.12    pd=51.48   ps=60.06     $ cascode, sets mirror VSD

* tail 480 nA
XTAIL1     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58      $ unit, gm/ID 8
XTAIL2     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL3     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL4     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL5     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL6     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL7     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL8     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL9     ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL10    ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL11    ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAIL12    ptail    IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ unit, as XTAIL1
XTAILC     tail     IBP   ptail    VDD  sky130_fd_pr__pfet_01v8     w=1152  l=1.5 nf=288 ad=167.04  as=168.2   pd=1235.52 ps=1244.1   $ weak inversion cascode

* output sources 40 nA
XSRCP      srcp     IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58      $ unit, low noise
XSRCPC     OUTP     IBP   srcp     VDD  sky130_fd_pr__pfet_01v8     w=96    l=1.5 nf=24 ad=13.92   as=15.08   pd=102.96  ps=111.54    $ weak inversion cascode
XSRCN      srcn     IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58      $ unit, low noise
XSRCNC     OUTN     IBP   srcn     VDD  sky130_fd_pr__pfet_01v8     w=96    l=1.5 nf=24 ad=13.92   as=15.08   pd=102.96  ps=111.54    $ weak inversion cascode

* feed 40 nA to the NMOS reference
XFEED      feed     IBP   VDD      VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=20  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58      $ unit, sets the sink ratio
XFEEDC     ng       IBP   feed     VDD  sky130_fd_pr__pfet_01v8     w=96    l=1.5 nf=24 ad=13.92   as=15.08   pd=102.96  ps=111.54    $ weak inversion cascode

*------------------------------------------------------------------------------
* NMOS mirrors, ratio 7
*------------------------------------------------------------------------------


* reference, one string of unit stacks
XNREFC     ng       ng    nref     VSS  sky130_fd_pr__nfet_01v8     w=72    l=3   nf=18 ad=10.44   as=11.6    pd=77.22   ps=85.8      $ cascode, sets sink VDS
XNREF1     nref     ng    nref1    VSS  fold_stack      $ 28 units in series, 40 nA
XNREF2     nref1    ng    nref2    VSS  fold_stack
XNREF3     nref2    ng    nref3    VSS  fold_stack
XNREF4     nref3    ng    nref4    VSS  fold_stack
XNREF5     nref4    ng    nref5    VSS  fold_stack
XNREF6     nref5    ng    nref6    VSS  fold_stack
XNREF7     nref6    ng    VSS      VSS  fold_stack

* fold sink P
XSINKP11   foldp    ng    sinkp1   VSS  fold_stack      $ 280 nA, two strings of 8 units
XSINKP12   sinkp1   ng    VSS      VSS  fold_stack
XSINKP21   foldp    ng    sinkp2   VSS  fold_stack      $ second string
XSINKP22   sinkp2   ng    VSS      VSS  fold_stack

* fold sink N
XSINKN11   foldn    ng    sinkn1   VSS  fold_stack      $ 280 nA, two strings of 8 units
XSINKN12   sinkn1   ng    VSS      VSS  fold_stack
XSINKN21   foldn    ng    sinkn2   VSS  fold_stack      $ second string
XSINKN22   sinkn2   ng    VSS      VSS  fold_stack

* fold cascodes
XCASP      OUTP     ng    foldp    VSS  sky130_fd_pr__nfet_01v8     w=72    l=3   nf=18 ad=10.44   as=11.6    pd=77.22   ps=85.8      $ weak inversion cascode
XCASN      OUTN     ng    foldn    VSS  sky130_fd_pr__nfet_01v8     w=72    l=3   nf=18 ad=10.44   as=11.6    pd=77.22   ps=85.8      $ weak inversion cascode

*------------------------------------------------------------------------------
* input pair
*------------------------------------------------------------------------------

XINP       foldn    INP   tail     VDD  sky130_fd_pr__pfet_01v8_hvt w=250   l=1   nf=5  ad=43.5    as=43.5    pd=301.74  ps=301.74    $ weak inversion, gm/ID 25
XINN       foldp    INN   tail     VDD  sky130_fd_pr__pfet_01v8_hvt w=250   l=1   nf=5  ad=43.5    as=43.5    pd=301.74  ps=301.74    $ weak inversion, gm/ID 25

* wire estimates
CWFOLDP    foldp    VSS  3f
CWFOLDN    foldn    VSS  3f
CWOUTP     OUTP     VSS  3f
CWOUTN     OUTN     VSS  3f

.ends gm1
