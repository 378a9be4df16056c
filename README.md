# Kutvane

Kutvane is a low-noise 0.6 V reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V core rail, -20 to 105 C junction). In unity gain it drives a
0.57 to 0.63 V reference onto a shared net of 100 to 500 pF of decoupling, which feeds the
thermal and voltage-monitor ADCs across the die. A static pin, high_drive, selects a second
drive setting for 500 pF to 2 nF. The amplifier is a three-stage reversed
single active Miller compensation (RSAMC) design with one Miller capacitor, after "A Novel
Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar, Yavari,
Raissi), moved from its published 1.5 V supply onto the 1.2 V rail.

The circuit is on transistors, and the core (the amplifier without its bias) is drawn by one
klayout.db script, DRC-clean and LVS-matched; every row runs on the extracted core with the
bias generator as a schematic. A Verilog-A model fitted at each corner serves system
simulation, a design note sets the RSAMC equations and a nodal model against the
transistors, and the datasheet is doc/datasheet.rst. The design has no logic, so there is no
RTL, Icarus bench or OpenROAD flow. What is open is listed in signoff/pending, which CI
prints.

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
```

| cell | file | ports |
|---|---|---|
| kutvane | spice/kutvane.spice | vdd vss ref sense out high_drive |
| kutvane_bias | spice/kutvane_bias.spice | vdd vss vbn vbp vbpc vbnc |
| kutvane_core | spice/kutvane_core.spice | vdd vss inp inn out cmo vbn vbp vbpc vbnc high_drive |
| kutvane_stage1 | spice/kutvane_stage1.spice | vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc |
| kutvane_stage2 | spice/kutvane_stage2.spice | vdd vss v1 v2 vbp |
| kutvane_stage3 | spice/kutvane_stage3.spice | vdd vss v1 v2 out high_drive |

Use: tie sense to out at the load, so the drop along the shared net is inside the loop,
through no more than 100 Ohm of wire from the out pin to that point in the base setting, and
no more than 25 Ohm in the high-drive setting. Every ac figure of the base setting holds to
200 Ohm, where the phase margin into 500 pF is 55.04 degrees at ff_hot, so the limit leaves
100 Ohm for the wire's spread and the vias at the load (`signoff sim signoff/kutvane.toml ac
--at rwire=200,205`, extracted core; the datasheet, section "Wire from out to the load"). The buffer's vss, the ground of
the reference and the return of the net's decoupling must be one ground, with no
current-carrying return between them. Cm returns into a node that follows vss, so a ripple
between the buffer's vss and that ground reaches the net as a vdd ripple did before the
current buffer moved (section "Supply rejection" below). cmo, the output-side plate of Cm, is
tied to out inside kutvane; it is a core port only so the ac bench can break the inner loop.

## Supply rejection

The clients are ADCs on a processor's core rail, whose ripple is largest between 10 kHz and
a few MHz. The current buffer of the compensation is therefore the output-side NMOS cascode
XM5A, and Cm returns into its source (cbuf), which sits at vbnc less a Vgs and follows vss.
A ripple on vdd drives no current through Cm, and the least rejection from 10 Hz to 100 MHz
is 55.07 dB (ss_hot, at 178 kHz) against the project's 40 dB row. On the source of the
PMOS cascode, where Cm returned before, the node followed vdd, every ripple drove
j w Cm dVdd into v1, and the rejection equalled the loop gain: 18.6 dB at 100 kHz and about
1 dB near the UGF ("Design failures", section "Supply rejection lost through the
current-buffer node"). The loop's polarity is the same either way, because a current pushed
into the source of XM5A takes as much less from v1 as one pushed into the PMOS cascode's
source gave to it.

The move puts that path on vss. A ripple on the buffer's vss alone, with vdd, the reference
and the load on a quiet ground, is rejected by 17.2 to 22.8 dB at 100 kHz and by 0.63 to
0.79 dB at its least near 1.1 to 1.8 MHz. No row holds it, and the buffer relies on the
condition of use above.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vdd, 100 kHz | 58.0 dB | 56.6 dB | 55.1 dB | 61.1 dB | 57.8 dB |
| vdd, least (row psrr_min) | 57.8 dB | 56.5 dB | 55.1 dB | 60.8 dB | 57.4 dB |
| vss, 100 kHz | 20.0 dB | 17.2 dB | 17.4 dB | 22.8 dB | 22.3 dB |
| vss, least | 0.71 dB | 0.63 dB | 0.64 dB | 0.79 dB | 0.70 dB |

Figures from `signoff run signoff/kutvane.toml` (bench psrr, extracted core with the
schematic bias, unity gain into 500 pF through 100 Ohm). The plot, vdd solid and vss dashed
at the five corners, is from `signoff sim signoff/kutvane.toml psrr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` (`make plots`); ss_hot is the worst corner for vdd.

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
worst (ff_cold, 100 pF, 1 Ohm, extracted core) the base inner loop reads 65.11 degrees and
22.08 dB with the pair drawn, against 68.27 degrees and 24.06 dB before (the same ac bench,
`signoff run signoff/kutvane.toml`, before and after). In high drive the idle current is
368.5 uA at tt against the specification's 400 uA, and 578 uA at ff_hot; the specification
sets the current at typical only. The datasheet gives both settings at every corner.

Changing high_drive while the buffer holds 0.6 V moves the sensed net by 0.73 mV at most
(ff_hot, 500 pF, 25 Ohm), mostly the switches' charge in the first 10 to 150 ns, and the net
is back within 0.1 % of the reference after 0.11 us at most (benches/mode.sp, rows
mode_change_deviation and mode_change_recovery).

![open loop into 2 nF](doc/bode_high_drive.png)

The open loop in high drive into 2 nF through 25 Ohm at tt and ff_hot, from `signoff sim
signoff/kutvane_core.toml ac --corner tt,ff_hot --at high_drive=1 --at cload=2n --at
rwire=25` on the extracted core (`make plots`).

## Results

Run: `signoff run signoff/kutvane.toml`, with the core extracted from its layout
(capacitance only) and the bias generator as a schematic with estimated wire loads, at the
five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 105 C). The base setting has 100 Ohm from out to the
sensed load unless a row says 1 Ohm, and high drive 25 Ohm unless a row says 1 Ohm. Its
verdict is SIGNOFF PASS: every row is met and the five planted faults are caught. What the
specification still asks for, the drawn bias and the whole macro, stands in signoff/pending
as parts not built. signoff labels these rows "on the schematic", since the bias in the same
netlist is not drawn. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives typical
figures beside these, PSRR, load current, the largest wire and the comparison with the
published design.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| dc_gain | >= 80 dB | 83.03 dB (88.43 at tt) | ss_hot, 100 pF | extracted core | met |
| ugf_slow | >= 300 kHz | 686.7 kHz | ss_cold, 500 pF | extracted core | met |
| phase_margin | >= 55 deg | 64.87 deg | ff_hot, 500 pF | extracted core | met |
| gain_margin | >= 10 dB | 37.68 dB | ff_cold, 100 pF | extracted core | met |
| stability_step | <= 1 % | 1.3e-05 % | ss_cold, 500 pF | extracted core | met |
| noise_100k | <= 40 nV/rtHz | 33.47 nV/rtHz (26.31 at tt) | ss_hot | extracted core | met |
| offset_sigma | <= 4 mV | 1.08 mV | tt, 30 samples | extracted core | met |
| settling | <= 6 us (stretch 4 us) | 1.22 us | ss_cold | extracted core | met |
| function_tt | <= 1 mV | 0.0829 mV | tt, ref 0.63 V | extracted core | met |
| function | <= 1 mV | 0.288 mV | ss_hot, ref 0.63 V | extracted core | met |
| startup | <= 50 us | 24.81 us | ss_hot, 10 us ramp | extracted core | met |
| startup_off | <= 1 % | 3.6e-05 % | ff_hot, 10 us ramp | extracted core | met |
| supply_current | <= 400 uA | 242.7 uA | tt | extracted core | met |
| model_ugf | <= 15 % | 0.83 % | ss_hot | model against extracted core | met |
| output_noise_model (stretch) | <= 50 uVrms | 30.59 uVrms | ss_hot | model | met |
| phase_margin_high_drive | >= 55 deg | 62.34 deg | ff_hot, 2 nF, 25 Ohm | extracted core | met |
| gain_margin_high_drive | >= 10 dB | 32.65 dB | ff_cold, 500 pF, 1 Ohm | extracted core | met |
| function_high_drive | <= 1 mV | 0.286 mV | ss_hot, 2 nF, 25 Ohm, ref 0.63 V | extracted core | met |
| supply_current_high_drive | <= 400 uA | 368.5 uA | tt | extracted core | met |
| own_lu_b | <= 20 um | 7.77 um | drawn layout | drawn core, own script | met |
| own_wide_space | >= 0 um | 0.070 um | drawn layout, Metal3 | drawn core, own script | met |
| psrr_min (project) | >= 40 dB | 55.09 dB (57.84 at tt) | ss_hot | extracted core | met |
| inner_phase_margin (project) | >= 55 deg | 65.11 deg | ff_cold, 100 pF, 1 Ohm | extracted core | met |
| inner_gain_margin (project) | >= 10 dB | 22.08 dB | ff_cold, 100 pF, 1 Ohm | extracted core | met |
| short_wire_phase_margin (project) | >= 55 deg | 80.89 deg | ff_hot, 500 pF, 1 Ohm | extracted core | met |
| short_wire_gain_margin (project) | >= 10 dB | 29.83 dB | ff_cold, 100 pF, 1 Ohm | extracted core | met |
| short_wire_step (project) | <= 1 % | 1.3e-05 % | ss_cold, 500 pF, 1 Ohm | extracted core | met |
| short_wire_settling (project) | <= 6 us | 1.55 us | ss_cold, 1 Ohm | extracted core | met |
| supply_current_corners (project) | <= 400 uA | 381.6 uA | ff_hot | extracted core | met |
| v1_window (project) | 0.4 to 0.6 V | 0.442 to 0.554 V | ff_cold, ref 0.65 V; ss_hot, ref 0.55 V | extracted core | met |
| saturation (project) | >= 50 mV | 54.83 mV | ss_hot, ref 0.55 V | extracted core | met |
| saturation_supply (project) | >= 50 mV | 54.83 mV | ss_hot, 1.08 V, ref 0.55 V | extracted core | met |
| saturation_crossings (project) | >= 50 mV | 52.12 mV | ss, bcs, 1.08 V, 105 C, ref 0.55 V (of forty crossings) | extracted core | met |
| dc_gain_crossings (project) | >= 80 dB | 81.55 dB | ss, bcs, 1.08 V, 105 C (of forty crossings) | extracted core | met |
| op_error (project) | <= 1 mV | 0.292 mV | ss_hot, ref 0.65 V | extracted core | met |
| kick_error (project) | <= 36 uV | 4.19 uV | ss_cold | model | met |
| kick_match (project) | <= 50 % | 3.07 % | ss_cold | model against extracted core | met |
| note_stable (project) | 0 poles | 0 | every corner | design note | met |
| note_buffer_ratio (project) | >= 2 | 2.65 | ff_cold | extracted core's operating point | met |
| note_ugf (project) | 0.9 to 1.1 | 0.9916 | ss_cold | design note against extracted core | met |
| note_phase_margin (project) | -5 to 5 deg | 0.10 deg | ff_cold | design note against extracted core | met |
| inner_phase_margin_high_drive (project) | >= 55 deg | 64.29 deg | ff_cold, 500 pF, 1 Ohm | extracted core | met |
| inner_gain_margin_high_drive (project) | >= 10 dB | 33.94 dB | ss_cold, 500 pF, 1 Ohm | extracted core | met |
| stability_step_high_drive (project) | <= 1 % | 1.5e-05 % | ss_cold, 2 nF, 1 Ohm | extracted core | met |
| settling_high_drive (project) | <= 6 us | 1.52 us | ss_hot, 2 nF, 25 Ohm | extracted core | met |
| startup_high_drive (project) | <= 50 us | 24.80 us | ss_hot, 2 nF, 10 us ramp | extracted core | met |
| startup_off_high_drive (project) | <= 1 % | 3.6e-05 % | ff_hot, 2 nF, 10 us ramp | extracted core | met |
| saturation_high_drive (project) | >= 50 mV | 54.83 mV | ss_hot, 1.08 V, ref 0.55 V | extracted core | met |
| saturation_crossings_high_drive (project) | >= 50 mV | 52.06 mV | of forty crossings | extracted core | met |
| dc_gain_crossings_high_drive (project) | >= 80 dB | 81.71 dB | of forty crossings, 2 nF, 25 Ohm | extracted core | met |
| mode_change_deviation (project) | <= 1 mV | 0.73 mV | ff_hot, 500 pF | extracted core | met |
| mode_change_recovery (project) | <= 6 us | 0.11 us | ss_hot, 500 pF | extracted core | met |
| model_ugf_high_drive (project) | <= 15 % | 1.14 % | ss_cold, 2 nF, 25 Ohm | model against extracted core | met |
| kick_error_high_drive (project) | <= 36 uV | 1.12 uV | tt, 2 nF, 25 Ohm | model | met |
| kick_match_high_drive (project) | <= 50 % | 3.48 % | ss_cold, 2 nF, 25 Ohm | model against extracted core | met |
| note_stable_high_drive (project) | 0 poles | 0 | every corner | design note | met |
| note_ugf_high_drive (project) | 0.9 to 1.1 | 0.9918 | ss_cold, 2 nF, 25 Ohm | design note against extracted core | met |
| note_phase_margin_high_drive (project) | -5 to 5 deg | 0.12 deg | ff_cold, 2 nF, 25 Ohm | design note against extracted core | met |
| note_output_gm_high_drive (project) | 2.7 to 3.3 | 2.90 | ss_hot | extracted core's operating point | met |

The 300-sample offset run, `make offset300` (outside CI, about 20 minutes on 8 cores beside
other runs), gave a sigma of 1.15 mV at tt on the extracted core with the schematic bias, on
the design before the second pair was drawn; it was not rerun for this design. The 30-sample
sigma reads 1.08 mV against 1.21 mV on the design before. The offset deck's time step does not
move it (1.08 mV with the earlier 20 ns step, `signoff sim signoff/kutvane.toml offset
--samples 30` on a copy), so the change comes with the added devices, which take mismatch
draws of their own under the same fixed seeds.

## Layout

![kutvane_core](doc/kutvane_core_layout.png)

`layout/kutvane_core.py` places the kit's PCells and draws every wire. The input pair is
ABBA over BAAB with dummies at the row ends, the fold sources, cascodes and mirror devices
are interdigitated with end dummies, and the eight Cm plates sit in two rows of four with
their bottom plates on one Metal5 sheet (cmo). Their top plates are joined on TopMetal2 and
come down onto the Metal4 trunk of cbuf, the net of XM5A's source that the device list gives
for them. The second output pair shares its rows with its switches, XM13X with XMSU in the
PMOS band and XM14X with XMSD in an NMOS band, and each switched source node stays on one
Metal2 wire inside its row; the inverter's two devices sit beside them. They fill space
that was free at the right of the bands, so the core did not grow. `make gds` writes
build/gds/kutvane_core.gds, and `make layout-png` draws the picture above from it.

`signoff run signoff/kutvane_core.toml` (kind analog) judges the drawn core: zero DRC
errors in the kit's KLayout deck, LVS matched, capacitance extraction, and phase_margin on
the extracted core with the schematic bias, worst 64.87 degrees at ff_hot into 500 pF (the
same ac deck and extracted core as the phase_margin row of signoff/kutvane.toml).
Its verdict is SIGNOFF PASS.

The kit's deck checks LU.b and the wide-metal spacing more weakly than the specification
states them: it flags an N+ area only where the whole polygon misses the sized tie, and it
passed a 0.21 um notch inside one Metal1 polygon. layout/rules.py therefore measures both
rules on the drawn GDS as stated, and the rules bench (benches/rules.py, which builds the GDS
itself) prints the figures for rows own_lu_b and own_wide_space. On the drawn core the
farthest N+ lies 7.77 um from a tie, midway between two tap rails of an NMOS band, and the
smallest space beside a wide line is 0.310 um of Metal3 against 0.24 um. The core's area
(kutvane_core.area_um2) is 86,221 um2, and the eight Miller plates hold 5,000 um2 of MIM
each. These figures are from `signoff run signoff/kutvane.toml` and `signoff run
signoff/kutvane_core.toml` on the present layout.

## Planted faults

| fault | file | caught by |
|---|---|---|
| vbnc replica drawn at the cascode length (0.5 um instead of 0.18 um), so the mirror devices lose about 0.1 V of Vds | tests/faults/replica_length.patch | row saturation, signoff/kutvane.toml |
| push device XM13 drawn as one M12 unit where four belong, in schematic and layout | tests/faults/single_push_unit.patch | row kick_error (the model's figure), signoff/kutvane.toml |
| Miller capacitor turned over: bottom plates on cbuf, top plates on cmo | tests/faults/miller_turned_over.patch | LVS, signoff/kutvane_core.toml |
| Cm returned into the source of the PMOS cascode XM4A (fold_a) instead of the NMOS cascode XM5A, in schematic and layout | tests/faults/miller_on_pmos_cascode.patch | row psrr_min, signoff/kutvane.toml |
| the ptap1 under the upper rail of the two upper NMOS bands left out, so part of the top band's N+ lies 29.6 um from a tie | tests/faults/missing_substrate_tie.patch | row own_lu_b, signoff/kutvane.toml; the kit's deck passes this layout (`signoff run signoff/kutvane_core.toml --only drc` on a patched copy) |
| the PMOS source switch XMSU gated by high_drive instead of its complement drive_b, in schematic and layout, so the push half of the second pair is off in high drive | tests/faults/push_switch_gate.patch | row phase_margin_high_drive, signoff/kutvane.toml |

On the present design the faults check of `signoff run signoff/kutvane.toml` reads
-58.4 mV of saturation margin at ss_hot with the long replica, 101.0 uV of kick error at
ff_hot with one push unit (two of the five corners over 36 uV), 29.61 um of tie reach with
the tie left out, 0.77 dB of least supply rejection at ss_cold with Cm on the PMOS
cascode (every corner under 1.03 dB), and 49.95 degrees of phase margin at ff_hot into 2 nF
through 25 Ohm with the push switch on the wrong gate (two of twenty cases under 55
degrees). The turned-over capacitor fails LVS in `signoff run signoff/kutvane_core.toml`.
Patched copies with Cm on the PMOS cascode, and with the push switch on high_drive, pass DRC
and LVS (`signoff run signoff/kutvane_core.toml --only drc,lvs` on each copy), so only their
rows see those slips.

## Verilog-A model

model/kutvane.va is the buffer for system simulation: the open loop as a dominant pole with
rise and fall slew limits, an inner pole pair with its damping and two left-half-plane zeros,
the offset, white and flicker input noise, the supply current, and an output resistance
that the wire and the shared net load. `make osdi` compiles it with OpenVAF into
build/osdi/kutvane.osdi. The model bench (benches/model.py, fitting code in model/fit.py)
runs the transistor buffer at the corner that signoff gives, fits every parameter from those
runs, runs the model on the same benches and prints ugf_error_pct, out_noise_uvrms and the
kick figures. It fits a card in each drive setting: the kick train is 1 ms of 1 pC kicks at
up to 1 MHz into 500 pF through 100 Ohm in the base setting, and into 2 nF through 25 Ohm in
high drive. The datasheet gives the fitted card at tt and how to use it.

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
  deck, Magic and netgen itself. The plots (`make plots`, outside CI) need matplotlib.

## Commands

- `make sim`: the whole buffer at typical, the offset bench at tt, printing out less ref at
  0.6 V.
- `make gds`: the core's GDS from layout/kutvane_core.py; `make layout-png` draws it.
- `make osdi`: the Verilog-A model compiled by OpenVAF.
- `make note`: the design note at the five corners in both drive settings, and its tables in
  doc/design_note.rst.
- `make plots`: the datasheet's plots, each from its own `signoff sim` run.
- `make offset300`: 300 fixed-seed mismatch samples of the offset at tt, outside CI.
- `make check`: everything CI runs: the tests, the nodal model at its chosen point, the GDS,
  the compiled model, the pending list, and `signoff run` of both configurations whole,
  signoff/kutvane.toml and signoff/kutvane_core.toml.

`.ci/run` installs what is needed and runs `make check`. In a clean clone with an empty HOME
and the shared lock beside it, on 8 cores, it took 12 min 23 s: the tests, the nodal model,
the GDS and the compiled model in about 40 s, signoff/kutvane.toml in about 11.5 min (spec
540 s over both drive settings, the five planted faults 152 s; verdict SIGNOFF PASS) and
signoff/kutvane_core.toml in about 40 s (DRC 9 s, LVS 3 s, extraction 3 s, spec 18 s, the
planted fault 5 s; SIGNOFF PASS). CI is held under 20 minutes on 8 cores.

The print step of a transient also bounds ngspice's largest time step, so the decks that only
settle to DC (op, follower, offset, supply, start-up) print at 200 ns, the mode deck at 20 ns
and the model bench's transistor transient at 10 ns. Against the finer steps used before
(20 or 50 ns, 5 ns and 2 ns), each rerun once on a copy of its deck at one corner, the
start-up time moved by 0.11 us (ss_cold, 10 us ramp), the output error, idle current and
saturation margin by less than 0.01 %, the mode deviation by 0.05 uV and kick_match by
0.003 points, while the spec group of the whole run took 540 s instead of 1351 s.

## Layout of the repository

- spice/: one hand-written block a file, each size with its reason beside the device.
- benches/: plain ngspice decks, one a bench; measure.py and datasheet.py, which read what
  the decks write and print the figures; and the command benches op.py (operating point),
  crossings.py (the forty crossings), rules.py (the project's own rule measurement),
  model.py (model fit and kicks) and note.py (design note).
- model/: the Verilog-A model and the code that fits it.
- layout/: the layout script of the core, the script that draws its picture, and rules.py,
  which measures LU.b and the wide-metal spacing on a GDS.
- design/: the design note and its nodal model.
- signoff/: both configurations, the locked limits (equal copies, two of them for the drawn
  bias and macro, which no configuration includes yet) and the pending list.
- tests/: tests of the fit, the note, the nodal model, the measurements (supply rejection
  and start-up among them), the crossings
  header swap and the rule script; tests/cases holds the inputs they read and tests/faults
  the planted faults. One case is a listed miss (an expected failure that does not fail
  CI): as first stated, a 60 um N+ strip with a tie at each end was to read under 20 um, but
  its middle lies 32 um from both ties, which the script reads and another case holds.
- doc/: the datasheet, the design note, design failures, the design review, the plots and
  the script that draws them.
