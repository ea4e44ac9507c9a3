# Review table

The findings of the design review of the plan (DR1-DR12, "lewlock-divider: design review of
the plan"), each with the test or run that shows it handled here, or why it is still open.
Runs named below: `make dcop`, `make tank` (design benches, tt), `benches/startup.sp` and
`benches/lock.py` through `signoff run signoff/lewlock.toml` (tt, ss_cold, ff_hot, eight
mismatch samples at tt), and `python3 -m pytest tests`.

| # | finding | how it is handled | shown by | state |
|---|---|---|---|---|
| DR1 | the secondary has no DC path | L2 is two coupled halves with the centre tap SECC on VSS (spice/coils.spice) | `make dcop`: V(SECP) = V(SECN) = 0 V at tt | handled at tt |
| DR2 | injection pairs cannot conduct at rail-referred bias | VBN = V_CM + Vgs(M1), VBP = V_CM - Vsg(M3) from replicas (xschem/inj.sch), pfet_01v8_lvt | `make dcop`: Vgs - Vt = 0.148 V (NMOS), Vsg - abs(Vt) = 0.316 V (PMOS) at tt | handled at tt; ss, ff not run by the DC bench |
| DR3 | the upper tank mode can win | fixed MIM Cp on the primary; coil loss as series and shunt R, Q = 16 each | `make tank`: no upper resonance with loop gain above 0 for codes 0-2; 0.69 for code 3 (budget 0.5); startup rows at every corner show the lower mode | open for code 3 against the 0.5 budget |
| DR4 | off capacitor units turn on every cycle | switch nodes through 20 kOhm to SWB[k] and 20 kOhm to VSS (second review, case 1): off nodes at VDD/2 | startup row `stress` (at most 1.95 V) and the code steps | handled; figures in signoff's table |
| DR5 | lock range counted with the wrong Q | H = g1 / (4 w C_s) printed per code | `make tank`: C_s 354-511 fF, g1 = 2.07 mS, predicted H 7.0-8.7 %; lock bench's Adler fit at tt, code 2: H = 4.3 % | open: the measured half-width is below the 6 % floor of the plan |
| DR6 | tail and injection bias cannot wake in 2 ns | BOOST one-shot from kit delay cells; tail boost 32x (not 8x, docs/failures.md); injection replica diodes 8x | `make tailwake`: tail at 98.9 % of final 2 ns after EN (tt); lock bench wake rows | handled at tt |
| DR7 | code chosen by f0 alone picks a failing code | lock bench runs both bracketing codes at both band edges, keeps the larger worse-edge margin | lock bench at tt: code 1 fails 4.76 GHz, code 2 kept | handled |
| DR8 | frequency plan gaps, MIM spread | nominals 2.69/2.56/2.43/2.31 GHz at tt (startup), about 5 % steps | startup rows at every corner; the datasheet's error budget | partly: the datasheet and its error budget are not written yet |
| DR9 | CI time | 10 ns code-pick runs; no -16 dBm runs in mismatch samples | CI log prints the test command's wall time | handled |
| DR10 | model fit points | model not built (third issue) | - | not built yet (signoff/pending) |
| DR11 | a planted capbank fault is not caught reliably | each code step printed; the project's rows step_01, step_12, step_23 hold 3.0-6.0 % at every corner | startup bench | rows in place; the planted fault itself is not built yet (signoff/pending) |
| DR12 | a truncated run is judged locked | lockfit requires the waveform to reach tstop and rejects 'aborted' and 'timestep too small' in the log | `pytest tests`: the truncated and aborted cases fail to lock | handled |
