Kutvane datasheet
=================

Kutvane is a low-noise reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv devices).
In unity gain it copies a 0.57 to 0.63 V reference onto a shared net of 100 to 500 pF of
decoupling, which the thermal and voltage-monitor ADCs across the die sample. The amplifier
is a three-stage reversed single active Miller compensation (RSAMC) design with one Miller
capacitor, after "A Novel Topology in RNMC Amplifiers with Single Miller Compensation
Capacitor" (Jalalifar, Yavari, Raissi). The inverting input is sensed at the load, so the
drop along the wire to the decoupling is inside the loop.

Block diagram
-------------

::

                   vbn vbp vbpc vbnc
    kutvane_bias ----------------------+
                                       v
    ref ---[ stage 1: NMOS-input folded cascode ]-- v1 --[ stage 2: M10 ]-- v2 --[ stage 3: M11, M12/M13 ]--+-- out
    sense -->                                 |  |                                                        |
                                              |  +-- XR1 5 kOhm -- XC1 5 pF -- vss                        |
                                              +---------- v1 ------------------------[ M14, gmf = gm3 ]---+
                                              ^                                                           |
                       cbuf (source of the output-side NMOS cascode, gmb) <------- Cm 60 pF -------------+
                                                                                                          |
                       sense <------------- tied at the load ---- shared decoupling <--- wire <= 100 Ohm -+

The bias generator is a constant-gm beta multiplier with a start-up branch that turns itself
off. Its four lines are filtered with 400 kOhm and 15 pF inside the block.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - core rail, 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - ref
     - input
     - reference to be buffered, 0.57 to 0.63 V, from a source of up to 1 kOhm
   * - sense
     - input
     - inverting input; tie it to the shared net at the decoupling, not at the out pin
   * - out
     - output
     - drives the shared net through at most 100 Ohm of wire

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - range
     - note
   * - supply vdd
     - 1.08 to 1.32 V
     - sg13_lv devices only
   * - junction temperature
     - -20 to 105 C
     -
   * - reference
     - 0.57 to 0.63 V
     - the benches step 0.55 to 0.65 V
   * - load capacitance
     - 100 to 500 pF
     - the shared decoupling, kit MIM or MOS capacitors
   * - wire from out to the sensed load
     - at most 100 Ohm
     - the ac figures hold to 200 Ohm, see below
   * - client kicks
     - 1 pC at up to 1 MHz
     - a 12-bit ADC sampling the net

Results
-------

Every row was run by ``signoff run signoff/kutvane.toml`` (verdict SIGNOFF OPEN, with only the
rows of the second drive setting, not built, failing) on the
netlist with the core extracted from its layout (Magic, capacitance only) and the bias
generator as a schematic, at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C),
ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 105 C), with 100 Ohm
from out to the sensed load unless the row says 1 Ohm. signoff labels these rows "on the
schematic" because the bias in the same netlist is not drawn. "Model" rows come from the
Verilog-A model fitted at the same corner from the same netlist. Rows marked project are the
project's own, beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 24 13 21 13 14 15

   * - row
     - limit
     - worst (where)
     - tt
     - source
     - status
   * - dc_gain
     - >= 80 dB
     - 83.03 dB (ss_hot, 100 pF)
     - 88.43 dB
     - extracted core
     - met
   * - ugf_slow
     - >= 300 kHz
     - 686.7 kHz (ss_cold, 500 pF)
     - 912.5 kHz
     - extracted core
     - met
   * - phase_margin
     - >= 55 deg
     - 64.98 deg (ff_hot, 500 pF)
     - 70.83 deg
     - extracted core
     - met
   * - gain_margin
     - >= 10 dB
     - 39.05 dB (ff_cold, 100 pF)
     - 39.95 dB
     - extracted core
     - met
   * - stability_step
     - <= 1 %
     - 1.3e-05 % (ss_cold, 500 pF)
     - 5.0e-06 %
     - extracted core
     - met
   * - noise_100k
     - <= 40 nV/rtHz
     - 33.46 nV/rtHz (ss_hot)
     - 26.31 nV/rtHz
     - extracted core
     - met
   * - offset_sigma
     - <= 4 mV
     - 1.21 mV (30 samples)
     - 1.21 mV
     - extracted core
     - met
   * - settling (stretch 4 us)
     - <= 6 us
     - 1.21 us (ss_cold)
     - 1.14 us
     - extracted core
     - met
   * - function_tt
     - <= 1 mV
     - 0.0829 mV (tt, ref 0.63 V)
     - 0.0829 mV
     - extracted core
     - met
   * - function
     - <= 1 mV
     - 0.288 mV (ss_hot, ref 0.63 V)
     - 0.0829 mV
     - extracted core
     - met
   * - startup
     - <= 50 us
     - 24.81 us (ss_hot, 10 us ramp)
     - 14.07 us
     - extracted core
     - met
   * - startup_off
     - <= 1 %
     - 3.6e-05 % (ff_hot, 10 us ramp)
     - 2.1e-08 %
     - extracted core
     - met
   * - supply_current
     - <= 400 uA
     - 242.7 uA (tt only)
     - 242.7 uA
     - extracted core
     - met
   * - model_ugf
     - <= 15 %
     - 0.81 % (ss_hot)
     - 0.74 %
     - model against extracted core
     - met
   * - output_noise_model (stretch)
     - <= 50 uVrms
     - 30.58 uVrms (ss_hot)
     - 25.11 uVrms
     - model
     - met
   * - psrr_min (project)
     - >= 40 dB
     - 55.07 dB (ss_hot)
     - 57.83 dB
     - extracted core
     - met
   * - inner_phase_margin (project)
     - >= 55 deg
     - 68.27 deg (ff_cold, 100 pF, 1 Ohm)
     - 70.38 deg
     - extracted core
     - met
   * - inner_gain_margin (project)
     - >= 10 dB
     - 24.06 dB (ff_cold, 100 pF, 1 Ohm)
     - 25.75 dB
     - extracted core
     - met
   * - short_wire_phase_margin (project)
     - >= 55 deg
     - 81.05 deg (ff_hot, 500 pF, 1 Ohm)
     - 85.11 deg
     - extracted core
     - met
   * - short_wire_gain_margin (project)
     - >= 10 dB
     - 31.29 dB (ff_cold, 100 pF, 1 Ohm)
     - 33.53 dB
     - extracted core
     - met
   * - short_wire_step (project)
     - <= 1 %
     - 1.3e-05 % (ss_cold, 500 pF, 1 Ohm)
     - 4.7e-06 %
     - extracted core
     - met
   * - short_wire_settling (project)
     - <= 6 us
     - 1.56 us (ss_cold, 1 Ohm)
     - 1.08 us
     - extracted core
     - met
   * - supply_current_corners (project)
     - <= 400 uA
     - 381.4 uA (ff_hot)
     - 242.7 uA
     - extracted core
     - met
   * - v1_window (project)
     - 0.40 to 0.60 V
     - 0.442 to 0.554 V
     - 0.491 V
     - extracted core
     - met
   * - saturation (project)
     - >= 50 mV
     - 54.83 mV (ss_hot, ref 0.55 V)
     - 67.01 mV
     - extracted core
     - met
   * - saturation_supply (project)
     - >= 50 mV
     - 54.83 mV (ss_hot, 1.08 V, ref 0.55 V)
     - 61.95 mV
     - extracted core
     - met
   * - op_error (project)
     - <= 1 mV
     - 0.292 mV (ss_hot, ref 0.65 V)
     - 0.0863 mV
     - extracted core
     - met
   * - kick_error (project)
     - <= 36 uV
     - 4.21 uV (ss_cold)
     - 1.54 uV
     - model
     - met
   * - kick_match (project)
     - <= 50 %
     - 2.84 % (ss_cold)
     - 2.51 %
     - model against extracted core
     - met
   * - note_stable (project)
     - 0 poles
     - 0 (every corner)
     - 0
     - design note on the extracted core's operating point
     - met
   * - note_buffer_ratio (project)
     - >= 2
     - 2.65 (ff_cold)
     - 2.84
     - extracted core's operating point
     - met
   * - note_ugf (project)
     - 0.9 to 1.1
     - 0.9915 (ss_cold)
     - 0.9922
     - design note against extracted core
     - met
   * - note_phase_margin (project)
     - -5 to 5 deg
     - 0.05 deg (ff_cold)
     - 0.01 deg
     - design note against extracted core
     - met

With 300 mismatch samples (``make offset300``, outside CI, extracted core with the schematic
bias, about 20 minutes beside other runs on 8 cores) the offset sigma at tt is 1.15 mV, from
-3.02 to 3.41 mV.

Crossings
---------

Stage 1 keeps 50 mV over Vdsat on every saturated device and the DC gain stays above 80 dB
at every crossing that the specification's ranges allow, not only at the five corners:
process tt, ss, ff, sf and fs, resistors and capacitors wcs or bcs with any process, 1.08
and 1.32 V, -20 and 105 C, forty points, with the reference at 0.55 and 0.65 V. The
crossings bench sweeps them on the extracted core with the schematic bias (``signoff run
signoff/kutvane.toml``, rows saturation_crossings and dc_gain_crossings):

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 40

   * - figure
     - limit
     - worst
     - where
   * - smallest Vds - Vdsat
     - >= 50 mV
     - 52.12 mV
     - XM6B, ss MOS, bcs, 1.08 V, 105 C, ref 0.55 V
   * - lowest DC gain, 500 pF
     - >= 80 dB
     - 81.55 dB
     - ss MOS, bcs, 1.08 V, 105 C

The thin points are all at 105 C and 1.08 V: ss and fs with bcs on the mirror devices, and ff
with wcs on the output-side NMOS cascode, each near 52 mV.

Kit rules measured by the project
---------------------------------

Beside the kit's KLayout deck, which signoff runs on the core, the project measures two of
the kit's rules as the specification states them, with its own script (layout/rules.py, run
by the rules bench on a GDS that it builds): every part of an N+ area outside NWell within
20 um of a substrate tie (LU.b), and the space beside a wide line on Metal1 to Metal5 and
TopMetal2, same net or not and inside one polygon too. The tie reach is bisected to 0.05 um
and reads high, never low; spaces are exact to the 1 nm database unit. The figures are from
``signoff run signoff/kutvane.toml`` (bench rules, on the GDS that the present layout script
draws).

.. list-table::
   :header-rows: 1
   :widths: 36 14 16 34

   * - figure
     - limit
     - drawn core
     - where
   * - farthest N+ from a substrate tie
     - <= 20 um
     - 7.77 um
     - between two tap rails of an NMOS band
   * - smallest space beside a wide line, less the rule
     - >= 0 um
     - 0.070 um
     - Metal3, 0.310 um against 0.24 um

Supply rejection
----------------

PSRR is the ratio of a ripple on vdd to the ripple it leaves on the sensed net, in unity
gain into 500 pF through 100 Ohm, with the reference source and the load on a quiet ground.
The psrr bench also ripples the buffer's vss pin alone, with vdd, the reference and the load
on that quiet ground, and gives the same ratio for it. Both come from ``signoff run
signoff/kutvane.toml`` (bench psrr, extracted core with the schematic bias, row psrr_min on
the vdd figure), and ``signoff sim signoff/kutvane.toml psrr`` gives the same. The least
rejection is taken over the swept points from 10 Hz to 100 MHz, 20 a decade, and its
frequency is written to the bench's log.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vdd, 1 kHz
     - 74.9 dB
     - 73.0 dB
     - 65.2 dB
     - 82.3 dB
     - 78.0 dB
   * - vdd, 100 kHz
     - 58.0 dB
     - 56.6 dB
     - 55.1 dB
     - 61.1 dB
     - 57.8 dB
   * - vdd, 1 MHz
     - 61.3 dB
     - 63.5 dB
     - 57.5 dB
     - 61.7 dB
     - 58.6 dB
   * - vdd, least (row psrr_min, >= 40 dB)
     - 57.8 dB at 200 kHz
     - 56.5 dB at 126 kHz
     - 55.1 dB at 178 kHz
     - 60.8 dB at 316 kHz
     - 57.4 dB at 355 kHz
   * - vss, 100 kHz
     - 20.0 dB
     - 17.2 dB
     - 17.4 dB
     - 22.8 dB
     - 22.3 dB
   * - vss, least
     - 0.71 dB at 1.41 MHz
     - 0.63 dB at 1.26 MHz
     - 0.64 dB at 1.12 MHz
     - 0.79 dB at 1.78 MHz
     - 0.70 dB at 1.58 MHz

Cm returns into the source of the NMOS cascode XM5A, which sits at vbnc less a Vgs and so
follows vss. A ripple on vdd therefore drives no current through Cm, and the rejection stays
above 55 dB from 10 Hz to 100 MHz at every corner, flat to within a few dB above 100 kHz.
Before the current buffer moved, Cm returned into the source of the PMOS cascode, which
follows vdd, and the rejection equalled the loop gain: 18.6 dB at 100 kHz at ss_cold and 0.8
to 1 dB near the UGF (design of commit 065dcf6, "Design failures", section "Supply rejection
lost through the current-buffer node").

The move does not remove that path, it moves it to vss. A ripple between the buffer's vss and
the ground of the reference and the load is injected through Cm as the vdd ripple was, and
is rejected only by the loop gain, 17 to 23 dB at 100 kHz and under 1 dB near the UGF. The
buffer is therefore specified for one condition of use: its vss, the ground of the reference
and the return of the net's decoupling are one ground, with no current-carrying return
between them. The ripple that matters to the clients, the droop of the core rail against
that common ground, is then the vdd figure above. No row holds the vss figure.

.. image:: psrr.png

The plot is from ``signoff sim signoff/kutvane.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` (``make plots``), vdd solid and vss dashed.
ss_hot is the worst corner for vdd.

Load current
------------

The load bench draws a slowly ramped DC current from the shared net, then pushes one into
it, and reports the largest current for which the net stays within 1 mV of its unloaded
level (bench load, ``signoff sim signoff/kutvane.toml load``, extracted core with the
schematic bias, all five corners).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - current
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - drawn from the net
     - 262 uA
     - 181 uA
     - 192 uA
     - 299 uA
     - 287 uA
   * - pushed into the net
     - 310 uA
     - 281 uA
     - 143 uA
     - 545 uA
     - 280 uA

The net holds a DC client load of 140 uA either way at every corner. Drawn current ends
abruptly where the push device M13 runs out of drive (at ss_cold the net falls by 0.48 V at
200 uA). Pushed current moves the net gradually through the closed-loop output resistance,
about 3.4 Ohm at tt over the first 180 uA.

Noise
-----

.. image:: noise.png

The input-referred noise at 100 kHz is 26.3 nV/rtHz at tt and 33.5 nV/rtHz at ss_hot
(row noise_100k, ``signoff run signoff/kutvane.toml``, extracted core with the schematic
bias). The model, with its input noise fitted to the transistors' .noise at each corner,
integrates 21.0 to 30.6 uVrms at the output from 100 Hz to 1 MHz (row output_noise_model,
same run). The first plot is from ``signoff sim signoff/kutvane.toml noise --corner
tt,ss_hot``. The second sets the noise at the sensed load of the transistors (to 10 MHz)
against the model's (to 1 MHz, the end of the integration), from the model bench's runs
(``signoff sim signoff/kutvane.toml model --corner tt,ss_hot``). Flicker noise dominates
below about 49 kHz, the corner of the model's noise fit at tt.

.. image:: output_noise.png

Open loop and step
------------------

.. image:: bode.png

.. image:: step.png

The open loop into 100 pF and 500 pF at tt and ff_hot is from ``signoff sim
signoff/kutvane_core.toml ac --corner tt,ff_hot --at rwire=100``, the core's configuration,
which runs the same ac deck on the same extracted core with the schematic bias. The models
configuration's ac bench cannot be run alone by ``signoff sim`` while the rows of the
unbuilt second drive setting set {high_drive}. The 100 mV steps at tt are from ``signoff
sim signoff/kutvane.toml ring --corner tt --at rwire=100``.

Start-up
--------

The startup bench ramps the supply from 0 in 10 us or 1 ms with the reference at 0.6 V and
500 pF through 100 Ohm on the net. From the 10 us ramp the bias loop settles after the net
does, and the net overshoots by about 80 mV while the bias lines are still filtered up to
their final level:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure, 10 us ramp
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - net within 1 mV of the reference (row startup, <= 50 us)
     - 14.1 us
     - 22.2 us
     - 24.8 us
     - 9.5 us
     - 11.5 us
   * - peak of the net
     - 0.683 V
     - 0.679 V
     - 0.686 V
     - 0.680 V
     - 0.680 V
   * - bias branch current within 1 % of its final value
     - 34.5 us
     - 46.2 us
     - 41.7 us
     - 27.4 us
     - 23.7 us

Times run from the moment the supply is full. On a 1 ms ramp the buffer regulates before the
supply is full at every corner, so both times are 0 and the net peaks at 0.600 to 0.604 V.
The start-up branch then carries at most 3.6e-5 % of the bias branch current (ff_hot, row
startup_off). All figures are from ``signoff run signoff/kutvane.toml`` (bench startup,
extracted core with the schematic bias, which prints the peak and the bias time beside the
rows' figures).

Wire from out to the load
-------------------------

The wire between the out pin and the sensed load sits inside the loop, and with the load it
adds a pole at 1 / (2 pi Rwire CL), 3.2 MHz for 100 Ohm and 500 pF. The rows are run at
100 Ohm and at 1 Ohm. Run at larger wires on the extracted core with the schematic bias,
every ac figure holds up to 200 Ohm, where the phase margin into 500 pF is 55.13 degrees at
ff_hot and 55.64 degrees at ff_cold. At 205 Ohm it is 54.74 degrees at ff_hot. These are
from the core's configuration, which runs the same ac deck on the same netlist (``signoff sim
signoff/kutvane_core.toml ac --corner ff_hot,ff_cold --at rwire=150,175,180,200``, and the
same with ``--at rwire=205,210,250``). At 200 Ohm the outer gain margin is at least
43.2 dB, and the inner loop keeps at least 87.9 degrees and 32.9 dB, so the outer phase
margin into 500 pF alone sets the limit. At tt, ss_cold and ss_hot that margin is 61.1 to
67.2 degrees at 200 Ohm (``signoff sim signoff/kutvane_core.toml ac --corner
tt,ss_cold,ss_hot --at rwire=200``).

The step row reads 3.3e-6 % at 200 Ohm (``signoff sim signoff/kutvane.toml ring --corner
ff_hot,ff_cold --at rwire=200``), and it cannot set this limit. It reads 3.9e-7 to 1.3e-5 %
for every wire from 100 to 400 Ohm at every corner (``signoff sim signoff/kutvane.toml ring
--at rwire=100,150,175,200,300,400``), even where the phase margin has fallen to 43.8 degrees
(ff_cold, 400 Ohm, ``signoff sim signoff/kutvane_core.toml ac --at rwire=300,400``), because
the ringing of a stable loop has died before the last 2 us of its 20 us hold. The
specification's limit of 100 Ohm therefore leaves 100 Ohm of margin, which covers the wire's
own spread and the resistance of vias at the load.

Verilog-A model
---------------

model/kutvane.va is the buffer as a behavioural model for system simulation, compiled by
OpenVAF (``make osdi`` writes build/osdi/kutvane.osdi). It has the pins of the buffer and no
events, so a 1 ms record with a thousand kicks runs in seconds. Its states follow the open
loop as fitted:

.. math::

   y(s) = A_0 \frac{(1 + s/z_1)(1 + s/z_2)}{(1 + s/p_1)(1 + 2\zeta s/\omega_0 + s^2/\omega_0^2)} v_d,
   \qquad v_d = v_{ref} - v_{sense} + V_{os} + v_n

- The dominant pole is a state whose rate is limited by a tanh to sr_rise or sr_fall, as the
  output edge requires.
- The inner pole pair (w0, zeta) is two states, and the two left-half-plane zeros are read
  from them, so y is exact for the transfer above.
- out is driven from y through ro, so a charge kick moves the net and the loop pulls it
  back. ro is fitted so that the impedance at the load with the loop closed matches the
  transistors', and the wire and the load outside the model then give the output pole.
- vn is a white plus flicker source at the input, and the supply draws idd.

The model bench (``benches/model.py``, bench model) fits every parameter at the corner that
signoff gives, from runs of the same netlist that it simulates: the open loop into 500 pF
with 100 Ohm, the closed-loop impedance at the load, the .noise, a step of 200 mV each way
for the slew rates, and the offset and idle current from the same transient. It then runs
the model on the same benches and prints the rows above. The fit at tt from ``signoff sim
signoff/kutvane.toml model`` (extracted core with the schematic bias) is:

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - parameter
     - tt
     - meaning
   * - a0
     - 26,380 (88.4 dB)
     - DC gain
   * - p1
     - 233.9 rad/s (37.2 Hz)
     - dominant pole
   * - w0, zeta
     - 5.759e7 rad/s (9.17 MHz), 4.38
     - inner pole pair and its damping. With zeta above 1 the pair is two real poles, at
       1.06 MHz and 79.2 MHz.
   * - z1
     - 6.188e6 rad/s (0.985 MHz)
     - lower zero. It lies beside the lower pole of the pair, so the two nearly cancel near
       the UGF.
   * - z2
     - 6.857e7 rad/s (10.9 MHz)
     - upper zero
   * - ro
     - 65.6 Ohm
     - output resistance
   * - sr_rise, sr_fall
     - 0.496, 0.498 V/us
     - slew limits of the internal state (the transistors' output slews at 0.460 and 0.462 V/us)
   * - vos
     - 100.6 uV
     - input offset (systematic, no mismatch)
   * - sn_white, sn_flicker
     - 4.57e-16 V2/Hz, 2.24e-11 V2/Hz at 1 Hz
     - input noise, 21.4 nV/rtHz white with a 49 kHz flicker corner
   * - idd
     - 243.1 uA
     - supply current

The poles and zeros describe the open loop below 18 MHz, twenty times the UGF, where the rms
error of the fit's complex logarithm is 0.019. They need not be single poles and zeros of the
circuit.

To use it, compile the model and load it before the circuit::

    .control
    pre_osdi build/osdi/kutvane.osdi
    .endc
    Nbuf vdd vss ref load out kutvane_fit
    .model kutvane_fit kutvane a0=... (the card above)

The model holds the open loop into 500 pF with the wire of the rows. Its output does not
clip at the rails, and it has no supply rejection or start-up, so it serves the buffer in
regulation only.

Client kicks
------------

The kick bench draws 1 pC from the shared net in 12 ns (100 uA, 2 ns edges) once a
microsecond, as a 12-bit ADC sampling at 1 MS/s draws it, with a fixed pattern that leaves a
fifth of the slots empty. The net is read 2 ns before each kick. A 12-bit client on a
0.6 V reference has an LSB of 146 uV, so half an LSB is 73 uV. We split that half LSB evenly:

- kick_error holds the net before every kick of the 1 ms train, from the model, within
  36 uV of its quiet level.
- kick_match holds the model's net from the next sample on within half of the half LSB of
  the transistors' net after one kick at the same corner, and its dip within 50 % of theirs.

Together they keep the transistors' net within half an LSB at every sample. The static
offset is not part of this budget because it is the offset row's. At the five corners the
worst figures are 4.21 uV of kick error and 2.84 % of disagreement, both at ss_cold. The
model's net is back within half an LSB 648 ns after a kick at ss_hot, the slowest corner, and
522 ns after it at tt. These are from ``signoff sim signoff/kutvane.toml model``, with the
transistor runs on the extracted core with the schematic bias and the model fitted at each
corner. The transistors' net dips by 1.90 mV at tt and 1.92 mV at ss_hot, and the model's by
1.85 and 1.87 mV. The plot is from ``signoff sim signoff/kutvane.toml model --corner
tt,ss_hot``.

.. image:: kick.png

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 22 34

   * - item
     - published
     - Kutvane
     - why
   * - supply
     - 1.5 V, 0.18 um CMOS
     - 1.08 to 1.32 V, SG13G2 sg13_lv
     - the telemetry sits on the 1.2 V core rail. The folded cascode and the output pair then
       have about 0.3 V less headroom, so every stack was sized for 50 mV over Vdsat at the
       worst corner and v1 is held between 0.40 and 0.60 V.
   * - gm1 and Cm
     - gm1 101 uA/V, Cm 0.7 pF, GBW 27 MHz
     - gm1 298 to 465 uA/V (``signoff sim signoff/kutvane.toml note``), Cm 60 pF, UGF 0.69
       to 1.38 MHz (``signoff sim signoff/kutvane_core.toml ac``, extracted core with the
       schematic bias, 100 pF and 500 pF)
     - the input pair is sized for noise, not for the smallest Cm. At gm1 near 100 uA/V the
       fold sources and the mirror alone would give 35 to 42 nV/rtHz against the
       40 nV/rtHz row, so Cm follows from gm1 and the UGF.
   * - damping at v1
     - none; v1 is taken as the resistance R1
     - XR1 5 kOhm with XC1 5 pF at v1
     - with 60 pF, Cm passes gmb above about 2.8 MHz at tt, and the inner loop (v1, out, Cm,
       cbuf) would cross over as two integrators near -180 degrees. The damping network
       makes v1 resistive above 6.5 MHz. It is grounded, not a second Miller capacitor.
   * - channel lengths
     - 0.36 um throughout
     - 1 um input pair, 3 um fold sources and mirror, 0.5 um cascodes and push device, 1 um
       stage 2 and pull device
     - long devices in stage 1 for flicker noise and matching (row offset_sigma), short
       cascodes for a low Vdsat, and short PMOS in the output mirror to keep its pole far
       above the inner loop.
   * - input polarity
     - PMOS pair
     - NMOS pair
     - at ss, -20 C and 1.08 V a PMOS pair with ref at 0.63 V has 0.45 V for the magnitude of Vgs and the
       tail, and a long sg13_lv PMOS needs about 0.46 V. An NMOS pair at 0.57 V has 0.57 V
       for Vgs and the tail, and its threshold falls to 0.2 to 0.3 V at 1 um and more.
   * - reference range
     - a general-purpose amplifier, shown with 400 mV steps
     - 0.57 to 0.63 V
     - a fixed reference, so only this window (and the 0.55 to 0.65 V step) is held
   * - load and sensing
     - 500 pF at the output pin
     - 100 to 500 pF at the end of up to 100 Ohm, sensed there
     - the decoupling is shared across the die. 100 pF is the inner loop's hard load, so
       every stability row runs at both loads.
   * - current buffer
     - cascode current buffer
     - the output-side NMOS cascode XM5A, with Cm returned into its source (cbuf)
     - cbuf follows vss, so a ripple on vdd does not drive a current j w Cm dVdd into v1.
       On the source of the output-side PMOS cascode, which follows vdd, the supply
       rejection equalled the loop gain and fell to about 1 dB near the UGF (design of
       commit 065dcf6).
   * - gmb
     - 205 uA/V, about 2 gm1
     - gm + gmbs of XM5A, 0.91 to 1.23 mA/V, 2.65 to 3.08 gm1 (row note_buffer_ratio,
       ``signoff sim signoff/kutvane.toml note``)
     - the buffer zero stays above the UGF at every corner and the inner loop is damped

Area
----

The drawn core is 86,221 um2 (kutvane_core.area_um2, from ``signoff run
signoff/kutvane_core.toml --only drc,lvs``), of which the eight Miller plates hold
40,000 um2 of MIM. The bias generator is not drawn, so its area is an estimate of about
65,000 um2: 40,000 um2 of MIM in its four 15 pF filter capacitors, each two 70.7 um plates
(rule MIM.g allows 5,625 um2 in one device), 6.5 mm of rppd at 1 um width with its spacing
(about 18,000 um2), and the devices and wiring. The buffer is therefore about 150,000 um2,
most of it capacitance that the noise and the Miller loop ask for.

.. image:: kutvane_core_layout.png

Against the published figures
-----------------------------

The published design's Table II gives its figures of merit into 500 pF as IFOM_S = GBW CL /
Idd and IFOM_L = SR CL / Idd. With the same definitions and the same load:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - published (Table II)
     - Kutvane, tt
     - Kutvane, ss_hot
   * - load
     - 500 pF
     - 500 pF, 100 Ohm
     - 500 pF, 100 Ohm
   * - GBW (UGF into the load)
     - 27.27 MHz
     - 0.912 MHz
     - 0.689 MHz
   * - SR, mean of both edges
     - 0.845 V/us
     - 0.461 V/us
     - 0.387 V/us
   * - Idd
     - 160 uA
     - 243.1 uA
     - 255.0 uA
   * - IFOM_S, MHz pF/mA
     - 85,218
     - 1,877
     - 1,351
   * - IFOM_L, V/us pF/mA
     - 2,640
     - 948
     - 758

The UGF is that of the ac bench on the extracted core with the schematic bias (``signoff sim
signoff/kutvane_core.toml ac --corner tt,ss_hot``). SR is the steepest slope of the net
during the 200 mV steps of the model bench, and Idd is the idle current of the same
transistor run, bias included (``signoff sim signoff/kutvane.toml model --corner
tt,ss_hot``). The supply bench was not run for this table, because ``signoff sim`` refuses it
while rows of the unbuilt second drive setting set {high_drive}, which its deck does not use.
The published SR is from a 400 mV step. Ours is from a 200 mV step, in which the output
may not reach its full slew rate, so it can read low.

The published design trades 160 uA for 27 MHz by keeping Cm at 0.7 pF. Here Cm is about 85
times larger for noise, so IFOM_S falls about 45 times, while IFOM_L, which slewing of Cm and
the output pair sets, falls only about three times.

Open items
----------

The project's pending list, which CI prints, holds the second drive setting for loads up
to 2 nF, which is not built, and the four locked rows of that setting (phase_margin_high_drive,
gain_margin_high_drive, function_high_drive, supply_current_high_drive). It also holds the
drawn bias generator and the whole drawn macro with its LEF, which are not built either, so
every row here runs with the bias as a schematic with estimated wire loads.

A ripple on the buffer's vss against the ground of the reference and the load is rejected
only by the loop gain (see "Supply rejection"). No row holds it, and the condition of use
given there is what the buffer relies on.

Note also that the step row stability_step shows only an unstable loop, not a shrinking
margin (see "Wire from out to the load"). Nothing fails under it, so it is not on the
pending list, and the ac rows carry the margin.
