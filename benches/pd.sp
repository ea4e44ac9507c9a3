pd: power-down current of lewlock-divider with the injection present
* The power-down rows: current at the fast corner at 85 C (at most 2 uA), with IREF counted
* (R15), and the outputs held low (R10).
* EN = 0 from the start, code 3 on the pins (every thermometer output must still be held low by
* the logic), -10 dBm at 4.88 GHz on INJP/INJN from 100 Ohm differential. IREF is fed as the
* radio feeds it, from a current source with real compliance: a PMOS mirror (W/L 8/2, 1:1) on
* its own supply at {vdd}, set to 20 uA by the bench's ideal sink. With EN = 0 the pin must draw
* no current (R15), so the mirror runs into triode and the pin rises to its supply at most; a
* 20 uA source with a diode clamp to VDD would instead hold the pin a diode drop above VDD and
* push its 20 uA into VDD, neither of which the radio's bias does. The mirror's own 20 uA (its
* diode) is the bench's and is not counted; the current out of its output into the pin is.
* Currents are taken from a transient (a failed operating point silently becomes a transient
* one): means over the last 24 injection periods of 20 ns, so the capacitive pickup of the
* injection averages out.
* Prints:
*   idd_ua       VDD current of the block
*   iref_ua      current into the IREF pin
*   itotal_ua    VDD plus IREF current (the power-down row, R15)
*   iref_pin_v   IREF pin voltage at the end (within 0 .. vdd)
*   out_max_mv   highest level of OUTP or OUTN after the first ns (R10)
.include ../spice/coils.spice
.include ../spice/lewlock.spice
.include ../build/ctrl/lewlock_ctrl.spice
.include ../build/layout/core_lvs.spice
.include ../build/xschem/buf.spice

Vdd vdd 0 {vdd}
* IREF source with compliance (see above)
Vddr vddr 0 {vdd}
Iset irg 0 20u
XMr1 irg irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMr2 irs irg vddr vddr sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmir irs iref 0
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
save vdd#branch vmir#branch outp outn iref
tran 5p 20n
let t0 = 20n - 24/4.88e9
meas tran ivdd avg vdd#branch from=$&t0 to=20n
meas tran imir avg vmir#branch from=$&t0 to=20n
meas tran vpin find v(iref) at=20n
meas tran op_max max v(outp) from=1n to=20n
meas tran on_max max v(outn) from=1n to=20n
let idd = -ivdd*1e6
let iref_ua = imir*1e6
let itot = idd + iref_ua
let omax = max(op_max, on_max)*1e3
echo "idd_ua = $&idd"
echo "iref_ua = $&iref_ua"
echo "itotal_ua = $&itot"
echo "iref_pin_v = $&vpin"
echo "out_max_mv = $&omax"
.endc
.end
