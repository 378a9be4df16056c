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
- Capacitances between two nodes of the model (Cm with the extracted cm_top to cmo
  capacitance, the gate-drain capacitances of M10 and M14, XCS) are stamped between them
  and taken off both nodes' own.
- Cm reaches cbuf through the Miller switch, which opens in power-down: two NMOS halves in
  series (XMcm1 and XMcm2) whose gds at the operating point gives the model's series
  resistor rz, 61 Ohm at tt and 112 Ohm at ss_hot (``make note``). Its middle node's capacitance is added to
  cbuf's. M14 reaches vss through XMSDm, the switch that holds it off while the core waits
  after a wake, and enters through that switch as the second pair does through theirs.
  The power-down logic, the clamps, the wake timer and the v1 floor carry no signal while
  the buffer holds the net; only their capacitances count at their nodes.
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
     - 0.491
     - 373
     - 2.84
     - 60.1
     - 986
     - 1480
     - 1.62
     - 89
     - 0
   * - ss_cold
     - 0.514
     - 297
     - 3.08
     - 66.1
     - 714
     - 1071
     - 1.56
     - 124
     - 0
   * - ss_hot
     - 0.553
     - 305
     - 2.98
     - 66.2
     - 733
     - 1099
     - 1.59
     - 71
     - 0
   * - ff_cold
     - 0.442
     - 462
     - 2.65
     - 54.1
     - 1359
     - 2039
     - 1.68
     - 92
     - 0
   * - ff_hot
     - 0.502
     - 436
     - 2.74
     - 54.2
     - 1282
     - 1923
     - 1.71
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
     - 906 / 914 (0.992)
     - 71.8 / 71.8 (+0.0)
     - 52.9 / 51.3 (+1.6)
     - 6.95 / 6.91 (1.005)
     - 128.8 / 128.5 (+0.3)
     - 44.9 / 38.8 (n.c.)
   * -
     - 100p, 100 Ohm
     - 990 / 1000 (0.990)
     - 92.3 / 92.5 (-0.2)
     - 38.9 / 37.3 (+1.6)
     - 17.03 / 16.97 (1.003)
     - 106.0 / 105.1 (+0.8)
     - 44.9 / 38.8 (n.c.)
   * -
     - 500p, 1 Ohm
     - 991 / 1001 (0.990)
     - 86.1 / 86.1 (-0.1)
     - 46.4 / 44.7 (+1.7)
     - 3.67 / 3.66 (1.003)
     - 71.1 / 71.0 (+0.1)
     - 85.2 / 73.7 (n.c.)
   * -
     - 100p, 1 Ohm
     - 994 / 1004 (0.990)
     - 95.9 / 96.1 (-0.2)
     - 32.5 / 30.8 (+1.6)
     - 13.05 / 13.03 (1.002)
     - 65.8 / 65.4 (+0.5)
     - 25.1 / 23.6 (+1.5)
   * - ss_cold
     - 500p, 100 Ohm
     - 682 / 688 (0.991)
     - 77.1 / 77.1 (-0.0)
     - 53.1 / 51.6 (+1.6)
     - 4.68 / 4.66 (1.003)
     - 119.1 / 118.9 (+0.2)
     - 46.1 / 40.6 (n.c.)
   * -
     - 100p, 100 Ohm
     - 719 / 726 (0.990)
     - 93.7 / 93.9 (-0.2)
     - 39.2 / 37.6 (+1.6)
     - 12.82 / 12.80 (1.001)
     - 100.5 / 99.9 (+0.6)
     - 46.1 / 40.6 (n.c.)
   * -
     - 500p, 1 Ohm
     - 721 / 729 (0.990)
     - 88.4 / 88.5 (-0.1)
     - 47.4 / 45.8 (+1.7)
     - 3.14 / 3.13 (1.002)
     - 68.7 / 68.7 (+0.1)
     - 86.7 / 74.0 (n.c.)
   * -
     - 100p, 1 Ohm
     - 720 / 728 (0.990)
     - 96.3 / 96.5 (-0.2)
     - 33.5 / 31.9 (+1.6)
     - 10.93 / 10.91 (1.001)
     - 65.9 / 65.5 (+0.4)
     - 25.6 / 24.1 (+1.4)
   * - ss_hot
     - 500p, 100 Ohm
     - 686 / 693 (0.991)
     - 75.1 / 75.2 (-0.0)
     - 53.7 / 52.0 (+1.7)
     - 3.65 / 3.63 (1.005)
     - 115.1 / 114.9 (+0.3)
     - 46.1 / 40.5 (n.c.)
   * -
     - 100p, 100 Ohm
     - 733 / 741 (0.990)
     - 93.3 / 93.5 (-0.2)
     - 39.8 / 38.0 (+1.7)
     - 10.53 / 10.50 (1.003)
     - 98.4 / 97.7 (+0.6)
     - 46.1 / 40.5 (n.c.)
   * -
     - 500p, 1 Ohm
     - 731 / 738 (0.990)
     - 86.2 / 86.3 (-0.1)
     - 48.6 / 46.8 (+1.8)
     - 2.71 / 2.71 (1.003)
     - 71.5 / 71.4 (+0.1)
     - 86.7 / 75.5 (n.c.)
   * -
     - 100p, 1 Ohm
     - 735 / 743 (0.990)
     - 95.9 / 96.2 (-0.2)
     - 34.8 / 33.0 (+1.8)
     - 9.47 / 9.45 (1.003)
     - 68.1 / 67.7 (+0.4)
     - 27.7 / 25.9 (+1.8)
   * - ff_cold
     - 500p, 100 Ohm
     - 1202 / 1211 (0.992)
     - 67.2 / 67.2 (+0.0)
     - 52.1 / 50.6 (+1.5)
     - 17.50 / 17.46 (1.003)
     - 135.9 / 135.3 (+0.6)
     - 43.8 / 37.1 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1365 / 1379 (0.990)
     - 91.2 / 91.3 (-0.1)
     - 38.1 / 36.6 (+1.5)
     - 28.34 / 28.16 (1.006)
     - 109.4 / 108.2 (+1.1)
     - 43.8 / 37.1 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1372 / 1386 (0.990)
     - 85.3 / 85.4 (-0.0)
     - 44.3 / 42.7 (+1.6)
     - 4.70 / 4.68 (1.004)
     - 70.7 / 70.7 (+0.1)
     - 83.7 / 73.0 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1376 / 1390 (0.990)
     - 96.1 / 96.3 (-0.2)
     - 30.3 / 28.7 (+1.6)
     - 16.79 / 16.76 (1.002)
     - 63.4 / 62.9 (+0.5)
     - 23.4 / 22.0 (+1.4)
   * - ff_hot
     - 500p, 100 Ohm
     - 1118 / 1126 (0.993)
     - 66.0 / 65.9 (+0.0)
     - 53.4 / 51.7 (+1.7)
     - 8.05 / 8.05 (1.000)
     - 131.9 / 132.0 (-0.1)
     - 43.8 / 37.1 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1279 / 1291 (0.991)
     - 90.3 / 90.5 (-0.2)
     - 39.5 / 37.7 (+1.8)
     - 18.18 / 18.37 (0.990)
     - 107.9 / 107.6 (+0.4)
     - 43.8 / 37.1 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1269 / 1281 (0.991)
     - 82.0 / 82.1 (-0.0)
     - 46.9 / 45.0 (+1.9)
     - 3.81 / 3.79 (1.003)
     - 73.5 / 73.6 (-0.1)
     - 83.9 / 75.1 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1289 / 1302 (0.990)
     - 94.9 / 95.1 (-0.2)
     - 33.0 / 31.1 (+1.9)
     - 13.59 / 13.63 (0.997)
     - 66.5 / 66.3 (+0.2)
     - 26.4 / 24.3 (+2.1)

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
     - 1.65
     - 65
     - 0
   * - ss_cold
     - 0.513
     - 297
     - 3.08
     - 66.1
     - 714
     - 1071
     - 1.57
     - 91
     - 0
   * - ss_hot
     - 0.552
     - 305
     - 2.98
     - 66.2
     - 733
     - 1099
     - 1.61
     - 52
     - 0
   * - ff_cold
     - 0.441
     - 462
     - 2.65
     - 54.1
     - 1359
     - 2039
     - 1.72
     - 68
     - 0
   * - ff_hot
     - 0.501
     - 436
     - 2.74
     - 54.2
     - 1282
     - 1923
     - 1.75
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
     - 890 / 898 (0.992)
     - 69.4 / 69.4 (+0.0)
     - 52.7 / 51.0 (+1.7)
     - 4.36 / 4.33 (1.006)
     - 119.2 / 119.0 (+0.2)
     - 56.3 / 45.7 (n.c.)
   * -
     - 500p, 25 Ohm
     - 989 / 999 (0.990)
     - 90.7 / 90.8 (-0.2)
     - 40.6 / 38.9 (+1.7)
     - 10.25 / 10.23 (1.002)
     - 98.8 / 98.5 (+0.3)
     - 56.3 / 45.7 (n.c.)
   * -
     - 2n, 1 Ohm
     - 982 / 992 (0.990)
     - 82.0 / 82.1 (-0.0)
     - 47.5 / 45.8 (+1.7)
     - 2.91 / 2.90 (1.003)
     - 72.5 / 72.5 (+0.0)
     - 86.0 / 74.9 (n.c.)
   * -
     - 500p, 1 Ohm
     - 998 / 1008 (0.990)
     - 95.0 / 95.2 (-0.2)
     - 35.3 / 33.7 (+1.7)
     - 8.51 / 8.49 (1.002)
     - 63.7 / 63.5 (+0.1)
     - 86.0 / 33.9 (n.c.)
   * - ss_cold
     - 2n, 25 Ohm
     - 674 / 680 (0.991)
     - 74.8 / 74.8 (+0.0)
     - 53.1 / 51.5 (+1.7)
     - 3.28 / 3.27 (1.003)
     - 110.2 / 110.1 (+0.1)
     - 57.7 / 51.1 (n.c.)
   * -
     - 500p, 25 Ohm
     - 719 / 727 (0.990)
     - 92.5 / 92.7 (-0.2)
     - 41.0 / 39.3 (+1.7)
     - 8.06 / 8.05 (1.001)
     - 92.5 / 92.3 (+0.2)
     - 57.7 / 51.1 (n.c.)
   * -
     - 2n, 1 Ohm
     - 719 / 726 (0.990)
     - 85.2 / 85.3 (-0.1)
     - 48.6 / 47.0 (+1.7)
     - 2.51 / 2.51 (1.002)
     - 69.6 / 69.6 (+0.0)
     - 88.5 / 75.5 (n.c.)
   * -
     - 500p, 1 Ohm
     - 723 / 730 (0.990)
     - 95.6 / 95.8 (-0.2)
     - 36.4 / 34.8 (+1.6)
     - 7.14 / 7.13 (1.001)
     - 62.7 / 62.6 (+0.1)
     - 88.1 / 32.9 (n.c.)
   * - ss_hot
     - 2n, 25 Ohm
     - 675 / 681 (0.991)
     - 72.5 / 72.5 (+0.0)
     - 53.8 / 51.9 (+1.9)
     - 2.63 / 2.61 (1.005)
     - 107.8 / 107.6 (+0.2)
     - 57.8 / 48.2 (n.c.)
   * -
     - 500p, 25 Ohm
     - 734 / 741 (0.990)
     - 91.9 / 92.1 (-0.2)
     - 41.7 / 39.8 (+1.9)
     - 6.79 / 6.77 (1.003)
     - 90.6 / 90.3 (+0.3)
     - 57.8 / 48.2 (n.c.)
   * -
     - 2n, 1 Ohm
     - 724 / 732 (0.990)
     - 82.3 / 82.4 (-0.1)
     - 49.8 / 48.0 (+1.9)
     - 2.15 / 2.14 (1.003)
     - 72.8 / 72.7 (+0.1)
     - 88.4 / 78.0 (n.c.)
   * -
     - 500p, 1 Ohm
     - 738 / 746 (0.990)
     - 95.1 / 95.3 (-0.2)
     - 37.7 / 35.9 (+1.9)
     - 6.23 / 6.21 (1.003)
     - 64.6 / 64.5 (+0.1)
     - 88.0 / 78.0 (n.c.)
   * - ff_cold
     - 2n, 25 Ohm
     - 1178 / 1187 (0.993)
     - 65.0 / 64.9 (+0.1)
     - 51.7 / 50.1 (+1.6)
     - 7.92 / 7.86 (1.008)
     - 129.4 / 129.2 (+0.2)
     - 55.0 / 43.5 (n.c.)
   * -
     - 500p, 25 Ohm
     - 1363 / 1376 (0.990)
     - 89.0 / 89.2 (-0.1)
     - 39.5 / 37.9 (+1.6)
     - 15.53 / 15.49 (1.003)
     - 105.9 / 105.4 (+0.4)
     - 55.0 / 43.5 (n.c.)
   * -
     - 2n, 1 Ohm
     - 1357 / 1371 (0.990)
     - 80.8 / 80.7 (+0.0)
     - 45.3 / 43.7 (+1.6)
     - 3.73 / 3.72 (1.004)
     - 72.6 / 72.5 (+0.0)
     - 82.3 / 72.7 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1382 / 1397 (0.990)
     - 95.0 / 95.1 (-0.2)
     - 33.1 / 31.5 (+1.6)
     - 10.93 / 10.91 (1.002)
     - 62.3 / 62.1 (+0.2)
     - 82.3 / 32.0 (n.c.)
   * - ff_hot
     - 2n, 25 Ohm
     - 1089 / 1097 (0.993)
     - 63.4 / 63.3 (+0.1)
     - 53.3 / 51.4 (+1.8)
     - 4.80 / 4.75 (1.011)
     - 123.5 / 123.2 (+0.3)
     - 55.0 / 43.7 (n.c.)
   * -
     - 500p, 25 Ohm
     - 1276 / 1288 (0.990)
     - 88.0 / 88.1 (-0.1)
     - 41.2 / 39.3 (+1.9)
     - 11.02 / 10.96 (1.006)
     - 101.2 / 100.8 (+0.4)
     - 55.0 / 43.7 (n.c.)
   * -
     - 2n, 1 Ohm
     - 1245 / 1256 (0.991)
     - 77.0 / 77.0 (+0.1)
     - 47.9 / 46.1 (+1.8)
     - 3.00 / 2.98 (1.005)
     - 75.7 / 75.6 (+0.1)
     - 84.6 / 75.9 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1295 / 1308 (0.990)
     - 93.5 / 93.7 (-0.2)
     - 35.7 / 33.9 (+1.8)
     - 8.95 / 8.91 (1.004)
     - 64.7 / 64.5 (+0.1)
     - 84.6 / 76.0 (n.c.)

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
