v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj: two series NMOS/PMOS injection pairs across TP-TN (A: TP-MNA-XA-MPA-TN, B mirrored), driven at 2w.} -300 -500 0 0 0.3 0.3 {}
T {Both NMOS gates (GN) take INJP through CCN and both PMOS gates (GP) take INJN through CCP, so the two pairs' conductances} -300 -470 0 0 0.2 0.2 {}
T {move together at the input frequency (g1); bias referred to the tank common mode (DR2):} -300 -450 0 0 0.2 0.2 {}
T {VBN (the IBN net) = V_CM + Vgs(M1), VBP = V_CM - Vsg(M3), V_CM from M2, a replica of the NMOS cross pair at its density.} -300 -430 0 0 0.2 0.2 {}
T {EN = 0: IBN is 0 and MOFFN/MOFFP hold VBN, VBP at VSS: no device conducts. BOOST: M1B/M2B add 7x at 8x IBN.} -300 -410 0 0 0.2 0.2 {}
T {Balanced port (R19): CCP smaller (the PMOS gates' 0.57 pF behind ~0.6 pF) and CBAL on INJP bring INJP to ~7.1 mS, INJN to ~7.5 mS at 4.88 GHz (tt, divider at its DC point,} -300 -390 0 0 0.2 0.2 {}
T {code 1; make injport): within 1.2:1 at tt, ss_cold, ff_hot, where 0.5 pF to the NMOS gates against 1.3 pF to the PMOS gates gave 2.0 against 9.7 mS. g1 2.87 -> 2.69 mS, f0 unmoved (make tank).} -300 -370 0 0 0.2 0.2 {}
C {ipin.sym} -300 -350 0 0 {name=p1 lab=INJP}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=INJN}
C {iopin.sym} -300 -290 0 0 {name=p3 lab=TP}
C {iopin.sym} -300 -260 0 0 {name=p4 lab=TN}
C {ipin.sym} -300 -230 0 0 {name=p5 lab=IBN}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=BOOST}
C {ipin.sym} -300 -170 0 0 {name=p7 lab=ENA}
C {ipin.sym} -300 -140 0 0 {name=p8 lab=ENB}
C {iopin.sym} -300 -110 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=VSS}
T {ENA and VDD: no device needs them (pins kept for the drawn core's routing).} -300 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {CCN ~ 0.8 pF: ~ 12 x the two NMOS gates (~ 65 fF at 4.88 GHz) so GN keeps > 90% of the input; the NMOS give 2/3 of g1 (+2% g1 against 0.5 pF); RGN x CCN = 0.65 ns.} 30 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=INJP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=GN}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=RGN W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
T {RGN ~ 0.8 kOhm: RGN x CCN = 0.65 ns, the bias settles with the rest of the wake-up; 16x the 50 Ohm source (a lower RGN shunts GN and costs g1).} 30 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=GN}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=IBN}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CBAL model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {CBAL ~ 0.17 pF: INJP's dummy load, raises its 2 mS of NMOS gates to ~ 7.1 mS, near INJN's 7.5 mS (the drawn INJP wiring adds ~ 1-2 mS); costs g1 ~ 3% (the pin's drop on 50 Ohm).} 1530 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -330 0 0 {name=l71 lab=INJP}
C {lab_pin.sym} 1500 -270 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CCP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {CCP ~ 0.6 pF: in series with the two PMOS gates (~ 0.57 pF) it sets INJN's load to ~ 8 mS at 4.88 GHz (1.3 pF gave 9.7 mS); GP keeps ~ 1/2 of the input;} 630 -320 0 0 0.15 0.15 {}
T {the PMOS give 1/4 of g1 at tt, 40% at ss_cold; 0.25 pF (5 mS) left H at ss_cold 6.1% (lock bench), 0.53 pF 6.9% against 7.6% before (schematic core); 0.6 pF keeps the block-fit g1 of the drawn core above 2.4 mS (2.40 mS at 0.53 pF).} 630 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -330 0 0 {name=l6 lab=INJN}
C {lab_pin.sym} 600 -270 0 0 {name=l7 lab=GP}
C {sky130_fd_pr/res_high_po.sym} 600 -150 0 0 {name=RGP W=2.85 L=2.5 model=res_high_po spiceprefix=X mult=1}
T {RGP ~ 0.3 kOhm: RGP x CCP = 0.2 ns (a 1.6 kOhm RGP gave g1 no more).} 630 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -180 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 600 -120 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 580 -150 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MNA W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MNA/MNB: lvt, minimum L; W = 20 um (4 x 5 um), body on the mid node XA/XB (own p-well in a deep n-well): no body effect, so VBN sits lower (R12); 2.1 mS each against 4.5 mS for the PMOS (tt).} 30 20 0 0 0.15 0.15 {}
T {Sizes kept for R19: the drains set the tank's capacitance and g0 its loss; NMOS 40 um with PMOS 60 um (same g0, lighter INJN) gave g1 2.1 mS, so the port is balanced at Cc instead.} 30 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 20 0 0 {name=l11 lab=TP}
C {lab_pin.sym} -20 50 0 0 {name=l12 lab=GN}
C {lab_pin.sym} 20 80 0 0 {name=l13 lab=XA}
C {lab_pin.sym} 20 50 0 1 {name=l14 lab=XA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPA W=120 L=0.35 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPA/MPB: pfet_01v8_lvt (DR2), L = 0.35 um the kit minimum; W = 120 um (24 x 5 um): g1 grows with W; with M3 and M1 the pairs give g1 2.69 mS, g0 3.2 mS (tank bench, tt);} 30 170 0 0 0.15 0.15 {}
T {n-well on the mid node XA/XB so no body effect and no well-to-tank junction.} 30 185 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=XA}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=GP}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=TN}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=XA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 50 0 0 {name=MNB W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l19 lab=TN}
C {lab_pin.sym} 280 50 0 0 {name=l20 lab=GN}
C {lab_pin.sym} 320 80 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 320 50 0 1 {name=l22 lab=XB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MPB W=120 L=0.35 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 320 200 0 1 {name=l26 lab=XB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M1: diode on IBN, body on XR like MNA/MNB; W = 6 um, ~14 uA per um: VBN - XR = Vgs sets the injection NMOS overdrive (~0.1 V) above the common mode.} 30 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=IBN}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=IBN}
C {lab_pin.sym} 20 430 0 0 {name=l29 lab=XR}
C {lab_pin.sym} 20 400 0 1 {name=l30 lab=XR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M2: replica of the NMOS cross pair (40 um at ~0.9 mA, 22 uA per um): 3 um at ~44 uA (15 uA per um), so XR sits ~20 mV under the tank common mode.} 30 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 520 0 0 {name=l31 lab=XR}
C {lab_pin.sym} -20 550 0 0 {name=l32 lab=XR}
C {lab_pin.sym} 20 580 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M3 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {M3: PMOS diode from XR, well on XR like MPA/MPB: VBP = V_CM - Vsg at 14 uA per um (3 um at ~42 uA): injection PMOS overdrive ~0.25 V at tt.} 330 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 0 {name=l35 lab=XR}
C {lab_pin.sym} 280 400 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 320 430 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 320 400 0 1 {name=l38 lab=XR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 550 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M5: mirrors M2, so M3 takes half of IBN.} 330 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 520 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 280 550 0 0 {name=l40 lab=XR}
C {lab_pin.sym} 320 580 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M1B W=42 L=0.15 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {M1B, M2B: 7 x M1, M2 (M1B 7 fingers of M1's 6 um, body on NB1 like M1), switched in by BOOST at the source: 8x current at the same density (DR6).} 630 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=IBN}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=IBN}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=NB1}
C {lab_pin.sym} 620 400 0 1 {name=l46 lab=NB1}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MSB1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MSB1, MSB2: BOOST switches, ~ 0.1 V drop at 0.7 mA (Vgs >= 1 V).} 630 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 520 0 0 {name=l47 lab=NB1}
C {lab_pin.sym} 580 550 0 0 {name=l48 lab=BOOST}
C {lab_pin.sym} 620 580 0 0 {name=l49 lab=XR}
C {lab_pin.sym} 620 550 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M2B W=21 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l51 lab=XR}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=XR}
C {lab_pin.sym} 920 430 0 0 {name=l53 lab=NB2}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MSB2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l55 lab=NB2}
C {lab_pin.sym} 880 550 0 0 {name=l56 lab=BOOST}
C {lab_pin.sym} 920 580 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 920 550 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MOFFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MOFFN, MOFFP: EN = 0 holds VBN, VBP (and so GN, GP) at VSS; small, off while running.} 30 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 720 0 0 {name=l59 lab=IBN}
C {lab_pin.sym} -20 750 0 0 {name=l60 lab=ENB}
C {lab_pin.sym} 20 780 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MOFFP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l63 lab=VBP}
C {lab_pin.sym} 280 750 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 320 780 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CDN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {CDN ~ 0.3 pF, CDP ~ 1.1 pF: AC ground for RGN, RGP (below 1/5 of them at 4.88 GHz).} 630 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 720 0 0 {name=l67 lab=IBN}
C {lab_pin.sym} 600 780 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 750 0 0 {name=CDP model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 900 780 0 0 {name=l70 lab=VSS}
