dcop: DC point of the whole divider, EN = 1 (DR1, DR2)
* Design bench (make dcop), tt, code 0. Prints V(SECP), V(SECN) (the secondary's DC path
* through the centre tap, DR1), the tank common mode, VBN, VBP, and Vgs - Vt of each injection
* device (Vsg - |Vt| for the PMOS; each must be > 0, DR2), Vt from the device's own operating
* point.
.include top_en1.inc


.control
set num_threads=1
op
let vsp = v(xdut.secp)
let vsn = v(xdut.secn)
let vcm = v(tp)
let vbn = v(xdut.ibn)
let vbp = v(xdut.xinj.vbp)
echo "v_secp = $&vsp"
echo "v_secn = $&vsn"
echo "v_tank_cm = $&vcm"
echo "v_bn = $&vbn"
echo "v_bp = $&vbp"
let ovna = v(xdut.xinj.gn) - v(xdut.xinj.xa) - @m.xdut.xinj.xmna.msky130_fd_pr__nfet_01v8_lvt[vth]
let ovnb = v(xdut.xinj.gn) - v(xdut.xinj.xb) - @m.xdut.xinj.xmnb.msky130_fd_pr__nfet_01v8_lvt[vth]
let ovpa = v(xdut.xinj.xa) - v(xdut.xinj.gp) - abs(@m.xdut.xinj.xmpa.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovpb = v(xdut.xinj.xb) - v(xdut.xinj.gp) - abs(@m.xdut.xinj.xmpb.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "ov_mna = $&ovna"
echo "ov_mnb = $&ovnb"
echo "ov_mpa = $&ovpa"
echo "ov_mpb = $&ovpb"
.endc
.end
