# core.tcl: the drawn core of lewlock-divider (negres, capbank, inj, tail and their wires) in
# Magic, with the sky130A kit's device generators. Writes build/layout/core.gds and core.mag.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# (`make layout` runs it.) Every device and its size is read from the built leaf netlists
# (build/xschem/*.spice) and their joins from spice/core.spice, so a change of W, L, nf or m in
# a schematic needs no edit here; placement is computed from the generated devices' boxes.
#
# Floor plan, bottom to top: tail NMOS row, tail PMOS row, resistor row, core PMOS row, core
# NMOS row (cross pairs, injection pairs, injection bias), the MIM row of the injection MIMs and
# Cp, the bank row (each switch between its bias resistors, under its unit), the bank units'
# row. Above each row lies a routing channel: every terminal rises on metal 2 to a metal-3
# track of its net; a MIM row's terminals fall on metal 4 into the channel below it (the
# injection MIMs into the core NMOS channel, the bank units into the bank's), so a unit's
# bottom plate, switch and resistors share short tracks.
# The tank nets TP and TN never use the tracks: the tank cluster of each core row (its cross
# pairs and injection pairs) joins each tank net on one metal-4 bus per row, right over the tank
# devices' straps (TP's band TANK_BAND above the devices' centre line, TN's as far below, so
# each strap meets its bus by a via stack). Cp is two anti-parallel halves in the MIM row
# (CP1's top plate on TP, CP2's on TN), centred over the cross pairs' axis; from each plate a
# metal-5 column falls across the core NMOS row's buses to the core PMOS row's, with a via4 on
# each bus of its net: two columns per tank net, which join the rows, where TP and TN are
# labelled.
# Tank devices are centred on one line, carry metal 1 on half of each source and drain column
# (li1 the rest; less sidewall capacitance between drain and source), and with an even finger
# count keep their drains off the outer columns. Other nets in more than one channel, and
# the other ports, join on a metal-4 spine column at the left edge, where those ports are
# labelled (SECP, SECN outermost). The nets of SPREAD_NETS keep SPREAD_SPACE from their
# neighbours on tracks and spine.
# Each device has its own guard ring (substrate taps on VSS around NMOS and resistors; n-well
# taps on the body net around PMOS, so the wells of VT, XA, XB, XR and VDD stay apart). An NMOS
# whose body is not VSS (the injection pairs and the injection bias diodes, body on their own
# source) sits in an isolated p-well of its own: deep n-well under an n-well ring tapped on VDD,
# its guard ring tapping the p-well on its body net; neighbouring tubs share their ring.
# Matching (R20 in doc/design_review.rst). The cross pairs are split into two units each, ABBA,
# between dummies. The injection pairs are split in two units each and interleaved about the
# cross pairs' axis (the TP-TN axis), A B | cross pairs | B A, with a dummy of their own at each
# outer end, so no unit sits at a row edge without a neighbour; SPACE items balance the two
# sides, so that the centroids of A and B lie on the cross pairs' axis (the log prints them:
# 0.01 um off in both rows). The bias replicas sit beside what they copy: inj's M1 (the
# injection NMOS's bias diode) in the tub next to the first B unit, M2 (the replica of the NMOS
# cross pair) with its mirror M5 next to the cross pairs' dummy on the other side, M3 (the
# injection PMOS's bias diode) next to the first B unit of the PMOS row. Cp and every bank unit
# are anti-parallel halves (xschem/capbank.sch), so each side of the tank and of the secondary
# carries half of the bottom plates: `make netcap` gives TP 92.6 fF against TN 89.9 fF (3.0 %),
# SECP 91.0 fF against SECN 90.0 fF (1.1 %; 67.9 / 67.5 fF with the narrower secondary wiring
# of the previous drawing, below), against 72.5 / 69.3 and 36.9 / 44.1 fF before the halves.
# The tail mirror is common-centroid: the tail device and the boost mirror are split in halves
# around their reference diode (PMOS), the boost reference in halves around the IREF diode and
# its mirror (NMOS). Wide fingers join their drains and sources on metal-3 straps across the
# fingers and rise by one stub each, or by one every STUB_EVERY columns (the supplies and VT, on
# wide tracks), or meet their tank bus (TP, TN).
# Bus resistance against the bank switch (MSk: nfet_01v8 25/0.15, nf = 5): its on-resistance is
# 25.4 Ohm at tt (ngspice DC, gate at 1.8 V, drain and source near 0 V, as when on), a tenth of
# it 2.54 Ohm. The kit's sheet resistances (tt): metal 3 and metal 4 0.047 Ohm/sq, metal 5
# 0.0285. A tank bus (metal 4, BUS_W = 1.0 um) reaches at most 38 um from its nearest column (the
# core PMOS row's TN bus): 1.8 Ohm to its far end, lumped (about a third of it for the devices
# spread along it); a column between the rows (metal 5, 1.6 um, 20 um) 0.4 Ohm. The secondary's
# tracks (metal 3, TRACK_W_SEC = 7.0 um) run 146.4 um (SECP) and 168.2 um (SECN) from their
# port column's outer edge to the farthest unit half: 0.98 and 1.13 Ohm, 2.11 Ohm in series for
# the farthest unit (8.3 % of its switch; 3.7 Ohm, 15 %, with the 4.0 um tracks of the previous
# drawing). A unit half joins its track by a metal-4 stub, STUB_W_SEC = 2.0 um wide for 13.6 um
# (SECP, across the SECN track) and 4.6 um (SECN) from the track's centre, 0.32 and 0.11 Ohm,
# then 1.0 um wide for 0.95 um into its MIM's plate or strip metal, 0.05 Ohm, through a via3
# array of 36 cuts (3.41 Ohm a cut in the kit's Magic extraction rules): 0.09 Ohm; the port
# column's pad joins its track through 72 cuts, 0.05 Ohm. (The previous drawing's single via3
# and 0.4 um stub were 3.4 Ohm and up to 1.5 Ohm a half, more than the tracks.) Summed as lumps,
# each track over its whole length and a unit's two halves on one side in parallel at its end,
# the farthest unit sees at most 1.26 Ohm (SECP) + 1.30 Ohm (SECN) = 2.56 Ohm. As drawn, by
# Magic's resistance extraction (`make secres`, layout/secres.py: extresist of the flattened
# core, from the port labels, each half's stub as drawn up to its MIM's own metal, a unit's two
# halves on equal currents): 1.20 Ohm (SECP) + 1.29 Ohm (SECN) = 2.49 Ohm for the farthest unit,
# 9.8 % of its switch, 0.05 Ohm below the tenth (2.54 Ohm); the nearer units 0.64-1.01 Ohm a
# side. Tracks narrower than about 6.85 um lose the tenth. To the plates' centres, through the
# kit MIM cell's own metal (a bottom plate's 0.48 um metal-4 strip and via3 column, about 0.5
# Ohm as Magic lumps it), the farthest unit sees 1.35 + 1.43 = 2.78 Ohm (10.9 %); the tenth
# counts the wiring up to the MIM, not the kit cell (the previous drawing: 8.19 Ohm to the
# plates' centres). The stubs and vias inside a unit (its switch nodes' tracks) are not counted.

# ---------------------------------------------------------------------------------------------
# The table: rows and the order of devices in each. LEAFINST.DEV is a device of a leaf instance
# in spice/core.spice; DEV/k is unit k of a device split into equal units (fingers shared out);
# DUM:LEAFINST.DEV is a dummy of that device's type and finger size, every terminal on its body;
# SPACE:um leaves that much empty row (it balances a row about its axis, or sets a unit under
# its MIMs).
# A device of the netlists that no row names is appended to the row of its kind (DEFAULT_ROW).
# The spaces: in the core rows, SPACE:3.9 and SPACE:3.32 put the injection pairs' centroids on
# the cross pairs' axis (the log prints them), SPACE:9.0 aligns the NMOS row's axis with the
# PMOS row's; SPACE:2.14 centres Cp's halves (and their columns) on that axis, SPACE:2.6 keeps
# their metal-5 columns 1.6 um apart; in the bank row each unit's switch sits under its four
# MIM halves (a unit's four halves are 40.7 um long).
set ROWS {
    tailn {Xtail.XM3/1 Xtail.XM0 Xtail.XM1 Xtail.XM3/2 Xtail.XM22 Xtail.XM2 Xtail.XM4 Xtail.XM7
           Xtail.XM10 Xtail.XM19 Xtail.XM12 Xtail.XM14 Xtail.XM20}
    tailp {Xtail.XM16/1 Xtail.XM6/1 Xtail.XM5 Xtail.XM17 Xtail.XM6/2 Xtail.XM16/2 Xtail.XM18
           Xtail.XM8 Xtail.XM9 Xtail.XM11 Xtail.XM13 Xtail.XM15 Xtail.XM21}
    res   {Xinj.XRGN Xinj.XRGP Xtail.XR1}
    corep {DUM:Xinj.XMPA Xinj.XMPA/1 Xinj.XMPB/1 Xinj.XM3 DUM:Xneg.XMP1
           Xneg.XMP1/1 Xneg.XMP2/1 Xneg.XMP2/2 Xneg.XMP1/2
           DUM:Xneg.XMP1 SPACE:3.9 Xinj.XMPB/2 Xinj.XMPA/2 DUM:Xinj.XMPB}
    coren {SPACE:9.0 DUM:Xinj.XMNA Xinj.XMNA/1 Xinj.XMNB/1 Xinj.XM1 SPACE:3.32 DUM:Xneg.XMN1
           Xneg.XMN1/1 Xneg.XMN2/1 Xneg.XMN2/2 Xneg.XMN1/2
           DUM:Xneg.XMN1 Xinj.XM2 Xinj.XM5 Xinj.XMNB/2 Xinj.XMNA/2 DUM:Xinj.XMNB
           Xinj.XM1B Xinj.XMSB1 Xinj.XM2B Xinj.XMSB2 Xinj.XMOFFN Xinj.XMOFFP}
    injcaps {Xinj.XCBAL Xinj.XCCN Xinj.XCDN SPACE:2.14 Xbank.XCP1 SPACE:2.6 Xbank.XCP2 Xinj.XCCP Xinj.XCDP}
    bank  {SPACE:10.3 Xbank.XRAH0 Xbank.XRAL0 Xbank.XMS0 Xbank.XRBH0 Xbank.XRBL0
           SPACE:20.6 Xbank.XRAH1 Xbank.XRAL1 Xbank.XMS1 Xbank.XRBH1 Xbank.XRBL1
           SPACE:20.6 Xbank.XRAH2 Xbank.XRAL2 Xbank.XMS2 Xbank.XRBH2 Xbank.XRBL2}
    caps  {Xbank.XCA01 Xbank.XCA02 Xbank.XCB01 Xbank.XCB02 Xbank.XCA11 Xbank.XCA12 Xbank.XCB11
           Xbank.XCB12 Xbank.XCA21 Xbank.XCA22 Xbank.XCB21 Xbank.XCB22}
}
set DEFAULT_ROW {nmos tailn pmos tailp res res cap caps}
# rows whose terminals fall to the channel below them (the MIMs share the core NMOS channel)
set DOWN_ROWS {injcaps caps}
# nets on the lowest tracks of a channel (shortest stubs), if they have tracks
set FIRST_NETS {TP TN}
# the tank nets: joined on metal-4 buses over their rows and metal-5 joins, never on the tracks
set TANK_NETS {TP TN}
# the tank bands' distance (um) from the tank devices' centre line
set TANK_BAND 1.0
# widths (um) of a tank bus (metal 4: below a tenth of the bank switch's on-resistance, header)
# and a join column (metal 5, at least 1.6)
set BUS_W 1.0
# nets whose tracks and spine columns keep SPREAD_SPACE (um) from their neighbours: the
# secondary, the injection gates and their bias
set SPREAD_NETS {SECP SECN Xinj_GN Xinj_GP IBN}
set SPREAD_SPACE 2.0
set JOIN_W 1.6
# a resistor's end on one of these nets is its bottom end, which rises by a longer stub
set LOW_END_NETS {VSS VDD SWB0 SWB1 SWB2}
# a resistor longer than this (um) is drawn as equal straight pieces in series
set RES_SEG 20.0
# fingers at least this wide (um) join their drains and their sources on metal-3 straps
set WSTRAP_MIN 1.6
# fingers of a dummy (each side of a cross pair)
set DUMMY_NF 2
# spacings (um): between device boxes (keeps different wells 1.27 um apart), from a row to its
# channel's first track, from a channel's last track to the next row (a MIM's plate keeps 1.34
# um from other metal 3), between tracks (metal 3) and between spine columns (metal 4)
set GAP 0.2
set CH_MARGIN_LOW 0.6
set CH_MARGIN 1.6
set TRACK_SPACE 0.4
set SPINE_SPACE 0.6
# widths (um) of tracks and spine columns; the supplies and the tail node (2 mA) get wide ones,
# and rise from every STUB_EVERY-th column of a strap rather than from one
set TRACK_W 0.4
set SPINE_W 0.4
set WIDE_NETS {VDD VSS VT}
set TRACK_W_WIDE 1.2
set SPINE_W_WIDE 2.0
set STUB_EVERY 4
# the secondary's tracks and spine columns (the bank units' feed, in series with each unit and
# its switch): with their stubs, less than a tenth of the switch's on-resistance (header); the
# spine columns of SECP and SECN are pads at their tracks' ends, 4.0 um is enough there
set SEC_NETS {SECP SECN}
set TRACK_W_SEC 7.0
set SPINE_W_SEC 4.0
# the bank units' stubs on these nets (metal 4, in the channel; header), each joined to its
# track by a via3 array across the track
set STUB_W_SEC 2.0
# spine order: the coil ports outermost, at the left edge
set EDGE_PORTS {SECP SECN}

# ---------------------------------------------------------------------------------------------
set ROOT [file normalize [file join [file dirname [info script]] ..]]
set OUT  [file join $ROOT build layout]
file mkdir $OUT
cd $OUT

# um <-> internal units (magscale 1 2: 0.005 um)
proc U {um} { return [expr {int(round($um * 200.0))}] }

# ---- SPICE: subcircuits of the leaves and of core ------------------------------------------
proc read_spice {file} {
    set f [open $file]; set text [read $f]; close $f
    set lines {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subs [dict create]
    set cur ""
    foreach l $lines {
        set lo [string tolower $l]
        if {[string match ".subckt *" $lo]} {
            set cur [lindex $l 1]
            dict set subs $cur ports [lrange $l 2 end]
            dict set subs $cur inst {}
        } elseif {[string match ".ends*" $lo]} {
            set cur ""
        } elseif {$cur ne "" && [string match {[xX]*} $l]} {
            set params [dict create]
            foreach {all k v} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $l] {
                dict set params [string tolower $k] $v
            }
            regsub -all {\w+=('[^']*'|\S+)} $l "" head
            set head [regexp -all -inline {\S+} $head]
            set rec [dict create name [lindex $head 0] nodes [lrange $head 1 end-1] \
                         model [lindex $head end] params $params]
            dict with subs $cur { lappend inst $rec }
        }
    }
    return $subs
}

set LEAVES [dict create]
foreach leaf {negres capbank inj tail} {
    set LEAVES [dict merge $LEAVES [read_spice [file join $ROOT build xschem $leaf.spice]]]
}
set CORE [dict get [read_spice [file join $ROOT spice core.spice]] core]
set PORTS [dict get $CORE ports]

# Flatten: DEVS(LEAFINST.DEV) = dict kind model w l nf nets
array set DEVS {}
set DEVORDER {}
foreach ci [dict get $CORE inst] {
    set iname [dict get $ci name]
    set leaf [dict get $ci model]
    set lports [dict get $LEAVES $leaf ports]
    set map [dict create]
    foreach p $lports n [dict get $ci nodes] { dict set map $p $n }
    foreach d [dict get $LEAVES $leaf inst] {
        set nets {}
        foreach n [dict get $d nodes] {
            if {[dict exists $map $n]} { lappend nets [dict get $map $n] } \
            else { lappend nets "${iname}_$n" }
        }
        set model [dict get $d model]
        set p [dict get $d params]
        set m 1
        foreach k {m mult} { if {[dict exists $p $k]} { set m [expr {$m * 1}] } }
        if {[dict exists $p m]} { set m [dict get $p m] }
        set key "$iname.[dict get $d name]"
        if {[string match "*fet*" $model]} {
            set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
            set W [dict get $p w]
            set kind [expr {[string match "*pfet*" $model] ? "pmos" : "nmos"}]
            set DEVS($key) [dict create kind $kind model $model w [expr {double($W) / $nf}] \
                l [dict get $p l] nf [expr {$nf * $m}] nets $nets]
        } elseif {[string match "*res_*" $model]} {
            if {$m != 1} { error "$key: m = $m on a resistor is not drawn" }
            set DEVS($key) [dict create kind res model $model w [dict get $p w] \
                l [dict get $p l] nf 1 nets $nets]
        } elseif {[string match "*cap_mim*" $model]} {
            if {$m != 1} { error "$key: m = $m on a MIM is not drawn" }
            set DEVS($key) [dict create kind cap model $model w [dict get $p w] \
                l [dict get $p l] nf 1 nets $nets]
        } else {
            error "$key: no generator for $model"
        }
        lappend DEVORDER $key
    }
}

# Rows: the table plus every device it leaves out
set placed {}
foreach {row items} $ROWS {
    foreach it $items {
        if {[string match "DUM:*" $it] || [string match "SPACE:*" $it]} continue
        set base [lindex [split $it /] 0]
        if {![info exists DEVS($base)]} { error "table names $base, which the netlists lack" }
        lappend placed $base
    }
}
foreach key $DEVORDER {
    if {[lsearch -exact $placed $key] < 0} {
        set row [dict get $DEFAULT_ROW [dict get $DEVS($key) kind]]
        dict lappend ROWS $row $key
        puts "core.tcl: $key is in no row of the table; appended to row $row"
    }
}
# units per split device
array set NUNITS {}
foreach {row items} $ROWS {
    foreach it $items {
        if {[string match "SPACE:*" $it]} continue
        set parts [split $it /]
        if {[llength $parts] == 2} {
            set b [lindex $parts 0]; set k [lindex $parts 1]
            if {![info exists NUNITS($b)] || $NUNITS($b) < $k} { set NUNITS($b) $k }
        }
    }
}
foreach b [array names NUNITS] {
    set nf [dict get $DEVS($b) nf]
    if {$nf < $NUNITS($b)} { error "$b: nf = $nf is fewer than its $NUNITS($b) units in the table" }
    if {$nf % $NUNITS($b) != 0} { puts "core.tcl: $b: nf = $nf shared unevenly over $NUNITS($b) units" }
}

# ---- .mag geometry of a generated cell --------------------------------------------------------
proc read_mag {cell} {
    set f [open $cell.mag]; set text [read $f]; close $f
    set g [dict create]
    set layer ""
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            dict lappend g $layer [list $a $b $c $d]
        }
    }
    return $g
}
proc extent {g} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $g {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}
proc cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
proc cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2}] }

# ---- painting -------------------------------------------------------------------------------
proc rect {x1 y1 x2 y2 layer} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# via1 centred at x y, metal grown along y (fits a 0.23 um column of metal 1)
proc via1 {x y} {
    rect [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}] via1
    rect [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}] metal1
    rect [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}] metal2
    return [list [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]]
}
proc via2 {x y} {
    rect [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}] via2
    rect [expr {$x-28}] [expr {$y-38}] [expr {$x+28}] [expr {$y+38}] metal2
    rect [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}] metal3
}
proc via3 {x y} {
    rect [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] via3
    rect [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}] metal4
    rect [expr {$x-42}] [expr {$y-32}] [expr {$x+42}] [expr {$y+32}] metal3
}

# STUBS: one list per row of {net layer x y}: a terminal that rises from (x, y) to its track
set STUBS {}
proc stub {net layer x y} { global STUBS; lappend STUBS [list $net $layer $x $y] }
array set GATEVIA {}
# The tank cluster: a tank net (TP, TN) joins its devices' straps and gates in a row on a
# metal-4 bus over the row (BUSTAP: net x y), and the rows on the metal-5 columns that fall from
# Cp's halves (TANKCAPS), where its port is labelled. PLACED: every unit's box (the picture's
# block names, the centroids).
set BUSTAP {}
set TANKCAPS {}
set PLACED {}
set TANK_W 0
proc bustap {net x y} { global BUSTAP; lappend BUSTAP [list $net $x $y] }
# the two bands of a row's tank devices (centred on one line): TP at TANK_BAND above their
# centre, TN at TANK_BAND below
proc tank_bands {yc} {
    global TANK_BAND
    return [dict create TP [expr {$yc + [U $TANK_BAND]}] TN [expr {$yc - [U $TANK_BAND]}]]
}
# metal-1 cover (per cent) of a tank finger's source and drain columns, centred: enough to reach
# both bands and at least half (li1, 12 Ohm/sq, carries the rest: 50 % adds about 7 Ohm to a
# 10 um finger's source or drain); less sidewall capacitance between drain and source columns
proc tank_cover {w} {
    global TANK_BAND
    return [expr {min(100, max(50, int(ceil(100.0 * ($TANK_BAND + 0.25) / ($w / 2.0)))))}]
}

# ---- isolated p-wells ------------------------------------------------------------------------
# A tub: deep n-well under the device, an n-well ring tapped on VDD around it (the kit's rules:
# n-well 0.4 um outside the deep n-well's edge and 1.03 um inside it, 1.43 um wide, as the
# kit's photodiode draws it), the p-well inside tapped by the device's own guard ring on its
# body net. Neighbouring tubs in a row share their ring (their deep n-wells merge); tubs farther
# apart keep the deep n-wells 6.3 um apart (dnwell.3).
# TUB_IN: from the generated cell's edge to the ring's centre line (past the gate and body
# vias); TUB_RING: half the ring's n-well width; TUB_DNW:
# the deep n-well's edge outside the ring's centre line.
set TUB_IN 1.0
set TUB_RING 0.715
set TUB_DNW 0.315
set TUB_DNW_SPACE 6.3
proc tub_out {} { global TUB_IN TUB_RING; return [expr {[U $TUB_IN] + [U $TUB_RING]}] }
# the ring around the generated cell's box (x1 y1 x2 y2); returns its outer top edge
set TUBS {}
proc draw_tub {x1 y1 x2 y2} {
    global TUB_IN TUB_RING TUB_DNW
    set i [U $TUB_IN]; set r [U $TUB_RING]; set d [U $TUB_DNW]
    set c1 [expr {$x1 - $i}]; set c2 [expr {$x2 + $i}]
    set d1 [expr {$y1 - $i}]; set d2 [expr {$y2 + $i}]
    # n+ taps, li and contacts on the ring's centre line (the kit's guard ring drawing)
    box values $c1 $d1 $c2 $d2
    sky130::guard_ring_draw nsc nsd
    # the n-well ring and the deep n-well
    rect [expr {$c1 - $r}] [expr {$d1 - $r}] [expr {$c2 + $r}] [expr {$d1 + $r}] nwell
    rect [expr {$c1 - $r}] [expr {$d2 - $r}] [expr {$c2 + $r}] [expr {$d2 + $r}] nwell
    rect [expr {$c1 - $r}] [expr {$d1 - $r}] [expr {$c1 + $r}] [expr {$d2 + $r}] nwell
    rect [expr {$c2 - $r}] [expr {$d1 - $r}] [expr {$c2 + $r}] [expr {$d2 + $r}] nwell
    rect [expr {$c1 - $d}] [expr {$d1 - $d}] [expr {$c2 + $d}] [expr {$d2 + $d}] dnwell
    # VDD: a contact on the ring's right side near its top, rising on metal 2
    set yv [expr {$d2 - [U 0.6]}]
    rect [expr {$c2 - 17}] [expr {$yv - 17}] [expr {$c2 + 17}] [expr {$yv + 17}] viali
    via1 $c2 $yv
    stub VDD metal2 $c2 $yv
    return [expr {$d2 + $r}]
}

# ---- devices --------------------------------------------------------------------------------
set NCELL 0

proc params_for {d nf} {
    set model [dict get $d model]
    switch [dict get $d kind] {
        nmos - pmos {
            set p [sky130::${model}_defaults]
            dict set p w [dict get $d w]; dict set p l [dict get $d l]; dict set p nf $nf
            dict set p guard 1; dict set p viagb 100
            return [list $model $p]
        }
        res {
            set w [dict get $d w]
            set tag [string map {. p} [format %.2f $w]]
            set gname "sky130_fd_pr__res_high_po_${tag}"
            if {[info commands sky130::${gname}_defaults] eq ""} { error "no generator $gname" }
            set p [sky130::${gname}_defaults]
            dict set p viagb 100
            dict set p l [dict get $d l]
            return [list $gname $p]
        }
        cap {
            set p [sky130::${model}_defaults]
            dict set p w [dict get $d w]; dict set p l [dict get $d l]
            return [list $model $p]
        }
    }
}

# A cell of its own for each device, drawn by the kit's generator (sky130::*_draw), as
# magic::gencell does; gencell names a cell by a 30-bit hash of its parameters and, where two
# parameter sets hash alike, draws the second device into the first one's cell.
proc gen_cell {gname params inst} {
    set p [dict merge [sky130::${gname}_defaults] $params]
    catch {set p [sky130::${gname}_check $p]}
    set def "${gname}_$inst"
    cellname create $def
    pushstack $def
    sky130::${gname}_draw $p
    property library sky130
    property gencell $gname
    property parameters $p
    popstack
    return $def
}

# draw one device (or unit) with its left edge at x, bottom at y; return its right edge
proc draw_device {inst d nf nets x y} {
    global GATEVIA TANK_NETS TANK_W TANK_BAND
    lassign [params_for $d $nf] gname p
    set kind [dict get $d kind]
    if {$kind in {nmos pmos} && ([lindex $nets 0] in $TANK_NETS || [lindex $nets 2] in $TANK_NETS)} {
        set cov [tank_cover [dict get $d w]]
        dict set p viasrc $cov; dict set p viadrn $cov
        # centred on the row's widest tank device
        set y [expr {$y + ($TANK_W - [U [dict get $d w]]) / 2}]
    }
    # room on the left and right of the generated cell for the rising gate / body stubs
    set side [dict get {nmos 140 pmos 140 res 140 cap 180} $kind]
    set x0 [expr {$x + $side}]
    # an NMOS whose body is not VSS sits in an isolated p-well (tub): its n-well ring's centre
    # line lies TUB_IN outside the generated cell, the ring's outer edge at x
    set tub [expr {$kind eq "nmos" && [lindex $nets 3] ne "VSS"}]
    if {$tub} { set x0 [expr {$x + [tub_out]}] }
    box values $x0 $y $x0 $y
    set def [gen_cell $gname $p $inst]
    box values $x0 $y $x0 $y
    getcell $def
    identify $inst
    writeall force $def
    set g [read_mag $def]
    set e [extent $g]
    # the instance was placed with its FIXED_BBOX corner at the box; move it so that its drawn
    # extent starts at (x0, y)
    select cell $inst
    set ib [box values]
    set fx [lindex $ib 0]; set fy [lindex $ib 1]
    # box of a selected cell is its drawn bounding box: shift it to (x0, y)
    move to $x0 $y
    select clear
    set ox [expr {$x0 - [lindex $e 0]}]
    set oy [expr {$y - [lindex $e 1]}]
    set xr [expr {$x0 + [lindex $e 2] - [lindex $e 0] + $side}]
    set ytop [expr {$y + [lindex $e 3] - [lindex $e 1]}]
    if {$tub} {
        # the ring is drawn after the row (draw_row), all tubs of a row to one height
        global TUBS
        lappend TUBS [list $x0 $y [expr {$xr - $side}] $ytop]
        set xr [expr {$xr - $side + [tub_out]}]
    }
    switch $kind {
        nmos - pmos {
            lassign $nets nd ng ns nb
            set hw [expr {[U [dict get $d w]] / 2}]
            set tap [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
            set ring [dict get $g $tap]
            set rb {}; set rl 1e9; set rr -1e9; set rby 1e9
            foreach r $ring {
                set rl [expr {min($rl,[lindex $r 0])}]; set rr [expr {max($rr,[lindex $r 2])}]
                if {[lindex $r 1] < $rby} { set rby [lindex $r 1]; set rb $r }
            }
            set sd {}; set gt {}; set gb {}
            foreach r [dict get $g viali] {
                set c [cy $r]
                if {abs($c) < $hw} { lappend sd $r } \
                elseif {$c > $hw && [lindex $r 1] < [lindex $rb 1] * -1} { lappend gt $r } \
                elseif {$c < -$hw && [lindex $r 1] > [lindex $rb 3]} { lappend gb $r }
            }
            set sd [lsort -integer -index 0 $sd]
            set yc [expr {[cy [lindex $sd 0]] + $oy}]
            # source / drain columns, drain first (the generator's left column), alternating.
            # Wide fingers: the drains join on a metal-3 strap across the upper half, the
            # sources on one across the lower half, and each strap rises by one stub from its
            # middle column. Narrow fingers: every column rises by its own stub.
            global WSTRAP_MIN TANK_NETS TANK_W
            set tank [expr {[lsearch -exact $TANK_NETS $nd] >= 0 || [lsearch -exact $TANK_NETS $ns] >= 0}]
            if {$tank && !([llength $sd] > 2 && [dict get $d w] >= $WSTRAP_MIN)} {
                error "$inst: a tank device needs wide fingers (w >= $WSTRAP_MIN um, nf >= 2)"
            }
            if {[llength $sd] > 2 && [dict get $d w] >= $WSTRAP_MIN} {
                # strap height: up to 1.5 um, leaving 0.3 um between the two straps
                set sh [expr {max(80, min(300, $hw - 60))}]
                set yc [expr {[cy [lindex $sd 0]] + $oy}]
                set yst [list [expr {$yc + $hw / 2}] [expr {$yc - $hw / 2}]]
                if {$tank} {
                    # tank devices: the straps lie in the row's two bands (TP above, TN below, the
                    # same heights for every tank device of the row), a tank net's strap under its
                    # metal-4 bus
                    set bands [tank_bands $yc]
                    set sh [expr {max(80, min(300, 2 * [U $TANK_BAND] - 100))}]
                    set yst {}
                    set free [dict values $bands]
                    foreach net [list $nd $ns] {
                        if {[dict exists $bands $net]} {
                            lappend yst [dict get $bands $net]
                            set free [lsearch -all -inline -exact -not $free [dict get $bands $net]]
                        } else { lappend yst "" }
                    }
                    foreach k {0 1} { if {[lindex $yst $k] eq ""} { lset yst $k [lindex $free 0]; set free [lrange $free 1 end] } }
                }
                # a tank device with an even finger count keeps its drain off the outer columns
                # (sources outside: fewer drain columns, none beside the ring)
                set firsts {0 1}
                if {$tank && [llength $sd] % 2 == 1} { set firsts {1 0} }
                foreach net [list $nd $ns] first $firsts ys $yst {
                    set cols {}
                    for {set i $first} {$i < [llength $sd]} {incr i 2} { lappend cols [lindex $sd $i] }
                    foreach r $cols {
                        set x [expr {[cx $r] + $ox}]
                        via1 $x $ys
                        via2 $x $ys
                        if {[lsearch -exact $TANK_NETS $net] >= 0} {
                            via3 $x $ys
                            bustap $net $x $ys
                        }
                    }
                    set xa [expr {[cx [lindex $cols 0]] + $ox}]
                    set xz [expr {[cx [lindex $cols end]] + $ox}]
                    # at least 0.8 um long (metal-3 minimum area)
                    set xm [expr {($xa + $xz) / 2}]
                    rect [expr {min($xa - 38, $xm - 80)}] [expr {$ys - $sh / 2}] \
                         [expr {max($xz + 38, $xm + 80)}] [expr {$ys + $sh / 2}] metal3
                    global WIDE_NETS STUB_EVERY
                    if {[lsearch -exact $TANK_NETS $net] >= 0} {
                        # joined by its bus, no stub
                    } elseif {[lsearch -exact $WIDE_NETS $net] >= 0} {
                        for {set i 0} {$i < [llength $cols]} {incr i $STUB_EVERY} {
                            stub $net metal2 [expr {[cx [lindex $cols $i]] + $ox}] $ys
                        }
                    } else {
                        set mid [lindex $cols [expr {[llength $cols] / 2}]]
                        stub $net metal2 [expr {[cx $mid] + $ox}] $ys
                    }
                }
            } else {
                set i 0
                foreach r $sd {
                    set x [expr {[cx $r] + $ox}]; set yy [expr {[cy $r] + $oy}]
                    via1 $x $yy
                    stub [expr {$i % 2 == 0 ? $nd : $ns}] metal2 $x $yy
                    incr i
                }
            }
            # gate: straps on metal 1 through the top and the bottom poly contacts, to a via
            # and a rising stub left of the ring
            set xg [expr {[lindex $e 0] + $ox - 90}]
            set vias {}
            foreach row [list $gt $gb] {
                if {[llength $row] == 0} continue
                set px2 -1e9; set py1 [lindex $row 0 1]; set py2 [lindex $row 0 3]
                foreach r $row { set px2 [expr {max($px2, [lindex $r 2])}] }
                set y1 [expr {$py1 - 6 + $oy}]; set y2 [expr {$py2 + 6 + $oy}]
                rect [expr {$xg - 36}] $y1 [expr {$px2 + 12 + $ox}] $y2 metal1
                lappend vias [via1 $xg [expr {($y1 + $y2) / 2}]]
            }
            set GATEVIA($inst) $vias
            set ylow 1e9; set yhigh -1e9
            foreach v $vias { set ylow [expr {min($ylow, [cy $v])}]; set yhigh [expr {max($yhigh, [cy $v])}] }
            if {[lsearch -exact $TANK_NETS $ng] >= 0} {
                # a tank gate: metal 2 between its two straps' vias, up to its bus in its band
                set yb [dict get [tank_bands $yc] $ng]
                rect [expr {$xg - 26}] $ylow [expr {$xg + 26}] $yhigh metal2
                via2 $xg $yb
                rect [expr {$xg - 50}] [expr {$yb - 50}] [expr {$xg + 50}] [expr {$yb + 50}] metal3
                via3 $xg $yb
                bustap $ng $xg $yb
            } else {
                stub $ng metal2 $xg $ylow
            }
            # body: the ring's bottom side on metal 1, out to a via right of the ring
            set xb [expr {[lindex $e 2] + $ox + 90}]
            set y1 [expr {[lindex $rb 1] - 6 + $oy}]; set y2 [expr {[lindex $rb 3] + 6 + $oy}]
            rect [expr {[cx $rb] + $ox}] $y1 [expr {$xb + 36}] $y2 metal1
            via1 $xb [expr {($y1 + $y2) / 2}]
            stub $nb metal2 $xb [expr {($y1 + $y2) / 2}]
        }
        res {
            lassign $nets n1 n2 nb
            # a supply or control net takes the bottom end (the long stub), the other the top
            global LOW_END_NETS
            if {[lsearch -exact $LOW_END_NETS $n1] >= 0 && [lsearch -exact $LOW_END_NETS $n2] < 0} {
                lassign [list $n2 $n1] n1 n2
            }
            set ends {}
            foreach pc [dict get $g xpolycontact] {
                set vx1 1e9; set vy1 1e9; set vx2 -1e9; set vy2 -1e9
                foreach r [dict get $g viali] {
                    if {[lindex $r 0] >= [lindex $pc 0] && [lindex $r 2] <= [lindex $pc 2] &&
                        [lindex $r 1] >= [lindex $pc 1] && [lindex $r 3] <= [lindex $pc 3]} {
                        set vx1 [expr {min($vx1,[lindex $r 0])}]; set vy1 [expr {min($vy1,[lindex $r 1])}]
                        set vx2 [expr {max($vx2,[lindex $r 2])}]; set vy2 [expr {max($vy2,[lindex $r 3])}]
                    }
                }
                lappend ends [list [expr {int($vx1)}] [expr {int($vy1)}] [expr {int($vx2)}] [expr {int($vy2)}]]
            }
            set ends [lsort -integer -index 1 $ends]
            lassign $ends eb et
            # top end: straight up
            set x [expr {[cx $et] + $ox}]; set yy [expr {[cy $et] + $oy}]
            via1 $x $yy
            stub $n1 metal2 $x $yy
            # bottom end: a jog on metal 2 to the right of the ring, then up
            set x [expr {[cx $eb] + $ox}]; set yy [expr {[cy $eb] + $oy}]
            via1 $x $yy
            set xr2 [expr {[lindex $e 2] + $ox + 90}]
            rect $x [expr {$yy - 26}] [expr {$xr2 + 26}] [expr {$yy + 26}] metal2
            stub $n2 metal2 $xr2 $yy
            # body: the ring's bottom side, out to a via left of the ring
            set rb {}; set rby 1e9
            foreach r [dict get $g psubdiffcont] { if {[lindex $r 1] < $rby} { set rby [lindex $r 1]; set rb $r } }
            set xl [expr {[lindex $e 0] + $ox - 90}]
            set y1 [expr {[lindex $rb 1] - 6 + $oy}]; set y2 [expr {[lindex $rb 3] + 6 + $oy}]
            rect [expr {$xl - 36}] $y1 [expr {[cx $rb] + $ox}] $y2 metal1
            via1 $xl [expr {($y1 + $y2) / 2}]
            stub $nb metal2 $xl [expr {($y1 + $y2) / 2}]
        }
        cap {
            # top plate (first node) on metal 4 over the MIM; bottom plate by the kit's via3 strip
            lassign $nets ntop nbot
            global TANK_NETS
            set mc [lindex [dict get $g mimcapcontact] 0]
            set vx1 1e9; set vy1 1e9; set vx2 -1e9; set vy2 -1e9
            foreach r [dict get $g via3] {
                set vx1 [expr {min($vx1,[lindex $r 0])}]; set vx2 [expr {max($vx2,[lindex $r 2])}]
                set vy1 [expr {min($vy1,[lindex $r 1])}]; set vy2 [expr {max($vy2,[lindex $r 3])}]
            }
            if {[lsearch -exact $TANK_NETS $ntop] >= 0 && [lsearch -exact $TANK_NETS $nbot] >= 0} {
                # a tank MIM (a half of Cp): its plates drop on metal 5 to the tank buses (tank
                # joins), never to the tracks
                global TANKCAPS
                lappend TANKCAPS [dict create inst $inst ox $ox oy $oy mc $mc ntop $ntop nbot $nbot \
                    strip [list [expr {int($vx1) - 16}] [expr {int($vy1) - 16}] [expr {int($vx2) + 16}] [expr {int($vy2) + 16}]] \
                    e $e]
            } else {
                stub $ntop metal4 [expr {[cx $mc] + $ox}] [expr {[cy $mc] + $oy}]
                stub $nbot metal4 [expr {int(($vx1 + $vx2) / 2) + $ox}] [expr {int(($vy1 + $vy2) / 2) + $oy}]
            }
        }
    }
    return [list $xr $ytop]
}

# ---- the cell -------------------------------------------------------------------------------
foreach f [glob -nocomplain *.mag] { file delete $f }
snap internal
load core
box values 0 0 0 0

# draw the devices of one row from x = 0 at height y; return its top
proc draw_row {items y} {
    global GAP TANK_W TANK_NETS
    # the widest finger of the row's tank devices: the others are centred on its centre line
    set TANK_W 0
    foreach it $items {
        if {[string match "SPACE:*" $it]} continue
        lassign [item_dev $it] inst d nf nets
        if {[dict get $d kind] in {nmos pmos} && ([lindex $nets 0] in $TANK_NETS || [lindex $nets 2] in $TANK_NETS)} {
            set TANK_W [expr {max($TANK_W, [U [dict get $d w]])}]
        }
    }
    # a row with a tub (an isolated p-well) is raised by the tub's ring around the devices
    set hastub 0
    foreach it $items {
        if {[string match "SPACE:*" $it]} continue
        lassign [item_dev $it] inst d nf nets
        if {[dict get $d kind] eq "nmos" && [lindex $nets 3] ne "VSS"} { set hastub 1 }
    }
    global TUBS TUB_IN TUB_RING TUB_DNW TUB_DNW_SPACE PREV_TOP
    # its deep n-wells keep 4.5 um from the row below (its n-wells; nwell.7): the tubs reach
    # into the channel below as far as that allows (wells and li only; the tracks are metal 3)
    if {$hastub} {
        set y [expr {max($y, $PREV_TOP + [U 4.5] + [tub_out] - [U $TUB_RING] + [U $TUB_DNW])}]
    }
    # a row with PMOS keeps its n-wells 4.5 um from the deep n-wells of the rows below
    global DNW_TOP
    foreach it $items {
        if {[string match "SPACE:*" $it]} continue
        lassign [item_dev $it] inst d nf nets
        if {[dict get $d kind] eq "pmos"} {
            if {$hastub} { error "$inst: a PMOS in a row with an isolated p-well" }
            set y [expr {max($y, $DNW_TOP + [U 4.5])}]
            break
        }
    }
    set x 0
    set ytop $y
    set prevtub 0
    foreach it $items {
        # SPACE:um: an empty stretch (it balances a row about its axis)
        if {[string match "SPACE:*" $it]} {
            set x [expr {$x + [U [string range $it 6 end]]}]
            set prevtub 0
            continue
        }
        foreach u [item_units $it] {
            lassign $u inst d nf nets
            set tub [expr {[dict get $d kind] eq "nmos" && [lindex $nets 3] ne "VSS"}]
            if {$tub && $prevtub} {
                # the previous device's tub: share its ring
                set x [expr {$x - [U $GAP] - 2 * [U $TUB_RING]}]
            } elseif {$tub && [llength $TUBS]} {
                # an earlier tub of the row: deep n-wells 6.3 um apart
                set dx2 [expr {[lindex $TUBS end 2] + [tub_out] - [U $TUB_RING] + [U $TUB_DNW]}]
                set x [expr {max($x, $dx2 + [U $TUB_DNW_SPACE] - [U $TUB_RING] + [U $TUB_DNW])}]
            }
            lassign [draw_device $inst $d $nf $nets $x $y] xr yt
            global PLACED
            lappend PLACED [list $inst $x $y $xr $yt]
            set x [expr {$xr + [U $GAP]}]
            set ytop [expr {max($ytop, $yt)}]
            set prevtub $tub
        }
    }
    # the tubs' rings, all to the height of the row's tallest tubbed device
    if {[llength $TUBS]} {
        set ty1 1e9; set ty2 -1e9
        foreach t $TUBS {
            set ty1 [expr {min($ty1, [lindex $t 1])}]; set ty2 [expr {max($ty2, [lindex $t 3])}]
        }
        foreach t $TUBS {
            set ytop [expr {max($ytop, [draw_tub [lindex $t 0] $ty1 [lindex $t 2] $ty2])}]
        }
        set DNW_TOP [expr {$ty2 + [U $TUB_IN] + [U $TUB_DNW]}]
    }
    set TUBS {}
    return $ytop
}
# a resistor longer than RES_SEG: equal straight pieces in series (LVS merges them)
proc item_units {it} {
    global RES_SEG
    if {[string match "SPACE:*" $it]} { return {} }
    lassign [item_dev $it] inst d nf nets
    if {[dict get $d kind] ne "res" || [dict get $d l] <= $RES_SEG} {
        return [list [list $inst $d $nf $nets]]
    }
    set n [expr {int(ceil([dict get $d l] / $RES_SEG))}]
    dict set d l [expr {[dict get $d l] / $n}]
    lassign $nets n1 n2 nb
    set units {}
    for {set k 1} {$k <= $n} {incr k} {
        set a [expr {$k == 1 ? $n1 : "${inst}_s[expr {$k - 1}]"}]
        set b [expr {$k == $n ? $n2 : "${inst}_s$k"}]
        lappend units [list "${inst}_$k" $d 1 [list $a $b $nb]]
    }
    return $units
}
# an item of the table: instance name, device, fingers, nets
proc item_dev {it} {
    global DEVS NUNITS NCELL DUMMY_NF
    if {[string match "DUM:*" $it]} {
        set ref [string range $it 4 end]
        set d $DEVS($ref)
        set nb [lindex [dict get $d nets] 3]
        return [list "DUM[incr NCELL]_[string map {. _} $ref]" $d $DUMMY_NF [list $nb $nb $nb $nb]]
    }
    set parts [split $it /]
    set base [lindex $parts 0]
    set d $DEVS($base)
    set nf [dict get $d nf]
    if {[llength $parts] == 2} {
        # unit k of n: nf / n fingers, one more for the first nf % n units
        set n $NUNITS($base); set k [lindex $parts 1]
        set nf [expr {$nf / $n + ($k <= $nf % $n ? 1 : 0)}]
    }
    return [list [string map {. _ / _} $it] $d $nf [dict get $d nets]]
}

# half width (internal units) of a net's track or spine column
proc half_w {net what} {
    global WIDE_NETS TRACK_W SPINE_W TRACK_W_WIDE SPINE_W_WIDE SEC_NETS TRACK_W_SEC SPINE_W_SEC
    set wide [expr {[lsearch -exact $WIDE_NETS $net] >= 0}]
    if {$what eq "track"} { set w [expr {$wide ? $TRACK_W_WIDE : $TRACK_W}] } \
    else { set w [expr {$wide ? $SPINE_W_WIDE : $SPINE_W}] }
    if {[lsearch -exact $SEC_NETS $net] >= 0} {
        set w [expr {$what eq "track" ? $TRACK_W_SEC : $SPINE_W_SEC}]
    }
    return [expr {[U $w] / 2}]
}
# the number of cuts of a via3 array over a crossing of half sizes hx hy
proc via3_count {hx hy} {
    set nx [expr {max(1, int(($hx * 2 - 84) / 120) + 1)}]
    set ny [expr {max(1, int(($hy * 2 - 64) / 120) + 1)}]
    return [expr {$nx * $ny}]
}
# via3 array over the crossing of a track and a spine column
proc via3_array {x y hx hy} {
    set nx [expr {max(1, int(($hx * 2 - 84) / 120) + 1)}]
    set ny [expr {max(1, int(($hy * 2 - 64) / 120) + 1)}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via3 [expr {int(round($x + ($i - ($nx - 1) / 2.0) * 120))}] [expr {int(round($y + ($j - ($ny - 1) / 2.0) * 120))}]
        }
    }
}

set CHANNELS {}   ;# per channel, a list of {ytrack net xmin xmax}
set PREV_TOP -1e9 ;# the top of the row below (a tub keeps its distance)
set DNW_TOP -1e9  ;# the top of the highest deep n-well so far (PMOS rows keep theirs)
set rowlist [dict keys $ROWS]
set y 0
for {set r 0} {$r < [llength $rowlist]} {incr r} {
    set row [lindex $rowlist $r]
    if {[lsearch -exact $DOWN_ROWS $row] >= 0} continue
    set STUBS {}
    set ytop [draw_row [dict get $ROWS $row] $y]
    set PREV_TOP $ytop
    set next [lindex $rowlist [expr {$r + 1}]]
    set down [expr {$next ne "" && [lsearch -exact $DOWN_ROWS $next] >= 0}]
    # the channel above the row: one metal-3 track per net, the tank nets first (shortest
    # stubs), then in order of first appearance from the spine side
    set nets {}
    # the tank nets take turns on the lowest track, channel by channel, to balance TP and TN
    set first $FIRST_NETS
    if {[llength $CHANNELS] % 2} { set first [lreverse $first] }
    foreach n $first {
        if {[lsearch -exact -index 0 $STUBS $n] >= 0} { lappend nets $n }
    }
    foreach s [lsort -integer -index 2 $STUBS] {
        set n [lindex $s 0]
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    if {$down} {
        foreach it [dict get $ROWS $next] {
            foreach u [item_units $it] {
                foreach n [lindex $u 3] {
                    if {[lsearch -exact $TANK_NETS $n] >= 0} continue
                    if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
                }
            }
        }
    }
    array unset YT
    set yb [expr {$ytop + [U $CH_MARGIN_LOW]}]
    foreach n $nets {
        set h [half_w $n track]
        # SPREAD_NETS keep SPREAD_SPACE from their neighbours
        set sp [expr {[lsearch -exact $SPREAD_NETS $n] >= 0 ? [U $SPREAD_SPACE] : [U $TRACK_SPACE]}]
        if {$n ne [lindex $nets 0]} { set yb [expr {$yb - [U $TRACK_SPACE] + max($sp, $prevsp)}] }
        set YT($n) [expr {$yb + $h}]
        set yb [expr {$YT($n) + $h + [U $TRACK_SPACE]}]
        set prevsp $sp
    }
    set y [expr {$yb - [U $TRACK_SPACE] + [U $CH_MARGIN]}]
    # a row that comes down: drawn above the channel, its terminals fall to the tracks
    set ROWBASE $y
    if {$down} {
        set PREV_TOP [draw_row [dict get $ROWS $next] $y]
        set y [expr {$PREV_TOP + [U $CH_MARGIN]}]
    }
    set chan {}
    foreach n $nets {
        set yt $YT($n)
        set xa 1e9; set xb -1e9
        foreach s $STUBS {
            lassign $s sn layer sx sy
            if {$sn ne $n} continue
            set xa [expr {min($xa, $sx)}]; set xb [expr {max($xb, $sx)}]
            if {$layer eq "metal2"} {
                rect [expr {$sx - 20}] $sy [expr {$sx + 20}] $yt metal2
                via2 $sx $yt
            } elseif {[lsearch -exact $SEC_NETS $n] >= 0} {
                # a secondary stub: STUB_W_SEC wide from under its track to 0.5 um below the MIM
                # row (0.4 um from a MIM's plate metal, met4.5b), 1.0 um wide on to 0.45 um into
                # the row (into the plate's or the strip's metal 4), joined to the track by a via3
                # array (a single via3 is 3.4 Ohm); the 0.4 um stub to the terminal as the others
                set hs [expr {[U $STUB_W_SEC] / 2}]
                set ht [half_w $n track]
                set yw [expr {$ROWBASE - [U 0.5]}]
                rect [expr {$sx - 40}] $sy [expr {$sx + 40}] $yt metal4
                rect [expr {$sx - $hs}] [expr {$yt - $ht}] [expr {$sx + $hs}] $yw metal4
                rect [expr {$sx - 100}] $yw [expr {$sx + 100}] [expr {$ROWBASE + [U 0.45]}] metal4
                via3_array $sx $yt $hs $ht
                set SECSTUB($n) [expr {max([info exists SECSTUB($n)] ? $SECSTUB($n) : 0, $yw - $yt)}]
                set SECVIAS($n) [via3_count $hs $ht]
            } else {
                rect [expr {$sx - 40}] $sy [expr {$sx + 40}] $yt metal4
                via3 $sx $yt
            }
        }
        lappend chan [list $yt $n [expr {int($xa)}] [expr {int($xb)}]]
    }
    lappend CHANNELS $chan
}
set YTOP $y

# ---- spine: nets in more than one channel, and every port ----------------------------------
array set NCH {}
foreach chan $CHANNELS {
    foreach t $chan { set n [lindex $t 1]; incr NCH($n) }
}
set spine {}
foreach n [lsort [array names NCH]] {
    if {$NCH($n) > 1 || [lsearch -exact $PORTS $n] >= 0} {
        if {[lsearch -exact $EDGE_PORTS $n] < 0} { lappend spine $n }
    }
}
foreach n $EDGE_PORTS { if {[info exists NCH($n)]} { lappend spine $n } }
foreach p $PORTS {
    if {![info exists NCH($p)] && [lsearch -exact $TANK_NETS $p] < 0} { error "port $p has no terminal in the drawn core" }
}
# the spine lies left of the rows, the edge ports outermost
array set COLX {}
set i 0
set xs [expr {-[U 2.0]}]
set prevsp 0
foreach n $spine {
    set h [half_w $n spine]
    set sp [expr {[lsearch -exact $SPREAD_NETS $n] >= 0 ? [U $SPREAD_SPACE] : [U $SPINE_SPACE]}]
    if {$n ne [lindex $spine 0]} { set xs [expr {$xs + [U $SPINE_SPACE] - max($sp, $prevsp)}] }
    set COLX($n) [expr {$xs - $h}]
    set xs [expr {$COLX($n) - $h - [U $SPINE_SPACE]}]
    set prevsp $sp
}

# tracks: to the spine column, or between their own stubs
array set YLO {}; array set YHI {}
foreach chan $CHANNELS {
    foreach t $chan {
        lassign $t yt n xa xb
        if {[info exists COLX($n)]} {
            set xa [expr {min($xa, $COLX($n) - [half_w $n spine] + 40)}]
            via3_array $COLX($n) $yt [half_w $n spine] [half_w $n track]
            if {![info exists YLO($n)]} { set YLO($n) $yt; set YHI($n) $yt }
            set YLO($n) [expr {min($YLO($n), $yt)}]; set YHI($n) [expr {max($YHI($n), $yt)}]
        }
        set h [half_w $n track]
        # a secondary track reaches past its last stub's via array
        set e [expr {[lsearch -exact $SEC_NETS $n] >= 0 ? max(40, [U $STUB_W_SEC] / 2) : 40}]
        rect [expr {$xa - 40}] [expr {$yt - $h}] [expr {$xb + $e}] [expr {$yt + $h}] metal3
        if {[lsearch -exact $SEC_NETS $n] >= 0} {
            puts "core.tcl: $n track [expr {($xb - $xa) / 200.0}] um long, [expr {2 * $h / 200.0}] um wide; stubs $STUB_W_SEC um wide for [expr {$SECSTUB($n) / 200.0}] um from the track's centre, 1.0 um wide for 0.95 um into the MIM row, $SECVIAS($n) via3 cuts each"
        }
    }
}
foreach n $spine {
    set x $COLX($n)
    # a port's column is labelled along its length (at least 2 um of metal 4)
    set yh [expr {max($YHI($n), $YLO($n) + 400)}]
    set h [half_w $n spine]
    set t [half_w $n track]
    rect [expr {$x - $h}] [expr {$YLO($n) - $t}] [expr {$x + $h}] [expr {$yh + $t}] metal4
    if {[lsearch -exact $PORTS $n] >= 0} {
        box values [expr {$x - $h}] [expr {$YLO($n) - $t}] [expr {$x + $h}] [expr {$yh + $t}]
        label $n c metal4
    }
}

# ---- tank buses and joins -------------------------------------------------------------------
proc via4 {x y} {
    rect [expr {$x-118}] [expr {$y-118}] [expr {$x+118}] [expr {$y+118}] via4
    rect [expr {$x-118}] [expr {$y-118}] [expr {$x+118}] [expr {$y+118}] metal4
    rect [expr {$x-160}] [expr {$y-160}] [expr {$x+160}] [expr {$y+160}] metal5
}
# the placed units, for the picture's block names (layout/png.py) and the centroids
set f [open [file join $OUT core_blocks.txt] w]
foreach p $PLACED {
    lassign $p inst x1 y1 x2 y2
    puts $f "$inst [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]"
}
close $f
# centroids of the split pairs against the cross pairs' axis (x, um)
proc centroid {pat} {
    global PLACED
    set sum 0.0; set n 0
    foreach p $PLACED {
        if {[string match $pat [lindex $p 0]]} {
            set sum [expr {$sum + ([lindex $p 1] + [lindex $p 3]) / 400.0}]; incr n
        }
    }
    return [expr {$n ? $sum / $n : "nan"}]
}
foreach {what pats} {NMOS {Xneg_XMN* Xinj_XMNA_* Xinj_XMNB_*} PMOS {Xneg_XMP* Xinj_XMPA_* Xinj_XMPB_*}} {
    set axis [centroid [lindex $pats 0]]
    puts [format "core.tcl: %s centroids, x from the cross pairs' axis (%.2f um): A %+.2f um, B %+.2f um" \
        $what $axis [expr {[centroid [lindex $pats 1]] - $axis}] [expr {[centroid [lindex $pats 2]] - $axis}]]
}

# The tank MIMs (Cp's anti-parallel halves, in a MIM row above the core NMOS row): a top plate
# reaches a via4 pad left of its MIM on metal 4 (no via4 on the top plate: a via may not partly
# overlap a subcell's contact), a bottom plate one right of the kit's via3 strip (overlapping
# the strip's metal 4 right of its via3, not the via3). From each pad a metal-5 column of its
# net falls across the rows below to the lowest bus of that net, with a via4 on every bus of
# the net it crosses: the columns are the joins of the tank rows, two per tank net, one from
# each half, so TP and TN are joined alike (R20).
if {[llength $TANKCAPS] == 0} { error "no MIM between TP and TN (Cp) in the table" }
set hj [expr {[U $JOIN_W] / 2}]
set hb [expr {[U $BUS_W] / 2}]
set COLS {}
foreach c $TANKCAPS {
    dict with c {
        set xl [expr {[lindex $e 0] + $ox - 118 - 40}]
        set yl [expr {[cy $mc] + $oy}]
        rect [expr {$xl - 118}] [expr {$yl - 118}] [expr {[lindex $mc 0] + $ox + 20}] [expr {$yl + 118}] metal4
        lassign $strip s1 s2 s3 s4
        set xr [expr {$s3 - 16 + $ox + 118}]
        set yr [expr {$s2 + $oy + 118}]
        rect [expr {$xr - 118}] [expr {$yr - 118}] [expr {$xr + 118}] [expr {$yr + 118}] metal4
        lappend COLS [list $ntop $xl $yl] [list $nbot $xr $yr]
    }
}
foreach n $TANK_NETS {
    array unset BX1; array unset BX2
    foreach t [lsearch -all -inline -exact -index 0 $BUSTAP $n] {
        lassign $t - x y
        if {![info exists BX1($y)]} { set BX1($y) $x; set BX2($y) $x }
        set BX1($y) [expr {min($BX1($y), $x)}]; set BX2($y) [expr {max($BX2($y), $x)}]
    }
    if {[array size BX1] == 0} { error "tank net $n has no bus" }
    set ylow [tcl::mathfunc::min {*}[array names BX1]]
    set len 0
    set labelled 0
    foreach col [lsearch -all -inline -exact -index 0 $COLS $n] {
        lassign $col - xj yj
        foreach y [array names BX1] {
            if {$y > $yj} { error "tank net $n: a bus above its MIM's pad" }
            set BX1($y) [expr {min($BX1($y), $xj)}]; set BX2($y) [expr {max($BX2($y), $xj)}]
            via4 $xj $y
        }
        via4 $xj $yj
        rect [expr {$xj - $hj}] [expr {$ylow - 160}] [expr {$xj + $hj}] [expr {$yj + 160}] metal5
        set len [expr {$len + $yj - $ylow}]
        if {!$labelled} {
            box values [expr {$xj - $hj}] [expr {$ylow - 160}] [expr {$xj + $hj}] [expr {$yj + 160}]
            label $n c metal5
            set labelled 1
        }
        puts "core.tcl: $n column at x = [expr {$xj / 200.0}] um"
    }
    foreach y [lsort -integer [array names BX1]] {
        rect [expr {$BX1($y) - 40}] [expr {$y - $hb}] [expr {$BX2($y) + 40}] [expr {$y + $hb}] metal4
        set BUSLEN($n,$y) [expr {($BX2($y) - $BX1($y)) / 200.0}]
        puts "core.tcl: $n bus at y = [expr {$y / 200.0}] um, $BUSLEN($n,$y) um long, x [expr {$BX1($y) / 200.0}] to [expr {$BX2($y) / 200.0}]"
    }
    puts "core.tcl: $n join [expr {$len / 200.0}] um on metal 5"
}

# ---- write ------------------------------------------------------------------------------------
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "core.tcl: core [expr {($bx2 - $bx1) / 200.0}] x [expr {($by2 - $by1) / 200.0}] um, [llength $DEVORDER] devices"
writeall force
cif ostyle gdsii
gds write [file join $OUT core.gds]
# Magic's full rules, for the log (signoff runs its own DRC on the GDS). Checked after the GDS
# is written: the DRC style switches the CIF output style.
drc style drc(full)
drc check
drc catchup
puts "core.tcl: Magic DRC (full) errors: [drc list count total]"
quit -noprompt
