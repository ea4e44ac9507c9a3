pd: power-down current of lewlock-divider with the injection present
* Specification, "Binding rows", power-down current (fast corner at 85 C, at most 2 uA).
* EN = 0 from the start, code 3 on the pins (every thermometer output must still be held low by
* the logic), -10 dBm at 4.88 GHz on INJP/INJN from 100 Ohm differential, 20 uA into IREF (the
* bench's, returned to VSS, not counted). The idle current is taken from a transient (a failed
* operating point silently becomes a transient one): the mean VDD current over the last 24
* injection periods of 20 ns, so the capacitive pickup of the injection averages out.
* Prints: idd_ua.
.include ../spice/coils.spice
.include ../spice/lewlock.spice
.include ../build/ctrl/lewlock_ctrl.spice
.include ../build/xschem/negres.spice
.include ../build/xschem/capbank.spice
.include ../build/xschem/inj.spice
.include ../build/xschem/tail.spice
.include ../build/xschem/buf.spice

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Ven en 0 0
Vc0 code0 0 {vdd}
Vc1 code1 0 {vdd}
Vsp sp 0 sin(0 0.1415 4.88e9)
Vsn sn 0 sin(0 -0.1415 4.88e9)
Rsp sp injp 50
Rsn sn injn 50
Xdut vdd 0 injp injn iref en code0 code1 outp outn tp tn lewlock
Col1 outp 0 50f
Col2 outn 0 50f

.control
set num_threads=1
save vdd#branch outp outn
tran 5p 20n
let t0 = 20n - 24/4.88e9
meas tran ivdd avg vdd#branch from=$&t0 to=20n
let idd = -ivdd*1e6
echo "idd_ua = $&idd"
.endc
.end
