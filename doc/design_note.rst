Design note
===========

The core is a three-stage reversed single active Miller compensated (RSAMC) amplifier after
"A Novel Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar,
Yavari, Raissi). A folded cascode with an NMOS input pair drives v1, the common-source M10
drives v2, and the third stage is M11 into the PMOS mirror M12/M13 with M14 as the
feedforward device. One Miller capacitor Cm returns out into cbuf, the source of the
output-side NMOS cascode XM5A, which acts as the current buffer gmb. The pin high_drive adds
a second output pair beside M13 and M14 for loads up to 2 nF ("The second drive setting").
The note takes every small-signal value from ngspice at the operating point of the core,
evaluates the paper's equations with them, adds what the paper leaves out, and holds the
nodal model of both loops against the transistors' .ac at each corner, in each setting.
Every figure here comes from the run named under "Prediction against the .ac" unless its
sentence names another.

The paper in this circuit
-------------------------

The paper's block values map onto the core as follows. Each value is read at the corner's
operating point.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - paper
     - here
     - note
   * - gm1
     - gm of one input device (XM1A, XM1B)
     - the mean of both sides
   * - gmb
     - gm + gmbs of the cascode XM5A
     - its source moves with cbuf, so the body transconductance counts
   * - gm2, C2
     - gm of M10, capacitance at v2
     - C2 takes the gate-drain capacitance of M10 as well
   * - gm3
     - gm11 gm13 / gm12
     - the paper's third stage is M11 into the M12/M13 mirror; in high drive gm13 takes XM13X
       as well
   * - gmf
     - gm of M14
     - in high drive with XM14X
   * - R1, R2, R3
     - 1 / g1, 1 / g2, 1 / g3 at v1, v2 and out
     - R1 is the output resistance of both cascodes at v1, not the damping resistor XR1
   * - CL
     - the load and the capacitance at the out pin
     -

With those values the note evaluates section II of the paper:

.. math::

   \mathrm{GBW} = \frac{3 g_{m1}}{2 C_m} \quad (2) \qquad
   \omega_{z1} = \frac{3 g_{mb}}{2 C_m} \quad (4) \qquad
   \omega_{z2} = \frac{g_{m2}}{C_2} \quad (5)

The complex pair of (6) is the root pair of the second-order factor of the denominator of (1),

.. math::

   Q(s) = 1 + s \frac{g_{mf} C_2}{g_{m2} g_{m3}} + s^2 \frac{C_2 C_L}{g_{m2} g_{m3} g_{mb} R_1},
   \qquad
   \omega_0 = \sqrt{\frac{g_{m2} g_{m3} g_{mb} R_1}{C_2 C_L}}, \qquad
   \zeta = \frac{g_{mf} C_2}{2 g_{m2} g_{m3}} \omega_0 .

The paper writes (6) for gm3 = gmf with a j in front of the root, which holds only where the
pair is complex, so the note takes the roots of Q(s) directly. The Butterworth placement gives
(7) and (8), and the Routh-Hurwitz test of the closed loop gives (9):

.. math::

   C_m = \frac{3 g_{m1}}{g_{m2}} C_2 \quad (7) \qquad
   g_{mb} = \frac{2 g_{m2} C_L}{g_{m3} C_2 R_1} \quad (8) \qquad
   \mathrm{GBW} < \frac{g_{m3} g_{mb} R_1}{C_L} \quad (9)

The note also builds the third-order characteristic polynomial of (1) in unity gain,
(1 + s / wp1) Q(s) + A0 N(s), and counts the sign changes in the first column of its Routh
array. Solved for gm3, (8) gives the gm3 that a load needs for the Butterworth placement and
(9) the least gm3 that the paper allows.

At tt these give GBW 1.49 MHz, z1 4.2 MHz, z2 279 MHz, a pair at 192 MHz with a damping of
0.34 into 500 pF, 89 times the GBW as the bound of (9), no Routh sign change, and a
Butterworth Cm of 0.64 pF. None of this describes the core:

- The UGF follows gm1 / (2 pi Cm), not 3 gm1 / (2 Cm). The folded cascode passes the Cm
  current into v1 with a gain of one, so the paper's factor of 3/2 (from its buffer model
  with gmb near 2 / Rb) is absent, and eq. (2) reads 1.57 to 1.72 times the .ac UGF at
  every corner.
- R1 is 0.59 to 1.07 MOhm at the corners, but above about 6.5 MHz the damping network holds
  v1 near 5 kOhm, and the pair and the bound of (6) and (9) rest on R1 alone. Both say
  the loop is safe with a wide margin, for this core and for the plan's first cut, which had
  right-half-plane poles ("Design review", R8 and R10).

What the paper leaves out
-------------------------

The nodal model (design/smallsignal.py) keeps every node of both loops: cbuf, both fold
nodes, the NMOS mirror with its level shift (XRS with its bypass XCS and the
diode XMSG), v1 with the damping network XR1 and XC1, v2, the M12 node, out, the wire from
out to the sensed load, and the Cm plate cmo. The outer loop is broken at sense and the
inner loop at cmo, as the ac bench breaks them. Taken one at a time, its corners are:

.. math::

   f_u \approx \frac{g_{m1}}{2 \pi C_m}, \qquad
   f_{z1} = \frac{g_{mb}}{2 \pi C_m}, \qquad
   f_{wire} = \frac{1}{2 \pi R_{wire} C_L}, \qquad
   f_{inner} \approx \frac{g_{mb} R_{d} G_{out}}{2 \pi C_L}, \quad
   G_{out} = g_{mf} + \frac{g_{m2}}{g_2} \frac{g_{m11} g_{m13}}{g_{m12}}

where Rd and Cd are XR1 and XC1. The last is the inner-loop crossover once Cm passes gmb and v1 is resistive,
so the inner loop is one integrator (CL). The note prints the following at every corner; the
tt values are from the run named under "Prediction against the .ac".

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - corner
     - formula
     - tt
   * - Miller integrator, UGF
     - gm1 / (2 pi Cm)
     - 991 kHz
   * - buffer zero
     - gmb / (2 pi Cm)
     - 2.81 MHz
   * - damping zero (XR1, XC1)
     - 1 / (2 pi Rd Cd)
     - 6.49 MHz
   * - damping pole, v1 parasitics
     - 1 / (2 pi Rd C1)
     - 115 MHz
   * - cbuf
     - (gmb + gbuf) / (2 pi Ccb)
     - 687 MHz
   * - output-side fold node
     - (gmc + gfold) / (2 pi Cfa)
     - 304 MHz
   * - stage-2 output
     - g2 / (2 pi C2)
     - 82.3 MHz
   * - M12 mirror
     - (gm12 + g12) / (2 pi Cm12)
     - 113 MHz
   * - NMOS mirror
     - (gmi + gms) / (2 pi (Cnm + Cgate))
     - 34.4 MHz
   * - level-shift zero (XRS, XCS)
     - 1 / (2 pi Rs Cs)
     - 0.23 MHz
   * - wire, 100 Ohm
     - 1 / (2 pi Rwire CL)
     - 3.18 MHz (500 pF), 15.9 MHz (100 pF)
   * - inner crossover, short wire
     - gmb Rd Gout / (2 pi CL)
     - 3.51 MHz (500 pF), 17.5 MHz (100 pF)

The inner-loop estimate reads 7 % low into 500 pF and 27 % high into 100 pF against the .ac
with 1 Ohm of wire (3.76 and 13.8 MHz at tt). With 100 Ohm the load leaves the loop above the
wire pole, and the inner crossover moves to 4 to 33 MHz over the corners and loads.

The schematic core has no wiring capacitance, so its cbuf, fold, stage-2 and damping-pole
corners sit higher. At tt they are 1390, 393, 122 and 177 MHz in the schematic run of the
base setting (``signoff sim signoff/kutvane.toml note --schematic``). The M12 node also
carries the gates of the second output pair (XM13X, sixteen fingers of 3 um) in both
settings, which lowers its corner ("The second drive setting").

Choices
-------

- gm1 is sized for noise, not for the smallest Cm. Eq. (7) would allow a Cm of 0.64 pF at
  tt, but the input pair, the fold sources and the mirror share the 40 nV/rtHz at 100 kHz,
  and a gm1 near 100 uA/V would leave the fold and mirror terms alone at 35 to 42 nV/rtHz
  ("Design review of the architecture plan", the note after R10). At 300 to 465 uA/V over
  the corners, gm1 sets Cm for the UGF instead.
- Cm is 60 pF as built, eight plates of 7.5 pF (70.7 um square). The plan had 40 pF, which
  the model's Cm sweep had chosen. With the buffer on the PMOS cascode the phase margin into
  500 pF with 100 Ohm of wire was then 57 to 58 degrees at the fast corners, and 50 pF
  raised it above 60 ("Design failures", section "Phase margin under 60 degrees at the fast
  corners"). The move of the buffer to the NMOS cascode cost margin at ff_hot again, and
  60 pF buys it back (64.9 degrees in the .ac at ff_hot) and leaves the second drive setting
  room for its 2 nF. The corner models move Cm from 54 to 66 pF.
- The current buffer is the NMOS cascode XM5A, not the PMOS cascode XM4A, for the supply
  rejection. The source of the PMOS cascode sits a Vsg below vbpc and follows vdd, so with Cm
  there a supply ripple drove j w Cm dVdd into v1, the same path as the Miller current of the
  signal, and the rejection came out no better than the loop gain, UGF / f. The source of
  XM5A sits a Vgs below vbnc, which the bias holds to vss, so cbuf follows vss and Cm no
  longer couples the supply into v1. The loop is unchanged in sign, because a current pushed
  into the source of XM5A takes as much less from v1 as one pushed into the source of XM4A
  gave to it.
- The damping network at v1 (XR1 5 kOhm, XC1 5 pF) makes v1 resistive above about
  6.5 MHz. Without it v1 and out are both integrators where Cm passes gmb, and the inner
  loop crosses over near -180 degrees ("Design failures", section "Inner loop unstable
  without a damped pole at v1").
- gmb is about three times gm1 (2.65 to 3.08 over the corners), so the buffer zero stays
  near three times the UGF.
- gmf = gm3 makes the output a class-AB pair. M14 is four M10 units and M13 four M12 units,
  so the paper's gm3 and gmf stay within 2 % of each other at every corner (497 and
  495 uA/V at tt).

Gm3 against load
----------------

The note prints the gm3 that each load needs, from the paper and from the model. The model's
figure is the least gm3 (M13 and M14 scaled together, with their output conductance) that
holds the limits of the stability rows, 55 degrees and 10 dB for both loops, with every
closed-loop pole in the left half-plane. Their capacitances are left as they are. At tt, in
uA/V, with 497 uA/V built:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - source
     - 100 pF
     - 200 pF
     - 500 pF
     - 1 nF
     - 2 nF
   * - eq. (8), Butterworth
     - 418
     - 836
     - 2090
     - 4180
     - 8360
   * - eq. (9), least
     - 1.1
     - 2.2
     - 5.6
     - 11
     - 22
   * - model, 1 Ohm
     - 37
     - 62
     - 124
     - 249
     - 418
   * - model, 100 Ohm
     - 37
     - 62
     - 176
     - 497
     - none up to 8 times

With 100 Ohm of wire the need grows faster than the load, and at 2 nF the wire pole
(0.8 MHz) sits under the UGF, so no gm3 holds the phase margin. At ff_cold and ff_hot the
model asks 1.0 to 1.1 mA/V for 1 nF with 100 Ohm, about twice what is built.

The second drive setting
------------------------

With high_drive at 1 the switches XMSU and XMSD join the second pair XM13X/XM14X (eight M12
and eight M10 units) to the supplies, beside M13/M14 (four units each) on the same gates. The
output transconductance then triples while gmf stays equal to gm3, so the output pole at
2 nF sits where the base setting has it at 500 pF. The specification allows at most 25 Ohm
of wire at every load in this setting, which puts the wire pole at 2 nF (3.18 MHz) where
100 Ohm and 500 pF put it in the base setting.

The note runs high drive into 2 nF and 500 pF, each with 25 and 1 Ohm of wire, and names its
figures by those cases (for example ugf_ratio_2n_r25 and pm_diff_deg_2n_r25). It also prints
the pair's own gm as the model takes it (pair_gm3_us, pair_gmf_us), the output
transconductance over that of M13 alone (output_gm_ratio) and the switch conductances
(switch_up_ms, switch_down_ms). At tt, in the high-drive folders of the run named under
"Prediction against the .ac":

- The output transconductance is 2.92 times that of M13 (2.90 to 2.94 over the corners). The
  switches, 59 and 64 mS, take 2.5 % of the gm of XM13X and 1.7 % of that of XM14X. The
  pair draws 126 uA, so the output stage runs at 190 uA instead of 64 uA.
- The paper's gm3 is 1456 uA/V against 497 in the base setting. The pair of (6) sits at
  164 MHz with a damping of 0.30 into 2 nF and at 329 MHz, 0.59, into 500 pF. The bound of
  (9) is 65 times the GBW into 2 nF (45 to 91 over the corners) and 261 times into 500 pF,
  and the Routh array of the closed loop has no sign change.
- The inner crossover of the damped estimate is 2.57 MHz into 2 nF and 10.3 MHz into
  500 pF, 14 % low and 15 % high against the .ac with 1 Ohm (2.97 and 8.90 MHz).
- The least gm3 that holds the stability rows is, in uA/V, 38, 64, 129, 257 and 612 from
  100 pF to 2 nF with 25 Ohm, and 38, 54, 129, 216 and 433 with 1 Ohm. The built 1456 uA/V
  is 2.4 times the need at 2 nF with 25 Ohm. At ff_hot the need is 924 uA/V against
  1553 built, 1.7 times.

The off pair stays on m12, v1 and out in the base setting. We measured its effect on the
schematic, with the core of the previous commit run at tt and ff_hot (``signoff sim
signoff/kutvane.toml note --corner tt,ff_hot --schematic`` on 7ac3966) against the present
core in the schematic run named under "What the paper leaves out". The pair moves the M12
node from 198 to 124 MHz at tt. The .ac phase margin into 500 pF with 100 Ohm moves by
0.05 degrees, and the gain margin falls by 1.3 dB at tt and 1.4 dB at ff_hot. On the
extracted core, through its switches at 2 nS or less when off, the pair adds less than
0.01 uA/V to gm3.

With the pair left out of gm3 and gmf, by hand from the tt operating point of the high-drive
folder, the note reads the UGF into 2 nF with 25 Ohm 0.85 times the .ac's and the phase
margin 15 degrees low, and the inner crossover at 0.26 times. The rows on these figures
therefore show a note that has lost the pair. tests/test_note.py holds the same case on round
numbers.

Operating point and values
--------------------------

benches/note.py runs one ngspice deck on the netlist that signoff simulates, with the
extracted bias and core (or their schematics under ``--schematic``). It finds each
device of the core by the nets on its terminals (for example M14 has its gate on v1 and its
channel between out and vss), since extraction renumbers devices and flattens names, and it
fails on any device with no place in the core. The pin high_drive is driven as the decks
drive it, through 1 kOhm from a source at high_drive times vdd. The setting, the load and
the wire come from signoff's SIGNOFF_HIGH_DRIVE, SIGNOFF_CLOAD and SIGNOFF_RWIRE when a row
names them. Without them the bench runs the base setting with 100 Ohm, and high drive
with 25 Ohm, each at both of its loads.

The buffer powers up in a transient with sense tied to the load, as the op bench does. The
deck then opens the DC path to the ac bench's 1 MOhm and 1 kF and runs ``op``. We take the
device values from that op because it is the one that the .ac in the same deck is
linearised about, and we check it against the end of the transient, within 2 mV at v1, v2,
sense, cbuf, both fold nodes, the mirror nodes and m12, because a failed op would otherwise
pass on silently. The DC path was 1 GOhm and 1 F at first, and on an earlier sizing the
input gate leakage through it lifted out and the load above sense by up to 15.7 mV (ff_hot),
so the op was not the closed-loop one. At 1 MOhm the leakage drops at most 12 uV (ff_hot),
and the 1 kF keeps the loop open above 0.2 uHz.

The values are taken as follows:

- gm, gmbs and gds are summed over the fingers of each device.
- A node's capacitance is the PSP intrinsic capacitance of each terminal on it (cdd, cgg or
  css) with the overlap (cgsol, cgdol) and junction (cjs, cjd) parts, plus the extracted
  capacitors on the net and the cap_cmim devices at their corner values. PSP reports a
  device that runs source for drain in its own orientation (sdint = -1), so its drain and
  source values go to the other nets.
- Capacitances between two nodes of the model (Cm with the extracted cbuf to cmo
  capacitance, the gate-drain capacitances of M10 and M14, XCS) are stamped between them
  and taken off both nodes' own.
- XR1 and XRS come from the rppd model's resistance at the corner, XRS as the network of
  its extracted pieces.
- gmb is gm + gmbs of XM5A alone, and gmc, the transconductance of the fold nodes, is the
  mean over XM4A and XM4B. cbuf is loaded by gmb and by the drains of XM6A and XMSA (gbuf).
- The PMOS cascode's output conductance goes from v1 to ground. The drain conductance of
  XM5A (gdsb, 54 uA/V at tt) is stamped from v1 to cbuf instead, because above
  gbuf / (2 pi Cm), 64 kHz at tt, Cm holds cbuf and XM5A loses its cascode gain. Folded
  into a conductance to ground, as for the PMOS cascode, it read the inner-loop gain about
  45 % high at tt and the outer phase margin 3 to 4 degrees high.
- The second output pair is found by its nets like the rest: XM13X has its gate on m12 and
  its channel between out and the stage's up_rail, XM14X its gate on v1 and its channel
  between out and down_rail, and the switches XMSU and XMSD join the rails to vdd and vss
  (xstage3_up_rail and xstage3_down_rail once extracted). Each device of the pair enters gm3,
  gmf and g3 through its switch, as gm gs / (gs + gm + gmbs + gds) and
  gds gs / (gs + gm + gmbs + gds), where gs is the switch's drain conductance. The rail
  nodes sit at 30 GHz or more in high drive (43 GHz at tt), so they need no node of their
  own in the model. The gate-drain capacitance of XM14X joins that of M14, and the other
  capacitances of the pair, the switches and the inverter XMIP/XMIN go to their nets as for
  any device.

Prediction against the .ac
--------------------------

Each cell gives the model, the .ac, and in brackets their ratio (UGF) or difference (margins,
model less .ac). A gain margin is compared only where both cross -180 degrees below 1 GHz
(n.c. otherwise). Above 1 GHz the model holds nothing but node capacitances, and a loop that
does not cross in the sweep reads its attenuation at the sweep's end. The first table gives the
operating point, eq. (2) against the .ac UGF into 500 pF with 100 Ohm, the ratio of the bound
of eq. (9) to eq. (2) into 500 pF, and the model's closed-loop poles in the right half-plane
over all four cases.

The tables here, and every figure of this note that its sentence does not place elsewhere,
come from the extracted bias and core, second output pair included. The note
rows of both settings are in one configuration, so one run of the note bench at the five
corners holds both, and design/note_table.py generated the tables from it:

- ``signoff sim signoff/kutvane.toml note --out build/signoff/note``
- ``python3 design/note_table.py build/signoff/note --rst doc/design_note.rst``

``make note`` runs these two commands. The high-drive folders of the run carry the suffix
_high_drive_1_rwire_25 after the corner.

.. note_table begin

.. list-table::
   :header-rows: 1
   :widths: 8 6 7 7 6 9 8 9 8 6

   * - corner
     - v1, V
     - gm1, uA/V
     - gmb / gm1
     - Cm, pF
     - gm1 / 2 pi Cm, kHz
     - eq. (2), kHz
     - eq. (2) / .ac UGF
     - eq. (9) margin
     - RHP poles
   * - tt
     - 0.490
     - 373
     - 2.84
     - 60.1
     - 986
     - 1480
     - 1.63
     - 89
     - 0
   * - ss_cold
     - 0.513
     - 297
     - 3.08
     - 66.1
     - 714
     - 1071
     - 1.57
     - 125
     - 0
   * - ss_hot
     - 0.552
     - 305
     - 2.98
     - 66.2
     - 733
     - 1099
     - 1.60
     - 71
     - 0
   * - ff_cold
     - 0.441
     - 462
     - 2.65
     - 54.1
     - 1359
     - 2039
     - 1.69
     - 93
     - 0
   * - ff_hot
     - 0.501
     - 437
     - 2.74
     - 54.2
     - 1283
     - 1925
     - 1.72
     - 61
     - 0

.. list-table::
   :header-rows: 1
   :widths: 7 9 14 14 14 14 14 14

   * - corner
     - load, wire
     - UGF, kHz
     - PM, deg
     - GM, dB
     - inner UGF, MHz
     - inner PM, deg
     - inner GM, dB
   * - tt
     - 500p, 100 Ohm
     - 902 / 909 (0.992)
     - 70.8 / 70.8 (+0.1)
     - 54.1 / 52.6 (+1.5)
     - 7.80 / 7.75 (1.006)
     - 132.7 / 132.7 (+0.0)
     - 46.7 / 38.0 (n.c.)
   * -
     - 100p, 100 Ohm
     - 985 / 995 (0.991)
     - 91.1 / 91.2 (-0.1)
     - 40.2 / 38.6 (+1.6)
     - 18.93 / 18.96 (0.998)
     - 109.6 / 109.3 (+0.4)
     - 46.7 / 38.0 (n.c.)
   * -
     - 500p, 1 Ohm
     - 984 / 993 (0.991)
     - 85.0 / 85.0 (-0.0)
     - 47.7 / 46.1 (+1.6)
     - 3.77 / 3.75 (1.005)
     - 72.9 / 73.0 (-0.1)
     - 84.2 / 76.5 (n.c.)
   * -
     - 100p, 1 Ohm
     - 990 / 999 (0.990)
     - 94.6 / 94.8 (-0.2)
     - 33.7 / 32.1 (+1.6)
     - 13.77 / 13.76 (1.000)
     - 67.7 / 67.5 (+0.1)
     - 25.5 / 23.7 (+1.8)
   * - ss_cold
     - 500p, 100 Ohm
     - 678 / 684 (0.992)
     - 75.9 / 75.9 (+0.0)
     - 54.6 / 53.1 (+1.5)
     - 5.12 / 5.10 (1.004)
     - 123.3 / 123.3 (-0.0)
     - 48.1 / 39.8 (n.c.)
   * -
     - 100p, 100 Ohm
     - 715 / 722 (0.990)
     - 92.3 / 92.4 (-0.1)
     - 40.6 / 39.1 (+1.5)
     - 14.15 / 14.18 (0.998)
     - 104.5 / 104.3 (+0.2)
     - 48.1 / 39.8 (n.c.)
   * -
     - 500p, 1 Ohm
     - 716 / 723 (0.990)
     - 87.1 / 87.2 (-0.0)
     - 48.9 / 47.3 (+1.5)
     - 3.25 / 3.24 (1.004)
     - 70.8 / 71.0 (-0.1)
     - 86.0 / 78.5 (n.c.)
   * -
     - 100p, 1 Ohm
     - 717 / 724 (0.990)
     - 94.8 / 95.0 (-0.2)
     - 34.9 / 33.3 (+1.6)
     - 11.64 / 11.65 (0.999)
     - 67.8 / 67.7 (+0.1)
     - 25.9 / 24.2 (+1.7)
   * - ss_hot
     - 500p, 100 Ohm
     - 682 / 687 (0.992)
     - 73.6 / 73.6 (+0.0)
     - 55.4 / 53.8 (+1.6)
     - 3.95 / 3.93 (1.006)
     - 119.5 / 119.4 (+0.1)
     - 48.0 / 39.6 (n.c.)
   * -
     - 100p, 100 Ohm
     - 728 / 736 (0.990)
     - 91.4 / 91.6 (-0.2)
     - 41.4 / 39.8 (+1.6)
     - 11.66 / 11.64 (1.001)
     - 102.8 / 102.5 (+0.3)
     - 48.0 / 39.6 (n.c.)
   * -
     - 500p, 1 Ohm
     - 724 / 731 (0.990)
     - 84.5 / 84.6 (-0.1)
     - 50.3 / 48.7 (+1.6)
     - 2.81 / 2.80 (1.004)
     - 73.9 / 74.0 (-0.1)
     - 86.0 / 78.2 (n.c.)
   * -
     - 100p, 1 Ohm
     - 731 / 738 (0.990)
     - 94.0 / 94.2 (-0.2)
     - 36.4 / 34.7 (+1.7)
     - 10.20 / 10.19 (1.001)
     - 70.4 / 70.2 (+0.2)
     - 28.2 / 26.0 (+2.2)
   * - ff_cold
     - 500p, 100 Ohm
     - 1198 / 1206 (0.993)
     - 66.4 / 66.3 (+0.1)
     - 53.2 / 51.7 (+1.5)
     - 22.46 / 22.68 (0.990)
     - 136.6 / 136.1 (+0.5)
     - 45.5 / 36.4 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1360 / 1372 (0.991)
     - 90.1 / 90.2 (-0.1)
     - 39.2 / 37.7 (+1.6)
     - 32.66 / 32.89 (0.993)
     - 111.6 / 110.9 (+0.8)
     - 45.5 / 36.4 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1362 / 1375 (0.991)
     - 84.4 / 84.4 (+0.0)
     - 45.5 / 44.0 (+1.5)
     - 4.81 / 4.79 (1.006)
     - 72.3 / 72.5 (-0.2)
     - 82.5 / 74.7 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1370 / 1383 (0.990)
     - 95.0 / 95.1 (-0.1)
     - 31.4 / 29.9 (+1.6)
     - 17.61 / 17.61 (1.000)
     - 65.2 / 65.1 (+0.1)
     - 23.8 / 22.1 (+1.6)
   * - ff_hot
     - 500p, 100 Ohm
     - 1114 / 1121 (0.993)
     - 65.0 / 64.9 (+0.1)
     - 54.8 / 53.0 (+1.7)
     - 9.23 / 9.25 (0.998)
     - 135.8 / 136.2 (-0.4)
     - 45.5 / 36.4 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1273 / 1285 (0.991)
     - 89.0 / 89.1 (-0.1)
     - 40.8 / 39.0 (+1.8)
     - 20.45 / 20.83 (0.982)
     - 111.9 / 111.9 (-0.0)
     - 45.5 / 36.4 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1260 / 1270 (0.992)
     - 81.0 / 80.9 (+0.0)
     - 48.2 / 46.4 (+1.8)
     - 3.91 / 3.89 (1.005)
     - 75.3 / 75.6 (-0.3)
     - 82.8 / 74.6 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1283 / 1295 (0.991)
     - 93.5 / 93.6 (-0.2)
     - 34.3 / 32.4 (+1.8)
     - 14.36 / 14.43 (0.995)
     - 68.5 / 68.7 (-0.2)
     - 26.9 / 24.5 (+2.4)

.. note_table end

The model reads the UGF 0.7 to 1.0 % low and holds the outer phase margin within
0.2 degrees and the inner phase margin within 0.8 degrees at every corner and case. It holds
the inner UGF within 0.6 % with 1 Ohm of wire and within 2 % with 100 Ohm, where the wire
flattens the inner loop gain, so a small error in gain moves the crossover far. Its outer
gain margin reads 1.5 to 1.8 dB high, which points at phase lag that it leaves out above the
UGF. The inner gain margin compares only at 100 pF with 1 Ohm, where the model and the .ac
both cross -180 degrees below 1 GHz (the .ac between 78 and 99 MHz) and the model reads it
1.6 to 2.4 dB high. With 500 pF and 1 Ohm the .ac crosses between 4.1 and 5.3 GHz at 75 to
78 dB while the model does not cross. With 100 Ohm the .ac crosses at 2.0 to 2.4 GHz and the
model at 3.5 to 4.3 GHz.

In high drive the model reads the UGF 0.7 to 1.0 % low, holds the outer and the inner phase
margin within 0.2 degrees and the inner UGF within 1.3 % at every corner and case. Its outer
gain margin reads 1.6 to 1.9 dB high, as in the base setting. The .ac crosses -180 degrees in
the inner loop between 3.5 and 6.3 GHz, where the model does not cross, so no inner gain
margin is compared. The one crossing below 1 GHz is into 500 pF with 1 Ohm at ss_cold, where
the .ac phase just passes -180 degrees at 88 MHz, 34 dB down, and the model's stays above
it. The .ac phase margin into 2 nF with 25 Ohm is 62.3 degrees at ff_hot, the least over the
corners. The first table takes eq. (2) against the .ac UGF and the bound of eq. (9) into
2 nF with 25 Ohm.

.. note_table high_drive begin

.. list-table::
   :header-rows: 1
   :widths: 8 6 7 7 6 9 8 9 8 6

   * - corner
     - v1, V
     - gm1, uA/V
     - gmb / gm1
     - Cm, pF
     - gm1 / 2 pi Cm, kHz
     - eq. (2), kHz
     - eq. (2) / .ac UGF
     - eq. (9) margin
     - RHP poles
   * - tt
     - 0.490
     - 373
     - 2.84
     - 60.1
     - 986
     - 1480
     - 1.66
     - 65
     - 0
   * - ss_cold
     - 0.513
     - 297
     - 3.08
     - 66.1
     - 714
     - 1071
     - 1.59
     - 91
     - 0
   * - ss_hot
     - 0.552
     - 305
     - 2.98
     - 66.2
     - 733
     - 1099
     - 1.63
     - 52
     - 0
   * - ff_cold
     - 0.441
     - 462
     - 2.65
     - 54.1
     - 1359
     - 2039
     - 1.73
     - 68
     - 0
   * - ff_hot
     - 0.501
     - 437
     - 2.74
     - 54.2
     - 1283
     - 1925
     - 1.76
     - 45
     - 0

.. list-table::
   :header-rows: 1
   :widths: 7 9 14 14 14 14 14 14

   * - corner
     - load, wire
     - UGF, kHz
     - PM, deg
     - GM, dB
     - inner UGF, MHz
     - inner PM, deg
     - inner GM, dB
   * - tt
     - 2n, 25 Ohm
     - 886 / 893 (0.993)
     - 68.5 / 68.4 (+0.1)
     - 54.0 / 52.3 (+1.7)
     - 4.62 / 4.58 (1.008)
     - 122.3 / 122.3 (+0.0)
     - 57.2 / 44.0 (n.c.)
   * -
     - 500p, 25 Ohm
     - 984 / 994 (0.990)
     - 89.4 / 89.5 (-0.1)
     - 41.9 / 40.1 (+1.7)
     - 10.97 / 10.97 (1.001)
     - 102.1 / 102.2 (-0.0)
     - 57.2 / 44.0 (n.c.)
   * -
     - 2n, 1 Ohm
     - 974 / 983 (0.991)
     - 81.0 / 81.0 (+0.0)
     - 48.9 / 47.2 (+1.7)
     - 2.97 / 2.96 (1.005)
     - 74.2 / 74.3 (-0.1)
     - 81.8 / 71.6 (n.c.)
   * -
     - 500p, 1 Ohm
     - 993 / 1003 (0.990)
     - 93.7 / 93.8 (-0.2)
     - 36.6 / 35.0 (+1.7)
     - 8.87 / 8.86 (1.001)
     - 65.5 / 65.7 (-0.1)
     - 81.8 / 71.6 (n.c.)
   * - ss_cold
     - 2n, 25 Ohm
     - 670 / 676 (0.992)
     - 73.7 / 73.7 (+0.1)
     - 54.6 / 52.9 (+1.7)
     - 3.46 / 3.45 (1.005)
     - 113.6 / 113.6 (-0.0)
     - 59.3 / 46.0 (n.c.)
   * -
     - 500p, 25 Ohm
     - 715 / 722 (0.990)
     - 91.1 / 91.2 (-0.1)
     - 42.4 / 40.8 (+1.7)
     - 8.65 / 8.65 (1.000)
     - 96.1 / 96.2 (-0.1)
     - 59.3 / 46.0 (n.c.)
   * -
     - 2n, 1 Ohm
     - 713 / 720 (0.991)
     - 84.0 / 84.0 (+0.0)
     - 50.1 / 48.5 (+1.6)
     - 2.58 / 2.57 (1.004)
     - 71.6 / 71.8 (-0.2)
     - 83.9 / 73.7 (n.c.)
   * -
     - 500p, 1 Ohm
     - 719 / 726 (0.990)
     - 94.2 / 94.3 (-0.2)
     - 37.9 / 36.3 (+1.6)
     - 7.51 / 7.51 (1.000)
     - 64.7 / 64.9 (-0.1)
     - 84.0 / 34.0 (n.c.)
   * - ss_hot
     - 2n, 25 Ohm
     - 670 / 675 (0.992)
     - 71.1 / 71.1 (+0.0)
     - 55.5 / 53.7 (+1.9)
     - 2.76 / 2.74 (1.006)
     - 111.4 / 111.3 (+0.1)
     - 59.7 / 45.7 (n.c.)
   * -
     - 500p, 25 Ohm
     - 728 / 736 (0.990)
     - 90.1 / 90.2 (-0.2)
     - 43.4 / 41.5 (+1.9)
     - 7.32 / 7.30 (1.002)
     - 94.6 / 94.5 (+0.0)
     - 59.7 / 45.7 (n.c.)
   * -
     - 2n, 1 Ohm
     - 716 / 723 (0.991)
     - 80.8 / 80.7 (+0.0)
     - 51.6 / 49.8 (+1.8)
     - 2.21 / 2.20 (1.005)
     - 75.1 / 75.2 (-0.1)
     - 84.4 / 73.3 (n.c.)
   * -
     - 500p, 1 Ohm
     - 733 / 740 (0.990)
     - 93.2 / 93.4 (-0.2)
     - 39.4 / 37.6 (+1.8)
     - 6.60 / 6.59 (1.002)
     - 67.1 / 67.1 (-0.0)
     - 84.4 / 73.3 (n.c.)
   * - ff_cold
     - 2n, 25 Ohm
     - 1174 / 1181 (0.993)
     - 64.3 / 64.1 (+0.1)
     - 52.9 / 51.2 (+1.6)
     - 8.72 / 8.64 (1.009)
     - 132.4 / 132.5 (-0.1)
     - 54.8 / 42.2 (n.c.)
   * -
     - 500p, 25 Ohm
     - 1356 / 1369 (0.991)
     - 88.0 / 88.0 (-0.1)
     - 40.7 / 39.0 (+1.7)
     - 16.91 / 16.94 (0.998)
     - 109.1 / 109.1 (+0.0)
     - 54.8 / 42.2 (n.c.)
   * -
     - 2n, 1 Ohm
     - 1347 / 1358 (0.991)
     - 79.9 / 79.8 (+0.1)
     - 46.6 / 45.0 (+1.6)
     - 3.80 / 3.78 (1.006)
     - 74.1 / 74.3 (-0.2)
     - 79.5 / 69.8 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1375 / 1389 (0.990)
     - 93.8 / 93.9 (-0.1)
     - 34.3 / 32.7 (+1.6)
     - 11.34 / 11.33 (1.002)
     - 64.0 / 64.2 (-0.2)
     - 79.5 / 69.8 (n.c.)
   * - ff_hot
     - 2n, 25 Ohm
     - 1085 / 1092 (0.994)
     - 62.5 / 62.4 (+0.1)
     - 54.6 / 52.7 (+1.9)
     - 5.12 / 5.06 (1.013)
     - 126.6 / 126.5 (+0.1)
     - 55.8 / 42.2 (n.c.)
   * -
     - 500p, 25 Ohm
     - 1269 / 1281 (0.991)
     - 86.7 / 86.8 (-0.1)
     - 42.5 / 40.6 (+1.9)
     - 11.85 / 11.80 (1.004)
     - 104.8 / 104.8 (+0.1)
     - 55.8 / 42.2 (n.c.)
   * -
     - 2n, 1 Ohm
     - 1235 / 1245 (0.992)
     - 76.0 / 75.9 (+0.1)
     - 49.3 / 47.5 (+1.8)
     - 3.05 / 3.03 (1.007)
     - 77.3 / 77.4 (-0.1)
     - 80.4 / 69.8 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1287 / 1300 (0.991)
     - 92.1 / 92.2 (-0.1)
     - 37.1 / 35.3 (+1.8)
     - 9.33 / 9.30 (1.004)
     - 66.7 / 66.8 (-0.1)
     - 80.4 / 69.7 (n.c.)

.. note_table high_drive end

The model still leaves out the source node of the mirror cascode (lower_b) and the tail, gate
resistance, the non-reciprocal part of the intrinsic capacitances (cdg against cgd) and the
body capacitance of the rppd resistors.

Files and commands
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - benches/note.py
     - the command bench: device values at the operating point and the .ac of both loops,
       written to note_op.json, note_ac.json and note.csv in its run folder
   * - design/note.py
     - the note: ``python3 design/note.py note_op.json --ac note_ac.json --csv note.csv``;
       exits non-zero on a missing or garbled input or on a closed-loop pole of the model in
       the right half-plane
   * - design/smallsignal.py
     - the nodal model of both loops; ``make model`` and ``make sweep`` run it at the
       first-cut point, with Cm, the buffer and its node as built at tt;
       ``python3 design/smallsignal.py --high-drive`` adds the second pair and runs 500 pF
       and 2 nF
   * - design/note_table.py
     - the tables above, from the note bench's run at the five corners in both settings
   * - tests/test_note.py
     - the hand-worked case (tests/cases/note_round.json), its variants with gm2 and gm3
       swapped and with Cm doubled, the same case in high drive with and without the second
       pair, failing inputs, the bench's netlist reading and drive setting, and the tables' runs
