Design review table
==================

Every finding of the design reviews of lewlock-divider: the review of the plan (DR1-DR12), the
case of the second review of the plan (S1) and the review of the first cut (R1-R15). Each row
gives the failing case, its severity, the fix (or the reason for none) and the test or run
that covers it. Severity: *high* stops a binding row or voids a measurement; *medium* costs
margin or hides a fault; *low* is a matter of record.

Runs named here: ``make tank``, ``make dcop``, ``make tailwake`` (design benches; the corner
they ran at is named), ``python3 -m pytest tests``, ``signoff run signoff/lewlock.toml`` and
``signoff run signoff/core.toml`` (the sign-off of 2026-12-22), ``signoff sim
signoff/lewlock.toml model --corner tt`` (2026-12-22), and the crossings of
``doc/crossings.md``.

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
     - ``make dcop`` at tt, ss_cold, ff_hot and the crossings: Vgs - Vt of the injection NMOS 0.042-0.067 V and Vsg - abs(Vt) of the PMOS
       0.14-0.45 V, all above zero
   * - DR3
     - The upper tank mode can win
     - only parasitics on the primary: upper-mode impedance 0.6-2 kOhm at 8-14 GHz
     - high
     - fixed MIM Cp on the primary; each coil's loss as series and shunt R, Q = 16 each
     - ``make tank``: upper-mode loop gain 0 for every code at tt; 0.66 for code 3 at ss_cold, above
       the 0.5 budget and shown harmless: every code starts in the lower mode on the extracted
       core at every corner and crossing; start-up rows at every corner and crossing
   * - DR4
     - Off capacitor units turn on every cycle
     - switch nodes at VSS swing below ground: the off switch conducts, code 0 pulled
       towards code 1
     - high
     - switch nodes through 20 kOhm to SWB[k] and 20 kOhm to VSS (S1): an off unit's
       nodes sit at VDD/2
     - start-up rows ``stress`` and the code steps at every corner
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
     - start-up rows at every corner; ``margin_pct`` rows; the datasheet's error budget
       (not written yet, signoff/pending)
   * - DR9
     - CI time overruns
     - one lock point is >= 400 ns of simulation
     - medium
     - code pick from 10 ns full-amplitude runs; no -16 dBm runs in mismatch samples;
       extra noise draws only for the kept code
     - the CI log's wall time of the test command (23 min 49 s for `.ci/run` on a clean clone, 2026-12-22)
   * - DR10
     - Model fit points use up the 15 %
     - a line through -16 and -4 dBm reads 13 % low at -10 dBm
     - medium
     - H(A) fitted as a line at -13 and -7 dBm from locked-phase pairs (benches/model.py)
     - the model bench at tt, extracted core (``signoff sim signoff/lewlock.toml model --corner
       tt``, 2026-12-22): H 7.17 / 11.44 % at -13 / -7 dBm, 8.94 % at -10 dBm (row
       ``model_halfwidth``); the model's -10 dBm width 891.5 MHz against 1141.9 MHz between
       bisected edges, 21.9 %: ``model_agreement`` missed (signoff/pending). The fit points are
       not the cause: the divider's phase law is not Adler's sine (doc/failures.md)
   * - DR11
     - A planted capbank fault is not reliably caught
     - with equal units and +-10 % windows, a unit on the wrong bit keeps each code inside
       its window
     - medium
     - each code step printed; the project's rows ``step_01``, ``step_12``, ``step_23`` hold
       3.0-6.0 % at every corner
     - the planted fault ``capbank_wrong_bit`` (caught by ``step_12``)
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
       corner): 1.731-1.898 V on the extracted core at the corners, at most 1.914 V at the
       crossings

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
     - lock bench ``h_pct``, ``margin_pct`` and the project's rows ``margin`` and
       ``margin_mismatch`` (at least 1.0 %) at every corner and sample, extracted: extracted, H 8.72 / 7.42 / 9.27 % and margin_pct 6.03 / 4.19 /
       5.95 % at tt / ss_cold / ff_hot; in the eight samples H 8.08-9.39 %, margin_pct
       5.12-6.31 % (``.ci/run`` on a clean clone, 2026-12-22)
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
     - lock bench; ``make edges`` at tt, code 2, on the design before this revision's bank retune:
       three-phase H 4.83 % against 6.35 % from edges bisected to 0.15 % (the three-phase
       figure is the conservative one); not repeated on the final design
   * - R6
     - Wake-up margin is thin under mismatch
     - mismatch sample 4 woke in 21.3 ns on one noise draw; the corner rows do not see it
     - medium
     - wake-up printed and judged in the samples; at the corners the worst of three draws
       per edge
     - the wake rows in the mismatch run: see the CI run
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
     - the project's row ``pd_out_low``: 0.0035 mV at ff_hot (schematic core), limit 50 mV at every corner
   * - R11
     - The wake boost barely acts in the whole circuit
     - BOOST from one nor2b_1 into 0.1 pF: the tail at 1 % of final 2 ns after EN at tt
     - high
     - BOOST from a kit buf_8 (90 % in 0.33-0.58 ns after EN at the corners and
       crossings), BOOSTB inverter 2/4 um; the tail bench runs the whole divider with the real
       logic netlist
     - ``make tailwake`` on the real logic netlist at every corner: tail current 2 ns after EN 87-124 % of final: the +-10 % aim is not
       met (signoff/pending, attempts in doc/failures.md); the wake-up rows are met (5.3-8.2 ns,
       extracted)
   * - R12
     - Mirrors have no headroom at ss_cold
     - 81 mV across the IBN mirror, 0.14 V across the tail device at ss_cold
     - high
     - injection NMOS and their bias diodes in isolated p-wells (deep n-well in the layout)
       with the body on their own source: IBN at ss_cold 47 to 70 uA. Mirror headroom at ss_cold
       is still negative: open after three attempts (signoff/pending)
     - ``make dcop`` at every corner and crossing: Vds - Vdsat of M16 / M17: -0.055 / -0.043 V at ss_cold, 0.13 / 0.14 V
       at tt, 0.33 / 0.35 V at ff_hot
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
       5.911 ns, swing 3814.7 mVpp, 5.585 mW)
   * - R15
     - Power-down leaves out the reference current
     - the IREF diode was always on: 20 uA with EN low
     - high
     - a switch M22 in the IREF diode's source, gated by ENA; the benches feed IREF from a
       PMOS mirror with real compliance
     - the project's row ``pd_total_current`` (VDD plus IREF, at most 2 uA at ff_hot):
       0.026 uA at ff_hot (schematic core)
