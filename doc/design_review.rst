Design review
=============

The plan was reviewed before design work by readers who had no part in it; each finding
came with a failing case. This table keeps the findings and says what covers each one here.
Figures in the first three tables come from ``signoff run signoff/kutvane.toml`` with the
extracted core and the schematic bias at every corner, on the design before the stage-1
change for the crossings (commit 065dcf6), unless a row says otherwise; they were not rerun.
The later tables' figures are from the runs named in their text. Parts named "not built" are on the pending list
(signoff/pending) and are printed by CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - R1
     - gmb below gm1 puts the first zero under the crossover: at tt, gmb 200 uA/V against
       gm1 300 uA/V, the loop gain shelves above z1 and crosses over on unsized poles.
     - fatal
     - gmb planned at 1 mA/V, 3.3 gm1 (PMOS cascodes at 50 uA each), from the small-signal
       model.
     - Rows phase_margin (worst 63.3 deg, ff_hot, 500 pF) and gain_margin (worst 29.5 dB)
       at both loads and every corner, and settling (worst 1.09 us); project row
       note_buffer_ratio holds gmb / gm1 >= 2 at every corner (worst 2.78, ff_cold).
   * - R2
     - Eq. (2) puts Cm out of range, and the inner loop is underdamped at 100 pF.
     - serious
     - Cm chosen by a sweep of the small-signal model over both loads with gm +/- 25 % and
       Cm +/- 20 %: 40 pF with a series 5 kOhm, 5 pF damping branch at v1 (not in series
       with Cm), raised to 50 pF for phase margin at the fast corners (T2).
     - The sweep table in "Design failures", section "Inner loop unstable without a
       damped pole at v1"; ac rows at 100 pF and 500 pF at every corner.
   * - R3
     - Fold-source and mirror noise is twice its budget at ss_hot.
     - serious
     - Fold sources at low gm/Id with L of 3u, mirror at L of 2u.
     - noise_100k at every corner: worst 34.04 nV/rtHz at ss_hot, 26.9 at tt.
   * - R4
     - The offset budget is understated once the mirror carries the cascode current.
     - minor, serious after R1
     - Input pair 40 um2 each, mirror 240 um2, fold sources 351 um2, each its own instance
       with ng fingers.
     - offset_sigma, 30 fixed-seed samples at tt: 1.08 mV; ``make offset300`` outside CI:
       1.07 mV over 300 samples.
   * - R5
     - v1 at ff_hot drops the mirror cascode into triode.
     - serious
     - v1 held between 0.40 and 0.60 V (M10 at L of 1u). The first mirror could not hold
       its margins hot and fast; the level-shifted wide-swing mirror of the third review
       (T1) closed it after seven attempts, recorded in "Design failures", section
       "Mirror headroom at the hot and fast corners".
     - Project rows v1_window (0.438 to 0.544 V), saturation (worst 53.2 mV, ss_hot),
       saturation_supply (worst 53.0 mV, ff_hot at 1.08 V) and op_error; dc_gain (worst
       82.4 dB, ss_hot). All met.
   * - R6
     - The start-up figure is negative on the 1 ms ramp, and the branch's turn-off is never
       checked.
     - serious
     - ready_us runs from full supply to the last entry into the 1 mV band, 0 if already in
       band; the start-up injector's source sits on bn_raw so it is reverse-biased once the
       bias runs.
     - Rows startup (worst 24.1 us, ss_cold, 10 us ramp) and startup_off (worst 4.1e-5 %),
       both ramps, every corner; measurement test test_ready_time_counts_from_full_supply.
   * - R7
     - The settling step runs outside the checked window, and the band centre is undefined.
     - minor
     - Band centred on each edge's own final value (mean over the last 2 us of a 20 us
       hold); op rows read 0.55 and 0.65 V.
     - settling at every corner; measurement tests test_settle_band_follows_each_edge_final_value
       and test_settle_picks_the_slower_edge_in_either_order; op bench at both ends.
   * - R8
     - The inner loop (v1, out, Cm, cbuf) is unstable for every planned Cm while the outer
       loop reads a healthy margin.
     - fatal
     - Compensation sized on the small-signal model of the core first; damping
       branch at v1.
     - Model tests test_first_cut_without_damping_is_unstable and
       test_chosen_point_is_stable_over_the_spread; project rows inner_phase_margin (worst
       66.7 deg) and inner_gain_margin (worst 21.0 dB), broken at the Cm plate cmo.
   * - R9
     - 100 pF, not 500 pF, is the inner loop's hard load.
     - serious
     - Every stability figure runs at both loads.
     - phase_margin, gain_margin, stability_step and the inner-loop rows at 100 pF and
       500 pF at every corner.
   * - R10
     - The planned stability evidence passes an oscillating amplifier.
     - serious
     - The ac bench also breaks the inner loop; stability_step holds late ringing.
     - stability_step (worst 3.8e-5 %), the inner-loop rows, and project row note_stable:
       the design note's closed-loop poles on the operating point of each corner, none in
       the right half-plane.

Second review
-------------

A second reading of the plan and the specification, with no simulation, raised three cases.
Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - covered here by
   * - S1
     - Cm is drawn inside the core with no port on either plate, so the extracted core
       could not have its inner loop broken, and no row read its margins.
     - The output-side plate of Cm is the core port cmo, tied to out in kutvane; the ac
       bench breaks the inner loop there.
     - Project rows inner_phase_margin and inner_gain_margin at both loads and both wire
       ends, on the extracted core.
   * - S2
     - Sense tied to out at the load puts the wire resistance inside the loop, and every
       bench used none: 100 Ohm into 500 pF costs tens of degrees of phase margin.
     - The largest wire from the pin to the sensed load is 100 Ohm; every bench runs with
       100 Ohm, and the short-wire rows with 1 Ohm. With 150 Ohm the worst phase margin was
       52.8 deg with Cm at 40 pF (ff_hot, 500 pF; ``signoff sim signoff/kutvane.toml ac --at
       rwire=50,100,150``, schematic), so the case was real; with Cm at 50 pF on the
       extracted core it is 57.5 deg (``... ac --at rwire=100,150``).
     - phase_margin at 100 Ohm (worst 63.3 deg), short_wire_phase_margin (worst 81.7 deg),
       short_wire_gain_margin, short_wire_step, short_wire_settling; the datasheet states
       the rule and that the rows hold up to 175 Ohm.
   * - S3
     - The model's bench has no train of client charge kicks, so a model with a stiff
       output would pass both model rows.
     - The model gets a loaded electrical output with a fitted output impedance; its bench
       runs the 1 ms kick train, prints the worst remaining error before the next kick,
       and checks one kick against the transistors.
     - Project rows kick_error (worst 7.07 uV against 36 uV, ss_hot) and kick_match (worst
       5.98 % against 50 %); the planted fault with one push unit fails kick_error.

Third review
------------

A reading of the first transistor landing, with the whole configuration run at its five
corners, raised eight cases. Figures are from ``signoff run signoff/kutvane.toml`` with the
extracted core and the schematic bias, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered here by
   * - T1
     - The stage-1 mirror's diode-side connection cannot hold both cascode devices in
       saturation hot and fast (dc_gain 78.1 dB at ff_hot).
     - Level-shifted wide-swing mirror: the diode-side cascode drain sits a resistor drop
       above the mirror gates, with the shift current drawn by half an XM6 finger and
       copied on the output side; a short-channel replica sets the cascode bias.
     - Rows saturation and saturation_supply (every saturated device at the five corners
       and at 1.08 and 1.32 V at each), dc_gain; "Design failures", section "Mirror
       headroom at the hot and fast corners", attempts 5 to 7.
   * - T2
     - Noise 4.5 % and phase margin 3.3 degrees from their limits before layout.
     - Cm from 40 to 50 pF; mirror devices of four times the area; bias filters at 26 kHz.
     - noise_100k, phase_margin and the inner-loop rows on the extracted core; the
       sections "Phase margin under 60 degrees at the fast corners" and "Bias noise on the
       extracted core" of "Design failures".
   * - T3
     - Idle current near 400 uA at ff_hot.
     - The new mirror draws no current of its own; a project row holds every corner.
     - Project row supply_current_corners.
   * - T4
     - The asymmetric 100 mV step at ff_hot.
     - Explained as the push path (M11, M12, M13) cutting off on the falling edge; not a
       fault, and not changed.
     - Rows settling and stability_step; "Design failures", section "Step asymmetry at
       ff_hot".
   * - T5
     - The 300-sample offset run had no target.
     - ``make offset300``.
     - The README gives its sigma.
   * - T6
     - The new mirror's bias comes from kit resistors (the shift resistor XRS and the
       cascode-bias resistor xrncbias) and moves with their spread.
     - Every corner runs at its own resistor setting (wcs with ss, bcs with ff); the
       mirror's margins at both resistor ends at typical process are in "Design failures".
     - Rows saturation and saturation_supply at every corner; the typical-process run at
       both resistor ends in "Design failures", section "Mirror margins at both resistor
       ends".
   * - T7
     - Extraction loads cbuf and v1, the two nodes that set the inner loop.
     - Cm's bottom plates on cmo, top plates on cbuf; the core has its own configuration
       and every row runs on the extracted core.
     - inner_phase_margin and inner_gain_margin, broken at cmo on the extracted core; the
       planted layout fault with Cm turned over fails LVS.
   * - T8
     - Two whole configurations in CI.
     - Both run in ``make check``; the README gives their times.
     - CI's own log.

Review of the drawn core
------------------------

A reading of the landed core, its layout script and both configurations, with the crossing
cases run on the extracted core, raised five cases, and the review of the plan's revision
added V2. Figures are from ``signoff run signoff/kutvane.toml`` and ``signoff run
signoff/kutvane_core.toml`` on the design of this table, with the extracted core and the
schematic bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - U1
     - ss MOS with bcs resistors and capacitors, 105 C, 1.08 V: DC gain 79.6 dB against
       80 dB and 8.05 mV over Vdsat on XM4A; sf with bcs read -3.0 mV and 79.43 dB.
     - serious
     - Fold sources at a third of their density, a short replica in each cascode bias,
       a short shift diode and the stage-2 unit at 0.42 um ("Design failures", section
       "Mirror margins at both resistor ends", attempts 1 to 3).
     - Project rows saturation_crossings (52.12 mV) and dc_gain_crossings (81.55 dB) from
       the crossings bench, forty points, on the extracted core.
   * - U2
     - The kit's LU.b and M1.e checks are weaker than the specification's rules: a 60 um N+
       strip with one tie at an end passes the kit's deck with its far end 62 um away, and
       a 0.21 um notch inside one Metal1 polygon passes M1.e.
     - serious
     - The project's own script, layout/rules.py, measures both rules as the specification
       states them on the GDS that the layout script writes.
     - Rows own_lu_b (7.76 um against 20 um) and own_wide_space (0.110 um) from the rules
       bench; tests/test_rules.py (the strip reads 62.0 um, the notch -0.01 um); the
       planted fault tests/faults/missing_substrate_tie.patch, which the kit's deck passes
       and own_lu_b fails (29.59 um).
   * - U3
     - The pending list left out the second drive setting, a part of the specification not
       built.
     - minor
     - Listed as second_drive_setting, with the four locked rows of that setting, until it
       was built. The setting is now built and the rows are met, so neither is listed.
     - signoff/pending, which CI prints; the locked high-drive rows in signoff run.
   * - V2
     - ff MOS at 105 C and 1.08 V, which the specification names, is no locked corner, so a
       bench that only swaps sections at each locked corner never runs it.
     - serious
     - The crossings bench writes every one of the forty points itself (five MOS corners,
       wcs or bcs, 1.08 and 1.32 V, -20 and 105 C).
     - saturation_crossings and dc_gain_crossings; the bench's log names the point of each
       worst figure (ff with wcs, 1.08 V, 105 C reads 52.13 mV).
   * - U4
     - The bias generator's four filter capacitors are each one 100 um by 100 um cap_cmim,
       over the 5,625 um2 that rule MIM.g allows in one device.
     - minor
     - Each is two 70.7 um plates (5,000 um2 each) in the schematic.
     - Rows startup and startup_off, and noise_100k, at every corner.

Review of the supply-rejection change
-------------------------------------

The change that moves the current buffer to the NMOS cascode was read against the
specification and the plan with the landed netlists beside it, and W1 and W2 were then run
on the schematic. W3 to W6 belong to the second drive setting and to the drawn bias and
macro, and were closed when those were built. Figures marked extracted in W1 and W2 are from
``signoff run signoff/kutvane.toml`` on the design of that change, with the extracted core
and the schematic bias; W3 to W6 give their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - W1
     - With Cm on the NMOS cascode at 50 pF, ff_hot into 2 nF through 25 Ohm reads
       57.4 degrees with the eight-unit second pair always on, and 60.5 degrees needs twelve
       units, 445 uA at tt against the 400 uA row. The 400 uA row allows nine units (about
       58 degrees).
     - serious
     - Cm is 60 pF (eight 5,000 um2 plates), which reads 63.0 degrees with eight units on the
       schematic and 65.2 degrees at ff_hot into 500 pF in the base setting. The v1 damping
       stays at 5 kOhm and 5 pF, the best balance of outer and inner margins found over
       R1 of 3.4 to 7 kOhm and C1 of 3.8 to 6.2 pF ("Design failures", section "Supply
       rejection lost through the current-buffer node").
     - phase_margin in the base setting, 64.98 degrees at ff_hot into 500 pF on the
       extracted core (62.54 degrees with 50 pF on the PMOS cascode). With the setting built,
       phase_margin_high_drive reads 62.34 degrees at ff_hot into 2 nF through 25 Ohm and
       supply_current_high_drive 368.5 uA at tt (see V1 below).
   * - W2
     - The node under Cm now follows vss, so a ripple between the buffer's vss and the
       ground of the reference and the load is injected as the vdd ripple was: 21.6 dB at
       100 kHz and 0.7 dB at its least near 1.6 MHz on the schematic at tt.
     - serious, stated
     - None that keeps one Cm. The change buys rejection of the rail against a ground that
       the buffer, the reference and the clients' decoupling share, which is the droop of
       a core rail. The datasheet states the vss figure and the condition of use: one
       ground for the buffer's vss, the reference and the return of the decoupling, with no
       current-carrying return between them. A ground-sense pin for the stage-1 mirror and
       the vbn and vbnc filters is a later option.
     - The psrr bench's vss figures (vss_psrr_min_db, vss_psrr_100k_db), printed at every
       corner and given in the datasheet's section "Supply rejection": 17.2 to 22.8 dB at
       100 kHz and 0.63 to 0.79 dB at the least on the extracted core. No row holds them.
       The vdd rejection that the change buys is held by the project row psrr_min (55.07 dB
       at its worst, ss_hot).
   * - W3
     - The base setting into 2 nF reads 42.8 degrees at ff_hot through 25 Ohm, and high drive
       into 100 pF through 1 Ohm reads an inner-loop margin of 40.2 degrees and 13.4 dB at
       ff_cold (schematic, Cm 60 pF, pair always on).
     - minor
     - Each setting has its load range, 100 to 500 pF and 500 pF to 2 nF, which the datasheet
       and README state with these cases as the reason. On the extracted bias and core they
       read 47.50 degrees (base setting, 2 nF, 25 Ohm, ff_hot) and 34.33 degrees and
       10.98 dB (high drive, 100 pF, 1 Ohm, ff_cold), from ``signoff sim
       signoff/kutvane.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` with ``--at
       high_drive=0 --at cload=2n --at rwire=25`` and with ``--at high_drive=1 --at
       cload=100p --at rwire=1``.
     - The datasheet's section "High-drive setting", and the rows of each setting at the
       ends of its own range.
   * - W4
     - The ac bench breaks the inner loop at the core's cmo port, which the macro ties to
       out, so on a flat extraction of the whole macro the inner-loop rows cannot run.
     - serious for the drawing plan
     - The models configuration lists the two drawn leaves, kutvane_bias and kutvane_core,
       each with its layout, and the decks take the top-level wiring from
       spice/kutvane.spice, so the ac bench still breaks the loop at cmo. The macro's own
       configuration runs the function row on the flat extraction beside DRC, LVS and the
       LEF check.
     - signoff/kutvane.toml (every row on the extracted bias and core) and
       signoff/kutvane_macro.toml.
   * - W5
     - own_lu_b and own_wide_space read the core's GDS only, while the bias adds N+ areas
       and wide metal of its own.
     - minor
     - The rules bench builds the core, the bias and the macro and measures the top cell
       kutvane.
     - own_lu_b and own_wide_space, on the whole macro.
   * - W6
     - sg13_lv devices used as capacitors reach their full density only in strong
       inversion, and vbn sits near threshold.
     - minor
     - Measured at each line's own voltage by benches/moscap.sp, the density is 9.5 to
       12.4 fF/um2 on every line at every corner, six to eight times cap_cmim, but the
       gate current of 15 pF through the 400 kOhm filter moves the line at ff_hot by
       1.7 mV (vbn), 2.7 mV (vbp), 15.6 mV (vbnc) and 20.6 mV (vbpc), over the 1 mV that
       the plan allows. The filters stay cap_cmim plates. ``signoff sim
       signoff/kutvane_bias.toml moscap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``,
       extracted bias.
     - bias_startup and noise_100k, with the plates as drawn.

Review of the second drive setting
----------------------------------

The plan's revision for loads up to 2 nF was read against the specification by a reader with
no part in it, by hand analysis with a crossover, output-pole and wire-pole model fitted to
two ac readings of the earlier core into 2 nF. V1 and V4 were then run on the schematic of
that time with the pair added to a copy of stage 3. V2 belongs to the crossings work and
sits in the table above. Figures marked extracted are from ``signoff run
signoff/kutvane.toml`` on the design of this table (extracted core, schematic bias).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - V1
     - High drive at ff_hot into 2 nF through 25 Ohm. The wire limit keeps the wire pole
       where the base setting has it, but a second pair of four units leaves gm_out / CL at
       half of the base setting's at 500 pF: 57.0 degrees with four units against 63.7
       degrees for the base setting on the schematic of that time.
     - fatal
     - The second pair is eight M12 units (XM13X) and eight M10 units (XM14X) on m12 and v1,
       three times gm3 in all with gmf = gm3 kept. With Cm at 60 pF (W1 below) it reads
       62.70 degrees on the schematic and 62.34 degrees extracted at that corner, and
       draws 368.5 uA at tt against the 400 uA row.
     - phase_margin_high_drive and gain_margin_high_drive at 500 pF and 2 nF with 1 and
       25 Ohm, supply_current_high_drive, the inner-loop rows of the high-drive setting and
       the design note's output_gm_ratio row (about 2.9 through the switches).
   * - V3
     - A limit of 50 ns on the product of wire and load allows 100 Ohm at 500 pF in high
       drive. Above the wire's zero the output looks like the wire, so the inner loop's gain
       there grows with gm_out times Rwire, 6 dB less inner gain margin than the base
       setting, and no row runs that case.
     - serious
     - The wire from out to the sensed load is at most 25 Ohm at every load in high drive,
       against 100 Ohm in the base setting. The datasheet and README state both limits.
     - The locked high-drive rows and inner_phase_margin_high_drive and
       inner_gain_margin_high_drive, all at 500 pF and 2 nF with 1 and 25 Ohm.
   * - V4
     - Base setting at 100 pF. The off pair's gates stay on m12 and v1, so their capacitance
       loads the mirror node and the inner loop: 24.3 to 22.8 dB of inner gain margin at
       ff_hot with 1 Ohm on the schematic of that time.
     - minor
     - None beyond counting the loss. A separate diode for XM13X bought 0.7 dB for 16 uA
       more in high drive. Extracted, the base inner loop reads 65.11 degrees and 22.08 dB
       at its worst (ff_cold, 100 pF, 1 Ohm), against 68.27 degrees and 24.06 dB before
       the pair joined.
     - inner_phase_margin and inner_gain_margin in the base setting; the README gives the
       base inner margins before and after the pair.
   * - V5
     - The plan gave Cm as 40 pF in one revision and 50 pF in the next.
     - minor
     - The plan states Cm as built. It is now 60 pF, eight plates of 70.7 um.
     - spice/kutvane_core.spice and the layout's device list, which LVS holds together.

Review of the drawn bias and macro
----------------------------------

The bias layout script, the macro script and the four configurations were read against the
specification and the plan by the team that drew them, with the runs below beside them; no
reader outside the work took part. Figures are from ``signoff run`` of each configuration
on the design of this table, with the extracted bias and core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - B1
     - The gates of XM3A, XM3B and XM9 (1,634 um2 on vbp) draw their gate current through the
       400 kOhm filter, which moves vbp by 3.56 mV at ff_hot and 0.96 mV at tt
       (``signoff sim signoff/kutvane_bias.toml moscap``, figure vbp_core_shift).
     - minor, stated
     - None. The kit's models carry the gate current, so every row includes the shift. A
       MOS filter capacitor on vbp would have added 2.7 mV more (W6).
     - Every row of signoff/kutvane.toml, on the extracted bias and core.
   * - B2
     - The bias branch enters 1 % of its final current 46.24 us after a 10 us supply ramp at
       ss_cold, against the 50 us row; on the bias schematic without wire estimates it reads
       45.91 us, so the drawn wiring costs 0.33 us.
     - minor
     - None needed now. Any gate load added to vbp later is paid here first, so the row is
       the one to watch.
     - bias_startup, signoff/kutvane_bias.toml.
   * - B3
     - With the bias extracted, the weakest of the forty crossings moves to XM5A (drain v1,
       gate vbnc), 51.85 mV at ff, wcs, 1.08 V, 105 C, reference 0.65 V, against 52.12 mV at
       ss, bcs, 1.08 V, 105 C with the schematic bias.
     - minor
     - None. The margin stays above the 50 mV row in both settings (51.64 mV in high drive).
     - saturation_crossings and saturation_crossings_high_drive.
   * - B4
     - The row of small resistors above the filter resistors makes the bias 21.7 um taller
       than the core, which leaves an empty band of about 6,500 um2 above the core inside the
       macro's box (3.5 % of its 188,880 um2).
     - minor
     - Accepted. Placed beside the bands, the small resistors met the filter resistors
       ("Design failures", section "Bias resistors drawn over each other"). The LEF's
       obstruction covers the band.
     - kutvane.area_um2, signoff/kutvane_macro.toml.
   * - B5
     - The models configuration joins the two leaves with the schematic's top-level wiring, so
       the wires that the macro script adds (the gap, the vss strip, the cmo column and the
       pin stubs) are simulated only in the macro's flat extraction.
     - minor, stated
     - The added wires are straight Metal2 to Metal5 runs on the supplies, on out and on the
       bias lines, whose loads are 500 pF to 2 nF and 15 pF. The function row runs on the
       flat extraction and reads the same 0.292 mV at ss_hot as the models configuration.
     - function, signoff/kutvane_macro.toml.

Review of the power-down plan
-----------------------------

One reader outside the work read the plan's power-down revision, the specification and the
landed netlists, with no simulation, and raised X1 to X5; X4 and X5 concern the area and are
not in this table. The slow-edge case M1 came from a review of the drawn buffer. Figures are
from ``signoff run signoff/kutvane.toml`` on the design of this table, with the extracted
bias and core at the five corners, in both drive settings and with 10 ns and 1 us edges on en
and high_drive.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered here by
   * - X1
     - tt, en at 0: xmpull's gate on vss keeps it on, so with start_gate held low its 0.1 to
       0.35 uA flows into the clamp for the whole sleep, all of power_down_current's 100 nA.
     - serious
     - xmpull's gate moved to en_off, so it is off before xmoffs holds start_gate low. The
       planted fault pull_up_on_vss puts it back on vss in the schematic and the drawn bias.
     - power_down_current_tt (worst 18.1 nA) and power_down_current (worst 1068 nA at
       ff_hot, high drive, 2 nF) in both settings; the planted fault, caught by power_down_current_tt.
   * - X2
     - en falls while the net holds 0.6 V: cbuf falls from about 0.2 V to vss as the mirror
       stops, and with out high-impedance the net moves by 0.2 V x Cm / (Cm + CL), 75 mV at
       100 pF, and again on the wake.
     - serious
     - A Miller switch, two 30 um halves in series between cbuf and Cm with their middle at vdd
       while open, keeps Cm's charge. It is closed only while the core runs, and its 61 to
       112 Ohm is in the design note's nodal model as a resistor in series with Cm. The wake parks v1 on
       v2 until the bias has settled, so the switch closes between two nodes at one level
       ("Design failures", the four wake attempts).
     - sleep_edge (worst 1.39 mV at ff_hot, 100 pF, 1 us edges) and wake_held (worst 5.34 mV at
       tt, high drive, 500 pF, 1 us edges) at the smallest and largest load of each setting; note_phase_margin.
   * - X3
     - ff_hot, en at 0: the off pairs' leakage drains a held net, about 0.3 mV per us at
       500 pF by the plan's estimate, so a 20 us sleep could break wake_held.
     - serious
     - wake_held counts from the net's distance when en rises. Both pairs are off in sleep
       whatever high_drive is, the Miller switch no longer drains Cm, and while the core waits
       after a wake each switched source is taken to the far rail.
     - wake_held, start_peak_held (worst 7.53 mV), and the drift figure of the datasheet
       ("Power-down"): 26.5 nA out of a held net at ff_hot, which a 500 pF net holds to
       1 mV for 18.8 us.
   * - M1
     - high_drive changed with 1 us edges through 1 kOhm, 500 pF through 25 Ohm: the net moved
       by 4.7 mV at tt and 7.2 mV at ff_hot, against mode_change_deviation's 1 mV, because
       the NMOS switch (gate on high_drive) and the PMOS switch (gate on an inverter) changed
       state at different input levels, so one half of the second pair ran alone for a few
       hundred ns.
     - serious
     - high_drive and run_on meet in a NAND, and two inverters drive both switches, so they
       change within a gate delay of each other however slow the pin. en's edges pass an
       inverter chain in each block.
     - mode_change_deviation (worst 0.577 mV at ff_hot, 500 pF, 1 us edges) and mode_change_recovery, each
       with 10 ns and 1 us edges.
   * - L1
     - A drawn DC current pulls v1 onto its floor (XMfloor): at ss_cold the schematic leaves
       1 mV at 118 uA, 181 uA without it.
     - minor, stated
     - None; no DC client load is specified.
     - ``signoff sim`` load, no row (datasheet, "Load current").
