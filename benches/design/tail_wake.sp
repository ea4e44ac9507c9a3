tail_wake: wake of the tail current and of IBN after EN rises, in the whole divider
* The whole divider (tail_wake.inc: spice/lewlock.spice with the logic's kit-cell netlist, so
* BOOST comes from the synthesised one-shot and drives its real load), at tt, ss_cold, ff_hot
* and the crossings of doc/crossings.md in turn (build/models_<corner>.spice: the same model
* files, temperature and vdd as sign-off's header; `make models crossing-models` writes them). EN rises at 2 ns with -10 dBm at 4.88 GHz on
* the injection inputs, code 2; IREF from a PMOS mirror with real compliance; 40 ns.
* Currents are the drain currents of the tail's devices (kit subcircuit instances):
*   tail  = M16's drain current (into VT, the core's PMOS pair)
*   IBN   = M17 + M18 drain currents (into the injection bias)
* Prints "name = number" per corner (suffix _tt, _ss_cold, _ff_hot, _ff_hot_lv, ...):
*   itail_ma          final tail current (mean over 38-40 ns)
*   itail_2ns_pct     tail current 2 ns after EN (mean over one output period, 1.8-2.2 ns
*                     after EN, so the core's ripple averages out) as % of final; target
*                     within 10 % of final (90-110)
*   ibn_ua            final IBN current; ibn_2ns_pct: IBN current 2 ns after EN, % of final
*                     (while BOOST is still high it carries the boost current by design)
*   vibn_2ns_pct      IBN node voltage 2 ns after EN, % of final
*   vibn_settle_ns    last time after EN that v(IBN) is more than 5 % off its final value
*   boost_90_ns       BOOST at 90 % of VDD, from EN; boost_ns: BOOST's width at 50 %
* The idle current is the power-down bench's (benches/pd.sp), with IREF counted.
* Measured on 2026-12-22 (BOOST from a kit buf_8, the real logic netlist; R11): tail 2 ns after
* EN 120 % (tt), 87 % (ss_cold), 124 % (ff_hot) of final (the latest make tailwake, as
* signoff/pending and doc/failures.md quote it): the target (within 10 %) is not met yet.
.control
set num_threads=1
* (ngspice ends a variable's name at a dot only in some places, so the loop runs over the model
* files' paths and names the corner from a counter.)
let k = 0
foreach m ../../build/models_tt.spice ../../build/models_ss_cold.spice ../../build/models_ff_hot.spice ../../build/models_ff_hot_lv.spice ../../build/models_ss_rclow.spice ../../build/models_ff_rchigh.spice
  set c = tt
  if k eq 1
    set c = ss_cold
  end
  if k eq 2
    set c = ff_hot
  end
  if k eq 3
    set c = ff_hot_lv
  end
  if k eq 4
    set c = ss_rclow
  end
  if k eq 5
    set c = ff_rchigh
  end
  let k = k + 1
  circbyline * tail_wake at $c
  circbyline .include $m
  circbyline .include tail_wake.inc
  circbyline .end
  save xdut.boost xdut.xcore.ibn en vdd @m.xdut.xcore.xtail.xm16.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xtail.xm17.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xtail.xm18.msky130_fd_pr__pfet_01v8[id]
  tran 5p 40n
  let it = @m.xdut.xcore.xtail.xm16.msky130_fd_pr__pfet_01v8[id]
  let ib = (@m.xdut.xcore.xtail.xm17.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xtail.xm18.msky130_fd_pr__pfet_01v8[id])
  let vb = v(xdut.xcore.ibn)
  let vd = v(vdd)[0]
  meas tran itf avg it from=38n to=40n
  meas tran it2 avg it from=3.8n to=4.2n
  meas tran ibf avg ib from=38n to=40n
  meas tran ib2 avg ib from=3.8n to=4.2n
  meas tran vbf avg vb from=38n to=40n
  meas tran vb2 avg vb from=3.8n to=4.2n
  let b90 = 0.9*vd
  let b50 = 0.5*vd
  meas tran tb90 when v(xdut.boost)=$&b90 rise=1
  meas tran tbw trig v(xdut.boost) val=$&b50 rise=1 targ v(xdut.boost) val=$&b50 fall=1
  let itail_ma = abs(itf)*1e3
  let itail_2ns_pct = 100*it2/itf
  let ibn_ua = abs(ibf)*1e6
  let ibn_2ns_pct = 100*ib2/ibf
  let vibn_2ns_pct = 100*vb2/vbf
  let boost_90_ns = (tb90 - 2.025n)*1e9
  let boost_ns = tbw*1e9
  * settle: last sample after EN with |v(IBN) - final| > 5 % of final
  let off = abs(vb - vbf) gt 0.05*vbf
  let tk = time*off
  let tset = (vecmax(tk) - 2.025n)*1e9
  echo "itail_ma_$c = $&itail_ma"
  echo "itail_2ns_pct_$c = $&itail_2ns_pct"
  echo "ibn_ua_$c = $&ibn_ua"
  echo "ibn_2ns_pct_$c = $&ibn_2ns_pct"
  echo "vibn_2ns_pct_$c = $&vibn_2ns_pct"
  echo "vibn_settle_ns_$c = $&tset"
  echo "boost_90_ns_$c = $&boost_90_ns"
  echo "boost_ns_$c = $&boost_ns"
  destroy all
  remcirc
end
.endc
.end
