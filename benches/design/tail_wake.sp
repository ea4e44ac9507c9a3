tail_wake: tail leaf - wake of the tail current and of IBN after EN rises, and idle current
* Run 1 (wake): EN rises at 5 ns (50 ps edge), BOOST high 5.1-8.5 ns (the ctrl one-shot),
*   40 ns. Tail current is the current out of VT into the core stand-in; IBN the current out of
*   IBN into the injection-bias stand-in.
* Run 2 (idle): EN = 0 throughout, 20 ns; VDD current averaged over the last ns.
* Loads:
*   VT:  0.72 kOhm to VSS (sits at 1.44 V at 2.0 mA, as the core's cross-coupled pairs do)
*        plus 1 pF (core sources and wiring).
*   IBN: diode-connected nfet_01v8_lvt W=2 L=0.15 to VSS plus 0.4 pF (injection bias input).
* IREF: 20 uA from its own source into IREF, returned to VSS; it never passes through Vdd, so
*   the Vdd current below excludes it.
* Prints "name = number":
*   itail_ma       tail current at 30 ns (final)
*   itail_2ns_pct  tail current at EN + 2 ns (7 ns) as % of final
*   ibn_ua         IBN at 30 ns (final)
*   ibn_2ns_pct    IBN at EN + 2 ns as % of final (BOOST is still high then: ~800 % by design)
*   idd_off_ua     Vdd current with EN = 0, mean over 19-20 ns
* Corner: tt, VDD 1.8 V, 27 C here. For ss / ff edit the .lib section, .temp and vdd in a copy.

.param vdd=1.8
.param en_hi={vdd}
.temp 27
* typical-corner models (the sign-off header replaces this line)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/tail.spice

Vdd vdd 0 {vdd}
Iref 0 iref 20u

* en_hi = vdd for the wake run, 0 for the idle run (BOOST follows EN: 0 whenever EN = 0)
Vena ena 0 PWL(0 0 5n 0 5.05n {en_hi})
Venb enb 0 PWL(0 {vdd} 5n {vdd} 5.05n {vdd-en_hi})
Vbst boost 0 PWL(0 0 5.1n 0 5.15n {en_hi} 8.5n {en_hi} 8.55n 0)

Xdut iref ena enb boost vt ibn vdd 0 tail

* VT load: core stand-in
Vmt vt vtl 0
Rcore vtl 0 720
Ccore vtl 0 1p
* IBN load: injection-bias stand-in
Vmi ibn ibnl 0
XMd ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cib ibnl 0 0.4p

.control
set num_threads=1
save i(Vmt) i(Vmi) i(Vdd) v(vt)

* --- run 1: wake ---
tran 10p 40n
linearize i(Vmt) i(Vmi)
* uniform 10 ps grid: index = t / 10 ps
let it = i(Vmt)
let ib = i(Vmi)
let itail_fin = it[3000]
let itail_ma = itail_fin*1e3
let itail_2ns_pct = 100*it[700]/itail_fin
let ibn_fin = ib[3000]
let ibn_ua = ibn_fin*1e6
let ibn_2ns_pct = 100*ib[700]/ibn_fin
echo "itail_ma = $&itail_ma"
echo "itail_2ns_pct = $&itail_2ns_pct"
echo "ibn_ua = $&ibn_ua"
echo "ibn_2ns_pct = $&ibn_2ns_pct"

* --- run 2: idle, EN = 0 ---
alterparam en_hi=0
reset
save i(Vdd)
tran 10p 20n
linearize i(Vdd)
let idd = -i(Vdd)
let idd_off_ua = mean(idd[1900,2000])*1e6

echo "idd_off_ua = $&idd_off_ua"
.endc
.end
