v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank: fixed primary capacitor Cp and three equal switched units on the secondary of the dual tank.} -300 -400 0 0 0.3 0.3 {}
T {Unit k: SECP - CAk - Ak - MSk - Bk - CBk - SECN. MSk on (SWk = VDD): the unit's two MIMs in series load L2.} -300 -370 0 0 0.2 0.2 {}
T {Switch nodes Ak, Bk: 20 kOhm to SWBk and 20 kOhm to VSS (DR4, S1): on or EN = 0 they sit at 0 V;} -300 -350 0 0 0.2 0.2 {}
T {off they sit at VDD/2, so the swing of the secondary (about 0.35 V per side) neither forward-biases the junctions} -300 -330 0 0 0.2 0.2 {}
T {nor turns the off switch on (Vgs <= -0.5 V), and no terminal passes 1.95 V. 40 kOhm || 2 x Cj gives < 1 ns to settle.} -300 -310 0 0 0.2 0.2 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=TP}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=TN}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=SECP}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=SECN}
C {ipin.sym} -300 -130 0 0 {name=p5 lab=SW0}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=SW1}
C {ipin.sym} -300 -70 0 0 {name=p7 lab=SW2}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=SWB0}
C {ipin.sym} -300 -10 0 0 {name=p9 lab=SWB1}
C {ipin.sym} -300 20 0 0 {name=p10 lab=SWB2}
C {iopin.sym} -300 50 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 150 0 0 {name=CP1 model=cap_mim_m3_1 W=4.2 L=4.19 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 150 0 0 {name=CP2 model=cap_mim_m3_1 W=4.2 L=4.19 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 120 0 0 {name=lp3 lab=TN}
C {lab_pin.sym} -80 180 0 0 {name=lp4 lab=TP}
T {CP1, CP2: fixed MIM across TP-TN, 76 fF (was one 6.0 um square), as two anti-parallel halves (CP1's top plate on TP, CP2's on TN) so that the bottom plate's substrate capacitance loads TP and TN alike (R20):} -130 100 0 0 0.15 0.15 {}
T {4.20 x 4.19 um each, 37.95 fF (the tt model: 2.0 fF/um2 x (W - 0.025)(L - 0.025) + 0.19 fF/um of perimeter), 75.90 fF together against 75.94 fF for the 6.0 um square (-0.05 %).} -130 115 0 0 0.15 0.15 {}
T {With the drawn core's ~92 fF of wiring on TP and TN (make netcap) it sets code 1 at 2.41 GHz and code 0 at 2.51 GHz extracted (tt, start-up bench; 2.47 and 2.59 GHz with the single plates and ~70 fF); holds the upper mode down (DR3).} -130 130 0 0 0.15 0.15 {}
C {lab_pin.sym} -150 120 0 0 {name=lp1 lab=TP}
C {lab_pin.sym} -150 180 0 0 {name=lp2 lab=TN}
T {CAk, CBk: equal MIM pairs of 168 fF each (84 fF in series): a step of 4.2-4.5% extracted at tt (start-up bench; 4.4-4.7% with single plates, inside 3.0-6.0% at every corner). Each is two anti-parallel halves (R20):} 0 -110 0 0 0.15 0.15 {}
T {CAk1 top plate on SECP, CAk2 on Ak; CBk1 on Bk, CBk2 on SECN: SECP and SECN each see half of the bottom plates. 6.32 x 6.31 um each, 83.91 fF (tt model), 167.82 fF a pair against 167.92 fF for the 9.0 um square (-0.06 %).} 0 -95 0 0 0.15 0.15 {}
T {MSk: nfet_01v8, minimum L; W = 25 um (5 x 5 um): on-resistance ~ 20 Ohm, unit Q >= 40 at 2.44 GHz;} 0 -60 0 0 0.15 0.15 {}
T {its off junction capacitance (~ 25 fF) sets the off-state ratio. RAH/RAL/RBH/RBL: res_high_po 0.35 x 18.5 um, ~ 20 kOhm (1.09 kOhm per um, tt).} 0 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA01 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=la01 lab=SECP}
C {lab_pin.sym} 0 30 0 0 {name=la02 lab=A0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 0 0 0 {name=CA02 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=la03 lab=A0}
C {lab_pin.sym} 60 30 0 0 {name=la04 lab=SECP}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MS0 W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=lm01 lab=A0}
C {lab_pin.sym} -20 150 0 0 {name=lm02 lab=SW0}
C {lab_pin.sym} 20 180 0 0 {name=lm03 lab=B0}
C {lab_pin.sym} 20 150 0 1 {name=lm04 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CB01 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=lb01 lab=B0}
C {lab_pin.sym} 0 330 0 0 {name=lb02 lab=SECN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 300 0 0 {name=CB02 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 270 0 0 {name=lb03 lab=SECN}
C {lab_pin.sym} 60 330 0 0 {name=lb04 lab=B0}
C {sky130_fd_pr/res_high_po.sym} 100 450 0 0 {name=RAH0 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 420 0 0 {name=lr01 lab=A0}
C {lab_pin.sym} 100 480 0 0 {name=lr02 lab=SWB0}
C {lab_pin.sym} 80 450 0 0 {name=lr03 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RAL0 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=lr04 lab=A0}
C {lab_pin.sym} 100 630 0 0 {name=lr05 lab=VSS}
C {lab_pin.sym} 80 600 0 0 {name=lr06 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=RBH0 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 0 {name=lr07 lab=B0}
C {lab_pin.sym} 200 480 0 0 {name=lr08 lab=SWB0}
C {lab_pin.sym} 180 450 0 0 {name=lr09 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RBL0 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=lr0a lab=B0}
C {lab_pin.sym} 200 630 0 0 {name=lr0b lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=lr0c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CA11 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=la11 lab=SECP}
C {lab_pin.sym} 300 30 0 0 {name=la12 lab=A1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CA12 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=la13 lab=A1}
C {lab_pin.sym} 360 30 0 0 {name=la14 lab=SECP}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MS1 W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=lm11 lab=A1}
C {lab_pin.sym} 280 150 0 0 {name=lm12 lab=SW1}
C {lab_pin.sym} 320 180 0 0 {name=lm13 lab=B1}
C {lab_pin.sym} 320 150 0 1 {name=lm14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CB11 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=lb11 lab=B1}
C {lab_pin.sym} 300 330 0 0 {name=lb12 lab=SECN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 300 0 0 {name=CB12 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 270 0 0 {name=lb13 lab=SECN}
C {lab_pin.sym} 360 330 0 0 {name=lb14 lab=B1}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=RAH1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 420 0 0 {name=lr11 lab=A1}
C {lab_pin.sym} 400 480 0 0 {name=lr12 lab=SWB1}
C {lab_pin.sym} 380 450 0 0 {name=lr13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RAL1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=lr14 lab=A1}
C {lab_pin.sym} 400 630 0 0 {name=lr15 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=lr16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 450 0 0 {name=RBH1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 420 0 0 {name=lr17 lab=B1}
C {lab_pin.sym} 500 480 0 0 {name=lr18 lab=SWB1}
C {lab_pin.sym} 480 450 0 0 {name=lr19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=RBL1 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=lr1a lab=B1}
C {lab_pin.sym} 500 630 0 0 {name=lr1b lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=lr1c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CA21 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=la21 lab=SECP}
C {lab_pin.sym} 600 30 0 0 {name=la22 lab=A2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=CA22 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=la23 lab=A2}
C {lab_pin.sym} 660 30 0 0 {name=la24 lab=SECP}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MS2 W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=lm21 lab=A2}
C {lab_pin.sym} 580 150 0 0 {name=lm22 lab=SW2}
C {lab_pin.sym} 620 180 0 0 {name=lm23 lab=B2}
C {lab_pin.sym} 620 150 0 1 {name=lm24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CB21 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=lb21 lab=B2}
C {lab_pin.sym} 600 330 0 0 {name=lb22 lab=SECN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 300 0 0 {name=CB22 model=cap_mim_m3_1 W=6.32 L=6.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=lb23 lab=SECN}
C {lab_pin.sym} 660 330 0 0 {name=lb24 lab=B2}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=RAH2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 420 0 0 {name=lr21 lab=A2}
C {lab_pin.sym} 700 480 0 0 {name=lr22 lab=SWB2}
C {lab_pin.sym} 680 450 0 0 {name=lr23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=RAL2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 0 {name=lr24 lab=A2}
C {lab_pin.sym} 700 630 0 0 {name=lr25 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=lr26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=RBH2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 420 0 0 {name=lr27 lab=B2}
C {lab_pin.sym} 800 480 0 0 {name=lr28 lab=SWB2}
C {lab_pin.sym} 780 450 0 0 {name=lr29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RBL2 W=0.35 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=lr2a lab=B2}
C {lab_pin.sym} 800 630 0 0 {name=lr2b lab=VSS}
C {lab_pin.sym} 780 600 0 0 {name=lr2c lab=VSS}
