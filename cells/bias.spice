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

* Power-on pulse for the resonator's gate switches. A sixteenth of a mirror
* unit charges the timing capacitor, and POR stays high until the inverter
* trips, about 3.5 ms after the supply ramp. Once the capacitor reaches VDD
* the source has no voltage left and the inverter draws no current.
.subckt power_on VDD VSS PG POR

* source, sixteen mirror units in series
xs1     s1    PG    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the stack acts as one unit of 16 L
xs2     s2    PG    s1    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3     s3    PG    s2    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4     s4    PG    s3    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5     s5    PG    s4    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6     s6    PG    s5    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7     s7    PG    s6    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8     s8    PG    s7    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs9     s9    PG    s8    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs10    s10   PG    s9    VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs11    s11   PG    s10   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs12    s12   PG    s11   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs13    s13   PG    s12   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs14    s14   PG    s13   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs15    s15   PG    s14   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs16    ramp  PG    s15   VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timing capacitor, nfet gates in inversion above 0.5 V
xc1     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc4     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc5     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc6     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc7     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc8     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc9     VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc10    VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc11    VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc12    VSS   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inverter, long to keep the crossing current small
xip     POR   ramp  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin     POR   ramp  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends power_on

.subckt bias VDD VSS IBIAS IBP_GM1 IBP_RES IBN_RES IBN_LPF VCM1 VCM2 POR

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
xpor    VDD VSS pgate POR power_on

.ends bias
