Roscoa datasheet
================

Roscoa is a tunable quadrature sine source on SKY130 at 1.8 V. It drives the excitation of an
inductive-proximity or capacitive sensor and supplies the I/Q demodulation reference: OUTI and
OUTQ sit at VMID with 150 mV peak each, OUTQ lags OUTI by 90 deg, and VTUNE tunes both from
below 0.8 MHz to above 1.25 MHz at every corner.

The core is a balanced current-operational-amplifier (COA) MOS-C all-pass section cascaded with
a COA integrator. Every resistor is a quad of four nfet_01v8_lvt in triode, so even orders
cancel, and every capacitor is a MIM. A master loop forces a replica quad to
(VTUNE - V0)/(Rt Vx), so mobility and threshold drop out of the frequency. An amplitude loop
reads both outputs with full-wave peak detectors and sets the lower gate of R4, which holds the
oscillation condition at the amplitude that VSET asks for. Two output buffers turn the core's
differential nodes into single-ended outputs about VMID.

Block diagram
-------------

::

    VTUNE --> tune (replica quad, Rt) --VC1, VC2, VPRE--+
    VMID ---> vcm --VCM--------------------------------+|
    IBIAS, EN --> bias --IB x 13, ENDLY--> all          ||
                                                        vv
               +---------- VG4 ------------> core: COA1 all-pass (R1 R3 C2a C2b)
               |                                   --> COA2 integrator (R4 C4)
              agc <-- OUTI, OUTQ, VSET, VMID          |V1+-        |V2+-
                                                      v            v
                                           outbuf I -> OUTI   outbuf Q -> OUTQ

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 10 46

   * - pin
     - type
     - direction
     - min (V)
     - max (V)
     - function
   * - VDD
     - supply
     - in
     - 1.71
     - 1.89
     - supply, 719 uA at tt (whole sign-off run of 96826b9, extracted IP)
   * - VSS
     - ground
     - in
     - 0
     - 0
     - ground and substrate
   * - EN
     - digital
     - in
     - 0
     - VDD
     - enable, active high (threshold about VDD/2); low turns every bias off and empties the trims
   * - IBIAS
     - current
     - in
     - 0.73
     - 0.81
     - 10 uA bias current into the pin, which sits 0.77 V above VSS at tt; min and max from ff_hot and
       ss_cold (hand operating points of the whole IP, extracted core, both at a 1.8 V supply)
   * - VMID
     - analog
     - in
     - 0.855
     - 0.945
     - mid-rail reference, gates only; VCM = 5/9 VMID sets the core's common mode; tested at VDD/2
   * - VSET
     - analog
     - in
     - VMID + 0.15
     - VMID + 0.15
     - amplitude set-point, VMID + 150 mV for 150 mV peak; tested there only
   * - VTUNE
     - analog
     - in
     - 0.4
     - 1.6
     - tuning voltage; the frequency rises with it
   * - OUTI
     - analog
     - out
     - VMID - 0.18
     - VMID + 0.18
     - in-phase output, 150 mV peak about VMID; needs 2 pF to VSS (see Integration)
   * - OUTQ
     - analog
     - out
     - VMID - 0.18
     - VMID + 0.18
     - quadrature output, lags OUTI by 90 deg; needs 2 pF to VSS (see Integration)

Conditions
----------

Unless a row says otherwise, every figure is taken under these conditions. They are those of
the osc bench (``benches/osc.sp``).

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.8 V at tt; 1.71 V at the slow corners, 1.89 V at the fast ones
   * - temperature
     - 27 C at tt; -20 C (cold) and 85 C (hot) at the corners
   * - corners
     - tt, ss_cold, ff_hot, ss_hot, ff_cold; the slow corners take high resistors and MIM, the
       fast ones low
   * - VTUNE
     - 1.0 V through 10 kohm, 0.4 and 1.6 V for the band rows
   * - VMID
     - 0.9 V, a divider of 2 x 20 kohm with 100 pF
   * - VSET
     - VMID + 150 mV through 10 kohm
   * - IBIAS
     - 10 uA into the pin, with 10 Mohm and 1 pF across the source
   * - EN
     - rises at 1 us with a 2 ns edge through 1 kohm
   * - loads
     - 2 pF from each output to ground
   * - mismatch
     - 30 fixed-seed samples at tt, the kit's mismatch models

Figures
-------

The table gives every row of the specification and every row of the project's own, with its
smallest, typical and largest value over the five corners (or the 30 mismatch samples), its
limit, and where it comes from: ``extracted`` for runs on the drawn and extracted core,
``schematic`` for a block bench or the core's schematic pieces. Rows of ``signoff/core.toml``
are the core alone, and rows of ``signoff/crossings.toml`` are judged at the four crossings of
passives against transistors (``crossings.rst``) instead of the five corners. The run that made
each figure is named in the note above the table. A row marked stretch gates nothing.

.. include:: datasheet_figures.rst

Rows not met
------------

These rows stand in ``signoff/pending`` with their figures and reasons. The figures below are
those of the whole sign-off run of 96826b9 (extracted IP, block benches on the schematic with
their estimated wire loads):

- ``thd_mismatch``: under mismatch at tt, 14 of 30 samples exceed 1% THD, up to 4.92%, nearly
  all HD2 of the core's differential nodes. The corners without mismatch stay within 0.78%.
- ``quad_hd3``: 0.34 to 0.41% HD3 in one quad at 75 mV a side against its 0.2% share. The
  output THD at the corners still meets 1%.
- ``coa_gain``: 19.0 to 25.6 dB at 1.25 and 1.4 MHz against the 46 dB budgeted. The phase lead
  in the integrator takes out the quadrature error that the gain was budgeted for.
- ``model_agreement``: the Verilog-A model agrees with the transistors within 2.02% at tt,
  ss_cold, ss_hot and ff_cold, and runs up to 3.32% fast at ff_hot (see Model below).
- ``quadrature_mismatch_2deg`` (stretch): -3.87 to 3.86 deg, mean +- 3 sigma, against 2 deg
  (-3.36 to 3.36 deg on the schematic).

Typical curves
--------------

OUTI and OUTQ at tt and VTUNE = 1.0 V, with their spectrum over 20 cycles (osc bench,
extracted core, ``make sim`` on the circuit of commit 96826b9):

.. image:: osc_tt.png

Start-up from EN at tt (osc bench, extracted core, ``make sim`` on the circuit of commit
96826b9). Both outputs start at ground, swing up to about VMID + 0.85 V while the output
buffers' servos settle, and sit at VMID from about 8 us. The delayed enable releases the core about 13 us after EN, and the amplitude settles
within 25 us:

.. image:: startup_tt.png

Tuning curve at every corner, 0.4 to 1.6 V in 50 mV steps, from the Verilog-A model fitted at
each corner (``make records`` on the circuit of commit 96826b9, table in ``tuning_curve.csv``).
The model runs up to 2.0% fast at four corners and up to 3.3% fast at ff_hot, more so at high
VTUNE, so the dotted band limits are read against the transistor figures in the table above:

.. image:: tuning_curve.png

Spectra over 2 ms at tt, VTUNE = 0.4, 1.0 and 1.6 V, from the model (``make records`` on the
circuit of commit 96826b9; THD and the largest spur up to the ninth harmonic in
``spectra_tt.csv``). The model carries the quads' third-order residual and the COAs' output
limit, not the transistors' HD2 under mismatch, so its THD (0.12 to 0.22%, the largest spur the
third harmonic at -53 to -58 dBc) is a floor:

.. image:: spectra_tt.png

The core as drawn (``make layout-png``):

.. image:: core_layout.png

Model
-----

``model/roscoa.va`` is a continuous-time Verilog-A model of the IP with its pins, compiled by
OpenVAF (``make model``). Each COA is a finite current gain with its first and second pole, its
input resistance, output admittance and output current limit; each quad carries
(VG1 - VG2) times K across its pair with its fitted third-order residual and gate capacitance;
the master loop gives G = (VTUNE - V0)/(Rt VCM/5); the core's capacitors, phase lead and
wiring are those of the drawn core; and the amplitude loop has the detector, the OTA, the
integrating capacitor with its zero, and the clamps. The model bench (``benches/model.py``)
fits every parameter at its corner from the quad, tune, agc, outbuf and coa block benches, the
last on each COA carved out of the extracted core, and reads VCM from the whole IP at its
operating point. It prints the fitted parameters as ``fit_*`` figures and the worst frequency
error against short transistor runs at VTUNE = 0.4, 1.0 and 1.6 V as ``f_err_pct``.

The fitted parameters at each corner, from the whole sign-off run of commit 96826b9 (model
bench, block runs on the schematic cells, COAs and wiring from the extracted core):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - ``f_err_pct``, worst of 0.4, 1.0, 1.6 V (%)
     - 1.28
     - 2.02
     - 3.32
     - 1.76
     - 1.03
   * - COA1 gain at 1.25 MHz (dB)
     - 22.96
     - 20.25
     - 26.38
     - 21.41
     - 24.76
   * - COA1 DC gain a0
     - 340
     - 275
     - 502
     - 367
     - 311
   * - COA1 unity-gain frequency (MHz)
     - 17.8
     - 13.0
     - 26.5
     - 15.0
     - 21.8
   * - COA1 second pole (MHz)
     - 12.8
     - 16.5
     - 9.1
     - 12.9
     - 12.9
   * - COA1 input resistance in the core (kohm)
     - 5.00
     - 4.46
     - 8.09
     - 5.80
     - 4.43
   * - COA output limit (uA)
     - 26.1
     - 21.6
     - 30.5
     - 24.7
     - 28.2
   * - quad K (uS/V)
     - 125
     - 162
     - 95
     - 89
     - 172
   * - V0 (V)
     - -0.034
     - -0.036
     - -0.033
     - -0.040
     - -0.031
   * - Rt with the 10 kohm source (kohm)
     - 546
     - 587
     - 501
     - 633
     - 467
   * - VCM / VMID in the IP
     - 0.573
     - 0.573
     - 0.573
     - 0.574
     - 0.572
   * - lead resistor (kohm)
     - 12.9
     - 13.9
     - 11.8
     - 14.7
     - 11.2

The model's frequency is most sensitive to the COAs' gain and input resistance, the X node of
each input conveyor: 20% there moves the frequency by 2 to 4%. The open-loop coa bench holds its
input followers at another current than the running core does (at ff_hot 4.0 against 5.8 uA),
so the bench's input resistance is moved to the core's follower gm, read at the IP's operating
point. The servo rate is a design value, not fitted. The model's error rises with VTUNE at every
corner, and its cause was not found (``doc/failures.rst``).

Integration
-----------

- **VMID** is a mid-rail reference that only gates see. A divider of 2 x 20 kohm with 100 pF,
  as in the benches, is enough. The core's common mode is 5/9 VMID.
- **VSET** sets the amplitude against VMID: the regulated peak of the larger output is about
  VSET - VMID. Drive it from VMID plus 150 mV through up to 10 kohm.
- **VTUNE** drives Rt, which carries only part of the reference current (Ru feeds the rest from
  the tune cell's AP node), so its source resistance moves the frequency by less than its share
  of Rt. Every figure here is with the benches' 10 kohm of source. Keep it within 0.4 to 1.6 V.
  A step of VTUNE while running moves the amplitude for a while; no bench characterises it yet.
- **IBIAS** takes 10 uA into the pin from a current source; every bias scales with it.
- **Loads.** Each output needs 2 pF to VSS: that is the load on which the output buffers'
  stability is shown (stab and outbuf benches), and every bench runs with it. With no load the
  buffers ring. The buffers servo their DC level to VMID, and their offset under mismatch stays
  within 15 mV, mean + 3 sigma.
- **Start-up excursion.** For the first 8 us after EN each output swings from ground to about
  0.85 V above VMID before it settles at VMID (start-up plot above). A load that must not see
  this should be switched in after the delayed enable.
- **Enable.** Raise EN after the supply and references are up. The delayed enable holds the
  core balanced for about 13 us while tune settles, then releases it with a kick, and the
  amplitude reaches 90% within 30 us of EN at every corner. Lowering EN for 5 us or more and
  raising it again restarts the same sequence.
- **Supply dips.** A supply monitor restarts the delayed enable when VDD falls below about 1.3
  to 1.6 V, depending on the corner. Its bias current returns through VCM and lifts VCM by
  about 3% (16 mV at tt), which lowers the tuning conductance by the same share. The figures
  above include this.
