# Design failures

Each note: what failed, its cause, and the fix. Newest last within each block.

## Core (negres, capbank, inj, coils)

- **Injection pairs' PMOS of pair B on the wrong input.** Cause: pair B mirrored with its gates
  swapped (NMOS on INJN), so the two pairs' conductance modulations cancelled and g1 was near
  zero. Fix: both pairs take INJP on the NMOS gates and INJN on the PMOS gates.
- **Injection bias never reached the replica.** Cause: the diode net in `inj` was labelled VBN
  while the port was IBN, so the tail's current had nowhere to go and VBN sat at 0 V. Fix: the
  diode net is the IBN port itself.
- **VBN at 1.93 V, injection pairs always hard on.** Cause: M1 at 1 um took 100 uA at 1.0 V of
  Vgs; the pairs' mean conductance g0 (3.4 mS) then ate most of the core's -G. Fix: M1 3 um,
  M2 and M5 3 um so that XR follows the tank common mode (VBN 1.57 V, VBP 0.06 V at tt).
- **Too little loop gain.** Cause: cross pairs of 20 um (N) and 80 um (P) gave -G = 5.5 mS
  differential against 4.1 mS of tank and injection loss. Fix: 40 um NMOS, 100 um PMOS
  (-G = 7.5 mS at tt; the budget of 2.5x the losses at ss_cold is not shown yet, the review table).
- **Codes too close and too low.** Cause: Cp 8.5 x 8.5 um and units of 8 x 8 um gave 2.58 to
  2.33 GHz in 3.4 % steps. Fix: Cp 6.2 x 6.2 um, units 9.2 x 9.2 um: 2.69 to 2.31 GHz in about
  5 % steps (startup bench, tt).
- **Legacy fixed-width resistor cells missing.** Cause: the kit's res_high_po_0p35 symbol maps
  to a subcircuit of the legacy rescap files, which the continuous models do not hold. Fix: the
  generic res_high_po symbol with W = 0.35 um (or wider) and L.

- **Code steps over 6 % at ss_cold** (6.28 % and 6.24 %, signoff run). Cause: the units' share
  of the tank capacitance grows at ss_cold. Tried: units 8.8 um (steps 5.2-5.7 % at ss_cold),
  not taken, because it moves code 2 up against a 1.06 % low-edge lock margin at ss_cold.
  Fixed with the wider lock: Cp 7.0 um, units 8.8 um; steps 5.2-5.6 % at ss_cold, 3.8-4.4 % at
  ff_hot (startup bench).

- **Lock too narrow: H 4.0-4.6 % from lock runs against 7.5 % predicted.** Cause: the 2.0 mA
  tail drove about 1.2-1.5 Vpp across TP-TN, so the series injection pairs left triode and their
  large-signal g1 fell to about 56 % of the small-signal one; the injection PMOS (60 um) was the
  weak device of each pair (gds 2.2 mS against 7.5 mS for the NMOS), and its modulation reached
  TP-TN attenuated by the NMOS in series. Tried, kicked runs at the band edges, tt, code 2: tail
  1.0 mA alone, H 6.2 % at loop gain 1.17; injection PMOS 90-120 um at 1.0 mA, H 7.9-8.8 % at
  loop gain 1.05-1.16 (too slow a wake); the first cut of this change (1.3 mA, PMOS 120 um) gave
  H 6.3 % (tt) and 5.7 % (ss_cold) in lock runs but a tt mismatch sample woke in 19.7 ns and two
  ss_cold samples did not lock. Fix: injection PMOS 120 um biased harder (M3 3 um), tail 1.8 mA,
  and the injection NMOS without body effect (body on its own source, M1 6 um), which lowers g0
  to 3.1 mS for g1 2.9 mS: loop gain 1.4 at tt, H 6.8 % (tt) in lock runs.
- **Standard-Vt PMOS in the core does not fit at ss_cold.** pfet_01v8 has |Vth| 0.93 V (L 0.15)
  and 1.06 V (L 0.25) at ss, -40 C, against 0.58 V for pfet_01v8_lvt at L 0.35: VT would pass
  1.7 V. The core stays lvt.
- **Tank bench read a wrong DC point.** Cause: the codes' AC runs came after the g0/g1
  transient; the DC point solved after it landed with TP and TN 0.27 V apart (the primary coil is
  10 Ohm at DC), so f0 and the loop gain were wrong. Fix: the codes first, the transient last.
- **Tank bench's g1 from an ideal bias.** Cause: the pairs' copies took an ideal 100 uA and a
  0.72 V common mode, against 84 uA and 0.74 V in the top at tt (g1 2.03 against 2.20 mS). Fix:
  the ideal tail, IBN and the common mode are read from the top's own DC point.
- **Open: mirror headroom at ss_cold (R12).** Vds - Vdsat at the DC point, ss_cold: M16 -0.05 V,
  M17 -0.04 V, inj M5 -0.04 V (dcop bench). Tried: (1) injection NMOS and M1 body on their own
  source: VBN 1.62 -> 1.58 V, IBN 47 -> 60 uA; (2) with M1 6 um: VBN 1.54 V, IBN 69 uA (taken);
  with M1 12 um: VBN 1.51 V, IBN 73 uA, but H at ss_cold fell (kicked runs); (3) core PMOS 140 um
  and NMOS 80 um: VT 1.54 -> 1.44 V, still 0.1 V short, at about 130 fF more on the tank. The
  floor is V_CM (NMOS Vth 0.68 V at ss_cold) + PMOS Vth (0.58 V) + Vdsat of M16 (0.17 V, set by
  the M5 density) + 0.2 V = 1.63 V against 1.71 V with no overdrive at all. M5 of inj cannot
  have 0.2 V while the injection PMOS conducts: VBP must stay below V_CM - |Vth|.
- **H read 5.9 % at ss_cold (lock runs, code 2), under the 6 % floor.** Attempts, signoff lock
  bench at ss_cold: 1.3 mA tail and PMOS 120 um, 5.67 %; M3 3 um and tail 64 fingers, 5.96 %;
  injection NMOS without body effect, M1 6 um, 5.90 % (kept: loop gain 1.7 instead of 1.4 at
  tt). At ss_cold IBN is starved (69 uA) and the PMOS overdrive is 0.14 V against 0.30 V at tt.
  Next lever: the injection NMOS is now the weaker device of each pair (2.1 against 4.5 mS at
  tt); 30 um raised H at ss_cold from 7.5 to 8.4 % in kicked runs, but cost loop gain (1.41 at
  tt) and 1.9 % of frequency, not yet checked in lock runs. Closed by the measurement: those
  figures came from the two-phase fit of the buffer output's phase, whose delay reads as a
  narrower lock; the three-phase fit of the tank's phase (R5) gives 7.61 % at ss_cold on the
  schematic and 7.42 % on the extracted core, so the wider injection NMOS was not taken.
- **Open: slow phase settling in one ss_cold mismatch sample.** Sample 4 (supply 3.0 mW) swings
  fully 7 ns after EN, but its locked phase drifts by about 50 degrees until 35 ns as the tail
  and IBN settle after the boost, and the lock row misses it. That run was at ss_cold with
  mismatch (`signoff sim` with samples); sign-off's mismatch rows run at tt, where every sample
  locked on the schematic. On the extracted core (make sweep-wake, 8 samples at ss_cold, code 1,
  two EN phases): on the earlier core all 32 runs locked; on the fourth drawing (0a6cf7f,
  results/wake_mismatch_ss_cold.csv) sample 4 is not locked at either band edge in either
  phase (drift 4.2-7.2 deg across the last window against 2.0), the other seven lock (worst
  10.06 ns). Cause: sample 4's tank envelope falls from 566 mV 5 ns after EN to 334 mV at about
  22 ns and creeps back to 354 mV by 38 ns, the tail settling through its 100 kOhm filter after
  BOOST; the amplitude's drift moves the phase. With the 7 um secondary tracks (the next
  drawing, same sweep, 2026-12-23) sample 4 locks, and samples 3 and 7 miss at 5.00 GHz in both
  phases (2 f0 4.72 / 4.70 GHz with code 1; 4.76 GHz all locked, worst 11.75 ns). The lock
  bench on their headers with their own code pick does not clear them either (sample 3: code
  0, band locked, but its tank still rising at 80 ns, so no edge trials; sample 7: neither
  code locks the band, drift 2.1-4.5 deg): the tail's slow settling again. Open
  (signoff/pending review_R27_wake_mc_ss_cold; a short R1 tried, Tail wake).

## Tail (first cut notes)

- **8x boost too weak.** About 1 pC on the PMOS diode and tail gates against a 180 uA sink left
  the tail at 34 % 2 ns after EN. Fix: boost raised to 32x (660 uA total sink).
- **Boost diode lost its diode connection.** The boost current ran through a 2 um tie switch;
  the diode fell into triode and the gate settled 16 mV low. Fix: the sink on the boost diode's
  own drain, the tie switch 10 um.
- **Boost mirror ratio off.** One wide 16-finger NMOS gave 18.1x instead of 16x. Fix: every
  ratioed device built from one unit (the copies share one mismatch draw: pessimistic).
- **IREF node kicked by the boost.** Switching the boost mirror lifted the IREF node by 100 mV,
  which took 2 ns to recover with L = 0.5-1 um mirrors. Fix: mirrors 1/0.25 um.
- **Bypass switch charge outlived the filter.** It left the tail gate 7 mV low for the filter's
  70 ns. Fix: half-size dummy switches.
- **IBN boost starved of headroom.** Source or drain switches cut the 8x IBN to 400-600 uA.
  Fix: gate-switched boost devices (NMOS pass, pull-up to VDD).

## Buffer (first cut notes)

- **Standard-Vt input inverter dead at ss, -40 C.** 3 uA at its trip point and a gain of 1.2 at
  2.44 GHz. Fix: lvt NMOS and lvt PMOS (L = 0.35 um) input stage.
- **Second stage did not trip at the self-bias point.** Fix: stage 2 a scaled copy of stage 1
  with the same header.
- **Off lvt PMOS leaked 0.39 uA/um at ff, 85 C.** Fix: hvt header on stage 2, gated by ENB.
- **Feedback gate at the wrong end turned swing into bias shift** (duty 27-43 %). Fix: the
  transmission gate at the gate-node end of the feedback resistor.
- **pfet_01v8_hvt at W = 5.4 or 6 um stops ngspice at ff, 85 C** (a model check, u0 < 0).
  Fix: 8 and 12 um.
- **Open: output duty 42 % at ss, -40 C, 1.71 V** with 0.3 V per side (buf_check.sp on the
  first cut; the NOR and stage 2 slow down); the lock measurement uses rising crossings of the
  differential output only, so the duty does not enter a row. No row judges it and the review
  table had no duty entry: it stands open in signoff/pending (buffer_duty_ss), and R18 of the
  review table records the whole divider's 35.8 / 35.5 % at ss_cold (make sweep-duty).

## Benches and flow

- **Start-up loop never ran.** Cause: `>` and `<` in an ngspice control expression are
  redirections. Fix: `gt`, `lt`, `ge`, `eq`.
- **Noise run crashed the lock bench.** Cause: a one-point .noise leaves inoise_spectrum a
  scalar, which cannot be indexed. Fix: read it whole.
- **Lock bench saw only the tail.** Cause: the command bench named one cell, and signoff's
  netlist held only that cell. Fix: the bench names all five leaves.
- **Stress and step limits not judged.** Cause: a goal bounds only figures of the run's rows.
  Fix: they are the project's own rows in signoff/lewlock.toml.

- **A dying oscillation was judged locked (R1).** Cause: lockfit judged the crossing times
  only; an output decaying to microvolts still crosses zero on time. Fix: a floor of 300 mVpp
  differential (half the specification's least swing) in every cycle of the fit window, tested
  with a dying tone (fails) and a tone 5 % above the floor (passes).
- **Lock margin centred on the free-running frequency (R5).** Cause: the Adler fit used 2 f0
  of the code pick as the centre; injection and the coupling network move the locked centre.
  Fix: the locked phases at 4.76, 4.88 and 5.00 GHz give the centre, H and the phase offset;
  checked against bisected edges (benches/design/edges.py).
- **Noise seed had no effect under sign-off (R13).** Cause: sign-off's `.option seed` overrides
  `set rndseed`, so trrandom drew the same noise for every seed. Fix: a PWL current written from
  numpy's generator seeded by (base, draw, mismatch sample); `.option seed` is left alone. The
  wake-up of each edge at a corner is the worst of three draws (R6).
- **Ideal IREF source with the IREF switch open has no solution.** Cause: once the pin draws
  no current with EN low (R15), an ideal 20 uA source has nowhere to go. Fix: the lock,
  power-down and tail benches feed IREF from a PMOS mirror on its own supply (real
  compliance: the pin rises to that supply at most).
- **ngspice variable names run into a following dot.** `models_$c.spice` in a control loop
  reads the variable `c.spice`; `${c}` and `{$c}` are not expanded inside circbyline. Fix:
  the tail wake bench loops over the model files' paths and names the corner from a counter.
- **The noise current's time points repeated after 10 ns** (ngspice warned "non-increasing
  PWL time points" in every wake-up run). Cause: the PWL times were written with four
  significant digits, so from 10 ns on two 5 ps samples shared a time. The growth from noise
  happens in the first ns after EN, where the times were still exact. Fix: six significant
  digits (one time a sample up to 100 ns).
- **Sign-off took 36-38 minutes against CI's 30** (the clean-clone runs of 2026-12-23: 37.5 min
  with the lock corners cut off at their 30-minute time-out, then 35.8 min with 45). Cause: a
  lock corner is about 17 runs one after another, and each 41 ns wake-up run took 75 s alone
  and 110-130 s beside seven others. The seed noise's PWL set a breakpoint every 5 ps, and
  ngspice cuts the step and drops the integration order at each: 20 532 time points at the
  2 ps step cap, 36 385 with a 5 ps cap (one run: tt, code 1, 4.76 GHz, extracted core); with
  no noise source and a 5 ps cap, 8 214, none limited by the truncation error. Fix: the noise
  is the same density as sine tones spaced 1 / (run length) over 0.5-1.5 f0 (no breakpoints),
  and every transient of the lock and model benches takes the start-up bench's 5 ps cap:
  31 s alone for that run. Against the 2 ps cap on the same tones, the tank's locked phase moved
  0.08 deg, the output swing 0.1 % and the free-running frequencies 0.045 % (trapezoidal
  warping; make model-params before and after). The three-phase fit magnifies such changes:
  the locked phases at tt moved 0.03-0.11 deg, and its centre 4.909 to 4.885 GHz (margin_pct
  5.86 to 6.24 %, H 8.71 to 8.75 %; make main at tt), because the phase is close to linear in
  frequency and the centre comes from the small curvature. The margins stay five times the
  1 % floor.

- **Edge trials judged on the rail-to-rail output only (R23).** Cause: lockfit's floor
  judges the 3.8 Vpp CMOS output, which is clean whatever the tank does, so a slipping or
  collapsing tank near the lower edge could pass a 30 ns trial. Fix: every edge trial
  (benches/edgetrial.py, used by the model bench, make edges, the edge sweep and the lock bench's
  margin trials) saves TP-TN and locks only when the tank's envelope over the output's window is
  steady (spread <= 5 %, trend <= 3 %) and at least half the centre's. At tt, code 1 (make
  edges, 2026-12-23) one trial the output passed was refused: 4.3316 GHz, 0.49 of the centre.
- **The wake time was read up to one output period early, and EN met the injection at one
  phase (R24).** Cause: lockfit took the time of the last out-of-band crossing, not of the
  first in-band one after it; every wake-up run's EN rose at 1 ns against an injection from
  phase 0, so 16 noise draws at ff_hot, 4.76 GHz, all read 5.348 ns. Fix: the wake time is the
  first crossing after the last out-of-band one (the synthetic case moves from 3.550 to
  3.958 ns), and the lock bench's extra wake-up runs step EN across one output period (three
  phases, the run count unchanged); the wake sweep steps 16 phases.
- **The three-phase margin over-read the upper edge at ss_cold (R32).** Cause: the Adler fit
  of three locked phases assumes a sine phase law, which this divider's edges do not follow
  (make edges at ss_cold, code 2: bisected upper margin 2.69 % where the fit printed 4.30 %).
  Fix: margin_pct comes from two edge trials 1 % beyond the band edges (1.0 when both lock);
  the fit is kept, as fit_*, to choose between the bracketing codes.
- **No edge trials in three mismatch samples at tt (lock_margin_mc).** Cause: on the fourth
  drawing of the core tt keeps code 0, and in samples 1, 4 and 8 its tank was still growing at
  the end of the 40 ns run at 4.88 GHz (sample 1: envelope trend +3.1 % across the last 32
  output cycles against +-3.0 %), so the bench had no reference envelope, ran no trials and
  printed margin_pct -100 (.ci/run on a clean clone of 0cb17c7), although every band edge
  locked. Fix: when that envelope is not steady, one 80 ns run of the same code, noise and
  draw gives the reference, judged by the same check (a_ref_run_ns prints which run). Sample 1
  (lock bench alone, SIGNOFF_HEADER as sign-off's sample 1, extracted core of 0a6cf7f): the
  80 ns reference is steady, 430.1 mV; both trials lock (1.02 and 1.20 of it); margin_pct 1.0.
  Samples 4 and 8 the same way: both needed the 80 ns reference (trend +3.1 / +3.2 % in the
  40 ns run), both trials lock, margin_pct 1.0 (H 9.095 / 9.081 %).

## Layout (core)

- **Every high-po resistor extracted as res_generic_po.** Cause: the layout script ran Magic's
  DRC before `gds write`; the DRC style switches the CIF output style, so the GDS lost the RPM
  implant (86/20). Fix: write the GDS first, with `cif ostyle gdsii`, then run the DRC.
- **MIMs 0.2 um apart: capm.11 and metal-3 spacing errors.** Cause: the MIMs were packed like
  transistors. Fix: 0.9 um beside each MIM, and 1.6 um from a channel's last track to the MIM
  row (a MIM keeps 1.34 um from unrelated metal 3).
- **The 100 um tail resistor as a snake extracted 96.36 um long** (LVS compares resistor
  length within 1 %). Cause: Magic counts each bend of the generator's snake short. Fix: long
  resistors are straight pieces of at most 20 um in series; LVS merges series resistors.
- **Tank nodes at 263 / 276 fF of wiring in the first cut** (budget about 100 fF). Cause:
  every source and drain finger rose on its own stub past its neighbours, the spine sat at the
  far edge of the widest row, and the ports ran to the top. Fix: the spine at the edge next to
  the cross pairs, the MIM row on the core NMOS channel, metal-3 straps across wide fingers
  with one stub per net, tracks 0.6 um above their row, the tank nets taking turns on the
  lowest track: 124.7 / 125.4 fF (Magic, capacitance only). Open: still over the budget.
- **After a resize, two devices were drawn into one cell** (368 DRC errors, ports shorted).
  Cause: magic::gencell names a cell by a 30-bit hash of its parameter values and draws into
  an existing cell of that name; {w 6.0, nf 2} and {w 5, nf 6} hash alike. Fix: each device
  in a cell of its own name, drawn by the kit's generator procedure as gencell does.
- **The tail current left 2.0 mA +-15 % over corners** (first round; core_dc, extracted core:
  1.41 mA at ss_cold, 2.00 mA at tt, 2.37 mA at ff_hot; the schematic gives 1.42 / 2.35 mA).
  Cause: the tail PMOS works at the PMOS pair's headroom, not as a mirror: VT sits at 1.56 V
  of 1.71 V at ss_cold (0.15 V across the tail device), 1.41 V at tt. Not a layout fault; the
  same figure at 1.8 mA stands open in the third round's note.
- **With the drawn core the tank ran 11-14 % low** (tt, a free-running run of the top
  with the extracted core in place of the four leaves and their estimated wire loads: codes
  0-3 at 2.315 / 2.243 / 2.175 / 2.113 GHz against 2.700 / 2.571 / 2.440 / 2.318 GHz on the
  schematic; steps 3.2 / 3.1 / 2.9 %). Cause: the core's wiring and finger capacitance, about
  125 fF on each tank node (31 fF of it between TP and TN) against the 20 fF estimated, and
  50-60 fF on SECP and SECN; without the tank nodes' share code 0 runs at 2.539 GHz. Fix: not
  in the layout alone: the tank wiring was shortened (second round) and Cp and the bank
  units re-sized against the extracted core (next note).

## Layout (core), second round: the tank wiring

- **Tank nodes at 125 fF of wiring, 31 fF of it between TP and TN** (Magic, capacitance only;
  `make netcap`). Cause: TP and TN rose from every tank device on metal-2 stubs to metal-3
  tracks in two channels, 0.4 um from each other and from the other nets' tracks, and met on
  the left-edge spine; Cp sat above the whole core NMOS channel. Fix: a tank cluster. Each tank
  net has one metal-4 bus per core row, right over its devices' straps (each strap meets it by a
  via stack, each tank gate by its own column), TP's band 1 um above the devices' common centre
  line and TN's 1 um below; the rows join on one metal-5 line per net at the cluster's left edge,
  where TP and TN are labelled; Cp stands at the left end of the NMOS row on the buses. Tank
  fingers carry metal 1 on half of their source and drain columns (li1 the rest: 83 -> 72 fF),
  and even finger counts keep their drains off the outer columns. TP/TN 71.8 / 69.9 fF, 16.0 fF
  between them. Still open against the ~40 fF aimed at: about 42 fF of each lies inside the
  generated devices (li1 and metal-1 sidewalls between source and drain columns, columns to
  gates and well, Cp's own plates), a floor for this device style; the cluster's own wiring is
  about 29 fF.
- **Via4 on Cp's top plate: Magic "can't overlap those layers"** (a contact of a subcell may
  not be partly overlapped by another contact, here mimcapcontact by via4; likewise a via4 pad
  over the kit's via3 strip). Fix: the top plate reaches its via4 by metal 4 out past the MIM's
  left edge; the bottom plate's pad sits beside the strip's via3, on its metal 4 only.
- **A smaller Cp (4 um) put TN's via4 pad 0.9 um under TP's metal-5 hop** (met5.2). Fix: the
  pad is placed at least 1.6 um of metal 5 below the hop, and a Cp taller than its row's
  devices stands on the row's bottom instead of its centre line (tried with resized netlists:
  Cp 4 and 10 um, cross pairs 120/48 um, injection pairs 21/44 um; DRC 0, LVS match).
- **Bank units' inner nodes at 64-70 fF, 18 fF of it across the off switch** (A0-B0), which
  cost code 0 about 110 MHz (AC check below: 2.590 -> 2.701 GHz with those capacitors removed).
  Cause: the bias resistors sat in the resistor row, so A and B ran on the spine and across two
  channels. Fix: a bank row (each switch between its four resistors) under the units' row, the
  injection MIMs in a row of their own over the core NMOS channel: A/B 23-27 fF, 7 fF across
  the switch.
- **SECP and SECN on neighbouring tracks** (11.4 fF between them over 52 um). Fix: their tracks,
  and the tracks and spine columns of GN, GP and IBN, keep 2 um from their neighbours: SECP/SECN
  38.0 / 45.4 fF, of which 25 fF each are the units' own top plates over their bottom plates
  (Magic reports them as wiring, in parallel with each unit).
- **The tank still ran 5-7 % low with the drawn core** (tt, AC across TP-TN of the top
  with the extracted core in place of the four leaves and their estimated loads, f0 where
  Im Y = 0; a check deck, not a row): codes 0-3 at 2.489 / 2.389 / 2.291 / 2.198 GHz against
  2.317 / 2.246 / 2.176 / 2.113 GHz with the first round's core and 2.672 / 2.546 / 2.422 /
  2.303 GHz on the schematic. Fix: Cp 7.0 to 6.0 um and units 8.8 to 9.0 um, chosen from four
  variants run through the start-up bench on the extracted core at tt (Cp 6.0 / 5.6 um, units
  9.4 / 9.0 um): codes 0-3 at 2.583 / 2.468 / 2.364 / 2.265 GHz extracted, code 1 centred on
  4.88 GHz, steps 4.4-4.6 % (3.7-5.1 % over the corners and crossings).
## Tail wake (R11, R15)

- **BOOST reached 90 % only 2.2 ns (tt) and 3.3 ns (ss_cold) after EN.** Cause: one nor2b_1
  drove about 0.1 pF of switch gates in the tail and the injection bias. Fix: a kit buf_8 on
  BOOST in the logic (0.34-0.58 ns to 90 % after EN at the three corners) and a 2/4 um BOOSTB
  inverter in the tail.
- **The IREF pin sank 20 uA with EN low (R15).** Cause: the IREF diode M0 was always on.
  Fix: M22, a switch in M0's source gated by ENA; in the source, not the drain, so the mirror
  gates sit at the source's compliance while asleep and come down through M0 after EN rather
  than charging up from VSS at 20 uA.
- **Open: tail current 2 ns after EN 120 % (tt), 87 % (ss_cold), 124 % (ff_hot) of final,
  87-124 % over the corners and crossings; target within 10 %.** These are the latest `make
  tailwake` figures: its run of 2026-12-22 on the tail with M16 at 64 fingers, every corner and
  crossing in one run, with the logic as that day's Yosys netlist (not yet the routed cells;
  not rerun since), as signoff/pending (review_R11_tail_2ns) and doc/crossings.md give them.
  Cause: the IREF node starts at the source's compliance (VDD) and settles through M0 alone (0.92 V
  against 0.89 V final at EN + 2 ns, tt), so the 32x boost sink draws more than 640 uA and PG
  sits 30-40 mV under its level; at ss_cold the PG slew is still running. The experiments
  below were measured against an earlier `make tailwake` reading of the same day, 117 / 86 /
  124 % (the first two on the tail with M16 at 45 fingers), and were not repeated on the
  current tail: with the reference settled (M22 held on, an experiment) the tail reads
  81 / 58 / 91 %: the boost alone is too slow for 2 ns; a 48x boost gives 135 / 96 / 143 %;
  M0, M1, M3 at 0.6/0.15 um (2.8x less IREF node capacitance) with a 48x boost gives 106 / 89 /
  107 % but moves the final tail current by -12 % (tt) and -15 % (ss_cold) through M1's
  channel-length modulation, so it was not taken. Next: a slew phase whose level does not rest
  on the IREF node (a short strong pull-down of PG), then the ratioed diode for the level.
- **The tank still settling 40 ns after EN in an ss_cold mismatch sample (R27, R17): a short R1,
  drawn and run, not taken.** Cause: R1, 100 kOhm on the tail gate's ~0.7 pF (70 ns): after
  BOOST the tail gate settles through it for tens of ns, the tank's envelope with it (sample 4
  of `make sweep-wake`, extracted core of 0a6cf7f: 566 mV 5 ns after EN, 334 mV at about 22 ns,
  354 mV at 38 ns), and the amplitude's drift moves the phase: not locked at either band edge.
  A diagnostic copy of that extraction with R1's five pieces at 0.2 um instead of 20 um (not a
  bench; sample 4's header, code 1, phase 0, 2026-12-23): locked at 4.76 and 5.00 GHz, 8.80 /
  8.56 ns, 3.93 mW against 3.11 mW. The change tried: R1 0.35 x 4 um, 4.9 kOhm at tt (ngspice
  DC), about 3.5 ns with the tail gate, the boost and bypass kept; drawn (DRC 0, LVS match) with
  the 7 um secondary tracks. What it did (extracted core, 2026-12-23): `make sweep-wake` all
  16 runs of the 8 ss_cold samples locked, worst 10.26 / 8.94 ns at 4.76 / 5.00 GHz (sample 4
  10.26 / 8.94 ns), every corner's 16 EN phases locked, worst 6.02 / 4.97 (tt), 7.11 / 6.82
  (ss_cold), 4.96 / 5.20 ns (ff_hot), with code 0 at ss_cold, which the lock bench kept there
  with this R1; the lock bench (LOCK_JOBS=2) band locked with margin_pct 1.0 at tt / ss_cold /
  ff_hot, H 8.17 / 7.52 / 8.77 %, -16 dBm locked at all three; `make tailwake` (schematic core)
  128 / 94 / 136 % 2 ns after EN (R11 unchanged: BOOST bypasses R1 then). Why not taken: R1
  sets the tail during the 10 ns code-pick runs, so it moved every free-running f0 by a few
  tenths of a MHz, and the model bench's code at tt (the code whose 2 f0 lies nearest 4.88 GHz)
  went from 1 to 0: its codes 0 and 1 sit 106.1 MHz either side with this R1 (2.4931 / 2.3869
  GHz), and at code 0 the model's upper -10 dBm edge misses its row, 15.66 % of the
  transistors' half-width (edges 4.433-5.469 GHz against the model's 4.445-5.388; width 9.02 %,
  lower edge 2.39 %; `make model-params`). With R1 at 100 kOhm on the same drawing the bench
  picks code 1 (2.4940 / 2.3875 GHz, 108.0 against 105.1 MHz) and reads 4.61 / 1.59 / 10.81 %
  (a diagnostic copy of the extraction with R1 back at 100 um); with code 0 forced on the
  drawing as committed (R1 100 kOhm, a diagnostic copy of the bench) it reads 9.07 / 2.40 /
  15.75 %: the miss is the model's at code 0. Open: signoff/pending
  review_R27_wake_mc_ss_cold and review_model_code0_edge; the fix of R27 waits on the model at
  code 0 or on the precharge of R17.

## Layout (core), third round: isolated p-wells

- **LVS failed after the injection NMOS and their bias diodes took their body on their own
  source** (nfet_01v8_lvt 7 in the layout, 9 in the schematic; the bodies on VSS). Cause: the
  script drew every NMOS in the substrate, its guard ring tapping VSS. Fix: an NMOS whose body
  is not VSS sits in a tub: deep n-well under an n-well ring tapped on VDD (0.4 um outside the
  deep n-well, 1.03 um inside, as the kit's photodiode draws it), the device's own guard ring
  tapping the p-well on its body net. Magic extracts each tub's p-well as a net of its own, so
  LVS compares the bodies. Neighbouring tubs share their ring; others keep their deep n-wells
  6.3 um apart, and 4.5 um from the n-wells of the rows around them.
- **A shared ring between two tubs of different heights broke licon.2** (one ring's top-side
  contacts met the other's side contacts). Fix: the tubs of a row are drawn after it, all to
  the height of its tallest tubbed device.
- **core_dc stopped with "vt equals what?"** Cause: LVS did not match, so the extracted core
  carried no schematic net names and `v(xdut.vt)` named nothing (reproduced with the planted
  missing-via fault applied). Not a bench fault: it runs once LVS matches.
- **Open: the tail current leaves its design value by more than 15 % at ss_cold and ff_hot**
  (core_dc on the extracted core: 1.234 mA at ss_cold, 1.836 mA at tt, 2.179 mA at ff_hot,
  against 1.8 mA at tt from M16's 64 fingers; the schematic gives 1.242 / 1.844 / 2.171 mA, so
  not the layout). Cause: as before, the tail works at the PMOS pair's headroom (VT 1.58 V of
  1.71 V at ss_cold). It waits on the tail's design.

## Model (model/lewlock_ilfd.sv, benches/model.py)

- **The Adler model's locking width at -10 dBm was 17-22 % narrower than the transistors'**
  (model_agreement, limit 15 %; its last reading 17.2 % in the sign-off run of ca8c9c7). Cause:
  the model was Adler's sine with a half-width read from locked-phase pairs about 2 f0, but this
  divider's range is not Adler's: the tank amplitude falls towards the lower edge (0.31 V at
  u = -0.13 against 0.52 V at the centre, u = 1 - 2 f0 / f_in), so the injection is relatively
  stronger there and the range reaches further below 2 f0 (12.3 %) than above (10.8 %); no phase
  law fitted inside the range places that edge. Three attempts at the pair offsets (21.9, 19.1,
  17.4 %) kept the form and only moved the points, and were kept by their scores against the
  bisected edges, so the row no longer checked the model. Fix: a change of the model's form, to
  an amplitude-and-phase model from the circuit's own admittances (model/lewlock_ilfd.sv's
  header), with its tables from block runs at points fixed in benches/modelblocks.py (the tank's
  AC, the core driven by a sine, the injection pairs at three levels and four phases) and the
  compared edges bisected only after the parameter files are written. The model bench at tt
  (standalone, extracted core, 2026-12-23, 117 ngspice runs): model 4.3459-5.4371 GHz against
  the transistors' 4.3338-5.4756 GHz (trials judged on the tank too): width 4.4 %, lower edge
  2.1 %, upper edge 6.7 % of the half-width; the last locked trial at the lower edge
  (4.3363 GHz) held its tank at 0.27 V, 0.51 of the centre's.
- **Block runs with the injection at 90 and 270 deg drifted through their window** (the core's
  conductance moved 0.2 mS over 8 cycles at -7 dBm; 4.2 % worst drift, and the model's g1 read
  19 % high). Cause: the sources' phase offset set the DC point at +-A, so the coupling
  capacitors were stepped at t = 0 and the injection bias settled through the window. Fix: the
  phase as a delay of less than one period (each source starts at 0 V): 0.5 % worst drift.
- **At ss_cold the model's edges sit high** (the model bench at ss_cold, standalone, 2026-12-23:
  model 4.4866-5.6018 GHz against the transistors' 4.4001-5.4453 GHz, code 1; width 6.7 %,
  edges 16.6 % and 30.0 % of the half-width; no row holds them there, the model being compared
  at tt). Cause, as far as read: the model's free-running f0 is 1.7 % above the transistors'
  at ss_cold (2.4934 against 2.4523 GHz, code 1) where it is 1.1 % below at tt: the core's
  large-signal susceptance is taken at the small-signal resonance and applied at every
  frequency, and at ss_cold, where the tail runs in triode on the core's thresholds (R16), it
  moves the centre more. Not attempted: the core's and the pairs' runs at two frequencies, which
  would double the block runs.
- **Envelope from the analytic signal read the seed 10x high** (7.6 mV against about 0.7 mV of
  noise before the growth). Cause: the Hilbert transform's 1/t kernel spreads the 0.5 V
  oscillation into the quiet start. Fix: the envelope is the half-cycle peaks, the seed
  sqrt(2) x the rms over 0.5 ns after EN, and the growth is fitted as the line
  ln(1 / a^2 - 1 / A^2) = c - 2 t / TAU of the model's own amplitude law.
- **Icarus read every control pattern as unknown.** Cause: `$isunknown` on a concatenation of a
  function's arguments returned 1 in Icarus 13. Fix: the concatenation is assigned to a local
  vector first.
- **The model ran 12 us of CPU per 1 ps step in Icarus** (the width bench's 29 trials of 100 ns
  took 37 s). Cause: every step decoded the control pattern and wrote every output. Fix: the
  control and injection inputs are decoded on change, the logic outputs written only when they
  change: 4.7 us a step. The envelope model looks up its tables (Y_T, C_s) only when the code or
  the injection changes and steps the envelope every 4 ps: 13.7 us of CPU a step against the
  Adler model's 10.4 us in the same width bench run side by side on a loaded machine (1.32
  times; 2026-12-23).

## Control logic: stock flow and logic bench

- **The flow left the delay chain unpowered.** The first flow run kept the chain (dont_touch on
  the nine clkdlybuf4s50_1, the buf_8 and their nets), but OpenROAD's global_connect skips a
  dont_touch instance (warning ODB-0383), so those ten cells' VPWR, VGND, VPB and VNB were on no
  net in the routed design. Fix: flow/keep_chain.tcl joins every cell's supply pins to VDD and
  VSS (the platform's rules) before it sets dont_touch; flow/report.tcl counts cell supply pins
  that are not on VDD or VSS, and flow/run.sh fails on any (0 since).
- **Icarus's SDF reader did not annotate the chain.** The gate-level netlist names its cells
  `\g_dly[0].u_dly `; Icarus 13 looks for `g_dly[0]` as a scope and reports "Cannot find ... in
  scope". It also rejects OpenSTA's INTERCONNECT entries ("Could not find intermodpath") and an
  empty typ value in a triple ("Chosen value not defined"), and then drops the rest of the file.
  Fix: the logic bench reads a copy of the netlist with plain names (OpenSTA reads the same copy,
  so the SDF names match), leaves out the INTERCONNECT entries (all zero before layout; a non-zero
  one stops the bench), completes the triples, and fails on any "SDF ERROR" or "SDF WARNING" and
  when the count of IOPATH entries differs from the cells' specify paths.
- **The kit's cell Verilog did not compile with specify blocks.** `iverilog -gspecify` stops at
  the timing model of sky130_fd_sc_hd__lpflow_bleeder_1 ("No wire 'VPWR'"), a cell the design
  does not use. Fix: the bench preprocesses the kit file with Icarus and keeps only the modules
  that the RTL and the netlist use (and the primitives they call).
- **`$isunknown` of a concatenation is always 1 in Icarus 13** (`$isunknown({a, b})` with both
  bits known gives 1; a vector variable gives 0), so the bench took known codes and model
  outputs for unknown. Fix: the bench passes such bits through a function's vector argument.
- **Monitor and stimulus in one time step.** The bench's monitor sampled at multiples of 50 ps,
  as the stimulus changes; at EN's edge it saw EN new and the time of the last change old, and
  flagged outputs that had not had time to follow. Fix: samples half a step off the grid.
- **OpenROAD's CDL is not the top's subcircuit as written.** write_cdl lists the ports
  alphabetically (BOOST CODE0 ... VSS VDD), and keeps escaped names (`dly\[9\]`,
  `g_dly\[0\].u_dly`). Fix: rtl/cdl2spice.py matches the ports by name into the top's pin order,
  writes plain names, and checks that each used cell's pins in the kit CDL equal those of its
  kit SPICE subcircuit.
- **A lock check at tt timed out.** `signoff sim signoff/lewlock.toml lock --corner tt` runs the
  eight mismatch samples too, several at once; on a machine shared with other long sweeps the
  typical corner and seven samples passed the bench's 30 minutes (the runs that finished had
  locked, sample 8 whole: code 1, H 8.582 %, margin_pct 6.132 %). Not a circuit failure. Fix for
  a check of one corner: `make main` (one run at a time, 26 minutes that day).

## Recorded sweeps (make sweep-*, budget, pnoise)

- **Edge sweep: the Adler line put the -16 dBm brackets inside the lock range.** The first
  bracket took H proportional to the injection amplitude from the three-phase H at -10 dBm
  (8.71 % at tt, so 4.4 % at -16 dBm); the 100 ns trials from full amplitude still locked at
  4.668 and 5.197 GHz (+-5.4 %), and the upper side needed three widenings, each a 100 ns run
  of 4-6 minutes on the shared machine. Cause: the static range from full amplitude is wider
  than the EN-rise three-phase figure (6.07 % at -16 dBm; 11.7 % against 8.71 % at -10 dBm; make
  edges found the same before, 6.35 against 4.83 %). A square-root scaling tried next for
  -14 dBm fell short too (three widenings a side): the static range grows nearly in proportion
  to the amplitude (4.3 to 3.9 % of half-width per 100 mV from -16 to -6 dBm). Fix: the first
  run was stopped; -16 dBm starts from its trials, each further power from the previous powers'
  edges (secant against amplitude, good to within the 0.5 % bracket from -12 dBm on), and a
  locked outer point becomes the inner one (edges.bisect advance=True) instead of doubling the
  bracket from the first inner point. Still 4-6 minutes a trial one after another: the second
  run was stopped too, and the sweep now runs two points a round on each side (edges.bisect
  width=2: a 1 % bracket in two rounds instead of three to four runs in turn), from the
  brackets that the stopped runs had reached at -16 dBm.
- **Edge sweep gave up at -6 and -4 dBm on the low side** (make sweep-edges, 2026-12-23, commit
  5c7975f: "4.007 GHz does not lock; no bracket" after 4 trials). Cause: when the predicted
  inner point does not lock, the chain steps it 2 % inward, but it recognised that case only
  when the inner point was the last trial in its list; with two points a round the trials are
  listed in the order their runs end. Fix: the inner point is looked up in the list; the sweep
  was run again whole.
- **Edge sweep wrote its CSV only at the end.** A stopped or timed-out run would have left
  nothing. Fix: a row for each power as soon as both its edges are known.
- **Sweeps waited on each other for ngspice slots.** Six sweep processes polled five slots
  once a second each; the chained edge bisections, the one sweep whose runs follow one another,
  waited as long as the others. Fix: SWEEP_POLL (0.2 s for sweep-edges) so that it takes a freed
  slot first.
- **Open: output duty 36 % at ss_cold in the whole divider** (make sweep-duty, locked at
  4.88 GHz, extracted core: OUTP / OUTN 36.1 / 35.9 %; 49.6 % at tt, 53.6 % at ff_hot; the
  differential 50.0-50.1 % everywhere), against 45.2 % that buf_check.sp gave with the buffer
  alone driven from a sine. Cause: the output inverter's pull-up, the ENB header and the driver
  PMOS in series (standard Vt, 15 um each), is too weak for 50 fF at ss, -40 C, 1.71 V: OUTP
  peaks at 1.58 V, and the last stage takes the duty from 55 % at its input (y3) to 37 % (a
  diagnostic run of the same circuit with the buffer's inner nodes saved; at tt the same stage
  goes from 49 to 52 %). Fix: not made here (the design was frozen while the sweeps ran); a
  stronger or low-Vt pull-up, or the header moved off the output path, is the buffer's next
  change. signoff/pending buffer_duty_ss.
- **A stopped sweep's CSV kept "state: running".** The mismatch and edge sweeps were ended by
  SIGTERM from outside (2026-12-23 00:20, after samples 1-36 and powers -16 to -6 dBm); the
  scripts marked a CSV only on Ctrl-C. Fix: sweeplib rewrites each open CSV with "state:
  stopped by signal N" on SIGTERM or SIGINT. Both sweeps were later run whole (2026-12-23), and
  their files read "complete".
- **100 mismatch samples did not fit beside the other sweeps.** At about 5 slot-minutes a sample
  (a 10 ns pick run and three 41 ns runs), the mismatch sweep needed some 8 hours of one slot
  against the afternoon's share. It was stopped once to give the wake sweep the slots
  (SWEEP_RESUME=1 keeps the samples done; SWEEP_WORKERS=2 for the rest) and ended at 36
  samples. The lock bench's runs then became 2.5 times shorter (tone noise, 5 ps step cap:
  Benches and flow), and the sweep ran all 100 samples again in 58 minutes (2026-12-23).

## Layout (core), fourth round: interleaved injection pairs, anti-parallel MIM halves (R20)

- **Two Cp columns too close.** Cp's two halves put a TN column (one half's strip pad) and a
  TN column (the other's top pad) 3.12 um apart: metal-5 spacing 1.52 um against 1.6 um (Magic,
  2 errors). Fix: 2.6 um of space between the halves in the table (3.32 um pitch).
- **Via array on the 4 um secondary tracks.** The via3 array over the spine crossing counted
  its vias by the via (0.32 um), not by its metal-3 pad (0.42 um): 7 vias with pads 0.01 um past
  the track (24 errors). Fix: the array counts by the pad.
- **Bank halves doubled the caps row.** Splitting each unit into two halves made the caps row
  122 um long over a 60 um switch row: long switch-node tracks. Fix: space items in the bank
  row put each switch under its four halves.
- **Injection centroids off the axis.** The two sides of the core rows are not mirror images
  (M1 in a tub on one side, M2 and M5 on the other, M3 on one side of the PMOS row): the A and B
  centroids sat 1.7 um (NMOS) and 2.0 um (PMOS) off the cross pairs' axis. Fix: space items
  (3.32 and 3.9 um) on the lighter side; 0.01 um now (core.tcl prints it).
- **The balanced layout costs frequency.** The halves have 1.4x the plate perimeter, the caps
  row is longer, the secondary tracks are 4 um wide (their resistance) and the tank buses
  reach both sides of the cross pairs: TP 93.2 / TN 90.1 fF (72.5 / 69.3 before), SECP 70.1 /
  SECN 70.7 fF (36.9 / 44.1). Every code's f0 fell 2.3-2.8 % at tt (start-up bench, extracted
  core). Each code stays inside its window; the bank was not retuned (the lock bench keeps the
  code that covers the band).
- **Open: the secondary tracks in series.** Each tank bus (metal 4, 1.0 um) is 1.8 Ohm at its
  farthest reach and each secondary track 1.7 / 2.0 Ohm, under a tenth of the bank switch's
  25.4 Ohm; the farthest bank unit sees both secondary tracks in series, 3.7 Ohm (15 %).
  Meeting a tenth there too takes tracks about 6 um wide and more capacitance.
- **The secondary's feed to a tenth of the switch (R20).** Cause: besides the 4 um tracks
  (3.7 Ohm in series), each bank unit half met its track by a 0.4 um metal-4 stub and a single
  via3 (3.4 Ohm): 8.19 Ohm from the port labels to the farthest unit's plates (Magic's
  resistance extraction of that drawing, `make secres`). Fix: tracks of 7.0 um (TRACK_W_SEC),
  each half on a 2.0 um stub (STUB_W_SEC) with a via3 array of 36 cuts across its track, the
  port pads on 72 cuts. `make secres` (layout/secres.py, new: extresist of the flattened core,
  each stub as drawn up to its MIM's own metal): 1.20 Ohm (SECP) + 1.29 Ohm (SECN) = 2.49 Ohm
  for the farthest unit, 9.8 % of the switch's 25.4 Ohm, 0.05 Ohm inside the tenth (tracks below
  about 6.85 um lose it); 2.78 Ohm (10.9 %) counted on to the plates' centres through the kit
  MIM cell's own strip, which the tenth does not count. DRC 0, LVS match (`signoff run
  signoff/core.toml --only drc,lvs`); `make netcap` SECP 91.0 / SECN 90.0 fF (1.1 %; 67.9 /
  67.5 before, SECP-SECN 19.9 fF of it against 10.7), TP 92.6 / TN 89.9 fF unchanged; core
  174.8 x 244.6 um (6 um taller). Cost, on the
  extracted core (start-up bench by benches/design/at_corner.py, `LEWLOCK_CORNER=...
  LOCK_JOBS=2 benches/lock.py`, this change on ce67888 with R1 still 100 kOhm, 2026-12-23
  22:15-22:50 UTC): every f0 about 1.0 % lower (tt
  2.494 / 2.387 / 2.292 / 2.199 GHz, ss_cold 2.478 / 2.364 / 2.255 / 2.152, ff_hot 2.479 /
  2.386 / 2.305 / 2.226), steps 4.48 / 4.15 / 4.23 % (tt), 4.82 / 4.81 / 4.82 % (ss_cold),
  3.90 / 3.51 / 3.55 % (ff_hot). The lock bench keeps the same codes (0 / 1 / 0 at tt /
  ss_cold / ff_hot), band locked with margin_pct 1.0 at all three, H 8.29 / 7.11 / 8.57 %
  (8.64 / 7.31 / 8.96 before), wake-up 4.54 / 4.30, 7.34 / 6.37, 3.58 / 4.12 ns, -16 dBm band
  locked at all three (at ss_cold now by code 0 only: code 1 misses 4.96 GHz). Tried and not
  taken: a metal-5 strap over 4.0 um metal-3 tracks, joined by via4 arrays at every stub and at
  the port pads: 1.75 Ohm with a 4.0 um strap, but SECP 102.3 fF (31.5 fF of it to SECN), and
  2.40 Ohm with a 2.0 um strap at 93.4 fF (25.7 fF to SECN), more capacitance across the
  secondary than the 7 um metal 3 for the same resistance (the straps' fringe onto the other
  net's track and stubs).

## Injection port (R19)

- **More NMOS for less PMOS did not balance the port cheaply.** NMOS 40 um with PMOS 60 um at
  the same g0 cost 26 % of g1 and still left the pins 2.6:1 (block bench, tt): the series pair's
  conductance is set by both devices, and a narrower PMOS loses its share of g1 faster than a
  wider NMOS wins it; it also moves the drain capacitance the bank is tuned against. A wider
  NMOS alone raised g0 (the pairs are most of the tank's loss) and would cut the start-up loop
  gain from 1.69 to 1.3-1.45. Fix: the transistors stay; the coupling capacitors and a dummy
  balance the port (below).
- **A small CCP cost the lock at ss_cold.** The first cut (CCP 11 um, 0.25 pF, against the PMOS
  gates' 0.57 pF; CBAL 7 um on INJP) balanced the pins to 1.03-1.10 and cost 8 % of g1 at tt in
  the tank bench, but the lock bench at ss_cold (schematic) fell from H 7.65 to 6.08 % (row
  >= 6 %): at ss_cold the PMOS give about 40 % of g1, and a small CCP divides their gate drive
  down. Fix: CCP 16 um with CBAL 9 um: H 6.92 % at ss_cold, schematic.
- **The drawn core lost more g1 than the schematic.** On the extracted core (this revision's
  layout) the model's block runs gave g1 2.111 mS with CCP 11 um and 2.403-2.426 mS with CCP
  16 um (make model-params, 2026-12-23; the row ``model_g1`` wants 2.4): GP's and GN's wiring
  (about 90 fF each) divide the gate drive further, and a CBAL far from INJP lengthens its
  wire. Fix: CCP 17 um (0.6 pF), CBAL beside CCN in the injection MIMs' row.
- **A bench linearised one copy.** In the first port bench, a loop with `linearize` inside gave
  every copy the first copy's g1 (linearize makes a new plot, which the next copy's vectors are
  not in). Fix: every vector first, one linearize.

## Tail with a replica held at VT (R16, R17): an attempt, not taken into the product

The tail of this revision is unchanged (xschem/tail.sch); the attempt below was run on the
schematic core only (2026-12-23) and kept out because it made the wake and the power-down worse.
Its circuit: a replica M6 (2 of the tail's 5/0.25 fingers, tail = 32 replicas) fed 56 uA from
IREF, its drain held at VT by a cascode (56/1) whose gate sits a matched Vsg (8/1, same density)
below VT; the replica's gate reaches the tail gate through R1; while BOOST, unity-gain followers
drive the tail gate and the IBN mirror's gate to their replicas' nodes, with R1 and R2 opened.

- **It held the ratio.** core_dc's itail 1.862 / 1.688 / 1.911 mA at tt / ss_cold / ff_hot
  (row 1.53-2.07: met; 1.844 / 1.242 / 2.171 with this revision's tail, schematic core); over
  VDD 1.71-1.89 V -0.7/+1.1 % (tt), -8.7/-0.4 % (ss_cold), -1.1/+1.1 % (ff_hot), against +11,
  +29 and +9 % across the span before.
- **The replica loop moved the tank.** With R1 2.8 kOhm (a loop of ~6 ns) the lock bench at
  ss_cold refused both edge trials 1 % beyond the band: the tank envelope fell 6-8 % across the
  trial's window. Cause: in triode the tail current follows VT, which follows the amplitude, and
  the replica corrected it inside the window. A test copy with the tail gate frozen: spread
  0.2 %. A 25 ns filter on the VT the replica sees was not enough (trend -6.4 %); R1 100 kOhm
  (65 ns) plus the filter locked (margin_pct 1.0, h_pct 7.70).
- **And then the wake was slow.** With R1 at 100 kOhm the tail rests 10-20 % low after BOOST and
  takes ~65 ns to settle: 82-91 % of its DC value 40 ns after EN (make tailwake), 40-51 % of it
  2 ns after EN (87-124 % with this revision's tail).
- **The followers leak.** pd at ff_hot: 1.193 uA (0.090 uA with this revision's tail), from the
  followers' switches at 85 C.
- **Smaller faults met on the way**: the replica's NMOS sink moved 1:1 with VDD at L 0.25 (fixed
  at L 0.5); cascode and level shift differed by 5 mV of DIBL at L 0.25 (7 % of the tail in
  triode; fixed at L 1); the replica's sink runs near triode at ss_cold 1.71 V (-4.5 %, open); a
  standard-Vt follower input pair had no headroom just after EN (lvt pair); an NMOS-only output
  switch could not pass the tail gate above ~1 V (transmission gates); the follower fed the
  replica through R1 (R1 opened while BOOST); 5-transistor followers had 27-60 mV of offset.
- **Next**: keep the replica for DC, but take the amplitude out of its loop (a replica of the
  core's DC point rather than the running VT, or a loop slower than lock with a precharge that
  lands on the final value), and a precharge that draws nothing when asleep.

## Tail, attempt 2: a DC replica of the core's stack (R16, R17, R11), schematic only

The drawn core (layout/core.tcl) keeps the tail of this revision; the attempt below changes
xschem/tail.sch in a separate working tree (not committed) and was run on the schematic core only
(every run 2026-12-23, LEWLOCK_SCHEMATIC=1 or the decks that read build/layout/core_lvs.spice, the
concatenated schematic). Its circuit: a replica of the core's DC stack at 1/32 (M23, two of the
tail's 5/0.25 fingers; M24, a 4.375/0.35 lvt PMOS with its gate on its drain, as the pair is at DC
with TP = TN; M25, a 2.5/0.15 lvt NMOS diode), so its top node XR sits at the core's DC VT and never
sees the tank; a reference lvt NMOS diode M27 at M25's density, fed 58.5 uA from PG (M26, 3 units of
M5), sets YF, the common mode at which the replica carries 56.25 uA (1.8 mA / 32); an OTA (lvt NMOS
pair 16/1 on YC and YF, PMOS load 6/1 referred to VDD, 4 units of M0 as its tail) drives the tail
gate TG, which M16 (unchanged, 320/0.25) and M23 share. No filter resistor, no bypass switches, no
dummies (R1, M10-M13 removed). The precharge (R17): while BOOST, a quarter-scale replica M37 (16
fingers) is made a diode whose drain a cascode M38 (8 x M24, gate on YF) holds at the replica's VT,
sunk by 22 units of M0 (M39, 440 uA, switched by M40); a transmission gate M41/M42 (BOOSTB from the
kept M14/M15) ties TG to its gate. The PG boost (M3, M4, M6, M7) and the IBN path (M17-M21) are
kept; the ports and spice/core.spice are unchanged.

- **DC: the row met at the three corners, the supply aim at tt and ff_hot.** core_dc's itail
  (benches/design/at_corner.py per corner): 1.881 / 1.716 / 2.026 mA at tt / ss_cold / ff_hot
  (row 1.53-2.07; 1.844 / 1.242 / 2.171 with this revision's tail, schematic core). make
  tailsupply, 1.71 / 1.89 V against 1.80 V: -2.3 / +2.8 % (tt), -6.7 / +0.0 % (ss_cold),
  -3.0 / +3.0 % (ff_hot), aim +-5 % (-5.5 / +4.8, -15.3 / +9.1, -4.2 / +4.1 before). What is
  left: the feed's M26 and M1 have Vds that move with VDD (+-3.3 % of the feed), and at
  ss_cold, 1.71 V the OTA is at its floor (TG 0.245 V over a tail node at 0.13 V), so YC sits
  1 mV under YF and the replica 4 % under its share. XR follows VT within +6 / +10 / -18 mV
  (tt / ss_cold / ff_hot, 1.80 V); an offset of +4 mV of YC over YF puts tt 4 % above 1.8 mA.
- **The tank does not move with the loop.** Lock bench on the schematic (LOCK_JOBS=2), code
  2 kept at each corner: ss_cold band_locked 1, margin_pct 1.0, h_pct 6.10, the edge trials'
  envelope spread 0.3 %, trend -0.3 / -0.2 % (attempt 1 had -6 to -8 % with a 6 ns loop); tt
  1, 1.0, 8.92 % (spread 0.1 %); ff_hot 1, 1.0, 10.05 % (0.1 %); the -16 dBm band locked at
  all three. This revision's tail on the schematic core, same bench and day: h_pct 7.05 /
  8.85 / 9.51 % at ss_cold / tt / ff_hot, all locked with margin_pct 1.0.
- **ss_cold: a DC replica raises the running current by 80 %.** At 1.71 V the pair puts VT 54 mV
  under VDD at 1.7 mA, so the tail there is a resistor whose current follows the mean of VT, which
  falls once the tank swings: in the wake bench (tail_wake.sp, -10 dBm at 4.88 GHz, 38-40 ns) the
  tail is 2.85 mA at ss_cold (66 % over its DC 1.716 mA) against 1.56 mA with this revision's tail
  (DC 1.24 mA, VT 1.585 V, 125 mV of Vsd); 1.93 / 2.08 mA at tt / ff_hot (2.02 / 2.47 before). The
  lock bench at ss_cold shows the cost: h_pct 6.10 against 7.05, swing 3484 against 3246 mVpp, 6.81
  against 4.17 mW, wake-up 4.84 / 4.39 against 5.83 / 5.20 ns (this revision's tail on the schematic
  core, same bench and day). The row is met by 0.1 point of H.
- **The wake at 2 ns is no better (R11 open).** Tail 2 ns after EN (tail_wake.sp, the deck of
  make tailwake, run from benches/design; the make target itself would first redraw the core
  from the changed netlist): 128.6 / 57.5 / 131.5 % at tt / ss_cold / ff_hot, 117.8 / 63.3 /
  131.4 % at ff_hot_lv / ss_rclow / ff_rchigh (this revision's tail, same bench and day: 119.8 /
  87.7 / 123.8 %). Causes: at tt and ff_hot the precharge lands TG about 45 mV low (0.646
  against 0.691 V at tt, 0.865 against 0.910 V at ff_hot, 2 ns after EN): the IREF node,
  which starts at the source's compliance, is still at 0.940 V against 0.892 V (0.897 against
  0.840 V), so M39 sinks about 30 % over its share (the overshoot behind the old tail's 120 %
  too), and the OTA, which sees the replica short of its current, pulls TG a further few mV;
  at ss_cold no precharge to the DC point can be within 10 % of a final that the swing puts
  66 % above it (above).
- **After the pulse: no filter to settle through, but no better settled.** Tail as a mean over
  0.4 ns at 3 / 4 / 6 / 10 / 15 ns after EN (tail_wake.sp's circuit, waveforms written at tt,
  ss_cold and ff_hot): tt 102 / 95 / 91 / 101 / 101 %, ff_hot 111 / 113 / 110 / 106 / 102 %,
  ss_cold 58 / 55 / 86 / 90 / 94 % (99 % at 30 ns, the tail following the envelope's growth);
  this revision's tail 102 / 100 / 103 / 104 / 103 %, 106 / 105 / 107 / 106 / 105 %, 83 / 81 /
  105 / 103 / 102 %. Wake-up in the lock bench: 7.34 / 7.43 ns at tt, 6.39 / 6.26 ns at ff_hot,
  4.84 / 4.39 ns at ss_cold (limit 20 ns), against 5.52 / 5.49, 5.33 / 5.25 and 5.83 / 5.20 ns
  with this revision's tail: 1-2 ns slower at tt and ff_hot, where the tail overshoots to
  129-131 % in the pulse and dips to 91 % after it.
- **Headroom (R12) is worse by construction.** make dcop's deck (run from benches/design):
  M16's Vds - Vdsat -0.313 V at ss_cold (-0.055 V before), 0.119 V at tt, 0.359 V at ff_hot;
  the loop drives the tail gate to 0.25-0.29 V at ss_cold, 1.71 V to force its current
  through 54 mV.
- **Power-down**: pd at ff_hot (benches/pd.sp through at_corner.py): 0.045 uA, VDD plus IREF
  (<= 2 uA); the OTA has no enable switch, its input gates YC and YF sit at VSS while asleep.
- **Smaller faults met on the way**: a PMOS-input OTA with an NMOS load (its output referred to
  VSS) had to move TG 1:1 with VDD through an input step, which the sensing node YC (an NMOS
  diode, about 1.4 % of current a mV) turned into -9 / +9 % (tt) and -14 / +20 % (ff_hot) over
  the supply; the PMOS load referred to VDD fixed it. Without a precharge the OTA (then 20 uA)
  slewed TG at 40 mV/ns: no tail for 18 ns after EN. A precharge sink on YF (an lvt copy of
  M27) waited about 1 ns for YF and left TG at 1.16 V 2 ns after EN: moved to IREF. A
  precharge at half scale (8 fingers, 11 units): 134 / 146 % at tt / ff_hot 2 ns after EN. The
  OTA switched off during BOOST (a BOOSTB switch in its tail) read 120 / 119 % at 2 ns, but its
  restart pulled TG 45 mV low: 126 / 139 % at 6 ns after EN; not kept. An OTA tail of lvt
  (gate on YF; run with that BOOSTB switch) took ss_cold at 1.71 V from -6.7 to -5.9 % only:
  the floor is the output's.
- **Next**: the 2 ns aim at tt and ff_hot needs the boost currents off the IREF node (60 units
  of M0's gate on it: M3 32, M39 22, M32 4, settling through M0 alone) or a reference that
  settles in well under 1 ns; the feed wants a cascode or a long L against VDD; at ss_cold
  the running current belongs to the pair's headroom (R12: VT 1.66 V of 1.71 V), which no tail
  can give back: the tail there is a resistor, and a DC replica sets its DC point only.
- **Not run** on this tail: the drawn core and its extraction (layout/core.tcl names the
  removed R1 and M10-M13, so `make all` and `make layout` are not for this branch; the
  netlists and build/layout/core_lvs.spice were made by their own targets), sign-off, the
  mismatch samples (R27's sample 4 included), the lock bench at the crossings, make model-params.

## Conditions of use: the IREF source, power-up, the buffer's overshoot

Found by diagnostic copies of the lock bench's EN-rise run (datasheet, section 5b, run [G],
2026-12-24, extracted core).
- **Wake-up fails with 1 pF on IREF.** Cause: while EN is low the pin sits at its source's
  compliance; after EN rises its capacitance discharges slowly, and while BOOST is high the 32x
  boost sink copies the pin's excess and pulls the tail gate TG down to 0.50 V (0.90 V settled),
  from where it recovers through R1 (100 kOhm). At ff_hot, 5.00 GHz, code 0 the output phase
  stayed more than 10 deg off its settled value until 63.5 ns, and the supply drew 14.1 mW at
  30-40 ns against 7.79 mW. Fix: the pin table and the operating conditions name the source
  that the wake-up figures hold for (a PMOS mirror, W 8 / L 2 um, no capacitance added on the
  pin). No circuit fix yet: the boost sinks off the IREF node are R11's next step.
- **Late start with EN high while VDD ramps.** Cause: BOOST fires on EN's rise only. On a 100 ns
  ramp the delay chain follows the supply and no pulse fires, so TG follows PG through R1 alone
  (tank not started 100 ns after the ramp at ss_cold). After a 1 ns ramp the pulse fires, but
  the divider locked 20.7-21.9 ns after the ramp at ss_cold. Fix: the EN row says to raise EN
  only once VDD is within 1.71-1.89 V; no power-on detector is built.
- **The lock bench's wake time passes a slow landing.** Cause: the wake time is taken against
  the phase 40 ns after EN. In the 1 pF case above that phase is itself 17.5 deg off the phase
  at 100 ns, and the bench's reading gives 17.1 ns, a pass. Fix: none in the bench yet; the
  datasheet (section 5b) says how the wake-up figures are read.
- **The buffer's output devices over 1.95 V at 1.89 V.** Cause: the output rises above the rail
  (OUTP up to 1.985 V at ff_hot), and the start-up bench's stress row does not cover the
  buffer. Fix: none yet (signoff/pending buffer_stress_1v89).
