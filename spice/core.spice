* core: the drawn core of lewlock-divider (negres, capbank, inj, tail and their wires), the
* schematic that layout/core.tcl draws and LVS compares. The four leaves are joined exactly as in
* spice/lewlock.spice; VT (tail to PMOS pair) and IBN (injection bias) stay inside.
* Ports, in this order: the coil ports (TP TN SECP SECN), the injection inputs after their wires
* (INJP INJN), the bias and control inputs, then the supplies.
* Needs the leaves' netlists build/xschem/{negres,capbank,inj,tail}.spice (`make` writes them;
* `make build/layout/core_lvs.spice` concatenates them with this file for sign-off).

.subckt core TP TN SECP SECN INJP INJN IREF ENA ENB BOOST SW0 SW1 SW2 SWB0 SWB1 SWB2 VDD VSS
* tail mirror with power-down and wake boost; VT feeds the PMOS pair, IBN the injection bias
Xtail IREF ENA ENB BOOST VT IBN VDD VSS tail
Xneg  VT TP TN VSS negres
Xbank TP TN SECP SECN SW0 SW1 SW2 SWB0 SWB1 SWB2 VSS capbank
Xinj  INJP INJN TP TN IBN BOOST ENA ENB VDD VSS inj
.ends core
