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
- **Open: H 5.9 % at ss_cold (lock runs, code 2), under the 6 % floor.** Attempts, signoff lock
  bench at ss_cold: 1.3 mA tail and PMOS 120 um, 5.67 %; M3 3 um and tail 64 fingers, 5.96 %;
  injection NMOS without body effect, M1 6 um, 5.90 % (kept: loop gain 1.7 instead of 1.4 at
  tt). At ss_cold IBN is starved (69 uA) and the PMOS overdrive is 0.14 V against 0.30 V at tt.
  Next lever: the injection NMOS is now the weaker device of each pair (2.1 against 4.5 mS at
  tt); 30 um raised H at ss_cold from 7.5 to 8.4 % in kicked runs, but cost loop gain (1.41 at
  tt) and 1.9 % of frequency, not yet checked in lock runs.
- **Open: slow phase settling in one ss_cold mismatch sample.** Sample 4 (supply 3.0 mW) swings
  fully 7 ns after EN, but its locked phase drifts by about 50 degrees until 35 ns as the tail
  and IBN settle after the boost, and the lock row misses it.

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
- **Open: output duty 42 % at ss, -40 C, 1.71 V** with 0.3 V per side (the NOR and stage 2
  slow down); the lock measurement uses rising crossings of the differential output only, so
  the duty does not enter a row. Listed in the review table as open work on the buffer.

## Benches and flow

- **Start-up loop never ran.** Cause: `>` and `<` in an ngspice control expression are
  redirections. Fix: `gt`, `lt`, `ge`, `eq`.
- **Noise run crashed the lock bench.** Cause: a one-point .noise leaves inoise_spectrum a
  scalar, which cannot be indexed. Fix: read it whole.
- **Lock bench saw only the tail.** Cause: the command bench named one cell, and signoff's
  netlist held only that cell. Fix: the bench names all five leaves.
- **Stress and step limits not judged.** Cause: a goal bounds only figures of the run's rows.
  Fix: they are the project's own rows in signoff/lewlock.toml.
