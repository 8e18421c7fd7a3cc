proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set usage "usage: tclsh benches/logic.tcl ?--model FILE? ?--params DIR? ?--work DIR?"
set model model/pa_model.sv
set params model/params
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
foreach {option value} $argv {
    if {$value eq ""} {fail $usage}
    switch -- $option {
        --model {set model $value}
        --params {set params $value}
        --work {set work $value}
        default {fail $usage}
    }
}

# CASES
# Trip levels around the target at every corner, one far out of reach at each end,
# the carrier missing through the search, and the production-test override.
set corners {tt ss_cold ff_hot ff_cold ff_cold_hi18}
set overrides {tt 21 ss_cold 3 ff_hot 30 ff_cold 12 ff_cold_hi18 7}

set cases {}
foreach corner $corners {
    set file [file join $params $corner.txt]
    if {![file isfile $file]} {fail "parameter file $file missing"}
    set file [file normalize $file]
    foreach trip {-2.0 -1.0 0.0 1.0 2.0} {
        lappend cases [list $corner trip $trip $file {}]
    }
    lappend cases [list $corner top 30.0 $file {}]
    lappend cases [list $corner bottom -100.0 $file {}]
    lappend cases [list $corner missing 0.0 $file {}]
    lappend cases [list $corner override 0.0 $file [list +code_in=[dict get $overrides $corner]]]
}
lappend cases [list tt reset 0.0 [file normalize [file join $params tt.txt]] {}]

# COMPILE
if {![file isfile $model]} {fail "model $model missing"}
file mkdir $work
set sources [list rtl/sar_fsm.sv $model]
foreach top {logic_tb logic_reset_tb} {
    set image [file join $work $top.vvp]
    if {[catch {exec iverilog -g2012 -o $image benches/$top.sv {*}$sources 2>@1} output]} {
        puts stderr $output
        fail "$top does not compile"
    }
}

# RUN
# Every case is its own vvp run, with as many at once as there are cores.
# nproc follows OMP_NUM_THREADS, which a caller may set to 1 for ngspice.
proc core_count {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc case_name {case} {
    lassign $case corner kind trip
    return "$corner $kind [format %+.1f $trip] dBm"
}

proc start_case {index} {
    global cases work running run_output
    lassign [lindex $cases $index] corner kind trip file extra
    if {$kind eq "reset"} {
        set command [list vvp -n [file join $work logic_reset_tb.vvp] +model_params=$file]
    } else {
        set command [list vvp -n [file join $work logic_tb.vvp] +case=$kind +trip_dbm=$trip \
                         +model_params=$file {*}$extra]
    }
    set run_output($index) ""
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_case $index $channel]
    incr running
}

proc finish_case {index channel} {
    global cases work results running run_output
    append run_output($index) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel}]} {set status 1}

    lassign [lindex $cases $index] corner kind
    set log [file join $work [format "case%02d_%s_%s.log" $index $corner $kind]]
    set handle [open $log w]
    puts -nonewline $handle $run_output($index)
    close $handle
    dict set results $index [list $status $log]
    incr running -1
}

set results [dict create]
set running 0
set next 0
set limit [core_count]
puts "[llength $cases] runs, $limit at once"
while {$next < [llength $cases] || $running > 0} {
    while {$next < [llength $cases] && $running < $limit} {
        start_case $next
        incr next
    }
    vwait running
}

# SUMMARY
# A run counts only with exactly one of each summary line and no simulator error.
proc summary_count {figures key} {
    if {![dict exists $figures $key]} {return 0}
    return [llength [dict get $figures $key]]
}

set failures 0
set unknown_outputs 0
set broken {}
for {set index 0} {$index < [llength $cases]} {incr index} {
    set name [case_name [lindex $cases $index]]
    lassign [dict get $results $index] status log
    set handle [open $log]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> key value]} {
            dict lappend figures $key $value
        } elseif {[regexp -nocase {^\s*(FAIL|UNKNOWN) } $line]} {
            puts "  $name: [string trim $line]"
        } elseif {[regexp -nocase {fatal|vvp error|error:|^%} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$status != 0 || [llength $errors] > 0
        || [summary_count $figures failures] != 1
        || [summary_count $figures unknown_outputs] != 1} {
        foreach line $errors {puts stderr "  $name: $line"}
        lappend broken "$name ($log)"
        continue
    }
    set case_failures [dict get $figures failures]
    set case_unknown [dict get $figures unknown_outputs]
    set found ""
    if {[regexp {model best code (-?\d+)} $text -> best]} {
        append found [expr {$best < 0 ? "every code above, " : "best code $best, "}]
    }
    if {[regexp {en 10 ns after clk, code (\d+), clipped (\d)} $text -> final clipped]} {
        append found "final code $final, clipped $clipped, "
    }
    puts "$name: $found$case_failures failed checks, $case_unknown unknown outputs"
    incr failures $case_failures
    incr unknown_outputs $case_unknown
}
if {[llength $broken] > 0} {
    fail "[llength $broken] runs failed or gave no summary: [join $broken {, }]"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
