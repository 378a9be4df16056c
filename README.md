# Kutvane

Kutvane is a low-noise 0.6 V reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V core rail, -20 to 105 C junction). In unity gain it drives a
0.57 to 0.63 V reference onto a shared net of 100 to 500 pF of decoupling, which feeds the
thermal and voltage-monitor ADCs across the die. A static pin, high_drive, selects a second
drive setting for 500 pF to 2 nF, and a pin en turns the whole macro off with out
high-impedance, so that a held net keeps its charge through a short sleep. The amplifier is a three-stage reversed
single active Miller compensation (RSAMC) design with one Miller capacitor, after "A Novel
Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar, Yavari,
Raissi), moved from its published 1.5 V supply onto the 1.2 V rail.

The circuit is on transistors. The core (the amplifier without its bias) and the bias
generator are each drawn by a klayout.db script, and a third places them as the macro
kutvane and writes its LEF abstract. All three are DRC-clean and LVS-matched, and every row
runs on the extracted bias and core. A Verilog-A model fitted at each corner serves system
simulation, a design note sets the RSAMC equations and a nodal model against the
transistors, and the datasheet is doc/datasheet.rst. Its only logic is a handful of
transistor-level gates that order the wake, drawn with the core, so there is no RTL, Icarus
bench or OpenROAD flow. What is open is listed in signoff/pending, which CI
prints; it is empty.

## Block diagram

```
                 vbn vbp vbpc vbnc
  kutvane_bias ---------------------------+
                                          v
  ref ---[ stage 1: NMOS-input folded cascode ]-- v1 --[ stage 2: NMOS CS M10 ]-- v2 --[ stage 3: M11, PMOS mirror M12/M13 ]--+-- out (pin)
  sense -->  (inp = ref, inn = sense)      |   |                                                                             |
                                           |   +-- R1 5k -- C1 5p -- vss (damping of v1)                                      |
                                           +------ v1 -------------------------------------------[ stage 3: M14, gmf = gm3 ]-+
                                           ^                                                                                 |
                    cbuf (source of the output-side NMOS cascode, gmb) <---- Cm 60 pF (cap_cmim) ---- cmo (core port) ------+
                                                                                                                             |
                         sense <--------------- tied at the load ----- load (shared decoupling) <--- wire, at most 100 Ohm ----+
                                                                                                                             |
  high_drive --+-- XMSD (gate) ----- second pair: XM13X (8 M12 units, gate m12) and XM14X (8 M10 units, gate v1) ------------+
               +-- inverter -- drive_b -- XMSU (gate)      sources joined to vdd through XMSU and to vss through XMSD
  en ----------+-- kutvane_bias: beta multiplier held off at 0
               +-- kutvane_core: clamps on v1, v2 and m12 at 0, Miller switch between cbuf and Cm, wake timer
```

| cell | file | ports |
|---|---|---|
| kutvane | spice/kutvane.spice | vdd vss ref sense out high_drive en |
| kutvane_bias | spice/kutvane_bias.spice | vdd vss vbn vbp vbpc vbnc en |
| kutvane_core | spice/kutvane_core.spice | vdd vss inp inn out cmo vbn vbp vbpc vbnc high_drive en |
| kutvane_stage1 | spice/kutvane_stage1.spice | vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc |
| kutvane_stage2 | spice/kutvane_stage2.spice | vdd vss v1 v2 vbp |
| kutvane_stage3 | spice/kutvane_stage3.spice | vdd vss v1 v2 out high_drive run_on wait wait_b |

Use: tie sense to out at the load, so the drop along the shared net is inside the loop,
through no more than 100 Ohm of wire from the out pin to that point in the base setting, and
no more than 25 Ohm in the high-drive setting. Every ac figure of the base setting holds to
200 Ohm, where the phase margin into 500 pF is 55.11 degrees at ff_hot, so the limit leaves
100 Ohm for the wire's spread and the vias at the load (`signoff sim signoff/kutvane.toml ac
--at rwire=200,205`, extracted bias and core before power-down was added; the datasheet,
section "Wire from out to the load"). The buffer's vss, the ground of
the reference and the return of the net's decoupling must be one ground, with no
current-carrying return between them. Cm returns into a node that follows vss, so a ripple
between the buffer's vss and that ground reaches the net as a vdd ripple did before the
current buffer moved (section "Supply rejection" below). cmo, the output-side plate of Cm, is
tied to out inside kutvane; it is a core port only so the ac bench can break the inner loop.
en is driven from logic on vdd like high_drive, or tied to vdd where the net never sleeps. A
power-up with en at 1 runs the same wake as a rising en (section "Power-down" below).

## Results

Run: `signoff run signoff/kutvane.toml` in the CI run of a clean clone of commit db376ef
(`.ci/run`, section "Commands"), with the bias and the core each extracted from its
layout (capacitance only) and joined by the top-level netlist spice/kutvane.spice, at the
five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 105 C). The base setting has 100 Ohm from out to the
sensed load unless a row says 1 Ohm, and high drive 25 Ohm unless a row says 1 Ohm. Its
verdict is SIGNOFF PASS: every row is met and the planted faults are caught. The last three
rows come from the configurations of the bias alone and of the whole macro in the same CI
run, each SIGNOFF PASS. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
typical figures beside these, PSRR, load current, the largest wire, the power-down rows at
each corner and the comparison with the published design.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| dc_gain | >= 80 dB | 83.19 dB (88.57 at tt) | ss_hot, 100 pF | extracted bias and core | met |
| ugf_slow | >= 300 kHz | 688.1 kHz | ss_cold, 500 pF | extracted bias and core | met |
| phase_margin | >= 55 deg | 65.93 deg | ff_hot, 500 pF | extracted bias and core | met |
| gain_margin | >= 10 dB | 36.56 dB | ff_cold, 100 pF | extracted bias and core | met |
| stability_step | <= 1 % | 1.2e-05 % | ss_cold, 500 pF | extracted bias and core | met |
| noise_100k | <= 40 nV/rtHz | 33.50 nV/rtHz (26.34 at tt) | ss_hot | extracted bias and core | met |
| offset_sigma | <= 4 mV | 0.95 mV | tt, 30 samples | extracted bias and core | met |
| settling | <= 6 us (stretch 4 us) | 1.15 us | ss_cold | extracted bias and core | met |
| function_tt | <= 1 mV | 0.0866 mV | tt, ref 0.63 V | extracted bias and core | met |
| function | <= 1 mV | 0.296 mV | ss_hot, ref 0.63 V | extracted bias and core | met |
| startup | <= 50 us | 31.11 us | ss_cold, 10 us ramp | extracted bias and core | met |
| startup_off | <= 1 % | 3.7e-05 % | ff_hot, 10 us ramp | extracted bias and core | met |
| supply_current | <= 400 uA | 241.8 uA | tt | extracted bias and core | met |
| model_ugf | <= 15 % | 0.82 % | ff_hot | model against extracted bias and core | met |
| output_noise_model (stretch) | <= 50 uVrms | 30.41 uVrms | ss_hot | model | met |
| phase_margin_high_drive | >= 55 deg | 63.35 deg | ff_hot, 2 nF, 25 Ohm | extracted bias and core | met |
| gain_margin_high_drive | >= 10 dB | 31.48 dB | ff_cold, 500 pF, 1 Ohm | extracted bias and core | met |
| function_high_drive | <= 1 mV | 0.292 mV | ss_hot, 2 nF, 25 Ohm, ref 0.63 V | extracted bias and core | met |
| supply_current_high_drive | <= 400 uA | 366.9 uA | tt | extracted bias and core | met |
| own_lu_b | <= 20 um | 9.525 um | drawn macro | drawn macro, own script | met |
| own_wide_space | >= 0 um | 0.070 um | drawn macro, Metal3 in the core | drawn macro, own script | met |
| psrr_min (project) | >= 40 dB | 45.37 dB (45.64 at tt) | ss_cold | extracted bias and core | met |
| inner_phase_margin (project) | >= 55 deg | 62.87 deg | ff_cold, 100 pF, 1 Ohm | extracted bias and core | met |
| inner_gain_margin (project) | >= 10 dB | 21.95 dB | ff_cold, 100 pF, 1 Ohm | extracted bias and core | met |
| short_wire_phase_margin (project) | >= 55 deg | 82.06 deg | ff_hot, 500 pF, 1 Ohm | extracted bias and core | met |
| short_wire_gain_margin (project) | >= 10 dB | 28.72 dB | ff_cold, 100 pF, 1 Ohm | extracted bias and core | met |
| short_wire_step (project) | <= 1 % | 1.3e-05 % | ss_cold, 500 pF, 1 Ohm | extracted bias and core | met |
| short_wire_settling (project) | <= 6 us | 1.61 us | ss_cold, 1 Ohm | extracted bias and core | met |
| supply_current_corners (project) | <= 400 uA | 380.1 uA | ff_hot | extracted bias and core | met |
| v1_window (project) | 0.4 to 0.6 V | 0.441 to 0.554 V | ff_cold, ref 0.65 V; ss_hot, ref 0.55 V | extracted bias and core | met |
| saturation (project) | >= 50 mV | 54.72 mV | ss_hot, ref 0.55 V | extracted bias and core | met |
| saturation_supply (project) | >= 50 mV | 54.72 mV | ss_hot, 1.08 V, ref 0.55 V | extracted bias and core | met |
| saturation_crossings (project) | >= 50 mV | 51.98 mV | ss, bcs, 1.08 V, 105 C, ref 0.55 V, on XM6B (of forty crossings) | extracted bias and core | met |
| dc_gain_crossings (project) | >= 80 dB | 81.75 dB | ss, bcs, 1.08 V, 105 C (of forty crossings) | extracted bias and core | met |
| op_error (project) | <= 1 mV | 0.301 mV | ss_hot, ref 0.65 V | extracted bias and core | met |
| kick_error (project) | <= 36 uV | 6.06 uV | ss_cold | model | met |
| kick_match (project) | <= 50 % | 3.73 % | ss_hot | model against extracted bias and core | met |
| model_wake (project) | <= 20 % | 0.030 % | ss_hot | model against extracted bias and core | met |
| note_stable (project) | 0 poles | 0 | every corner | design note | met |
| note_buffer_ratio (project) | >= 2 | 2.65 | ff_cold | operating point of the extracted bias and core | met |
| note_ugf (project) | 0.9 to 1.1 | 0.9911 | ss_cold | design note against extracted bias and core | met |
| note_phase_margin (project) | -5 to 5 deg | 0.05 deg | ff_cold | design note against extracted bias and core | met |
| inner_phase_margin_high_drive (project) | >= 55 deg | 62.15 deg | ff_cold, 500 pF, 1 Ohm | extracted bias and core | met |
| inner_gain_margin_high_drive (project) | >= 10 dB | 32.01 dB | ff_cold, 500 pF, 1 Ohm | extracted bias and core | met |
| stability_step_high_drive (project) | <= 1 % | 1.2e-05 % | ss_cold, 2 nF, 25 Ohm | extracted bias and core | met |
| settling_high_drive (project) | <= 6 us | 1.32 us | ss_cold, 2 nF, 25 Ohm | extracted bias and core | met |
| startup_high_drive (project) | <= 50 us | 32.06 us | ss_cold, 2 nF, 10 us ramp | extracted bias and core | met |
| startup_off_high_drive (project) | <= 1 % | 3.7e-05 % | ff_hot, 2 nF, 10 us ramp | extracted bias and core | met |
| saturation_high_drive (project) | >= 50 mV | 54.72 mV | ss_hot, 1.08 V, ref 0.55 V | extracted bias and core | met |
| saturation_crossings_high_drive (project) | >= 50 mV | 51.73 mV | ff, wcs, 1.08 V, 105 C, ref 0.65 V, on XM5A (of forty crossings) | extracted bias and core | met |
| dc_gain_crossings_high_drive (project) | >= 80 dB | 81.81 dB | ss, bcs, 1.08 V, 105 C, 2 nF, 25 Ohm (of forty crossings) | extracted bias and core | met |
| mode_change_deviation (project) | <= 1 mV | 0.58 mV | ff_hot, 500 pF, 1 us edge | extracted bias and core | met |
| mode_change_recovery (project) | <= 6 us | 0.49 us | ff_hot, 500 pF, 1 us edge | extracted bias and core | met |
| model_ugf_high_drive (project) | <= 15 % | 1.15 % | ss_cold, 2 nF, 25 Ohm | model against extracted bias and core | met |
| kick_error_high_drive (project) | <= 36 uV | 1.14 uV | ss_cold, 2 nF, 25 Ohm | model | met |
| kick_match_high_drive (project) | <= 50 % | 3.71 % | ss_cold, 2 nF, 25 Ohm | model against extracted bias and core | met |
| model_wake_high_drive (project) | <= 20 % | 0.039 % | ss_hot, 2 nF, 25 Ohm | model against extracted bias and core | met |
| note_stable_high_drive (project) | 0 poles | 0 | every corner | design note | met |
| note_ugf_high_drive (project) | 0.9 to 1.1 | 0.9911 | ss_cold, 2 nF, 25 Ohm | design note against extracted bias and core | met |
| note_phase_margin_high_drive (project) | -5 to 5 deg | 0.07 deg | ff_cold, 2 nF, 25 Ohm | design note against extracted bias and core | met |
| note_output_gm_high_drive (project) | 2.7 to 3.3 | 2.90 | ss_hot | operating point of the extracted bias and core | met |
| power_down_current (project) | <= 2 uA | 1.06 uA (18.1 nA at tt) | ff_hot, 500 pF, 10 ns edge | extracted bias and core | met |
| power_down_current_tt (project) | <= 100 nA | 18.1 nA | tt, 500 pF, 10 ns edge | extracted bias and core | met |
| wake_time (project) | <= 50 us | 35.31 us | ss_cold, 500 pF, 1 us edge | extracted bias and core | met |
| sleep_edge (project) | <= 5 mV | 1.39 mV | ff_hot, 100 pF, 1 us edge | extracted bias and core | met |
| wake_held (project) | <= 10 mV | 5.31 mV | tt, 100 pF, 1 us edge | extracted bias and core | met |
| start_peak_wake (project) | <= 30 mV | 13.33 mV | ff_hot, 500 pF, 10 ns edge | extracted bias and core | met |
| start_peak_held (project) | <= 30 mV | 7.53 mV | ff_hot, 100 pF, 1 us edge | extracted bias and core | met |
| power_down_current_high_drive (project) | <= 2 uA | 1.07 uA | ff_hot, 2 nF, 25 Ohm, 10 ns edge | extracted bias and core | met |
| power_down_current_tt_high_drive (project) | <= 100 nA | 18.1 nA | tt, 2 nF, 25 Ohm, 10 ns edge | extracted bias and core | met |
| wake_time_high_drive (project) | <= 50 us | 36.25 us | ss_cold, 2 nF, 25 Ohm, 1 us edge | extracted bias and core | met |
| sleep_edge_high_drive (project) | <= 5 mV | 0.237 mV | ss_hot, 500 pF, 25 Ohm, 1 us edge | extracted bias and core | met |
| wake_held_high_drive (project) | <= 10 mV | 5.34 mV | tt, 500 pF, 25 Ohm, 1 us edge | extracted bias and core | met |
| start_peak_wake_high_drive (project) | <= 30 mV | 13.78 mV | ff_hot, 2 nF, 25 Ohm, 10 ns edge | extracted bias and core | met |
| start_peak_held_high_drive (project) | <= 30 mV | 5.97 mV | ff_hot, 500 pF, 25 Ohm, 1 us edge | extracted bias and core | met |
| start_peak (project) | <= 30 mV | 12.29 mV | ff_hot, 500 pF, 10 us ramp | extracted bias and core | met |
| start_peak_high_drive (project) | <= 30 mV | 12.95 mV | ff_hot, 2 nF, 25 Ohm, 10 us ramp | extracted bias and core | met |
| bias_startup | <= 50 us | 47.24 us | ss_cold, 10 us ramp | extracted bias, schematic core | met |
| bias_startup_off | <= 1 % | 3.7e-05 % | ff_hot, 10 us ramp | extracted bias, schematic core | met |
| function (macro) | <= 1 mV | 0.296 mV | ss_hot, ref 0.63 V | flat extraction of the whole macro | met |

The 300-sample offset run, `make offset300` (`signoff sim signoff/kutvane.toml offset --corner tt
--samples 300`, outside CI, 6 min 20 s on 8 cores), gave a sigma of 1.06 mV at tt on the
extracted bias and core of this design, from -3.24 to 4.09 mV. Before the second pair was drawn
it gave 1.15 mV on the extracted core with the schematic bias. The 30-sample sigma reads 0.95 mV
in the CI run. Before power-down was added it read 1.05 mV on the extracted bias and core,
1.08 mV with the schematic bias, and 1.21 mV before the second pair. The offset deck's time
step did not move it (1.08 mV with the earlier 20 ns step, `signoff sim signoff/kutvane.toml
offset --samples 30` on a copy), so those changes came with the added and drawn devices, which
take mismatch draws of their own under the same fixed seeds.

## Quick start

On a fresh machine with the tools below, from the clone's root:

```
make sim
bash .ci/run
```

The first builds the two cells' GDS and runs the offset bench on the extracted bias and core
at tt. The second installs make, numpy and pytest (as root) and runs `make check`, everything
that CI runs.

## Supply rejection

The clients are ADCs on a processor's core rail, whose ripple is largest between 10 kHz and
a few MHz. The current buffer of the compensation is therefore the output-side NMOS cascode
XM5A, and Cm returns into its source (cbuf), which sits at vbnc less a Vgs and follows vss.
A ripple on vdd drives no current through Cm at cbuf, and the least rejection from 10 Hz to
100 MHz is 45.37 dB (ss_cold, at 1.26 MHz) against the project's 40 dB row. Before
power-down was added it was 55.15 dB (ss_hot, at 158 kHz). The least now lies near the UGF,
at 1.1 to 1.8 MHz at every corner. On the schematic at ss_cold the least rejection is 46.6 dB, against 56.5 dB on the design
before power-down. With the Miller switch's gates on a quiet 1.08 V source it reads 49.4 dB, so
the switch, whose gates sit at vdd through their driver, costs about 3 dB. Removing the v1
floor or the source switch of M14 moves it by under 0.2 dB, and the rest has not been traced
(`signoff sim signoff/kutvane.toml psrr --schematic --corner ss_cold` on scratch copies of
the schematic).

On the source of the PMOS cascode, where Cm returned before, the
node followed vdd, every ripple drove
j w Cm dVdd into v1, and the rejection equalled the loop gain: 18.6 dB at 100 kHz and about
1 dB near the UGF ("Design failures", section "Supply rejection lost through the
current-buffer node"). The loop's polarity is the same either way, because a current pushed
into the source of XM5A takes as much less from v1 as one pushed into the PMOS cascode's
source gave to it.

The move puts that path on vss. A ripple on the buffer's vss alone, with vdd, the reference
and the load on a quiet ground, is rejected by 17.2 to 22.7 dB at 100 kHz and by 0.68 to
0.86 dB at its least near 1.3 to 1.8 MHz. No row holds it, and the buffer relies on the
condition of use above.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vdd, 100 kHz | 57.5 dB | 55.3 dB | 54.6 dB | 62.1 dB | 58.9 dB |
| vdd, least (row psrr_min) | 45.6 dB | 45.4 dB | 47.5 dB | 51.6 dB | 55.0 dB |
| vss, 100 kHz | 19.9 dB | 17.2 dB | 17.4 dB | 22.7 dB | 22.2 dB |
| vss, least | 0.76 dB | 0.68 dB | 0.74 dB | 0.86 dB | 0.80 dB |

Figures from `signoff run signoff/kutvane.toml` in the CI run of "Results" (bench psrr,
extracted bias and core, unity gain into 500 pF through 100 Ohm). The plot, vdd solid and vss
dashed at the five corners, is from `signoff sim signoff/kutvane.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` (`make plots`) on the design before power-down was added,
where ss_hot was the worst corner for vdd and the least rejection lay between 126 and
355 kHz. It has not been redrawn.

![supply rejection](doc/psrr.png)

## Stage 1 at every crossing

The NMOS cascode mirror under v1 is a level-shifted wide-swing mirror. The drain of the
diode-side cascode (node mirror) sits a resistor drop (XRS, 178 kOhm) above the mirror gates
(node gate), so both diode-side devices keep their saturation margin where Vgs of XM6 is
smaller than their two saturation voltages, hot and fast. The drop is drawn by XMSG, a
1.2u/1u diode on gate, and XMSA copies it beside XM6A, so both sides of the mirror match.
XMSG is shorter than XM6, so at the same Vgs it runs in weaker inversion and keeps its own
margin where Vgs of XM6 is lowest (ff, wcs, 105 C). XCS (4 pF) bypasses XRS: without it the
mirror's own loop peaks, and the outer gain margin at tt into 100 pF with 1 Ohm falls from
24.3 to 14.8 dB (`signoff sim signoff/kutvane.toml ac --corner tt --schematic`, with and
without XCS, on the design before the crossings work). The cascode bias vbnc comes from a
short-channel replica of the cascode on 20 kOhm of rppd in the bias generator.

v1 sits at the Vgs of M10, which follows the NMOS threshold and the bias current, while the
PMOS stack above it and the NMOS stack below it need only their saturation voltages. At
105 C and 1.08 V, with the resistor corner opposite to the process corner, that left too
little room. The fold sources XM3 therefore run at a third of their first density (255u/3u
in 15 um fingers), which takes 65 mV off their Vdsat at ss and 105 C at the same current and
noise, the PMOS cascode bias adds the Vsg of a 0.13 um replica to the xrshift drop so the
fold sources keep their margin cold and the cascodes theirs hot, and the stage-2 unit (M10,
M11, M14, Md) uses 0.42 um fingers to set v1 between the two stacks. Why earlier forms of
the mirror failed is in "Design failures", sections "Mirror headroom at the hot and fast
corners" and "Mirror margins at both resistor ends".

The crossings bench (benches/crossings.py) checks this at the forty crossings that the
specification's ranges allow: process tt, ss, ff, sf and fs, resistors and capacitors wcs or
bcs with any process, 1.08 and 1.32 V, -20 and 105 C. signoff runs it once, on the typical
header. For each point it writes a header with the kit's library sections swapped and the
supply and temperature set, runs the op bench's circuit at both ends of the settling step
and the ac bench's circuit into 500 pF, spreads the 120 simulations over eight workers, and
prints the smallest saturation margin and the lowest DC gain, with where each occurred in
its log.

## Second drive setting

A static pin selects the drive setting. It is driven from logic on vdd and is not changed
while a client converts.

| high_drive | load | wire from out to the sensed load | output stage |
|---|---|---|---|
| 0 (base setting) | 100 to 500 pF | at most 100 Ohm | XM13 and XM14, four units each |
| 1 (high drive) | 500 pF to 2 nF | at most 25 Ohm at every load | XM13X and XM14X (eight units each) join, three times gm3 |

Into 2 nF the wire's pole, 1 / (2 pi Rwire CL), falls under the crossover at 100 Ohm, and the
output pole moves down with gm_out / CL. The 25 Ohm limit keeps the wire pole where the
base setting has it at 500 pF and 100 Ohm, and the second pair of eight M12 units (XM13X, on
m12) and eight M10 units (XM14X, on v1) keeps the output pole there, with gmf = gm3 in both
settings. The pair joins through switches in its sources: XMSU (PMOS, 120u/0.13u) to vdd,
gated by the complement drive_b from a small inverter, and XMSD (NMOS, 40u/0.13u) to vss,
gated by high_drive. An off pair floats only its own source nodes, so it neither drives nor
loads the net. The short switches have the kit's highest threshold, which keeps the off
leakage low: 0.37 uA on the PMOS side and 0.11 uA on the NMOS side at ff_hot, which the loop
absorbs. In a 100 mV step into 2 nF at ss_hot the pair's peak currents of 374 uA and 322 uA
drop 9.1 mV and 7.2 mV across the switches. (Leakage and drops from probes added to a copy of
the settle deck, `signoff sim signoff/kutvane.toml settle --schematic` at ff_hot in the base
setting and ss_hot in high drive; not a row.)

The off pair's gates stay on m12 and v1, so they load the base setting's inner loop. At its
worst (ff_cold, 100 pF, 1 Ohm, extracted bias and core) the base inner loop reads
62.87 degrees and 21.95 dB in the run of "Results", and read 65.08 degrees and 22.12 dB
before power-down was added. On the extracted core with the schematic bias it read
65.11 degrees and 22.08 dB with the pair drawn, against 68.27 degrees and 24.06 dB before
the pair was drawn (the same ac bench, `signoff run signoff/kutvane.toml`, before and after).
In high drive the idle current is 366.9 uA at tt against the specification's 400 uA (run of
"Results"), and it was 575.3 uA at ff_hot on the design before power-down (`signoff sim
signoff/kutvane.toml supply --at high_drive=1`). The specification sets the current at
typical only. The datasheet gives both settings at every corner.

Changing high_drive while the buffer holds 0.6 V, with 10 ns or 1 us edges, moves the
sensed net by 0.58 mV at most (ff_hot, 500 pF, 25 Ohm, 1 us edge), and the net is back within
0.1 % of the reference 0.49 us after the change at most, in the same case (benches/mode.sp,
rows mode_change_deviation and mode_change_recovery, run of "Results").

![open loop into 2 nF](doc/bode_high_drive.png)

The open loop in high drive into 2 nF through 25 Ohm at tt and ff_hot, from `signoff sim
signoff/kutvane_core.toml ac --corner tt,ff_hot --at high_drive=1 --at cload=2n --at
rwire=25` on the extracted core (`make plots`), drawn on the design before power-down was
added.

## Power-down

With en at 0 the bias holds its beta multiplier off, the core clamps v1 and v2 to vss and m12
to vdd, both output pairs are off whatever high_drive is, and out is high-impedance. The
Miller switch, two halves in series (XMcm1 and XMcm2) between cbuf and Cm, opens, so Cm keeps
its charge while cbuf falls and the net keeps its level through a short sleep.

When en rises the bias restarts as at power-up, and a timer charged by a current that follows
the bias holds the core off for 18 to 35 us. Meanwhile XMpark joins v1 to v2, which puts both
at their running levels, M14 is held off by its source switch, and each switched source of
the pairs is taken to the far rail so that the off devices do not leak the held net away. The
output pair then starts balanced and the Miller switch closes between two nodes at one level.
A net far below the reference is slewed up as at power-up, and a floor on v1 (XMfloor) keeps
the loop from winding up. The floor removed the overshoot of about 80 mV that a power-up had
before ("Design failures", section "Power-up overshoot of the net"). Why the earlier forms of
the wake failed is in the sections of "Design failures" that follow that one.

The sleep bench (benches/sleep.sp) runs 170 us: en rises at 60 us with the net at 0 V, falls
at 105 us while the buffer holds the reference, and rises again at 125 us, with 10 ns and 1 us
edges through 1 kOhm at both loads of each setting. Its figures are the rows power_down_current
(every corner) and power_down_current_tt, wake_time, sleep_edge, wake_held, start_peak_wake and
start_peak_held, each also in high drive. start_peak holds the net's height above the reference
after a power-up (bench startup), and model_wake holds the model's wake against the
transistors'. The datasheet gives the rows at each corner, the current into a held net and the
level at which en switches, in its section "Power-down".

## Layout

![kutvane](doc/kutvane_layout.png)

The macro is drawn by three klayout.db scripts, one a cell, with the kit's PCells and no
router or generator library. `make gds` runs all three and writes build/gds/kutvane_core.gds,
build/gds/kutvane_bias.gds, build/gds/kutvane.gds and the LEF abstract build/lef/kutvane.lef;
`make layout-png` draws the picture above (core left, bias right). The picture shows the
macro before the power-down devices were drawn and has not been redrawn.

- layout/kutvane_core.py draws the core. The input pair is ABBA over BAAB with dummies at
  the row ends, the fold sources, cascodes and mirror devices are interdigitated with end
  dummies, and the eight Cm plates sit in two rows of four with their bottom plates on one
  Metal5 sheet (cmo). Their top plates are joined on TopMetal2 as cm_top, which the two
  halves of the Miller switch (XMcm1 and XMcm2) join to the Metal4 trunk of cbuf. The second
  output pair shares its rows with its switches, and each switched source node stays on one
  Metal2 wire inside its row. The clamps, the floor on v1, the wake timer with its inverters
  and the en buffer are drawn in the core's rows.
- layout/kutvane_bias.py draws the bias with the core script's row, band and trunk
  classes. xmref sits in the middle of the four xmwide fingers, two on each side, with a
  dummy at each end, and the three PMOS units are interdigitated as A B C C B A between two
  dummies, so each device has its centroid in the middle of its row. Each band is closed
  into a ring of taps. The seven resistors are rppd serpentines of PCell pieces in series,
  so LVS and extraction read the schematic's l. The four filter capacitors stay cap_cmim, two
  70.7 um plates a line, with the bottom plates of vbn and vbnc on a vss sheet and those of
  vbp and vbpc on a vdd sheet. The devices that hold the beta multiplier off and the en
  buffer sit in the bands, and the start-up pull-up xmpull is gated by en_off. The four lines
  leave, and en enters, on Metal4 at the cell's left edge.
- layout/kutvane.py places the bias 10 um right of the core with their bottoms level, and
  only joins them with straight wires. It finds every joint by the cells' labels and the
  metal under them, and the macro's DRC and LVS judge the joins. The core's Metal4 trunks of
  the four bias lines and of en run into the gap, jog on Metal3 and enter the bias's pins on
  Metal4. A Metal2 vdd spine in the gap joins both cells' vdd spines and runs to the top edge. The
  core's vss spine continues down to a Metal2 strip along the bottom edge, which runs under
  the core and the gap to the bias's vss spine. A Metal5 column at the left edge ties the
  Miller sheet (cmo) to out. The trunks of ref, sense, out, high_drive and en run on to the
  left edge, where their ends are the pins.

MOS capacitors would be six to eight times denser than cap_cmim on every bias line, but
their gate current through the 400 kOhm filter would move each line by more than the 1 mV
the plan allows at ff_hot: 1.7 mV on vbn, 2.7 mV on vbp, 15.6 mV on vbnc and 20.6 mV on vbpc
for 15 pF sized at the line's own voltage (`signoff sim signoff/kutvane_bias.toml moscap
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, benches/moscap.sp, extracted bias before
power-down was added). The plates therefore stay MIM. The core's own gates on vbp (XM3A, XM3B and XM9) already move it by
3.6 mV at ff_hot in the same bench; every row includes that, because the kit's models carry
the gate current.

The macro's pins, from its LEF:

| pin | direction | LEF layer | place on the edge |
|---|---|---|---|
| vdd | inout, power | Metal2 | top, 2 um wide |
| vss | inout, ground | Metal2 | bottom, a 2 um strip under the core, on to the bias's vss spine (x = 1.35 to 314.85 um) |
| ref | input | Metal4 | left, 0.4 um wide |
| sense | input | Metal4 | left, 0.4 um wide |
| out | output | Metal4 | left, 1 um wide for 2 mA |
| high_drive | input | Metal4 | left, 0.4 um wide |
| en | input | Metal4 | left, 0.4 um wide |

Every metal, Metal1 to TopMetal2, is obstruction over the whole outline of the macro, cut
away only around the pins by the kit's spacing. The macro configuration's LEF check passed on
this LEF (`signoff run signoff/kutvane_macro.toml` on commit 8215890, verdict "SIGNOFF PASS
kutvane_macro").

Four configurations judge the drawn design, each SIGNOFF PASS in the CI run of "Results",
which also gives the areas:

| configuration | kind | holds | area |
|---|---|---|---|
| signoff/kutvane.toml | models | every row of the buffer, on the extracted bias and core joined by spice/kutvane.spice, so the ac bench can still break the inner loop at the core's cmo port | |
| signoff/kutvane_core.toml | analog | DRC, LVS and extraction of the core, and phase_margin on it with the schematic bias | 90,992 um2 (298.53 by 304.80 um) |
| signoff/kutvane_bias.toml | analog | DRC, LVS and extraction of the bias, and its start-up rows on it with the schematic core as its load | 90,882 um2 (292.60 by 310.60 um) |
| signoff/kutvane_macro.toml | analog | DRC, LVS and the LEF check of the whole macro, and the function row on its flat extraction | 188,928 um2 (602.45 by 313.60 um) |

The kit's deck checks LU.b and the wide-metal spacing more weakly than the specification
states them: it flags an N+ area only where the whole polygon misses the sized tie, and it
passed a 0.21 um notch inside one Metal1 polygon. layout/rules.py therefore measures both
rules on the drawn GDS as stated, and the rules bench (benches/rules.py, which builds the
core, the bias and the macro itself) prints the figures for rows own_lu_b and
own_wide_space over the whole macro. The farthest N+ lies 9.525 um from a tie, in the core,
and the smallest space beside a wide line is 0.310 um of Metal3 in the core against 0.24 um
(`signoff run signoff/kutvane.toml`, bench rules, in the run of "Results").

## Planted faults

| fault | file | caught by |
|---|---|---|
| vbnc replica drawn at the cascode length (0.5 um instead of 0.18 um), in schematic and bias layout, so the mirror devices lose about 0.1 V of Vds | tests/faults/replica_length.patch | row saturation, signoff/kutvane.toml |
| push device XM13 drawn as one M12 unit where four belong, in schematic and layout | tests/faults/single_push_unit.patch | row kick_error (the model's figure), signoff/kutvane.toml |
| Miller capacitor turned over: bottom plates on cbuf, top plates on cmo | tests/faults/miller_turned_over.patch | LVS, signoff/kutvane_core.toml |
| Cm returned into the source of the PMOS cascode XM4A (fold_a) instead of the NMOS cascode XM5A, in schematic and layout | tests/faults/miller_on_pmos_cascode.patch | row psrr_min, signoff/kutvane.toml |
| the ptap1 under the upper rail of the two upper NMOS bands of the core left out, so part of the top band's N+ lies 29.6 um from a tie | tests/faults/missing_substrate_tie.patch | row own_lu_b, signoff/kutvane.toml; the kit's deck passes this layout (`signoff run signoff/kutvane_core.toml --only drc` on a patched copy) |
| the PMOS source switch XMSU gated by high_drive instead of its complement drive_b, in schematic and layout, so the push half of the second pair is off in high drive | tests/faults/push_switch_gate.patch | row phase_margin_high_drive, signoff/kutvane.toml |
| the vbpc filter plates of the bias drawn over the vss sheet instead of the vdd sheet, a wrong rail in the bias script's device table | tests/faults/filter_plate_rail.patch | LVS, signoff/kutvane_bias.toml |
| ref and sense taken from the core's inn and inp, the inputs exchanged in the macro script's port table | tests/faults/inputs_exchanged.patch | LVS, signoff/kutvane_macro.toml |
| the start-up pull-up xmpull of the bias gated by vss, as before power-down was added, instead of en_off, in schematic and layout, so in sleep it pours its current into the start_gate clamp | tests/faults/pull_up_on_vss.patch | row power_down_current_tt, signoff/kutvane.toml |

In the CI run of "Results" the faults check of `signoff run signoff/kutvane.toml` reads
-58.48 mV of saturation margin at ss_hot with the long replica, 99.69 uV of kick error at
ff_hot with one push unit (three of the five corners over 36 uV), 33.12 um of tie reach with
the tie left out, 8.06 dB of least supply rejection at ff_hot with Cm on the PMOS cascode
(all five corners under 40 dB), 50.61 degrees of phase margin at ff_hot into 2 nF through
25 Ohm with the push switch on the wrong gate (two of twenty cases under 55 degrees), and
209.7 nA of power-down current at tt with the pull-up gated by vss (all four cases over
100 nA). The turned-over capacitor, the plate on the wrong rail and the exchanged inputs
fail LVS in the configurations of the core, the bias and the macro. Patched copies with Cm
on the PMOS cascode, and with the push switch on high_drive, passed DRC and LVS on the design
before power-down (`signoff run signoff/kutvane_core.toml --only drc,lvs` on each copy), so
only their rows see those slips. The plate on the wrong rail still filters its line and
passes DRC, and the exchanged inputs leave every net of the macro in one piece, so only LVS sees either of them.

## Verilog-A model

model/kutvane.va is the buffer for system simulation: the open loop as a dominant pole with
rise and fall slew limits, an inner pole pair with its damping and two left-half-plane
zeros, the offset, white and flicker input noise, the supply current, and an output
resistance that the wire and the shared net load. Its last pin is en: at 0 the output is
high-impedance and the supply draws the power-down current, and after en rises a timer state
holds the output off for the fitted wake delay while the loop's states follow the net. `make
osdi` compiles it with OpenVAF into build/osdi/kutvane.osdi. The model bench
(benches/model.py, fitting code in model/fit.py) runs the transistor buffer at the corner
that signoff gives, fits every parameter from those runs, runs the model on the same benches
and prints ugf_error_pct, out_noise_uvrms, the kick figures and wake_match_pct, the model's
wake from 0 V against the transistors'. It fits a card in each drive setting: the kick train
is 1 ms of 1 pC kicks at up to 1 MHz into 500 pF through 100 Ohm in the base setting, and
into 2 nF through 25 Ohm in high drive. The datasheet gives the fitted card at tt and how to
use it.

## Design note

design/note.py recomputes the paper's equations (4) to (9) and the gm3 that each load needs,
and solves the nodal model of both loops (design/smallsignal.py, with C1 and R1 at v1, cbuf,
the stage-2 and M12 poles, the mirror and the wire), all from ngspice operating-point values
of the extracted core at each corner, in each drive setting. Its bench (benches/note.py)
finds each device by the nets on its terminals, counts the second pair through its switches
in high drive, and sets the predictions against the .ac; doc/design_note.rst holds
the equations, the reasons for the choices and the tables of prediction against .ac at the
five corners. `make model` and `make sweep` still run the nodal model at its design point,
as it sized the compensation ("Design failures", section "Inner loop unstable without a
damped pole at v1").

## Tools

- `signoff` judges the design: it runs the benches at every corner and holds each figure to
  the locked limits. It is a tool this project needs and does not carry. Only a last line
  of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF for the
  Verilog-A model, Python 3 with numpy and pytest, make, and KLayout's Python module
  (`$PYTHON_EXE`, or /opt/eda/bin/python3) for the layout script. signoff runs KLayout's DRC
  deck, Magic and netgen itself. The plots (`make plots`, outside CI) need matplotlib, which the target installs with pip when it is missing.

## Commands

- `make sim`: the whole buffer at typical, the offset bench at tt, printing out less ref at
  0.6 V.
- `make gds`: the GDS of the core, the bias and the macro, and the macro's LEF
  (build/gds/kutvane_core.gds, kutvane_bias.gds, kutvane.gds and build/lef/kutvane.lef);
  `make macro` builds the macro's GDS and LEF alone, and `make layout-png` draws the macro.
- `make osdi`: the Verilog-A model compiled by OpenVAF.
- `make note`: the design note at the five corners in both drive settings, and its tables in
  doc/design_note.rst.
- `make plots`: the datasheet's plots, each from its own `signoff sim` run.
- `make offset300`: 300 fixed-seed mismatch samples of the offset at tt, outside CI.
- `make check`: everything CI runs: the tests, the nodal model at its chosen point, the GDS,
  the compiled model, the pending list, and `signoff run` of the four configurations whole,
  signoff/kutvane.toml, kutvane_core.toml, kutvane_bias.toml and kutvane_macro.toml.

`.ci/run` installs what is needed and runs `make check`. In a clean clone of commit db376ef,
with the shared lock beside it, on 8 cores, it took 26 min 46 s: the tools, the tests, the
nodal model, the GDS and the compiled model in about 32 s, signoff/kutvane.toml in about
25 min (spec 1256 s over both drive settings, the six planted faults 239 s, verdict "SIGNOFF
PASS kutvane"), and the configurations of the core, the bias and the macro in about 78 s
together (verdicts "SIGNOFF PASS kutvane_core", "SIGNOFF PASS kutvane_bias" and "SIGNOFF
PASS kutvane_macro"). A second clean clone, of commit 7dbdb2a, which differs only in its
documents and one schematic comment, took 28 min 25 s (spec 1339 s, faults 255 s), with the same
four verdicts. CI aims at 30 minutes on 8 cores, and those two runs held it, with less than 2
minutes to spare in the slower. A clean clone of commit 363409c, whose circuit and decks are
those of db376ef (one helper of the post scripts, the documents and the LEF writer differ),
took 44 min 14 s (spec 2080 s, faults 396 s, the steps of the other three configurations about 180 s in all),
with the same four verdicts: the spec and fault groups took 1.66 times as long as in the
first run and the other three configurations 2.3 times, and the cause was not traced.
Before power-down was added the same run took 18 min 32 s, with a spec group of 809 s and
five faults in 194 s. With the schematic bias the spec group took 540 s. Every simulation now carries the extracted bias,
and the settle bench at three corners took 70 s against 48 s on a scratch copy of the
configuration without the bias's layout (`signoff sim settle --corner tt,ss_cold,ss_hot`).
Running the four configurations at once took 1078 s against 1077 s one after the other in an
earlier clean run, so they run one after the other.

The print step of a transient also bounds ngspice's largest time step, so the decks that only
settle to DC (op, follower, offset, supply, start-up) print at 200 ns, and so do the mode
deck, the sleep deck, which runs 170 us, and the model bench's wake. The model bench's
transistor transient prints at 10 ns. When the DC decks moved to 200 ns from 20 or 50 ns,
and that transient to 10 ns from 2 ns, each was rerun once on a copy at one corner, on the
design before power-down: the start-up time moved by 0.11 us (ss_cold, 10 us ramp), the
output error, idle current and saturation margin by less than 0.01 %, and kick_match by 0.003
points. The mode deck and the model bench's wake printed at 20 ns before, and the sleep deck
took steps of 50 ns at most. At 200 ns they give the same figures to 0.03 mV in a third of the
time.

## Layout of the repository

- spice/: one hand-written block a file, each size with its reason beside the device.
- benches/: plain ngspice decks, one a bench; measure.py and datasheet.py, which read what
  the decks write and print the figures; and the command benches op.py (operating point),
  crossings.py (the forty crossings), rules.py (the project's own rule measurement),
  startup.py (start-up of the buffer, or of the bias alone), model.py (model fit and kicks)
  and note.py (design note).
- model/: the Verilog-A model and the code that fits it.
- layout/: the layout scripts of the core, the bias and the macro (with its LEF), the script
  that draws the picture, and rules.py, which measures LU.b and the wide-metal spacing on a
  GDS.
- design/: the design note and its nodal model.
- signoff/: the four configurations, the locked limits (equal copies) and the pending list.
- tests/: tests of the fit, the note, the nodal model, the measurements (supply rejection,
  start-up and sleep among them), the crossings
  header swap and the rule script; tests/cases holds the inputs they read and tests/faults
  the planted faults. One case is a listed miss (an expected failure that does not fail
  CI): as first stated, a 60 um N+ strip with a tie at each end was to read under 20 um, but
  its middle lies 32 um from both ties, which the script reads and another case holds.
- doc/: the datasheet, the design note, design failures, the design review, the plots and
  the script that draws them.
