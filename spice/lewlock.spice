* lewlock: top of lewlock-divider, divide-by-2 injection-locked frequency divider (SKY130).
* Joins the xschem leaves (negres, capbank, inj, tail, buf), the coil model and the control
* logic (kit cells), with estimated wire loads until the core is drawn (architecture, "Blocks").
* Pins (architecture, "Pins"): VDD VSS INJP INJN IREF EN CODE0 CODE1 OUTP OUTN; TP and TN are
* the tank nodes, brought out for the benches' probes and their seed noise source only.
* Needs, included by the deck: build/xschem/{negres,capbank,inj,tail,buf}.spice,
* build/ctrl/lewlock_ctrl.spice and spice/coils.spice.

.subckt lewlock VDD VSS INJP INJN IREF EN CODE0 CODE1 OUTP OUTN TP TN
* logic: ENA = EN, ENB = !EN, SW thermometer, SWB = EN & !SW, BOOST one-shot
Xctrl EN CODE0 CODE1 ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS lewlock_ctrl
* tail mirror with power-down and wake boost; VT feeds the PMOS pair, IBN the injection bias
Xtail IREF ENA ENB BOOST VT IBN VDD VSS tail
Xneg  VT TP TN VSS negres
* coils outside the core; SECC, the centre tap of L2, on VSS (DR1)
Xcoil TP TN SECP SECN VSS coils
Xbank TP TN SECP SECN SW0 SW1 SW2 SWB0 SWB1 SWB2 VSS capbank
Xinj  INJPW INJNW TP TN IBN BOOST ENA ENB VDD VSS inj
Xbuf  TP TN ENA ENB OUTP OUTN VDD VSS buf
* Estimated wire loads (to VSS) until the core is drawn: tank nodes run from the coil ports
* across the pairs, the bank and the buffer (~300 um of metal 4-5 each, ~0.07 fF/um): 20 fF;
* the secondary from the coil to the bank (~200 um): 15 fF; the injection inputs from the pins
* to the coupling capacitors and on to the gates (~150 um plus series wire R): 10 fF and 5 Ohm.
CwTP TP   VSS 20f
CwTN TN   VSS 20f
CwSP SECP VSS 15f
CwSN SECN VSS 15f
RwIP INJP INJPW 5
RwIN INJN INJNW 5
CwIP INJPW VSS 10f
CwIN INJNW VSS 10f
.ends lewlock
