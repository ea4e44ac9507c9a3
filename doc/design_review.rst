Design review: cases that held for the plan
============================================

Cases from the second review of the plan ("Cases from a second review of the plan"), each
entered here when it held for the plan, with what was run to show it and what was changed.

Case 1: off capacitor switches biased at VDD
--------------------------------------------

The plan biased the switch nodes of an off capacitor unit through 20 kOhm to SWB[k], which is
VDD when the unit is off. The drains and sources of the off switch then sit at VDD with the
gate at 0 V, and the secondary's swing adds to that: at 1.89 V little swing is left before a
terminal pair passes the 1.95 V limit of the kit's 1.8 V devices. No row of the specification
bounds this, so an overstressed part would pass sign-off.

Fix (xschem/capbank.sch): each switch node also has an equal 20 kOhm to VSS, so an off unit's
nodes sit at VDD/2, an on unit's at 0 V, and with EN = 0 (SWB = 0) no current flows. With the
secondary swinging about 0.35 V per side, the off switch keeps its junctions reverse-biased and
its gate below threshold, and the largest terminal voltage stays under 1.95 V.

Shown by: the start-up bench prints stress_v, the largest voltage across any two terminals of
the bank switches, the core pairs and the injection devices over the four codes; the project's
own row ``stress`` in signoff/lewlock.toml holds it to at most 1.95 V at every corner. At tt
the start-up run through signoff printed stress_v = 1.837 V.
