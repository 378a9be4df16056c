# Kutvane

Kutvane is a low-noise 0.6 V reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V core rail, -20 to 105 C junction). In unity gain it drives a
0.57 to 0.63 V reference onto a shared net of 100 to 500 pF of decoupling, which feeds the
thermal and voltage-monitor ADCs across the die. The amplifier is a three-stage reversed
single active Miller compensation (RSAMC) design with one Miller capacitor, after "A Novel
Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar, Yavari,
Raissi), moved from its published 1.5 V supply onto the 1.2 V rail.

The circuit is on transistors, and the core (the amplifier without its bias) is drawn by one
klayout.db script, DRC-clean and LVS-matched; every row runs on the extracted core with the
bias generator as a schematic. The Verilog-A model, the design note and the datasheet are not
built yet; the list of what is open is signoff/pending, which CI prints.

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
                    cbuf (source of the output-side PMOS cascode, gmb) <---- Cm 50 pF (cap_cmim) ---- cmo (core port) ------+
                                                                                                                             |
                         sense <--------------- tied at the load ----- load (shared decoupling) <--- wire, at most 100 Ohm ----+
```

| cell | file | ports |
|---|---|---|
| kutvane | spice/kutvane.spice | vdd vss ref sense out |
| kutvane_bias | spice/kutvane_bias.spice | vdd vss vbn vbp vbpc vbnc |
| kutvane_core | spice/kutvane_core.spice | vdd vss inp inn out cmo vbn vbp vbpc vbnc |
| kutvane_stage1 | spice/kutvane_stage1.spice | vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc |
| kutvane_stage2 | spice/kutvane_stage2.spice | vdd vss v1 v2 vbp |
| kutvane_stage3 | spice/kutvane_stage3.spice | vdd vss v1 v2 out |

Use: tie sense to out at the load, so the drop along the shared net is inside the loop,
through no more than 100 Ohm of wire from the out pin to that point. With 150 Ohm the phase
margin into 500 pF falls to 57.5 degrees at ff_hot, under the 60 degrees that we keep as
margin (`signoff sim signoff/kutvane.toml ac --at rwire=100,150`, extracted core; "Design failures", section "Phase margin lost to the
wire from the pin to the sensed load"). cmo, the output-side plate of Cm, is tied to out
inside kutvane; it is a core port only so the ac bench can break the inner loop.

## Stage-1 mirror

The NMOS cascode mirror under v1 is a level-shifted wide-swing mirror. The drain of the
diode-side cascode (node mirror) sits a resistor drop (XRS, 137 kOhm) above the mirror gates
(node gate), so both diode-side devices keep their saturation margin where Vgs of XM6 is
smaller than their two saturation voltages, hot and fast. The drop is drawn by XMSG, half a
finger of XM6 wired as a diode, and XMSA copies it beside XM6A, so both sides of the mirror
match by geometry. XCS (4 pF) bypasses XRS: without it the mirror's own loop peaks, and the
outer gain margin at tt into 100 pF with 1 Ohm falls from 24.3 to 14.8 dB (`signoff sim
signoff/kutvane.toml ac --corner tt --schematic`, with and without XCS). The
cascode bias vbnc comes from a short-channel replica of the cascode on 23 kOhm of rppd in
the bias generator. Why the plain and the resistor-biased (Sooch) wide-swing mirrors could
not do this is in "Design failures", section "Mirror headroom at the hot and fast corners".

## Results

Run: `signoff run signoff/kutvane.toml`, with the core extracted from its layout
(capacitance only) and the bias generator as a schematic with estimated wire loads, at the
five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 105 C), ff_cold
(1.32 V, -20 C) and ff_hot (1.32 V, 105 C), with 100 Ohm from out to the sensed load unless
a row says 1 Ohm. Its verdict is SIGNOFF OPEN: only model_ugf is open, because the model
is not built. signoff labels these rows "on the schematic", since the bias in the same
netlist is not drawn.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| dc_gain | >= 80 dB | 82.44 dB (88.2 at tt) | ss_hot | met |
| ugf_slow | >= 300 kHz | 789 kHz | ss_cold, 500 pF | met |
| phase_margin | >= 55 deg | 63.3 deg | ff_hot, 500 pF | met |
| gain_margin | >= 10 dB | 29.5 dB | ff_hot, 100 pF | met |
| stability_step | <= 1 % | 3.8e-5 % | ss_hot, 100 pF | met |
| noise_100k | <= 40 nV/rtHz | 34.04 nV/rtHz (26.9 at tt) | ss_hot | met |
| offset_sigma | <= 4 mV | 1.08 mV | tt, 30 samples | met |
| settling | <= 6 us (stretch 4 us) | 1.09 us | ss_hot | met |
| function_tt | <= 1 mV | 0.013 mV | tt, ref 0.57 V | met |
| function | <= 1 mV | 0.198 mV | ss_hot, ref 0.63 V | met |
| startup | <= 50 us | 24.1 us | ss_cold, 10 us ramp | met |
| startup_off | <= 1 % | 4.1e-5 % | ff_hot, 10 us ramp | met |
| supply_current | <= 400 uA | 247.9 uA | tt | met |
| model_ugf | <= 15 % | not measured | | no model yet, pending |
| output_noise_model (stretch) | <= 50 uVrms | not measured | | no model yet |
| inner_phase_margin (project) | >= 55 deg | 66.7 deg | ff_cold, 100 pF, 1 Ohm | met |
| inner_gain_margin (project) | >= 10 dB | 21.0 dB | ff_cold, 100 pF, 1 Ohm | met |
| short_wire_phase_margin (project) | >= 55 deg | 81.7 deg | ff_hot, 500 pF, 1 Ohm | met |
| short_wire_gain_margin (project) | >= 10 dB | 20.7 dB | ff_cold, 100 pF, 1 Ohm | met |
| short_wire_step (project) | <= 1 % | 3.8e-5 % | ss_hot, 100 pF, 1 Ohm | met |
| short_wire_settling (project) | <= 6 us | 1.40 us | ss_cold, 1 Ohm | met |
| supply_current_corners (project) | <= 400 uA | 389.2 uA | ff_hot | met |
| v1_window (project) | 0.40 to 0.60 V | 0.438 to 0.544 V | ff_cold, ss_hot | met |
| saturation (project) | >= 50 mV | 53.2 mV | ss_hot, ref 0.55 V | met |
| saturation_supply (project) | >= 50 mV | 53.0 mV | ff_hot, 1.08 V, ref 0.55 V | met |
| op_error (project) | <= 1 mV | 0.202 mV | ss_hot, ref 0.65 V | met |

The 300-sample offset run, `make offset300` (outside CI, about 8 minutes on 8 cores), gave a
sigma of 1.07 mV at tt on the extracted core with the schematic bias.

Outside CI we also ran the op bench with the resistor corner opposite to the process corner
(ss with bcs, ff with wcs). There the smallest margin falls under 50 mV: 8.1 mV on XM4A at
ss_hot with bcs and 1.08 V, 40.2 mV on XM5A at ff_hot with wcs, and 47.8 mV on XM3A at
ss_cold with bcs and 1.08 V. That case is open in signoff/pending; the figures and their
run are in "Design failures", section "Mirror margins at both resistor ends".

## Layout

![kutvane_core](doc/kutvane_core_layout.png)

`layout/kutvane_core.py` places the kit's PCells and draws every wire. The input pair is
ABBA over BAAB with dummies at the row ends, the fold sources, cascodes and mirror devices
are interdigitated with end dummies, and the eight Cm plates sit in two rows of four with
their bottom plates on one Metal5 sheet (cmo). `make gds` writes
build/gds/kutvane_core.gds, and `make layout-png` draws the picture above from it.

`signoff run signoff/kutvane_core.toml` (kind analog) judges the drawn core: zero DRC
errors in the kit's KLayout deck, LVS matched (32 devices after merging), capacitance
extraction, and phase_margin on the extracted core with the schematic bias, worst 63.3
degrees at ff_hot into 500 pF. Its verdict is SIGNOFF PASS. The core's area
(kutvane_core.area_um2) is 75,221 um2; the eight Miller plates hold 4,160 um2 of MIM each.

## Planted faults

| fault | file | caught by |
|---|---|---|
| vbnc replica drawn at the cascode length (0.5 um instead of 0.18 um), so the mirror devices lose about 0.1 V of Vds | tests/faults/replica_length.patch | row saturation, signoff/kutvane.toml |
| Miller capacitor turned over: bottom plates on cbuf, top plates on cmo | tests/faults/miller_turned_over.patch | LVS, signoff/kutvane_core.toml |

## Small-signal model

The small-signal model of the core (design/smallsignal.py, `make model`) chose the
compensation: gm1 300 uA/V, gmb 1 mA/V, mirror 400 uA/V, gm2 120 uA/V with 40 uA/V of
stage-2 conductance, gm12 150 uA/V, gm3 600 uA/V, gmf 480 uA/V, Cm 50 pF, and R1 5 kOhm
with C1 5 pF at v1. Over gm +/- 25 % and Cm +/- 20 % at both loads its worst figures are
phase margin 67.0 deg, gain margin 20.3 dB, inner phase margin 57.1 deg, inner gain margin
19.0 dB and UGF 599 kHz. Its predictions at tt beside the transistors' ac bench at tt on the
extracted core (`signoff sim signoff/kutvane.toml ac --corner tt --at rwire=1,100`; the
model has no wire, so 1 Ohm is the like case):

| figure | model 100 pF | ac 100 pF, 1 Ohm | model 500 pF | ac 500 pF, 1 Ohm | ac 500 pF, 100 Ohm |
|---|---|---|---|---|---|
| DC gain, dB | 113.5 | 88.2 | 113.5 | 88.2 | 88.2 |
| UGF, kHz | 970 | 1169 | 976 | 1166 | 1048 |
| phase margin, deg | 94.7 | 94.9 | 86.7 | 85.3 | 69.1 |
| gain margin, dB | 25.1 | 22.4 | 36.0 | 33.2 | 42.2 |
| inner UGF, MHz | 14.6 | 16.3 | 4.07 | 4.35 | 14.4 |
| inner phase margin, deg | 67.7 | 69.1 | 68.9 | 72.6 | 141.3 |
| inner gain margin, dB | 27.5 | 22.3 | 40.9 | 42.7 | 33.7 |

The model's DC gain is high because its output conductances are first estimates, not
taken from the operating point, and its UGF is low because gm1 is about 350 uA/V at tt
rather than 300; the design note, when built, takes both from ngspice.

## Tools

- `signoff` judges the design: it runs the benches at every corner and holds each figure to
  the locked limits. It is a tool this project needs and does not carry. Only a last line
  of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
  numpy and pytest, make, and KLayout's Python module (`$PYTHON_EXE`, or
  /opt/eda/bin/python3) for the layout script. signoff runs KLayout's DRC deck, Magic and
  netgen itself.

## Commands

- `make sim`: the whole buffer at typical, the follower bench at tt, printing the output
  error against the reference.
- `make gds`: the core's GDS from layout/kutvane_core.py; `make layout-png` draws it.
- `make offset300`: 300 fixed-seed mismatch samples of the offset at tt, outside CI.
- `make check`: everything CI runs: the tests of the small-signal model and of the bench
  measurements, the model at its chosen point, the GDS, the pending list, and `signoff run`
  of both configurations whole, signoff/kutvane.toml and signoff/kutvane_core.toml.

`.ci/run` installs what is needed and runs `make check`. In a clean clone with an empty HOME
on 8 cores it took 4 min 27 s: about 4 min 10 s for signoff/kutvane.toml (spec 223 s, the
planted fault 24 s) and 20 s for signoff/kutvane_core.toml (DRC 6 s, LVS 2 s, extraction
2 s, spec 8 s, the planted fault 3 s).

## Layout of the repository

- spice/: one hand-written block a file, each size with its reason beside the device.
- benches/: plain ngspice decks, one a bench, measure.py, which reads what the decks write
  and prints the figures, and op.py, the operating-point bench, which finds the saturated
  devices in whichever netlist signoff simulates.
- layout/: the layout script of the core and the script that draws its picture.
- design/: the small-signal model of the core.
- signoff/: both configurations, the locked limits (equal copies) and the pending list.
- tests/: tests of the model and of the measurements; tests/cases holds the netlists they
  read and tests/faults the planted faults.
- doc/: design failures, the design review and the layout picture.
