# Runs the FSM around the real-number model over the supply and temperature grid.
set usage "usage: tclsh scripts/sweep.tcl ?--cores N? ?--out DIR? ?--from-csv FILE? ?--fits DIR?"

proc fail {message} {
    puts stderr "make sweep: $message"
    exit 1
}

set cores [exec nproc]
set out build/sweep
set from_csv ""
set fits ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    set value [lindex $argv [incr index]]
    switch -- $word {
        --cores {set cores $value}
        --out {set out $value}
        --from-csv {set from_csv $value}
        --fits {set fits $value}
        default {fail $usage}
    }
    if {$value eq ""} {fail $usage}
}

# GRID
set processes {tt tt_rc_low ss_rc_high ss_rc_low ff_rc_low ff_rc_high}
set vdd_values {0.95 1.0 1.05}
set vdd18_values {1.62 1.98}
set temperatures {-20 27 85}
set params_name model_params.txt

set figures {code clipped t_cal_ns pout_dbm pout_worst_db efficiency_pct h2_dbc h3_dbc supply_mw}
set rows {}
if {$from_csv ne ""} {
    # TABLE FROM AN EARLIER RUN
    set handle [open $from_csv]
    gets $handle
    while {[gets $handle line] >= 0} {
        set row [split $line ,]
        if {[llength $row] != [llength $figures] + 4} {fail "unparsed line in $from_csv: $line"}
        lappend rows $row
    }
    close $handle
    if {![llength $rows]} {fail "no rows in $from_csv"}
} else {
    # FITS
    # Every grid point gets its own block runs and fit, so no parameter is carried between points.
    # --fits takes the fits of an earlier run of this grid in place of new block runs.
    if {$fits ne "" && [file normalize $fits] eq [file normalize $out/fit]} {
        fail "--fits must lie outside --out, which is emptied first"
    }
    file delete -force $out
    file mkdir $out
    if {$fits eq ""} {
        set fits $out/fit
        set command [list signoff sim benches/sweep.toml model_fit -j $cores --samples 0 \
            --corner [join $processes ,] --at vdd=[join $vdd_values ,] \
            --at temp=[join $temperatures ,] --at vdd18=[join $vdd18_values ,] --out $fits]
        if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
            fail "model_fit failed over the grid: $message"
        }
    }

    # FSM AROUND THE MODEL
    set top $out/sweep_tb
    if {[catch {exec iverilog -g2012 -o $top benches/sweep_tb.sv rtl/sar_fsm.sv model/pa_model.sv} message]} {
        fail "cannot compile the sweep bench: $message"
    }

    # A run folder is named PROCESS_NAME_VALUE_NAME_VALUE for the swept conditions. Any other
    # word rejects the folder, because tt_* also globs the folders of tt_rc_low.
    proc conditions {folder process} {
        set words [split [string range $folder [string length ${process}_] end] _]
        set result {}
        if {[llength $words] % 2} {return {}}
        foreach {name value} $words {
            if {$name ni {vdd temp vdd18} || ![string is double -strict $value]} {return {}}
            dict set result $name $value
        }
        return $result
    }

    foreach process $processes {
        foreach vdd $vdd_values {
            foreach vdd18 $vdd18_values {
                foreach temp $temperatures {
                    set match ""
                    foreach candidate [glob -nocomplain -directory $fits/spec/model_fit "${process}_*"] {
                        set conditions [conditions [file tail $candidate] $process]
                        if {[dict size $conditions] == 3 && [dict get $conditions vdd] == $vdd
                                && [dict get $conditions temp] == $temp
                                && [dict get $conditions vdd18] == $vdd18} {
                            if {$match ne ""} {
                                fail "two model_fit runs for one point: $match and $candidate"
                            }
                            set match $candidate
                        }
                    }
                    if {$match eq ""} {
                        fail "no model_fit run for $process, vdd $vdd, vdd18 $vdd18, $temp C under $fits"
                    }
                    set params $match/$params_name
                    if {![file exists $params]} {
                        fail "no parameter file $params"
                    }
                    if {[catch {exec vvp -n $top +model_params=$params} log]} {
                        fail "sweep bench failed at $match: $log"
                    }
                    set row [list $process $vdd $vdd18 $temp]
                    foreach figure $figures {
                        if {![regexp -line "^$figure = (\\S+)\$" $log -> value]} {
                            fail "no $figure in the sweep bench's output at $match"
                        }
                        lappend row $value
                    }
                    lappend rows $row
                }
            }
        }
    }

    set header [concat {process vdd_pa_v vdd18_v temp_c} $figures]
    set csv [open $out/sweep.csv w]
    puts $csv [join $header ,]
    foreach row $rows {puts $csv [join $row ,]}
    close $csv
}

# TABLE

# Each point is held to the binding rows that the model estimates: the landing (not clipped,
# codes 8 to 30, 0 dBm +/- 1 dB, within 1 dB one code step away), efficiency and harmonics.
set met 0
set text {}
foreach row $rows {
    lassign $row process vdd vdd18 temp code clipped t_cal pout worst efficiency h2 h3 supply
    set misses {}
    if {$clipped || $code < 8 || $code > 30 || abs($pout) > 1.0 || $worst > 1.0} {
        lappend misses landing
    }
    if {$efficiency < 20.0} {lappend misses efficiency}
    if {$h2 > -20.0} {lappend misses H2}
    if {$h3 > -20.0} {lappend misses H3}
    if {[llength $misses] == 0} {incr met}
    lappend text [format "   %-10s  %5.2f  %5.2f  %4d  %4d  %7s  %6.2f  %6.2f  %6.1f  %6.1f  %6.1f  %s" \
        $process $vdd $vdd18 $temp $code [expr {$clipped ? "yes" : "no"}] $pout $worst \
        $efficiency $h2 $h3 [expr {[llength $misses] ? "missed: [join $misses {, }]" : "met"}]]
}

set rst [open doc/sweep.rst w]
puts $rst "Calibrated landing over supply and temperature"
puts $rst "=============================================="
puts $rst ""
puts $rst ".. Generated by make sweep (scripts/sweep.tcl); do not edit."
puts $rst ""
puts $rst "Every figure below comes from the real-number model (model/pa_model.sv) with the FSM"
puts $rst "(rtl/sar_fsm.sv) in Icarus, not from transistors. At each point the model's parameters"
puts $rst "were fitted from that point's own block runs (model_fit on the schematic blocks and the"
puts $rst "extracted core). The model's detector trips exactly at 0 dBm, so the threshold error is"
puts $rst "not in these figures. A point is met when its landing (clipped low, code 8 to 30,"
puts $rst "0 dBm +/- 1 dB, within 1 dB one code step away), efficiency (20 % or more) and both"
puts $rst "harmonics (-20 dBc or less) meet the specification's limits. [llength $rows] points,"
puts $rst "$met met, [expr {[llength $rows] - $met}] missed."
puts $rst ""
puts $rst "::"
puts $rst ""
puts $rst "   process     vdd_pa vdd18  temp  code  clipped    dBm   worst    eff%    H2dBc   H3dBc  rows"
foreach line $text {puts $rst $line}
close $rst

puts "make sweep: [llength $rows] points, $met met every row the model estimates; table in doc/sweep.rst"
set table [expr {$from_csv ne "" ? $from_csv : "$out/sweep.csv"}]
if {[catch {exec python3 scripts/plot_sweep.py $table doc/plots/sweep_landing.png} message]} {
    fail "cannot draw the landing plot: $message"
}
