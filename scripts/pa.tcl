# Runs the whole amplifier from enable at one corner and prints it beside the design map.
package require json

proc fail {message} {
    puts stderr "make pa: $message"
    exit 1
}

lassign $argv corner temp
if {$corner eq "" || $temp eq ""} {
    fail "usage: tclsh scripts/pa.tcl CORNER TEMP"
}
if {![string is double -strict $temp]} {
    fail "TEMP must be a number, got '$temp'"
}

# CORNER NAME
# A process letter picks the locked corner with that process nearest in temperature.
switch -- $corner {
    tt - ss_cold - ff_hot - ff_cold {set signoff_corner $corner}
    ss {set signoff_corner ss_cold}
    ff {set signoff_corner [expr {$temp < 30 ? "ff_cold" : "ff_hot"}]}
    default {fail "unknown corner '$corner' (tt, ss, ff, ss_cold, ff_hot, ff_cold)"}
}

# DESIGN MAP
# The built design is the tt map's chosen point, so its prediction at each corner is read from there.
set map_json build/designmap/tt.json
if {[catch {exec make -s designmap CORNER=tt >@ stdout 2>@ stderr} error]} {
    fail "design map failed: $error"
}
if {![file exists $map_json]} {
    fail "design map wrote no $map_json"
}
set handle [open $map_json]
set map [json::json2dict [read $handle]]
close $handle
if {![dict exists $map stress $signoff_corner cal]} {
    fail "design map has no calibrated point at $signoff_corner"
}
set predicted_at [dict get $map stress $signoff_corner cal]
set predicted [dict create \
    pout_dbm [dict get $predicted_at pout_dbm] \
    eta_pct [dict get $predicted_at eta_pct] \
    vds_peak [dict get $predicted_at vds_peak] \
    vgd_peak [dict get $predicted_at vgd_peak]]
if {$signoff_corner eq "tt"} {
    dict set predicted h2_dbc [dict get $map chosen h2_dbc]
    dict set predicted h3_dbc [dict get $map chosen h3_dbc]
}

# WHOLE BENCH
set command [list signoff sim signoff/adamant_wren.toml whole --corner $signoff_corner --at temp=$temp]
puts "running: $command"
if {[catch {exec {*}$command 2>@1} output]} {
    puts $output
    fail "whole bench failed"
}
puts $output

set values build/signoff/adamant_wren.sim.whole/spec/values.csv
if {![file exists $values]} {
    fail "no $values"
}
set handle [open $values]
gets $handle header
if {$header ne "row,where,value,unit,netlist"} {
    fail "unexpected header in $values: $header"
}
set measured [dict create]
while {[gets $handle line] >= 0} {
    if {$line eq ""} continue
    lassign [split $line ,] row where value unit netlist
    dict set measured $row [list $value $unit $netlist]
}
close $handle

# REPORT
# The final code is printed by the deck and judged only through the code margin row.
if {![regexp {[ ,]code=([0-9]+)[,\s]} $output -> final_code]} {
    fail "the whole bench printed no final code"
}
dict set measured final_code [list $final_code "" schematic]
set rows {
    final_code   "final code"             code       ""
    code_margin  "code margin"            ""         codes
    pout_cal     "output power"           pout_dbm   dBm
    pout_quantised "worst landing"        ""         dB
    efficiency   "efficiency"             eta_pct    %
    h2           "second harmonic"        h2_dbc     dBc
    h3           "third harmonic"         h3_dbc     dBc
    vds_peak     "peak drain-source"      vds_peak   V
    vgd_peak     "peak drain-gate"        vgd_peak   V
    t_cal        "enable to final code"   ""         ns
    supply_power "total supply power"     ""         mW
}
puts ""
puts [format "%-22s %14s %14s  %s" "figure at $signoff_corner, ${temp} C" "schematic" "design map" unit]
foreach {row label key unit} $rows {
    if {[dict exists $measured $row]} {
        set value [lindex [dict get $measured $row] 0]
    } else {
        set value "not run"
    }
    set prediction [expr {$key ne "" && [dict exists $predicted $key] ? [format %.2f [dict get $predicted $key]] : "-"}]
    puts [format "%-22s %14s %14s  %s" $label $value $prediction $unit]
}
puts ""
puts "Figures in the schematic column come from the schematic (transistor-level, no layout) in ngspice;"
puts "the design map column is the tt map's prediction for the built sizes at this corner's calibrated bias"
puts "(sine gate drive, driver power estimated as 1.5 Cgg VDD^2 f0)."
