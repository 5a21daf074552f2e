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

.subckt bias VDD VSS IBIAS IBP_GM1 IBP_RES IBN_RES IBN_LPF VCM1 VCM2 PON PONB

* Each mirror device is two w=4 l=16 halves in series, the W/L of the w=2
* l=16 unit at four times its area. Every block shares this mirror's
* mismatch, so its area sets much of the supply and f0 spread.

* The sink that feeds the PMOS diode and the two VCM sources carry lvt
* cascodes. Without them every current rose with the supply, the sink's
* drain at the PMOS diode's gate, and the common modes rose 8 mV from where
* the power-on pulse ends to 1.8 V; with them 5.5 mV (failure log, slow
* ramp, third run).

* input diode, five units for 50 nA
xdn1a   IBIAS IBIAS dn1m VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ IC 0.2, long for matching
xdn1b   dn1m IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half
xdn2a   IBIAS IBIAS dn2m VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
xdn2b   dn2m IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half
xdn3a   IBIAS IBIAS dn3m VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
xdn3b   dn3m IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half
xdn4a   IBIAS IBIAS dn4m VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
xdn4b   dn4m IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half
xdn5a   IBIAS IBIAS dn5m VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ unit
xdn5b   dn5m IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half

* sinks
xsg1aa  IBP_GM1 IBIAS sg1am VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 nA, two units
xsg1ab  sg1am IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half
xsg1ba  IBP_GM1 IBIAS sg1bm VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit
xsg1bb  sg1bm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half
xsresa  IBP_RES IBIAS sresm VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 nA
xsresb  sresm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half
xspc    pgate IBIAS spc VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ cascode, lvt under the diode's gate: 0.2 V across the mirror
xspma   spc IBIAS spmm VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 nA into the PMOS diode
xspmb   spmm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ second half

* PMOS diode and sources
xdpa    pgate pgate dpm VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ unit, IC 0.7
xdpb    dpm pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ second half
xpres1a IBN_RES pgate pres1m VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 nA, two units
xpres1b pres1m pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ second half
xpres2a IBN_RES pgate pres2m VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit
xpres2b pres2m pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ second half
xplpfa  IBN_LPF pgate plpfm VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 nA
xplpfb  plpfm pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half
xpcm1c  VCM1 pgate pcm1c VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ cascode, lvt: 0.2 V across the mirror
xpcm1a  pcm1c pgate pcm1m VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 nA
xpcm1b  pcm1m pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half
xpcm2c  VCM2 pgate pcm2c VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ cascode, as xpcm1c
xpcm2a  pcm2c pgate pcm2m VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 nA
xpcm2b  pcm2m pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ second half

* common-mode references
* Each reference is a replica of the resonator input stacks at their current
* density above a short lvt diode, so the pairs' tails keep about 0.3 V of
* drain voltage as the threshold moves with corner and temperature.
xcm1r   VCM1 cm1m VSS cm_replica
xcm1d   cm1m cm1m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ margin diode for the tails
xcm2r   VCM2 cm2m VSS cm_replica
xcm2d   cm2m cm2m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ margin diode for the tails

* power-on pulse
* The detector compares the supply with the stack xdd1 and xdd2 plus the gate
* of xdc. Below it xdc cannot sink its quarter unit, det rises and xrt holds
* the timer at VDD. Above it an eighth of a unit empties the timer over about
* 3 ms, and PON follows the timer through two inverters; PONB, its
* complement for the pfet halves of the switches, through a third.
* The timer discharges rather than charges so that every high-impedance node
* here rests at VSS with PON low. Newton's method pulls such nodes towards VSS
* through gmin, and a PON that rose during the op search closed the switches
* and trapped it (ff, 0 C).
xdd1    VDD VDD dd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ detector stack
xdd2    dd1 dd1 sen VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ detector stack
xsd1    sen IBIAS sd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit, four in series
xsd2    sd1 IBIAS sd2 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xsd3    sd2 IBIAS sd3 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xsd4    sd3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xdc     det sen VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ comparator, lvt and wide: threshold under 1.6 V at slow, 0 C
xpd1    pd1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit, four in series
xpd2    pd2 pgate pd1 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xpd3    pd3 pgate pd2 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xpd4    det pgate pd3 VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ quarter unit
xnd     detb det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ det inverted for the reset
xpdb    detb det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      $ minimum, drives one gate

* timer
xrt     tim detb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ reset to VDD
xst1    tim IBIAS st1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit, eight in series
xst2    st1 IBIAS st2 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst3    st2 IBIAS st3 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst4    st3 IBIAS st4 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst5    st4 IBIAS st5 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst6    st5 IBIAS st6 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst7    st6 IBIAS st7 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xst8    st7 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ eighth of a unit
xct1    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit
xct2    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit
xct3    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit
xct4    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit
xct5    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit
xct6    VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ timer capacitor unit

* output inverters
xin1    ob1 tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ long, the timer crosses it slowly
xip1    ob1 tim VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ long, as xin1
xin2    PON ob1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives six switch gates
xip2    PON ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum
xin3    PONB PON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ as xin2, so PONB rises as PON falls
xip3    PONB PON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ as xip2

.ends bias
