* top_en1: shared part of the design benches tank_ac.sp and dcop.sp (included by both, after
* the model header of a corner, build/models_<corner>.spice, which sets .temp and vdd).
* The whole divider with EN = 1 from its DC point, code 0 (the benches alter Vc0, Vc1), no
* injection (INJP, INJN on 50 Ohm each to VSS), 20 uA into IREF, 50 fF per output.
.include ../../spice/coils.spice
.include ../../spice/lewlock.spice
.include ../../build/ctrl/lewlock_ctrl.spice
.include ../../build/xschem/negres.spice
.include ../../build/xschem/capbank.spice
.include ../../build/xschem/inj.spice
.include ../../build/xschem/tail.spice
.include ../../build/xschem/buf.spice

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Ven en 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Rip injp 0 50
Rin injn 0 50
Xdut vdd 0 injp injn iref en code0 code1 outp outn tp tn lewlock
Col1 outp 0 50f
Col2 outn 0 50f
