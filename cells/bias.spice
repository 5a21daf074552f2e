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

.subckt bias VDD VSS IBIAS IBP_GM1 IBP_RES IBN_RES IBN_LPF VCM1 VCM2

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

.ends bias
