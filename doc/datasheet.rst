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
       (I = 50 nA · T/300.15 K), exactly as given: f0 follows IBIAS, so an
       IBIAS error detunes the bandpass and lowers the gain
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
is simulated within them, with IBIAS from a source of exactly
50 nA · T/300.15 K, shunted by 1 GΩ as in every bench.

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

The figures below come from the sign-off run ``signoff run
signoff/pomrix.toml`` on commit 4d91a28, at gmin = 1e-15, with the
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
     - 40.87 dB
     - 39.22 dB
     - 41.23 dB
     - ``dcgain``, extracted core
   * - Gain over 30 mismatch samples
     - 38 to 42 dB, every sample
     - 40.27 to 41.24 dB
     -
     -
     - ``offset`` levels
   * - Gain at 1 mV against 0.1 mV
     - within ±3%
     - -0.33%
     - -1.81%
     - +0.76%
     - ``dcgain``, extracted core, read within 12 ms of the 1 mV step,
       before the attenuated gates settle; a 1 mV input held longer lowers
       the gain further, which this figure does not include
   * - Same over 30 mismatch samples
     - within ±3%
     - -1.67% to +0.25%
     -
     -
     - ``offset`` levels ahead of the low-pass, no draw left out by the
       bench's drift test, read within 2.25 ms of each 1 mV step, before
       the attenuated gates settle; a 1 mV input held longer lowers the gain
       further, which this figure does not include
   * - Bandpass centre against the clock
     - within ±10%
     - +0.49%
     - -3.89%
     - +4.42%
     - ``resonance``, choppers static
   * - Same at the crossings (0 °C, 70 °C)
     - within ±10%
     - +1.43%, -0.50%
     - -3.89%, -6.31%
     - +5.45%, +4.42%
     - ``resonance`` at both temperatures
   * - Same with R and C low at ss and high at ff (0 °C, 70 °C)
     - within ±10%
     -
     - -5.84%, -8.17%
     - +7.52%, +6.41%
     - ``resonance`` in ``signoff/passives.toml``, run of the same commit
   * - Quality factor Q
     - 3 to 4.5 (design)
     - 3.53
     - 3.57
     - 3.41
     - ``resonance``
   * - Input noise, 0.5 to 7 Hz
     - at most 0.6 µVrms (slow, 70 °C)
     -
     - 0.358 µVrms
     -
     - ``noise`` at slow and 70 °C, estimate from .noise
   * - Baseband noise injected at bp, change of the input noise
     - at most 1%
     -
     - +0.018%
     -
     - ``noise_bp`` at slow and 70 °C; the same injection reads 7.17 µVrms at the static output
   * - Residual input offset, \|mean\| + 3 sigma
     - at most 100 µV
     - 53.9 µV
     -
     -
     - ``offset``, 30 fixed-seed samples
   * - Supply current, host bias excluded
     - at most 1.4 µA (typ)
     - 1.296 µA
     -
     -
     - ``dcgain``
   * - Same over 30 mismatch samples
     - at most 1.4 µA
     - 1.260 to 1.352 µA
     -
     -
     - ``offset``
   * - Common-mode settling after power-up (bp, it)
     - at most 5 ms
     - 0.96, 0.66 ms
     - 1.02, 0.81 ms
     - 0.88, 0.77 ms
     - ``startup``
   * - Phase margin (bp loop, it loop, follower)
     - at least 45°
     - 65.0°, 72.2°, 87.5°
     - 70.4°, 73.0°, 87.8°
     - 57.5°, 71.2°, 87.2°
     - ``loop``
   * - Slow right-half-plane pole of the opened bp and it loops below their crossovers
     - at least 2 decades
     - 6.97
     - 6.90
     - 7.03
     - ``loop``; no loop starts negative, so each figure is the bound at the sweep's start (1 mHz)
   * - Return 1 s after a 20 mV kick of the gates, bp and it
     - at most 1 mV
     - 0.007 mV
     - 0.015 mV
     - 0.003 mV
     - ``kick``; at most 0.015 mV at the crossings
   * - Attenuated gate DC at the operating point (0 °C, 70 °C)
     - at most 2 mV
     - 0.07, 0.24 mV
     - 0.12, 0.29 mV
     - 0.03, 0.18 mV
     - ``gate_op``
   * - Attenuated gate DC 5 ms after power-up (0 °C, 70 °C)
     - at most 2 mV
     - 0.13, 0.06 mV
     - 0.15, 0.06 mV
     - 0.15, 0.62 mV
     - ``gate_dc``
   * - Attenuated gate DC after a 1 ms dip to 1.2 V, and after a 50 ms ramp
     - at most 2 mV
     - 0.33 mV, 4.81 mV
     -
     -
     - ``gate_dc_dip``, ``gate_dc_ramp``, clock static; the ramp is missed (section 7)
   * - Headroom at the peak swing
     - at least 0 mV
     -
     -
     - 39.1 mV (0 °C, 1.7 V)
     - ``headroom``, the least of twelve points, at the output chopper
   * - Transconductor compression at the 1 mV swing (gm2, gm3, gm4)
     - within ±1%
     - -0.25, -0.25, +0.58%
     - -0.28, -0.30, +0.62%
     - +0.02, +0.00, +0.69%
     - ``ota``, worst corner (slow)
   * - Follower offset, 1 sigma of 30 samples
     - at most 2.4 mV
     - 2.20 mV
     -
     -
     - ``follower_offset``
   * - Model gain against transistors
     - within ±0.5 dB
     - +0.07 dB
     - +0.02 dB
     - +0.13 dB
     - ``model`` against its own ``dcgain`` run
   * - Bridge current for 0.04 g at unit SNR
     - at most 1 µA (stretch)
     - 0.82 µA
     - 0.86 µA
     - 0.88 µA
     - model


4. Typical performance curves
-----------------------------

The curves below are drawn by ``make plots`` (module ``pomrix.plots``)
from the run folders of the sign-off run of section 3 (commit 4d91a28,
gmin = 1e-15, extracted core) and of ``make clock-sweep`` on the same
commit. The noise curve is an estimate from .noise. Each plot names its
source at its foot.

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
  (k = 0.13, 0.37 and 0.28 for gm2, gm3 and gm4). A weak-inversion pair
  holds 1% of linearity only up to about 17 mV, and the bp node swings
  176 mV peak for a 1 mV input. The attenuation ratios rise with the MIM
  density while the integrating capacitance rises with its MIM part, so the
  MIM corner cancels in f0 to first order.
- Each attenuated gate takes its DC from its own node through a
  subthreshold feed of 25 to 40 GΩ, biased by a PTAT replica, so that at DC
  gm2 still senses bp and the gm2 and gm3 loop holds the differential DC of
  bp. Two off pfets return its junction leakage from the VDD well, and a
  transmission gate across the feed, closed by a power-on pulse, holds the
  gate on its node for about 3 ms after the supply comes up. The pulse
  fires on a power-up from a discharged supply. After a dropout of the
  supply to 0 V it can fail to fire, and no bench runs a dropout. The gates
  then return to their nodes through the feeds alone, and the gain reads
  low until they do.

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
order, and the simulated spread over the corners and crossings is -6.3% to +5.5%
(section 3). The kit's R and C corners are independent of its FET corners,
and at the two pairings that the sign-off corners leave out (``make
passives`` and ``signoff/passives.toml``, extracted core, commit 4d91a28) f0
reads -5.84% and -8.17% at ss with R and C low (0 and 70 °C) and +7.52% and
+6.41% at ff with R and C high, so the centre rises slightly with the MIM
density. The kit's FET corners used by the sign-off hold the oxide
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
kit, moves it by ±4%. Added in root-sum-square to the simulated -6.3% of the
sign-off corners, the worst case reaches about 7.8%, and to the -8.17% of ss
with R and C low at 70 °C about 9.4%, just inside the ±10% window. A linear
worst case would exceed it. The resonance tuning loop locked to the
clock, which is beyond this design, is the remedy.

7. Not met and not built
------------------------

The items below are not met. Each stands in ``signoff/pending``, and the
sign-off of the amplifier therefore ends in SIGNOFF OPEN. The drawn
resonator alone (``signoff/resonator.toml``) and the bandpass centre at the
R and C pairings (``signoff/passives.toml``) end in SIGNOFF PASS. Every
figure is taken at gmin = 1e-15 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Row
     - Best figure
     - Reason
   * - ``gate_dc_ramp``
     - 4.81 mV
     - The pulse ends near 1.57 V during a 50 ms ramp, and the common modes
       still rise up to 1.8 V; the gates follow them through their
       attenuators only. Cascodes in the bias cell took the figure down from
       7.36 mV. Much of the rest is the common-mode loops' output device,
       which has about 0.1 V of room at 1.55 V, and a later release is
       barred by the detector's spread over the corners. After three
       recorded runs (failure log, slow ramp, third run) the row stays
       listed; a fix changes the common-mode loop or the power-on path.
   * - ``noise_low`` (stretch)
     - 0.358 µVrms
     - The regular-VT follower pair, taken for offset and headroom, raised
       the low-pass share from 0.108 to 0.170 µVrms.

The 300-draw run of ``offset`` (``make offset-300``) at gmin = 1e-15 on
commit 4d91a28 (extracted core, typical) gives the 1 mV linearity at
-2.29% to +0.72% over 298 draws, none outside ±3%, with 2 draws unsettled,
the supply at 1.242 to 1.352 µA, and the gain at 40.27 to 41.31 dB, except
on draw 135: there the bp common mode stands at 1.39 V against VCM1 at
1.05 V, in the operating point and after a power-up, the gain reads
29.46 dB and the offset of the 300 draws 118.6 µV (56.3 µV without it).
The bp loop appears to run out of range on that draw (failure log,
section 6); the run stays in ``signoff/pending``.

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

The resonator core (352.0 × 324.3 µm) is drawn by ``layout/resonator.py``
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
