dcop: DC point of the whole divider, EN = 1, at tt, ss_cold, ff_hot and the crossings (DR1, DR2, R12)
* Design bench (make dcop), code 0. For each corner and crossing (doc/crossings.md) it loads
* dcop_<corner>.cir (the corner's model header, build/models_<corner>.spice, and the top of
* top_en1.inc) and prints:
* V(SECP), V(SECN) (the secondary's DC path through the centre tap, DR1), the tank common mode,
* VT, VBN, VBP; Vds - Vdsat of each mirror output (tail: M1 into the PMOS diode, M16 the tail,
* M17 the IBN mirror; inj: M5 into the VBP diode), each at least 0.2 V at ss_cold (R12), with
* Vdsat from the device's own operating point; and Vgs - Vt of each injection device (Vsg - |Vt|
* for the PMOS; each must be > 0, DR2), Vt from the device's own operating point.

.control
set num_threads=1
foreach corner tt ss_cold ff_hot ff_hot_lv ss_rclow ff_rchigh
  source dcop_{$corner}.cir
  op
  echo "corner $corner"
  let vsp = v(xdut.secpc)
  let vsn = v(xdut.secnc)
  let vcm = v(tp)
  let vtl = v(xdut.xcore.vt)
  let vbn = v(xdut.xcore.ibn)
  let vbp = v(xdut.xcore.xinj.vbp)
  echo "  v_secp = $&vsp"
  echo "  v_secn = $&vsn"
  echo "  v_tank_cm = $&vcm"
  echo "  v_t = $&vtl"
  echo "  v_bn = $&vbn"
  echo "  v_bp = $&vbp"
  let hm1 = @m.xdut.xcore.xtail.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtail.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let hm16 = abs(@m.xdut.xcore.xtail.xm16.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xtail.xm16.msky130_fd_pr__pfet_01v8[vdsat])
  let hm17 = abs(@m.xdut.xcore.xtail.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xtail.xm17.msky130_fd_pr__pfet_01v8[vdsat])
  let hm5 = @m.xdut.xcore.xinj.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xinj.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let itl = @m.xdut.xcore.xtail.xm16.msky130_fd_pr__pfet_01v8[id]*1e3
  let ibn = @m.xdut.xcore.xtail.xm17.msky130_fd_pr__pfet_01v8[id]*1e6
  echo "  i_tail_ma = $&itl"
  echo "  i_bn_ua = $&ibn"
  echo "  head_m1_tail = $&hm1"
  echo "  head_m16 = $&hm16"
  echo "  head_m17 = $&hm17"
  echo "  head_m5_inj = $&hm5"
  let ovna = v(xdut.xcore.xinj.gn) - v(xdut.xcore.xinj.xa) - @m.xdut.xcore.xinj.xmna.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ovnb = v(xdut.xcore.xinj.gn) - v(xdut.xcore.xinj.xb) - @m.xdut.xcore.xinj.xmnb.msky130_fd_pr__nfet_01v8_lvt[vth]
  let ovpa = v(xdut.xcore.xinj.xa) - v(xdut.xcore.xinj.gp) - abs(@m.xdut.xcore.xinj.xmpa.msky130_fd_pr__pfet_01v8_lvt[vth])
  let ovpb = v(xdut.xcore.xinj.xb) - v(xdut.xcore.xinj.gp) - abs(@m.xdut.xcore.xinj.xmpb.msky130_fd_pr__pfet_01v8_lvt[vth])
  echo "  ov_mna = $&ovna"
  echo "  ov_mnb = $&ovnb"
  echo "  ov_mpa = $&ovpa"
  echo "  ov_mpb = $&ovpb"
  remcirc
end
.endc
.end
