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

# RUNS
# One vvp run for each corner holds all nine of its cases (trip levels around the target, one
# far out of reach at each end, the carrier missing, the production-test override), so the
# model builds its table once. The runs go one after another, because signoff already runs
# its benches side by side.
set corners {tt ss_cold ff_hot ff_cold ff_cold_hi18}
set overrides {tt 21 ss_cold 3 ff_hot 30 ff_cold 12 ff_cold_hi18 7}
set case_count 9

set runs {}
foreach corner $corners {
    set file [file join $params $corner.txt]
    if {![file isfile $file]} {fail "parameter file $file missing"}
    lappend runs [list $corner cases [file normalize $file] [dict get $overrides $corner]]
}
lappend runs [list tt reset [file normalize [file join $params tt.txt]] {}]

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

# SIMULATE
set failures 0
set unknown_outputs 0
set broken {}
foreach run $runs {
    lassign $run corner kind file override
    if {$kind eq "reset"} {
        set command [list vvp -n [file join $work logic_reset_tb.vvp] +model_params=$file]
        set expected_cases 0
    } else {
        set command [list vvp -n [file join $work logic_tb.vvp] +model_params=$file \
                         +code_in=$override]
        set expected_cases $case_count
    }
    set log [file join $work "${corner}_$kind.log"]
    set status [catch {exec {*}$command >$log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle

    # A run counts only with every case's summary, one total of each kind, and no
    # simulator error.
    set totals [dict create]
    set case_lines 0
    set found "no best code"
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> key value]} {
            dict lappend totals $key $value
        } elseif {[regexp {^\S+ at \S+ dBm: model best code (-?\d+)} $line -> best]} {
            set found [expr {$best < 0 ? "every code above" : "best code $best"}]
        } elseif {[regexp {^case (\S+) (\S+): failures = (\d+), unknown_outputs = (\d+)$} $line \
                       -> case_kind trip case_failures case_unknown]} {
            incr case_lines
            puts "$corner $case_kind $trip dBm: $found, $case_failures failed checks, $case_unknown unknown outputs"
            set found "no best code"
        } elseif {[regexp -nocase {^\s*(FAIL|UNKNOWN) } $line]} {
            puts "  $corner: [string trim $line]"
        } elseif {[regexp {^(\S+) at (\S+) dBm: en 10 ns after clk, code (\d+), clipped (\d)} $line \
                       -> case_kind trip final clipped]} {
            puts "  $corner $case_kind $trip dBm: final code $final, clipped $clipped"
        } elseif {[regexp -nocase {fatal|vvp error|error:|^%} $line]} {
            lappend errors [string trim $line]
        }
    }
    set complete [expr {[dict exists $totals failures] && [llength [dict get $totals failures]] == 1
                        && [dict exists $totals unknown_outputs]
                        && [llength [dict get $totals unknown_outputs]] == 1}]
    if {$status != 0 || [llength $errors] > 0 || !$complete || $case_lines != $expected_cases} {
        foreach line $errors {puts stderr "  $corner $kind: $line"}
        lappend broken "$corner $kind, $case_lines of $expected_cases cases ($log)"
        continue
    }
    set run_failures [dict get $totals failures]
    set run_unknown [dict get $totals unknown_outputs]
    puts "$corner $kind: $run_failures failed checks, $run_unknown unknown outputs"
    incr failures $run_failures
    incr unknown_outputs $run_unknown
}
if {[llength $broken] > 0} {
    fail "[llength $broken] runs failed or gave no summary: [join $broken {, }]"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
