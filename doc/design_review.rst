Design review table
===================

Every finding of the design reviews of lewlock-divider: the review of the plan (DR1-DR12), the
case of the second review of the plan (S1), the review of the first cut (R1-R15), the review of
the whole divider (R16-R32) and the reading of the documents against their use (U1). Each row
gives the failing case, its severity, the fix (or the reason for none) and the test or run that
covers it. A row is called covered only where a run did the check in full on the design it
describes; otherwise it says what was run, or what is planned and not yet run. Severity: *high*
stops a binding row or voids a measurement; *medium* costs margin or hides a fault; *low* is a
matter of record.

Row names are the ``[[spec]]`` names of ``signoff/lewlock.toml``, ``signoff/core.toml`` and
their limits files (``lock_margin``, ``pd_total``, ``startup_code0`` ...); a name such as
``margin_pct`` is a bench's printed figure, not a row.

Runs named here: the full sign-off runs, ``.ci/run`` on a clean clone with an empty HOME, of
commit ca8c9c7 and of commit c5929dd, both 2026-12-23 (``signoff run signoff/core.toml`` and
``signoff run signoff/lewlock.toml`` inside each; "the sign-off run of ca8c9c7" and "of
c5929dd" below); ``make tank``, ``make
dcop``, ``make tailwake``, ``make edges`` and ``make budget`` (design benches and a recorded
sweep; their date and corner are named); ``python3 -m pytest tests``; and the crossings of
``doc/crossings.md`` (2026-12-22).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The secondary has no DC path
     - SECP, SECN touch only L2 and MIM plates: a singular operating point, or a charge that
       kicks the start-up
     - high
     - L2 is two coupled halves with the centre tap SECC on VSS (spice/coils.spice)
     - ``make dcop``: V(SECP) = V(SECN) = 0 V; every bench's operating point
   * - DR2
     - Injection pairs cannot conduct at rail-referred bias
     - the tank common mode is about Vgs of the NMOS pair; a PMOS gate even at VSS gives
       Vsg below the pfet_01v8 threshold: g1 = 0, no lock
     - high
     - bias referred to the tank common mode through replicas, VBN = V_CM + Vgs, VBP =
       V_CM - Vsg (xschem/inj.sch); PMOS injection devices pfet_01v8_lvt
     - ``make dcop`` at tt, ss_cold, ff_hot and the crossings (2026-12-22): Vgs - Vt of the
       injection NMOS 0.042-0.067 V and Vsg - abs(Vt) of the PMOS 0.14-0.45 V, all above zero
   * - DR3
     - The upper tank mode can win
     - only parasitics on the primary: upper-mode impedance 0.6-2 kOhm at 8-14 GHz
     - high
     - fixed MIM Cp on the primary; each coil's loss as series and shunt R, Q = 16 each
     - ``make tank``: upper-mode loop gain 0 for every code at tt; 0.66 for code 3 at ss_cold, above
       the 0.5 budget and shown harmless: every code starts in the lower mode on the extracted
       core at every corner and crossing. The rows ``startup_code0`` to ``startup_code3`` at
       every corner (the sign-off run of ca8c9c7); the start-up bench at the four crossings
       through ``benches/design/at_corner.py`` (2026-12-22, ``doc/crossings.md``)
   * - DR4
     - Off capacitor units turn on every cycle
     - switch nodes at VSS swing below ground: the off switch conducts, code 0 pulled
       towards code 1
     - high
     - switch nodes through 20 kOhm to SWB[k] and 20 kOhm to VSS (S1): an off unit's
       nodes sit at VDD/2
     - the start-up bench's project rows ``stress`` and ``step_01``, ``step_12``, ``step_23`` at
       every corner (the sign-off run of ca8c9c7: stress_v 1.731-1.911 V, steps 3.71-5.20 %)
   * - DR5
     - Lock range counted with the wrong Q
     - Adler's Q is the phase-slope Q at TP-TN, which counts the secondary's stored energy:
       3-4x optimistic
     - high
     - H = g1 / (4 w C_s) with C_s = (1/2) dB/dw printed per code; g1 sized from it
     - ``make tank`` (C_s, predicted H); lock bench ``h_pct`` and ``margin_pct`` (R2, R5)
   * - DR6
     - Tail and injection bias cannot wake in 2 ns
     - gates start at the rails; 20-100 uA into 0.4-3 pF slews for 15-50 ns
     - high
     - a wake boost: BOOST one-shot from kit delay cells, a diode at the same density and
       32x current, filter resistor bypassed; the same for the injection replicas (R11)
     - ``make tailwake`` at every corner; lock bench wake rows
   * - DR7
     - Code chosen by f0 alone picks a failing code
     - codes 1 and 2 tie around 4.88 GHz at tt; lock ranges are lopsided
     - medium
     - both bracketing codes get the band-edge runs; the larger worse-edge margin is kept;
       both are printed
     - lock bench (``margin_low_pct_cK``, ``margin_high_pct_cK``)
   * - DR8
     - Frequency plan leaves gaps; MIM spread understated
     - MIM area and edge spread +14.5/-13.4 %: some centre shifts have no code
     - high
     - code step and H set together (R2); windows +-10 %
     - the rows ``startup_code0`` to ``startup_code3`` at every corner; ``lock_margin`` and
       ``lock_margin_mc`` (figure ``margin_pct``); the datasheet's error budget
       (``doc/datasheet.md``, section 1: ``make budget``, one factor at a time about tt, see
       R26)
   * - DR9
     - CI time overruns
     - one lock point is >= 400 ns of simulation
     - medium
     - code pick from 10 ns full-amplitude runs; no -16 dBm runs in mismatch samples;
       extra noise draws only for the kept code
     - the CI log's wall time: 20 min 54 s for ``.ci/run`` in the sign-off run of ca8c9c7
       (2026-12-23), 22 min 28 s on a clean clone of 67144ec the same day
   * - DR10
     - Model fit points use up the 15 %
     - a line through -16 and -4 dBm reads 13 % low at -10 dBm
     - medium
     - first H(A) as a line at -13 and -7 dBm from locked-phase pairs; now no fit of H at all:
       the injection pairs' Dy0 and y1 measured at -13, -10 and -7 dBm in block runs and
       interpolated (benches/modelblocks.py; R22)
     - the model bench at tt: the model's -10 dBm width 4.43 % from the transistors' (the
       standalone run of 2026-12-23; in the sign-off run of c5929dd 4.49 %). The Adler model's 17.2 % in the
       sign-off run of ca8c9c7 came from its form, not its points (doc/failures.md, Model)
   * - DR11
     - A planted capbank fault is not reliably caught
     - with equal units and +-10 % windows, a unit on the wrong bit keeps each code inside
       its window
     - medium
     - each code step printed; the project's rows ``step_01``, ``step_12``, ``step_23`` hold
       3.0-6.0 % at every corner
     - the planted fault ``capbank_wrong_bit``, caught by ``step_12`` (0.07 % under the fault,
       the sign-off run of ca8c9c7)
   * - DR12
     - A truncated run is judged locked
     - a run aborted at 30 of 40 ns still holds 32 settled cycles
     - high
     - the lock measurement requires the waveform to reach tstop and rejects 'aborted' and
       'timestep too small' in the log
     - ``pytest tests``: the truncated and aborted cases fail to lock

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Off capacitor switches biased at VDD
     - with the switch nodes at VDD and the gate at 0 V, the secondary's swing takes a
       terminal pair past the 1.95 V of the kit's 1.8 V devices at 1.89 V, and no row bounds
       it
     - high
     - each switch node also has 20 kOhm to VSS: an off unit's nodes sit at VDD/2, an on
       unit's at 0 V, nothing flows with EN = 0
     - start-up bench ``stress_v``, the project's row ``stress`` (at most 1.95 V at every
       corner): 1.731 / 1.814 / 1.911 V at ss_cold / tt / ff_hot on the extracted core (the
       sign-off run of ca8c9c7), at most 1.914 V at the crossings (2026-12-22,
       ``doc/crossings.md``)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The lock measurement calls a dying oscillation locked
     - an output decaying to microvolts inside the fit window still crosses zero on time
     - high
     - lock needs at least 300 mVpp differential in every cycle of the fit window (half the
       600 mVpp of the swing row, so a merely compressed output passes)
     - ``pytest tests``: a tone decaying to 1 uV fails; a tone 5 % above the floor passes and
       the same tone scaled by 0.9 fails; one weak cycle inside the window fails
   * - R2
     - The lock is too narrow for the code step once the core is drawn
     - H 3.96 % at ss_cold against code steps of 5-6.3 %: 42 % of the possible centre shifts
       fall between codes
     - high
     - the core at 1.8 mA (a tank swing near 1 Vpp keeps the series pairs near triode),
       injection PMOS 120 um biased near threshold, injection NMOS without body effect, core
       PMOS 70 um; the capacitor bank set on the extracted core (Cp 6.0 um, units 9.0 um:
       steps 3.7-5.1 % at every corner and crossing)
     - lock bench ``h_pct`` and ``margin_pct`` in the project's rows ``lock_halfwidth`` and
       ``lock_halfwidth_mc`` (at least 6 %) and ``lock_margin`` and ``lock_margin_mc`` (at
       least 1.0 %) at every corner and sample, extracted: H 8.75 / 7.41 / 9.31 % and
       margin_pct 6.24 / 4.30 / 5.93 % at tt / ss_cold / ff_hot; in the eight samples H
       8.13-9.23 %, margin_pct 5.29-6.43 % (the sign-off run of ca8c9c7). The three-phase
       margin over-reads the upper edge at ss_cold (R32)
   * - R3
     - Most of the tank loss is the injection pairs' mean conductance
     - ``make tank`` at tt: 4.4 mS across TP-TN, of which the pairs' g0 about 3.4 mS
     - medium
     - the pairs biased near threshold and the NMOS body effect removed: g0 3.15 mS and
       g1 2.87 mS at tt (3.7 mS and 2.0 mS before)
     - ``make tank`` prints g0 and g1 apart: tt, g0 3.15 mS, g1 2.87 mS
   * - R4
     - The tank's device capacitance sits in slow PMOS
     - core and injection PMOS are pfet_01v8_lvt at L >= 0.35 um while C_s is at its floor
     - medium
     - core PMOS 70 um (was 100 um); standard-Vt PMOS was tried and does not fit (abs(Vth)
       0.93-1.06 V at ss_cold, doc/failures.md); the device capacitance went into g1 (injection
       PMOS 120 um)
     - ``make tank``: C_s and predicted H against the lock bench's H
   * - R5
     - The gated margin rests on the free-running f0
     - at ff_hot code 3 locks 5.00 GHz although 2 f0 = 4.71 GHz
     - medium
     - the kept code's locked phases at 4.76, 4.88 and 5.00 GHz give the centre, H and the
       offset; ``margin_pct`` is its worse-edge margin
     - not covered on this design. Run: ``make edges`` at tt, code 2, on the design before the
       bank retune (three-phase H 4.83 % against 6.35 % from edges bisected to 0.15 %), not
       repeated since; the review's ``make edges`` at ss_cold, code 2, extracted, found the
       three-phase upper margin over-reading the bisected edge (4.30 % against 2.69 %, R32)
   * - R6
     - Wake-up margin is thin under mismatch
     - mismatch sample 4 woke in 21.3 ns on one noise draw; the corner rows do not see it
     - medium
     - wake-up printed and judged in the samples; at the corners the worst of three draws
       per edge
     - the rows ``wake_low_edge_mc`` and ``wake_high_edge_mc`` (eight samples at tt, one noise
       draw each): 5.39-6.65 / 5.51-6.11 ns (the sign-off run of ca8c9c7); 100 samples at tt in
       ``make sweep-mismatch`` (4.76-6.86 / 5.11-6.32 ns, commit 5c7975f, 2026-12-23). Not
       run: wake with mismatch at ss_cold on the extracted core (R27)
   * - R7
     - Size comments do not match the devices
     - negres "W = 80 um" beside a 100 um device; capbank Cp "about twice the primary's
       parasitics" at 77 fF
     - low
     - every size comment rewritten beside its device with its reason
     - reading the schematics (done for every leaf in this revision)
   * - R8
     - The project does not stand alone
     - comments cited the plan, a review by name, people and issues; the lock said "lead"
     - low
     - files cite only the project's own documents; the new lock copied in unchanged
     - ``signoff lock``; reading
   * - R9
     - Two document folders
     - doc/ and docs/
     - low
     - one doc/ folder; this table is the one review table
     - the tree
   * - R10
     - "Output low when EN is low" has no figure
     - the power-down bench saved the outputs but printed nothing about them
     - medium
     - the power-down bench prints ``out_max_mv``, the highest of OUTP and OUTN after the
       first ns with EN low and -10 dBm injection
     - the project's row ``pd_out_low`` (at most 50 mV at every corner): 0.001 / 0.001 /
       0.004 mV at tt / ss_cold / ff_hot, extracted core (the sign-off run of ca8c9c7)
   * - R11
     - The wake boost barely acts in the whole circuit
     - BOOST from one nor2b_1 into 0.1 pF: the tail at 1 % of final 2 ns after EN at tt
     - high
     - BOOST from a kit buf_8 (90 % in 0.33-0.58 ns after EN at the corners and
       crossings), BOOSTB inverter 2/4 um; the tail bench runs the whole divider with the real
       logic netlist
     - not covered: ``make tailwake`` (2026-12-22, the latest run: the whole divider with that
       day's logic netlist, every corner and crossing): tail current 2 ns after EN 120 / 87 /
       124 % of final at tt / ss_cold / ff_hot, 87-124 % over the crossings: the +-10 % aim is
       not met (signoff/pending review_R11_tail_2ns, attempts in doc/failures.md); the wake-up
       rows ``wake_low_edge`` and ``wake_high_edge`` are met (4.6-8.0 ns at the corners,
       extracted, the sign-off run of ca8c9c7)
   * - R12
     - Mirrors have no headroom at ss_cold
     - 81 mV across the IBN mirror, 0.14 V across the tail device at ss_cold
     - high
     - injection NMOS and their bias diodes in isolated p-wells (deep n-well in the layout)
       with the body on their own source: IBN at ss_cold 47 to 70 uA. Mirror headroom at ss_cold
       is still negative: open after three attempts (signoff/pending)
     - not covered: ``make dcop`` at every corner and crossing (2026-12-22): Vds - Vdsat of
       M16 / M17 -0.055 / -0.043 V at ss_cold, 0.13 / 0.14 V at tt, 0.33 / 0.35 V at ff_hot
       (signoff/pending review_R12_headroom; R16)
   * - R13
     - The lock bench's noise seed does nothing
     - sign-off's ``.option seed`` overrides ``set rndseed``: six seeds gave one waveform
     - medium
     - the seed noise is a current of the tank's density written from a seeded generator
       (sine tones over 0.5-1.5 f0, which set no breakpoints; a PWL of 5 ps samples at
       first); ``.option seed`` is left to the mismatch draw
     - lock bench; three draws per edge at a corner differ (ss_cold, extracted, code 2: 4.60,
       4.42, 4.60 ns at 4.76 GHz and 7.99, 7.79, 7.79 ns at 5.00 GHz, the sign-off run of
       2026-12-23; with the PWL, 5.44, 6.31, 6.31 ns at 4.76 GHz)
   * - R14
     - The project's own runs lack the kit's ngspice settings
     - ``make main`` ran without ``ngbehavior=hsa`` and ``ng_nomodcheck``
     - medium
     - the Makefile writes one start-up file (build/spiceinit/.spiceinit) and exports
       SPICE_USERINIT_DIR to every recipe; model headers per corner equal sign-off's
     - ``make main`` against ``signoff sim signoff/lewlock.toml lock --corner tt``: at tt, extracted core, the same
       figures to the printed digit (code 1, H 8.696 %, margin_pct 6.030 %, wake 6.023 /
       5.911 ns, swing 3814.7 mVpp, 5.585 mW; 2026-12-22, with the logic then a Yosys
       netlist)
   * - R15
     - Power-down leaves out the reference current
     - the IREF diode was always on: 20 uA with EN low
     - high
     - a switch M22 in the IREF diode's source, gated by ENA; the benches feed IREF from a
       PMOS mirror with real compliance
     - the project's row ``pd_total`` (VDD plus IREF, at most 2 uA at ff_hot): 0.090 uA at
       ff_hot, extracted core (the sign-off run of ca8c9c7)

Review of the whole divider
---------------------------

The review of the core as drawn and extracted, the model, the logic and the datasheet. Rows
R21-R24, R29 and R32 have their fix planned: the last column says what will cover them, and
none of it has run yet. R19 and R20 are built (the injection port and the drawn core of
2026-12-23); R16, R17 and R25 have their runs named and stay open in signoff/pending; R18 waits
on the buffer work.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The tail is not a current source where it matters
     - the 90:1 mirror's reference sits at 1.1 V, the tail at 0.13-0.5 V: over VDD 1.71-1.89 V
       the tail moves +29 % at ss_cold, +11 % at tt, +9 % at ff_hot; at ss_cold the
       thresholds set the current, not IREF
     - high
     - asked: a reference that sees the tail's own drain voltage (a replica branch held at VT,
       by a small amplifier or a cascode), longer L for output resistance, VT decoupled; not
       built (waits on the bias work)
     - not yet: the core row ``itail`` at every corner and at both supply ends. The design
       bench over supply is built (``make tailsupply``, benches/design/tail_supply.sp; this
       tail, schematic core, 2026-12-23): -5.5 / +4.8 % at tt, -15.3 / +9.1 % at ss_cold,
       -4.2 / +4.1 % at ff_hot at 1.71 / 1.89 V against 1.80 V. An attempt with a replica held
       at VT met ``itail`` at the three corners (schematic) but moved the tank inside the edge
       trials, settled in 65 ns once slowed and leaked 1.19 uA asleep: not taken
       (doc/failures.md, Tail with a replica held at VT; signoff/pending core:spec:itail). A
       second attempt, a DC replica of the core's stack held by an OTA (schematic core,
       2026-12-23; doc/failures.md, Tail, attempt 2), met ``itail`` at the three corners and
       left the tank still in the edge trials, but at ss_cold its tail runs 66 % over its DC
       point once the tank swings (a resistor across 54 mV: R12), H 6.10 %: not drawn. Run so far:
       ``itail`` 1.233 / 1.836 / 2.179 mA at ss_cold / tt / ff_hot (the sign-off run of
       ca8c9c7; missed at ss_cold and ff_hot, signoff/pending core:spec:itail); core_dc with
       the tail devices' operating points over 1.71-1.89 V (schematic core, 2026-12-23):
       1.744-1.934 mA with tt's models (+11 %), 2.016-2.192 mA with ff_hot's (+9 %)
   * - R17
     - The wake "precharge" is a current boost fighting a filter the divider does not need
     - R1 100 kOhm on about 0.6 pF (70 ns) with a 32x sink, a 32x diode, bypass switches,
       two dummies and an inverter; the tail is 87-124 % of final 2 ns after EN
     - medium
     - asked: R1 a few kOhm, a real precharge of the tail and injection-bias gates to a
       replica's voltage for a short time after EN, the bypass removed; not built (waits on
       the bias work). R1 at 4.9 kOhm alone was drawn and run, and not taken: it cleared the
       ss_cold mismatch sample of R27 but moved the model bench's code pick at tt to code 0,
       where the model's upper edge misses its row (doc/failures.md, Tail wake)
     - not yet: ``make tailwake`` (R11: 87-124 %, 2026-12-22; this tail is unchanged) and the
       wake rows. The replica attempt's followers gave 40-51 % 2 ns after EN (doc/failures.md);
       signoff/pending review_R11_tail_2ns
   * - R18
     - The output duty is not fit for a mixer at ss_cold
     - OUTP / OUTN 35.8 / 35.5 % at ss_cold, 53.6 % at ff_hot (``make sweep-duty``,
       results/duty.csv); the last stage pulls up through two standard-Vt PMOS in series
     - medium
     - asked: one pull-up device sized for 50 fF at ss, the enable moved to an earlier stage
       with a clamp on the output, weak cross-coupling of the two sides; not built (waits on
       the buffer work; no attempt at the buffer since the miss was found, signoff/pending
       buffer_duty_ss)
     - not yet: a project row on single-ended duty 45-55 % at every corner, in the buffer's
       own configuration once drawn. Run so far: ``make sweep-duty`` (commit 5c7975f,
       2026-12-23)
   * - R19
     - The injection port is lopsided
     - tt, code 1, 4.88 GHz: Zin(INJP) = 282 - j503 Ohm, Zin(INJN) = 59 - j84 Ohm (0.5 pF
       against 1.3 pF of gates): a 5.6:1 load imbalance for a real VCO buffer
     - medium
     - CCP 0.6 pF (was 1.3 pF), CCN 0.8 pF (was 0.5 pF) and a 0.17 pF dummy CBAL from INJP
       to VSS; no transistor changed, so the tank's f0 and the drain loads stay (make tank:
       f0 identical to the printed digit; g1 -6.3 % in its block runs). Trading NMOS for PMOS
       width cost 26 % of g1 (doc/failures.md, Injection port)
     - the project row ``inj_yratio`` (benches/inj_port.sp, at most 1.5, every corner,
       extracted): ``make injport`` on the extracted core of this revision (2026-12-23) 1.02 /
       1.24 / 1.03 at tt / ss_cold / ff_hot (3.61 / 2.97 / 3.61 on the earlier core); the
       cost in g1 shown affordable by ``model_g1``, ``halfwidth`` and ``margin`` in the
       sign-off run named in the README
   * - R20
     - Layout matching stops at the cross pairs
     - injection pairs at the two ends of their rows with no common centroid and an edge
       device without a dummy; bias replicas far from their devices; every bank unit and Cp
       turns the same plate to the same side (SECN 44 fF against SECP 37 fF, TN 69 fF
       against TP 72.5 fF)
     - medium
     - each injection pair in two units, A B | cross pairs | B A, with dummies at the outer
       ends (centroids 0.01 um from the cross pairs' axis, core.tcl prints it); the injection
       bias diodes beside the injection devices, the cross-pair replica beside the cross
       pairs; Cp and every bank unit as two halves with their plates swapped
       (xschem/capbank.sch); tank buses 1.0 um of metal 4, secondary tracks 7 um of metal 3
       with 2 um stubs on via3 arrays
     - DRC 0 and LVS match (``signoff run signoff/core.toml --only drc,lvs``, 2026-12-23);
       ``make netcap``: TP 92.6 / TN 89.9 fF (3.0 %), SECP 91.0 / SECN 90.0 fF (1.1 %); the
       layout picture with a scale bar and the blocks named (doc/core_layout.png). The
       secondary's wiring to the farthest bank unit 2.49 Ohm, 9.8 % of its switch (``make
       secres``, Magic's resistance extraction, up to the MIMs' own metal; 2.78 Ohm, 10.9 %,
       to the plates' centres through the kit MIM cell; 8.19 Ohm with the 4 um tracks), at a
       cost of about 1 % of every f0 (doc/failures.md, fourth round); the tank buses 1.8 Ohm
       at their farthest (estimate in layout/core.tcl's header). Gradients by construction
       only, in ``doc/crossings.md``
   * - R21
     - The model-agreement row judges width only
     - with H moved to read the width right, the model locks 4.43-5.59 GHz against the
       transistors' 4.33-5.48 GHz: width error 1.3 %, passes, yet claims 112 MHz of lock the
       divider does not have
     - high
     - the model's two edges each within 15 % of the transistors' half-width as project rows
       (``model_edge_low``, ``model_edge_high``), besides the width
     - the model bench at tt (standalone, 2026-12-23, the committed parameters): width 4.43 %,
       edges 2.12 / 6.75 % of the half-width; in the sign-off run of c5929dd
       4.49 %, 2.11 / 6.87 %: met
   * - R22
     - The model's form cannot describe the divider, and its points were chosen by the score
     - Adler's sine puts the model's range 8.7 % below and 10.5 % above 2 f0, the divider's
       12.3 % below and 10.8 % above; the pair offsets were kept by their scores against the
       bisected edges
     - high
     - an amplitude-and-phase model from the circuit's admittances (model/lewlock_ilfd.sv:
       the tank against frequency per code, the core's large-signal departure against
       amplitude, the injection pairs' Dy0 and y1 against amplitude and input level), its
       tables from block runs at points fixed in benches/modelblocks.py; the compared edges are
       bisected only after the parameter files are written
     - the model bench at tt (rows ``model_agreement``, ``model_edge_low``,
       ``model_edge_high``, ``model_g1``, ``model_halfwidth``) and once at ss_cold and ff_hot
       outside CI (doc/datasheet.md, section 5a: width 6.70 / 0.81 %, edges 16.55 / 10.99 %
       and 29.95 / 9.37 %; at ss_cold the model's centre sits high, doc/failures.md, Model)
   * - R23
     - Edge trials see only the rail-to-rail output
     - lockfit's floor judges the 3.8 Vpp CMOS output, so a collapsing or wobbling tank can
       pass a 30 ns trial; a point at 5.4777 GHz locked only after 40-60 ns
     - high
     - every edge trial (benches/edgetrial.py) saves TP-TN and locks only when lockfit locks
       the output and lockfit.tank_check finds the envelope steady and at least half the
       centre's; the last locked and first unlocked point of each -10 dBm edge at tt run again
       over 200 ns
     - ``pytest tests``: collapsing and wobbling tanks under a clean output refused, a steady
       one accepted, the half-amplitude floor both ways; ``make edges`` at tt, code 1
       (2026-12-23): one trial refused by the tank that the output passed (4.3316 GHz, 0.49 of
       the centre); the model bench's last locked and first unlocked trial of each edge at tt over
       200 ns (``make edges`` with EDGE_CONFIRM): verdicts unchanged
   * - R24
     - Wake draws barely vary and EN always meets the injection at one phase
     - results/wake.csv: 16 draws at ff_hot, 4.76 GHz, all at 5.348 ns; EN fixed at 1 ns from
       an injection starting at phase 0; the wake time read up to one period early
     - medium
     - the lock bench's extra wake-up runs step EN across one output period (three phases at
       a corner, the run count unchanged); the wake time is the first crossing after the last
       out-of-band one; the wake sweep steps 16 phases per band edge and corner
     - the rows ``wake_low_edge``, ``wake_high_edge`` as the worst of the phases (the sign-off run of c5929dd: 6.51 / 6.37 ns at tt, 6.01 / 8.38 ns at ss_cold,
       5.77 / 5.67 ns at ff_hot);
       ``make sweep-wake`` (results/wake.csv, 2026-12-23, complete: 16 phases a band edge at each
       corner, all 96 runs locked, worst 8.43 ns at ss_cold; the output period spans two input
       periods, so eight of the phases are distinct against the injection)
   * - R25
     - The coils' Q does not move with temperature
     - Q 8 at -40 and 85 C alike; a copper-like TCR gives about 10.8 at -40 C and 6.5 at 85 C
     - medium
     - asked: the specification's Q 8 stays in every row; crossings with Q from the coil's
       metal at -40 and 85 C, and +-10 % L: the coil model takes ``ls`` and ``rt``
       (spice/coils.spice, 1 in every row) and benches/design/coil_variant.py writes a
       crossing's copy for the lock bench and at_corner.py (LEWLOCK_COILS)
     - ``doc/crossings.md``, extracted core of 0cb17c7's design (2026-12-23): start-up at
       every crossing (Q 10.83 at ss_cold, Q 6.52 at ff_hot, L +-10 % at tt: every code in
       its window, steps 3.5-4.9 %, stress at most 1.907 V) and the lock bench at each: band
       locked, margin_pct 1.0 and -16 dBm locked at all four; H 7.03 % (-40 C coil, ss_cold),
       9.33 % (85 C coil, ff_hot), 8.49 / 7.48 % (L +10 / -10 %, tt); wake at most 8.10 ns
   * - R26
     - Documents hold stale or false statements
     - the budget ran before the routed logic; the edge sweep from an uncommitted tree; this
       table named rows that do not exist (margin, pd_total_current) and called a check on the
       earlier design covered; a failure note said a duty row was in this table; R11 figures
       differed between notes
     - medium
     - every row name in this table is a real row (R2, R6, R15, DR3, DR4, DR8); figures carry
       their run, brought to the sign-off run of ca8c9c7 where that run made them; "covered"
       only where a run did the check in full (R5, R11, R12 now say what was run); the duty
       note in doc/failures.md (Buffer) corrected: there was no duty entry before R18; the R11
       figures one set, the latest ``make tailwake`` (2026-12-22: 120 / 87 / 124 %, 87-124 %
       over the crossings) in doc/failures.md, signoff/pending and here; ``make budget``
       rerun on the routed logic (2026-12-23, uncommitted tree on top of d8ee2a2: f0 at tt
       2.5872 / 2.4718 / 2.3667 / 2.2673 GHz, no f0 more than 0.11 % from the earlier run;
       doc/datasheet.md, section 1)
     - reading, and ``git log`` against each figure's commit. Not corrected yet:
       results/edges_tt.csv stays the edge sweep of an uncommitted tree on 92c973c (not
       rerun); the results CSVs' netlist line (written by the sweeps' scripts) and the
       datasheet's opening still call the logic schematic; the sweeps' duty note in
       doc/failures.md quotes 36.1 / 35.9 % from the earlier duty run, results/duty.csv reads
       35.8 / 35.5 %; the tail wake bench's header comment still gives the earlier 117 / 86 /
       124 %
   * - R27
     - An open miss is not listed
     - one ss_cold mismatch sample drifts about 50 deg until 35 ns (failure notes), never run
       on the extracted core; ``itail``'s ff_hot miss has no cause; the duty row records no
       attempt
     - medium
     - signoff/pending core:spec:itail gives the ff_hot cause with its figures: M16 copies its
       diode at VDD - VT, 0.566 V at ff_hot against 0.337 V at tt, so its ratio to the diode
       rises from 94.0 to 106.6 and the reference mirror adds 5 % (2.192 mA; core_dc with the
       tail devices' operating points, schematic core, 2026-12-23); buffer_duty_ss its
       attempts (none at the buffer since the miss; the one duty fix inside the first cut)
     - signoff/pending, reading; ``make sweep-wake`` (results/wake_mismatch_ss_cold.csv,
       2026-12-23, complete): 8 mismatch samples at ss_cold on the extracted core, two EN
       phases each; on the earlier core all 32 runs locked (worst 10.00 ns); on the fourth
       drawing (0a6cf7f) sample 4 is not locked at either edge in either phase (phase drift
       4.2-7.2 deg as its tank envelope settles with the tail after BOOST), the other seven
       lock (worst 10.06 ns); with the 7 um secondary tracks sample 4 locks and samples 3 and
       7 miss at 5.00 GHz (12 of 16 runs there, 16 of 16 at 4.76 GHz, worst 11.75 ns):
       signoff/pending review_R27_wake_mc_ss_cold. A 4.9 kOhm R1 cleared all eight and was
       not taken (the model bench's code, review_model_code0_edge)
   * - R28
     - The start-up bench drives the code pins at 1.8 V at every corner
     - ``let vh = 1.8`` with VDD 1.71 V at ss_cold (90 mV above the rail) and 1.89 V at ff_hot
     - low
     - the pins' high level is the supply source's own value (``@vdd[dc]``, the corner
       header's ``vdd``)
     - the start-up bench on the extracted core at ss_cold through at_corner's rewrite
       (2026-12-23): f0 2.5786 / 2.4545 / 2.3359 / 2.2223 GHz, steps 5.06 / 5.08 / 5.11 %,
       stress_v 1.731 V; the same day on the same netlist with the pins at 1.8 V: code 2 at
       2.3331 GHz, steps 5.06 / 5.20 / 4.98 %, the rest the same, as in the sign-off run of
       ca8c9c7. Only code 2 (CODE1 high, CODE0 low) moved, by +0.12 %. The start-up rows at
       every corner see it at the next sign-off run (not yet run)
   * - R29
     - A planted fault is caught through a placeholder
     - under ``inj_gate_r_vdd`` all four pair runs fail and the bench prints h_pct = 0, its
       fallback; the patch's header says three of four
     - high
     - ``inj_gate_r_vdd`` replaced by ``inj_pmos_half``: the PMOS injection devices entered
       with 12 fingers instead of 24; on a patched copy (the model bench standalone, tt,
       2026-12-23) the divider still locks 4.630-5.171 GHz at -10 dBm and the block runs' g1
       falls to 1.321 mS (2.916 mS unpatched), so the row ``model_g1`` fails through the
       circuit's own figures
     - the fault in the sign-off run of c5929dd: run in the faults stage
   * - R30
     - The datasheet leaves an integrator guessing
     - no input admittance, no coil interface, no code-selection procedure, no pin positions
       or scale on the layout picture, no output rise/fall or common mode, no supply pushing,
       no power per block; lock against power at tt only
     - medium
     - asked: those sections, each from a named run, or "not characterised" stated; not
       written yet
     - reading ``doc/datasheet.md`` as it stands: it has the centre-frequency error budget
       (f0 against process, supply, temperature and extraction), the design, pins, operating
       conditions, a results table naming each figure's run, curves (locking edges against
       power at tt, wake phase, output waveform, mismatch), a phase-noise estimate, the
       recorded sweeps and what was not run. It lacks the injection pins' admittance, the coil
       interface (TP/TN and SECP/SECN, the L, k and Q the core expects), a code-selection
       procedure (only the code sign-off's lock bench keeps per corner), pin positions and a
       scale on the layout picture, output rise and fall times and common mode, supply
       pushing (only the free-running f0 at 1.71 and 1.89 V in the budget; nothing locked),
       power per block (only the whole supply power), and lock against power at ss_cold and
       ff_hot (the edge sweep is at tt; -16 dBm at three points per corner)
   * - R31
     - ``make edges`` fails on a fresh clone
     - it depends on ``all`` but reads build/extracted/core.spice, which only ``make main``,
       ``netcap`` or the sweeps make
     - low
     - every target lists the built files its recipe, script or decks read: the extraction
       (edges, main, model-params, netcap, the sweeps), the corner's model header and the
       start-up file (main, edges: LEWLOCK_CORNER; buf-check and ctrl-tran: tt; the wake and
       duty sweeps: SWEEP_CORNERS), the whole divider's netlists (the design benches and the
       sweeps), the routed gate-level netlist and the model's sources (logic), and the
       sweeps' files that ``make plots`` reads
     - a fresh clone of d8ee2a2 (2026-12-23), dry runs only: with the committed Makefile
       ``make -n edges`` lists no extraction; with this revision's, ``make -n edges``,
       ``netcap``, ``model-params`` and ``plots`` list ``signoff extract signoff/core.toml
       core``, and ``make -n buf-check`` and ``ctrl-tran`` the tt model header and the
       start-up file. Not run in the clone beyond the dry runs
   * - R32
     - The three-phase margin over-reads the upper edge at ss_cold
     - ``make edges`` at ss_cold, code 2, extracted: bisected edges 4.1858-5.1344 GHz, upper
       margin 2.69 % where the lock bench's fit prints 4.30 %, lower 12.06 % against 5.54 %;
       the two edges fail differently (slips below, a slow drift above)
     - high
     - ``margin_pct`` from two edge trials 1 % beyond the band edges (1.0 when both lock, 0.0
       when a band edge locks and its trial does not); the three-phase fit kept as ``fit_*``
       to choose between the bracketing codes
     - the rows ``lock_margin``, ``lock_margin_mc`` (the sign-off run of c5929dd: 1.0 at every corner and in all eight samples); ``make edges`` at the three
       corners (2026-12-23): bisected margins 8.94 / 9.56 % (tt), 11.94 / 2.69 % (ss_cold,
       where the fit read 4.30 % above), 8.56 / 9.06 % (ff_hot), each above the 1.0 % that
       margin_pct reads

Reading of the documents against their use
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 25 18

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Documents omit the figures' conditions
     - 1 pF on IREF fails wake-up; EN high at power-up starts late; stale code; stress scope;
       power and wake read at 40 ns
     - medium
     - stated in pins, conditions, results
     - datasheet, section 5b, run [G]
