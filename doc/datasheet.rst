Pomrix datasheet
================

Chopper-stabilized micropower amplifier for SKY130 1.8 V devices

1. Description
--------------

Pomrix amplifies the differential output of a piezoresistive accelerometer
bridge by 40 dB of demodulated DC gain, for activity sensing in a
rate-adaptive pacemaker. The input chopper moves the bridge signal to the
8 kHz clock, a second-order gm-C bandpass with zero phase at the clock
amplifies it, and the output chopper returns it to DC. A first-order gm-C
low-pass at 50 Hz removes the chopping products. The offset and 1/f noise of
the input stage stay at the clock frequency and are filtered away.

.. code-block:: text

            CLK ──────┬─────────────────────────────────┬
                      │                                 │
   INP ──┐ 3.5 kΩ ┌───┴─────┐   ┌─────┐  bp   ┌─────────┴─┐   ┌─────────┐
         ├ bridge ┤ chopper ├───┤ gm1 ├───┬───┤  chopper  ├───┤   lpf   ├── OUTP
   INN ──┘        │  (in)   │   └─────┘   │   │   (out)   │   │  50 Hz  ├── OUTN
                  └─────────┘   ┌─────────┴─┐ └───────────┘   └─────────┘
                                │ resonator │  gm2: bp → it, gm3: it → bp,
                                │  8 kHz BP │  gm4: bp damping, each behind
                                │  (drawn)  │  a MIM attenuator; CMFB on bp, it
                                └───────────┘
   IBIAS (PTAT) ── bias ── reference currents and common-mode references

The bandpass is H(s) = (G1/C)·s / (s² + (G4/C)·s + G2·G3/C²), so its centre
is ω0 = √(G2·G3)/C, its quality factor Q = √(G2·G3)/G4 and its peak gain
A0 = G1/G4. G is the current into one output per volt of differential input,
and C the capacitance that the differential current charges. Through the two
choppers a DC input returns with the gain (8/π²)·Re H(jω_clk), which is
(8/π²)·A0·cos²φ with φ the phase of H at the clock. Off tune the gain
therefore falls as 1/(1 + x²), with x = Q·(fclk/f0 − f0/fclk), while the
input-referred noise rises as √(1 + x²).

The circuit has no synthesizable logic. The host supplies the clock, and each
chopper buffers its own complement, so there is no logic flow, no timing view
and no OpenROAD run.

2. Ports and operating conditions
---------------------------------

The top cell ``pomrix`` (``cells/pomrix.spice``) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - IBIAS
     - input
     - PTAT bias current from the host into the pin, 50 nA at 27 °C
       (I = 50 nA · T/300.15 K)
   * - CLK
     - input
     - 8 kHz chopper clock, CMOS levels, 50% duty
   * - INP, INN
     - input
     - bridge output, common mode 0 to 50 mV, 3.5 kΩ differential source
   * - OUTP, OUTN
     - output
     - demodulated output, common mode near 1.0 V, up to 0.216 pF each

The operating conditions are listed below. Every figure of this datasheet
is simulated within them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply voltage
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - 0 °C
     - 27 °C
     - 70 °C
   * - Clock frequency
     -
     - 8.0 kHz
     -
   * - Bridge arm resistance
     -
     - 3.5 kΩ
     -

3. Electrical characteristics
-----------------------------

The figures below come from one sign-off run of commit ee8ab77
(``signoff run signoff/pomrix.toml`` through ``make check``), with the
resonator simulated from its Magic extraction (capacitance only) and the
other blocks from their schematics, unless a row names the model. Typical is
tt, 1.8 V, 27 °C, slow is ss, 1.7 V, 0 °C with R and C high, and fast is ff,
1.9 V, 70 °C with R and C low. The crossings are each corner at the other end
of the temperature range. The noise is an estimate from .noise with the
choppers static and folding applied, because ngspice has no periodic noise
analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 23

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Source and notes
   * - Demodulated DC gain, 0.1 mV input
     - 38 to 42 dB (typ), 34 to 43 dB
     - 40.29 dB
     - 38.46 dB
     - 40.69 dB
     - ``dcgain``, extracted core
   * - Gain over 30 mismatch samples
     - 38 to 42 dB, every sample
     - 38.69 to 42.42 dB
     -
     -
     - ``offset`` levels; missed by the seed-1 draw (section 7)
   * - Gain at 1 mV against 0.1 mV
     - within ±3%
     - -0.67%
     - -1.61%
     - +0.33%
     - ``dcgain``, extracted core
   * - Same over 30 mismatch samples
     - within ±3%
     - -2.32% to +0.76%
     -
     -
     - ``offset`` levels, ahead of the low-pass
   * - Bandpass centre against the clock
     - within ±10%
     - +1.22%
     - -4.29%
     - +5.67%
     - ``resonance``, choppers static
   * - Same at the crossings (0 °C, 70 °C)
     - within ±10%
     - +1.92%, -0.03%
     - -4.29%, -6.49%
     - +7.40%, +5.67%
     - ``resonance`` at both temperatures
   * - Quality factor Q
     - 3 to 4.5 (design)
     - 3.24
     - 3.27
     - 3.19
     - ``resonance``
   * - Input noise, 0.5 to 7 Hz
     - at most 0.6 µVrms (slow, 70 °C)
     - 0.342 µVrms (model)
     - 0.370 µVrms
     - 0.373 µVrms (model)
     - ``noise`` at slow and 70 °C (chopped 0.329, low-pass 0.170); the model at its own corners
   * - Residual input offset, \|mean\| + 3 sigma
     - at most 100 µV
     - 71.2 µV
     -
     -
     - ``offset``, 30 fixed-seed samples
   * - Supply current, host bias excluded
     - at most 1.4 µA (typ)
     - 1.328 µA
     - 1.183 µA
     - 1.583 µA
     - ``dcgain``
   * - Common-mode settling after power-up (bp, it)
     - at most 5 ms
     - 0.97, 1.29 ms
     - 1.00, 1.12 ms
     - 2.64, 2.64 ms
     - ``startup``
   * - Phase margin (bp loop, it loop, follower)
     - at least 45°
     - 65.6, 73.1, 87.5°
     - 71.8, 74.1, 87.8°
     - 56.9, 71.8, 87.2°
     - ``loop``
   * - Low-band loop gain, 1 mHz to 1 Hz (bp, it)
     - real part above 0
     - 177, 260
     - 116, 154
     - 180, 367
     - ``loop``; at least 116 and 145 at the crossings
   * - Attenuated gate DC 5 ms after power-up
     - at most 2 mV
     - 129.1, 197.2 mV
     - 131.9, 135.5 mV
     - 129.4, 210.8 mV
     - ``gate_dc`` at 0 and 70 °C; missed (section 7)
   * - Headroom at the peak swing
     - at least 0 mV
     -
     -
     - -16.3 mV (0 °C, 1.7 V), -9.3 mV (0 °C, 1.9 V)
     - ``headroom``; every point at typical and slow and at fast, 70 °C at
       least 23.2 mV; missed
   * - Transconductor compression at the 1 mV swing (gm2, gm3, gm4)
     - within ±1%
     - -0.47, -0.36, +0.17%
     - -0.53, -0.42, +0.18%
     - -0.37, -0.31, +0.12%
     - ``ota``
   * - Follower offset, 1 sigma of 30 samples
     - at most 2.4 mV
     - 2.20 mV
     -
     -
     - ``follower_offset``
   * - Model gain against transistors
     - within ±0.5 dB
     - -0.02 dB
     - +0.14 dB
     - -0.13 dB
     - ``model`` against its own ``dcgain`` run
   * - Bridge current for 0.04 g at unit SNR
     - at most 1 µA (stretch)
     - 0.87 µA
     - 0.90 µA
     - 0.95 µA
     - model


4. Typical performance curves
-----------------------------

The curves below are drawn by ``make plots`` (module ``pomrix.plots``)
from the run folders of the sign-off run of section 3 and of ``make
clock-sweep`` on the same commit. Each plot names its source at its foot.

.. figure:: resonance.png

   Bandpass response at bp with the choppers static, at the three corners
   (``resonance``, extracted core).

.. figure:: clock.png

   Demodulated gain against the clock frequency: the model's curve from the
   block runs of the ``model`` bench and the transistor points of ``make
   clock-sweep`` (``dcgain`` at 7.84, 8.0 and 8.16 kHz, extracted core).

.. figure:: detuning.png

   Off-resonance loss of the demodulated gain, -20·log10(1 + x²), for
   Q = 15 (the published design), Q = 5 and the design's Q (model).

.. figure:: noise.png

   Input-referred noise density at slow and 70 °C with its folded parts, an
   estimate from .noise with the choppers static (``noise``).

.. figure:: bridge.png

   Bridge current needed for unit SNR from 0.5 to 7 Hz against the
   acceleration, from the model's noise at each corner (14 mV/g at 5 V
   excitation, 3.5 kΩ bridge).

.. figure:: offset.png

   Residual input offset of the 30 fixed-seed mismatch samples at typical
   (``offset``).

.. figure:: dcgain.png

   Demodulated output for the ±0.1 mV and ±1 mV steps at typical
   (``dcgain``).

5. Changes from the published design
------------------------------------

The technique is the resonant-bandpass chopper amplifier of Aguirre and
Arnaud (section 10), designed there for a 2.5 V, 0.8 µm process. The port to
SKY130 1.8 V devices changes it as follows.

- Q is lowered from 15 to about 3.3. The bandpass has no tuning loop, and its
  centre moves with the MIM corner, the FET corner and temperature. At 10%
  detuning a Q of 15 loses 19.3 dB of gain, a Q of 5 loses 5.6 dB and a Q
  of 3.3 loses 2.9 dB, so the nominal gain is centred near 40 dB and every
  corner stays inside the gain window.
- The input pair is cascoded from the start. The PMOS pair is folded into
  NMOS cascodes with cascoded PMOS output sources, which gives the bp node
  the output resistance that a Q of 3.3 at 1.5 pF needs.
- The bias current arrives PTAT from the host. Each transconductance is
  built from one unit device of one kit bin, whose mobility exponent holds
  the inversion level, and so G, flat on a PTAT current from 0 to 70 °C.
- Each resonator transconductor sits behind a MIM capacitive attenuator
  (k = 0.12, 0.37 and 0.28 for gm2, gm3 and gm4). A weak-inversion pair
  holds 1% of linearity only up to about 17 mV, and the bp node swings
  176 mV peak for a 1 mV input. The attenuation ratios rise with the MIM
  density while the integrating capacitance rises with its MIM part, so the
  MIM corner cancels in f0 to first order.
- Each attenuated gate takes its DC from its own node through a
  subthreshold feed of about 240 GΩ, biased by a PTAT replica, so that at DC
  gm2 still senses bp and the gm2 and gm3 loop holds the differential DC of
  bp. Its junction at the gate still faces the substrate (section 7).

6. Capacitance share and centre-frequency spread
------------------------------------------------

The integrating capacitance at bp and it is part MIM and part thin-oxide
gate capacitance. The ``share`` bench (``signoff sim`` on commit ee8ab77,
extracted core, typical) measures the part of each node's capacitance that
follows the MIM density between the cap corners, which gives the gate-oxide
share below.

.. list-table::
   :header-rows: 1

   * - Node
     - Follows the MIM
     - Gate oxide and junctions
   * - bp
     - 72.0%
     - 28.0%
   * - it
     - 67.8%
     - 32.2%

With the attenuators, f0 ∝ √(k2·k3)·g/C, so the MIM corner cancels to first
order, and the simulated spread over the corners and crossings is -6.5% to
+7.4% (section 3). The kit's FET corners used by the sign-off hold the oxide
thickness and the mobility at their nominal values, so that spread leaves
both out. A hand estimate adds them. The attenuation ratios rise with the
oxide thickness as (1 − k), the oxide part of C falls with it, and at an
inversion coefficient near 6 the pairs' gm/ID falls by 0.4 % for each 1 % of
thickness, which gives

   d ln f0 / d ln t_ox = ½[(1 − k2) + (1 − k3)] + s_ox − 0.4
   = 0.755 + 0.30 − 0.4 ≈ +0.66,

   d ln f0 / d ln µ ≈ +0.4.

The kit's discrete FET corner files set the oxide thickness to 0.9635 and
1.0365 of nominal at ff and ss (up to 1.052 at fs), which moves f0 by ±2.4%
(up to 3.4%). A mobility spread of ±10%, assumed here and not taken from the
kit, moves it by ±4%. Added in root-sum-square to the simulated +7.4%, the
worst case reaches about 8.8%, inside the ±10% window but without margin. A
linear worst case would exceed it. The resonance tuning loop locked to the
clock, which is beyond this design, is the remedy.

7. Not met and not built
------------------------

The items below are not met or not built. Each stands in
``signoff/pending``, and the sign-off of the amplifier therefore ends in
SIGNOFF OPEN. The drawn resonator alone (``signoff/resonator.toml``) ends in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Row
     - Best figure
     - Reason
   * - ``gate_dc``
     - 129.1 to 210.8 mV
     - Each attenuated gate takes its DC through a subthreshold feed whose
       junction at the gate faces the substrate, so ngspice's gmin (1 pS)
       outweighs the feed's 0.5 pA and the gate sits about 50 mV under its
       node at the operating point, and 130 to 210 mV under it 5 ms after
       power-up. Feeds in wells tied to their nodes with power-up switches
       met the row on the schematic (0.149 mV), but ngspice's Newton method
       fails on that circuit whenever the common mode of gm2's or gm3's gates
       follows its node, and an operating point from a 5 ms power-up costs
       about 200 s for each analysis of the whole amplifier. With the gates on
       their nodes ``resonance`` reads -9.0% at typical (core extracted). Five
       attempts are in the failure log.
   * - ``gain_typ_samples``
     - 42.42 dB (seed 1)
     - The same gmin-biased gates put 190 mV of differential DC on bp in
       that draw, which the output chopper turns into a square wave at the
       followers. Ahead of the low-pass the draw reads 39.49 dB. The other
       29 draws give 38.69 to 40.59 dB.
   * - ``headroom``
     - -16.3 mV (fast, 0 °C, 1.7 V)
     - The top device of a CMFB sense string falls below threshold with bp
       88 mV under its common mode. Six-segment strings (+22.2 mV) and
       seven-segment strings (+4.54 mV) clear it, but each worsened a
       mismatch draw (seed 2 of ``dcgain`` at -46.5%; seed 28 of ``offset``
       with bp at a rail, which gmin = 1e-15 removes), so neither is taken;
       three recorded attempts. The same string misses at 1.9 V (-9.3 mV).
   * - ``noise_low`` (stretch)
     - 0.370 µVrms
     - The regular-VT follower pair, taken for offset and headroom, raised
       the low-pass share from 0.108 to 0.170 µVrms.

The 300-sample run of ``offset`` (``make offset-300`` on commit 2fc16cd,
schematic with the resonator extracted, 90 minutes on 8 cores, the circuit
as in the sign-off run) is not met: 6 of the 300 draws give no figure. In
three (seeds 41, 243 and 277) the gmin-biased gates lock bp against a rail,
and the gain at 0.1 mV reads negative; in three more (141, 272 and 286) the
demodulated signal has not settled within a level, one of them (seed 141) at
-719 µV of offset. The other 294 draws give \|mean\| + 3 sigma = 81.2 µV
(mean -1.5 µV, sigma 26.6 µV against the 26 µV budget), with three draws
beyond 100 µV (-192.6, -134.7 and -112.6 µV). Over the same 294 draws the
gain ahead of the low-pass stays within 38.39 to 40.75 dB, but the output
gain spreads from 35.3 to 52.0 dB (14 draws outside 38 to 42 dB), because
the low-pass sees bp's differential DC from the same gates; the 1 mV
linearity reads -2.77% to +3.86% (one draw beyond ±3%). The row stands in
``signoff/pending``. The 30-sample row of ``gate_dc`` is not built, because
one run costs about 2.75 thread-minutes and the row is missed at the nominal
draw.

The simulated operating point of the attenuated gates is set by the
simulator's gmin and not by the design, so every figure of section 3 that
depends on the resonator's DC (f0, Q, the gain and its spread) is taken at an
operating point that silicon would not have. In silicon the junction leakage
is tens of fA at 70 °C, so the gates would follow their nodes, the tails
would see the drain voltage they were designed for, and f0 would sit about
11% higher at typical (the failure log, section 6). This must be resolved
before the design is used.

8. Verification
---------------

Every row of the specification has a plain ngspice deck in ``benches/``,
run by ``signoff`` at the three corners, and the project adds rows of its
own (README, section 5). Three planted faults are caught: half of gm3's
attenuator MIM units by ``resonance``, gm1's reference built of one unit
instead of two (which halves G1 and moves the model's gain by 5.6 dB) by
``gain_typ``, and the n-well wall between the two loops' string p-wells left
out of the drawn core by LVS. The measurement code has unit tests with known
answers and garbled inputs (``make test``).

9. Layout
---------

The resonator core (309.6 × 239.0 µm) is drawn by ``layout/resonator.py``
with klayout.db. gm2's two slices form a cross-coupled quad and gm3's three
slices a two-row checkerboard, dummy-ended, and the halves of every
attenuator and integrating capacitor are interleaved. DRC and LVS pass, and
the Magic extraction (capacitance only) is simulated in every bench.

.. figure:: resonator_layout.png

   Drawn resonator core (``make layout-plot``).

10. References
--------------

P. Aguirre and A. Arnaud, "Design of a Bandpass Filter for the Implementation
of a Low-Noise, Micro-Power Chopper Amplifier" (in Spanish), Instituto de
Ingeniería Eléctrica, Facultad de Ingeniería, Montevideo.

F. Krummenacher and N. Joehl, "A 4-MHz CMOS continuous-time filter with
on-chip automatic tuning", IEEE Journal of Solid-State Circuits, vol. 23,
no. 3, pp. 750–758, 1988.
