v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=ENA}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ENB}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=BOOST}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=IBN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {tail: tail current source of the lewlock-divider core (2.0 mA into VT at tt) and the injection bias current IBN} -400 -800 0 0 0.4 0.4 {}
T {IREF 20 uA -> M0 (source switched by ENA through M22) -> M1 (gated by ENA) -> PMOS diode M5 on PG -> R1 filter -> TG -> tail M16 -> VT} -400 -760 0 0 0.3 0.3 {}
T {BOOST: 32x sink M3/M4 into a 32x diode M6 tied to PG by M7, same density as M5 (same Vsg), R1 bypassed by M10/M11} -400 -730 0 0 0.3 0.3 {}
T {EN = 0: M8/M9 pull PG and TG to VDD (tail and IBN mirrors off), M20 holds IBN at VSS; M22 opens the IREF diode, so the IREF pin draws no current (R15)} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M0 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=IRS}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VSS}
T {M0 IREF diode, on while EN (source switch M22): W/L 1/0.25 puts 20 uA at Vgs ~0.89 V; short L keeps the IREF node C small so it recovers in <1 ns from the boost switching kick. With EN = 0 the source current of the pin pulls IREF to its compliance (VDD at most)} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {M1 1:1 copy of M0: 20 uA into the PMOS diode (bias power budget)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=PG}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=ENA}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
T {M2 ENA switch in M1 drain: 2/0.15, drop < 10 mV at 20 uA} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=1 L=0.25 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=n8}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
T {M3 boost sink, 32 copies of M1 (640 uA): slews the ~1 pF on PG/TG by 1.1 V in ~1.5 ns (8x was too slow)} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=PB8}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=BOOST}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=n8}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {M4 BOOST switch in M3 drain: 16/0.15, ~20 mV at 640 uA} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M5 W=2.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 720 -470 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 720 -500 0 0 {name=l24 lab=VDD}
T {M5 PMOS diode, unit 2.5/0.25: 20 uA at Vsg ~1.10 V; L as the tail for matching} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M6 W=2.5 L=0.25 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 720 -270 0 0 {name=l27 lab=PB8}
C {lab_pin.sym} 720 -300 0 0 {name=l28 lab=VDD}
T {M6 boost diode, 32 units of M5 at 32x current: same density, so PG settles to its final Vsg at every corner} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M7 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l29 lab=PB8}
C {lab_pin.sym} 680 -100 0 0 {name=l30 lab=BOOST}
C {lab_pin.sym} 720 -70 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 720 -100 0 0 {name=l32 lab=VSS}
T {M7 ties M6 drain to PG while BOOST: 10/0.15 so M6 stays saturated during the slew} 760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l34 lab=ENA}
C {lab_pin.sym} 720 130 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 720 100 0 0 {name=l36 lab=VDD}
T {M8 power-down pull-up of PG (EN = 0): minimum size, both ends at VDD when on} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=ENA}
C {lab_pin.sym} 720 330 0 0 {name=l39 lab=TG}
C {lab_pin.sym} 720 300 0 0 {name=l40 lab=VDD}
T {M9 power-down pull-up of TG: tail gate at VDD when EN = 0} 760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -500 0 0 {name=R1 W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 0 {name=l41 lab=PG}
C {lab_pin.sym} 1400 -470 0 0 {name=l42 lab=TG}
C {lab_pin.sym} 1380 -500 0 0 {name=l43 lab=VSS}
T {R1 filter, res_high_po 0.35 x 100 um = 100 kOhm; with the tail gate (~0.7 pF, the filter MOS cap) a ~2 MHz corner for the mirror noise} 1460 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=M10 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l44 lab=PG}
C {lab_pin.sym} 1380 -300 0 0 {name=l45 lab=BOOST}
C {lab_pin.sym} 1420 -270 0 0 {name=l46 lab=TG}
C {lab_pin.sym} 1420 -300 0 0 {name=l47 lab=VSS}
T {M10 R1 bypass (NMOS half) while BOOST: 10/0.15 carries the TG slew current at low levels} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M11 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l48 lab=PG}
C {lab_pin.sym} 1380 -100 0 0 {name=l49 lab=BOOSTB}
C {lab_pin.sym} 1420 -70 0 0 {name=l50 lab=TG}
C {lab_pin.sym} 1420 -100 0 0 {name=l51 lab=VDD}
T {M11 R1 bypass (PMOS half): conducts while TG is still near VDD} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l52 lab=TG}
C {lab_pin.sym} 1380 100 0 0 {name=l53 lab=BOOSTB}
C {lab_pin.sym} 1420 130 0 0 {name=l54 lab=TG}
C {lab_pin.sym} 1420 100 0 0 {name=l55 lab=VSS}
T {M12 dummy (D = S = TG) cancelling M10 charge injection into TG when BOOST ends; 4 um trimmed at tt (5 over, 3 under)} 1460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M13 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l56 lab=TG}
C {lab_pin.sym} 1380 300 0 0 {name=l57 lab=BOOST}
C {lab_pin.sym} 1420 330 0 0 {name=l58 lab=TG}
C {lab_pin.sym} 1420 300 0 0 {name=l59 lab=VDD}
T {M13 dummy for M11: half its width} 1460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l60 lab=BOOSTB}
C {lab_pin.sym} 1380 500 0 0 {name=l61 lab=BOOST}
C {lab_pin.sym} 1420 530 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l63 lab=VSS}
T {M14/M15 BOOSTB inverter, 2/4 um (R11): drives ~30 fF of switch gates (M11, M12) with 50-70 ps edges (tt, ss_cold), so the R1 bypass opens and closes with BOOST} 1460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1380 700 0 0 {name=l65 lab=BOOST}
C {lab_pin.sym} 1420 730 0 0 {name=l66 lab=BOOSTB}
C {lab_pin.sym} 1420 700 0 0 {name=l67 lab=VDD}
T {} 1460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=M16 W=320 L=0.25 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 2080 -500 0 0 {name=l69 lab=TG}
C {lab_pin.sym} 2120 -470 0 0 {name=l70 lab=VT}
C {lab_pin.sym} 2120 -500 0 0 {name=l71 lab=VDD}
T {M16 tail, 64 fingers of 5/0.25: 1.8 mA at tt (~x90 of M5 less CLM): loop gain 1.4 at tt with the injection pairs' g0; swing ~1 Vpp keeps the pairs near triode; L 0.25 for ~0.55 pF of gate; L 0.35 triples the wake charge} 2160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M17 W=2.7 L=0.25 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 2120 -270 0 0 {name=l74 lab=IBN}
C {lab_pin.sym} 2120 -300 0 0 {name=l75 lab=VDD}
T {M17 IBN mirror, 5 units (2.7 um: +8% for the Vsd difference to M5) of M5: 100 uA running} 2160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M18 W=2.5 L=0.25 nf=1 mult=41 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l77 lab=PGB}
C {lab_pin.sym} 2120 -70 0 0 {name=l78 lab=IBN}
C {lab_pin.sym} 2120 -100 0 0 {name=l79 lab=VDD}
T {M18 IBN boost, 41 units of M5 (35 + 6 for its 0.4 V Vsd against 1.1 V in M5): +700 uA while BOOST (8x IBN); gate-switched so it keeps its full Vsd (the IBN load sits at ~1.4 V at 800 uA)} 2160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l80 lab=PGB}
C {lab_pin.sym} 2080 100 0 0 {name=l81 lab=BOOST}
C {lab_pin.sym} 2120 130 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 2120 100 0 0 {name=l83 lab=VSS}
T {M19 passes PG to the M18 gates while BOOST: 4/0.15 for ~0.2 pF of gate; NMOS only, off before M21 turns on} 2160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2080 500 0 0 {name=l85 lab=BOOST}
C {lab_pin.sym} 2120 530 0 0 {name=l86 lab=PGB}
C {lab_pin.sym} 2120 500 0 0 {name=l87 lab=VDD}
T {M21 holds the M18 gates at VDD when BOOST = 0; minimum size} 2160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l88 lab=IBN}
C {lab_pin.sym} 2080 300 0 0 {name=l89 lab=ENB}
C {lab_pin.sym} 2120 330 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l91 lab=VSS}
T {M20 holds IBN at VSS when EN = 0 (ENB high); minimum size} 2160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M22 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l92 lab=IRS}
C {lab_pin.sym} -20 500 0 0 {name=l93 lab=ENA}
C {lab_pin.sym} 20 530 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l95 lab=VSS}
T {M22 IREF switch in the M0 diode's source (R15): EN = 0 opens the only path from the IREF pin, so the pin draws no current; 8/0.15 drops 2.1-2.2 mV at 20 uA (ss_cold, tt; about 1.5 % on the mirrors, whose sources sit at VSS); in the source, not the drain, so the gates of M0, M1, M3 sit at the source's compliance while EN = 0 and fall to their level through M0 in ~0.2 ns after EN instead of charging up from VSS at 20 uA} 60 480 0 0 0.2 0.2 {}
