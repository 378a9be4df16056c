# Kutvane

Kutvane is a low-noise 0.6 V reference buffer for on-die telemetry on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V core rail, -20 to 105 C junction). In unity gain it drives a
0.57 to 0.63 V reference onto a shared net of 100 to 500 pF of decoupling, which feeds the
thermal and voltage-monitor ADCs across the die. The amplifier is a three-stage reversed
single active Miller compensation (RSAMC) design with one Miller capacitor, after "A Novel
Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar, Yavari,
Raissi), moved from its published 1.5 V supply onto the 1.2 V rail.

The circuit is on transistors at schematic level. The core is not laid out yet, and the
Verilog-A model, the design note, the planted faults and the datasheet are not built; the
list of what is open is signoff/pending, which CI prints.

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
                    cbuf (source of the output-side PMOS cascode, gmb) <---- Cm 40 pF (cap_cmim) ---- cmo (core port) ------+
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
through no more than 100 Ohm of wire from the out pin to that point. With 150 Ohm the
phase margin into 500 pF falls to 52.8 degrees at ff_hot (`signoff sim
signoff/kutvane.toml ac --at rwire=50,100,150`, schematic; "Design failures", section
"Phase margin lost to the wire from the pin to the sensed load"). cmo, the output-side
plate of Cm, is tied to out inside kutvane; it is a core port only so the ac bench can
break the inner loop.

## Results

Run: `signoff run signoff/kutvane.toml`, schematic netlists of kutvane_bias and
kutvane_core, the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
105 C), ff_cold (1.32 V, -20 C) and ff_hot (1.32 V, 105 C), with 100 Ohm from out to the
sensed load unless a row says 1 Ohm. It took about 50 s on 8 cores. Its verdict is SIGNOFF OPEN:
three rows fail and stand on the pending list. No row here is read on an extracted core.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| dc_gain | >= 80 dB | 78.10 dB (90.5 at tt) | ff_hot, 100 pF | missed, pending |
| ugf_slow | >= 300 kHz | 936 kHz | ss_hot, 500 pF | met |
| phase_margin | >= 55 deg | 58.3 deg | ff_hot, 500 pF | met |
| gain_margin | >= 10 dB | 33.3 dB | ff_hot, 100 pF | met |
| stability_step | <= 1 % | 1.3e-5 % | ss_cold, 500 pF | met |
| noise_100k | <= 40 nV/rtHz | 38.19 nV/rtHz (30.70 at tt) | ss_hot | met |
| offset_sigma | <= 4 mV | 1.65 mV | tt, 30 samples | met |
| settling | <= 6 us (stretch 4 us) | 1.36 us | ss_hot | met |
| function_tt | <= 1 mV | 0.047 mV | tt, ref 0.63 V | met |
| function | <= 1 mV | 0.106 mV | ss_hot, ref 0.63 V | met |
| startup | <= 50 us | 14.2 us | ss_hot, 10 us ramp | met |
| startup_off | <= 1 % | 4.1e-5 % | ff_hot, 10 us ramp | met |
| supply_current | <= 400 uA | 248.5 uA | tt | met |
| model_ugf | <= 15 % | not measured | | no model yet, pending |
| output_noise_model (stretch) | <= 50 uVrms | not measured | | no model yet |
| inner_phase_margin (project) | >= 55 deg | 71.6 deg | ff_cold, 100 pF, 1 Ohm | met |
| inner_gain_margin (project) | >= 10 dB | 22.4 dB | ff_cold, 100 pF, 1 Ohm | met |
| short_wire_phase_margin (project) | >= 55 deg | 76.2 deg | ff_hot, 500 pF, 1 Ohm | met |
| short_wire_gain_margin (project) | >= 10 dB | 24.4 dB | ff_cold, 100 pF, 1 Ohm | met |
| short_wire_step (project) | <= 1 % | 1.3e-5 % | ss_cold, 100 pF, 1 Ohm | met |
| short_wire_settling (project) | <= 6 us | 1.10 us | ss_hot, 1 Ohm | met |
| v1_window (project) | 0.40 to 0.60 V | 0.439 to 0.544 V | ff_cold, ss_hot | met |
| saturation (project) | >= 50 mV | -75.6 mV (58.5 at tt) | ff_hot, ref 0.65 V | missed, pending |
| op_error (project) | <= 1 mV | 0.107 mV | ss_hot, ref 0.65 V | met |

The small-signal model of the core (design/smallsignal.py, `make model`) chose the
compensation: gm1 300 uA/V, gmb 1 mA/V, mirror 400 uA/V, gm2 120 uA/V with 40 uA/V of
stage-2 conductance, gm12 150 uA/V, gm3 600 uA/V, gmf 480 uA/V, Cm 40 pF, and R1 5 kOhm
with C1 5 pF at v1. Over gm +/- 25 % and Cm +/- 20 % at both loads its worst figures are
phase margin 57.0 deg, gain margin 20.1 dB, inner phase margin 61.8 deg, inner gain margin
19.2 dB and UGF 738 kHz. Its predictions at tt beside the transistors' ac bench at tt
(`signoff sim signoff/kutvane.toml ac --corner tt --at rwire=1,100`, schematic; the model
has no wire, so 1 Ohm is the like case):

| figure | model 100 pF | ac 100 pF, 1 Ohm | model 500 pF | ac 500 pF, 1 Ohm | ac 500 pF, 100 Ohm |
|---|---|---|---|---|---|
| DC gain, dB | 113.5 | 90.5 | 113.5 | 90.5 | 90.5 |
| UGF, kHz | 1212 | 1465 | 1198 | 1430 | 1235 |
| phase margin, deg | 93.2 | 94.7 | 81.0 | 80.5 | 63.5 |
| gain margin, dB | 24.9 | 26.4 | 35.6 | 40.0 | 47.8 |
| inner UGF, MHz | 14.3 | 15.6 | 3.74 | 3.94 | 11.4 |
| inner phase margin, deg | 70.7 | 73.7 | 75.3 | 77.9 | 143.9 |
| inner gain margin, dB | 27.8 | 23.9 | 41.3 | 47.1 | 31.6 |

The model's DC gain is high because its output conductances are first estimates, not
taken from the operating point; the design note, when built, takes them from ngspice.

Design failures met on the way, with the runs that showed them, are in the document
"Design failures"; the design review's findings and what covers each are in the document
"Design review". Both are under doc/.

## Tools

- `signoff` judges the design: it runs the benches at every corner and holds each figure to
  the locked limits. It is a tool this project needs and does not carry. Only a last line
  of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.
- ngspice with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
  numpy and pytest, and make.

## Commands

- `make sim`: the whole buffer at typical, the follower bench at tt, printing the output
  error against the reference.
- `make check`: everything CI runs: the tests of the small-signal model and of the bench
  measurements, the model at its chosen point, the pending list, and `signoff run` of the
  whole configuration.

`.ci/run` installs what is needed and runs `make check`.

## Layout of the repository

- spice/: one hand-written block a file, each size with its reason beside the device.
- benches/: plain ngspice decks, one a bench, and measure.py, which reads what the decks
  write and prints the figures.
- design/: the small-signal model of the core.
- signoff/: the configuration, the locked limits (an equal copy) and the pending list.
- tests/: tests of the model and of the measurements.
- doc/: design failures and the design review.
