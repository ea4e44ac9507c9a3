ctrl_tran: lewlock_ctrl (kit cells at transistor level) - levels per code, BOOST one-shot, idle current
* Drives EN and the code through every state with EN = 0 (code 0-3 and an unknown code at
* mid-supply), then EN = 1 with codes 0-3, EN falling, and a second EN rise. Each output
* carries 10 fF (a gate-sized load; the capbank switch drives go through ~20 kOhm), except
* BOOST: 100 fF, the switch gates it drives in the tail and the injection bias (R11).
* Prints "name = number":
*   boost_ns, boost2_ns      BOOST width after the first and the second EN rise (2-6 ns)
*   boost_peak_v             BOOST high level in the first pulse (should reach VDD)
*   boost_off_max_v          highest BOOST in the 4 ns after EN falls (must stay low)
*   ena_delay_ps, enb_delay_ps, boost_delay_ps, sw_delay_ps   EN rise to output (50 %)
*   boost_rise_ps            BOOST 10-90 % rise time into its 100 fF
*   <out>_c<k>_v             output level, EN = 1, code k
*   en0_c<k>_dev_v           EN = 0, code k (k = x: both code pins at VDD/2): largest
*                            distance of any output from its rail (ENB = VDD, others 0)
*   level_errors             outputs more than 10 % of VDD off their rail, all states
*   idle_ua                  VDD current with EN = 0, code 0, mean of the last ns
* Corner: tt here (the project's model header build/models_tt.spice, written by the Makefile
* from the kit under $PDK_ROOT: its models, .temp 27 and vdd = 1.8 V). At another corner:
* python3 benches/design/at_corner.py CORNER benches/design/ctrl_tran.sp.

.include ../../build/models_tt.spice
.include ../../build/ctrl/lewlock_ctrl.spice

Vdd vdd 0 {vdd}

* EN: low 0-14 ns, high 14-40 ns, low 40-50 ns, high 50-56 ns, low to the end (idle).
Ven en 0 PWL(0 0 14n 0 14.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 56n {vdd} 56.05n 0)
* Code, {CODE1,CODE0}: unknown (VDD/2) 0-4 ns; with EN = 0: 0,1,2,3 for 2 ns each, 0 at 12 ns;
* with EN = 1: 0 to 24 ns, 1 to 29, 2 to 34, 3 to 42 (EN falls at 40), then 0 to the end.
Vc0 code0 0 PWL(0 {vdd/2} 4n {vdd/2} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 10n 0
+ 10.05n {vdd} 12n {vdd} 12.05n 0 24n 0 24.05n {vdd} 29n {vdd} 29.05n 0 34n 0 34.05n {vdd}
+ 42n {vdd} 42.05n 0)
Vc1 code1 0 PWL(0 {vdd/2} 4n {vdd/2} 4.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 29n 0
+ 29.05n {vdd} 42n {vdd} 42.05n 0)

Xdut en code0 code1 ena enb boost sw0 sw1 sw2 swb0 swb1 swb2 vdd 0 lewlock_ctrl

Cena  ena  0 10f
Cenb  enb  0 10f
Cbst  boost 0 100f
Csw0  sw0  0 10f
Csw1  sw1  0 10f
Csw2  sw2  0 10f
Cswb0 swb0 0 10f
Cswb1 swb1 0 10f
Cswb2 swb2 0 10f

.control
set num_threads=1
save vdd en code0 code1 ena enb boost sw0 sw1 sw2 swb0 swb1 swb2 vdd#branch
tran 5p 66n

let vh = v(vdd)[0]/2

* BOOST one-shot: both pulses, its height, and that it stays low after EN falls.
meas tran bw1 trig v(boost) val=$&vh rise=1 targ v(boost) val=$&vh fall=1
meas tran bw2 trig v(boost) val=$&vh rise=2 targ v(boost) val=$&vh fall=2
meas tran bpk max v(boost) from=14n to=20n
meas tran boff max v(boost) from=40n to=44n
let boost_ns = bw1*1e9
let boost2_ns = bw2*1e9
echo "boost_ns = $&boost_ns"
echo "boost2_ns = $&boost2_ns"
echo "boost_peak_v = $&bpk"
echo "boost_off_max_v = $&boff"

* Wake path delays from EN rising (the logic's share of the 20 ns wake budget is 0.5 ns).
meas tran d_ena trig v(en) val=$&vh rise=1 targ v(ena) val=$&vh rise=1
meas tran d_enb trig v(en) val=$&vh rise=1 targ v(enb) val=$&vh fall=1
meas tran d_bst trig v(en) val=$&vh rise=1 targ v(boost) val=$&vh rise=1
meas tran d_sw  trig v(en) val=$&vh rise=1 targ v(swb0) val=$&vh rise=1
let ena_delay_ps = d_ena*1e12
let enb_delay_ps = d_enb*1e12
let boost_delay_ps = d_bst*1e12
let sw_delay_ps = d_sw*1e12
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
meas tran brise trig v(boost) val=$&v10 rise=1 targ v(boost) val=$&v90 rise=1
let boost_rise_ps = brise*1e12
echo "ena_delay_ps = $&ena_delay_ps"
echo "enb_delay_ps = $&enb_delay_ps"
echo "boost_delay_ps = $&boost_delay_ps"
echo "sw_delay_ps = $&sw_delay_ps"
echo "boost_rise_ps = $&boost_rise_ps"

* Idle supply current, EN = 0 (low since 56 ns), mean over the last ns.
meas tran iavg avg vdd#branch from=65n to=66n
let idle_ua = -iavg*1e6
echo "idle_ua = $&idle_ua"

* Levels are read off a copy of the run on a uniform 5 ps grid (sample k at k*5 ps).
* EN = 1: every output per code, sampled 0.5 ns before the code changes.
* Expected: SWk = (code > k), SWBk = !SWk, ENA = 1, ENB = 0, BOOST = 0 (pulse long over).
linearize v(vdd) v(ena) v(enb) v(boost) v(sw0) v(sw1) v(sw2) v(swb0) v(swb1) v(swb2)
let vs = v(vdd)[0]
let errs = 0
foreach k 0 1 2 3
  let n = floor((23.5n + $k*5n)/5p + 0.5)
  let c = $k
  foreach o ena enb boost sw0 sw1 sw2 swb0 swb1 swb2
    let lv = v($o)[n]
    echo "{$o}_c{$k}_v = $&lv"
  end
  let errs = errs + (abs(v(ena)[n] - vs) gt 0.1*vs) + (abs(v(enb)[n]) gt 0.1*vs)
  let errs = errs + (abs(v(boost)[n]) gt 0.1*vs)
  let errs = errs + (abs(v(sw0)[n] - vs*(c gt 0)) gt 0.1*vs)
  let errs = errs + (abs(v(sw1)[n] - vs*(c gt 1)) gt 0.1*vs)
  let errs = errs + (abs(v(sw2)[n] - vs*(c gt 2)) gt 0.1*vs)
  let errs = errs + (abs(v(swb0)[n] - vs*(c le 0)) gt 0.1*vs)
  let errs = errs + (abs(v(swb1)[n] - vs*(c le 1)) gt 0.1*vs)
  let errs = errs + (abs(v(swb2)[n] - vs*(c le 2)) gt 0.1*vs)
end

* EN = 0: ENB at VDD and everything else at 0, for the unknown code (both pins at VDD/2,
* sampled at 3.5 ns) and codes 0-3 (5.5, 7.5, 9.5, 11.5 ns).
foreach k 0 1 2 3
  let n = floor((5.5n + $k*2n)/5p + 0.5)
  let dev = abs(v(enb)[n] - vs)
  foreach o ena boost sw0 sw1 sw2 swb0 swb1 swb2
    if abs(v($o)[n]) gt dev
      let dev = abs(v($o)[n])
    end
  end
  let errs = errs + (dev gt 0.1*vs)
  echo "en0_c{$k}_dev_v = $&dev"
end
let n = floor(3.5n/5p + 0.5)
let dev = abs(v(enb)[n] - vs)
foreach o ena boost sw0 sw1 sw2 swb0 swb1 swb2
  if abs(v($o)[n]) gt dev
    let dev = abs(v($o)[n])
  end
end
let errs = errs + (dev gt 0.1*vs)
echo "en0_cx_dev_v = $&dev"
echo "level_errors = $&errs"
.endc
.end
