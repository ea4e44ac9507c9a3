inj_port: input admittance of the injection pins INJP and INJN at 4.88 GHz (R19)
* The project's row inj_yratio (signoff/lewlock.toml) and the datasheet's input admittance; by
* hand at a corner: python3 benches/design/at_corner.py [--extracted] CORNER benches/inj_port.sp
* (make injport runs it at tt, ss_cold and ff_hot on the extracted core).
* Two copies of the whole divider, EN = 1 from the DC point, code 1, no oscillation (an AC run
* linearises about the DC point), 20 uA into IREF, 50 fF per output. Each copy's injection pins
* sit on 0 V sources (the pins are AC-coupled: no DC flows); copy 1 has 1 V AC on INJP, copy 2
* on INJN, so the sources' currents give the short-circuit admittances Y11, Y21 (copy 1) and
* Y12, Y22 (copy 2), at 4.88 GHz, the band's centre: from each pin through its wire (5 Ohm,
* 10 fF) into the core's coupling capacitor and the gates behind it.
* Prints:
*   zinp_re_ohm, zinp_im_ohm   Re and Im of Zin(INJP) = 1 / Y11
*   zinn_re_ohm, zinn_im_ohm   Re and Im of Zin(INJN) = 1 / Y22
*   yinp_ms, yinn_ms           |Y11|, |Y22|
*   yratio                     max(|Y11|, |Y22|) / min(|Y11|, |Y22|): the load imbalance a
*                              differential driver sees (row inj_yratio, at most 1.5)
*   yn_over_yp                 |Y22| / |Y11| (which pin is the heavier one)
*   y12_ms                     |Y12|, the coupling between the pins
*   ydratio                    the pins' magnitude ratio under a differential drive
*                              (INJN = -INJP): |Y11 - Y12| against |Y22 - Y21|
.include ../spice/coils.spice
.include ../spice/lewlock.spice
.include ../build/ctrl/lewlock_ctrl.spice
.include ../build/layout/core_lvs.spice
.include ../build/xschem/buf.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc0 code0 0 {vdd}
Vc1 code1 0 0
Iref1 0 iref1 20u
Vp1 injp1 0 dc 0 ac 1
Vn1 injn1 0 dc 0 ac 0
Xd1 vdd 0 injp1 injn1 iref1 en code0 code1 outp1 outn1 tp1 tn1 lewlock
Col11 outp1 0 50f
Col12 outn1 0 50f
Iref2 0 iref2 20u
Vp2 injp2 0 dc 0 ac 0
Vn2 injn2 0 dc 0 ac 1
Xd2 vdd 0 injp2 injn2 iref2 en code0 code1 outp2 outn2 tp2 tn2 lewlock
Col21 outp2 0 50f
Col22 outn2 0 50f

.control
set num_threads=1
ac lin 1 4.88e9 4.88e9
let y11 = -i(vp1)
let y21 = -i(vn1)
let y12 = -i(vp2)
let y22 = -i(vn2)
let zp = 1/y11
let zn = 1/y22
let ap = abs(y11)
let an = abs(y22)
let adp = abs(y11 - y12)
let adn = abs(y22 - y21)
let zinp_re_ohm = real(zp)
let zinp_im_ohm = imag(zp)
let zinn_re_ohm = real(zn)
let zinn_im_ohm = imag(zn)
let yinp_ms = ap*1e3
let yinn_ms = an*1e3
let yratio = (ap gt an)*ap/an + (ap le an)*an/ap
let yn_over_yp = an/ap
let y12_ms = abs(y12)*1e3
let ydratio = (adp gt adn)*adp/adn + (adp le adn)*adn/adp
echo "zinp_re_ohm = $&zinp_re_ohm"
echo "zinp_im_ohm = $&zinp_im_ohm"
echo "zinn_re_ohm = $&zinn_re_ohm"
echo "zinn_im_ohm = $&zinn_im_ohm"
echo "yinp_ms = $&yinp_ms"
echo "yinn_ms = $&yinn_ms"
echo "yratio = $&yratio"
echo "yn_over_yp = $&yn_over_yp"
echo "y12_ms = $&y12_ms"
echo "ydratio = $&ydratio"
.endc
.end
