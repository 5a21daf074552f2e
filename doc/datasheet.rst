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
   IBIAS (PTAT) ── bias ── reference currents, common-mode references, power-on pulse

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

⟨TABLE⟩

4. Typical performance curves
-----------------------------

⟨CURVES⟩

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
- Each attenuated gate takes its DC from its own node through a subthreshold
  feed whose body is tied to that node, so that junction leakage (and the
  simulator's gmin) sits across the feed and the gate follows its node. A
  power-on pulse from the bias block closes a small switch across each feed
  for a few milliseconds after the supply ramp, because the feed alone
  would need seconds to bring the gates up.

6. Capacitance share and centre-frequency spread
------------------------------------------------

⟨SHARE⟩

7. Not met and not built
------------------------

⟨OPEN⟩

8. Verification
---------------

⟨VERIFY⟩

9. Layout
---------

⟨LAYOUT⟩

10. References
--------------

P. Aguirre and A. Arnaud, "Design of a Bandpass Filter for the Implementation
of a Low-Noise, Micro-Power Chopper Amplifier" (in Spanish), Instituto de
Ingeniería Eléctrica, Facultad de Ingeniería, Montevideo.

F. Krummenacher and N. Joehl, "A 4-MHz CMOS continuous-time filter with
on-chip automatic tuning", IEEE Journal of Solid-State Circuits, vol. 23,
no. 3, pp. 750–758, 1988.
