Design failures
===============

Each failure met while designing Pomrix is kept here with its cause and its
fix. All figures come from schematic simulations (ngspice-45, sky130A) of the
block benches used while designing, unless a section names a sign-off run.

1. Kit models
-------------

**Model bin errors with fingers.** A pfet_01v8 of w=1.5 nf=3 stopped ngspice
with "u0 not positive". Without the kit's ``ngbehavior=hsa`` ngspice picks the
bin by total width while BSIM4 uses the width per finger. Every deck now runs
with the kit's init settings (signoff writes them), and the resonator uses no
narrow fingers at all.

**Ratioed mirrors by width.** Mirrors ratioed by ``nf`` or by width were off
by up to 20% (W=48 nf=12 against W=4 gave 14.6:1 instead of 12:1), and their
balance moved at the corners, because the kit's threshold shift scales with
the total width of an instance. The common-mode error of gm1 reached 11 nA per
side at ss and ff. Every ratioed mirror is now built from identical unit
instances, which brought gm1 to 3 to 6 nA per side.

**Pclm below zero.** An nfet of L=20 µm gave a fatal "Pclm < 0" at ss. The
resonator strings use L=16 µm; the bins end at 20.2 µm.

**PMOS at nanoamperes.** The pfet_01v8 current below a few nA hardly depends
on W between 0.5 and 4 µm, so the first resonator operating point put bp at
0.71 V. PMOS devices are ratioed by unit instances or by length. The pfet_01v8
also needs about 0.9 V of VSG at these currents, so no PMOS input pair fits a
0.9 V common mode at 1.7 V; the resonator OTAs and the followers use nfet
inputs.

2. gm1
------

**Tail matching.** An uncascoded tail gave 11 nA per side of common-mode error
at ff and 1.9 V, because its VSD differed from the reference's. The tail is
cascoded.

**Mirror headroom.** The PMOS mirror margin was 37 mV at ss with narrow
cascodes. Cascodes of W/L 64 per 40 nA give 96 mV.

**Output conductance.** Cascodes of L=1 µm left 0.09 nS per side. Longer
cascodes give 0.056 nS, against a goal of 0.05 nS; the rest comes from the
input pair loading the fold node, and a cascoded input pair would need a
tracking bias of about 0.2 V to keep its headroom at ff.

3. Resonator
------------

**Krummenacher pairs in weak inversion.** The first DC sweep of a pair showed
44% compression at the planned bp swing. In weak inversion the degenerated
pair scales its transconductance but hardly widens its range: the cubic term
is nulled near K = 2 and the range stays about 2·n·UT. The OTAs use K = 1 for
now. In the whole amplifier this gives the gain_1mv miss of section 6.

**Cascode bias.** A single stacked diode gave too low a cascode gate, which
left the input devices with 35 mV across them and moved f0 by -16% at 70 C.
Wide short cascodes (4/0.5 µm) fixed it.

**Start-up oscillation of the common-mode loops.** Both loops swung rail to
rail at power-up. The gate-to-channel capacitance of the long triode strings
fed the bp common mode forward into the sense node with the wrong sign, a
right-half-plane zero near 20 kHz. The strings were cut from 240 to 64 µm and
grounded MIM was added at bp.

**Weak integrator-node loop.** A common-mode loop for ``it`` at half current
left ``it`` 174 mV off its reference. Both loops are now identical.

**Common-mode loops at the raised common mode.** With the bp and it common
modes raised to about 1.06 V for the attenuated pairs, the triode strings ran
at 0.5 V of overdrive and 8 mV across them, and the loops settled 132 mV (bp)
and 85 mV (it) below their references. Longer strings and a larger load
mirror ratio raised the gain but put the bp loop at -42 degrees of margin
with the crossover at 34 kHz. The strings now stand on a diode floor near
0.3 V, the sense current is a copy of a tail unit, and each loop trims one
load unit a side while the others are biased from a tail copy: at least 75
degrees at every corner and crossing, both common modes within 17 mV of
their reference.

**gm1 fold current at bp.** With the load of each bp side matched to its
tails, the folds of gm1 still drew 3.0 nA (slow) to 6.1 nA (fast) from each
bp node, which put bp 26 mV under its reference. A fifth of a load unit
(five units in series) on each side returns most of it; the residue is
within 17 mV at every corner.

**Resonator G across the FET corners.** With the tails equal within 0.3%
across tt, ss and ff (replica master), f0 still moved -6.5% at ss and +6.2%
at ff. One lvt stack at a fixed 40 nA gives 6% less gm at ss and 5.5% more at
ff, a single unit 3.8% and 3.3%; the kit's corner shifts only the threshold
(about 24 mV for W = 0.42 µm), and gm at fixed current follows it. It is not
trimmed, and it sets the resonance spread: -6.6% at slow and 70 C, +8.9% at
fast and 0 C.

**Attenuator DC feed strength.** The feeds were sized for 50 GOhm from the
W/L ratio of a wide replica, but the narrow feed units sit in another bin and
measured 236 GOhm at 27 C (4.2 pA per mV, within 7% from 0 to 70 C). The
capacitor current at 8 kHz stays 5000 times larger. The simulator's gmin on
the feed's junction holds each gate about 50 mV below its node at DC, a
common-mode shift only.

**DC feed current at full swing.** In place, gm2's feed carries 0.63% (ff,
70 C) to 1.13% (ff, 0 C) of the current of its 0.41 pF Ca at the full swing,
against 0.5%. Driven alone with its gate held at the node's DC it carries
0.29 to 0.51%. In place the gmin of 1 pS across the feed's junction at the
gate draws about 1 pA, so the gate sits 50 mV under its node and the feed
runs forward-biased, with about 38 pS near that point whatever its own
strength. A feed with its body on its own node (and a replica with its body
on VCM) measured 0.05 to 0.07%, but put bp at 1.52 V, and it needs isolated
p-wells; it is not taken.

**Lag compensation that led.** A MIM capacitor across the pair sources was
sized on a pair driven from an ideal source to cancel its 0.56 degree transit
lag. Behind the attenuator the pair's gate loading already leads by about as
much, and the two together led 0.7 degrees. The capacitors are gone; the
summed lag is 0.48 degrees at typical.

**Compression of the attenuation itself.** With gm2 at k = 0.36 the full
swing compressed its G by 1.07%, of which 0.32% came from k: the input
stack's gate capacitance into its moving source is nonlinear. Lower
attenuation ratios with larger Cb, gm2 in two slices and gm3 in three, and a
lighter degeneration (K = 1/6) bring gm2 to -0.51% and gm3 to -0.42% at the
slow corner, where the MIM is high and k largest. The pairs alone, driven at
their gates, show no null of the cubic term at K = 1/6 and IC 6 (-0.29% at
20 mV, -0.67% at 30 mV and -1.2% at 40 mV a side at typical). gm4 in place
reads +0.15% at typical, although its pair alone compresses 0.43% at its
24 mV a side, so what else draws in-phase current from bp expands by about
0.6%; this is measured, not designed for.

**Gain low at typical.** With C_bp at 1.92 pF the Q of 3.5 needed G4 at
26 nS, and the gain was 38.9 dB at typical against 38 to 42. Taking one
floating MIM pair and one grounded unit a side off bp, with G2 and G4 lowered
20% by more oxide under their attenuators, gives C_bp 1.46 pF and G4
21.5 nS, near the design values, and 40.7 dB.

4. Low-pass
-----------

**Loop-gain bench.** A 1e9 H break inductor loaded the output at 0.1 Hz and
showed a false 19 dB of DC loop gain. The sign-off bench uses Middlebrook's
double injection, which needs no inductor.

**Built-in offset.** The first follower had -4 to -11 mV of offset and 49 dB
of loop gain, because its copy mirror ran at 1.5 V of drain voltage against
0.76 V on the diode and the stacked sink had a low output resistance.
Cascodes on the copy, the output source and the sink brought it to -0.14 mV
and 80 dB.

**Linearity null.** K = 3.1 gave -0.7% on the demodulated waveform, because
the real devices put the cubic null lower than the ideal equation. K = 2.5
gives +0.14% at typical and +0.85% at ss and 0 C.

**Input load.** An 18 µm² pair loaded each bp node with 55 fF at ss and 0 C,
over the 50 fF budget. A 16 µm² pair gives 49.7 fF at some cost in offset.

**Offset of the followers.** The nfet_01v8_lvt followers gave 2.18 mV of
differential offset over the 30 samples of ``follower_offset`` (21.8 µV at
the input), which left the offset row 6% of margin. A sensitivity run at
typical (a 1 mV step in series with each gate, weighted by the kit's
mismatch constant over the root of each device's or stack's area) put 1.82
of the 1.92 mV of each follower in its input pair, whose σVT is 5.46 mV·µm
over √18 µm², and most of the rest in the 1:6 output source (0.45 mV) and
the output sink unit (0.29 mV). The pair could not grow, because it already
loads bp with about 49 fF at ss, 0 C and 1.7 V. The pair and its
degeneration are now nfet_01v8, whose constant is 3.36 mV·µm. At 17 µm² and
with the degeneration scaled to keep K, the pair loads bp with 49.0 fF at
ss, 0 C and 1.7 V (AC at 8 kHz, one follower alone at 1.15 V, the same as
the lvt pair), and follower_linearity reads -0.18%, -0.07% and -0.25% at
typical, slow and fast (``signoff sim``). The sensitivity run gives 1.88 mV
differential, and 300 samples of ``follower_offset`` give 1.93 mV, while the
sign-off's 30 samples read 2.20 mV. The 30 samples of ``offset`` read
71.2 µV (|mean| + 3 sigma, sigma 23.5 µV) against 94.2 µV before. A longer
pfet load unit would take the mirrors' 0.56 mV down by √2 but move the total
by only 5%, so it was not taken. The regular-VT pair has more 1/f noise.
The low-pass share of the noise row rose to 0.170 µVrms, at its budget
line, and the row reads 0.370 µVrms against 0.346 µVrms before (``signoff
sim`` at slow and 70 C), so the stretch limit of 0.35 µVrms is now missed.

5. Benches
----------

**Low-pass noise counted twice.** The first noise run (``signoff sim``) read 0.84 µVrms at slow
and 70 C, 0.78 µVrms of it from the low-pass. With the choppers static, the
low-frequency noise of bp (current noise at ``it`` reaches bp through 1/G2 at
DC) passed straight into the follower, while in the amplifier the output
chopper moves it to the clock frequency, where the low-pass removes it. The
bench now takes the low-pass term from a separate low-pass whose inputs sit
at the bp common mode: 0.37 µVrms in all.

**Loop bench without the resonator.** signoff supplies the cells that the
deck instantiates, so a deck built from ``resonator_open`` and ``follower``
got neither file. The loop deck includes the resonator and low-pass files
itself, which keeps it on the schematic of those two cells.

**Fit of the slewing output.** At the nominal draw the gain ahead of the
low-pass read 40.289 dB and -0.59% at 1 mV, while ``dcgain`` read 40.278 dB
and +0.14% (``signoff sim`` at typical, a copy of its deck that also saves
the demodulated signal). The followers' DC gain is 0.9988, so the 0.1 mV
figures agree. At 1 mV the output is still slewing 1.5 ms into the -1 mV
plateau, which starts 200 mV away, and the exponential fit from there left
68 µV rms and read the final value 1.4% high. ``dcgain`` now fits from 3 ms,
with 2.8 µV rms, and reads 40.282 dB and -0.59% on the same tables.

**Low-band loop rows on an opened circuit that is unstable.** At gmin =
1e-15 the attenuated gates sit on their nodes at DC, and gm3's gate common
mode closes a slow positive loop from it through bp and gm2 back to it. The
circuit opened at the it break then holds a right-half-plane pole, its loop
gain starts negative (-952 at 1 mHz at typical, -591 at fast), and the loop
post stopped at typical and fast, leaving the three locked stability rows
unmeasured there. At slow the slow loop stays below one (+1410 at 1 mHz), and
the bp break shows no such pole at any corner. The loop post now reads each
margin at the crossover, and where the loop gain starts negative it takes the
slow pole where Re T last turns positive below the crossover. ``signoff sim``
of loop at the three corners and at 0 and 70 C (extracted core) gives 53.2 to
69.4 degrees for the bp loop, 65.2 to 74.5 degrees for the it loop and 87.2 to
87.8 degrees for the follower, with the slow pole at 0.58 to 1.15 Hz, 4.06 to
4.28 decades below the crossover.

The low-band rows are replaced by the ``kick`` bench, which moves all six
attenuated gates and both nodes of bp and it by +20 mV and by -20 mV from the
operating point through ``.ic``, with the clock static. At the same nine
points every node was within 0.016 mV of its operating point 1 s after the
kick and within 0.0033 mV after 1.5 s. With trapezoidal steps of 10 ms the
waveforms rang about the decay and the -20 mV run at fast and 0 C stalled, so
the deck integrates by Gear's method. In that run the it loop sits at its
limit while the nodes are held, and the release moves it by up to 0.87 V for
a few microseconds. All ten nodes are back within 1 mV after 0.30 s.

6. Amplifier
------------

**Compression at 1 mV.** The first whole-amplifier run (``signoff sim``
of dcgain at typical) gave 41.06 dB at 0.1 mV but 62.7% less gain at 1 mV;
the sign-off run on commit f723056 gives -62.5%. The bp node swings about
110 mV differential at 1 mV, several times the linear range of the
weak-inversion resonator pairs (section 3), so G2 and G3 compress, f0 falls
and the gain with it. The row stays pending. A fix needs the OTA range raised
about five times: about 250 nA of resonator current in pairs with a larger
effective degeneration, or an attenuating input, both of which change the
resonator's current and are left to the next design step.

The resonator now puts a MIM attenuator ahead of each transconductor
(section 3). ``signoff sim`` of dcgain on the schematic gives +0.39% at
typical and -1.43% at slow.

**Common mode lost under mismatch.** The first 30-sample ``offset`` run of
the attenuated resonator (``signoff run --only spec`` of the schematic on
commit 2aefd5b) gave no figure, because 8 samples showed a negative gain. In
sample 3 the bp common mode sat 170 mV below its reference and the bandpass
peaked at 74 dB (Q near 130). The bp loop trimmed only gm4's loads, one unit
a side, which cannot absorb the mismatch of the other load and tail units.
The loop now also trims the loads of the first gm3 slice. Ten samples then
gave 87 µV, gain 39.4 to 41.7 dB, and the bp loop still has 60.6 degrees at
fast.

**DC feeds against gmin.** Under mismatch bp also showed up to 350 mV of
differential DC while the gm2 gates moved 3 mV. Each subthreshold feed can
pass only about 0.5 pA before it saturates, while ngspice puts 1 pA (gmin) on
the junction at the gate, so the gates do not follow the DC of bp. Three
attempts were run on sample 5 and at the corners. A one-unit feed with two
replicas (about 25 GOhm) held bp within 13 mV but raised gain_1mv to +4.4%
at slow, from the feed's exponential current at full swing. A one-unit feed
with five replicas (about 60 GOhm) gave +4.9% at typical and 1.06% of gm2
compression at fast. A gmin of 1e-15 S kept the gates on their nodes, but the
it loop then showed positive feedback below 1 Hz at fast through the gates'
common mode, and one of six samples still rang. The four-unit feed stays. In
the final design the bp loop's wider trim holds the common mode, and the
remaining differential DC of bp under mismatch is left for the next step: a
pfet feed in an n-well tied to its own node would put no junction voltage
on the gate.

**Gates after power-up.** The ``gate_dc`` bench ramps the supply from 0 V in
100 us with IBIAS and the clock running, and averages each attenuated gate
against its node over eight whole clock periods from 5 ms after the supply
reaches 90%. With the substrate feeds (``signoff sim`` of gate_dc at typical
on the extracted core of commit c5e86c5) the gates sit 129.1 mV (0 C) and
197.5 mV (70 C) under their nodes, bp carries 25 and 110 mV of differential
DC, and it carries 90 to 150 mV. A feed that saturates near 0.5 pA needs
seconds to lift about 3 pF, so the row stays pending.

**Node-tied feeds and the operating point.** Each feed was placed in an
isolated p-well tied to its node, each replica in one tied to VCM, and a
minimum lvt switch across each feed in the same well. A power-on pulse from
the bias cell closed the switches: a sixteenth of a mirror unit charged
twelve nfet gate units until an inverter tripped, 2.96 to 3.82 ms after the
ramp over the corners and crossings in a run of the bias cell alone. In the
supply-ramp transient this worked. gate_dc read 0.149 mV (0 C) and 0.092 mV
(70 C) at typical on the schematic, and the redrawn core passed DRC and LVS
with the feeds in four node-tied wells. But ngspice could not find the
operating point of that circuit. Dynamic gmin, true gmin and source stepping
all failed at typical, on the schematic and on the extracted core, and each
run fell back to a transient operating point, which left the gates 160 to
190 mV under their nodes and it near 1.3 V. Every bench that starts from the
operating point would start from that state, and headroom at fast read
-544 to -685 mV from it. This is the likely cause of the earlier "bp at
1.52 V": with a one-unit feed and one replica (about 12 GOhm) the operating
point converged at typical and slow, but at fast it fell back in the same
way with bp at 1.70 V. None of the following made it converge at typical:
itl1 = 2000, more gmin and source steps, pivtol = 1e-24, rshunt = 1e14 and
1e15, gmin = 1e-15, a diode-connected pair across each feed, and feeds of
24, 48 and 60 GOhm. The substrate feeds stay until a feed is found whose
operating point ngspice can solve. Note that gm2's 0.5% limit with its
0.41 pF Ca keeps any feed above 10 GOhm. With the substrate feeds the
operating point at typical (extracted core) still puts every gate 50.8 mV
under its node with the default gmin and 0.18 mV with gmin = 1e-15.

**Where the node-tied operating point fails.** The node-tied circuit (commit
a5638c4) was run again with plain ``op`` decks made from its resonance run
folders on the schematic. At 27 C source stepping converges after both gmin
methods fail, and the state is sane: bp at 1.064 V, it at 1.061 V, every gate
on its node, VCM1 at 1.0637 V. The same state comes with the feed replaced by
a linear 240 GOhm resistor, and with each gate tied to its node by 1 Ohm, so
the feed device is not the cause. At 0 and 70 C every method fails, with or
without the power-on circuit. In the converged state at 27 C the bandpass
centre reads +11.6%: the tails now see the drain voltage that the tail master
was built for, so every G is larger than in the design centred with its gates
50 mV low. The resonator has therefore been centred on a gmin-biased
operating point, and it must be re-centred once an operating point with the
gates on their nodes converges at every corner and temperature. A further
attempt kept the substrate feeds and added only the node-tied switches and
the power-on pulse: ``gate_dc`` at typical read 3.40 mV (0 C) and 4.15 mV
(70 C) on the schematic, and resonance at typical read +56% from a failed
operating point, so it is not taken either.

**Newton's method against gates that follow their nodes.** A fifth attempt
looked for an operating point of the node-tied circuit that every bench can
use. Plain ``op`` decks of the resonator and bias cells alone (from the
``core`` bench's run folders, schematic), with each gate tied to its node by 1
Ohm in place of its feed, fail at 6 of 9 points (typical, slow and fast at 0
and 27 C; the three at 70 C converge by source stepping), and the fallback
ends with bp at 1.34 to 1.47 V and it at 0.74 to 0.82 V. None of these made
them converge: gmin from 1e-11 to 1e-15, gmin or source stepping alone with up
to 1000 steps, itl1 = 1000, abstol = 1e-16, the KLU solver, pivrel, and
nodesets on bp, it and all six gates. Over the range probed the circuit has
one state. With the common mode of gm3's gates held by a source anywhere from
0.6 to 1.4 V, op converges every time and the common mode of it moves only
from 1.033 to 1.061 V, so the path from it through gm3's gates to bp and back
through gm2 has an open-loop gain of at most 0.32 over that range and 0.007 at
the operating point. A 60 ms supply-ramp transient settles within 1 ms at bp
1.0895 V and it 1.0588 V (typical, 27 C), and returns there from a start with
bp at 1.39 V, it at 0.795 V and every other node at 0 V. Holding the common
mode of gm2's gates also converges; holding gm4's does not; a feed that takes
one eleventh of its gate's DC from the node and the rest from VCM2 converges,
and one that takes half does not. Newton's method therefore fails wherever the
common mode of gm2's or gm3's gates follows its node by more than about a
tenth, and following the node is what ``gate_dc`` asks for. The trap lies in
the tails: with ideal 20 nA sources in place of the tail units of gm3's three
slices, or of gm2's two, the tied circuit converges (by source stepping) at
typical 27 C, slow 0 C and fast 0 C. At the operating point the tails keep
about 0.2 V above saturation (their drains at 0.32 to 0.35 V), but on Newton's
path gm3's tails starve as the common mode of it falls while gm2's grow as
that of bp rises, and once both common-mode loops reach the end of their trim
range nothing breaks the circle. Cascoded tails in gm2's slices, with the
cascode gate held 0.15, 0.25 or 0.35 V above the tail gate by an ideal source,
converge at only 3 or 4 of 6 points (typical, slow and fast at 0 and 27 C),
and some of the failed points now end with bp low and it high, so cascodes
alone do not remove it. Nor does a wider trim range: with the loops trimming
the loads of every slice of gm2 and gm3 rather than of one each, the tied
circuit converges at 1 of the same 6 points.

An operating point taken from a 5 ms power-up (``optran 0 0 0 10u 5m 0`` in
each bench, commit 3992459 on branch ``tied``) reaches that state on the
resonator and bias cells at typical, slow and fast, with every gate within
0.2 mV of its node, but on the whole amplifier it costs about 200 s for each
analysis (the first 0.6 ms of the power-up take 1313 time points), against
7 s for a ``resonance`` run today, and ngspice repeats it for every ac or
noise analysis of a deck: the noise bench has eight and the loop bench six.
With the gates on their nodes, ``resonance`` on the extracted core read
-9.0% (typical), -13.0% (slow), -6.0% (fast) and -15.3% (slow, 70 C) for the
node-tied circuit from that power-up state, so that circuit would also need re-centring by about +10% (the +11.6% above came from a
source-stepped state of the whole amplifier on the schematic; the two have
not been reconciled). The substrate feeds stay. The row needs either
transconductors whose output common-mode current holds over a wide input
common mode, as ideal tail sources do, so that Newton's path has no trap, or
common-mode loops accurate to about 1.5 mV with each gate's common mode taken
from VCM.

**Seed-1 draw.** ``signoff sim signoff/pomrix.toml dcgain --corner typ
--samples 2`` (the command refuses one sample; its first sample runs with
seed 1) on commit c5e86c5 gives 38.27 dB and +25.4% on the 1 mV linearity
for the seed-1 draw, against 40.28 dB and +0.14% at the nominal draw. No
change of the feeds landed, so the draw is unchanged.

**Wiring of the drawn core.** The first extraction of the attenuated core
moved f0 by -11% at typical (``signoff sim`` of resonance, commit
2aefd5b plus the layout key). Magic put 143 to 226 fF on bp, it and each
attenuated gate, which lowers every attenuation ratio as well as adding node
capacitance. One oxide unit less under gm3 and gm4 and one grounded MIM unit
less on each side of bp and it re-centre the extracted core at +1.3%
(typical), -6.5% (slow, 70 C) and +7.4% (fast, 0 C).

**Headroom of the follower inputs.** The resonator's common mode rose from
0.9 V to 1.06 V (typical) and 1.15 V (slow) for its tails. At ss, 1.7 V and
0 C with bp 88 mV above that, the follower's feedback device had 15.3 mV
less than VDSAT across it (``headroom`` row). The regular-VT pair of
section 4 puts its sources about 0.2 V lower, which gives the low-pass inputs
at least 85.8 mV at every corner, 0 and 70 C, 1.7 and 1.9 V (``signoff sim``
of headroom, the worst at slow, 0 C and 1.7 V).

**Sense string top at fast and 0 C.** With bp 88 mV under its common mode at
fast, 0 C and 1.7 V, the top device of a sense string sits 16.3 mV under its
threshold (VGS 0.527 V against VTH 0.543 V), with its source and body bias
raised by the seven segments below it. Strings of six segments gave the
strings 22.2 mV there, at least 55.7 mV at typical and 90.3 mV at slow
(``signoff sim`` of headroom on the extracted core), and both loops at least
73 degrees. They moved f0 up by about 4% (schematic, typical), and one and a
half oxide units more under gm2 re-centred it to +0.89% (typical), -4.78%
(slow) and +5.47% (fast), -6.97% to +7.21% at the crossings, with
dcgain at 40.35 dB and +0.14% (typical) and 38.38 dB and -1.63% (slow). But
the first two mismatch draws of dcgain at typical went from 38.27 dB and
+25.4% (seed 1) and 40.33 dB and +0.98% (seed 2) to 40.42 dB and +8.10% and
46.22 dB and -46.5%, so the change is not taken.

A third attempt took seven segments and half an oxide unit more under gm2 on
each side (commit 10a524b on branch ``hr7``; ``signoff sim`` of headroom,
resonance, loop, dcgain and offset, extracted core). The string top then keeps
4.54 mV at fast, 0 C and 1.7 V, and headroom is met at all twelve points;
resonance reads +1.60% (typical), -3.99% (slow) and +6.11% (fast), -6.22% to
+7.85% at the crossings; with seven segments alone (before the half unit) both
common-mode loops kept at least 65.9 degrees; and dcgain gives 40.30 dB at
typical and -1.52% to +0.44% at 1 mV over the corners. But the seed-28 draw of
``offset`` locks bp against a rail, with the gain at 0.1 mV reading -204, so
the locked offset row and both mismatch gain rows go unmeasured. The same draw
with ``.option gmin=1e-15`` in a copy of its deck reads 40.61 dB and +0.46%
ahead of the low-pass: the lock is the gmin-biased gates again (R20), which
any change of the common-mode loops moves from one draw to another. The other
29 draws gave -1.70% to +1.19% at 1 mV. The change is not taken, and the row
stays pending after three recorded attempts; it can be taken up again once the
gates follow their nodes.

**Gain and linearity spread under mismatch.** The sign-off's 30 samples of
``dcgain`` at typical gave 38.27 to 41.16 dB and -2.03% to +25.4%. The offset
bench now measures both figures ahead of the low-pass on every sample, and
its 30 samples at typical (``signoff sim``) with the default gmin read the
1 mV linearity at -2.32% to +0.76% and the gain
38.69 to 40.59 dB, except for the seed-1 draw. There bp carries 190 mV of
differential DC from the gmin-biased gates (R20), the followers see a 378 mV
square wave, and their DC gain reads 1.40, so the output gain is 42.41 dB
while the gain ahead of the low-pass is 39.49 dB and +0.70%. The +25.4% of
that draw came from the low-pass, not from the resonator.

The same 30 draws were run with ``.option gmin=1e-15`` in a copy of the deck
(with the 18 µm² follower pair of the preceding cut) as a stand-in for feeds that hold each gate on its node (each gate pair
within 0.5 mV of its node differentially and 2.2 mV in common mode, bp and
it within ±4.7 and ±8.9 mV of differential DC), with
an AC run of each draw with the choppers static. They give 38.68 to 40.80 dB
(sigma 0.43 dB) and -3.14% to +1.35% (sigma 0.91%), so the seed-21 draw
misses gain_1mv. The gain follows (8/π²)·Re H at the clock within 0.08 dB
rms, so the gain spread is the linear spread of A0 (41.6 to 42.7 dB) and of
f0. The linearity follows f0 (correlation 0.88). f0 spreads by 2.6% at 1
sigma (7740 to 8490 Hz), and the 1 mV error moves by 0.31% for each 1% of f0, about
-0.73% at 8 kHz. This fits 4Q²·(c2 + c3)·Δf0/f0 with a compression c2 + c3
of G2 and G3 of about 0.74% at the 1 mV swing (the ota bench measures 0.95%
at slow). The rest is 0.45% rms, and the DC of bp and it explains little of
it (0.43% with both fitted). At DC the gm2 and gm3 loop moves bp and it
until those two pairs balance, so their own offsets do not move them off
centre.

The fix belongs in the resonator: halving the f0 spread (the units that set
G2 and G3, with about four times their area) would bring the linearity
sigma to about 0.6% and the seed-21 draw to about -2.6%. Halving c2 + c3
would do the same at a cost in supply current. Nothing in the low-pass sets
this spread.

**The operating point at gmin = 1e-15.** Each paragraph above that judges
the substrate feeds was run with ngspice's default gmin, which holds every
attenuated gate about 50 mV under its node. Both configurations now run at
gmin = 1e-15. The landed circuit then converges by gmin stepping at every
corner and temperature, every gate sits within 0.21 mV of its node at 0 and
27 C, and the resonance stays centred: ``signoff sim`` of resonance on the
extracted core reads +1.0% at typical, so the re-centring that the node-tied
runs above called for does not apply to this circuit. The -9.0% and +11.6%
above belong to the node-tied variants in their own states. At 70 C the
feeds' junction leakage to the substrate flows through the feed, and the
``gate_op`` bench (operating point, clock static) puts every gate 4.34 mV
(fast), 4.88 mV (typical) and 5.33 mV (slow) under its node, gm3's gates
lowest. The same nine points read 44.6 to 59.7 mV at gmin = 1e-12, so at
the default it is the simulator that holds the gates. ``gate_op`` and
``gate_op_crossings`` stay listed until a feed holds its gate within 2 mV
at 70 C. The earlier finding of positive feedback below 1 Hz at gmin =
1e-15 (section 6, DC feeds against gmin) read the loop gain of an opened
circuit with a right-half-plane pole (section 5), and the kicked transients
show the closed circuit stable.

**Shorter offset levels and a draw that does not settle.** The ``offset``
deck took about 205 thread-seconds a sample at gmin = 1e-15. It now fits the
output's zero and 0.1 mV levels from 1.25 ms of 3.25 ms and runs the -0.1 and
-1 mV levels in a second transient from the operating point, 9867 time
points against 13083 on the seed-2 draw. Starting the negative levels afresh
also removes a fault of the old order: on the seed-105 draw the reversal of
the bp envelope from +1 to -1 mV kicked gm2's and gm4's gates by -30 mV, and
the feeds pulled them back over milliseconds, so the -1 mV level drifted. On
the seed-4 draw, one of the sign-off's 30, no level length settles at 1 mV:
the bp common mode rings near 5.5 kHz at about 14 mV, in a pattern locked to
every third clock period, the common mode of gm2's gates is still falling
3 ms into the level, and the demodulated -1 mV level moves by 0.297% across
its halves against the 0.2% that the post accepts. The old deck read that
draw within its drift limit by the timing of its levels alone. The post now
leaves out only the gain figures of a level that has not settled, so the
offset, the supply and the 0.1 mV gain of that draw still stand, and
``gain_1mv_samples`` reads not measured there and stays listed.

**Bandpass centre with R and C against the FET corners.** The sign-off
corners pair R and C high with ss and low with ff. ``make passives`` runs
the two other pairings at 0 and 70 C (extracted core, gmin = 1e-15): f0
reads -6.21% and -8.52% at ss with R and C low, and +9.21% and +7.29% at ff
with R and C high. The centre rises with the MIM density, about 2% above the
ff corner with C low, so the attenuators cancel slightly more than the MIM
term. ff with R and C high at 0 C keeps only 0.79% of the ±10% window, so
that point is now an own row (``resonance_passives`` in
``signoff/passives.toml``). Gain and 1 mV linearity stay inside their rows
there (36.18 to 40.01 dB, -2.01% to +1.51%).

**Power-on timer that charged upwards.** The first power-on pulse with
substrate switches charged its timer capacitor from VDD through an eighth of
a mirror unit and released PON when the capacitor crossed an inverter. Its
only DC state was the right one (timer at VDD, PON low), yet gate_op at fast,
0 C fell back to a transient operating point (``signoff sim`` of gate_op at
fast with both crossings on the schematic, commit 80c8692). Gmin stepping
pulls every high-impedance node towards VSS, so the timer sat low during the
search, PON rose and the six switches tied the gates to their nodes, which
is the trap of the node-tied feeds above. The same deck converged by dynamic
gmin stepping with the switches' gates on VSS. The timer now starts at VDD
and discharges, so every node of the pulse rests at VSS with PON low.

**Gates after a slow supply ramp.** With the discharging timer, a 50 ms
supply ramp (``signoff sim`` of gate_dc_ramp at typical on the schematic,
commit 45b7151) leaves the gates 7.72 mV under their nodes 5 ms after the
supply reaches 90%, against 2 mV. The detector releases at 1.42 V and PON
falls 3 ms later at 1.55 V, as designed, but the nodes are not final there.
A DC sweep of the supply in the same deck puts VCM1 at 1.0592 V at 1.55 V
and 1.0621 V at 1.8 V, bp at 1.0552 and 1.0621 V and it at 1.0524 and
1.0593 V, so the common modes still rise by about 7 mV after the switches
open. The gates follow through their attenuators only, and the feeds
(about 0.1 s on 3 pF) do not close the rest within 7 ms. bp also carries
2.7 mV of differential DC at the reading. The fast ramp and the dip are met
(0.13 and 0.045 mV at typical), where the supply is final before PON falls.
A level detector cannot release near 1.8 V, because its threshold spreads
from 1.24 V (fast, 70 C) to 1.57 V (slow, 0 C) and must stay under 1.7 V.
The row needs common modes within about 2 mV from the release to 1.8 V, a
detector threshold with far less spread, or a pulse that holds while the
supply still rises.

**Sense string top at gmin = 1e-15.** The -27.1 mV that ``headroom`` read at
fast, 0 C and 1.7 V on the extracted core (commit 1967bc2) lies 24.2 mV below
the device's own margin. Magic named the top device's drain and source the
other way round, and the bench takes VGS to the terminal named source, which
was then the sense node one segment above the channel's low end. The
schematic reads -2.92 mV at the same point (``signoff sim`` of headroom with
``--schematic``, run build/headroom/base_sch). Two changes of
``cells/cmfb.spice`` were run on the schematic of that commit and not
committed. Seven segments gave 12.86 mV there (build/headroom/seg7_sch) and
took the it loop's gain at 1 mHz at fast, 0 C from -639 to -428 against 381 at
10 Hz (build/headroom/base_loop, seg7_loop), and with an eighth of the strings'
gate area gone from bp and it they would move f0 up. A floor of four diodes in
place of two, with eight segments, gave at least 36.76 mV at all twelve
points (build/headroom/floor4_sch12), but it halved the common-mode loop
gains. The opened it loop at fast, 0 C then rose from 269 at 1 mHz to 322 at
the slow pole, so the loop post could not place that pole and
``slow_pole_cm2_crossings`` had no figure there (build/headroom/floor4_loop).
Each gain of margin at the string top costs sense gain, because the top device
near threshold gives most of it. The top device of every string is now an
nfet_01v8_lvt of the same size, drawn apart from the segments below it so
that the extraction names its drain on the sense node (commit aa24c72). On the
extracted core the strings keep at least 79.77 mV and the row 47.02 mV, at the
output chopper, at fast, 0 C and 1.7 V (build/headroom/lvt8_ext12). Both loops
keep at least 56.78 degrees and the it loop's slow pole at least 3.95 decades
below its crossover (lvt8_ext_loop), ``kick`` reads at most 0.0133 mV
(lvt8_ext_kick), and the resonance reads +0.95%, -4.31% and +5.20%, -6.70% to
+7.00% at the crossings (lvt8_ext_res).

**A larger PMOS diode and its sink.** Every PMOS source copies the one
PMOS diode and the one sink that feeds it, so both were made sixteen unit
areas while the other mirror devices stayed at four. As four w=8 l=16
quarters in series (commit c4136ea) they came from another bin than the
w=4 sources, and the first four samples of ``signoff sim`` of offset at
typical on the schematic read 1.567 to 1.595 uA. As two legs of four w=4
l=16 in series they stayed in the bin but stacked differently from the
two-high sources, and the first six samples read 1.262 to 1.316 uA, a mean
about 4% under that of the four-unit-area mirror, so every block current
moved. Both are withdrawn, and the diode and sink keep the two-high w=4
halves of the other mirror devices.

**Short devices and leak returns in the drawn core.** The first drawing of
the merged core (commit 2359684) gave each device shorter than the gate neck
(the power-on switches and the leak returns) 0.57 µm of diffusion a side for
the metal1 pitch, twice the schematic's junction area. At fast, 70 C the leak
returns then lifted gm2's and gm4's gates to 1.83 V and the ``core`` bench
found no peak (``signoff sim`` of core, extracted, with the bias cell of the
preceding design in a copy of the deck, build/headroom/merged_core_mainbias).
The schematic's areas put back into that extracted netlist held g2p at
1.0065 V against bp at 1.0011 V. The diffusion of a short device now ends at
its contacts, and local interconnect carries each contact out to its stub
(commit 4994d4b). Magic still lists each leak return, whose drain and source
share one net, with its own drain area and again with the whole net's area as
source, 1.47 times the drawn junction. ``gate_op`` on the extraction then
reads 11.8 to 14.6 mV at 70 C, with every gate above its node, against 0.18 to
0.31 mV on the schematic (build/headroom/merged3_gateop_ext and
merged3_gateop_sch, commit 1f54106). The headroom post finds no tail in the
merged core, because each tail is now four units. With its rules adapted in a
copy outside the project, the sense strings keep at least 80.3 mV, but at
70 C the devices on bp and it read -93.6 to -433.4 mV on the extraction, the
worst a gm3 input device at fast and 1.9 V
(build/headroom/merged3_headroom_scratch). The same point reads 117.8 mV once
the leak returns carry the schematic's areas (build/headroom/patchtest). The
row stays pending.

**Tail master against the f0 spread.** A threshold shift of 1 mV on one
group of devices at a time (a copy of the resonance deck on the schematic,
typical), weighed by the kit's mismatch of each device, gives the f0 spread
at 1 sigma by group. The tail master's diode, which sets the current of
every G, gives 1.77%, and the bias cell's mirror chain into IBN 1.37% (the
PMOS diode 0.90%, its two output devices 0.72%, the NMOS sink 0.71% and the
input diodes 0.32%). The tails of gm2 and gm3 give 0.35% and 0.24%, the
fixed-load copy and its load 0.23% and 0.18%, and the pairs, their
degeneration and the loads 0.02% or less each. The groups add up to 2.3%
against 2.7% from 30 resonance samples (``signoff sim`` on the schematic).
With the tail master and the bias chain free of mismatch in a copy of the
cells, the same 30 samples spread by 0.64%. Four times the area of the
pairs and their degeneration would therefore not move the spread and would
add gate capacitance under the attenuators, so they stay single units. The
tails become ``tail_unit`` (four units, two in series by two in parallel)
and the master ``master_unit`` (four tail units arranged the same way), at
the unit's inversion level (commit 5cf8a6c). The new units move f0 by less
than 0.7% at every corner and crossing on the schematic, so no oxide unit
changes.

Until the layout holds the new units, the figures come from the extracted
core of the present layout with its 25 tail devices replaced by the new
units in the netlist. There resonance reads +1.05% (typical), -4.38%
(slow) and +5.63% (fast), and -6.16% to +6.74% at the crossings. The 30
offset samples at typical give the 1 mV linearity at -1.95% to +1.02%
(sigma 0.64%, against 0.82% over the 29 measured draws before), with every
draw settled, the gain at 38.63 to 40.70 dB and the supply at 1.253 to
1.384 µA. The remaining f0 spread is mostly the bias chain's. One oxide
unit less a side moves f0 at typical by +2.75% under gm2, +3.44% under gm3
and +0.29% under gm4 on that netlist (+2.91%, +3.81% and +0.35% on the
schematic). The bare schematic sits at +14.2% (typical), because the
oxide counts were last set against the drawn wiring (Wiring of the drawn
core, above), so its gain rows are not taken from it.

On the seed-4 draw of the earlier extracted core the 1 mV level rings in
the bp common-mode loop. The bp common mode swings 54 mV peak to peak at
5.33 kHz (the clock less a third of it), the loop's output CMO1 moves 17 mV
at the same frequency, and the common mode of gm2's and gm4's gates follows
through the attenuators, its mean shifting by 8 mV within the level. The
it common mode (4.7 mV), CMO2 (4.3 mV) and IBN (0.5 mV) stay quiet. That
draw puts the bp common mode at 1019.6 mV and CMO1 at 720 mV. With the
new units the devices draw their mismatch in another order, so the same
draw cannot be rerun. Seed 4 now gives -0.91%, the bp common mode holds
within 11.4 mV with no tone near 5.3 kHz, and every one of the 30 draws
settles at 1 mV. What makes that one draw ring was not isolated.

The new tails also change the slow loop through gm3's gates. On the same
netlist the it loop opened at its break starts positive at typical and at
fast (+632 at 1 mHz at typical, against -952 before), so the opened circuit
no longer holds a right-half-plane pole there, and ``slow_pole_cm2`` and
its crossings find no pole and read not measured. The margins stay at
62.9 and 71.5 degrees (typical) and 55.0 and 70.1 degrees (fast) for the bp
and it loops, and ``kick`` at typical returns within 0.0044 mV at 27, 0 and
70 C.

**Timer too short at slow, 70 C.** ``signoff sim`` of gate_dc at slow and
fast with both crossings on the schematic (commit 233009e) reads 0.099 to
0.140 mV at three points but 203.7 mV at slow, 70 C. There the timer,
which runs from 1.9 ms (fast, 70 C) to 4.2 ms (slow, 0 C) over the corners
in a run of the bias cell alone, releases PON about 2.6 ms after the ramp,
while bp still carries about 190 mV of differential and it has not
settled; the gates keep 0.88 to 0.98 V against nodes near 1.05 to 1.19 V.
The timer's spread comes from the detector threshold, which sets the
timer's start, and from the PTAT discharge current. A timer that ends on
the settled common modes, or one with less spread and about 4 ms at its
shortest, is needed; the 5 ms reading leaves little room above that.

**Leak returns that span two nets.** The extraction's extra junction area
belongs to devices whose drain and source share a net, so each leak return
now spans the gate and n3 of its feed, with its gate on VDD, which keeps
its channel off (commit 4291ecc). Two such devices at w = 0.42 µm left every
gate 2.01 to 2.47 mV under its node at 70 C, and three lifted it 1.26 to
1.44 mV above (``signoff sim`` of gate_op on the extracted core,
build/lead/gateop_r2 and gateop_r3). Two at w = 0.75 µm read 0.061 to
0.150 mV at every corner at 0 and 70 C (build/lead/gateop_w75), and the
extraction now lists each with its drawn area. The cancellation rests on the
ratio of p+ to n+ junction leakage in the kit's models, which no FET corner
moves; a wafer whose ratio differs by 25% would move the gates by about
2 mV at 70 C.

**Headroom post on stacked tails.** The headroom post dropped every tail of
four units, because its rule against degeneration devices drops any device
whose two channel ends meet other members. It now keeps the top device of
each series stack, found from the nets alone (a stack's inner node meets
only its own members), leaves out the devices gated by PON, and takes a
triode device's overdrive to the lower end of its channel whichever end the
netlist names the source. ``signoff sim`` of headroom on the extracted core
(build/lead/headroom) then reads at least 46.0 mV at all twelve points, the
least at the output chopper at fast, 0 C and 1.7 V, and the CMFB strings
keep at least 80.6 mV.

**Power-on path on the extracted core.** ``signoff run`` of the amplifier on
commit d3e886d (extracted core) reads ``gate_dc`` at 8.31 to 10.35 mV at five
of six points and 188.3 mV at slow, 70 C, and ``gate_dc_dip`` at 9.55 mV,
against 0.09 to 0.14 mV and 0.045 mV on the schematic. The cause of the
8 to 10 mV has not been traced. The 50 ms ramp took 83 s on the schematic but
did not finish in 23 minutes on the extracted core and was stopped, so the
bench is now stopped after 4 minutes and its row stays listed.

**PON beside the gates in the drawn core.** The 8 to 10 mV of ``gate_dc``
on the extraction came from the drawing. PON ran on a metal2 track beside
gm3's gate across the whole second feed row, and the extraction put 10.3 fF
from PON to g3p, 5.5 fF to g4n and 4.9 fF to the middle node of g2p's feed,
against 0.3 to 0.7 fF to the other gates. When PON fell, each gate took its
own share of 1.8 V, and the differential part on gm2's gates was multiplied
by about 1/k at bp, because gm2's integrator nulls its own input. The
switches now stand together at the start of one row, with PON on the
channel's first track and two free tracks above it, and the extraction gives
0.26 to 0.46 fF from PON to each gate (commit 2893811).

**Power-on switch too weak at slow, 70 C.** The 188 mV at slow, 70 C was not
the timer. With PON held high (``signoff sim`` of gate_dc at slow, 70 C on
the extracted core, run deck edited, build/lead/exp/A), bp and it oscillated
at about 0.5 V peak from 1 ms on and never settled. The switches bypass the
attenuators while PON is high, and at 1.7 V an nfet with its source near
1.1 V is near its threshold, so its resistance and the gate's 3.4 pF added
phase to every integrator. Ideal 1 kOhm switches (build/lead/exp/B) and a
pfet in parallel with each nfet (build/lead/exp/D) settle to within 0.01 mV
by 1.5 ms, and nfets ten times wider settle more slowly (2.4 mV of
differential at 1 ms, 0.02 mV at 2 ms, build/lead/exp/C). The same oscillation at typical during the 50 ms ramp,
where the supply is low for tens of milliseconds, is why that transient did
not finish on the extraction. Each switch is now a transmission gate with
PONB from a third inverter in the bias cell (commit 2893811). ``gate_dc``
then reads 0.11 to 0.91 mV at all six points (build/lead/gdc2, extracted
core), and ``gate_dc_ramp`` finishes in under 4 minutes.

**Leak returns after the pfet half.** The pfet half puts a p+ diffusion in
the VDD well on each gate, and ``gate_op`` at 70 C rose to 2.07 to 2.43 mV
above the nodes (build/lead/gop2). With one leak return of each feed at
w = 0.42 µm it read 0.93 to 1.04 mV (build/lead/gop3), and with both at
w = 0.42 µm it reads -0.04 to -0.29 mV at 0 and 70 C on every corner
(build/lead/gop4, extracted core).

**Slow ramp, second run.** On the extracted core with the transmission gates
``gate_dc_ramp`` reads 7.85 mV at typical (build/lead/ramp2). The detector
releases at about 1.44 V, PON falls at about 1.57 V, and the bp common mode
then rises from 1.0550 V to 1.0627 V by the end of the ramp, as the paragraph
on the slow ramp above describes. A DC sweep of the supply on the extracted
core at typical (build/lead/exp/dcs) puts 4.6 mV of that rise in the bp
loop's tracking of VCM1 (bp 4.6 mV under VCM1 at 1.55 V and level with it at
1.8 V) and 2.9 mV in VCM1 itself. A pulse that holds while the supply rises
cannot be told apart from the recovery after a fast ramp within the 5 ms of
``gate_dc`` by any slope detector of a few pF, so the fix lies in the common
modes' supply rejection, which was not changed here. The same sweep found a
second solution at 1.60 and 1.65 V, below the specified supply range, with
VCM1 near 0.09 V; a transient start at those supplies was not run.

**Headroom after the pfet halves.** The first sign-off run with the
transmission gates (commit 2893811) read ``headroom`` at -42 to -888 mV.
The post judged the pfet halves, which are off in operation, as signal
devices, and at three of the twelve points (typical at 70 C and 1.9 V, fast
at 0 C and 1.7 V, fast at 70 C and 1.9 V) an operating point fell back to a
transient one. Gmin stepping pulls PONB towards VSS, so the pfet halves
closed in mid-search, and the transient fallback ran the power-on pulse. The
post now leaves out every device gated by PON or PONB and fails on a
transient operating point, and the deck starts its search with PON low and
PONB high, the pulse's only steady state (commit f64d60a). ``signoff sim``
of headroom on the extracted core then reads 46.0 to 122.2 mV at the twelve
points with every operating point solved by gmin stepping (build/lead/hr3).
No other bench of that run fell back to a transient operating point.

**Centre after the transmission gates.** The same run read the resonance at
-1.10% (typical), -5.64% (slow) and +2.98% (fast), crossings down to -7.85%
(slow, 70 C), and the R and C pairings at -9.78% (ss with R and C low,
70 C), 0.22% inside the limit. The pfet halves and the wider channels add
capacitance at the gates and nodes. Half an oxide unit less under each of
gm2's gates (13 units) moves the centre by +1.4%: ``signoff sim`` of
resonance at every corner and temperature (build/lead/res3) reads +0.28%,
-4.33% and +4.46%, the crossings -6.57% to +5.59%, and ``signoff run
signoff/passives.toml`` -8.49% to +7.75% (commit f64d60a).

**Slow ramp, third run.** DC sweeps of the supply from 1.5 to 1.9 V on the
schematic at typical with the clock static and PON low (build/lead/dcs,
hand-written decks from the resonance bench's netlist, gmin = 1e-15) read
the bp common mode's rise from 1.54 V, where the pulse ends, to 1.8 V. It
rose 8.03 mV, 3.06 mV of it in VCM1. Every current of the bias cell rose
with the supply, because the sink that feeds the PMOS diode had 1.1 V across
it against the input diode's 0.55 V. With an lvt cascode on that sink and on
the two VCM sources the rise is 5.54 mV and VCM1's 1.12 mV (sweep sA).
Cascodes on the VCM sources alone give 7.89 mV (Ap); on every other output
of the cell as well, with the CMFB cascode below, 3.82 mV against 3.99 mV
without them (A2). The rest lies in the resonator: on a fixed 1.8 V supply
with the rest swept it moves -0.24 mV (X2). An nfet cascode on each CMFB
output device xo, gate on VCM, gives 3.99 mV, but leaves xo with 0.06 V
across it and bp 5.7 mV under VCM1 (e2); the sense sources and the vbp
diodes on a fixed supply take 0.9 mV more off (Y6), the loads and their
diodes 2.3 mV (Y3); routing the CMI pins of all five slices to the loops for
more loop gain gives 7.40 mV (sB). A third to a half of what remains is a
knee below 1.6 V (2.0 of the 5.54 mV from 1.54 to 1.6 V): there CMO stands
1.045 V under VDD (the loads' long pfets) and ref 0.39 V over VSS, so at
1.54 V xo and its cascode share 0.105 V (``show`` of the e2 operating points
at 1.54 and 1.8 V, build/lead/dcs/op), and xo alone would be at the edge of
its saturation in weak inversion; a cascode cannot stand in that space. The
pulse cannot end later, because the detector's threshold spreads from 1.24
to 1.57 V over the corners (the first paragraph on the slow ramp). The
cascodes of the bias cell are taken; they lower the supply current at 1.8 V
by 2.4% and the centre by 2.6% on the schematic (build/lead/rA), so gm2's
gates carry one oxide unit less a side, 12 against 13. On the extracted core
``gate_dc_ramp`` then reads 4.81 mV at typical (build/lead/ramp4), against
7.36 mV, and ``signoff sim`` of resonance reads +0.49%, -3.89% and +4.42%,
the crossings -6.31% to +5.45% (build/lead/res4), and ``signoff run
signoff/passives.toml`` -8.17% to +7.52%. ``signoff run`` of the amplifier
on the same design meets every other row, with the gain at 40.87 dB at
typical, 40.27 to 41.24 dB over the 30 samples, the supply at 1.296 µA and
headroom at 39.1 mV at least. This is the third recorded run on the row, and
it stays listed at its best figure: meeting it needs a CMFB output with room
at 1.55 V, or a release whose threshold tracks the loads' pfets, which is a
change of the common-mode loop or of the power-on path for a design review
first.

**Draw 135 of the 300.** ``make offset-300`` on commit 4d91a28 (extracted
core, typical, gmin = 1e-15) reads the 1 mV linearity at -2.29% to +0.72%
over 298 draws, none outside ±3% (6 of 297 on commit 1967bc2), with draws
153 and 155 unsettled by 0.21% across the level, the supply at 1.242 to
1.352 µA and the gain at 40.27 to 41.31 dB, but draw 135 at 29.46 dB and the
offset at 118.6 µV (|mean| + 3 sigma; 56.3 µV without that draw). On draw
135 the operating point puts bp at 1.512 and 1.264 V against VCM1 at 1.050
V, gm2's and gm4's gates near 1.20 V with their feeds cut off, and CMO1 at
0.80 V (build/lead/s135); the output chopper then carries 0.25 V of
differential DC into the low-pass, whose gain falls to 0.28. The same draw
in the gate_dc deck at typical and 27 C, from a supply ramp with the
switches closed (build/lead/gdc135, run deck edited), holds bp at 1.3875 and
1.3850 V 6.3 ms after the ramp, so the power-up reaches the same high common
mode, and the gates end 2.4 to 3.1 mV under bp. CMO1 stays near the 1.0 V
under VDD that the loads' VSG sets on a nominal draw (1.045 V on the
schematic at typical) for 0.34 V of common-mode error, which points to the
bp loop at the end of its range against this draw's loads and tails. It has
not been traced further or mended, and the row stays listed.
