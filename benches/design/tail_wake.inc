* tail_wake.inc: the circuit of tail_wake.sp, read once per corner after that corner's models
* (build/models_<corner>.spice, which sets .temp and .param vdd). The whole divider as
* spice/lewlock.spice joins it, with the logic's kit-cell netlist: the tail's loads are the real
* ones (negres core on VT, injection bias on IBN, BOOST's switch gates in tail and inj).
.include ../../spice/coils.spice
.include ../../spice/lewlock.spice
.include ../../build/ctrl/lewlock_ctrl.spice
.include ../../build/layout/core_lvs.spice
.include ../../build/xschem/buf.spice

Vdd vdd 0 {vdd}
* IREF: 20 uA from a PMOS mirror on its own supply (a source with real compliance: with EN = 0
* the pin draws nothing and rises to the mirror's VDD at most). W/L 8/2: Vsd,sat ~0.15 V.
Vddr vddr 0 {vdd}
Iset irg 0 20u
XMr1 irg irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2 irs irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmir irs iref 0
* EN rises at 2 ns (50 ps edge); code 2 (the kept code at every corner); -10 dBm at 4.88 GHz.
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vc0 code0 0 0
Vc1 code1 0 {vdd}
Vsp sp 0 sin(0 0.1415 4.88e9)
Vsn sn 0 sin(0 -0.1415 4.88e9)
Rsp sp injp 50
Rsn sn injn 50
Xdut vdd 0 injp injn iref en code0 code1 outp outn tp tn lewlock
Col1 outp 0 50f
Col2 outn 0 50f
