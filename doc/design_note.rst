Design note
===========

The core is a three-stage reversed single active Miller compensated (RSAMC) amplifier after
"A Novel Topology in RNMC Amplifiers with Single Miller Compensation Capacitor" (Jalalifar,
Yavari, Raissi). A folded cascode with an NMOS input pair drives v1, the common-source M10
drives v2, and the third stage is M11 into the PMOS mirror M12/M13 with M14 as the
feedforward device. One Miller capacitor Cm returns out into cbuf, the source of the
output-side NMOS cascode XM5A, which acts as the current buffer gmb. The note takes every
small-signal value from ngspice at the operating point of the extracted core, evaluates the
paper's equations with them, adds what the paper leaves out, and holds the nodal model of
both loops against the transistors' .ac at each corner. Every figure here comes from the run
named under "Prediction against the .ac" unless its sentence names another.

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
     - the paper's third stage is M11 into the M12/M13 mirror
   * - gmf
     - gm of M14
     -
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

At tt these give GBW 1.49 MHz, z1 4.2 MHz, z2 285 MHz, a pair at 194 MHz with a damping of
0.34 into 500 pF, 89 times the GBW as the bound of (9), no Routh sign change, and a
Butterworth Cm of 0.63 pF. None of this describes the core:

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
     - 131 MHz
   * - cbuf
     - (gmb + gbuf) / (2 pi Ccb)
     - 687 MHz
   * - output-side fold node
     - (gmc + gfold) / (2 pi Cfa)
     - 303 MHz
   * - stage-2 output
     - g2 / (2 pi C2)
     - 84 MHz
   * - M12 mirror
     - (gm12 + g12) / (2 pi Cm12)
     - 175 MHz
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

The inner-loop estimate reads 8 % low into 500 pF and 25 % high into 100 pF against the .ac
with 1 Ohm of wire (3.80 and 14.1 MHz at tt). With 100 Ohm the load leaves the loop above the
wire pole, and the inner crossover moves to 4 to 38 MHz over the corners and loads.

Choices
-------

- gm1 is sized for noise, not for the smallest Cm. Eq. (7) would allow a Cm of 0.63 pF at
  tt, but the input pair, the fold sources and the mirror share the 40 nV/rtHz at 100 kHz,
  and a gm1 near 100 uA/V would leave the fold and mirror terms alone at 35 to 42 nV/rtHz
  ("Design review of the architecture plan", the note after R10). At 300 to 465 uA/V over
  the corners, gm1 sets Cm for the UGF instead.
- Cm is 60 pF as built, eight plates of 7.5 pF (70.7 um square). The plan had 40 pF, which
  the model's Cm sweep had chosen. With the buffer on the PMOS cascode the phase margin into
  500 pF with 100 Ohm of wire was then 57 to 58 degrees at the fast corners, and 50 pF
  raised it above 60 ("Design failures", section "Phase margin under 60 degrees at the fast
  corners"). The move of the buffer to the NMOS cascode cost margin at ff_hot again, and
  60 pF buys it back (65.0 degrees in the .ac at ff_hot) and leaves the second drive setting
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
     - 427
     - 854
     - 2134
     - 4268
     - 8536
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
     - 209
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

Operating point and values
--------------------------

benches/note.py runs one ngspice deck on the netlist that signoff simulates, with the
extracted core and the schematic bias. It finds each device of the core by the nets on its
terminals (for example M14 has its gate on v1 and its channel between out and vss), since
extraction renumbers devices and flattens names, and it fails on any device with no place
in the core.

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
  gbuf / (2 pi Cm), near 60 kHz, Cm holds cbuf and XM5A loses its cascode gain. Folded into
  a conductance to ground, as for the PMOS cascode, it read the inner-loop gain about 45 %
  high at tt and the outer phase margin 3 to 4 degrees high.

Prediction against the .ac
--------------------------

Each cell gives the model, the .ac, and in brackets their ratio (UGF) or difference (margins,
model less .ac). A gain margin is compared only where both cross -180 degrees below 1 GHz
(n.c. otherwise). Above 1 GHz the model holds nothing but node capacitances, and a loop that
does not cross in the sweep reads its attenuation at the sweep's end. The first table gives the
operating point, eq. (2) against the .ac UGF into 500 pF with 100 Ohm, the ratio of the bound
of eq. (9) to eq. (2) into 500 pF, and the model's closed-loop poles in the right half-plane
over all four cases.

The tables are generated by design/note_table.py from the note bench's five runs:
``signoff sim signoff/kutvane.toml note --out build/signoff/note``, then
``python3 design/note_table.py build/signoff/note --rst doc/design_note.rst``.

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
     - 374
     - 2.84
     - 60.1
     - 991
     - 1486
     - 1.63
     - 89
     - 0
   * - ss_cold
     - 0.514
     - 298
     - 3.08
     - 66.1
     - 717
     - 1076
     - 1.57
     - 125
     - 0
   * - ss_hot
     - 0.553
     - 306
     - 2.98
     - 66.2
     - 735
     - 1103
     - 1.60
     - 71
     - 0
   * - ff_cold
     - 0.442
     - 465
     - 2.65
     - 54.1
     - 1366
     - 2049
     - 1.69
     - 93
     - 0
   * - ff_hot
     - 0.502
     - 439
     - 2.74
     - 54.2
     - 1288
     - 1933
     - 1.72
     - 62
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
     - 905 / 912 (0.992)
     - 70.8 / 70.8 (+0.0)
     - 55.8 / 54.0 (+1.8)
     - 8.11 / 8.13 (0.998)
     - 135.1 / 135.3 (-0.2)
     - 55.4 / 39.2 (n.c.)
   * -
     - 100p, 100 Ohm
     - 989 / 999 (0.991)
     - 91.1 / 91.2 (-0.2)
     - 41.8 / 40.0 (+1.8)
     - 19.94 / 20.17 (0.989)
     - 114.2 / 114.1 (+0.0)
     - 55.4 / 39.2 (n.c.)
   * -
     - 500p, 1 Ohm
     - 987 / 996 (0.991)
     - 85.0 / 85.1 (-0.1)
     - 49.4 / 47.6 (+1.8)
     - 3.80 / 3.79 (1.002)
     - 73.7 / 73.8 (-0.1)
     - 88.0 / 77.7 (n.c.)
   * -
     - 100p, 1 Ohm
     - 994 / 1003 (0.990)
     - 94.6 / 94.8 (-0.2)
     - 35.4 / 33.5 (+1.9)
     - 14.03 / 14.08 (0.997)
     - 70.4 / 70.4 (-0.0)
     - 28.3 / 25.7 (+2.5)
   * - ss_cold
     - 500p, 100 Ohm
     - 681 / 687 (0.992)
     - 75.9 / 75.9 (-0.0)
     - 56.2 / 54.5 (+1.7)
     - 5.24 / 5.24 (0.999)
     - 125.1 / 125.3 (-0.2)
     - 56.9 / 41.2 (n.c.)
   * -
     - 100p, 100 Ohm
     - 718 / 725 (0.991)
     - 92.3 / 92.4 (-0.2)
     - 42.2 / 40.5 (+1.8)
     - 14.66 / 14.78 (0.991)
     - 108.4 / 108.5 (-0.1)
     - 56.9 / 41.3 (n.c.)
   * -
     - 500p, 1 Ohm
     - 719 / 726 (0.990)
     - 87.2 / 87.3 (-0.1)
     - 50.6 / 48.8 (+1.8)
     - 3.28 / 3.27 (1.001)
     - 71.6 / 71.8 (-0.2)
     - 90.3 / 79.9 (n.c.)
   * -
     - 100p, 1 Ohm
     - 720 / 727 (0.990)
     - 94.9 / 95.0 (-0.2)
     - 36.6 / 34.8 (+1.8)
     - 11.85 / 11.90 (0.996)
     - 70.4 / 70.5 (-0.0)
     - 28.6 / 26.2 (+2.4)
   * - ss_hot
     - 500p, 100 Ohm
     - 684 / 689 (0.992)
     - 73.7 / 73.7 (-0.0)
     - 57.0 / 55.1 (+1.9)
     - 4.01 / 4.00 (1.003)
     - 120.9 / 120.9 (+0.0)
     - 56.6 / 40.9 (n.c.)
   * -
     - 100p, 100 Ohm
     - 731 / 738 (0.990)
     - 91.4 / 91.6 (-0.2)
     - 43.1 / 41.2 (+1.9)
     - 11.94 / 11.97 (0.998)
     - 105.9 / 105.8 (+0.1)
     - 56.6 / 40.9 (n.c.)
   * -
     - 500p, 1 Ohm
     - 726 / 733 (0.990)
     - 84.6 / 84.7 (-0.1)
     - 52.0 / 50.1 (+1.9)
     - 2.84 / 2.83 (1.002)
     - 74.6 / 74.6 (-0.1)
     - 90.8 / 79.5 (n.c.)
   * -
     - 100p, 1 Ohm
     - 733 / 740 (0.990)
     - 94.1 / 94.3 (-0.2)
     - 38.1 / 36.1 (+2.0)
     - 10.35 / 10.36 (0.999)
     - 72.6 / 72.5 (+0.1)
     - 31.5 / 28.2 (+3.3)
   * - ff_cold
     - 500p, 100 Ohm
     - 1202 / 1211 (0.993)
     - 66.4 / 66.4 (+0.1)
     - 54.9 / 53.1 (+1.8)
     - 26.53 / 27.78 (0.955)
     - 139.2 / 138.4 (+0.8)
     - 54.2 / 37.5 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1366 / 1379 (0.991)
     - 90.1 / 90.2 (-0.1)
     - 40.9 / 39.1 (+1.8)
     - 36.88 / 38.01 (0.970)
     - 116.7 / 115.9 (+0.8)
     - 54.2 / 37.5 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1368 / 1380 (0.991)
     - 84.5 / 84.5 (-0.0)
     - 47.2 / 45.4 (+1.8)
     - 4.87 / 4.85 (1.002)
     - 73.3 / 73.5 (-0.2)
     - 85.5 / 75.7 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1376 / 1390 (0.991)
     - 95.0 / 95.2 (-0.2)
     - 33.2 / 31.3 (+1.9)
     - 18.01 / 18.09 (0.996)
     - 68.2 / 68.3 (-0.0)
     - 26.4 / 24.1 (+2.4)
   * - ff_hot
     - 500p, 100 Ohm
     - 1117 / 1125 (0.993)
     - 65.0 / 65.0 (+0.0)
     - 56.5 / 54.5 (+1.9)
     - 9.65 / 9.60 (1.005)
     - 138.3 / 138.3 (-0.0)
     - 53.8 / 37.4 (n.c.)
   * -
     - 100p, 100 Ohm
     - 1278 / 1290 (0.991)
     - 89.0 / 89.1 (-0.1)
     - 42.5 / 40.5 (+2.0)
     - 21.59 / 21.72 (0.994)
     - 116.4 / 116.3 (+0.2)
     - 53.8 / 37.5 (n.c.)
   * -
     - 500p, 1 Ohm
     - 1263 / 1274 (0.991)
     - 81.1 / 81.0 (+0.0)
     - 50.0 / 48.0 (+2.0)
     - 3.95 / 3.93 (1.004)
     - 76.1 / 76.2 (-0.1)
     - 86.5 / 75.7 (n.c.)
   * -
     - 100p, 1 Ohm
     - 1288 / 1300 (0.991)
     - 93.5 / 93.7 (-0.2)
     - 36.1 / 34.0 (+2.0)
     - 14.62 / 14.63 (1.000)
     - 71.1 / 71.1 (+0.0)
     - 30.2 / 26.9 (+3.3)

.. note_table end

The model reads the UGF 0.7 to 1.0 % low and holds the outer phase margin within
0.3 degrees and the inner phase margin within 1 degree at every corner and case. It holds
the inner UGF within 0.5 % with 1 Ohm of wire and within 5 % with 100 Ohm, where the wire
flattens the inner loop gain, so a small error in gain moves the crossover far. Its outer
gain margin reads 1.7 to 2.0 dB high, which points at phase lag that it leaves out above the
UGF. The inner gain margin compares only at 100 pF with 1 Ohm (2.4 to 3.3 dB high). With
500 pF and 1 Ohm the .ac crosses -180 degrees between 4.9 and 6.3 GHz at 76 to 80 dB while
the model does not cross at all, and with 100 Ohm both cross above 2 GHz.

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
       first-cut point, with Cm, the buffer and its node as built at tt
   * - design/note_table.py
     - the tables above from the five runs
   * - tests/test_note.py
     - the hand-worked case (tests/cases/note_round.json), its variants with gm2 and gm3
       swapped and with Cm doubled, failing inputs, and the bench's netlist reading
