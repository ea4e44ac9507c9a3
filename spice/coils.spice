* coils: lumped model of the coupled coil pair of the dual tank (never drawn: Magic extracts no
* inductance, so the coils stay outside the drawn core).
* Ports: TP TN (primary, L1), SECP SECN (secondary, L2), SECC (centre tap of L2, tied to VSS in
* the top, DR1: the secondary's only DC path).
*
* Values and why (DR3, DR5 in the review table):
*   L1 = 10 nH   the limit's maximum: the locking half-width H = g1/(4 w C_s) with
*                C_s >= 1/(w^2 L1), so the largest L1 gives the widest lock for a given g1.
*   L2 = 8 nH    secondary; with k the voltage ratio k*sqrt(L2/L1) = 0.63 keeps the secondary
*                swing (about 0.35 V per side at 2.2 Vpp on the primary) inside 1.95 V on the
*                bank switches, whose nodes sit at VDD/2 when off, at 0 V when on.
*   k  = 0.7     below the 0.8 limit; enough mutual coupling for the bank to tune the
*                primary over the 4 codes (2.30-2.62 GHz) while the upper mode stays far away.
* L2 is two coupled halves so that SECC is a true centre tap: Lh = L2 / (2 (1 + c)) with the
* halves coupled by c = 0.6 (a planar centre-tapped spiral), and each half coupled to L1 by
* kh = k sqrt((1 + c) / 2), so that L2 and M = k sqrt(L1 L2) are those of the whole coil.
* Losses: each coil has a series R = w0 L / 16 and a shunt R = 16 w0 L at w0 = 2 pi 2.44 GHz:
* Q = 8 at 2.44 GHz, lower on either side (the series R dominates below, the shunt R above),
* so the upper mode gets no high-Q coil (DR3).

* Crossings of the coil (doc/crossings.md, outside the specification's rows, which keep Q = 8 and
* these L): ls scales both inductances (Q unchanged); rt scales every loss as the coil's metal
* resistance with temperature (series R times rt, shunt R over rt, so Q = 8 / rt).
* benches/design/coil_variant.py writes copies with other values; nothing else changes them.
.subckt coils TP TN SECP SECN SECC
.param ls = 1
.param rt = 1
.param w0 = '2*3.14159265*2.44e9'
.param l1v = '10n*ls'
.param l2v = '8n*ls'
.param kc = 0.7
.param ch = 0.6
.param lh = 'l2v/(2*(1+ch))'
.param kh = 'kc*sqrt((1+ch)/2)'
* primary: series R in line with L1, shunt R across the whole branch
L1   TP  t1  {l1v}
Rs1  t1  TN  {rt*w0*l1v/16}
Rp1  TP  TN  {16*w0*l1v/rt}
* secondary: two halves around the centre tap, series R split between them
L2a  SECP sa {lh}
Rs2a sa  SECC {rt*w0*l2v/32}
L2b  SECC sb {lh}
Rs2b sb  SECN {rt*w0*l2v/32}
Rp2  SECP SECN {16*w0*l2v/rt}
K1a  L1  L2a {kh}
K1b  L1  L2b {kh}
Kab  L2a L2b {ch}
.ends coils
