# flow/report.tcl: reads the routed design of the ORFS run and prints what flow/run.sh judges.
# OpenROAD, one session a job (environment):
#   REPORT_JOB=checks   routing DRC (the detailed router's report and log), antenna check,
#                       supply pins, the kept delay chain; writes the routed CDL (kit masters)
#   REPORT_JOB=timing   one Liberty corner (REPORT_CORNER, REPORT_LIB): the routed netlist with
#                       its SPEF and flow/constraint.sdc (5 % derate), worst setup and hold slack
# Every figure is printed as "report: NAME = VALUE"; anything unread stops with an error.
set res  $::env(REPORT_RESULTS)
set job  $::env(REPORT_JOB)
read_db $res/6_final.odb
set block [ord::get_db_block]

if { $job == "timing" } {
  read_liberty $::env(REPORT_LIB)
  read_spef $res/6_final.spef
  read_sdc $::env(REPORT_SDC)
  set corner $::env(REPORT_CORNER)
  set setup [sta::worst_slack_cmd max]
  set hold  [sta::worst_slack_cmd min]
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  # worst_slack_cmd gives seconds
  puts [format "report: setup_%s_ns = %.4f" $corner [expr { $setup * 1e9 }]]
  puts [format "report: hold_%s_ns = %.4f" $corner [expr { $hold * 1e9 }]]
  exit
}

# ---- checks ------------------------------------------------------------------------------
# Routing DRC: the detailed router's last count (log) and its report's entries must agree.
set log [open $::env(REPORT_ROUTE_LOG)]
set n_log -1
while { [gets $log line] >= 0 } {
  if { [regexp {Number of violations = ([0-9]+)} $line -> n] } { set n_log $n }
}
close $log
if { $n_log < 0 } { error "no 'Number of violations' in $::env(REPORT_ROUTE_LOG)" }
set rpt [open $::env(REPORT_DRC_RPT)]
set n_rpt 0
while { [gets $rpt line] >= 0 } {
  if { [regexp -nocase {^\s*violation type:} $line] } { incr n_rpt }
}
close $rpt
if { $n_rpt != $n_log } { error "DRC: report holds $n_rpt violations, router log $n_log" }
puts "report: drc = $n_rpt"

# Antennas on the routed design.
set ant [check_antennas]
if { ![string is integer -strict $ant] } { error "check_antennas returned '$ant'" }
puts "report: antenna_nets = $ant"

# Every cell's supply pins on VDD / VSS.
set open_supply 0
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    set t [[$it getMTerm] getSigType]
    if { $t == "POWER" || $t == "GROUND" } {
      set net [$it getNet]
      set want [expr { $t == "POWER" ? "VDD" : "VSS" }]
      if { $net == "NULL" || [$net getName] != $want } {
        incr open_supply
        puts "supply pin [$inst getName]/[[$it getMTerm] getName] not on $want"
      }
    }
  }
}
puts "report: open_supply_pins = $open_supply"

# The delay chain as synthesised: nine clkdlybuf4s50_1 in series from EN to the one-shot's
# gate, each net between them with one driver and one load, and buf_8 driving BOOST alone.
set n_dly 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "sky130_fd_sc_hd__clkdlybuf4s50_1" } {
    incr n_dly
    set x [$inst findITerm X]
    if { [llength [[$x getNet] getITerms]] != 2 } {
      error "chain: [$inst getName]/X drives [expr [llength [[$x getNet] getITerms]] - 1] pins"
    }
  }
}
set boost [$block findNet BOOST]
set drv ""
foreach it [$boost getITerms] {
  if { [$it isOutputSignal] } { set drv [[[$it getInst] getMaster] getName] }
}
puts "report: chain_cells = $n_dly"
puts "report: boost_driver = $drv"

# The routed netlist as kit cells (write_cdl with the kit's cell CDL), for the CDL question.
write_cdl -masters $::env(REPORT_KIT_CDL) $::env(REPORT_CDL)
puts "report: cdl_written = 1"
exit
