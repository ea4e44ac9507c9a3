* lewlock_body: the netlist body of the top of lewlock-divider (spice/lewlock.spice), on the
* top's pin names VDD VSS INJP INJN IREF EN CODE0 CODE1 OUTP OUTN TP TN. The top subcircuit
* includes it; a bench that probes nets inside the core includes it at its own top level (with
* VSS tied to ground), so that the core is an instance of the deck and its inner nets keep the
* same names on the schematic and on the extracted netlist (xcore.xbank.a0).
* logic: ENA = EN, ENB = !EN, SW thermometer, SWB = EN & !SW, BOOST one-shot
Xctrl EN CODE0 CODE1 ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS lewlock_ctrl
* the drawn core: cross pairs, injection pairs and their bias, capacitor bank, tail
Xcore TPC TNC SECPC SECNC INJPW INJNW IREF ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS core
* coils outside the core; SECC, the centre tap of L2, on VSS (DR1)
Xcoil TP TN SECP SECN VSS coils
Xbuf  TP TN ENA ENB OUTP OUTN VDD VSS buf
* Estimated wires outside the core (to VSS): the coil leads from the core's edge to the coil
* ports, ~100 um of metal 5, 3 um wide (~0.07 fF/um with fringe, 0.03 Ohm/sq): 7 fF and 1 Ohm
* each; the buffer's taps on TP and TN (~60 um of metal 4): 5 fF more each, counted on the coil
* side; the injection inputs from the pins to the core (~150 um, series wire R): 10 fF, 5 Ohm.
RwTP TP   TPC   1
RwTN TN   TNC   1
RwSP SECP SECPC 1
RwSN SECN SECNC 1
CwTP TP   VSS 12f
CwTN TN   VSS 12f
CwSP SECP VSS 7f
CwSN SECN VSS 7f
RwIP INJP INJPW 5
RwIN INJN INJNW 5
CwIP INJPW VSS 10f
CwIN INJNW VSS 10f
