tail_supply: tail current of the core over the supply, EN = 1, at one corner (R16)
* Design bench (make tailsupply runs it at tt, ss_cold and ff_hot through at_corner.py, which
* puts the corner's models, temperature and vdd in front). The core alone as benches/core_dc.sp
* sets it up: 20 uA into IREF from an ideal source, EN = 1 (ENA on the supply, ENB = 0,
* BOOST = 0), code 0, the stand-in primary (4.8 Ohm a half to a centre tap left open), the
* secondary's halves to VSS, the injection inputs at VSS through 50 Ohm. The supply is then set
* to 1.71, 1.80 and 1.89 V in turn at the corner's temperature and models; the enable and code
* levels follow it.
* The tail current is the current that the tail drives into the core's PMOS pair (the sum of
* the two pair devices' drain currents, the figure core_dc's itail_ma takes from the supply).
* Prints "name = number":
*   itail_ma_v171, itail_ma_v180, itail_ma_v189   tail current at each supply
*   dev_pct_v171, dev_pct_v189                     change from the 1.80 V value (aim +-5 %)
*   vt_v_v171 ...                                  VT at each supply
*   vsd_tail_v171 ...                              VDD - VT across the tail device
.include ../../spice/core.spice
.include ../../build/xschem/negres.spice
.include ../../build/xschem/capbank.spice
.include ../../build/xschem/inj.spice
.include ../../build/xschem/tail.spice
.param vdd=1.8

Vdd   vdd   0 {vdd}
Iref  0 iref 20u
Vena  ena   vdd 0
Venb  enb   0 0
Vbst  boost 0 0
Vsw0  sw0   0 0
Vsw1  sw1   0 0
Vsw2  sw2   0 0
Vswb0 swb0  vdd 0
Vswb1 swb1  vdd 0
Vswb2 swb2  vdd 0
Rip   injp  0 50
Rin   injn  0 50
Rcp   tp    ct 4.8
Rcn   tn    ct 4.8
Rtap  ct    0 1e9
Rsp   secp  0 2.4
Rsn   secn  0 2.4
Xdut tp tn secp secn injp injn iref ena enb boost sw0 sw1 sw2 swb0 swb1 swb2 vdd 0 core

.control
set num_threads=1
foreach v 1.71 1.80 1.89
  alter vdd dc = $v
  op
  let it = (@m.xdut.xneg.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xneg.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
  let vt = v(xdut.vt)
  let vsd = $v - vt
  set tag = `echo $v | tr -d .`
  echo "itail_ma_v$tag = $&it"
  echo "vt_v_v$tag = $&vt"
  echo "vsd_tail_v$tag = $&vsd"
  set it_$tag = $&it
end
let d171 = 100*($it_171/$it_180 - 1)
let d189 = 100*($it_189/$it_180 - 1)
echo "dev_pct_v171 = $&d171"
echo "dev_pct_v189 = $&d189"
.endc
.end
