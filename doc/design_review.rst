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
       ``resonance_crossings`` at 0 and 70 C at every corner: -14.4% to
       +13.5% (section 3), missed.
   * - R2
     - Noise at slow and 70 C: off tune the signal returns through Re H and
       the noise through abs(H); the low-pass term was underestimated.
     - serious
     - The noise bench folds the bp-node noise at the odd clock harmonics and
       refers it through the demodulated gain of its own AC run. The
       low-pass term comes from a separate low-pass at the bp common mode.
     - ``noise`` at slow and 70 C, with the chopped and low-pass shares
       printed; the unit test of the folding at 45 degrees
       (``tests/test_fold.py``) passes. 0.371 µVrms at slow and 70 C, met.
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
     - 20 fixed-seed samples of one follower: 1.5 mV (1 sigma). ``offset``,
       30 samples at typical: 112 µV, missed.
   * - R6
     - Charge sharing of the low-pass input at the clock edges acts as extra
       capacitance and conductance at bp.
     - serious
     - At most 50 fF on each bp node from the follower and the chopper.
     - The ``model`` bench of the extracted resonator on commit 6e1d86e
       measures 50.2, 55.7 and 50.4 fF on each bp node at typical, slow and
       fast. The figure holds the follower input and the whole output
       chopper, its bp-side junctions included, so it errs high against the
       50 fF budget. The edge term adds +0.004, +0.045 and +0.064 dB, and
       the model is within -0.02, +0.14 and -0.13 dB of its own transistor
       ``dcgain`` run (``model_gain``), met. ``make clock-sweep`` on commit
       184f856 (nine ``dcgain`` runs of the extracted design, the clock
       period measured on the waveform following fclk) gives, at 7.84, 8.0
       and 8.16 kHz, 40.03, 40.28 and 40.26 dB at typical (model 39.96,
       40.26 and 40.29), 38.96, 38.45 and 37.74 dB at slow (model 39.04,
       38.59 and 37.93) and 39.97, 40.68 and 41.18 dB at fast (model 39.79,
       40.54 and 41.09). The model follows the clocked gain within 0.2 dB at
       every step. At typical the clocked gain peaks between 8.0 and
       8.16 kHz, where the static f0 of 8.10 kHz puts it, and at slow and
       fast it rises toward the static f0 (7.66 and 8.46 kHz), met.
   * - R7
     - Integrator excess phase raises Q and the in-tune gain.
     - moderate
     - Summed lag under 0.5 degrees; G4 set from the measured Q.
     - Block bench of the loaded OTAs: 0.25 degrees. ``resonance`` at typical
       gives Q 3.58 and ``dcgain`` 41.06 dB.
   * - R8
     - Swing and DC shift at ``it`` for a part with a 3-sigma gm1 offset.
     - moderate
     - G3 = 4·G2.
     - gm1 offset 0.60 mV (1 sigma, 12 samples of the block). The ``dcgain``
       run at slow on a test copy with a shifted gm1 device is not built yet.
   * - R9
     - Gate loading at bp and its signal dependence.
     - moderate
     - nfet OTA inputs, fixed gate capacitance counted into C.
     - Extracted core against the schematic: not built yet (pending).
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
     - +11.9% at fast and 0 C, -12.2% at slow and 70 C (section 3), missed
       and listed.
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

3. Results of the covering runs
-------------------------------

The figures below come from the sign-off run of the schematic on commit
f723056 (``signoff run signoff/pomrix.toml`` from ``.ci/run`` in a clean
clone). Each corner is named as in the specification's limits: typical (tt,
1.8 V, 27 C), slow (ss, 1.7 V, 0 C, R and C high) and fast (ff, 1.9 V, 70 C,
R and C low).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
   * - resonance (f0 error)
     - within ±10%
     - -0.92%
     - -14.4%
     - +13.5%
   * - resonance_crossings at 0 C
     - within ±10%
     - -2.29%
     - -14.4%
     - +11.9%
   * - resonance_crossings at 70 C
     - within ±10%
     - -0.10%
     - -12.2%
     - +13.5%
   * - gain
     - 34 to 43 dB
     - 41.06 dB
     - 33.78 dB
     - 36.90 dB
   * - gain_1mv
     - within ±3%
     - -62.5%
     - -52.4%
     - +4.1%
   * - noise (slow, 70 C)
     - at most 0.6 µVrms
     -
     - 0.371 µVrms (chopped 0.332, low-pass 0.165)
     -
   * - offset (30 samples)
     - within ±100 µV
     - 112 µV
     -
     -
   * - startup_cm1, startup_cm2
     - at most 5 ms
     - 0.97, 0.75 ms
     - 1.01, 0.80 ms
     - 0.88, 0.68 ms
   * - stability_cm1
     - at least 45°
     - 56.1°
     - 46.1°
     - 40.9°

R1 and S1 hold: the f0 spread reaches -14.4% and +13.5% at the locked
corners, and the crossings are no better, so the thin-oxide share and the
temperature drift of G both need more work. R10 holds far beyond its budget,
because the weak-inversion OTAs compress at the bp swing of a 1 mV input. S2
is fixed in the bench. Every row still missed is listed in ``signoff/pending``.
