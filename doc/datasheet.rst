Kutvane datasheet
=================

Kutvane is a low-noise reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv devices).
In unity gain it copies a 0.57 to 0.63 V reference onto a shared net of decoupling, which the
thermal and voltage-monitor ADCs across the die sample. The amplifier is a three-stage
reversed single active Miller compensation (RSAMC) design with one Miller capacitor, after "A
Novel Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar,
Yavari, Raissi). The inverting input is sensed at the load, so the drop along the wire to the
decoupling is inside the loop.

The static pin high_drive selects one of two drive settings. The base setting drives 100 to
500 pF. High drive adds a second output pair and drives 500 pF to 2 nF ("High-drive
setting"). The pin en turns the whole macro off with out high-impedance, so that the shared
net keeps its charge through a short sleep ("Power-down").

Block diagram
-------------

::

                   vbn vbp vbpc vbnc
    kutvane_bias ----------------------+
                                       v
    ref ---[ stage 1: NMOS-input folded cascode ]-- v1 --[ stage 2: M10 ]-- v2 --[ stage 3: M11, M12/M13 ]--+-- out
    sense -->                                 |  |                                                          |
                                              |  +-- XR1 5 kOhm -- XC1 5 pF -- vss                          |
                                              +---------- v1 ------------------------[ M14, gmf = gm3 ]-----+
                                              |                                                             |
                                              |      m12, v1 ---[ second pair XM13X/XM14X, twice M13/M14 ]--+
                                              |                  XMSU, XMSD on when high_drive is 1         |
                                              ^                                                             |
                       cbuf (source of the output-side NMOS cascode, gmb) <------- Cm 60 pF ----------------+
                                                                                                            |
                       sense <------------- tied at the load ---- shared decoupling <--- wire --------------+

    en ---> bias: beta multiplier held off at 0
       ---> core: clamps on v1, v2 and m12 at 0, Miller switch between cbuf and Cm, wake timer

The bias generator is a constant-gm beta multiplier with a start-up branch that turns itself
off. Its four lines are filtered with 400 kOhm and 15 pF inside the block.

Pins
----

The pins are on the macro's edges, each on one metal of the LEF abstract (build/lef/kutvane.lef,
from ``make gds``). Every metal, Metal1 to TopMetal2, is obstruction over the whole outline of
the macro, less each pin and its spacing.

.. list-table::
   :header-rows: 1
   :widths: 11 9 12 18 50

   * - pin
     - direction
     - LEF layer
     - place
     - function
   * - vdd
     - supply
     - Metal2
     - top edge, 2 um
     - core rail, 1.08 to 1.32 V
   * - vss
     - supply
     - Metal2
     - bottom edge, a 2 um strip under the core, on to the bias's vss spine (x = 1.35 to
       314.85 um)
     - ground
   * - ref
     - input
     - Metal4
     - left edge, 0.4 um
     - reference to be buffered, 0.57 to 0.63 V, from a source of up to 1 kOhm
   * - sense
     - input
     - Metal4
     - left edge, 0.4 um
     - inverting input; tie it to the shared net at the decoupling, not at the out pin
   * - out
     - output
     - Metal4
     - left edge, 1 um
     - drives the shared net through at most 100 Ohm of wire, 25 Ohm in high drive
   * - high_drive
     - input
     - Metal4
     - left edge, 0.4 um
     - drive setting, a static CMOS level on vdd, 0 for the base setting and 1 for high drive
   * - en
     - input
     - Metal4
     - left edge, 0.4 um
     - enable, a CMOS level on vdd: 1 runs the buffer, 0 turns every branch off and leaves out
       high-impedance (section "Power-down")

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
   * - load capacitance, base setting
     - 100 to 500 pF
     - the shared decoupling, kit MIM or MOS capacitors
   * - load capacitance, high drive
     - 500 pF to 2 nF
     - the same
   * - wire from out to the sensed load, base setting
     - at most 100 Ohm
     - the ac figures hold to 200 Ohm ("Wire from out to the load")
   * - wire from out to the sensed load, high drive
     - at most 25 Ohm
     - at every load of the setting
   * - high_drive
     - 0 or vdd
     - static, from logic on vdd
   * - en
     - 0 or vdd
     - from logic on vdd, edges of 10 ns to 1 us
   * - client kicks
     - 1 pC at up to 1 MHz
     - a 12-bit ADC sampling the net

Results
-------

Every row was run by ``signoff run signoff/kutvane.toml`` in the CI run (``.ci/run``) of a
clean clone of commit db376ef, whose verdict line reads "SIGNOFF PASS kutvane". All 76 rows and
both stretch rows are met, and the run caught all six planted faults. The netlist has the bias
generator and the core extracted from their layouts (Magic, capacitance only). The five corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -20 C)
and ff_hot (1.32 V, 105 C). The wire from out to the sensed load is 100 Ohm in the base setting
and 25 Ohm in high drive, unless the row says 1 Ohm. "Model" rows come from the Verilog-A model
fitted at the same corner from the same netlist. Rows marked project are the project's own,
beside the specification's. The project's rows of the high-drive setting are in "High-drive
setting".

Two more configurations hold the drawn parts alone, each with the verdict SIGNOFF PASS in the
same CI run. In ``signoff run signoff/kutvane_bias.toml`` the extracted bias, loaded by the
core's schematic, has its branch current within 1 % of its final value 47.24 us after a
10 us supply ramp at ss_cold (bias_startup, at most 50 us), and its start-up branch carries
3.7e-5 % of the branch current late in the run at ff_hot (bias_startup_off, at most 1 %). In
``signoff run signoff/kutvane_macro.toml`` the flat extraction of the whole macro holds the
output within 0.296 mV of the reference at ss_hot with the reference at 0.63 V (function, at
most 1 mV).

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
     - 83.19 dB (ss_hot, 100 pF)
     - 88.57 dB
     - extracted bias and core
     - met
   * - ugf_slow
     - >= 300 kHz
     - 688.1 kHz (ss_cold, 500 pF)
     - 913.7 kHz
     - extracted bias and core
     - met
   * - phase_margin
     - >= 55 deg
     - 65.93 deg (ff_hot, 500 pF)
     - 71.77 deg
     - extracted bias and core
     - met
   * - gain_margin
     - >= 10 dB
     - 36.56 dB (ff_cold, 100 pF)
     - 37.32 dB
     - extracted bias and core
     - met
   * - stability_step
     - <= 1 %
     - 1.2e-05 % (ss_cold, 500 pF)
     - 5.3e-06 %
     - extracted bias and core
     - met
   * - noise_100k
     - <= 40 nV/rtHz
     - 33.50 nV/rtHz (ss_hot)
     - 26.34 nV/rtHz
     - extracted bias and core
     - met
   * - offset_sigma
     - <= 4 mV
     - 0.95 mV (30 samples)
     - 0.95 mV
     - extracted bias and core
     - met
   * - settling (stretch 4 us)
     - <= 6 us
     - 1.15 us (ss_cold)
     - 0.94 us
     - extracted bias and core
     - met
   * - function_tt
     - <= 1 mV
     - 0.0866 mV (tt, ref 0.63 V)
     - 0.0866 mV
     - extracted bias and core
     - met
   * - function
     - <= 1 mV
     - 0.296 mV (ss_hot, ref 0.63 V)
     - 0.0866 mV
     - extracted bias and core
     - met
   * - startup
     - <= 50 us
     - 31.11 us (ss_cold, 10 us ramp)
     - 21.40 us
     - extracted bias and core
     - met
   * - startup_off
     - <= 1 %
     - 3.7e-05 % (ff_hot, 10 us ramp)
     - 2.1e-08 %
     - extracted bias and core
     - met
   * - supply_current
     - <= 400 uA
     - 241.8 uA (tt only)
     - 241.8 uA
     - extracted bias and core
     - met
   * - model_ugf
     - <= 15 %
     - 0.82 % (ff_hot)
     - 0.76 %
     - model against extracted bias and core
     - met
   * - output_noise_model (stretch)
     - <= 50 uVrms
     - 30.41 uVrms (ss_hot)
     - 25.05 uVrms
     - model
     - met
   * - phase_margin_high_drive
     - >= 55 deg
     - 63.35 deg (ff_hot, 2 nF, 25 Ohm)
     - 69.36 deg
     - extracted bias and core
     - met
   * - gain_margin_high_drive
     - >= 10 dB
     - 31.48 dB (ff_cold, 500 pF, 1 Ohm)
     - 33.67 dB
     - extracted bias and core
     - met
   * - function_high_drive
     - <= 1 mV
     - 0.292 mV (ss_hot, 2 nF, ref 0.63 V)
     - 0.0849 mV
     - extracted bias and core
     - met
   * - supply_current_high_drive
     - <= 400 uA
     - 366.9 uA (tt only)
     - 366.9 uA
     - extracted bias and core
     - met
   * - psrr_min (project)
     - >= 40 dB
     - 45.37 dB (ss_cold)
     - 45.64 dB
     - extracted bias and core
     - met
   * - inner_phase_margin (project)
     - >= 55 deg
     - 62.87 deg (ff_cold, 100 pF, 1 Ohm)
     - 65.35 deg
     - extracted bias and core
     - met
   * - inner_gain_margin (project)
     - >= 10 dB
     - 21.95 dB (ff_cold, 100 pF, 1 Ohm)
     - 23.58 dB
     - extracted bias and core
     - met
   * - short_wire_phase_margin (project)
     - >= 55 deg
     - 82.06 deg (ff_hot, 500 pF, 1 Ohm)
     - 86.14 deg
     - extracted bias and core
     - met
   * - short_wire_gain_margin (project)
     - >= 10 dB
     - 28.72 dB (ff_cold, 100 pF, 1 Ohm)
     - 30.84 dB
     - extracted bias and core
     - met
   * - short_wire_step (project)
     - <= 1 %
     - 1.3e-05 % (ss_cold, 500 pF, 1 Ohm)
     - 5.6e-06 %
     - extracted bias and core
     - met
   * - short_wire_settling (project)
     - <= 6 us
     - 1.61 us (ss_cold, 1 Ohm)
     - 1.13 us
     - extracted bias and core
     - met
   * - supply_current_corners (project)
     - <= 400 uA
     - 380.1 uA (ff_hot)
     - 241.8 uA
     - extracted bias and core
     - met
   * - v1_window (project)
     - 0.40 to 0.60 V
     - 0.441 to 0.554 V
     - 0.490 to 0.491 V
     - extracted bias and core
     - met
   * - saturation (project)
     - >= 50 mV
     - 54.72 mV (ss_hot, ref 0.55 V)
     - 66.87 mV
     - extracted bias and core
     - met
   * - saturation_supply (project)
     - >= 50 mV
     - 54.72 mV (ss_hot, 1.08 V, ref 0.55 V)
     - 61.83 mV
     - extracted bias and core
     - met
   * - op_error (project)
     - <= 1 mV
     - 0.301 mV (ss_hot, ref 0.65 V)
     - 0.0900 mV
     - extracted bias and core
     - met
   * - kick_error (project)
     - <= 36 uV
     - 6.06 uV (ss_cold)
     - 1.05 uV
     - model
     - met
   * - kick_match (project)
     - <= 50 %
     - 3.73 % (ss_hot)
     - 3.03 %
     - model against extracted bias and core
     - met
   * - model_wake (project)
     - <= 20 %
     - 0.030 % (ss_hot)
     - 0.025 %
     - model against extracted bias and core
     - met
   * - note_stable (project)
     - 0 poles
     - 0 (every corner)
     - 0
     - design note on the operating point of the extracted bias and core
     - met
   * - note_buffer_ratio (project)
     - >= 2
     - 2.65 (ff_cold)
     - 2.84
     - operating point of the extracted bias and core
     - met
   * - note_ugf (project)
     - 0.9 to 1.1
     - 0.9911 (ss_cold)
     - 0.9917
     - design note against extracted bias and core
     - met
   * - note_phase_margin (project)
     - -5 to 5 deg
     - 0.05 deg (ff_cold)
     - 0.01 deg
     - design note against extracted bias and core
     - met
   * - power_down_current (project)
     - <= 2 uA
     - 1.06 uA (ff_hot, 500 pF, 10 ns edge)
     - 18.1 nA
     - extracted bias and core
     - met
   * - power_down_current_tt (project)
     - <= 100 nA
     - 18.1 nA (tt, 500 pF, 10 ns edge)
     - 18.1 nA
     - extracted bias and core
     - met
   * - wake_time (project)
     - <= 50 us
     - 35.31 us (ss_cold, 500 pF, 1 us edge)
     - 26.57 us
     - extracted bias and core
     - met
   * - sleep_edge (project)
     - <= 5 mV
     - 1.39 mV (ff_hot, 100 pF, 1 us edge)
     - 0.911 mV
     - extracted bias and core
     - met
   * - wake_held (project)
     - <= 10 mV
     - 5.31 mV (tt, 100 pF, 1 us edge)
     - 5.31 mV
     - extracted bias and core
     - met
   * - start_peak_wake (project)
     - <= 30 mV
     - 13.33 mV (ff_hot, 500 pF, 10 ns edge)
     - 0.99 mV
     - extracted bias and core
     - met
   * - start_peak_held (project)
     - <= 30 mV
     - 7.53 mV (ff_hot, 100 pF, 1 us edge)
     - 6.03 mV
     - extracted bias and core
     - met
   * - start_peak (project)
     - <= 30 mV
     - 12.29 mV (ff_hot, 500 pF, 10 us ramp)
     - 0.97 mV
     - extracted bias and core
     - met

With 300 mismatch samples (``make offset300``, that is ``signoff sim signoff/kutvane.toml
offset --corner tt --samples 300``, outside CI, 6 min 20 s on 8 cores, extracted bias and
core) the offset sigma at tt is 1.06 mV, from -3.24 to 4.09 mV. On the core before the second
pair was drawn, with the schematic bias, it was 1.15 mV.

High-drive setting
------------------

With high_drive at 1 the source switches XMSU (PMOS to vdd) and XMSD (NMOS to vss) join a
second output pair to the supplies. XM13X is eight M12 units on m12 and XM14X is eight M10
units on v1, beside M13 and M14 with four units each on the same gates. In high drive the
push transconductance is therefore three times that of M13 alone, and the feedforward side
grows with it, so gmf equals gm3 in both settings. The output pole at 2 nF then sits where
the base setting has it at 500 pF. The inverter XMIP/XMIN drives the gate of XMSU. Because
the switches sit in the sources, the off pair floats only its own source nodes, never out,
and its gates stay on m12 and v1 in both settings. These devices sit in space that was free
in the drawn core, so the core's area is unchanged ("Area").

.. list-table::
   :header-rows: 1
   :widths: 14 34 18 34

   * - high_drive
     - setting
     - load
     - wire from out to the sensed load
   * - 0 (vss)
     - base setting, M13 and M14 drive out
     - 100 to 500 pF
     - at most 100 Ohm
   * - 1 (vdd)
     - high drive, the second pair joins them
     - 500 pF to 2 nF
     - at most 25 Ohm at every load

The pin is a static CMOS input on vdd and is driven from logic on the same supply. It can
be changed while the buffer holds the net ("Changing the setting" below).

Each setting keeps its margins only over its own load range, which is why the ranges are 100 to
500 pF and 500 pF to 2 nF. In high drive into 100 pF through 1 Ohm the inner loop reads 34.3
degrees and 10.98 dB at ff_cold, its worst corner, and in the base setting into 2 nF through 25
Ohm the outer loop reads 47.5 degrees at ff_hot, its worst corner (``signoff sim
signoff/kutvane.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_drive=1 --at
cload=100p --at rwire=1`` and the same with ``--at high_drive=0 --at cload=2n --at rwire=25``,
extracted bias and core before power-down was added). The wire limit of high drive puts the
wire pole at 2 nF at 3.2 MHz, where 100 Ohm and 500 pF put it in the base setting. With 100 Ohm
into 2 nF the phase margin falls to 43.5 degrees at ff_cold and ff_hot (``signoff sim
signoff/kutvane.toml ac --corner ff_cold,ff_hot --at high_drive=1 --at cload=500p,2n --at
rwire=100``, the same design). None of these out-of-range runs was repeated.

Rows in both settings
~~~~~~~~~~~~~~~~~~~~~

Every figure in this table is from the whole run of "Results" (``signoff run
signoff/kutvane.toml``), and every row in it is met. Rows of high drive run at 500 pF and
2 nF with 1 and 25 Ohm unless the table says otherwise. Where a setting has no row, the
table gives the figure that the same run prints, if there is one. Rows marked project are
the project's own.

.. list-table::
   :header-rows: 1
   :widths: 20 22 20 22 16

   * - base-setting row
     - worst (where)
     - high-drive row
     - worst (where)
     - limit
   * - dc_gain
     - 83.19 dB (ss_hot, 100 pF)
     - no row
     - 83.30 dB (ss_hot), from the ac runs of phase_margin_high_drive
     - >= 80 dB
   * - ugf_slow
     - 688.1 kHz (ss_cold, 500 pF)
     - no row
     - 680.1 kHz (ss_cold, 2 nF, 25 Ohm), from the same ac runs
     - >= 300 kHz
   * - phase_margin
     - 65.93 deg (ff_hot, 500 pF)
     - phase_margin_high_drive
     - 63.35 deg (ff_hot, 2 nF, 25 Ohm)
     - >= 55 deg
   * - gain_margin
     - 36.56 dB (ff_cold, 100 pF)
     - gain_margin_high_drive
     - 31.48 dB (ff_cold, 500 pF, 1 Ohm)
     - >= 10 dB
   * - short_wire_phase_margin (project)
     - 82.06 deg (ff_hot, 500 pF, 1 Ohm)
     - phase_margin_high_drive
     - 76.95 deg at 1 Ohm (ff_hot, 2 nF)
     - >= 55 deg
   * - short_wire_gain_margin (project)
     - 28.72 dB (ff_cold, 100 pF, 1 Ohm)
     - gain_margin_high_drive
     - 31.48 dB at 1 Ohm (ff_cold, 500 pF)
     - >= 10 dB
   * - inner_phase_margin (project)
     - 62.87 deg (ff_cold, 100 pF, 1 Ohm)
     - inner_phase_margin_high_drive (project)
     - 62.15 deg (ff_cold, 500 pF, 1 Ohm)
     - >= 55 deg
   * - inner_gain_margin (project)
     - 21.95 dB (ff_cold, 100 pF, 1 Ohm)
     - inner_gain_margin_high_drive (project)
     - 32.01 dB (ff_cold, 500 pF, 1 Ohm)
     - >= 10 dB
   * - stability_step, short_wire_step (project)
     - 1.2e-05 and 1.3e-05 % (ss_cold, 500 pF, 100 and 1 Ohm)
     - stability_step_high_drive (project)
     - 1.2e-05 % (ss_cold, 2 nF, 25 Ohm)
     - <= 1 %
   * - settling, short_wire_settling (project)
     - 1.15 us (ss_cold), 1.61 us with 1 Ohm (ss_cold)
     - settling_high_drive (project)
     - 1.32 us (ss_cold, 2 nF, 25 Ohm only)
     - <= 6 us
   * - function
     - 0.296 mV (ss_hot, ref 0.63 V)
     - function_high_drive
     - 0.292 mV (ss_hot, 2 nF, 25 Ohm only, ref 0.63 V)
     - <= 1 mV
   * - startup
     - 31.11 us (ss_cold, 10 us ramp)
     - startup_high_drive (project)
     - 32.06 us (ss_cold, 2 nF, 25 Ohm only, 10 us ramp)
     - <= 50 us
   * - startup_off
     - 3.7e-05 % (ff_hot, 10 us ramp)
     - startup_off_high_drive (project)
     - 3.7e-05 % (ff_hot, 2 nF, 25 Ohm only, 10 us ramp)
     - <= 1 %
   * - saturation_supply (project)
     - 54.72 mV (ss_hot, 1.08 V, ref 0.55 V)
     - saturation_high_drive (project)
     - 54.72 mV (ss_hot, 1.08 V, ref 0.55 V)
     - >= 50 mV
   * - saturation_crossings (project)
     - 51.98 mV (ss, bcs, 1.08 V, 105 C, ref 0.55 V, XM6B)
     - saturation_crossings_high_drive (project)
     - 51.73 mV (ff, wcs, 1.08 V, 105 C, ref 0.65 V, XM5A)
     - >= 50 mV
   * - dc_gain_crossings (project)
     - 81.75 dB (ss, bcs, 1.08 V, 105 C, 500 pF)
     - dc_gain_crossings_high_drive (project)
     - 81.81 dB (ss, bcs, 1.08 V, 105 C, 2 nF, 25 Ohm)
     - >= 80 dB
   * - supply_current
     - 241.8 uA (tt only)
     - supply_current_high_drive
     - 366.9 uA (tt only)
     - <= 400 uA
   * - model_ugf
     - 0.82 % (ff_hot)
     - model_ugf_high_drive (project)
     - 1.15 % (ss_cold, 2 nF, 25 Ohm only)
     - <= 15 %
   * - kick_error (project)
     - 6.06 uV (ss_cold)
     - kick_error_high_drive (project)
     - 1.14 uV (ss_cold, 2 nF, 25 Ohm only)
     - <= 36 uV
   * - kick_match (project)
     - 3.73 % (ss_hot)
     - kick_match_high_drive (project)
     - 3.71 % (ss_cold, 2 nF, 25 Ohm only)
     - <= 50 %
   * - model_wake (project)
     - 0.030 % (ss_hot)
     - model_wake_high_drive (project)
     - 0.039 % (ss_hot, 2 nF, 25 Ohm only)
     - <= 20 %
   * - note_stable (project)
     - 0 (every corner)
     - note_stable_high_drive (project)
     - 0 (every corner)
     - 0 poles
   * - note_ugf (project)
     - 0.9911 (ss_cold)
     - note_ugf_high_drive (project)
     - 0.9911 (ss_cold, 2 nF, 25 Ohm)
     - 0.9 to 1.1
   * - note_phase_margin (project)
     - 0.05 deg (ff_cold)
     - note_phase_margin_high_drive (project)
     - 0.07 deg (ff_cold, 2 nF, 25 Ohm)
     - -5 to 5 deg
   * - no row
     - 1, M13 alone, as the note bench prints it
     - note_output_gm_high_drive (project)
     - 2.90 (ss_hot), 2.94 at most (ff_cold)
     - 2.7 to 3.3
   * - power_down_current (project)
     - 1.06 uA (ff_hot, 500 pF, 10 ns edge)
     - power_down_current_high_drive (project)
     - 1.07 uA (ff_hot, 2 nF, 25 Ohm only, 10 ns edge)
     - <= 2 uA
   * - power_down_current_tt (project)
     - 18.1 nA (tt, 500 pF, 10 ns edge)
     - power_down_current_tt_high_drive (project)
     - 18.1 nA (tt, 2 nF, 25 Ohm only, 10 ns edge)
     - <= 100 nA
   * - wake_time (project)
     - 35.31 us (ss_cold, 500 pF, 1 us edge)
     - wake_time_high_drive (project)
     - 36.25 us (ss_cold, 2 nF, 25 Ohm only, 1 us edge)
     - <= 50 us
   * - sleep_edge (project)
     - 1.39 mV (ff_hot, 100 pF, 1 us edge)
     - sleep_edge_high_drive (project)
     - 0.237 mV (ss_hot, 500 pF, 25 Ohm only, 1 us edge)
     - <= 5 mV
   * - wake_held (project)
     - 5.31 mV (tt, 100 pF, 1 us edge)
     - wake_held_high_drive (project)
     - 5.34 mV (tt, 500 pF, 25 Ohm only, 1 us edge)
     - <= 10 mV
   * - start_peak_wake (project)
     - 13.33 mV (ff_hot, 500 pF, 10 ns edge)
     - start_peak_wake_high_drive (project)
     - 13.78 mV (ff_hot, 2 nF, 25 Ohm only, 10 ns edge)
     - <= 30 mV
   * - start_peak_held (project)
     - 7.53 mV (ff_hot, 100 pF, 1 us edge)
     - start_peak_held_high_drive (project)
     - 5.97 mV (ff_hot, 500 pF, 25 Ohm only, 1 us edge)
     - <= 30 mV
   * - start_peak (project)
     - 12.29 mV (ff_hot, 500 pF, 10 us ramp)
     - start_peak_high_drive (project)
     - 12.95 mV (ff_hot, 2 nF, 25 Ohm only, 10 us ramp)
     - <= 30 mV

The rows of the base setting that are not in this table (noise_100k, offset_sigma,
function_tt, output_noise_model, psrr_min, supply_current_corners, v1_window, saturation,
op_error and note_buffer_ratio) have no high-drive row. Noise, supply rejection, the idle
current and the operating point in high drive are given below, from runs of their own.

Changing the setting
~~~~~~~~~~~~~~~~~~~~

The mode bench holds the net at 0.6 V through 25 Ohm into 500 pF and into 2 nF, raises
high_drive at 10 us and lowers it at 30 us, with 10 ns edges in one run and 1 us edges in
another, and measures the net against its level before each change (``signoff run
signoff/kutvane.toml`` in the CI run of "Results", bench mode, all five corners).

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - figure
     - limit
     - 500 pF (where)
     - 2 nF (where)
   * - largest move of the net (mode_change_deviation, project)
     - <= 1 mV
     - 0.577 mV (ff_hot, 1 us edge)
     - 0.289 mV (ff_hot)
   * - time back within 0.1 % for good (mode_change_recovery, project)
     - <= 6 us
     - 0.489 us (ff_hot, 1 us edge)
     - 0 (within 0.1 % throughout)
   * - time back within 73 uV, half a 12-bit LSB (no row)
     - none
     - 0.30 us, 0.80 us with 1 us edges (ss_hot)
     - 0.54 us, 1.04 us with 1 us edges (ss_hot)

At 500 pF the largest move is a dip of the net 0.49 us after a 1 us rising edge begins.
With 10 ns edges it is a rise of 0.466 mV, 40 ns after the rising edge (both at ff_hot).
Times run from the start of the edge. Once settled, the net sits within 4.1 uV of its level
in the other setting (ss_hot). The time back within 73 uV was read from the records that the
mode bench wrote in the same run. At 2 nF the parts of the record before 10 us and after
30 us run the base setting outside its load range.

Open loop
~~~~~~~~~

.. image:: bode_high_drive.png

The open loop into 2 nF through 25 Ohm at tt and ff_hot, where phase_margin_high_drive has
its worst figure, is from ``signoff sim signoff/kutvane_core.toml ac --corner tt,ff_hot --at
high_drive=1 --at cload=2n --at rwire=25`` (the core's configuration, which runs the same ac
deck on the same extracted core with the bias from its schematic), and was drawn on the
design before power-down was added. In the whole run of "Results" (extracted bias and core)
the UGF in this case is 897.5 kHz at tt and 1.097 MHz at ff_hot, and the phase margin 69.36
and 63.35 degrees.

Idle supply current
~~~~~~~~~~~~~~~~~~~

The specification sets the supply current at typical only, so only tt is a row in high
drive (supply_current_high_drive, at most 400 uA). At the other corners the current is
given here and held by no row. In the base setting the project's row supply_current_corners
holds it at every corner. The base setting at every corner and high drive at tt are from the
whole run of "Results" (bench supply, extracted bias and core, 500 pF through 100 Ohm on the
net, the bench's default). High drive at the other four corners is from ``signoff sim
signoff/kutvane.toml supply --corner ss_cold,ss_hot,ff_cold,ff_hot --at high_drive=1`` with
the same load on the extracted bias and core before power-down was added, and was not
repeated.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - setting
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - base setting
     - 241.8 uA
     - 159.6 uA
     - 253.0 uA
     - 251.8 uA
     - 380.1 uA
   * - high drive (tt from this run, the rest before power-down)
     - 366.9 uA
     - 241.2 uA
     - 380.2 uA
     - 384.3 uA
     - 575.3 uA

The second pair adds 125.1 uA at tt. Before power-down was added it added 196.0 uA at
ff_hot, where the buffer drew 575.3 uA in high drive, above the 400 uA that the typical row
allows. No row covers that case.

Noise and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~

No row holds noise or supply rejection in high drive. They were run into 2 nF through
25 Ohm at tt and ss_hot, the corner where both were worst in the base setting (``signoff sim
signoff/kutvane.toml noise --corner tt,ss_hot --at high_drive=1 --at cload=2n --at
rwire=25``, and the same for psrr), on the extracted bias and core before power-down was
added, and were not repeated. The other three corners were not run in high drive. In the
base setting the least vdd rejection has since fallen by up to 12 dB ("Supply rejection"),
so the vdd figures below may no longer hold.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure, high drive
     - tt
     - ss_hot
   * - input-referred noise at 100 kHz
     - 26.34 nV/rtHz
     - 33.50 nV/rtHz
   * - vdd rejection, 100 kHz
     - 58.0 dB
     - 55.1 dB
   * - vdd rejection, least from 10 Hz to 100 MHz
     - 57.9 dB at 200 kHz
     - 55.0 dB at 200 kHz
   * - vss rejection, least
     - 0.70 dB at 1.41 MHz
     - 0.63 dB at 1.12 MHz

On that design the noise at both corners equalled the base setting's to 0.01 nV/rtHz, and
the least vdd rejection lay at most 0.13 dB below it (ss_hot).

Off pair and operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the base setting the off pair leaks at most 0.37 uA through XMSU and 0.11 uA through XMSD,
both at ff_hot, against 1.9 and 0.9 nA at tt. Seen through its off switch it adds under 0.3
uA/V to the 734 uA/V of M13 at ff_hot. Between the settings v1 moves by at most 0.85 mV, v2 by
2.77 mV and m12 by 1.89 mV, all at ss_hot, and the sensed net by under 5 uV. These figures come
from the operating point that the note bench wrote in the whole run of "Results", at all five
corners in both settings. On the design before the bias was drawn (extracted core with the
schematic bias) the op bench agreed with the note bench on v1, 0.5137 V in the base setting and
0.5135 V in high drive at ss_cold, and 0.5020 and 0.5018 V at ff_hot (``signoff sim
signoff/kutvane.toml op --corner ss_cold,ff_hot --at high_drive=0,1 --at vref=0.6``). That run
has not been repeated.

Crossings
---------

Stage 1 keeps 50 mV over Vdsat on every saturated device and the DC gain stays above 80 dB
at every crossing that the specification's ranges allow, not only at the five corners:
process tt, ss, ff, sf and fs, resistors and capacitors wcs or bcs with any process, 1.08
and 1.32 V, -20 and 105 C, forty points, with the reference at 0.55 and 0.65 V. The
crossings bench sweeps them on the extracted bias and core (``signoff run
signoff/kutvane.toml``, the whole run of "Results", rows saturation_crossings and
dc_gain_crossings):

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 40

   * - figure
     - limit
     - worst
     - where
   * - smallest Vds - Vdsat
     - >= 50 mV
     - 51.98 mV
     - XM6B, ss MOS, bcs, 1.08 V, 105 C, ref 0.55 V
   * - lowest DC gain, 500 pF
     - >= 80 dB
     - 81.75 dB
     - ss MOS, bcs, 1.08 V, 105 C

The thin points are all at 105 C and 1.08 V: ss and fs with bcs on the mirror device XM6B, and
ff with wcs on the output-side NMOS cascode XM5A, each near 52 mV. The same sweep in high drive
is in "High-drive setting".

Kit rules measured by the project
---------------------------------

Beside the kit's KLayout deck, which signoff runs on the core, the bias and the whole macro,
the project measures two of the kit's rules as the specification states them, with its own
script (layout/rules.py): every part of an N+ area outside NWell within 20 um of a substrate
tie (LU.b), and the space beside a wide line on Metal1 to Metal5 and TopMetal2, same net or
not and inside one polygon too. The rules bench builds the core, the bias and the top cell
kutvane that places and joins them, and measures kutvane, so both cells and the top-level
wiring are covered. The tie reach is bisected to 0.05 um and reads high, never low; spaces
are exact to the 1 nm database unit. The figures are from
``signoff run signoff/kutvane.toml`` in the CI run of "Results" (bench rules, on the GDS that
the layout scripts of that commit draw).

.. list-table::
   :header-rows: 1
   :widths: 36 14 16 34

   * - figure
     - limit
     - drawn macro
     - where
   * - farthest N+ from a substrate tie
     - <= 20 um
     - 9.525 um
     - in the core, near (9.79, 260.70) um of the macro
   * - smallest space beside a wide line, less the rule
     - >= 0 um
     - 0.070 um
     - Metal3 in the core, 0.310 um against 0.24 um

Supply rejection
----------------

PSRR is the ratio of a ripple on vdd to the ripple it leaves on the sensed net, in unity gain
into 500 pF through 100 Ohm, with the reference source and the load on a quiet ground. The psrr
bench also ripples the buffer's vss pin alone, with vdd, the reference and the load on that
quiet ground, and gives the same ratio for it. Both come from ``signoff run
signoff/kutvane.toml``, the whole run of "Results" (bench psrr, extracted bias and core, row
psrr_min on the vdd figure). The least rejection is taken over the swept points from 10 Hz to
100 MHz, 20 a decade, and its frequency is written to the bench's log.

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
     - 74.5 dB
     - 72.9 dB
     - 65.1 dB
     - 78.7 dB
     - 74.0 dB
   * - vdd, 100 kHz
     - 57.5 dB
     - 55.3 dB
     - 54.6 dB
     - 62.1 dB
     - 58.9 dB
   * - vdd, 1 MHz
     - 46.5 dB
     - 45.6 dB
     - 47.6 dB
     - 53.8 dB
     - 55.8 dB
   * - vdd, least (row psrr_min, >= 40 dB)
     - 45.6 dB at 1.41 MHz
     - 45.4 dB at 1.26 MHz
     - 47.5 dB at 1.12 MHz
     - 51.6 dB at 1.78 MHz
     - 55.0 dB at 1.58 MHz
   * - vss, 100 kHz
     - 19.9 dB
     - 17.2 dB
     - 17.4 dB
     - 22.7 dB
     - 22.2 dB
   * - vss, least
     - 0.76 dB at 1.41 MHz
     - 0.68 dB at 1.26 MHz
     - 0.74 dB at 1.26 MHz
     - 0.86 dB at 1.78 MHz
     - 0.80 dB at 1.58 MHz

Cm returns into the source of the NMOS cascode XM5A, which sits at vbnc less a Vgs and so
follows vss. A ripple on vdd therefore drives no current through Cm at cbuf, and the
rejection stays above 45 dB from 10 Hz to 100 MHz at every corner. Its least lies near the
UGF, at 1.1 to 1.8 MHz. Before power-down was added it stayed above 55 dB, flat to within a
few dB above 100 kHz, with its least between 126 and 355 kHz. On the schematic at ss_cold the least rejection is 46.6 dB, against 56.5 dB on the design
before power-down. With the Miller switch's gates on a quiet 1.08 V source it reads 49.4 dB, so
the switch, whose gates sit at vdd through their driver, costs about 3 dB. Removing the v1
floor or the source switch of M14 moves it by under 0.2 dB, and the rest has not been traced
(``signoff sim signoff/kutvane.toml psrr --schematic --corner ss_cold`` on scratch copies of
the schematic).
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
tt,ss_cold,ss_hot,ff_cold,ff_hot`` (``make plots``), vdd solid and vss dashed, on the design
before power-down was added, where ss_hot was the worst corner for vdd. It has not been
redrawn and does not show the lower rejection near the UGF in the table above. The rejection
in high drive is in "High-drive setting".

Load current
------------

The load bench draws a slowly ramped DC current from the shared net, up to 600 uA, then
pushes one into it, up to 1 mA, and reports the largest current for which the net stays
within 1 mV of its unloaded level. The base setting runs into 500 pF through 100 Ohm
(``signoff sim signoff/kutvane.toml load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``), and
high drive into 2 nF through 25 Ohm (the same with ``--at high_drive=1 --at cload=2n --at
rwire=25``), both on the extracted bias and core of commit 0d76d22, whose circuit is that of
"Results". No row uses the load bench, so CI does not run it. In high drive at ff_cold and
ff_hot the net stays within 1 mV to the end of one ramp, and there the bench's post script
stops without figures; the other figure of each of those two corners was read from the same
records with the script's own function (largest_current in benches/datasheet.py). The ramps
were not lengthened to find the limits marked "over".

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - current
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - drawn from the net, base setting
     - 176 uA
     - 117 uA
     - 160 uA
     - 195 uA
     - 265 uA
   * - pushed into the net, base setting
     - 298 uA
     - 268 uA
     - 139 uA
     - 520 uA
     - 270 uA
   * - drawn from the net, high drive
     - 511 uA
     - 339 uA
     - 460 uA
     - 569 uA
     - over 600 uA
   * - pushed into the net, high drive
     - 897 uA
     - 805 uA
     - 417 uA
     - over 1 mA
     - 809 uA

Every row of this datasheet holds with no DC client current, and none was run with one.
Drawn current is limited by the floor on v1 (XMfloor), which holds v1 up as a drawn load
pulls it down: without XMfloor, in a scratch copy of the schematic, the drawn limit at
ss_cold is 181 uA against 118 uA with it (``signoff sim signoff/kutvane.toml load --corner
ss_cold --schematic`` on both copies). Past the limit the net drops fast, at ss_cold by
70 mV at 140 uA drawn in the base setting and by 102 mV at 420 uA in high drive (read from
the records of the table's runs). Pushed current moves the net gradually through the closed-loop output
resistance, 3.45 Ohm at tt in the base setting (the slope of a straight line fitted over the
first 180 uA of the same records).

Noise
-----

.. image:: noise.png

In the base setting the input-referred noise at 100 kHz is 26.3 nV/rtHz at tt and
33.5 nV/rtHz at ss_hot (row noise_100k, ``signoff run signoff/kutvane.toml``, the whole run
of "Results", extracted bias and core). The model, with its input noise fitted to the
transistors' .noise at each corner, integrates 20.9 to 30.4 uVrms at the output from 100 Hz
to 1 MHz (row output_noise_model, same run). The first plot is from ``signoff sim
signoff/kutvane.toml noise --corner tt,ss_hot``. The second sets the noise at the sensed load
of the transistors (to 10 MHz) against the model's (to 1 MHz, the end of the integration) in
both settings, from the model bench's runs (``signoff sim signoff/kutvane.toml model --corner
tt,ss_hot``). Both plots were drawn on the design before power-down was added. Flicker noise
dominates below about 49 kHz, the corner of the model's noise fit at tt.

.. image:: output_noise.png

Open loop and step
------------------

.. image:: bode.png

.. image:: step.png

The open loop into 100 pF and 500 pF at tt and ff_hot, in the base setting, is from
``signoff sim signoff/kutvane_core.toml ac --corner tt,ff_hot --at rwire=100``, the core's
configuration, which runs the same ac deck on the same extracted core with the schematic
bias. The open loop in high drive is in "High-drive setting". The 100 mV steps at tt are
from ``signoff sim signoff/kutvane.toml ring --corner tt --at high_drive=0 --at
cload=100p,500p --at rwire=100``, which holds every case of the ring bench to the base
setting at its largest wire. Both plots were drawn on the design before power-down was
added.

Power-down
----------

en is a CMOS input on vdd, driven through the same kind of logic as high_drive. At 1 the buffer
runs as the rest of this datasheet describes. At 0 every branch of the macro is off and out is
high-impedance, so the shared net keeps its charge for a short sleep:

* the beta multiplier is held off, bp_raw at vdd and bn_raw at vss, and start_gate is held low
  with the start-up pull-up switched off, so the four bias lines decay to their off rails
  through their filters;
* v1 and v2 are clamped to vss and m12 to vdd, and both output pairs are off whatever
  high_drive is;
* a switch between cbuf and Cm opens, so Cm keeps its charge and the net does not move when
  cbuf falls to vss.

Each of the bias and the core buffers en with its own inverters. When en rises the bias
restarts as at power-up, and the core waits with out still high-impedance until a timer,
charged by a current that follows the bias, fires 18 to 35 us later. While it waits, v1 is
joined to v2, which puts both at their running levels, and M14 is held off by a switch in its
source. The output pair then starts balanced and the Miller switch closes between two nodes at
one level, so a net held through the sleep moves by a few mV only. A net far below the
reference is slewed up as at power-up, with a floor on v1 that keeps the loop from winding up.
While the core waits, the sources of M14 and M14X are pulled to vdd; with the net more than a
threshold below v1 they then feed the net, which rises by up to about 0.2 V before the loop
takes it (plot below). The
power-up with en at 1 follows the same sequence.

Rows
~~~~

Every figure is the worst over both loads of the setting and over 10 ns and 1 us edges on en
(through 1 kOhm), from ``signoff run signoff/kutvane.toml``, bench sleep (start_peak from bench startup),
with the extracted bias and core.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - row, limit, setting
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - power-down current (<= 2 uA; <= 100 nA at tt), base setting
     - 18.1 nA
     - 0.6 nA
     - 108.9 nA
     - 21.3 nA
     - 1058.5 nA
   * - wake from 0 V (<= 50 us), base setting
     - 26.6 us
     - 35.3 us
     - 27.3 us
     - 24.7 us
     - 19.7 us
   * - sleep edge, 2 us (<= 5 mV), base setting
     - 0.91 mV
     - 0.59 mV
     - 0.50 mV
     - 1.08 mV
     - 1.39 mV
   * - wake from a held net (<= 10 mV), base setting
     - 5.31 mV
     - 3.75 mV
     - 4.74 mV
     - 4.41 mV
     - 2.70 mV
   * - peak above ref, wake from 0 V (<= 30 mV), base setting
     - 0.99 mV
     - 0.43 mV
     - 0.99 mV
     - 2.82 mV
     - 13.33 mV
   * - peak above ref, wake from a held net (<= 30 mV), base setting
     - 6.03 mV
     - 3.86 mV
     - 4.97 mV
     - 5.45 mV
     - 7.53 mV
   * - peak above ref, power-up, 10 us and 1 ms (<= 30 mV), base setting
     - 0.97 mV
     - 1.29 mV
     - 2.82 mV
     - 2.83 mV
     - 12.29 mV
   * - power-down current (<= 2 uA; <= 100 nA at tt), high drive
     - 18.1 nA
     - 0.6 nA
     - 109.1 nA
     - 21.2 nA
     - 1067.4 nA
   * - wake from 0 V (<= 50 us), high drive
     - 27.7 us
     - 36.2 us
     - 28.6 us
     - 25.4 us
     - 20.2 us
   * - sleep edge, 2 us (<= 5 mV), high drive
     - 0.10 mV
     - 0.13 mV
     - 0.24 mV
     - 0.08 mV
     - 0.09 mV
   * - wake from a held net (<= 10 mV), high drive
     - 5.34 mV
     - 3.26 mV
     - 4.27 mV
     - 5.04 mV
     - 4.60 mV
   * - peak above ref, wake from 0 V (<= 30 mV), high drive
     - 2.50 mV
     - 0.43 mV
     - 2.21 mV
     - 3.78 mV
     - 13.78 mV
   * - peak above ref, wake from a held net (<= 30 mV), high drive
     - 5.55 mV
     - 3.73 mV
     - 4.99 mV
     - 5.07 mV
     - 5.97 mV
   * - peak above ref, power-up, 10 us and 1 ms (<= 30 mV), high drive
     - 2.48 mV
     - 1.45 mV
     - 2.55 mV
     - 3.77 mV
     - 12.95 mV

wake_held is the net's largest distance from the reference after en rises, less its distance
when en rose, after 20 us of sleep. The worst case is the 5 mV glitch as the output pair starts
(plot below), and the wake is not counted from a drifted net: the drift of the sleep is in the
next table.

Held net and threshold
~~~~~~~~~~~~~~~~~~~~~~

The hold bench holds out at 0.6 V behind the wire with en at 0 and reads the current into the
net late in a 60 us sleep, then ramps en to vdd over 20 us and reads the level at which the
core's first inverter switches (``signoff sim signoff/kutvane.toml hold --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at high_drive=0,1``, extracted bias and core). A negative
current leaves the net. The time is how long a 500 pF net stays within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - current into the held net, base setting
     - -0.69 nA
     - -0.009 nA
     - 1.41 nA
     - -0.16 nA
     - -26.5 nA
   * - current into the held net, high drive
     - -0.57 nA
     - -0.009 nA
     - 1.41 nA
     - -0.49 nA
     - -26.5 nA
   * - 500 pF within 1 mV, base setting
     - 0.73 ms
     - 59 ms
     - 0.35 ms
     - 3.1 ms
     - 18.8 us
   * - 500 pF within 1 mV, high drive
     - 0.87 ms
     - 59 ms
     - 0.35 ms
     - 1.0 ms
     - 18.8 us
   * - en threshold
     - 0.617 V
     - 0.548 V
     - 0.553 V
     - 0.683 V
     - 0.686 V

At ff_hot the off devices at out leak enough that the hold is a short-sleep feature: a 500 pF
net drifts 1 mV in about 19 us, and a 100 pF net in about 4 us. The wake then takes the net
back to the reference as from any other level.

.. image:: sleep.png
   :alt: Net against the reference through a wake from 0 V, a sleep and a wake from the held net, at tt and ff_hot

The plot is from ``signoff sim signoff/kutvane.toml sleep --corner tt,ff_hot --at high_drive=0
--at cload=100p --at rwire=100 --at edge=1e-8`` on the extracted bias and core
(``make plots``). ff_hot is the corner with the largest power-down current and start peaks, and
the largest sleep edge in the base setting; tt has the largest wake_held.

Start-up
--------

The startup bench ramps the supply from 0 in 10 us or 1 ms with en ramped with it, the
reference at 0.6 V and 500 pF through 100 Ohm on the net, or in high drive 2 nF through
25 Ohm with high_drive held at 1. The core waits for its wake timer as after a rising en
("Power-down"), and the floor on v1 keeps the loop from winding up while the net is far
below the reference. Before the floor the net overshot by 78 to 84 mV after the 10 us ramp
("Design failures", section "Power-up overshoot of the net"). Rows start_peak and
start_peak_high_drive hold the height of the net above the reference to 30 mV at both loads
of each setting. The table gives the largest load of each setting.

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
     - 21.4 us
     - 31.1 us
     - 24.8 us
     - 18.7 us
     - 12.6 us
   * - peak of the net above the reference (row start_peak)
     - 0.97 mV
     - 0.48 mV
     - 1.05 mV
     - 2.83 mV
     - 12.29 mV
   * - bias branch current within 1 % of its final value
     - 35.4 us
     - 47.5 us
     - 42.7 us
     - 28.1 us
     - 24.2 us
   * - net within 1 mV, high drive, 2 nF, 25 Ohm (row startup_high_drive)
     - 22.5 us
     - 32.1 us
     - 24.3 us
     - 19.4 us
     - 13.2 us
   * - peak of the net above the reference, high drive (row start_peak_high_drive)
     - 2.48 mV
     - 0.45 mV
     - 2.15 mV
     - 3.77 mV
     - 12.95 mV
   * - bias branch current within 1 %, high drive
     - 35.4 us
     - 47.5 us
     - 42.7 us
     - 28.1 us
     - 24.2 us

Times run from the moment the supply is full. The net is within 1 mV of the reference before
the bias branch current is within 1 % at every corner. On a 1 ms ramp the buffer regulates
before the supply is full at every corner in both settings, so both times are 0 and the net
peaks at 0.600 to 0.603 V. The start-up branch then carries at most 3.7e-5 % of the bias
branch current (ff_hot, rows startup_off and startup_off_high_drive). All figures are from
``signoff run signoff/kutvane.toml``, the whole run of "Results" (bench startup, extracted
bias and core, which prints the peak and the bias time beside the rows' figures).

Wire from out to the load
-------------------------

The wire between the out pin and the sensed load sits inside the loop, and with the load it
adds a pole at 1 / (2 pi Rwire CL), 3.2 MHz for 100 Ohm and 500 pF. The rows of the base
setting are run at 100 Ohm and at 1 Ohm, those of high drive at 25 Ohm and at 1 Ohm. In the
base setting every ac figure still holds at 200 Ohm, where the phase margin into 500 pF is
55.11 degrees at ff_hot, 55.64 degrees at ff_cold and 61.1 to 67.2 degrees at the other
three corners. At 205 Ohm it is 54.73 degrees at ff_hot. At 200 Ohm the outer gain margin
is at least 41.78 dB, and the inner loop keeps at least 87.41 degrees and 31.80 dB, so the
outer phase margin into 500 pF alone sets the limit. These figures are from ``signoff sim
signoff/kutvane.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at rwire=200,205`` on
the extracted bias and core before power-down was added, and were not repeated. At 100 Ohm
the phase margin into 500 pF at ff_hot reads 65.93 degrees in the whole run of "Results",
against 64.93 degrees on that design. The finer sweeps between 150 and 250 Ohm that first
placed the limit were run on the core before the second pair was drawn and were not
repeated.

The step row read 3.3e-6 % at 200 Ohm on the same design (``signoff sim signoff/kutvane.toml
ring --corner ff_hot,ff_cold --at rwire=200``), and it cannot set this limit. It reads 3.9e-7
to 1.3e-5 % for every wire from 100 to 400 Ohm at every corner (``signoff sim
signoff/kutvane.toml ring --at rwire=100,150,175,200,300,400``), even where the phase margin
has fallen to 43.8 degrees (ff_cold, 400 Ohm, ``signoff sim signoff/kutvane_core.toml ac --at
rwire=300,400``), because the ringing of a stable loop has died before the last 2 us of its
20 us hold. These ring runs and the ac run at 300 and 400 Ohm were made on the core before the
second pair was drawn and were not repeated.

The specification's limit of 100 Ohm in the base setting therefore leaves 100 Ohm of margin,
which covers the wire's own spread and the resistance of vias at the load.

Verilog-A model
---------------

model/kutvane.va is the buffer as a behavioural model for system simulation, compiled by
OpenVAF (``make osdi`` writes build/osdi/kutvane.osdi). It has the pins of the buffer except
high_drive, because each drive setting has a card of its own, and it has no events, so a 1 ms
record with a thousand kicks runs in seconds. Its states follow the open loop as fitted:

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

en is read against half the supply (never below 0.3 V, so a dead supply reads as off) through
a tanh 20 mV wide, as on. A timer state charges towards 2 while en is on and is cleared in
100 ns while it is off, and the loop is ready once the timer passes 1:

.. math::

   \frac{dv_t}{dt} = \mathrm{on} \, \frac{\ln 2}{t_{wake}} (2 - v_t) - (1 - \mathrm{on}) \frac{v_t}{t_{clear}},
   \qquad \mathrm{ready} = \mathrm{on} \cdot \tfrac{1}{2} \left(1 + \tanh \frac{v_t - 1}{0.01}\right)

so the timer crosses 1 at twake after en rises. The dominant-pole state runs its slew-limited
equation times ready, and follows the net at 1e7 rad/s times (1 - ready); the inner pair
follows it, so y equals the net until the loop takes over and a wake from a held net does not
pull it. out is driven through ro times ready, with 1 pS to vss at all times, and the supply
draws ipd + on (idd - ipd).

The model bench (``benches/model.py``, bench model) fits every parameter at the corner that
signoff gives, from runs of the same netlist that it simulates: the open loop into 500 pF
with 100 Ohm (2 nF with 25 Ohm in high drive), the closed-loop impedance at the load, the
.noise, a step of 200 mV each way for the slew rates, and the offset and idle current from
the same transient. For ipd and twake it runs a wake as the sleep bench's first one: the
supply ramps over 10 us with en at 0, and en rises at 60 us with the net at 0 V. ipd is the
supply current over the last 10 us before en rises. The model's wake is twake plus its own
slew and settling, so a first model run with twake at the transistors' wake shows by how much
to shorten it. It then runs the model on the same benches and prints the rows above, with
wake_us_transistor, wake_us_model and their difference against the transistors' as
wake_match_pct (row model_wake). The
fits at tt from the model bench of the whole run of "Results" (``signoff run
signoff/kutvane.toml``, extracted bias and core) are:

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - parameter
     - tt, base setting
     - tt, high drive
     - meaning
   * - a0
     - 26,827 (88.6 dB)
     - 27,236 (88.7 dB)
     - DC gain
   * - p1
     - 229.2 rad/s (36.5 Hz)
     - 225.4 rad/s (35.9 Hz)
     - dominant pole
   * - w0, zeta
     - 4.749e7 rad/s (7.56 MHz), 3.03
     - 3.733e7 rad/s (5.94 MHz), 3.17
     - inner pole pair and its damping. With zeta above 1 the pair is two real poles, at
       1.28 MHz and 44.5 MHz in the base setting and at 0.96 MHz and 36.7 MHz in high
       drive.
   * - z1
     - 7.247e6 rad/s (1.153 MHz)
     - 5.453e6 rad/s (0.868 MHz)
     - lower zero. It lies beside the lower pole of the pair, so the two nearly cancel near
       the UGF.
   * - z2
     - 5.767e7 rad/s (9.18 MHz)
     - 5.249e7 rad/s (8.35 MHz)
     - upper zero
   * - ro
     - 66.6 Ohm
     - 22.9 Ohm
     - output resistance
   * - sr_rise, sr_fall
     - 0.375, 0.493 V/us
     - 0.304, 0.484 V/us
     - slew limits of the internal state (the transistors' output slews at 0.365 and
       0.459 V/us in the base setting, 0.301 and 0.450 V/us in high drive)
   * - vos
     - 104.0 uV
     - 102.0 uV
     - input offset (systematic, no mismatch)
   * - sn_white, sn_flicker
     - 4.59e-16 V2/Hz, 2.24e-11 V2/Hz at 1 Hz
     - the same
     - input noise, 21.4 nV/rtHz white with a 49 kHz flicker corner
   * - idd
     - 242.2 uA
     - 367.5 uA
     - supply current
   * - ipd
     - 18.1 nA
     - 18.1 nA
     - supply current with en at 0
   * - twake
     - 24.59 us
     - 25.18 us
     - from en rising until the loop takes the net (the transistors' wake is 26.53 and
       27.66 us)

The poles and zeros describe the open loop below 18.3 MHz in the base setting and 18.0 MHz
in high drive, twenty times the UGF, where the rms error of the fit's complex logarithm is
0.020 and 0.030. They need not be single poles and zeros of the circuit.

To use it, compile the model and load it before the circuit::

    .control
    pre_osdi build/osdi/kutvane.osdi
    .endc
    Nbuf vdd vss ref load out en kutvane_fit
    .model kutvane_fit kutvane a0=... (the card above)

Each card holds the open loop of its setting into the load and wire that it was fitted at,
500 pF through 100 Ohm or 2 nF through 25 Ohm. Its output does not
clip at the rails, and it has no supply rejection or start-up from the supply, so it serves
the buffer in regulation, asleep and waking. While it waits for twake the model holds the net
where it is, where the transistors let a net at 0 V creep up by about 0.1 V before the loop
takes it (0.115 V at tt into 500 pF, in the transistor wake of the model bench in the whole
run of "Results"), so the model does not show the net during the wait.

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
offset is not part of this budget because it is the offset row's. In the base setting, into
500 pF through 100 Ohm, the worst figures at the five corners are 6.06 uV of kick error at
ss_cold and 3.73 % of disagreement at ss_hot. The model's net is back within half an LSB
648 ns after a kick at ss_hot, the slowest corner, and 523 ns after it at tt. The
transistors' net dips by 1.91 mV at tt and 1.93 mV at ss_hot, and the model's by 1.85 and
1.87 mV. In high drive, into 2 nF through 25 Ohm, the transistors' net dips by 0.48 to
0.49 mV, and the model's is back within half an LSB 457 ns after a kick at ss_hot and 387 ns
after it at tt (rows kick_error_high_drive and kick_match_high_drive). These figures are from
the model bench of ``signoff run signoff/kutvane.toml`` in the whole run of "Results", with
the transistor runs on the extracted bias and core and the model fitted at each corner in
each setting. The plot shows both settings and is from ``signoff sim signoff/kutvane.toml
model --corner tt,ss_hot`` on the design before power-down was added.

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
     - gm1 297 to 463 uA/V (bench note), Cm 60 pF, UGF 0.69 to 1.38 MHz (bench ac, 100 pF
       and 500 pF), both from the whole run of "Results" on the extracted bias and core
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
     - 100 to 500 pF at the end of up to 100 Ohm, or in high drive 500 pF to 2 nF at the end
       of up to 25 Ohm, sensed there
     - the decoupling is shared across the die. The smallest load of each setting is the
       inner loop's hard load, so every stability row runs at both ends of its range.
   * - current buffer
     - cascode current buffer
     - the output-side NMOS cascode XM5A, with Cm returned into its source (cbuf)
     - cbuf follows vss, so a ripple on vdd does not drive a current j w Cm dVdd into v1.
       On the source of the output-side PMOS cascode, which follows vdd, the supply
       rejection equalled the loop gain and fell to about 1 dB near the UGF (design of
       commit 065dcf6).
   * - gmb
     - 205 uA/V, about 2 gm1
     - gm + gmbs of XM5A, 0.91 to 1.23 mA/V, 2.65 to 3.08 gm1 (row note_buffer_ratio, the
       whole run of "Results")
     - the buffer zero stays above the UGF at every corner and the inner loop is damped

Area
----

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - cell
     - area
     - run
   * - kutvane_core
     - 90,992 um2, 298.53 by 304.80 um
     - ``signoff run signoff/kutvane_core.toml``, SIGNOFF PASS
   * - kutvane_bias
     - 90,882 um2, 292.60 by 310.60 um
     - ``signoff run signoff/kutvane_bias.toml``, SIGNOFF PASS
   * - kutvane (macro)
     - 188,928 um2, 602.45 by 313.60 um
     - ``signoff run signoff/kutvane_macro.toml``, SIGNOFF PASS

The runs are those of the CI run of "Results", and the boxes those of the GDS that it drew.
Each run has no DRC violation and matches LVS; the macro also passes the check of its LEF.
Most of the area is capacitance that the noise and the Miller loop ask for: the eight
Miller plates hold 40,000 um2 of MIM, and the bias's four 15 pF filters another 40,000 um2,
each two 70.7 um plates (rule MIM.g allows 5,625 um2 in one device). The bias's seven rppd
resistors, 6.5 mm at 1 um width, take most of the rest of its cell. sg13_lv transistors
used as filter capacitors would be six to eight times denser than MIM at each line's own
voltage, but their gate current through 400 kOhm would move the lines by 1.7 to 20.6 mV at
ff_hot against the 1 mV allowed (``signoff sim signoff/kutvane_bias.toml moscap``, on the
bias before power-down was added), so the filters stay MIM. The devices of the second drive
setting were placed in space that was free in the core, so its area did not change when they
were added. The power-down devices made the core 16.0 um taller. The macro's box holds an
empty band of about 1,700 um2 above the core, because the bias is 5.8 um taller.

.. image:: kutvane_layout.png

The picture shows the macro before the power-down devices were drawn.

Against the published figures
-----------------------------

The published design's Table II gives its figures of merit into 500 pF as IFOM_S = GBW CL /
Idd and IFOM_L = SR CL / Idd. With the same definitions and the same load, in the base
setting:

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
     - 0.914 MHz
     - 0.693 MHz
   * - SR, mean of both edges
     - 0.845 V/us
     - 0.412 V/us
     - 0.355 V/us
   * - Idd
     - 160 uA
     - 242.2 uA
     - 254.2 uA
   * - IFOM_S, MHz pF/mA
     - 85,218
     - 1,886
     - 1,362
   * - IFOM_L, V/us pF/mA
     - 2,640
     - 850
     - 698

The UGF is that of the ac bench on the extracted bias and core. SR is the steepest slope of the
net during the 200 mV steps of the model bench, and Idd is the idle current of the same
transistor run, bias included. All three are from the whole run of "Results" (``signoff run
signoff/kutvane.toml``, benches ac and model). The supply bench reads 241.8 uA at tt and 253.0
uA at ss_hot ("Idle supply current" under "High-drive setting"), within 1.2 uA of the model
bench's figures. The published SR is from a 400 mV step. Ours is from a 200 mV step, in which
the output may not reach its full slew rate, so it can read low.

The published design trades 160 uA for 27 MHz by keeping Cm at 0.7 pF. Here Cm is about 85
times larger for noise, so IFOM_S falls about 45 times, while IFOM_L, which slewing of Cm and
the output pair sets, falls only about three times.

Open items
----------

The project's pending list, which CI prints, is empty: every row of the four configurations
is met on the extracted bias and core or on the whole extracted macro.

No row holds the current into a held net during a sleep. At ff_hot the off devices at out
leak enough that a held net stays within 1 mV for a short sleep only ("Held net and
threshold" under "Power-down").

In high drive the idle current at ff_hot was above 400 uA on the design before power-down,
and no row holds the current of that setting away from tt ("Idle supply current"). Noise and
supply rejection in high drive were run at tt and ss_hot only, on that design, and no row
holds them.

The least vdd rejection fell by up to 12 dB near the UGF when power-down was added. The
Miller switch's gates account for about 3 dB and the rest has not been traced ("Supply
rejection"). It stays above the 40 dB of row psrr_min.

The wire sweep at 200 and 205 Ohm, the load ranges and every plot but the sleep plot come
from the design before power-down and have not been redone.

A ripple on the buffer's vss against the ground of the reference and the load is rejected
only by the loop gain (see "Supply rejection"). No row holds it, and the condition of use
given there is what the buffer relies on.

Note also that the step row stability_step shows only an unstable loop, not a shrinking
margin (see "Wire from out to the load"). Nothing fails under it, so it is not on the
pending list, and the ac rows carry the margin.
