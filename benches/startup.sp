startup: free-running start-up of lewlock-divider, the four tank codes in turn
* The free-running start-up row and the project's rows stress and step_* (DR3, DR4, DR11, S1 in
* the review table).
* No injection (INJP, INJN on 50 Ohm each to VSS). EN = 1 at the DC point. The DC point holds a
* 1 mV imbalance across TP-TN (100 uA through the primary coil's 10 Ohm), removed in 10 ps at
* t = 0: the seed of the start-up. Each code runs 40 ns; the frequency is taken from ten output
* periods of v(TP) - v(TN) in the last 10 ns, and only if the swing has grown (>= 0.2 Vpp).
* Every measure is reset before each code (a failed .meas keeps its old value).
* Prints: fosc_c0_ghz .. fosc_c3_ghz, step_01_pct, step_12_pct, step_23_pct (f_k / f_k+1 - 1),
* stress_v: the largest voltage across any two terminals of the bank switches, the core pairs
* and the injection devices over all four runs (DR4, S1: at most 1.95 V).
.include ../spice/coils.spice
.include ../spice/lewlock_body.spice
.include ../build/ctrl/lewlock_ctrl.spice
.include ../build/layout/core_lvs.spice
.include ../build/xschem/buf.spice

Vdd vdd 0 {vdd}
Iref 0 iref 20u
Ven en 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Rip injp 0 50
Rin injn 0 50
* the top's body at this level (its VSS on ground), so the core is an instance of the deck
Vvss vss 0 0
Col1 outp 0 50f
Col2 outn 0 50f
Iimb tn tp pwl(0 100u 10p 0)

.control
set num_threads=1
save tp tn tpc tnc xcore.vt sw0 sw1 sw2 secpc secnc
+ xcore.xbank.a0 xcore.xbank.b0 xcore.xbank.a1 xcore.xbank.b1
+ xcore.xbank.a2 xcore.xbank.b2 xcore.xinj.gn xcore.xinj.gp
+ xcore.xinj.xa xcore.xinj.xb
* code-pin high level: the supply source's own value ({vdd} of the corner's header), so the
* pins sit on the rail at every corner (R28)
let vh = @vdd[dc]
let stress = 0
let f = vector(4)
let code = 0
while code lt 4
  let c0 = vh*(code eq 1 or code eq 3)
  let c1 = vh*(code ge 2)
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  tran 5p 40n
  let vd = v(tp) - v(tn)
  let per = -1
  let pp = -1
  meas tran pp pp vd from=30n to=40n
  meas tran per trig vd val=0 rise=1 td=30n targ vd val=0 rise=11 td=30n
  if (per gt 0) and (pp ge 0.2)
    let f[code] = 10/per/1e9
  else
    let f[code] = -1
  end
  let sv = vector(22)
  let sv[0] = vecmax(abs(v(xcore.xbank.a0) - v(sw0)))
  let sv[1] = vecmax(abs(v(xcore.xbank.b0) - v(sw0)))
  let sv[2] = vecmax(abs(v(xcore.xbank.a1) - v(sw1)))
  let sv[3] = vecmax(abs(v(xcore.xbank.b1) - v(sw1)))
  let sv[4] = vecmax(abs(v(xcore.xbank.a2) - v(sw2)))
  let sv[5] = vecmax(abs(v(xcore.xbank.b2) - v(sw2)))
  let sv[6] = vecmax(abs(v(xcore.xbank.a0)))
  let sv[7] = vecmax(abs(v(xcore.xbank.b0)))
  let sv[8] = vecmax(abs(v(xcore.xbank.a0) - v(xcore.xbank.b0)))
  let sv[9] = vecmax(abs(v(tpc) - v(tnc)))
  let sv[10] = vecmax(abs(v(xcore.vt) - v(tpc)))
  let sv[11] = vecmax(abs(v(xcore.vt) - v(tnc)))
  let sv[12] = vecmax(abs(v(tpc)))
  let sv[13] = vecmax(abs(v(tnc)))
  let sv[14] = vecmax(abs(v(tpc) - v(xcore.xinj.gp)))
  let sv[15] = vecmax(abs(v(tnc) - v(xcore.xinj.gp)))
  let sv[16] = vecmax(abs(v(xcore.xinj.gn) - v(xcore.xinj.xa)))
  let sv[17] = vecmax(abs(v(xcore.xinj.gn) - v(tpc)))
  let sv[18] = vecmax(abs(v(xcore.xinj.gn) - v(tnc)))
  let sv[19] = vecmax(abs(v(xcore.xinj.xa) - v(xcore.xinj.gp)))
  let sv[20] = vecmax(abs(v(xcore.xbank.a1)))
  let sv[21] = vecmax(abs(v(xcore.xbank.a2)))
  let sm = vecmax(sv)
  if sm gt stress
    let stress = sm
  end
  let code = code + 1
end
* A code that did not grow prints no frequency, and no step that uses it.
let fk = f[0]
if fk gt 0
  echo "fosc_c0_ghz = $&fk"
else
  echo "no oscillation, code 0"
end
let fk = f[1]
if fk gt 0
  echo "fosc_c1_ghz = $&fk"
else
  echo "no oscillation, code 1"
end
let fk = f[2]
if fk gt 0
  echo "fosc_c2_ghz = $&fk"
else
  echo "no oscillation, code 2"
end
let fk = f[3]
if fk gt 0
  echo "fosc_c3_ghz = $&fk"
else
  echo "no oscillation, code 3"
end
if (f[0] gt 0) and (f[1] gt 0)
  let st = 100*(f[0]/f[1] - 1)
  echo "step_01_pct = $&st"
end
if (f[1] gt 0) and (f[2] gt 0)
  let st = 100*(f[1]/f[2] - 1)
  echo "step_12_pct = $&st"
end
if (f[2] gt 0) and (f[3] gt 0)
  let st = 100*(f[2]/f[3] - 1)
  echo "step_23_pct = $&st"
end
echo "stress_v = $&stress"
.endc
.end
