Design failures
===============

Each failure met while building the buffer: the symptom, its cause, the fix and the run
that showed it. Runs are named by their command; ``signoff sim`` runs the schematic
netlists of ``signoff/kutvane.toml`` with the kit's corner models.

Inner loop unstable without a damped pole at v1 (Cm sweep)
----------------------------------------------------------
Symptom
  The plan's first cut (Cm 10 pF, a grounded capacitor at v1, stage-2 output conductance
  6 uA/V) has right-half-plane open-loop poles at 100 pF and 500 pF while the outer loop
  still reads a phase margin above 55 degrees. Test ``test_first_cut_without_damping_is_unstable``
  in the small-signal model's tests holds this case.
Cause
  Above gmb / (2 pi Cm) the cascode feeds the output back into v1; v1 and out are both
  integrators there, so the inner loop (v1, out, Cm, cbuf) crosses over near -180 degrees.
Fix
  A series rppd and cap_cmim at v1 (R1 5 kOhm, C1 5 pF) makes v1 resistive above about
  6 MHz, and gmb is planned at 3.3 gm1 (1 mA/V). Cm was then swept on the model, worst case
  over gm +/- 25 % and Cm +/- 20 % at 100 pF and 500 pF:

  ======= ====== ======= ====== ======== ======== ============
  damping Cm, pF PM, deg GM, dB inner PM inner GM min UGF, kHz
  ======= ====== ======= ====== ======== ======== ============
  yes     10     24.2    18.6   89.6     22.1     1444
  yes     20     35.3    19.4   72.1     20.2     1194
  yes     30     46.4    19.9   65.3     19.6     938
  yes     40     57.0    20.1   61.8     19.2     738
  yes     50     67.0    20.3   57.1     19.0     599
  yes     60     74.9    20.5   53.8     18.9     500
  no      10     7.5     4.5    50.1     19.1     1508
  no      20     19.3    3.2    27.2     13.6     1277
  no      30     20.1    1.5    18.2     10.8     985
  no      40     -0.9    2.0    13.6     8.9      752
  no      50     -9.6    0.9    10.8     7.6      601
  no      60     -15.5   1.9    8.9      6.7      500
  ======= ====== ======= ====== ======== ======== ============

  Without damping no Cm holds both margins, and from 40 pF the spread holds an unstable
  case. With damping, 40 pF is the smallest step where the outer (57.0) and inner (61.8)
  phase margins both clear 55 degrees; 50 pF gives the same worst margin (57.1, inner) at a
  lower UGF (599 kHz against 738 kHz), so the core uses 40 pF.
Run
  ``make sweep`` (``python3 design/smallsignal.py --sweep``).

Follower bench latched with out near zero
-----------------------------------------
Symptom
  ``error_mv = 567.92`` at tt with ref at 0.57 V; out stayed near 0 V after power-up.
Cause
  A bench fault: sense was tied to the load node, but nothing joined out to the load, so
  the loop was open and the output stage drove a floating node.
Fix
  A wire resistor from out to the sensed load in the follower, offset, start-up and supply
  benches (every bench now has one; see the wire entry below). The error fell to 0.42 mV.
Run
  ``signoff sim signoff/kutvane.toml follower --corner tt --at vref=0.57``.

Diode-side mirror cascode in triode at tt
-----------------------------------------
Symptom
  Vds - Vdsat of XM5B at -9 mV at tt, with XM6 at 25u/2u and an rppd resistor setting the
  cascode bias.
Cause
  The wide-swing mirror hangs the XM6 gates on the drain of XM5B, so XM5B sees
  Vgs(XM6) - Vds(XM6); a wide XM6 in moderate inversion has too small a Vgs for that, and
  the rppd drop does not follow the NMOS threshold.
Fix
  XM6 narrowed to 10u/2u (its flicker noise held by L of 2u), and the rppd tail of the
  cascode bias replaced by xmntail, a triode NMOS replica of XM6 under vbnc whose Vds
  follows the mirror's threshold. tt then reads 58.5 mV.
Run
  ``signoff sim signoff/kutvane.toml op --corner tt`` (figure sat_min_mv, weakest device on
  its stderr).

Short-channel mirror doubled the noise
--------------------------------------
Symptom
  ``vn_100k_nv = 64.7`` at tt with XM6 at 3u/0.5u (tried to raise its threshold for
  headroom at ff_hot).
Cause
  Flicker noise of the short mirror devices, about 41.8 nV/rtHz input-referred each.
Fix
  Rejected; XM6 went back to a 2u length (entry above), and tt reads 30.7 nV/rtHz.
Run
  ``signoff sim signoff/kutvane.toml noise --corner tt``.

Fold-source flicker noise at ss_hot
-----------------------------------
Symptom
  ``vn_100k_nv = 41.0`` at ss_hot with the fold sources XM3A/B at 78u/2u.
Cause
  Flicker noise of the fold sources, which carry 65 uA each at low gm/Id.
Fix
  XM3A/B at 117u/3u, the same W/L and more gate area; ss_hot reads 38.19 nV/rtHz.
Run
  ``signoff sim signoff/kutvane.toml noise --corner ss_hot``.

Mirror headroom at the hot and fast corners
-------------------------------------------
Symptom
  Rows saturation and dc_gain missed: Vds - Vdsat of XM5A at -75.6 mV at ff_hot with ref
  at 0.65 V, and DC gain 78.10 dB at ff_hot (90.5 dB at tt). XM5B reads -4.5 mV at ss_hot
  and XM5A 42.8 mV at ff_cold.
Cause
  The design review's finding R5. At ff_hot v1, the Vgs of M10, is 0.496 V (op bench,
  ref 0.55 V); XM6A has a threshold of 0.129 V, Vgs 0.499 V and Vdsat 0.328 V, and XM5A
  needs 0.163 V (PSP vth, vdss of the two devices, read from the same op deck at ff_hot,
  ref 0.55 V, with those vectors saved while debugging), which leaves about 6 mV against
  the 100 mV that two 50 mV margins need. v1 can't move up: at ss_hot and
  1.08 V the PMOS stack above it already has only 91 mV (XM3) and 51 mV (XM4A) of margin
  with the fold node at 0.753 V.
Attempts
  1. XM6 25u/2u with an rppd cascode-bias tail: tt -9 mV (XM5B), noise 32.3 nV/rtHz at tt.
  2. XM6 width swept with the rppd tail: 10u/2u gave tt 34.7 mV, and with a 61 kOhm tail
     tt 55 mV but ss_cold 35 mV and ff_hot -80 mV; 6u/2u gave tt -13 mV; 4u/2u gave tt
     -35 mV, ff_hot -80 mV and a 3 mV output error.
  3. Short XM6 (5u/1u, 3u/0.5u) for a higher threshold: ff_hot improved to +25 mV on the
     worst stage-1 device, but noise rose to 64.7 nV/rtHz at tt (entry above).
  4. Triode NMOS replica (0.3u, L of 1.0u to 1.4u) in place of the rppd tail: with XM6 at
     10u/2u and L of 1.3u, tt 58 mV, ss_cold 54.5 mV, ff_cold 42.8 mV, ss_hot -4.5 mV and
     ff_hot -74 mV.
Status
  Open and listed in signoff/pending with the figures of the last full run.
Run
  ``signoff sim signoff/kutvane.toml op --corner ff_hot`` (v1 0.496 V and 0.495 V,
  sat_min_mv -74.2 and -75.6 at ref 0.55 and 0.65 V, weakest device s1_m5a), the op bench
  at the other corners, and ``signoff run signoff/kutvane.toml``.

Noise bench started from a non-physical operating point
-------------------------------------------------------
Symptom
  ``vn_100k_nv = 4.6162e+07`` at ff_cold with 100 Ohm of wire, 25.088 with 1 and 10 Ohm.
Cause
  The operating-point search of the noise deck, started from zero, ended with vbnc at
  -1.6e14 V and v1 at 0 V. The circuit is the same at DC for every wire value, so the
  point was a failed search, not a second state of the buffer (the start-up bench ramps the
  supply at every corner and reaches the reference).
Fix
  ``.nodeset`` of out and the load at 0.6 V in the noise deck; ff_cold reads 25.088 nV/rtHz
  with 100 Ohm.
Run
  ``signoff sim signoff/kutvane.toml noise --corner ff_cold --at rwire=1,10,100``.

Phase margin lost to the wire from the pin to the sensed load
--------------------------------------------------------------
Symptom
  With sense tied to out at the load, the wire resistance and the load make a pole inside
  the loop while Cm senses the near end. The outer phase margin into 500 pF falls with the
  wire: at tt 80.5 (1 Ohm), 70.9 (50), 63.5 (100), 53.6 (200), 47.1 (300) and 39.0 degrees
  (500 Ohm); at ff_hot 65.8 (50), 58.3 (100) and 52.8 degrees (150 Ohm).
Cause
  The wire pole, 1 / (2 pi Rwire Cload), is 3.2 MHz at 100 Ohm and 500 pF, about twice the
  1.2 to 1.4 MHz crossover.
Fix
  The largest allowed wire is 100 Ohm (worst phase margin 58.3 degrees, ff_hot, 500 pF).
  Every bench puts 100 Ohm between out and the sensed load, and the project rows
  short_wire_* and the inner-loop rows also read 1 Ohm, where the gain margins are
  smallest. The datasheet, not built yet, carries the rule (pending row datasheet).
Run
  ``signoff sim signoff/kutvane.toml ac --corner tt --at rwire=10,50,100,200,300,500``,
  ``signoff sim signoff/kutvane.toml ac --corner tt --at rwire=1,100`` (the 1 Ohm figure)
  and ``signoff sim signoff/kutvane.toml ac --at rwire=50,100,150`` (every corner).
