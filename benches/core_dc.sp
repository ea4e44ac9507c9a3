core_dc: tail current of the drawn core alone, EN = 1, into a stand-in coil
* The core's own row (signoff/core.toml): the gated PMOS tail at its DC point, 20 uA into IREF,
* EN = 1 (ENA = VDD, ENB = 0, BOOST = 0), code 0 (SW = 0, SWB = VDD). The stand-in primary is
* its two halves' DC resistance (4.8 Ohm each, the coil model's series R) from TP and TN to a
* centre tap CT; the secondary's halves go to VSS as in the top (its centre tap on VSS); the
* injection inputs sit at VSS through the source's 50 Ohm per side.
* The tail current flows from VT through the PMOS pair into TP and TN and on through the NMOS
* pair, all inside the core, so it is taken from the VDD current of two operating points:
*   1. CT open: the core's own DC point (VT about 1.4 V): VDD carries the tail and the bias
*      branches (the PMOS diode's 20 uA, the injection bias IBN).
*   2. CT on VDD through Rtap: TP = TN = VDD, the PMOS pair is off and the tail carries
*      nothing; the bias branches are unchanged (they are referred to VSS, not to the tank).
* itail = I(VDD) at 1 - I(VDD) at 2: the current that the tail drives into TP and TN at its DC
* point. (Holding CT at VSS instead leaves the tail at VT = 0.7 V, 0.4 mA over its design value
* from the mirror's output conductance.)
* Prints: itail_ma (design value 1.8 mA at tt: the tail M16, 64 fingers of 5/0.25 um, mirrors
* the 20 uA in its 2.5/0.25 um diode M5 about 90:1 at VT ~1.45 V), ibias_ma, vt_v.
.include ../spice/core.spice
.include ../build/xschem/negres.spice
.include ../build/xschem/capbank.spice
.include ../build/xschem/inj.spice
.include ../build/xschem/tail.spice

Vdd   vdd   0 {vdd}
Iref  0 iref 20u
Vena  ena   0 {vdd}
Venb  enb   0 0
Vbst  boost 0 0
Vsw0  sw0   0 0
Vsw1  sw1   0 0
Vsw2  sw2   0 0
Vswb0 swb0  0 {vdd}
Vswb1 swb1  0 {vdd}
Vswb2 swb2  0 {vdd}
Rip   injp  0 50
Rin   injn  0 50
Rcp   tp    ct 4.8
Rcn   tn    ct 4.8
Rtap  ct    cx 1e9
Vct   cx    0 0
Rsp   secp  0 2.4
Rsn   secn  0 2.4
Xdut tp tn secp secn injp injn iref ena enb boost sw0 sw1 sw2 swb0 swb1 swb2 vdd 0 core

.control
set num_threads=1
op
let idd1 = -i(vdd)
let vt = v(xdut.vt)
let vsup = v(vdd)
set idd1 = $&idd1
set vt = $&vt
alter rtap = 1m
alter vct dc = $&vsup
op
let idd2 = -i(vdd)
let itail = ($idd1 - idd2)*1e3
let ibias = idd2*1e3
echo "itail_ma = $&itail"
echo "ibias_ma = $&ibias"
echo "vt_v = $vt"
.endc
.end
