*------------------------------------------------------------------------------
* lpf.spice  output low-pass, two gm-C followers
*------------------------------------------------------------------------------

.subckt follower VDD VSS IN FB OUT IBN

* reference
XREF_1    IBN     IBN     ref_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low gm/ID, 1/f area
XREF_2    ref_1   IBN     ref_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_3    ref_2   IBN     ref_3   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_4    ref_3   IBN     ref_4   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_5    ref_4   IBN     ref_5   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_6    ref_5   IBN     ref_6   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_7    ref_6   IBN     ref_7   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_8    ref_7   IBN     ref_8   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_9    ref_8   IBN     ref_9   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_10   ref_9   IBN     ref_10  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_11   ref_10  IBN     ref_11  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_12   ref_11  IBN     ref_12  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_13   ref_12  IBN     ref_13  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_14   ref_13  IBN     ref_14  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_15   ref_14  IBN     ref_15  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_16   ref_15  IBN     ref_16  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_17   ref_16  IBN     ref_17  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_18   ref_17  IBN     ref_18  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_19   ref_18  IBN     ref_19  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XREF_20   ref_19  IBN     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length

* tail sinks
XTA_1     sa      IBN     ta_1    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copy of reference
XTA_2     ta_1    IBN     ta_2    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_3     ta_2    IBN     ta_3    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_4     ta_3    IBN     ta_4    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_5     ta_4    IBN     ta_5    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_6     ta_5    IBN     ta_6    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_7     ta_6    IBN     ta_7    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_8     ta_7    IBN     ta_8    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_9     ta_8    IBN     ta_9    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_10    ta_9    IBN     ta_10   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_11    ta_10   IBN     ta_11   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_12    ta_11   IBN     ta_12   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_13    ta_12   IBN     ta_13   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_14    ta_13   IBN     ta_14   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_15    ta_14   IBN     ta_15   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_16    ta_15   IBN     ta_16   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_17    ta_16   IBN     ta_17   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_18    ta_17   IBN     ta_18   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_19    ta_18   IBN     ta_19   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTA_20    ta_19   IBN     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_1     sb      IBN     tb_1    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copy of reference
XTB_2     tb_1    IBN     tb_2    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_3     tb_2    IBN     tb_3    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_4     tb_3    IBN     tb_4    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_5     tb_4    IBN     tb_5    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_6     tb_5    IBN     tb_6    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_7     tb_6    IBN     tb_7    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_8     tb_7    IBN     tb_8    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_9     tb_8    IBN     tb_9    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_10    tb_9    IBN     tb_10   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_11    tb_10   IBN     tb_11   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_12    tb_11   IBN     tb_12   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_13    tb_12   IBN     tb_13   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_14    tb_13   IBN     tb_14   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_15    tb_14   IBN     tb_15   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_16    tb_15   IBN     tb_16   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_17    tb_16   IBN     tb_17   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_18    tb_17   IBN     tb_18   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_19    tb_18   IBN     tb_19   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length
XTB_20    tb_19   IBN     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=20  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked for length

* input pair
XINA      da      IN      sa      VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=1   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ weak inversion, offset and 1/f area
XINB      db      FB      sb      VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=1   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ weak inversion, offset and 1/f area

* degeneration
XDGA      sa      IN      sb      VSS  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=1   nf=1 ad=1.856  as=1.856  pd=13.38  ps=13.38  $ K near cubic null
XDGB      sa      FB      sb      VSS  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=1   nf=1 ad=1.856  as=1.856  pd=13.38  ps=13.38  $ K near cubic null

* pair loads
XLDA_1    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDA_2    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDA_3    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDA_4    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDA_5    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDA_6    da      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_1    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_2    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_3    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_4    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_5    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom
XLDB_6    db      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, low VSG for headroom

* copy of load B
XCPY_1    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPY_2    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPY_3    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPY_4    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPY_5    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPY_6    pf      db      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit
XCPC      fl      IBN     pf      pf   sky130_fd_pr__pfet_01v8     w=60   l=2   nf=6 ad=8.7    as=11.6   pd=61.74  ps=82.32  $ sets copy VDS equal to output source

* output source
* All three cascodes take their gate from the reference stack (about 0.56 V),
* which leaves the output source at least 0.3 V of drain headroom.
XSRC      pc      da      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt w=40   l=4   nf=2 ad=5.8    as=11.6   pd=40.58  ps=81.16  $ mirror unit, offset and 1/f area
XCAS      OUT     IBN     pc      pc   sky130_fd_pr__pfet_01v8     w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ weak inversion, headroom

* output sink
XFL1_1    fl      fl      fl1_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL1_2    fl1_1   fl      fl1_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL1_3    fl1_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL2_1    fl      fl      fl2_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL2_2    fl2_1   fl      fl2_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL2_3    fl2_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL3_1    fl      fl      fl3_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL3_2    fl3_1   fl      fl3_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL3_3    fl3_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL4_1    fl      fl      fl4_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL4_2    fl4_1   fl      fl4_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL4_3    fl4_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL5_1    fl      fl      fl5_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL5_2    fl5_1   fl      fl5_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL5_3    fl5_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL6_1    fl      fl      fl6_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XFL6_2    fl6_1   fl      fl6_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XFL6_3    fl6_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XNCS      OUT     IBN     ns      VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ sets sink VDS near diode stack
XSNK_1    ns      fl      snk_1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror unit, 1/f area
XSNK_2    snk_1   fl      snk_2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length
XSNK_3    snk_2   fl      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=20  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ stacked for length

* integrating capacitor
XC1       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 30x30 unit, 25 give 45 pF for 50 Hz
XC2       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC3       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC4       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC5       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC6       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC7       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC8       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC9       OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC10      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC11      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC12      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC13      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC14      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC15      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC16      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC17      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC18      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC19      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC20      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC21      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC22      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC23      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC24      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1
XC25      OUT     VSS     sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ unit, as XC1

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
