buf_check: buf leaf (xschem/buf.sch) - power, output swing, duty, tank load, bias settling, idle
* Run: make buf-check (it writes the buffer's netlist, build/xschem/buf.spice, by xschem and the
* model header first), or from benches/design:  ngspice -b buf_check.sp
*
* Drive: TP, TN from ideal sources, 2.44 GHz sine, 0.8 V common mode, amp volts peak per side,
* in antiphase. ENA rises (ENB falls) at 2 ns, 50 ps edges; 30 ns run. Each output carries 50 fF.
* A second copy (Xoff, own supply Vddoff, own tank sources) is held with EN = 0 for the idle
* current; its inputs are driven with the same waveform.
* Prints "name = number":
*   buf_mw         VDD power of the enabled copy, mean over 20-30 ns
*   outswing_mvpp  peak-to-peak of v(OUTP) - v(OUTN), 25-30 ns
*   duty_pct       fraction of time v(OUTP) > VDD/2, over the last 12 whole periods (4.92 ns)
*   cin_ff         Im(Y)/w of the TP input, .ac at 2.44 GHz, EN high (DC point)
*   settle_ns      time after ENA from which every one-period window of both outputs has a duty
*                  of 45-55 % and reaches both rails (above 0.9 VDD and below 0.1 VDD)
*   idd_off_ua     VDD current of the EN = 0 copy, mean over the last 3 whole periods (1.23 ns)
* Corner: tt here (the project's model header build/models_tt.spice, written by the Makefile
* from the kit under $PDK_ROOT: its models, .temp 27 and vdd = 1.8 V), 0.35 V per side. At
* another corner: python3 benches/design/at_corner.py CORNER benches/design/buf_check.sp (the
* corner's header in place of this one, vdd from it); edit amp in a copy (ss: 0.3).

.include ../../build/models_tt.spice
.param amp=0.35 vcm=0.8 fin=2.44g
.include ../../build/xschem/buf.spice

Vdd    vdd    0 {vdd}
Vddoff vddoff 0 {vdd}

* tank nodes; DC value = common mode for the .ac, AC 1 on TP only
Vtp tp 0 DC {vcm} AC 1 SIN({vcm} {amp} {fin})
Vtn tn 0 DC {vcm} SIN({vcm} {-amp} {fin})
Vtpo tpo 0 DC {vcm} SIN({vcm} {amp} {fin})
Vtno tno 0 DC {vcm} SIN({vcm} {-amp} {fin})

* enables: DC values (EN high) serve the .ac; the transient starts with EN low
Vena ena 0 DC {vdd} PULSE(0 {vdd} 2n 50p 50p 1 2)
Venb enb 0 DC 0 PULSE({vdd} 0 2n 50p 50p 1 2)

Xdut tp  tn  ena enb    outp  outn  vdd    0 buf
Xoff tpo tno 0   vddoff outpo outno vddoff 0 buf

Cp  outp  0 50f
Cn  outn  0 50f
Cpo outpo 0 50f
Cno outno 0 50f

.control
set num_threads=1
let f = 2.44e9
let tper = 1/f

* tank-side load, EN high
ac lin 1 2.44e9 2.44e9
let cin = imag(-i(vtp))/(2*pi*f)
let cin_ff = cin*1e15
set cin_txt = "$&cin_ff"

save v(outp) v(outn) v(vdd) i(vdd) i(vddoff)
tran 1p 30n
linearize v(outp) v(outn) v(vdd) vdd#branch vddoff#branch
let vdd1 = v(vdd)[0]
let dt = time[1]-time[0]
let np = length(time)

* power 20-30 ns, swing 25-30 ns; idle over the last 3 whole periods (1.23 ns): the tank
* drive couples an AC current into VDD that a part-period mean would read as idle current
let p = -vdd#branch*v(vdd)
let i20 = floor(20n/dt)
let i25 = floor(25n/dt)
let ilast = np-1
let i3p = ilast-floor(3*tper/dt)
let buf_mw = mean(p[i20,ilast])*1e3
let idd_off_ua = -mean(vddoff#branch[i3p,ilast-1])*1e6
let dv = v(outp)-v(outn)
let outswing_mvpp = (vecmax(dv[i25,ilast])-vecmin(dv[i25,ilast]))*1e3

* duty over the last 12 whole periods
let hp = v(outp) gt vdd1/2
let hn = v(outn) gt vdd1/2
let i12p = ilast-floor(12*tper/dt)
let duty_pct = mean(hp[i12p,ilast-1])*100

* settling: one-period windows from ENA; the last failing window sets the time
let ten = 2n
let nw = floor((30n-ten)/tper)
let kbad = -1
let k = 0
while k < nw
  let ia = floor((ten+k*tper)/dt)
  let ib = floor((ten+(k+1)*tper)/dt)-1
  let dp = mean(hp[ia,ib])
  let dn = mean(hn[ia,ib])
  let okd = (dp ge 0.45) and (dp le 0.55) and (dn ge 0.45) and (dn le 0.55)
  let okp = (vecmax(v(outp)[ia,ib]) gt 0.9*vdd1) and (vecmin(v(outp)[ia,ib]) lt 0.1*vdd1)
  let okn = (vecmax(v(outn)[ia,ib]) gt 0.9*vdd1) and (vecmin(v(outn)[ia,ib]) lt 0.1*vdd1)
  if (okd and okp and okn) = 0
    let kbad = k
  end
  let k = k + 1
end
let settle_ns = (kbad+1)*tper*1e9

echo "buf_mw = $&buf_mw"
echo "outswing_mvpp = $&outswing_mvpp"
echo "duty_pct = $&duty_pct"
echo "cin_ff = $cin_txt"
echo "settle_ns = $&settle_ns"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
