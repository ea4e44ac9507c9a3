v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=TP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=TN}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ENA}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ENB}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {buf: tank (TP, TN) to CMOS outputs (OUTP with TP, OUTN with TN), 50 fF each, 2.3-2.6 GHz} -400 -1000 0 0 0.2 0.2 {}
T {Per side: MIM coupling C1 -> self-biased inverter (R1 feedback through the ENA/ENB gate Mtn/Mtp)} -400 -970 0 0 0.2 0.2 {}
T {-> inverter -> inverter -> NOR2 with ENB. Four inversions: OUT in phase with its tank node.} -400 -940 0 0 0.2 0.2 {}
T {EN = 0 (ENA = 0, ENB = 1): Mpd holds the gate node at VSS, the feedback gate is open, so every} -400 -910 0 0 0.2 0.2 {}
T {stage rests at a rail (a=0, y1=1, y2=0, y3=1, OUT=0): only leakage from VDD.} -400 -880 0 0 0.2 0.2 {}
T {Stages 1 and 2 are LVT copies (same ratio, same HVT header) so stage 2 trips at the self-bias point;} -400 -850 0 0 0.2 0.2 {}
T {the NOR stack width sets the output duty (52 % tt, 54 % ff 85 C, 42 % ss -40 C 1.71 V).} -400 -820 0 0 0.2 0.2 {}
T {side P: TP -> OUTP} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1P W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=a_P}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=TP}
T {3.7 x 3.7 um, about 30 fF: about 6x the gate node, so 85 % of the tank swing reaches the inverter; bottom plate (c1) on the tank node} 90 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MpdP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l3 sig_type=std_logic lab=a_P}
C {lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -450 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {1 um: holds the gate node at VSS with EN = 0 against the swing through C1 (1/wC1 = 2.2 kOhm)} 90 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l7 sig_type=std_logic lab=r_P}
C {lab_pin.sym} 0 -270 0 1 {name=l8 sig_type=std_logic lab=y1_P}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {0.35 x 19 um, 20 kOhm: feedback bias from y1; gate node at the trip point about 1 ns after ENA; lower R settles no faster here and loads the tank more} 90 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MtnP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l10 sig_type=std_logic lab=a_P}
C {lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=r_P}
C {lab_pin.sym} -20 -150 0 0 {name=l12 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {minimum: feedback gate at the gate-node end, where the swing is small, so its nonlinear R does not shift the bias} 90 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MtpP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=r_P}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=a_P}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {minimum: PMOS half of the feedback gate (conducts near mid-rail at ss 1.71 V)} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -750 0 0 {name=Mh1P L=0.15 W=8 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -780 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -720 0 1 {name=l19 sig_type=std_logic lab=h1_P}
C {lab_pin.sym} 1280 -750 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -750 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {8 um HVT, 2 um fingers (W = 5.4 or 6 um fails the kit model check at ff 85 C), gate at VSS: always on, the same header as stage 2, so both stages stay copies} 1390 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=Mp1P L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l22 sig_type=std_logic lab=h1_P}
C {lab_pin.sym} 1320 -570 0 1 {name=l23 sig_type=std_logic lab=y1_P}
C {lab_pin.sym} 1280 -600 0 0 {name=l24 sig_type=std_logic lab=a_P}
C {lab_pin.sym} 1320 -600 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {3/0.35 um LVT: input inverter; LVT pair keeps 30 uA at the trip point at ss -40 C 1.71 V (standard devices: 3 uA, no gain at 2.44 GHz); 3:1 over Mn1 puts it near VDD/2} 1390 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -450 0 0 {name=Mn1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -480 0 1 {name=l26 sig_type=std_logic lab=y1_P}
C {lab_pin.sym} 1320 -420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -450 0 0 {name=l28 sig_type=std_logic lab=a_P}
C {lab_pin.sym} 1320 -450 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {1 um LVT: bias current about 80 uA at tt; small, so the tank sees about 5 fF} 1390 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MhP L=0.15 W=12 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -270 0 1 {name=l31 sig_type=std_logic lab=h_P}
C {lab_pin.sym} 1280 -300 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 -300 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {12 um HVT: header of stage 2 (1.5x Mh1), open with EN = 0 so the off LVT Mp2 cannot leak (0.4 uA/um at ff 85 C)} 1390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=Mp2P L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l34 sig_type=std_logic lab=h_P}
C {lab_pin.sym} 1320 -120 0 1 {name=l35 sig_type=std_logic lab=y2_P}
C {lab_pin.sym} 1280 -150 0 0 {name=l36 sig_type=std_logic lab=y1_P}
C {lab_pin.sym} 1320 -150 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {4.5/0.35 um LVT: stage 2 is a 1.5 x copy of stage 1, so its trip point follows the self-bias at every corner} 1390 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=Mn2P L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l38 sig_type=std_logic lab=y2_P}
C {lab_pin.sym} 1320 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l40 sig_type=std_logic lab=y1_P}
C {lab_pin.sym} 1320 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {1.5 um LVT: 1.5x Mn1; a 1x copy left stage 3 short of the rails at ss -40 C} 1390 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=Mp3P L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 180 0 1 {name=l43 sig_type=std_logic lab=y3_P}
C {lab_pin.sym} 1280 150 0 0 {name=l44 sig_type=std_logic lab=y2_P}
C {lab_pin.sym} 1320 150 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {6 um: 3:1 over Mn3; drives the NOR input (18 um of gate)} 1390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=Mn3P L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l46 sig_type=std_logic lab=y3_P}
C {lab_pin.sym} 1320 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l48 sig_type=std_logic lab=y2_P}
C {lab_pin.sym} 1320 300 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {2 um: about 3x up from stage 2} 1390 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=Mp5P L=0.15 W=15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -570 0 1 {name=l51 sig_type=std_logic lab=s4_P}
C {lab_pin.sym} 2580 -600 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 -600 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {15 um: NOR stack, ENB side at VDD (fully on with EN = 1); equal to Mp4} 2690 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -450 0 0 {name=Mp4P L=0.15 W=15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 1 {name=l54 sig_type=std_logic lab=s4_P}
C {lab_pin.sym} 2620 -420 0 1 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2580 -450 0 0 {name=l56 sig_type=std_logic lab=y3_P}
C {lab_pin.sym} 2620 -450 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {15 um: NOR stack, signal side at the output; 5:1 over Mn4 sets the output duty (52 % at tt)} 2690 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=Mn4P L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l58 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2620 -270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -300 0 0 {name=l60 sig_type=std_logic lab=y3_P}
C {lab_pin.sym} 2620 -300 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {3 um: pull-down of the 50 fF load; wider shortens the high time} 2690 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=Mn5P L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 1 {name=l62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2620 -120 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -150 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 -150 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {minimum: holds OUT at VSS when ENB = 1 (static, no speed needed)} 2690 -170 0 0 0.2 0.2 {}
T {side N: TN -> OUTN} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1N W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l66 sig_type=std_logic lab=a_N}
C {lab_pin.sym} 0 530 0 1 {name=l67 sig_type=std_logic lab=TN}
T {3.7 x 3.7 um, about 30 fF: about 6x the gate node, so 85 % of the tank swing reaches the inverter; bottom plate (c1) on the tank node} 90 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MpdN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l68 sig_type=std_logic lab=a_N}
C {lab_pin.sym} 20 680 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {1 um: holds the gate node at VSS with EN = 0 against the swing through C1 (1/wC1 = 2.2 kOhm)} 90 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R1N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l72 sig_type=std_logic lab=r_N}
C {lab_pin.sym} 0 830 0 1 {name=l73 sig_type=std_logic lab=y1_N}
C {lab_pin.sym} -20 800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {0.35 x 19 um, 20 kOhm: feedback bias from y1; gate node at the trip point about 1 ns after ENA; lower R settles no faster here and loads the tank more} 90 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MtnN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l75 sig_type=std_logic lab=a_N}
C {lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=r_N}
C {lab_pin.sym} -20 950 0 0 {name=l77 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 950 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {minimum: feedback gate at the gate-node end, where the swing is small, so its nonlinear R does not shift the bias} 90 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MtpN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=r_N}
C {lab_pin.sym} 20 1130 0 1 {name=l80 sig_type=std_logic lab=a_N}
C {lab_pin.sym} -20 1100 0 0 {name=l81 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1100 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {minimum: PMOS half of the feedback gate (conducts near mid-rail at ss 1.71 V)} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 350 0 0 {name=Mh1N L=0.15 W=8 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 380 0 1 {name=l84 sig_type=std_logic lab=h1_N}
C {lab_pin.sym} 1280 350 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 350 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {8 um HVT, 2 um fingers (W = 5.4 or 6 um fails the kit model check at ff 85 C), gate at VSS: always on, the same header as stage 2, so both stages stay copies} 1390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 500 0 0 {name=Mp1N L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l87 sig_type=std_logic lab=h1_N}
C {lab_pin.sym} 1320 530 0 1 {name=l88 sig_type=std_logic lab=y1_N}
C {lab_pin.sym} 1280 500 0 0 {name=l89 sig_type=std_logic lab=a_N}
C {lab_pin.sym} 1320 500 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {3/0.35 um LVT: input inverter; LVT pair keeps 30 uA at the trip point at ss -40 C 1.71 V (standard devices: 3 uA, no gain at 2.44 GHz); 3:1 over Mn1 puts it near VDD/2} 1390 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 650 0 0 {name=Mn1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l91 sig_type=std_logic lab=y1_N}
C {lab_pin.sym} 1320 680 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 650 0 0 {name=l93 sig_type=std_logic lab=a_N}
C {lab_pin.sym} 1320 650 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {1 um LVT: bias current about 80 uA at tt; small, so the tank sees about 5 fF} 1390 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 800 0 0 {name=MhN L=0.15 W=12 nf=6 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 830 0 1 {name=l96 sig_type=std_logic lab=h_N}
C {lab_pin.sym} 1280 800 0 0 {name=l97 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 800 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {12 um HVT: header of stage 2 (1.5x Mh1), open with EN = 0 so the off LVT Mp2 cannot leak (0.4 uA/um at ff 85 C)} 1390 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 950 0 0 {name=Mp2N L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 920 0 1 {name=l99 sig_type=std_logic lab=h_N}
C {lab_pin.sym} 1320 980 0 1 {name=l100 sig_type=std_logic lab=y2_N}
C {lab_pin.sym} 1280 950 0 0 {name=l101 sig_type=std_logic lab=y1_N}
C {lab_pin.sym} 1320 950 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {4.5/0.35 um LVT: stage 2 is a 1.5 x copy of stage 1, so its trip point follows the self-bias at every corner} 1390 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1100 0 0 {name=Mn2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l103 sig_type=std_logic lab=y2_N}
C {lab_pin.sym} 1320 1130 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l105 sig_type=std_logic lab=y1_N}
C {lab_pin.sym} 1320 1100 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {1.5 um LVT: 1.5x Mn1; a 1x copy left stage 3 short of the rails at ss -40 C} 1390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1250 0 0 {name=Mp3N L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1280 0 1 {name=l108 sig_type=std_logic lab=y3_N}
C {lab_pin.sym} 1280 1250 0 0 {name=l109 sig_type=std_logic lab=y2_N}
C {lab_pin.sym} 1320 1250 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {6 um: 3:1 over Mn3; drives the NOR input (18 um of gate)} 1390 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=Mn3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l111 sig_type=std_logic lab=y3_N}
C {lab_pin.sym} 1320 1430 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1400 0 0 {name=l113 sig_type=std_logic lab=y2_N}
C {lab_pin.sym} 1320 1400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {2 um: about 3x up from stage 2} 1390 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=Mp5N L=0.15 W=15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 530 0 1 {name=l116 sig_type=std_logic lab=s4_N}
C {lab_pin.sym} 2580 500 0 0 {name=l117 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 500 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {15 um: NOR stack, ENB side at VDD (fully on with EN = 1); equal to Mp4} 2690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 650 0 0 {name=Mp4N L=0.15 W=15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 620 0 1 {name=l119 sig_type=std_logic lab=s4_N}
C {lab_pin.sym} 2620 680 0 1 {name=l120 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2580 650 0 0 {name=l121 sig_type=std_logic lab=y3_N}
C {lab_pin.sym} 2620 650 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {15 um: NOR stack, signal side at the output; 5:1 over Mn4 sets the output duty (52 % at tt)} 2690 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=Mn4N L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l123 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 830 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 800 0 0 {name=l125 sig_type=std_logic lab=y3_N}
C {lab_pin.sym} 2620 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {3 um: pull-down of the 50 fF load; wider shortens the high time} 2690 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 950 0 0 {name=Mn5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 920 0 1 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2620 980 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 950 0 0 {name=l129 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 950 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {minimum: holds OUT at VSS when ENB = 1 (static, no speed needed)} 2690 930 0 0 0.2 0.2 {}
