*------------------------------------------------------------------------------
* bias.spice  PTAT reference mirror and common-mode references
*------------------------------------------------------------------------------
* IBIAS (50 nA at 27 C, PTAT) flows into the pin. IBP_* pins sink current out
* of a block, IBN_* pins source current into a block. Unit current 10 nA.

* Twelve resonator units in series at 10 nA run at the density of a
* three-unit input stack at 40 nA.
.subckt cm_replica TOP S VSS
x1      TOP TOP n1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x2      n1  TOP n2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x3      n2  TOP n3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x4      n3  TOP n4  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x5      n4  TOP n5  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x6      n5  TOP n6  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x7      n6  TOP n7  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x8      n7  TOP n8  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x9      n8  TOP n9  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x10     n9  TOP n10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x11     n10 TOP n11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
x12     n11 TOP S   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resonator unit
.ends cm_replica

.subckt bias VDD VSS IBIAS IBP_GM1 IBP_RES IBN_RES IBN_LPF VCM1 VCM2 PON

* input diode, five units for 50 nA
xdn1    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IC 0.2, long for matching
xdn2    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xdn3    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xdn4    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xdn5    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* sinks
xsg1a   IBP_GM1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 nA, two units
xsg1b   IBP_GM1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xsres   IBP_RES IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 nA
xspm    pgate   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 nA into the PMOS diode

* PMOS diode and sources
xdp     pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ unit, IC 0.7
xpres1  IBN_RES pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 20 nA, two units
xpres2  IBN_RES pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ unit
xplpf   IBN_LPF pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 10 nA
xpcm1   VCM1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 10 nA
xpcm2   VCM2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 10 nA

* common-mode references
* Each reference is a replica of the resonator input stacks at their current
* density above a short lvt diode, so the pairs' tails keep about 0.3 V of
* drain voltage as the threshold moves with corner and temperature.
xcm1r   VCM1 cm1m VSS cm_replica
xcm1d   cm1m cm1m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ margin diode for the tails
xcm2r   VCM2 cm2m VSS cm_replica
xcm2d   cm2m cm2m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ margin diode for the tails

* power-on pulse
* The detector compares the supply with the stack xdd1 to xdd3 plus the gate
* of xdc. Below it xdc cannot sink its quarter unit and det rises, which holds
* the timer capacitor empty. Above it the timer charges for about 3 ms until
* the first inverter trips. With a steady supply the only DC state has det and
* PON low and the timer at VDD, where xpt carries no current.
xdd1    VDD VDD dd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ detector stack
xdd2    dd1 dd1 sen VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ detector stack
xsd1    sen IBIAS sd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit, four in series
xsd2    sd1 IBIAS sd2 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit
xsd3    sd2 IBIAS sd3 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit
xsd4    sd3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit
xdc     det sen VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ comparator, lvt and wide to end the range near 1.6 V
xpd1    pd1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit, four in series
xpd2    pd2 pgate pd1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit
xpd3    pd3 pgate pd2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit
xpd4    det pgate pd3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ quarter unit

* timer
xpt1    pt1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ eighth of a unit, eight in series
xpt2    pt2 pgate pt1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt3    pt3 pgate pt2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt4    pt4 pgate pt3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt5    pt5 pgate pt4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt6    pt6 pgate pt5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt7    pt7 pgate pt6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xpt8    tim pgate pt7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ timer source
xrt     tim det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ reset, long against leakage
xct1    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct2    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct3    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct4    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct5    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct6    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct7    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct8    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct9    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct10   VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct11   VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit
xct12   VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ timer capacitor unit

* output inverters; the first is long, as the timer crosses it slowly
xin1    ob1 tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1    ob1 tim VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin2    ob2 ob1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2    ob2 ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin3    PON ob2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3    PON ob2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
