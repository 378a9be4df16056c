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
  in the small-signal model's tests holds this case, with the current buffer taken as an
  ideal cascode (no drain conductance from v1 to the buffer node) as the plan's model had it.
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
  lower UGF (599 kHz against 738 kHz), so the core first used 40 pF. It later went to 50 pF
  for phase margin at the fast corners (section "Phase margin under 60 degrees at the fast
  corners").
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
  5. A self-biased high-swing (Sooch) mirror, whose cascode bias is the top of an rppd in
     the mirror's input branch, was worked through on paper and not built. The diode-side
     cascode's drain is still the mirror gate, so the diode-side stack must hold two
     saturated devices within Vgs of XM6, which needs Vgs - Vdsat of XM6 above Vdsat of XM5
     plus 100 mV, about 0.25 V. At ff_hot no sg13_lv NMOS gets there at 50 uA: a diode
     sweep of W/L from 5 to 200 and L from 0.5 to 4 um gave at most 0.15 V (5u/0.5u),
     0.12 V at 10u/2u. The resistor moves the cascode gate, not that stack, so the
     connection itself had to change.
  6. Level-shifted wide-swing mirror with vbn sinks. The diode-side cascode drain (mirror)
     is held a resistor drop above the mirror gates (gate) by a sink at gate, with a copy of
     the sink at lower_a to keep both sides balanced. The cascode bias became a replica of
     M10 at 1.5 times its density, so vbnc followed v1. Every stage-1 device held 50 mV at
     the five corners, but the sinks (one UN each, at the bias density) had only 20 mV over
     Vdsat at ff_hot, and their Vds differed (Vgs of XM6 against lower_a), which gave a
     systematic output error of 1.2 to 1.4 mV at ss_cold (op_error over 1 mV).
  7. The shift current is drawn by XMSG, half an XM6 finger wired as a diode, and copied
     on the output side by XMSA, half a finger beside XM6A, so both sides match by
     geometry. A full finger pair still left 0.7 to 1.2 mV of output error, because the
     two halves see different Vds and an L = 3 um NMOS in this kit has an early voltage
     near 2 V; half a finger brought the error under 0.26 mV. The cascode bias is now a
     short-channel (0.18 um) replica of the cascode at its density, 0.10 to 0.11 V above
     the cascodes' Vgs at every corner, on 23 kOhm of rppd whose drop follows the bias
     current like the mirror's Vdsat. XM6 went to 80u/3u (W/L of 27) for a lower Vdsat,
     and the PMOS cascodes to 125u to keep 50 mV at ff_hot with 1.08 V.
Status
  Closed. Every stage-1 device keeps at least 52 mV over its Vdsat at the five corners and
  at 1.08 and 1.32 V at each of them (rows saturation and saturation_supply), and DC gain
  is at least 82.4 dB (ss_hot). The figures on the extracted core are in the README.
Run
  ``signoff sim signoff/kutvane.toml op --at vdd=1.08,1.32`` while sizing (schematic), and
  ``signoff run signoff/kutvane.toml`` for the figures above. The diode sweep of attempt 5
  was a scratch deck of NMOS diodes at 50 uA at the five corners, not kept.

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
  the loop while Cm senses the near end. The outer phase margin into 500 pF (Cm of 40 pF,
  schematic) falls with the wire: at tt 80.5 (1 Ohm), 70.9 (50), 63.5 (100), 53.6 (200), 47.1 (300) and 39.0 degrees
  (500 Ohm); at ff_hot 65.8 (50), 58.3 (100) and 52.8 degrees (150 Ohm).
Cause
  The wire pole, 1 / (2 pi Rwire Cload), is 3.2 MHz at 100 Ohm and 500 pF, about twice the
  1.2 to 1.4 MHz crossover.
Fix
  The largest allowed wire is 100 Ohm (worst phase margin 58.3 degrees, ff_hot, 500 pF).
  Every bench puts 100 Ohm between out and the sensed load, and the project rows
  short_wire_* and the inner-loop rows also read 1 Ohm, where the gain margins are
  smallest. The datasheet, not built yet, carries the rule (pending row datasheet). With
  Cm at 50 pF on the extracted core, ff_hot reads 63.3 degrees at 100 Ohm and 57.5 at
  150 Ohm.
Run
  ``signoff sim signoff/kutvane.toml ac --corner tt --at rwire=10,50,100,200,300,500``,
  ``signoff sim signoff/kutvane.toml ac --corner tt --at rwire=1,100`` (the 1 Ohm figure)
  and ``signoff sim signoff/kutvane.toml ac --at rwire=50,100,150`` (every corner), then
  ``signoff sim signoff/kutvane.toml ac --at rwire=100,150`` on the extracted core.

Phase margin under 60 degrees at the fast corners
-------------------------------------------------
Symptom
  With the new mirror, phase margin into 500 pF with 100 Ohm of wire read 57.0 degrees at
  ff_hot and 58.0 at ff_cold, inside the 55 degree limit but short of the 60 degrees that
  we keep before extraction takes its share.
Cause
  The unity-gain frequency is highest at the fast corners (1.5 MHz into 100 pF) and the
  wire pole at 100 Ohm and 500 pF sits at 3.2 MHz.
Fix
  Cm from 40 to 50 pF, as eight plates of 6.25 pF. The model's sweep puts 50 pF at the
  same worst margin as 40 pF (inner loop 57.1 degrees over the spread). On the schematic,
  ff_hot then read 63.6 degrees and ugf_slow 789 kHz (ss_hot).
Run
  ``signoff sim signoff/kutvane.toml ac`` (schematic, before and after) and ``make sweep``.

Bias noise on the extracted core
--------------------------------
Symptom
  ``vn_100k_nv = 36.325`` at ss_hot on the extracted core against 35.26 on the schematic,
  over the 36 nV/rtHz that we keep before layout.
Cause
  At 100 kHz the bias devices were the largest single terms at ss_hot (xmref 8.7,
  xmpcsink 6.7 and xmmirror 6.5 nV/rtHz, read from the noise deck with one summary point
  at 100 kHz). Their filters had a corner near 100 kHz, so they hardly filtered there.
Fix
  Filter resistors from 100 to 400 kOhm (corner near 26 kHz). ss_hot reads 34.03 nV/rtHz
  and the worst start-up time grew from 14.9 to 24.0 us (ss_cold, 10 us ramp).
Run
  ``signoff run signoff/kutvane.toml`` (36.325, extracted core) and ``signoff sim
  signoff/kutvane.toml noise`` and ``... startup`` after the change.

Step asymmetry at ff_hot
------------------------
Symptom
  In the settle deck at ff_hot the falling 100 mV step undershoots further than the rising
  one overshoots: 11.8 % against 6.7 % with Cm at 50 pF (19 % against 10 % at 40 pF).
Cause
  Slewing of one output device. On the falling edge v1 jumps to 0.70 V, v2 falls to
  0.15 V and M11 cuts off (1 uA), so the PMOS mirror M12 and with it M13 fall to 5 uA while
  M14 sinks 246 uA. When the loop turns round, M12 has to restart from near zero current,
  where its node is slow, and the output runs on until M13 is back. On the rising edge M14
  only drops to 42 uA, since v1 dips to 0.35 V, and M13 pushes 313 uA. The small-signal
  loop is the same for both edges.
Fix
  None. It is the large-signal recovery of the class-AB push path, not a fault: the step
  settles to 0.1 % in 0.95 us at ff_hot against 6 us, and the late ringing stays under
  2e-5 % of the step. A keep-alive current in M11 would speed the push path but adds four
  times its value in M13 at every corner, and ff_hot already draws 392 uA against 400.
Run
  The settle deck at ff_hot (schematic) with the currents of M11, M13 and M14 and the nodes
  v1 and v2 saved, in a scratch copy of the deck; ``signoff sim signoff/kutvane.toml settle
  --corner ff_hot`` for the figure.

Mirror margins at both resistor ends
------------------------------------
Symptom
  With the resistor and capacitor corner opposite to the process corner, which no locked
  corner runs, stage 1 ran out of room at 105 C and 1.08 V. The crossings bench (below) on
  the extracted core of the earlier design read 79.43 dB of DC gain at sf with bcs, and a
  smallest Vds - Vdsat of -3.0 mV on XM4A there, 8.05 mV on XM4A at ss with bcs, 40.2 mV on
  XM5A at ff with wcs and 47.8 mV on XM3A at ss with bcs and -20 C.
Run
  ``signoff sim signoff/kutvane.toml crossings --corner tt`` (extracted core, forty points,
  both ends of the settling step), and while sizing a scratch sweep of the same op circuit
  over the forty points on the schematic that printed Vds, Vdsat and the current of every
  stage-1 device (not kept).
Cause
  v1 sits at the Vgs of M10, which follows the NMOS threshold and the bias current, while the
  PMOS stack above it (XM3, XM4) and the NMOS stack below it (XM5, XM6) need their Vdsat,
  which follows the current only. At 105 C and 1.08 V the two stacks left v1 a window of
  0.45 to 0.57 V at bcs, and v1 ran from 0.44 V (ff, wcs) to 0.58 V (ss, bcs). Within the
  PMOS stack the split was also off: the fold-source Vsd was the drop of a bias current on
  xrshift, which grows with temperature as the current does, while the fold sources need
  their Vdsat plus a fixed margin. At sf (slow NMOS sets the bias current, fast PMOS needs
  less) the fold sources got 109 mV of margin and the cascode XM4A none.
Attempts
  1. Fold sources at a lower density. XM3 at twice, then three times its width with the bias
     PMOS devices and M9 widened alike, so the currents stay and Vdsat of XM3 falls from
     0.254 to 0.189 V at ss, bcs, 105 C. The stack window widened by 65 mV and noise at
     ss_hot did not move (34.03 to 34.38 nV/rtHz). The first try at three times drew 30 %
     too little current: fingers wider than about 16 um fall in another threshold bin of the
     PMOS model (entry below). With 15 um fingers (XM3 at 255u, 17 fingers) the splits were
     still off: -27 mV on XM4A at sf, bcs, 105 C.
  2. PMOS split. Scaling xrshift alone trades XM3 at ss, bcs, -20 C against XM4A at sf, bcs,
     105 C with about 80 mV between them, and a wider or narrower replica (a density offset,
     which grows with temperature) did not change that sum. A replica of 0.13 um length,
     whose higher threshold adds a part that falls less with temperature, raised the sum to
     117 mV: xrshift of 48 kOhm with xmpcrep at 16u/0.13u gives 60 mV on XM3A cold and 57 mV
     on XM4A hot.
  3. NMOS side. At ff, wcs, 105 C the NMOS stack had 108 mV together and the shift diode
     XMSG only 46 to 50 mV, since its Vds is the lowest Vgs of XM6. XMSG and XMSA became
     1.2u/1u, a higher threshold at the same Vgs, so XMSG runs in weaker inversion with a
     lower Vdsat (56 mV), with XRS at 178 kOhm for the same shift. The stage-2 unit (M10,
     M11, M14, Md) went from 0.45u to 0.42u fingers, which raises v1 by about 9 mV for the
     NMOS stack, xrncbias went to 20 kOhm to balance XM5A and XM6A, and M9 to 52u so the
     idle current at ff_hot stays at 380 uA on the schematic.
Status
  Closed. On the extracted core the crossings bench reads a smallest margin of 52.12 mV
  (XM6B, ss, bcs, 1.08 V, 105 C, ref 0.55 V) and a lowest DC gain of 81.55 dB (ss, bcs,
  1.08 V, 105 C). Rows saturation_crossings and dc_gain_crossings hold them in CI. The
  margins are thin at four points near 52 mV, all at 105 C and 1.08 V: ss and fs with bcs on
  the mirror, ff with wcs on XM5A.

Wide PMOS fingers in another threshold bin
------------------------------------------
Symptom
  XM3 at three times its width with 27 um fingers drew 57.7 uA where 86 uA was meant (ss,
  bcs, 105 C), and with 13.5 um fingers and 18 um bias fingers 6 % too much.
Cause
  The sg13_lv PMOS model gives a threshold about 45 mV higher above a finger width of about
  16 um (0.346 V at 9 um and 15 um, 0.391 V at 27 um, ss, 105 C, L of 3 um; 0.353 V at 18 um
  for L of 2 um), so a mirror between narrow and wide fingers is off.
Fix
  PMOS fingers stay at 15 um or less: XM3 in 15 um fingers, the bias PMOS devices in two
  fingers of 6.9 um, M9 in 6.5 um fingers.
Run
  A scratch deck of single PMOS devices of 1 to 27 um width at ss and 105 C, printing the
  model's vth (not kept).

DC path of the ac bench lifted its operating point
--------------------------------------------------
Symptom
  The design note's bench, which checks its op against the end of a closed-loop transient,
  found out and the load 15.7 mV above sense at ff_hot (0.7 mV at ss_cold) in the op that
  the ac bench linearises about.
Cause
  The ac bench closed the loop at DC through 1 GOhm with 1 F. The input devices' gate
  leakage (about 3.9 pA a finger at ff_hot) flows through that resistor, so the op was not
  the closed-loop one.
Fix
  1 MOhm with 1 kF in the ac, model and note benches: the leakage now drops a few uV and the
  loop stays open above 0.2 uHz. At ff_hot the DC gain reads 85.18 dB instead of 85.52 dB
  and the phase margin into 500 pF 63.35 instead of 63.34 degrees.
Run
  ``signoff sim signoff/kutvane.toml ac --corner ff_hot`` with each DC path.

Kick agreement read as a recovery time
--------------------------------------
Symptom
  With the planted push-unit fault, the first form of kick_match (the worse of the dip
  ratio and the ratio of the times to come back within half an LSB) read 42.8 % at
  ss_hot, while the model's and the transistors' nets after the kick differed by about
  10 uV.
Cause
  Near 1 us after the kick both nets undershot to within about 20 uV of half an LSB, so
  whether and when each crossed it decided the figure, and a small difference in level
  moved the crossing time a long way.
Fix
  kick_match compares the dip against the transistors' dip, and the net from the client's
  next sample on against half an LSB. The same runs read 18.3 % with the fault and 6.0 %
  without it at ss_hot.
Run
  ``signoff sim signoff/kutvane.toml model`` on the project and on a copy with
  tests/faults/single_push_unit.patch applied.

Supply rejection lost through the current-buffer node
-----------------------------------------------------
Symptom
  The datasheet's supply rejection was 18.6 dB at 100 kHz at ss_cold and fell to 0.8 to
  1 dB between 1.3 and 2 MHz at every corner, so a core-rail ripple in that band reached
  the net nearly whole (bench psrr, extracted core, design of commit 065dcf6). The same
  run on a copy with Cm returned to the PMOS cascode (the planted fault below) reads 20.1 dB
  at 100 kHz and 2.0 dB at 1 MHz at tt, and 17.3 dB and 1.1 dB at ss_cold.
Cause
  Cm returned into the source of the PMOS cascode XM4A, which sits at vbpc plus a Vsg and
  so follows vdd. A ripple on vdd then drives j w Cm dVdd through Cm, and the cascode passes
  it into v1. Referred to the input that is j w Cm dVdd / gm1, so the rejection equals the
  loop gain, UGF / f, whatever the rejection of each stage. Ideal bias lines that track vdd
  left it where it was, and ripple on the supply of stage 2 or 3 alone was 80 dB down on
  the net, so stage 1 carried it all.
Fix
  The current buffer moved to the output-side NMOS cascode XM5A. Cm returns into its source
  (cbuf), which sits at vbnc less a Vgs and follows vss. The loop's polarity does not
  change, because a current pushed into the source of XM5A takes as much less from v1 as
  one pushed into the PMOS cascode's source gave to it. The move costs 3 degrees at ff_hot
  into 500 pF, so Cm went from 50 to 60 pF, which the second drive setting needs too.
  The v1 damping was swept around its 5 kOhm and 5 pF on the schematic with Cm at 60 pF:

  ======= ======= =========== ============ ============ ===============
  XR1     XC1     PM, ff_hot  inner PM,    inner GM,    settling,
                  500 pF,     ff_cold      ff_cold      ss_hot, us
                  100 Ohm     100 pF 1 Ohm 100 pF 1 Ohm
  ======= ======= =========== ============ ============ ===============
  13 um   3.8 pF  66.6        60.1         32.0         1.07
  13 um   5.0 pF  65.0        66.8         32.4         1.14
  13 um   6.2 pF  63.5        71.8         32.7         1.17
  19 um   3.8 pF  66.7        67.0         26.9         1.09
  19 um   5.0 pF  65.2        72.4         27.1         1.16
  19 um   6.2 pF  64.0        75.9         27.2         1.20
  27 um   3.8 pF  66.9        69.1         22.9         1.11
  27 um   5.0 pF  65.6        72.3         23.0         1.19
  27 um   6.2 pF  64.5        74.3         23.1         1.24
  ======= ======= =========== ============ ============ ===============

  XR1 is rppd of 1 um width (19 um is 5 kOhm) and XC1 a square cap_cmim of 50, 57.7 or
  64.5 um. A smaller C1 buys a degree of outer margin for up to 12 degrees of inner margin,
  and a longer R1 trades inner gain margin for nothing. Noise at 100 kHz read 33.45 to
  33.47 nV/rtHz at ss_hot over the whole table. XR1 and XC1 stay at 5 kOhm and 5 pF.
Run
  ``signoff sim ... psrr --out build/sheet/psrr`` on the design of commit 065dcf6 (the
  datasheet of that design). The damping table is from ``signoff sim CONFIG ac --schematic``
  at ff_hot (500 pF, 100 Ohm) and ff_cold (100 pF, 1 Ohm), ``noise`` and ``settle`` at
  ss_hot, on scratch copies of the project with XR1 and XC1 changed (not kept). CONFIG
  there is a scratch configuration with the corners and benches of signoff/kutvane.toml
  but without the locked rows, because ``signoff sim signoff/kutvane.toml ac`` refuses to
  run while the rows of the unbuilt second drive setting set {high_drive}. The fault's
  figures are from ``signoff sim signoff/kutvane.toml psrr`` on a copy with
  tests/faults/miller_on_pmos_cascode.patch applied and the GDS rebuilt.

Design note missed the drain conductance of the NMOS current buffer
-------------------------------------------------------------------
Symptom
  With the current buffer moved to XM5A and only the note's nets and roles brought along,
  the note's phase margin into 500 pF with 100 Ohm differed from the .ac by 3.5 degrees at
  tt and 4.25 degrees at ff_hot, against the 5 degree row note_phase_margin, and its
  inner-loop gain read about 45 % high.
Cause
  The nodal model folded the drain conductance of XM5A (about 54 uA/V at tt) into the
  conductance from v1 to ground. Once Cm holds cbuf, above about 60 kHz, XM5A no longer has
  its cascode gain, so that conductance runs from v1 to cbuf and not to ground. The PMOS
  cascode's source sat on a fold node that Cm did not hold, so the old folding was right
  there.
Fix
  The nodal model carries XM5A's drain conductance as a branch from v1 to cbuf (gdsb), and
  the conductance to ground at v1 keeps only the PMOS cascode's part. The DC resistance at
  v1 does not change. The note now agrees with the .ac within 0.05 degrees at every corner.
Run
  ``signoff sim signoff/kutvane.toml note`` at the five corners, before and after the branch
  was added (extracted core with the schematic bias).

Output trunk beside v2 in the drawn core
----------------------------------------
Symptom
  With the second pair, its switches and the inverter first drawn into the core, the
  extracted inner loop read about a degree less than the same netlist with the out trunk
  placed elsewhere.
Cause
  The Metal4 trunk of out had landed 1.5 um from the trunk of v2, the gate of M11, and
  coupled 9.4 fF between the output and the mirror's input. That capacitance feeds the
  output back into stage 3 ahead of the mirror pole.
Fix
  The out trunk keeps 3 um from every other trunk. The rest of the loss against the
  schematic is the gate poly and wiring of the 32 XM14X fingers on v1 and of XM13X on m12
  (about 15 fF on v1, 10 fF on m12 and 15 fF on out), and taking all of that wiring away
  together would buy back only about 3 degrees.
Run
  ``signoff sim signoff/kutvane_core.toml ac --corner ff_hot,ff_cold,tt,ss_hot,ss_cold
  --at high_drive=1 --at cload=500p,2n --at rwire=1,25`` and the same in the base setting
  (100 pF and 500 pF, 1 and 100 Ohm), extracted core, before and after the trunk spacing
  changed.

Planted-fault builds broke each other
-------------------------------------
Symptom
  In the whole run, the build of tests/faults/single_push_unit.patch failed with
  ``FileNotFoundError: /tmp/via_stack_code_pre.py`` inside the kit's PCell library, so
  the fault counted as not caught.
Cause
  signoff builds the patched copies of the faults at the same time, and four of them now
  rebuild the core's GDS. The kit's PCell library preprocesses some of its modules into one
  fixed file name under the temporary folder and deletes it after loading, so one build
  deleted the file that another was about to load.
Fix
  layout/kutvane_core.py gives each build a temporary folder of its own before it loads the
  kit's library, and removes it at exit. The kit's file is not edited.
Run
  ``signoff run signoff/kutvane.toml``, faults group, with the new fault
  push_switch_gate.patch added (4 of 5 caught, the miss being the failed build), and the
  same run after the fix.

Bias resistors drawn over each other
------------------------------------
Symptom
  The first drawn bias passed DRC but failed LVS: degen and ncbias had no resistor end, and
  two rppd ends of the layout were nets of their own.
Cause
  The three small resistors (xrdegen, xrncbias, xrshift) were placed beside the bands, at
  the height of the lower filter resistors, whose first pieces they overlapped. The
  contact heads of both met on Metal1.
Fix
  The small resistors sit in a row of their own above the four filter resistors.
Run
  ``signoff run`` of a configuration holding the bias alone, ``--only drc,lvs``, on the
  first GDS and on the fixed one.

Notch in the implant of the bias's tap rings
--------------------------------------------
Symptom
  With tap columns added at both ends of each band to close the rails into rings, DRC
  failed pSD.b (0.31 um) at the four corners of the NMOS bands.
Cause
  The columns keep 0.3 um of diffusion from the rails, and the pSD of column and rail left
  gaps and notches narrower than the rule between them.
Fix
  A pSD box over each ptap column runs from rail to rail, so column and rails have one
  implant. The diffusion keeps its gap.
Run
  The same bias-only run, ``--only drc,lvs``, before and after.

Core fault build broken by the macro
------------------------------------
Symptom
  In ``signoff run signoff/kutvane_core.toml`` the planted fault miller_turned_over counted
  as a failed build, not a catch: layout/kutvane.py refused the patched core.
Cause
  The fault builds ran ``make gds``, which now also draws the macro. The patched core carries
  its cmo label on TopMetal2, where the macro script finds no Metal5 sheet to tie to out, so
  the build stopped before LVS could see the fault.
Fix
  ``make cells`` builds the two drawn leaves alone, and the faults of the models, core and
  bias configurations build with it. Only the macro's own fault builds the macro.
Run
  ``signoff run signoff/kutvane_core.toml`` before and after the change of build target.

Power-up overshoot of the net
-----------------------------
Symptom
  After a 10 us supply ramp the net overshot the reference by 78 to 84 mV into 500 pF at the
  five corners, where start_peak allows 30 mV.
Cause
  While the net is far below the reference the input pair switches fully and v1 falls to vss,
  taking cbuf with it through XM5A. Leaving that state costs the charge of C1 and of Cm
  through cbuf, and the loop slews past the reference meanwhile.
Fix
  A floor on v1 (XMfloorsense, XMfloorsource, XMfloor) holds it about 50 mV under the Vgs of
  M10 at its own current. The overshoot fell to 1 to 19 mV (ff_hot, 500 pF, worst).
Run
  ``signoff sim signoff/kutvane.toml startup --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
  with and without the floor.

Wake from a held net: first attempt, clamps let go as en rises
---------------------------------------------------------------
Symptom
  wake_held read 81.0 mV at 100 pF and 45.7 mV at 500 pF at tt (limit 10 mV).
Cause
  When the clamps let go, v2 and M13 came up while v1 was still near 0.2 V, so M13 pushed the
  net up with M14 off. Before that, the Miller switch had joined cm_top to a cbuf still near
  vss, and Cm's charge ran through XM5A into C1, pulling the net 25 mV down first.
Fix
  None kept; see the next attempts.
Run
  ``signoff sim signoff/kutvane.toml sleep --schematic --corner tt --at cload=100p,500p``.

Wake from a held net: second attempt, m12 held until a timer fires
------------------------------------------------------------------
Symptom
  wake_held read 505 mV at 100 pF and 165 mV at 500 pF at tt.
Cause
  With M13 held off and v1 released to its floor, M14 pulled the net down for about 20 us
  until the timer let m12 go, and the floor kept the loop from turning M14 off.
Fix
  None kept.
Run
  The same command.

Wake from a held net: third attempt, the whole core held until the timer fires
------------------------------------------------------------------------------
Symptom
  wake_held read 63.0 mV at 100 pF and 40.6 mV at 500 pF at tt.
Cause
  With the bias settled the release is fast, but v1 still started from vss. Taking it to its
  level costs the charge of the capacitance at v1, which the inner loop draws through Cm
  from out: about 5.5 pF x 0.44 V / 60 pF, 40 mV.
Fix
  None kept.
Run
  The same command.

Wake from a held net: fourth attempt, v1 parked on v2
-----------------------------------------------------
Symptom
  With v1 joined to v2 while the core waits, and M14 switched off in its source, wake_held
  read 8.5 mV at 100 pF and 4.9 mV at 500 pF at tt, and 6.0 and 4.4 mV once the timer's
  ramp was squared by two inverters. At ff_hot it read 16.6 mV at 100 pF, and 22.1 mV at
  500 pF in high drive.
Cause
  The park puts v1 and v2 at their running levels, so the pair starts balanced. At ff_hot the
  net drooped during the 18 us wait: the Miller switch leaked 56 nA out of cm_top, and so out
  of the net, and the pairs' stacked off devices about 30 nA more.
Fix
  The Miller switch became two halves in series with their middle at vdd while open, and
  while the core waits each switched source of the pairs is taken to the far rail. wake_held
  then read at most 5.7 mV at tt and ff_hot in both settings.
Run
  ``signoff sim signoff/kutvane.toml sleep --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
  --at cload=100p,500p``, and with ``--at high_drive=1 --at cload=500p,2n --at rwire=25``.

Source pulls in sleep broke the power-down current
--------------------------------------------------
Symptom
  With the source pulls on in sleep too, power_down_current read 2.19 to 2.56 uA at ff_hot
  (limit 2 uA).
Cause
  The pulls put the full supply across the off switches (XMSU 0.79 uA, XMSD 0.22 uA, XMSDm
  0.11 uA at ff_hot).
Fix
  The pulls run only while the core waits (wait = en and not run_on). The current fell to
  1.09 uA at ff_hot and 20 nA at tt, and wake_held stayed at most 5.3 mV.
Run
  The two commands of the previous entry.

Simulator stalls at the wake
----------------------------
Symptom
  Power-up transients stopped with "Timestep too small ... trouble with node ref" as the
  timer fired (op at tt, follower at ss_hot, start-up at ss_cold and ff_cold, some crossings),
  and the operating point of the model bench at ss_cold failed its gmin and source stepping,
  leaving the core waiting with out high-impedance.
Cause
  The timer's 36 nA source into a high-impedance node, and the sharp edges of short inverters
  on a slow ramp. Changing any one device near the release moved a failure to another run,
  so each fix was judged on whole sweeps rather than on the failing deck alone.
Fix
  A tenfold timer source (0.36 uA) into four gate capacitors of 121 um2 gave an operating
  point at every corner. The inverters on ready, the NAND's pull-down pair and the park
  switch went to 1 um length, run_on got a weak driver, and a gate capacitor of about 25 fF
  went on each of ready_b and ready_ok, after which the crossings sweep (240 power-up runs)
  and the power-up benches at the five corners ran without a stall. The start-up bench
  still stalled in 3 of 50 runs at its tolerance of 1e-4 and runs at 1e-5, as the op bench
  does. A step limit of 50 ns on every power-up bench also removed the stalls, but those
  benches took 5,800 CPU-seconds with it against 3,600 without it (two runs of ``signoff
  run signoff/kutvane.toml``, the times of their run folders summed), about 4 minutes of CI
  on 8 cores, and it was dropped.
Run
  ``signoff sim signoff/kutvane.toml sleep startup op follower supply model mode --schematic
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, ``signoff sim signoff/kutvane.toml
  crossings --schematic --corner tt``, and the failing decks rerun alone.

Supply rejection lower after power-down
---------------------------------------
Symptom
  psrr_min fell from 55.15 dB (ss_hot) to 45.37 dB (ss_cold, 1.26 MHz) on the extracted bias
  and core, and from 56.5 to 46.6 dB at ss_cold on the schematic. The row's 40 dB still holds.
Cause
  Partly traced. With the Miller switch's gates on a quiet 1.08 V source the schematic reads
  49.4 dB: the gates sit at vdd through their driver, and their channel capacitance couples a
  vdd ripple into the Miller path. Removing the v1 floor or the source switch of M14 moved the
  figure by under 0.2 dB. The rest of the fall is not traced.
Fix
  None yet. The row is met, and the datasheet states the figure.
Run
  ``signoff sim signoff/kutvane.toml psrr --schematic --corner ss_cold`` on scratch copies of
  the schematic with each change, and on the design before power-down; the CI run for the
  extracted figure.

Drawn load current cut by the v1 floor
--------------------------------------
Symptom
  The load bench's largest drawn current fell from 181 to 117 uA at ss_cold and from 262 to
  176 uA at tt in the base setting, against the design before power-down. 140 uA drawn at
  ss_cold lowers the net by 70 mV.
Cause
  The floor on v1 (XMfloor), added with power-down, holds v1 up as a drawn load pulls it
  down. Without XMfloor the schematic reads 181 uA at ss_cold again, against 118 uA with it.
Fix
  None: the specification sets no DC client load. The datasheet gives the limits and states
  that every row holds with no DC client current.
Run
  ``signoff sim signoff/kutvane.toml load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on the
  extracted bias and core, and ``--corner ss_cold,tt --schematic`` with and without XMfloor
  on scratch copies.

LEF obstruction short of the macro's outline
--------------------------------------------
Symptom
  On Metal1 to Metal4 the LEF's obstruction ended about 150 um short of the macro's right
  edge (x = 441.83 um on Metal1 of 602.45 um), leaving the right part of the bias open to
  routing, and TopMetal1 and TopMetal2 stopped short of the edges. The macro's LEF check
  passed, since nothing drawn lay outside the obstruction.
Cause
  The LEF writer obstructed each metal over the box of that metal's own shapes.
Fix
  Every metal is obstructed over the macro's whole outline, less the pins and their spacing.
  The macro test holds the coverage, and failed on the earlier writer.
Run
  ``make gds`` and a reading of build/lef/kutvane.lef before and after;
  ``python3 -m pytest tests/test_rules.py -k macro_brings`` on both writers;
  ``signoff run signoff/kutvane_macro.toml`` on commit 8215890.
