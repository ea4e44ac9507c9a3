v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {negres: complementary cross-coupled negative-resistance core across TP-TN.} 0 -300 0 0 0.3 0.3 {}
T {Budget: -G >= 1.25 (G_coil + g0) at every corner and code (tank bench, code 2: loop gain 1.56 ss_cold, 1.69 tt, 1.95 ff_hot); 1.8 mA from the tail at VT (tt).} 0 -270 0 0 0.2 0.2 {}
T {Both pairs take the whole tail current, so -G = (gmn + gmp)/2 across TP-TN. A small current keeps the swing small, so the series injection pairs stay near triode (wider lock).} 0 -250 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=VT}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=TP}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=TN}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP1 W=70 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MP1/MP2: lvt for headroom under VT (1.45 V at tt); W = 70 um (8 x 8.75 um: an even count, so the ABBA units of the layout are equal) gives gmp ~ 4.3 mS at 0.9 mA;} 160 -20 0 0 0.15 0.15 {}
T {narrower than 100 um to free ~50 fF of tank capacitance for the injection PMOS; L = 0.35 um: the kit minimum for pfet_01v8_lvt.} 160 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VT}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=TN}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=TP}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 W=70 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VT}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=TP}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MN1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN1/MN2: lvt, minimum L for gm per fF; W = 40 um (8 x 5 um) gives gmn ~ 10.7 mS at 0.9 mA and} 160 180 0 0 0.15 0.15 {}
T {sets the tank common mode near 0.8 V (Vgs at this density), which the injection bias follows.} 160 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=TN}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN2 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=TN}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=TP}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
