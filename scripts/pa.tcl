# Runs the whole amplifier from enable at one corner and prints it beside the design map.
package require json

proc fail {message} {
    puts stderr "make pa: $message"
    exit 1
}

set usage "usage: tclsh scripts/pa.tcl CORNER TEMP ?--layout? ?--config FILE?"
set layout 0
set config signoff/adamant_wren.toml
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --layout {set layout 1}
        --config {
            incr index
            if {$index >= [llength $argv]} {fail $usage}
            set config [lindex $argv $index]
        }
        default {lappend positional $word}
    }
}
lassign $positional corner temp
if {$corner eq "" || $temp eq "" || [llength $positional] != 2} {
    fail $usage
}
if {![string is double -strict $temp]} {
    fail "TEMP must be a number, got '$temp'"
}

# CORNER NAME
# A process letter picks the locked corner with that process nearest in temperature.
switch -- $corner {
    tt - ss_cold - ff_hot - ff_cold - ff_cold_hi18 {set signoff_corner $corner}
    ss {set signoff_corner ss_cold}
    ff {set signoff_corner [expr {$temp < 30 ? "ff_cold" : "ff_hot"}]}
    default {fail "unknown corner '$corner' (tt, ss, ff, ss_cold, ff_hot, ff_cold, ff_cold_hi18)"}
}

# DESIGN MAP
# Both predictions come from the tt map: its own chosen point, and the built stage with the
# driver bench's drive, each at this corner's calibrated bias. When the map finds no point that
# meets its rules it still writes the built stage, and the bench runs on.
set map_json build/designmap/tt.json
file delete -force $map_json
set map_failed [catch {exec make -s designmap CORNER=tt >@ stdout 2>@ stderr} error]
if {![file exists $map_json]} {
    fail "design map failed: $error"
}
set handle [open $map_json]
set map [json::json2dict [read $handle]]
close $handle
if {$map_failed && ![dict exists $map search_failure]} {
    fail "design map failed: $error"
}

proc prediction {results corner} {
    if {![dict exists $results $corner cal]} {
        fail "design map has no calibrated point at $corner"
    }
    set cal [dict get $results $corner cal]
    set values [dict create]
    foreach key {pout_dbm eta_pct vds_peak vgd_peak h2_dbc h3_dbc} {
        if {[dict exists $cal $key]} {dict set values $key [dict get $cal $key]}
    }
    return $values
}

set predictions {}
if {[dict exists $map search_failure]} {
    puts "make pa: the design map has no chosen point, so only the built stage is predicted"
    lappend predictions "design map" [dict create]
} else {
    lappend predictions "design map" [prediction [dict get $map stress] $signoff_corner]
}
if {![dict exists $map built]} {
    fail "design map wrote no built stage in $map_json"
}
lappend predictions "built stage" [prediction [dict get $map built stress] $signoff_corner]

# WHOLE BENCH
# With --layout the bench runs twice: as the configuration gives pa_core (its extraction once
# the configuration names its layout) and with --schematic.
proc run_whole {config corner temp out schematic} {
    set command [list signoff sim $config whole --corner $corner --at temp=$temp --out $out]
    if {$schematic} {lappend command --schematic}
    puts "running: $command"
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        fail "whole bench failed"
    }
    puts $output

    set values $out/spec/values.csv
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

    # The final code is printed by the deck and judged only through the code margin row.
    if {![regexp {[ ,]code=([0-9]+)[,\s]} $output -> final_code]} {
        fail "the whole bench printed no final code"
    }
    dict set measured final_code [list $final_code "" ""]
    if {![regexp {[ ,]rf_in_drive_mw=([-0-9.eE+]+)[,\s]} $output -> drive]} {
        fail "the whole bench printed no rf_in drive"
    }
    dict set measured rf_in_drive [list $drive mW ""]
    return $measured
}

# signoff keeps the netlist it simulated: pa_core.spice for an extraction, pa_core.schematic.spice
# for the schematic
proc core_netlist {out} {
    if {[file exists $out/netlists/pa_core.spice]} {
        return extracted
    }
    if {[file exists $out/netlists/pa_core.schematic.spice]} {
        return schematic
    }
    fail "no pa_core netlist in $out/netlists"
}

if {$layout} {
    set extracted [run_whole $config $signoff_corner $temp build/layout/whole_extracted 0]
    if {[core_netlist build/layout/whole_extracted] ne "extracted"} {
        fail "$config gives pa_core no layout, so the whole bench ran on its schematic"
    }
    set schematic [run_whole $config $signoff_corner $temp build/layout/whole_schematic 1]
    set columns [list extracted $extracted schematic $schematic]
} else {
    set out build/signoff/adamant_wren.sim.whole
    set measured [run_whole $config $signoff_corner $temp $out 0]
    set columns [list [core_netlist $out] $measured]
}

# REPORT
set rows {
    final_code   "final code"             code       ""
    code_room    "code room"              ""         dB
    rf_in_drive  "rf_in drive"            ""         mW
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
set line [format "%-22s" "figure at $signoff_corner, ${temp} C"]
foreach {name measured} $columns {
    append line [format " %14s" $name]
}
foreach {name predicted} $predictions {
    append line [format " %14s" $name]
}
puts "$line  unit"
foreach {row label key unit} $rows {
    set line [format "%-22s" $label]
    foreach {name measured} $columns {
        set value [expr {[dict exists $measured $row] ? [lindex [dict get $measured $row] 0] : "not run"}]
        append line [format " %14s" $value]
    }
    foreach {name predicted} $predictions {
        set value -
        if {$key ne "" && [dict exists $predicted $key] && [string is double -strict [dict get $predicted $key]]} {
            set number [dict get $predicted $key]
            set value [format %.2f [expr {abs($number) < 0.005 ? 0.0 : $number}]]
        }
        append line [format " %14s" $value]
    }
    puts "$line  $unit"
}
puts ""
puts "The extracted column simulates pa_core as Magic extracted it from build/layout/pa_core.gds"
puts "(devices and wiring capacitance); every other block, and any column named schematic, is"
puts "transistor-level schematic in ngspice. The last two columns are the tt design map's model at"
puts "this corner's calibrated bias, with a sine gate drive and the driver bench's gate swing and"
puts "power at this corner: the design map column for the map's own chosen point, the built stage"
puts "column for M1, Cs and Cp of spice/pa_core.spice with the inductor of spice/inductor_q10.spice."
if {[dict exists $map search_failure]} {
    puts "Design map: [dict get $map search_failure]"
} elseif {[dict exists $map compromise]} {
    puts "Design map: its point is a compromise, with [dict get $map compromise rule]."
    foreach miss [dict get $map compromise misses] {
        set unit [string map {% points} [dict get $miss unit]]
        puts [format "  misses %s at %s by %.3g %s" [dict get $miss rule] [dict get $miss corner] \
            [dict get $miss amount] $unit]
    }
}
