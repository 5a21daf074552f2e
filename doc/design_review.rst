Design review
=============

1. Method
---------

The plan of the amplifier was reviewed before any circuit was designed, by
reviewers who had only the specification and the plan. They worked concrete
cases through it by hand (headroom, range, stability and start-up at the worst
corner, the budgets, the CPU time of the longest run) and reported only faults
they could show with a failing case. A second reading of the plan added two
cases (S1 and S2). The plan was fixed before design, and no limit was eased.

2. Findings
-----------

The table below gives each finding with its severity, the fix taken into the
design, the run that covers it and that run's result where it exists. Results
name the sign-off run of the schematic that made them (``signoff run
signoff/pomrix.toml``); a run that does not exist yet is said so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - f0 spread at the cap corners and over temperature: MIM moves
       +12%/-11.4% while the PTAT bias does not follow, so f0 leaves the
       10% window where the corners cross.
     - serious
     - About 25% of each integrating node planned as thin-oxide gate capacitance (about 20% reached, by area estimate),
       Q is 3.5, the OTAs run in weak to moderate inversion on PTAT bias.
     - ``resonance`` at every corner, and the own row
       ``resonance_crossings`` at 0 and 70 C at every corner: +1.22%,
       -4.29% and +5.67%, crossings -6.49% to +7.40% (section 3), met.
       The oxide share became the attenuators' (R12).
   * - R2
     - Noise at slow and 70 C: off tune the signal returns through Re H and
       the noise through abs(H); the low-pass term was underestimated.
     - serious
     - The noise bench folds the bp-node noise at the odd clock harmonics and
       refers it through the demodulated gain of its own AC run. The
       low-pass term comes from a separate low-pass at the bp common mode.
     - ``noise`` at slow and 70 C, with the chopped and low-pass shares
       printed; the unit test of the folding at 45 degrees
       (``tests/test_fold.py``) passes. 0.370 µVrms at slow and 70 C, met.
   * - R3
     - gm1 fold headroom at ff, 1.9 V, 70 C with the input at 0 V, and the
       noise of the fold sinks.
     - serious
     - hvt input pair with its n-well at VDD, fold sinks at gm/ID of about
       7 and 768 µm² each.
     - Block operating point at tt, ss and ff (input common mode 0 and
       50 mV): input pair VSD - 4 UT of 0.40 V at ff, sinks 0.11 V above
       VDSAT. Not a sign-off bench.
   * - R4
     - Low-pass linearity on the detuned, chopped waveform; a large
       Krummenacher ratio errs by 2 to 5%.
     - serious
     - Follower pair at K = 2.5 near the cubic null; small Gm from a 6:1
       divided output.
     - Block bench on the demodulated waveform at +/-42 degrees: +0.14% at
       tt, +0.85% at ss and 0 C (over the 0.5% share). ``dcgain``
       gain_1mv_error_pct is dominated by the resonator (section 3).
   * - R5
     - Low-pass offset multiplied by I/Gm.
     - serious
     - Divided output, long stacked tails and mirrors.
     - ``follower_offset``: 2.20 mV differential (1 sigma of 30).
       ``offset``, 30 samples at typical: 71.2 µV (section 3), met.
   * - R6
     - Charge sharing of the low-pass input at the clock edges acts as extra
       capacitance and conductance at bp.
     - serious
     - At most 50 fF on each bp node from the follower and the chopper.
     - The ``model`` bench of the extracted resonator on commit ee8ab77
       measures 52.2, 54.9 and 52.6 fF on each bp node at typical, slow and
       fast. The figure holds the follower input and the whole output
       chopper, its bp-side junctions included, so it errs high against the
       50 fF budget. The edge term adds +0.004, +0.044 and +0.066 dB, and
       the model is within -0.02, +0.14 and -0.13 dB of its own transistor
       ``dcgain`` run (``model_gain``), met. ``make clock-sweep`` on commit
       ee8ab77 (nine ``dcgain`` runs of the extracted design) gives, at
       7.84, 8.0 and 8.16 kHz, 40.04, 40.29 and 40.26 dB at typical (model
       39.96, 40.26 and 40.29), 38.97, 38.46 and 37.75 dB at slow (model
       39.05, 38.60 and 37.94) and 39.98, 40.69 and 41.19 dB at fast (model
       39.81, 40.56 and 41.10). The model follows the clocked gain within
       0.2 dB at every step, and the clocked gain rises toward the static f0
       at each corner (8.10, 7.66 and 8.45 kHz), met. The sweep's own run
       judges the typical-only rows at every step, so ``make clock-sweep``
       exits non-zero on the supply at fast and on gain_typ at slow and
       8.16 kHz (37.75 dB); neither is a row at that point.
   * - R7
     - Integrator excess phase raises Q and the in-tune gain.
     - moderate
     - Summed lag under 0.5 degrees; G4 set from the measured Q.
     - Block bench of the loaded OTAs: 0.25 degrees. ``resonance`` at typical
       gives Q 3.24 and ``dcgain`` 40.29 dB.
   * - R8
     - Swing and DC shift at ``it`` for a part with a 3-sigma gm1 offset.
     - moderate
     - G3 = 4·G2.
     - Own rows ``gain_gm1_offset`` and ``gain_1mv_gm1_offset`` (``dcgain``
       with 1.8 mV in series with one gm1 input): 38.39 dB and -1.56% at
       worst (slow), met.
   * - R9
     - Gate loading at bp and its signal dependence.
     - moderate
     - nfet OTA inputs, fixed gate capacitance counted into C.
     - Every bench simulates the extracted core; ``model`` measures 52.2 to
       54.9 fF of edge load on each bp node, met within the model's gain
       agreement (R6).
   * - R10
     - Sensitivity of the gain to G2 and G3 compression near f0 = 0.88·fclk.
     - moderate
     - Compression split 0.8% for G2 and G3, 1.5% for G4, 0.5% for the
       low-pass.
     - ``make model-sweep`` (model, seconds), with f0/fclk and Q from the
       ``model`` bench of the extracted resonator on commit 6e1d86e and the
       compression from ``ota`` at the same corner: 1% of G2 or G3 moves the
       gain by +1.66% at slow (f0/fclk 0.957, x = 0.29) and -2.11% at fast
       (1.057, x = -0.35). The ``ota`` compression predicts -1.77% at slow,
       +0.20% at typical and +1.32% at fast, against the transistor
       gain_1mv_error_pct of -1.69%, +0.14% and +0.74% in the same ``model``
       runs. Met, inside the 3% row at every corner.
   * - S1
     - The capacitor mix misses the f0 window at fast and 0 C, where no
       locked row looks: MIM falls 11.4% and G is highest when cold.
     - serious
     - The own row ``resonance_crossings`` runs ``resonance`` at 0 and 70 C
       at every corner. A larger thin-oxide share is still to be designed.
     - ``resonance_crossings``: +7.40% at fast and 0 C, -6.49% at slow and
       70 C, met.
   * - S2
     - ``startup`` passes a common-mode loop that settles in the wrong state,
       because it compares each common mode only with its own final value.
     - serious
     - ``startup`` first runs a transient from the operating point at full
       supply, as ``dcgain`` does, and prints no settling time unless the
       common mode after the ramp lies within 50 mV of that run's value.
     - ``tests/test_bench.py`` (a ramp that settles at 0.20 V against
       0.95 V gives no figure) passes; ``startup`` settles in 1.01 ms at
       most, every corner, in the reference state.

The changed resonator was reviewed in a second round (R11 to R19). The rows
below are those that the resonator covers. Their results come from
``signoff sim`` of the schematic, not from a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R11
     - Resonator OTA range at the bp swing of a 1 mV input.
     - serious
     - A MIM attenuator ahead of each OTA (k of 0.12, 0.37 and 0.28 for gm2,
       gm3 and gm4 at typical), then Krummenacher slices at IC 6 with
       K = 1/6, all nfet_01v8_lvt units of W 0.42 and L 20 µm; gm2 is two
       slices and gm3 three.
     - ``ota`` own rows ota_gm2, ota_gm3, ota_gm4: -0.41, -0.37, +0.15% at
       typical, -0.51, -0.42, +0.20% at slow, -0.29, -0.32, +0.07% at fast,
       met (-0.78, -0.43, +0.47% at fast and 0 C). ``dcgain``
       gain_1mv_error_pct: +0.39% at typical, -1.43% at slow, met.
   * - R12
     - f0 spread from the MIM corner and from the drift of G.
     - serious
     - Attenuation ratios that rise with the MIM, with an oxide share set so
       that f0 at tt is the same at cap high and cap low; one lvt unit bin
       (ute -1.18) for every pair, tail and mirror unit; a replica tail
       master that puts the master's drain at the pairs' source voltage.
     - ``resonance`` at tt with cap high and cap low (private corners):
       +1.77% and +1.55%. ``share`` at typical: 78% of C_bp and 74% of C_it
       follow the MIM. Tails within 0.3% across tt, ss and ff.
       ``resonance``: +1.86% typical, -4.50% slow, +7.33% fast;
       ``resonance_crossings`` from -6.57% (slow, 70 C) to +8.93% (fast,
       0 C), met, but above the 5% target, because gm at fixed current
       moves -6% at ss and +5.5% at ff in the kit's lvt model.
   * - R16
     - Transit lag of long devices raises Q and the gain.
     - moderate
     - Input stacks of three L = 20 µm units; the attenuator's own lead
       offsets part of their lag, and G4 is set from the measured Q.
     - ``ota`` lag_deg (gm2 and gm3 summed): 0.62 at typical, 0.64 at slow,
       0.60 at fast, over the 0.5 degree budget; Q 3.44 to 3.51 in
       ``resonance`` at every corner.
   * - R17
     - The bp common-mode loop at the raised common mode.
     - moderate
     - Triode strings on a diode floor, sense current copied from a tail
       unit, one load unit a side trimmed by each loop.
     - ``loop`` at every corner and at both crossings: cm1 at least 88.6
       degrees, cm2 at least 74.9 degrees. Common modes within 17 mV of
       their references at every corner and crossing (operating point of
       the amplifier).
   * - R19
     - The attenuators' DC feeds over temperature.
     - moderate
     - Subthreshold nfet feeds whose gate comes from a replica on a PTAT
       current, so their conductance follows I/UT.
     - Feed block run: 236 GOhm at 27 C, within 7% from 0 to 70 C. ``ota``
       at fast (ff, 70 C) meets its rows.

   * - R13
     - ``loop`` opened the common-mode loops on a copy of the schematic, so
       it would not follow the drawn cell.
     - serious
     - The resonator brings CMO1, CMI1, CMO2 and CMI2 out and the top cell
       joins them. The low-pass brings FBP and FBN out. ``loop`` opens the
       loops on the listed cells and includes no cell file.
     - ``loop`` at every corner on the extracted resonator (section 3).
   * - R14
     - Headroom at ss, 1.7 V, 0 C and ff, 1.9 V, 70 C with bp and it at
       their peak swing.
     - serious
     - Attenuated pairs, so the pairs stay near inversion coefficient 6 at
       a common mode near 1.06 V.
     - Own row ``headroom`` (operating points with bp at CM ± 88 mV and it
       at CM ± 74 mV, input common mode 0 and 50 mV, every corner at 0 and
       70 C and at 1.7 and 1.9 V): -23 mV at slow, 0 C, 1.7 V on the
       follower's feedback device, missed and listed. gm1's pair keeps at
       least 393 mV above 4 UT and its sinks 107 mV above VDSAT (R3).
   * - R15
     - The offset budget left out the part made before the low-pass.
     - serious
     - Two budget lines. ``offset`` prints both parts from the same
       samples.
     - ``offset`` prints vos_front_uv and vos_lowpass_uv. The part made
       before the low-pass is 0.03 µV (1 sigma), so the low-pass carries the
       offset. Own row ``follower_offset``: 2.18 mV differential (1 sigma of
       30), met.
   * - R18
     - The resonator's noise line with attenuators.
     - moderate
     - Loads and tails budgeted; the share is measured.
     - ``noise`` prints vn_resonator_uvrms and vn_gm1_uvrms from each
       device's own density (section 3).

The landed design was read again cell by cell and bench by bench, started
from a fresh clone, and run at crossings and over mismatch draws that the
locked rows do not name (R20 to R25). One reviewer with only the
specification and the changed plan then read the gate feeds, the new rows,
the model and the datasheet (R26 to R30). The results below name the run
that made them, at the default gmin.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R20
     - The attenuated gates are biased by ngspice's gmin: each gate sits
       50.3 mV under its node with the default gmin and 0.18 mV with
       1e-15, and the seed-1 draw of ``dcgain`` gives +25.4% and 38.27 dB.
     - serious
     - Feeds in wells tied to their nodes, with power-up switches. The
       node-tied circuit met ``gate_dc`` on the schematic (0.149 mV), but
       its operating point does not converge at 0 and 70 C, and at 27 C,
       where it does, f0 reads +11.6% because the resonator was centred on
       the gmin-biased operating point. Not taken.
     - Open. Own rows ``gate_dc`` and ``loop_low_cm1``/``cm2`` built; five
       attempts in the failure log (section 6). The fifth found that Newton's
       method fails whenever the common mode of gm2's or gm3's gates follows
       its node, and that an operating point from a 5 ms power-up costs about
       200 s an analysis. The seed-1 draw is
       unchanged (38.27 dB, +25.4% on commit c5e86c5).
   * - R21
     - ``make run`` in a fresh clone stops, because the layout key needs
       the drawn core.
     - serious
     - ``run``, ``sim``, ``plots`` and ``clock-sweep`` build the layout
       first; ``.ci/run`` runs ``make run`` on its clean checkout before
       ``make check``.
     - ``.ci/run`` in a clean clone (README, section 7).
   * - R22
     - The gain rows hold only at the nominal draw: over 30 samples the
       1 mV linearity reaches +25.4% and the gain 38.27 to 41.16 dB.
     - serious
     - Own rows ``gain_typ_samples`` and ``gain_1mv_samples`` from the
       ``offset`` bench's levels ahead of the low-pass. The spread was
       traced: the seed-1 miss comes from the gmin-biased gates through the
       low-pass (R20); with the gates on their nodes the linearity follows
       the f0 spread (2.6% at 1 sigma), which needs larger G2 and G3 units.
     - ``offset`` on commit ee8ab77: gain 38.69 to 42.42 dB, missed by the
       seed-1 draw and listed; 1 mV linearity -2.32% to +0.76%, met.
   * - R23
     - The residual offset is the low-pass's own, with 6% margin (94.2 µV).
     - moderate
     - Regular-VT follower pair (3.36 against 5.46 mV·µm), which also cures
       the follower headroom; the ``follower_offset`` row tightened to the
       2.4 mV budget line; ``make offset-300``.
     - ``offset``, 30 samples: 71.2 µV, met with 29% margin.
       ``follower_offset``: 2.20 mV, met. ``make offset-300``: not met,
       6 of 300 draws without a figure, 81.2 µV over the other 294 (R29).
   * - R24
     - Headroom at 0 C and 1.7 V: -16.3 mV (fast, CMFB string top) and
       -15.3 mV (slow, follower feedback device).
     - moderate
     - The follower part is fixed by the regular-VT pair. Six-segment
       strings gave +22.2 mV but worsened the mismatch draws of ``dcgain``
       (seed 2 at -46.5%), and seven-segment strings gave +4.54 mV but locked
       bp on the seed-28 draw of ``offset``, so neither is taken.
     - ``headroom``: the low-pass inputs keep at least 85.8 mV; the string
       reads -16.3 mV at fast, 0 C, 1.7 V, missed and listed (three recorded
       attempts).
   * - R25
     - Documents that disagree with the design: the gain expression, stale
       rows and plots, a repeated paragraph.
     - moderate
     - The README gives (8/π²)·Re H = (8/π²)·(G1/G4)·cos²φ, the repeated
       paragraph is gone, and the datasheet, README table and plots come
       from one run.
     - Read against the sign-off run that the datasheet names.
   * - R26
     - The phase-loss term was out by a factor of two in dB.
     - serious
     - -20·log10(1 + x²) in ``pomrix/model.py``.
     - ``tests/test_model.py``: Q = 5 at f0/fclk = 1.1 loses 5.63 dB, Q = 15
       loses 19.3 dB, equal to 20·log10(Re H/A0), passes.
   * - R27
     - The linearity sensitivity to G2 and G3 at the detuned corners was
       understated.
     - moderate
     - Compression and offset of each pair budgeted together against the
       mismatch rows (R22).
     - R10 and the mismatch rows (R22).
   * - R28
     - After power-up the attenuated gates take seconds to reach their
       nodes, which no bench saw.
     - serious
     - Power-up switches across the feeds, closed by a pulse from the bias
       cell (2.96 to 3.82 ms over the corners and crossings), built and
       working in the transient, not taken with the node-tied feeds (R20).
     - Open. Own row ``gate_dc``: 129.1 to 210.8 mV at every corner and crossing, missed and listed.
   * - R29
     - The offset budget left no room for the 30-sample statistic.
     - moderate
     - A total sigma of at most 26 µV.
     - ``offset``: sigma 23.5 µV, \|mean\| + 3 sigma 71.2 µV, met.
       ``make offset-300``: 6 of 300 draws give no figure (three lock bp
       through the gmin-biased gates, three do not settle), so it is not
       met and listed; the other 294 give 81.2 µV with sigma 26.6 µV.
   * - R30
     - Thirty ``dcgain`` runs would take CI past 30 minutes.
     - moderate
     - The mismatch gain rows come from the ``offset`` bench's samples,
       which CI runs anyway (about 3 thread-minutes a sample).
     - CI time in the README, section 7: ``.ci/run`` in a clean clone of commit 5988406: 1502 s on 8 cores, ``make run`` included.

The landed design was then run again with one change, gmin = 1e-15 in a
copy of its configuration, and read against the physical operating point
(R31 to R35). One reviewer with only the specification and the changed plan
read the gate feeds, the power-on path, the stability proof and the noise
bench (R36 to R40). The results below name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R31
     - Every bench started from the simulator's operating point: with the
       default gmin every attenuated gate sat about 50 mV under its node,
       and the resonator was centred, and the mismatch and headroom rows
       read, on that state.
     - serious
     - Both configurations set ``[spice] options = "gmin=1e-15"``, with the
       reason beside it. The documents are corrected to the runs at that
       gmin.
     - The sign-off run in ``.ci/run`` on a clean clone of commit 5cd0135,
       at gmin 1e-15: every locked row met at every corner (gain 40.38 /
       38.70 / 40.69 dB, resonance +1.00 / -4.33 / +5.36%, crossings -6.71%
       to +7.21%, offset 66.7 µV, supply 1.331 µA). ``gate_op`` at gmin
       1e-12 reads 44.6 to 59.7 mV against 0.12 to 5.33 mV at 1e-15.
       README, datasheet and failure log corrected to that run.
   * - R32
     - At gmin 1e-15 the ``loop`` post stopped at typical and fast ("the loop
       gain is not positive at the start of the sweep"), so the locked
       stability rows got no value. gm3's gate common mode closes a slow
       positive loop inside the resonator, and the circuit opened at a CMO
       or CMI break has a right-half-plane pole.
     - serious
     - Stability below 1 Hz is shown by kicked transients (own rows
       ``kick`` and ``kick_crossings``), which replace the four
       ``loop_low`` rows.
     - ``loop`` in the same run: margins 53.2 to 69.4° (bp), 69.2 to
       71.8° (it), 87.2 to 87.8° (follower), met. ``kick`` at every corner
       and crossing: at most 0.015 mV 1 s after the kick, met. Only the it
       break at typical and fast starts negative (-591 to -1435 at 1 mHz);
       the it break at slow and the bp break start positive, which the plan
       and this finding did not expect (listed in ``signoff/pending``).
   * - R33
     - The gates need seconds after power-up (``gate_dc`` 125 to 207 mV), and
       at 70 C the feeds' junction leakage holds them 4 to 5 mV under their
       nodes at the operating point.
     - serious
     - Power-on switches and a feed that holds its gate at 70 C belong to
       a later change of the circuit. Here the gates' DC is measured at
       the operating point (``gate_op``) as well as after the ramp.
     - Open. ``gate_dc``: 125.4 to 206.8 mV; ``gate_op``: 0.12 to 0.21 mV
       at 0 and 27 C, 4.34 to 5.33 mV at 70 C. Both missed and listed.
   * - R34
     - The 1 mV linearity over mismatch follows the f0 spread: one of the 30
       draws misses ±3%, and 7 of 298 draws of a 300-draw run.
     - moderate
     - Larger units for G2 and G3, or c2 + c3 halved, in a later change of the
       circuit. The supply is also judged on every draw (own row
       ``supply_samples``).
     - ``offset`` in the same run: gain 38.66 to 40.78 dB and supply
       1.249 to 1.395 µA over the 30 draws, met; 1 mV linearity -2.98% to
       +0.83% on 29 draws, and the seed-4 draw does not settle at 1 mV (the
       bp common mode rings near 5.5 kHz), so ``gain_1mv_samples`` reads not
       measured and is listed. The 300-draw run was not made at gmin 1e-15
       on the present deck and stays listed.
   * - R35
     - CI took 31 minutes, 43% of its thread time in the 30 ``offset``
       samples.
     - moderate
     - The ``offset`` output levels are fitted from 1.25 ms of 3.25 ms,
       and the negative levels run in a second transient from the
       operating point (9867 time points against 13083). ``kick`` runs with
       the clock static and Gear integration (about 12 s a run).
     - ``.ci/run`` in a clean clone of commit 5cd0135, empty HOME: green
       in 1637 s on 8 cores, ``make run`` included.
   * - R36
     - ``gate_dc`` reads the power-on switch, not the feed, so a feed drawn
       open would pass.
     - serious
     - Own rows ``gate_op`` and ``gate_op_crossings``: the gates against
       their nodes at the operating point, where the feeds alone hold them.
     - Open. ``gate_op`` and ``gate_op_crossings`` built: 4.34 to 5.33 mV
       at 70 C, missed and listed.
   * - R37
     - A 240 GΩ feed on 3 pF would leave 5 mV of a 20 mV kick after 1 s,
       and a weaker or stronger feed trades the kick against the 70 C
       leakage.
     - moderate
     - Both sides are measured: ``kick`` for the recovery and ``gate_op``
       for the leakage. The feed itself changes in a later change of the
       circuit.
     - ``kick``: every node within 0.015 mV of the operating point 1 s
       after the kick at every corner and crossing, met, so the feed's
       recovery is far faster than 240 GΩ on 3 pF. ``gate_op`` at 70 C as
       in R36.
   * - R38
     - The feeds' kT/C at bp (about 71 µVrms in 0.5 to 7 Hz) would read
       0.74 µVrms at the input if the noise bench took the whole circuit's
       baseband output, although the output chopper moves it to 8 kHz.
     - moderate
     - The unchopped line stays from a separate low-pass at the bp common
       mode, and a test injects a known baseband noise at bp.
     - Own rows ``noise_bp_left_out`` and ``noise_bp_injected`` (bench
       ``noise_bp`` at slow and 70 C): an injection that reads 7.86 µVrms
       at the static baseband output moves the noise figure by 0.016%, met.
   * - R39
     - The only breaks on the extracted cell cut the CMFB but never the slow
       loop, so a rule that opens loops only where the opened circuit is
       stable would leave the stability rows unmeasured.
     - serious
     - ``loop`` keeps its double injection at the joined pins, reads each
       margin at the crossover and checks that the slow pole lies at least
       two decades below it (own rows).
     - ``loop`` as in R32; ``slow_pole_cm2`` and its crossings row: the
       slow pole 4.06 to 4.28 decades below the crossover at typical and
       fast, met.
   * - R40
     - A power-on pulse timed from wake-up misses a 50 ms ramp or a dip.
     - moderate
     - A pulse released on a supply condition and re-armed below it, in a later change of the
       circuit.
     - Not built. ``gate_dc`` with the slow ramp and the dip comes with the
       power-on path, and the row is listed in ``signoff/pending``.


3. Results of the covering runs
-------------------------------

The figures of the covering runs come from one sign-off run of commit
ee8ab77 (``signoff run signoff/pomrix.toml`` through ``make check``), with
the resonator simulated from its extraction. The datasheet
(``doc/datasheet.rst``, section 3) tables every row at every corner, and
``signoff/pending`` lists each row still missed with its best figure.
The results of R31 to R40 come from the sign-off run that ``.ci/run`` made
on a clean clone of commit 5cd0135 at gmin = 1e-15, unless a row names
another run.

The circuit was then changed for R24, R28, R33, R34, R36, R37 and R40: leak
returns in each gate feed, a power-on switch across each feed with a pulse
from the bias cell, tails and tail master of four and sixteen units, larger
bias mirror devices, and an lvt top device in each CMFB sense string, with
the core redrawn and re-centred. The table below gives the runs of that
change, from ``signoff run signoff/pomrix.toml`` on commit d3e886d
(extracted core, gmin = 1e-15) unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Finding
     - Change
     - Result
   * - R24
     - lvt top device in each sense string, drawn so that the extraction
       names its drain on the sense node
     - ``headroom``: at least 46.0 mV at all twelve points, met.
   * - R28, R36, R40
     - A switch across each feed, closed by a pulse that waits for a supply
       detector made from IBIAS and re-arms below its threshold
     - Open. ``gate_dc``: 8.31 to 10.35 mV at five points and 188.3 mV at
       slow, 70 C; ``gate_dc_dip`` 9.55 mV; ``gate_dc_ramp`` does not
       finish on the extracted core. On the schematic the same rows read
       0.09 to 0.14 mV except slow, 70 C (203.7 mV), 0.045 mV and 7.72 mV.
       Listed after one recorded attempt.
   * - R33, R37
     - Two off pfets a feed whose p+ diffusions return the n+ junction
       leakage of the feed and its switch from the VDD well
     - ``gate_op`` and its crossings: 0.061 to 0.150 mV, met. ``kick``:
       at most 0.019 mV, met. The feed measures 25 to 40 GOhm over the
       corners, not the 240 GOhm of the plan.
   * - R34
     - Tails of four units and the tail master of sixteen, at the unit's
       inversion level; a sensitivity run put 1.77% of the 2.7% f0 spread
       in the tail master and 1.37% in the bias mirror chain
     - Over the 30 samples: gain 40.03 to 40.82 dB, 1 mV linearity -1.62%
       to +0.30%, supply 1.295 to 1.353 µA, offset 61.5 µV, all met.
       ``make offset-300`` on commit 1967bc2, before the change: 6 of 297
       draws outside ±3%, 3 unsettled; not rerun on the new design.

The power-on switches were then changed. Each became a transmission gate
(the nfet and a pfet_01v8 of w = 0.42 µm on a new PONB from the bias cell),
the leak returns went from w = 0.75 to 0.42 µm, PON and PONB were given
their own tracks in the drawn core, and the centre was trimmed by half an
oxide unit less under gm2. One reviewer with only the specification and the
plan read that change (R41 to R45), without simulations. The results below
come from ``signoff run signoff/pomrix.toml`` on commit f64d60a (extracted
core, gmin = 1e-15) unless a row names another run. The same run also meets
R28, R36 and R40 above: ``gate_dc`` reads 0.12 to 0.42 mV at every corner
and crossing and ``gate_dc_dip`` 0.32 mV, while ``gate_dc_ramp`` reads
7.36 mV and stays listed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R41
     - At slow and 0 C the node common mode is about 1.2 V, so both halves
       of the switch may sit near their thresholds, and the unattenuated
       loop could oscillate again while PON is high.
     - serious
     - None beyond the run. The reviewer proposed an lvt pfet half.
     - ``gate_dc`` at slow, 0 C: 0.14 mV, met, and the waveform of the
       first run with the change (build/lead/gdc2) shows no oscillation
       while PON is high at any of the six points. The switch resistance
       itself was not recorded.
   * - R42
     - The leakage balance holds only in the models: a 1.5 to 1 shift
       between p+/n-well and n+/substrate leakage would move the gates by
       2 to 3.5 mV at 70 C, and the mismatch samples draw no junction
       mismatch.
     - moderate
     - Not changed. A feed of 12 to 15 GOhm at 70 C would halve every
       leakage term.
     - Open. ``gate_op`` reads 0.04 to 0.29 mV at every corner, 0 and
       70 C. No run scales the junction currents; the datasheet and README
       state the dependence on the kit's ratio.
   * - R43
     - PONB rises one inverter delay after PON falls, so the two kicks do
       not cancel on a gm2 gate, about 1.1 mV at worst by estimate.
     - minor
     - Not changed.
     - ``gate_dc`` at slow, 70 C: 0.15 mV; the largest reading is 0.42 mV
       (fast, 70 C).
   * - R44
     - The slow ramp and the dip are benched at typical only; at slow and
       0 C a slower ramp releases the switches below 1.7 V.
     - moderate
     - The dip at the slow corner at both temperatures, as an extra run.
     - ``signoff sim`` of gate_dc_dip at slow, 0 and 70 C on the extracted
       core (build/lead/dip2, commit 2893811): 0.31 and 1.09 mV, met. The
       ramp at the slow corner was not run; the ramp at typical is missed
       and listed.
   * - R45
     - The plan gives each switch its junctions on the substrate; the pfet
       half and the leak returns put p+ in the VDD well, and the plan does
       not list PONB.
     - minor
     - A VDD well keeps Newton's method a path, unlike a node-tied well.
       The departure from the plan is listed.
     - ``signoff/pending`` row ``plan_switch_junctions``. Every bench of
       the run solved its operating point without a transient fallback,
       after the headroom deck was given a starting guess for PON and PONB
       (failure log, section 6).

Cascodes were then added in the bias cell, on the sink that feeds the PMOS
diode and on the two VCM sources, and gm2's attenuators went from 13 to 12
oxide units a side to hold the centre (commit 4d91a28; failure log,
section 6, slow ramp, third run). The blocks, their pins and the plan's
budgets are unchanged, and no reviewer read this change. ``signoff run
signoff/pomrix.toml`` on commit 4d91a28 (extracted core, gmin = 1e-15)
gives the findings above these figures: ``gate_dc`` 0.06 to 0.62 mV at every
corner and crossing (0.15 mV at slow, 0 C, R41; 0.06 mV at slow, 70 C,
R43), ``gate_dc_dip`` 0.33 mV, ``gate_op`` 0.03 to 0.29 mV (R42),
``kick`` at most 0.015 mV, the gain over the 30 samples 40.27 to 41.24 dB,
the 1 mV linearity -1.67% to +0.25% and the supply 1.260 to 1.352 µA (R34),
and ``headroom`` at least 39.1 mV (R24). ``gate_dc_ramp`` reads 4.81 mV and
stays listed.
``make offset-300`` on the same commit (R34) reads the 1 mV linearity at
-2.29% to +0.72% over 298 draws, none outside ±3%, but draw 135 holds bp's
common mode at 1.39 V and reads 29.46 dB; that run stays listed (failure
log, section 6).
