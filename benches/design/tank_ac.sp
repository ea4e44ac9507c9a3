tank_ac: tank impedance across TP-TN per code, C_s, predicted H, loop gains (DR3, DR5)
* Design bench (make tank), tt. The whole top with EN = 1 at its DC point, no injection
* (INJP, INJN on 50 Ohm). A 1 A AC current across TP-TN gives Y = 1 / (v(TP) - v(TN)).
* A second negres on an ideal 2 mA tail (its DC point equals the top's: TP = TN through the
* coil) gives the core's own admittance Yneg, so the tank's is Yt = Y - Yneg.
* Per code it prints f0 (Im Y = 0), Rt = 1 / Re Yt at f0, C_s = (1/2) dB/dw at f0, the start-up
* loop gain -Re Yneg / Re Yt at f0, and above 1.5 f0 the largest -Re Yneg / Re Yt where the
* loop is near resonance (|Im Y| <= 0.2 Re Yt): the upper mode's loop gain (0 when none).
* Then g0 and g1 of the injection pairs at -10 dBm and 4.88 GHz: two copies with +10 mV and
* -10 mV across TP-TN; their current difference over 20 mV cancels the gate feedthrough.
* Last, H = g1 / (4 w0 C_s) per code.
.include ../../build/models_tt.spice
.include top_en1.inc

Iac tn tp dc 0 ac 1
* the core alone
Itl 0 vt2 2m
Xneg2 vt2 ap an 0 negres
Lsh ap an 1m
Iac2 an ap dc 0 ac 1
* injection pairs alone, -10 dBm at 4.88 GHz, 100 uA bias as from the tail
Ibn1 0 ibn1 100u
Ibn2 0 ibn2 100u
Xi1 ip1 in1 tp1 tn1 ibn1 0 vdd 0 vdd 0 inj
Xi2 ip2 in2 tp2 tn2 ibn2 0 vdd 0 vdd 0 inj
Vsp sp 0 sin(0 0.1415 4.88e9)
Vsn sn 0 sin(0 -0.1415 4.88e9)
Rp1 sp ip1 50
Rn1 sn in1 50
Rp2 sp ip2 50
Rn2 sn in2 50
Vt1 tp1 0 0.725
Vn1 tn1 0 0.715
Vt2 tp2 0 0.715
Vn2 tn2 0 0.725

.control
set num_threads=1
* the ideal tail, the injection bias and the pairs' common mode from the top's own DC point
op
let itail = @m.xdut.xtail.xm16.msky130_fd_pr__pfet_01v8[id]
let ibias = @m.xdut.xtail.xm17.msky130_fd_pr__pfet_01v8[id]
let vcmp = v(tp) + 0.005
let vcmn = v(tp) - 0.005
let itma = itail*1e3
let ibua = ibias*1e6
let vcm = v(tp)
let vhv = v(vdd)
set vhs = "$&vhv"
echo "dc: tail $&itma mA, IBN $&ibua uA, tank common mode $&vcm V"
alter itl dc = $&itail
alter ibn1 dc = $&ibias
alter ibn2 dc = $&ibias
alter vt1 dc = $&vcmp
alter vn1 dc = $&vcmn
alter vt2 dc = $&vcmn
alter vn2 dc = $&vcmp
* the codes first: a DC point solved after the transient below can land on a wrong solution
setplot const
let f0k = vector(4)
let csk = vector(4)
let code = 0
while code lt 4
  let c0 = $vhs*(code eq 1 or code eq 3)
  let c1 = $vhs*(code ge 2)
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  ac lin 3000 1.5e9 30e9
  let y = 1/(v(tp) - v(tn))
  let yn = 1/(v(ap) - v(an))
  let b = imag(y)
  let gyt = real(y) - real(yn)
  let gn = real(yn)
  let near = abs(b) le 0.2*abs(gyt)
  let bnd = -gn/gyt*near
  let dbdw = deriv(b)/(2*pi)
  let f0 = -1
  meas ac f0 when b=0 cross=1
  meas ac dbw find dbdw at=f0
  meas ac gt0 find gyt at=f0
  meas ac gn0 find gn at=f0
  let fu = 1.5*f0
  meas ac upper max bnd from=$&fu to=30e9
  let f0g = f0/1e9
  let rt = 1/gt0
  let csf = dbw/2*1e15
  let loop = -gn0/gt0
  let const.f0k[code] = f0
  let const.csk[code] = dbw/2
  echo "f0_c$&code = $&f0g GHz, Rt $&rt Ohm, C_s $&csf fF, loop gain $&loop, upper-mode loop gain $&upper"
  let code = code + 1
end
tran 2p 6n 2n
let g = (i(vt2) - i(vt1))/0.02
linearize g
meas tran g0 avg g from=2n to=6n
let gc = g*cos(2*pi*4.88e9*time)
let gs = g*sin(2*pi*4.88e9*time)
meas tran ac1 avg gc from=2n to=6n
meas tran as1 avg gs from=2n to=6n
let g1 = 2*sqrt(ac1^2 + as1^2)
let g0ms = g0*1e3
let g1ms = g1*1e3
echo "g0_ms = $&g0ms"
echo "g1_ms = $&g1ms"
let code = 0
while code lt 4
  let hp = 100*g1/(4*2*pi*const.f0k[code]*const.csk[code])
  echo "H_c$&code = $&hp %"
  let code = code + 1
end
.endc
.end
