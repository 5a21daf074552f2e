* share.sp  node capacitance of the resonator at one MIM density

* The share command writes a copy of this deck for each MIM corner, behind
* the run's models with only the capacitor corner changed.

* host bias, as in fixture.spice
bibias  0      ibias  i = 50n*(temper+273.15)/300.15
ribias  ibias  0      1g

xbias   vdd 0 ibias ibp_gm1 ibp_res ibn_res ibn_lpf vcm1 vcm2 pon ponb bias
xres    vdd 0 bpp bpn ibp_res ibn_res vcm1 vcm2 cm1 cm1 cm2 cm2 pon ponb resonator

vdd     vdd  0  {vdd}

* The folds of gm1 draw this from each bp node in the amplifier.
igp     bpp  0  4.5n
ign     bpn  0  4.5n

* each pair driven through a floating midpoint, the other pair shorted
.param acb = 0.5
.param aci = 0
vbpa    bpp       bpmid     dc 0 ac {acb}
vbpb    bpmid     bpn       dc 0 ac {acb}
vita    xres.itp  itmid     dc 0 ac {aci}
vitb    itmid     xres.itn  dc 0 ac {aci}

* one MIM unit alone, for the density itself
xref    ref  0  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
vref    ref  0  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 8k 8k
let vbd = v(bpp) - v(bpn)
let ibp = i(vbpa)
let iref = i(vref)
wrdata share_bp.dat vbd ibp iref
alterparam acb = 0
alterparam aci = 0.5
reset
ac lin 1 8k 8k
let vid = v(xres.itp) - v(xres.itn)
let iit = i(vita)
wrdata share_it.dat vid iit
.endc
.end
