* lewlock: top of lewlock-divider, divide-by-2 injection-locked frequency divider (SKY130).
* Joins the drawn core (negres, capbank, inj, tail: spice/core.spice over the xschem leaves, or
* its extracted netlist), the coil model, the output buffer (xschem, schematic) and the control
* logic (kit cells, schematic), with estimated loads of the wires outside the core.
* Pins: VDD VSS INJP INJN IREF EN CODE0 CODE1 OUTP OUTN; TP and TN are the tank nodes, brought
* out for the benches' probes and their seed noise source only.
* The body is spice/lewlock_body.spice, included below. Needs, included by the deck: the core
* (spice/core.spice with build/xschem/{negres,capbank,inj,tail}.spice, or the extracted core),
* build/xschem/buf.spice, build/ctrl/lewlock_ctrl.spice and spice/coils.spice.

.subckt lewlock VDD VSS INJP INJN IREF EN CODE0 CODE1 OUTP OUTN TP TN
.include lewlock_body.spice
.ends lewlock
