* follower_offset.sp  input offset of each low-pass follower at the bp common mode

.param vcm = 0.9

vdd     vdd  0    {vdd}
vcm     cm   0    {vcm}
rsrcp   cm   inp  100k
rsrcn   cm   inn  100k
bibn    0    ibn  i = 10n*(temper+273.15)/300.15

xlpf    vdd 0 inp inn outp outn outp outn ibn lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vosp = v(outp) - v(inp)
let vosn = v(outn) - v(inn)
wrdata follower_offset.dat vosp vosn
.endc
.end
