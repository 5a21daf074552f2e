# Pomrix

Pomrix is a chopper-stabilized micropower amplifier IP for SKY130 1.8 V
devices. It conditions the differential output of a piezoresistive
accelerometer bridge for activity sensing in a rate-adaptive pacemaker, with
40 dB of demodulated DC gain from about 1.3 µA. The input chopper moves the
bridge signal to the 8 kHz clock, a gm-C bandpass with zero phase at the clock
amplifies it, and the output chopper brings it back to DC, where a 50 Hz gm-C
low-pass removes the chopping products. The offset and 1/f noise of the input
stage stay at the clock frequency and are filtered. Each resonator
transconductor sees its node through a MIM capacitive attenuator, which gives
it the range for the bandpass swing and makes the attenuation ratios cancel
the MIM corner in f0. The design carries the resonant-bandpass chopper
amplifier of Aguirre and Arnaud (see section 9) from a 2.5 V, 0.8 µm process
to SKY130.

```
                 CLK ──────┬─────────────────────────────────┬
                           │                                 │
  INP ──┐   3.5 kΩ   ┌─────┴─────┐   ┌─────┐  bp   ┌─────────┴─┐   ┌─────────┐
        ├── bridge ──┤  chopper  ├───┤ gm1 ├───┬───┤  chopper  ├───┤   lpf   ├── OUTP
  INN ──┘            │   (in)    │   └─────┘   │   │   (out)   │   │  50 Hz  ├── OUTN
                     └───────────┘   ┌─────────┴─┐ └───────────┘   └─────────┘
                                     │ resonator │  gm2: bp → it, gm3: it → bp,
                                     │  8 kHz BP │  gm4: bp damping, each behind
                                     │  (drawn)  │  a MIM attenuator; CMFB on bp, it
                                     └───────────┘
  IBIAS (PTAT) ── bias ── reference currents and common-mode references to every block
```

## Results

The table below gives the figures of the sign-off run
`signoff run signoff/pomrix.toml` on commit 4d91a28, at gmin = 1e-15, with
the resonator simulated from its Magic extraction (`build/gds/resonator.gds`,
capacitance only) and every other block from its schematic. The corners are
typical (tt, 1.8 V, 27 C), slow (ss, 1.7 V, 0 C, R and C high) and fast (ff,
1.9 V, 70 C, R and C low). The noise is an estimate from .noise with the
choppers static and folding applied. The datasheet (`doc/datasheet.rst`)
gives every figure with its source, the curves, and what is not met.

| Figure | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| Demodulated DC gain, 0.1 mV input (gain_typ, gain) | 38 to 42 dB at typical, 34 to 43 dB | 40.87 dB | 39.22 dB | 41.23 dB | met |
| Gain at 1 mV against 0.1 mV (gain_1mv, `dcgain`), read within 12 ms of the 1 mV step, before the attenuated gates settle; a 1 mV input held longer lowers the gain further, which this figure does not include | within ±3% | -0.33% | -1.81% | +0.76% | met |
| Bandpass centre against the 8 kHz clock (resonance) | within ±10% | +0.49% | -3.89% | +4.42% | met |
| Same at 0 and 70 C (own row resonance_crossings) | within ±10% | +1.43, -0.50% | -3.89, -6.31% | +5.45, +4.42% | met |
| Same with R and C low at ss, high at ff, 0 and 70 C (own row resonance_passives, `signoff run signoff/passives.toml` on the same commit) | within ±10% | | -5.84, -8.17% | +7.52, +6.41% | met |
| Input noise, 0.5 to 7 Hz (noise), estimate from .noise | at most 0.6 µVrms at slow, 70 C | | 0.358 µVrms | | met (stretch 0.35 missed) |
| Residual input offset, \|mean\| + 3 sigma of 30 samples (offset) | within ±100 µV | 53.9 µV | | | met |
| Supply current, host bias excluded (supply) | at most 1.4 µA | 1.296 µA | | | met |
| bp, it common mode settled after power-up (startup_cm1, cm2) | at most 5 ms | 0.96, 0.66 ms | 1.02, 0.81 ms | 0.88, 0.77 ms | met |
| Phase margin, bp and it loops and follower (stability) | at least 45° | 65.0, 72.2, 87.5° | 70.4, 73.0, 87.8° | 57.5, 71.2, 87.2° | met |
| Model gain against transistors (model_gain) | within ±0.5 dB | +0.07 dB | +0.02 dB | +0.13 dB | met |
| Bridge current for 0.04 g, model (bridge_current, stretch) | at most 1 µA | 0.82 µA | 0.86 µA | 0.88 µA | met |
| Gain and supply over 30 mismatch samples (own rows gain_typ_samples, supply_samples) | 38 to 42 dB, at most 1.4 µA | 40.27 to 41.24 dB, 1.260 to 1.352 µA | | | met |
| 1 mV linearity over 30 mismatch samples (own row gain_1mv_samples, `offset`), read within 2.25 ms of each 1 mV step, before the attenuated gates settle; a 1 mV input held longer lowers the gain further, which this figure does not include | within ±3% | -1.67 to +0.25% | | | met |
| Return 1 s after a 20 mV kick of gates, bp and it (own rows kick) | at most 1 mV | 0.007 mV | 0.015 mV | 0.003 mV | met |
| Attenuated gate DC at the operating point, 0 and 70 C (own rows gate_op) | at most 2 mV | 0.07, 0.24 mV | 0.12, 0.29 mV | 0.03, 0.18 mV | met |
| Attenuated gate DC 5 ms after power-up, 0 and 70 C (own row gate_dc) | at most 2 mV | 0.13, 0.06 mV | 0.15, 0.06 mV | 0.15, 0.62 mV | met |
| Headroom at the peak swing (own row headroom) | at least 0 mV | | | 39.1 mV (0 C, 1.7 V), the least of twelve points | met |
| Attenuated gate DC after a 1 ms dip to 1.2 V and after a 50 ms ramp (own rows gate_dc_dip, gate_dc_ramp) | at most 2 mV | 0.33 mV, 4.81 mV | | | dip met, ramp missed |
| Other own rows (ota, follower, gm1 offset, slow pole, noise injection) | README, section 5 | | | | met |

Only a run whose last line is `SIGNOFF PASS` is signed off. The drawn
resonator alone (`signoff run signoff/resonator.toml`) ends in `SIGNOFF PASS`:
DRC, LVS, extraction, its own centre-frequency row and its planted layout
fault. So does the bandpass centre at the R and C pairings
(`signoff/passives.toml`). The amplifier ends in `SIGNOFF OPEN`, 37 of 38
spec items met and both planted circuit faults caught: the row still open
is in `signoff/pending` with its best figure and reason (section 7).

## 1. Ports

The top cell `pomrix` (`cells/pomrix.spice`) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IBIAS | input | PTAT bias current from the host, 50 nA at 27 C (I = 50 nA · T/300.15 K), into the pin, exactly as given: f0 follows IBIAS, so an IBIAS error detunes the bandpass and lowers the gain |
| CLK | input | 8 kHz chopper clock, CMOS levels, 50% duty |
| INP, INN | input | bridge output, common mode 0 to 50 mV, 3.5 kΩ differential source |
| OUTP, OUTN | output | demodulated output, common mode near 1.0 V, up to 0.216 pF on each |

There is no external voltage reference. The common-mode references of the
bandpass nodes are made from IBIAS in the bias block.

## 2. Operation

The bandpass is H(s) = (G1/C)·s / (s² + (G4/C)·s + G2·G3/C²), so its centre
is ω0 = √(G2·G3)/C, its quality factor Q = √(G2·G3)/G4 and its peak gain
G1/G4. Here G is the current into one output per volt of differential input,
and C the capacitance that the differential current charges. Through the two
choppers a DC input returns with the gain (8/π²)·Re H(jω_clk) =
(8/π²)·(G1/G4)·cos²φ, where φ is the phase of H at the clock. Noise is
folded through |H|, so off tune the input-referred noise rises as 1/cos φ.

The design values at the typical corner are listed below.

| Quantity | Value |
|---|---|
| f0 | 8.0 kHz, equal to the clock |
| Q | 3.3 to 3.5 on the extracted core (3 to 4.5 allowed) |
| Peak gain G1/G4 | 138 (42.8 dB), 41 dB demodulated |
| G1 | 3.0 µS, hvt PMOS pair in weak inversion (gm/ID about 24) |
| G2, G3, G4 | 34.2, 147 and 21.3 nS after attenuation (`ota` bench, extracted core, sign-off run of 4d91a28) |
| Attenuation k = Ca/(Ca + Cb) | 0.13 (gm2), 0.37 (gm3), 0.28 (gm4), 10 µm MIM units over 5 µm nfet_01v8_lvt gate units |
| Resonator pairs | Krummenacher slices of nfet_01v8_lvt units (W 0.42, L 20 µm, ute -1.18), inversion coefficient about 6, K = 1/6 |
| Integrating capacitance | 1.46 pF at bp and 1.30 pF at it (schematic); 72% and 68% of it follows the MIM on the extracted core (`share` bench, commit ee8ab77), so the attenuation ratios cancel the MIM corner |
| Attenuated gate DC | subthreshold nfet feed from the gate's own node, 25 to 40 GΩ, set by a PTAT replica; its junction leakage is returned from the VDD well, and a power-on transmission gate lies across it |
| Low-pass | Gm/C = 2π·50 Hz, 49 pF and 15.5 nS per side |

Changes from the published design:

- Q is lowered from 15 to about 3.3, so that the gain tolerates the detuning of
  an untuned bandpass. The nominal gain is centred near 41 dB.
- The input pair is folded into cascodes from the start, for output resistance
  at the bandpass node.
- The bias current arrives PTAT from the host, which keeps the transconductances,
  and so f0, steady over temperature.
- Each resonator transconductor sits behind a MIM attenuator, so that a 1 mV
  input (176 mV peak at bp) compresses its G by less than 1%. A
  weak-inversion pair alone holds 1% only up to about 17 mV.

## 3. Blocks

Each block is one hand-written subcircuit in `cells/`. The amplifier draws
1.30 µA at the typical corner in `dcgain`; the table gives what each block
takes of it.

| Cell | Contents | Current |
|---|---|---|
| `chopper` | four CMOS transmission gates and a local clock buffer, used at the input and output | leakage and edges, under 1 nA |
| `gm1` | hvt PMOS pair (n-well at VDD), folded into NMOS cascodes, cascoded PMOS output sources, all mirrored from one reference | 640 nA, its 20 nA reference included |
| `resonator` | gm2 (two slices), gm3 (three slices) and gm4 (`ota_kj`), each behind a MIM attenuator with its DC feeds, triode-string CMFB on bp and it (`cmfb`), MIM and gate-oxide integrating capacitors; drawn (`layout/resonator.py`) | about 0.64 µA with the bias block |
| `lpf` | two gm-C followers, each a Krummenacher pair of regular-VT nfets with a 6:1 divided output | about 32 nA |
| `bias` | IBIAS mirror to the reference pins, cascoded where the supply would move it, two common-mode references from replica stacks, and the power-on pulse (PON, PONB) from a supply detector and a timer | included above |

## 4. Getting started

Two commands do all the set-up on a fresh machine, in a clone of this
repository:

```
make run      # the amplifier at the typical corner: dcgain, resonance, noise, startup, loop and kick
make check    # unit tests, the drawn core, signoff run on every configuration in signoff/, then signoff/pending
```

`make run` prints each bench's figures and one table of the rows at the
typical corner, and exits non-zero while any of those rows is missed.
`make check` passes while every failing row is on the pending list, and fails
on any other miss or on a check that cannot run. Both simulate the resonator
from its extraction, so `make layout` runs first (`make check` does it).

Other targets are listed below.

| Target | Does |
|---|---|
| `make sim BENCH=noise CORNER=slow AT=temp=70` | one bench at one corner with the project's Python on the PATH |
| `make layout` | draws `build/gds/resonator.gds` from the resonator's schematic with klayout.db |
| `make layout-plot` | redraws `doc/resonator_layout.png` |
| `make clock-sweep` | dcgain with the clock at 7.84, 8.0 and 8.16 kHz at every corner (`CORNER=typ` for one) |
| `make model-sweep` | the model's gain against G2 and G3 compression at the slow and fast detuning |
| `make offset-300` | `offset` over 300 mismatch samples at typical |
| `make passives` | `resonance` and `dcgain` at ss with R and C low and ff with R and C high, at 0 and 70 C (`sim/passives.toml`, outside CI) |
| `make plots` | redraws the datasheet figures in `doc/` from the run folders of `make check` and `make clock-sweep` |

The project needs these tools, which the machine provides:

- `signoff`, the sign-off command, which judges every row of the
  specification over the corners. Only its last line `SIGNOFF PASS` means
  signed off.
- ngspice (45 or later) and the sky130A kit under `$PDK_ROOT`.
- KLayout's Python module (`$PYTHON_EXE`, default /opt/eda/bin/python),
  Magic and Netgen for the drawn core.
- Python 3 with `venv`; `make` builds `build/venv` with numpy, scipy, pytest
  and matplotlib from `requirements.txt`.

`.ci/run` installs what is missing from Debian's packages, checks that the
tools are there, and runs `make check`, whose sign-off runs every bench of
`make run` at every corner.

## 5. Verification

Each row of the specification has a plain ngspice deck in `benches/`, run by
`signoff` at the typical, slow (ss, 1.7 V, 0 C, R and C high) and fast (ff,
1.9 V, 70 C, R and C low) corners. The benches share `benches/fixture.spice`:
the bridge is four 3.5 kΩ resistors fed by a 10 µA current source, the clock
has 20 ns edges through 1 kΩ, IBIAS is a PTAT source with 1 GΩ in parallel,
and each output carries 0.216 pF. The figures are measured by `pomrix.bench`
from the tables the decks write. Every configuration runs ngspice with
gmin = 1e-15 (`[spice] options`), because silicon has no gmin and the default
of 1 pS across every junction outweighs the attenuators' feeds, which pass
under 1 pA. At the default every attenuated gate sits about 50 mV under its
node, a state that only the simulator holds.

| Bench | Analysis | Figures |
|---|---|---|
| `dcgain` | transient with ±0.1 mV and ±1 mV steps; the final value of each step is extrapolated from a one-exponential fit of clock-period averages, because the 50 Hz low-pass settles with a 3.2 ms time constant; the fit does not include the slower settling of the attenuated gates under a large swing | gain_db, gain_1mv_error_pct, idd_ua |
| `resonance` | AC with the choppers static and the low-pass attached, bp over the input | f0_error_pct, q, peak_db |
| `noise` | .noise with the choppers static; bp noise at the first three odd clock harmonics folded to 0.5 to 7 Hz and referred through the demodulated gain, plus the noise of a separate low-pass at the bp common mode | vn_uvrms |
| `offset` | transient at zero input, then levels of +0.1, -0.1, +1 and -1 mV, 30 fixed-seed mismatch samples | vos_uv, gain_db, gain_1mv_error_pct |
| `startup` | 100 µs supply ramp from 0 V after a reference run from the operating point; no figure unless each common mode ends within 50 mV of the reference | cm1_settle_ms, cm2_settle_ms |
| `loop` | Middlebrook double injection between the resonator's CMO and CMI pins and between one follower's output and feedback pins, which the top cell joins, from 1 mHz; each margin is read at the crossover, and where the opened loop starts negative (a right-half-plane pole) the highest frequency below the crossover at which Re T turns positive is taken as the slow pole | cm1_pm_deg, cm2_pm_deg, lpf_pm_deg, cm2_slow_pole_decades |
| `model` | command bench: AC, noise and block runs of the listed cells at its corner, the equations of `pomrix/model.py`, and its own transistor dcgain run | gain_db, gain_error_db, phase_loss_db, vos_uv, vn_uvrms, bridge_ua_40mg |

The project adds rows of its own, each with its bench, listed below.

| Row | Bench | Limit |
|---|---|---|
| `resonance_crossings` | `resonance` at 0 and 70 C at every corner, where the cap corners and the drift of G add up | within ±10% |
| `ota_gm2`, `ota_gm3`, `ota_gm4` | `ota`: each loaded transconductor driven through its attenuator at the peak swing of a 1 mV input, fundamental against 1/100 of the swing | within ±1% |
| `headroom` | `headroom`: operating points with bp at CM ± 88 mV and it at CM ± 74 mV, bridge common mode 0 and 50 mV, smallest saturation, triode or switch margin of the devices on bp and it; every corner at 0 and 70 C and 1.7 and 1.9 V | at least 0 mV |
| `gain_gm1_offset`, `gain_1mv_gm1_offset` | `dcgain_gm1_offset`: the dcgain steps with 1.8 mV (3 sigma) in series with one gm1 input | as gain and gain_1mv |
| `follower_offset` | the two followers alone at the bp common mode, 30 mismatch samples | 2.4 mV differential, 1 sigma |
| `follower_linearity` | the low-pass driven by the demodulated waveform 42 degrees off tune, 65 against 6.5 mV per side | within ±0.5% |
| `core_resonance` | `core` in `signoff/resonator.toml`: the extracted resonator alone, a differential current into bp | within ±10% |
| `gain_typ_samples`, `gain_1mv_samples` | `offset`: the gain ahead of the low-pass on ±0.1 and ±1 mV levels, carried to the output by the followers' DC gain from the same run, 30 mismatch samples | 38 to 42 dB and within ±3%, every sample |
| `gate_dc` | `gate_dc`: 100 µs supply ramp from 0 V with the clock running, largest \|V(gate) − V(node)\| of the six attenuated gates over eight clock periods from 5 ms after the supply reaches 90%, every corner at 0 and 70 C | at most 2 mV |
| `gate_op`, `gate_op_crossings` | `gate_op`: operating point with the clock static, largest \|V(gate) − V(node)\| of the six attenuated gates where the feeds alone hold them; no figure if ngspice fell back to a transient operating point; every corner, and at 0 and 70 C | at most 2 mV |
| `kick`, `kick_crossings` | `kick`: transient from the operating point with the clock static, every attenuated gate and both nodes of bp and it moved by +20 mV in one run and −20 mV in another through `.ic`, largest distance of the ten from the operating point 1 s after the kick; every corner, and at 0 and 70 C | at most 1 mV |
| `slow_pole_cm2`, `slow_pole_cm2_crossings` | `loop`: the it loop's slow right-half-plane pole below its crossover, at typical and fast (at slow and in the bp loop the opened loop starts positive and has none) | at least 2 decades |
| `resonance_passives` | `resonance` in `signoff/passives.toml`, at ss with R and C low and ff with R and C high, the two pairings that the sign-off corners leave out, at 0 and 70 C | within ±10% |

`noise` also prints the resonator's and gm1's shares from each device's own
density, and `offset` splits the offset into the part made before the
low-pass (the demodulated signal over whole clock periods) and the
low-pass's own. The `share` bench prints the part of each node's capacitance
that follows the MIM.

The unit tests in `tests/` check each measurement on signals with known
answers, and on missing or garbled tables, which must fail.

## 6. Layout

The resonator core is drawn by `layout/resonator.py`, a klayout.db script
that reads sizes and nets from the resonator's schematic and places them by
an explicit floorplan of rows. gm2's two slices form a cross-coupled quad and
gm3's three slices a two-row checkerboard, with their degeneration units in
ABBA order and dummies at each row end. The halves of every attenuator,
integrating capacitor and oxide-unit pair are interleaved, and the CMFB sense
strings stand side by side in isolated p-wells. The cell that `make layout`
draws is 352.0 × 324.3 µm.
Magic puts 143 to 226 fF of wiring on bp, it and each attenuated gate, which
moved f0 by -11% at first; the unit counts were re-centred on the extraction.
The planted layout fault (`tests/faults/string_wells_joined.patch`, the n-well
wall between the two loops' string p-wells left out) is caught by LVS, and
the two planted circuit faults by their rows: half of gm3's attenuator MIM
units (`tests/faults/gm3_attenuator_short.patch`) by `resonance`, and gm1's
PMOS reference built of one unit instead of two
(`tests/faults/gm1_reference_single.patch`), which halves G1 and moves the
model's gain with it, by `gain_typ`.

![Drawn resonator core](doc/resonator_layout.png)

## 7. Status

Every locked row of the specification is met at every corner, the stability
rows and the model's agreement included, with the resonator simulated from
its extraction and every configuration at gmin = 1e-15. One row of the
project's own stands in `signoff/pending`: the gates after a 50 ms supply
ramp.

Each attenuated gate takes its DC from its node through a replica-biased
subthreshold feed of 25 to 40 GOhm. The feed's n+ junctions and the nfet half
of its power-on switch leak to the substrate, and at 70 C that current would
hold the gate several mV under its node. The p+ diffusions of the switch's
pfet half and of two off pfets on the gate and on the feed's third node
return it from the VDD well, so every gate sits within 0.3 mV of its node at
the operating point at every corner, 0 and 70 C (`gate_op`). The
cancellation rests on the ratio of p+ to n+ junction leakage in the kit's
models, which no corner moves. The closed common-mode loops are stable below
1 Hz: every gate and both nodes of bp and it return to within 0.02 mV of the
operating point 1 s after a 20 mV kick at every corner and crossing.

The power-on pulse from the bias cell closes a transmission gate across each
feed while a supply detector made from IBIAS reads the supply low, then for
about 3 ms. The pulse fires on a power-up from a discharged supply. After a
dropout of the supply to 0 V it can fail to fire, and no bench runs a
dropout. The gates then return to their nodes through the feeds alone, and
the gain reads low until they do.

Five ms after a 100 µs supply ramp every gate is within 0.62 mV of its node
at every corner and crossing, and 0.33 mV after a 1 ms dip to 1.2 V. After a
50 ms ramp the gates are 4.81 mV off, because the pulse ends near 1.57 V and
the common modes still rise up to 1.8 V. Cascodes in the bias cell took the
figure down from 7.36 mV; much of the rest lies in the common-mode loop's
output device, which has about 0.1 V of room at 1.55 V, and in the detector's
spread of threshold over the corners. After three recorded runs the row stays
listed with this figure (`doc/failures.rst`, slow ramp, third run).

The CMFB sense strings have an lvt top device, and the headroom row keeps at
least 39.1 mV at all twelve points. The tails and the tail master are built of
four and sixteen units at the unit's inversion level, because their mismatch
and that of the bias mirror chain set the f0 spread, so over the 30 mismatch
samples at typical the gain reads 40.27 to 41.24 dB, the 1 mV linearity
-1.67% to +0.25% and the supply at most 1.352 µA.

The 300-draw run of `offset` (`make offset-300`) at gmin = 1e-15 on commit
4d91a28 puts the 1 mV linearity at -2.29% to +0.72% over 298 draws, none
outside ±3% (2 unsettled), and the supply at most 1.352 µA, but on draw 135
the bp common mode stands at 1.39 V, in the operating point and after a
power-up: the gain reads 29.46 dB there and the offset of the 300 draws
118.6 µV (56.3 µV without it). The run stays listed.

`doc/failures.rst` records every attempt with its figures.

`doc/failures.rst` keeps the design failures met so far, and
`doc/design_review.rst` the findings of the design review with the runs that
cover them.

`.ci/run` in a clean clone runs `make check` with an empty HOME; the sign-off's figures above come from the run named under Results.

## 8. Figures

The figures are drawn by `make plots` (module `pomrix.plots`) from the run
folders of the sign-off run of commit 4d91a28 (gmin = 1e-15, extracted core)
and of `make clock-sweep` on the same commit. The datasheet shows all of
them.

![Bandpass response at the three corners](doc/resonance.png)

![Demodulated gain against the clock, model and transistors](doc/clock.png)

## 9. References

P. Aguirre and A. Arnaud, "Design of a Bandpass Filter for the Implementation
of a Low-Noise, Micro-Power Chopper Amplifier" (in Spanish), Instituto de
Ingeniería Eléctrica, Facultad de Ingeniería, Montevideo. Sections III
(design of the selective filter), Appendix I (linearization of a differential
pair) and Appendix II (common-mode feedback).

F. Krummenacher and N. Joehl, "A 4-MHz CMOS continuous-time filter with
on-chip automatic tuning", IEEE Journal of Solid-State Circuits, vol. 23,
no. 3, pp. 750–758, 1988.
