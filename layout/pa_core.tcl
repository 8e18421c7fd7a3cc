# Every size is read from the schematic's instance lines, so the drawing follows spice/pa_core.spice.

set root [pwd]
set schematic [expr {[info exists env(PA_CORE_SCHEMATIC)] ? $env(PA_CORE_SCHEMATIC) : "$root/spice/pa_core.spice"}]
set out_dir [expr {[info exists env(PA_CORE_OUT)] ? $env(PA_CORE_OUT) : "$root/build/layout"}]

proc fail {message} {
    puts stderr "pa_core layout: $message"
    exit 1
}

# SCHEMATIC SIZES
proc read_schematic {path} {
    if {[catch {open $path} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+pa_core\s} $line]} {set inside 1; continue}
        if {[regexp -nocase {^\.ends} $line]} {set inside 0; continue}
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        dict set devices [string toupper [lindex $words 0]] \
            [dict create model $model nodes [lrange $nodes 0 end-1] params $params]
    }
    return $devices
}

proc size_of {name key} {
    global devices
    if {![dict exists $devices $name params $key]} {fail "$name has no $key in the schematic"}
    set value [dict get $devices $name params $key]
    if {![string is double -strict $value]} {fail "$name $key=$value is not a plain number"}
    return $value
}

proc model_of {name expected} {
    global devices
    if {![dict exists $devices $name]} {fail "$name is missing from the schematic"}
    set model [dict get $devices $name model]
    if {[string tolower $model] ni $expected} {fail "$name is $model, the layout draws [join $expected { or }]"}
    return [string tolower $model]
}

set devices [read_schematic $schematic]
set undrawable {}

# Magic's res_high_po generators exist for these widths only
set resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
proc resistor_generator {name} {
    global resistor_widths undrawable
    set model [model_of $name {sky130_fd_pr__res_high_po sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69
        sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73}]
    if {[regexp {_(\dp\d\d)$} $model -> suffix]} {
        return [list $model [string map {p .} $suffix] [size_of $name l]]
    }
    set width [size_of $name w]
    foreach {drawn suffix} $resistor_widths {
        if {abs($width - $drawn) < 0.001} {
            return [list sky130_fd_pr__res_high_po_$suffix $drawn [size_of $name l]]
        }
    }
    lappend undrawable "$name res_high_po w=$width (generator widths 0.35 0.69 1.41 2.85 5.73)"
    return {}
}

proc capacitor_size {name} {
    global undrawable
    model_of $name {sky130_fd_pr__cap_mim_m3_1}
    set width [size_of $name w]
    set length [size_of $name l]
    if {$width > 30 || $length > 30 || $width < 2 || $length < 2} {
        lappend undrawable "$name cap_mim_m3_1 w=$width l=$length (generator 2 to 30 um a side)"
        return {}
    }
    return [list $width $length]
}

proc transistor_size {name models} {
    set model [model_of $name $models]
    set nf [expr {[dict exists $::devices $name params nf] ? int([size_of $name nf]) : 1}]
    return [list $model [expr {[size_of $name w] / $nf}] [size_of $name l] $nf]
}

set inverter_n [transistor_size XN1 {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8}]
set inverter_p [transistor_size XP1 {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8}]
set output_device [transistor_size XM1 {sky130_fd_pr__nfet_01v8}]
set foot_device [transistor_size XMF {sky130_fd_pr__nfet_01v8}]
set coupling [capacitor_size XCC]
set shunt [capacitor_size XCP]
set foot_capacitor [capacitor_size XCF]
set series_units {}
foreach name [lsort -dictionary [dict keys $devices XCS*]] {
    lappend series_units $name [capacitor_size $name]
}
if {[llength $series_units] == 0} {fail "no XCS instance in the schematic"}
if {[lindex $foot_device 3] < 2} {fail "XMF needs two fingers or more, one for each end of M1"}
set feed_resistor [resistor_generator XRF]
set bias_resistor [resistor_generator XRB]
if {[llength $undrawable]} {
    fail "the generators cannot draw: [join $undrawable {; }]"
}

# The foot must stay a diode with its source on vss, and the resistors' ends are placed by net
foreach {name expected} {XMF {foot foot vss vss} XRF {ibias gate vss} XRB {gate foot vss}
                         XCF {foot vss} XCC {gate cpl} XCP {rf_out vss}} {
    if {[dict get $devices $name nodes] ne $expected} {
        fail "$name connects [dict get $devices $name nodes], the layout draws $expected"
    }
}

# DRAWING HELPERS
# Coordinates are in um, snapped to the 5 nm grid.
proc grid {value} {return [expr {round($value * 200) / 200.0}]}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc label_box {text layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $text c $layer
    port make
}

# A cut between two metals; both metals extend past it by margin on every side
proc cut {type x1 y1 x2 y2 {margin 0.06}} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $type]
    set above [dict get {via1 m2 via2 m3 via3 m4} $type]
    paint_box $below [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    paint_box $above [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    paint_box $type $x1 $y1 $x2 $y2
}

# A via stair from one metal up to another, climbing 0.6 um a level so that no cut sits on
# another; it returns the y range where the last metal is reached
set metals {m1 m2 m3 m4}
set cuts {via1 via2 via3}
proc stair {x1 x2 y from to} {
    global metals cuts
    for {set level [lsearch $metals $from]} {$level < [lsearch $metals $to]} {incr level} {
        paint_box [lindex $metals $level] $x1 $y $x2 [expr {$y + 1.0}]
        cut [lindex $cuts $level] [expr {$x1 + 0.1}] [expr {$y + 0.5}] [expr {$x2 - 0.1}] [expr {$y + 0.9}] 0.1
        set y [expr {$y + 0.6}]
    }
    return [list [expr {$y - 0.2}] [expr {$y + 0.4}]]
}

# PLACEMENT
# A generated cell is moved so that its drawn extent starts at x, and is centred on y
# (anchor center) or starts at y (anchor bottom).
set instances [dict create]
proc place {instance generator x y anchor args} {
    global instances
    box values 0 0 0 0
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    if {$anchor eq "center"} {
        set y [expr {$y - [magic::i2u [expr {$y2 - $y1}]] / 2.0}]
    }
    move to [grid $x]um [grid $y]um
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    dict set instances $instance [dict create def [instance list celldef $instance] \
        left [magic::i2u $x1] bottom [magic::i2u $y1] right [magic::i2u $x2] top [magic::i2u $y2]]
    return [magic::i2u $x2]
}

proc bounds {instance} {
    return [dict map {key value} [dict filter [dict get $::instances $instance] key left bottom right top] {set value}]
}

# Rectangles of one layer in a generated cell, where the instance now sits. The offset is
# the abutment box less the cell's own FIXED_BBOX.
proc shapes {instance layer} {
    global instances out_dir
    set def [dict get $instances $instance def]
    set handle [open $out_dir/$def.mag]
    set text [read $handle]
    close $handle
    regexp {FIXED_BBOX (\S+) (\S+)} $text -> fixed_x fixed_y
    lassign [instance list abutment $instance] placed_x placed_y
    set dx [expr {($placed_x - $fixed_x) * 0.005}]
    set dy [expr {($placed_y - $fixed_y) * 0.005}]
    set found {}
    set current ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * 0.005 + $dx}] [expr {$y1 * 0.005 + $dy}] \
                                [expr {$x2 * 0.005 + $dx}] [expr {$y2 * 0.005 + $dy}]]
        }
    }
    if {![llength $found]} {fail "$instance has no $layer"}
    return $found
}

proc extent {rectangles} {
    lassign [lindex $rectangles 0] left bottom right top
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# TRANSISTOR WIRING
# Source and drain strips, gate contacts and tap ring of a generated transistor
proc transistor_geometry {instance tap} {
    set ring [extent [shapes $instance $tap]]
    lassign $ring ring_left ring_bottom ring_right ring_top
    set strips {}
    set gates_top {}
    set gates_bottom {}
    set middle [expr {($ring_bottom + $ring_top) / 2.0}]
    foreach contact [shapes $instance viali] {
        lassign $contact x1 y1 x2 y2
        if {$y1 < $ring_bottom + 0.3 || $y2 > $ring_top - 0.3} continue
        if {$y2 - $y1 > 0.5} {
            lappend strips $contact
        } elseif {$y1 > $middle} {
            lappend gates_top $contact
        } else {
            lappend gates_bottom $contact
        }
    }
    return [dict create strips [lsort -real -index 0 $strips] top [extent $gates_top] \
        bottom [extent $gates_bottom] ring $ring]
}

# Drains join on m2 across the upper half and sources across the lower half. The gate
# contacts are joined by m1 rows, and a m1 riser on gate_side ties the rows together.
proc wire_transistor {geometry gate_side} {
    set strips [dict get $geometry strips]
    set center [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2.0}]
    set strip_bottom [expr {[lindex $strips 0 1] - 0.06}]
    set strip_top [expr {[lindex $strips 0 3] + 0.06}]
    set left [expr {([lindex $strips 0 0] + [lindex $strips 0 2]) / 2.0}]
    set right [expr {([lindex $strips end 0] + [lindex $strips end 2]) / 2.0}]
    set drains {}
    set sources {}
    set index 0
    foreach strip $strips {
        set x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
        if {$index % 2 == 0} {
            paint_box m1 [expr {$x - 0.13}] [expr {$center + 0.24}] [expr {$x + 0.13}] $strip_top
            paint_box via1 [expr {$x - 0.13}] [expr {$center + 0.3}] [expr {$x + 0.13}] [expr {$strip_top - 0.06}]
            lappend drains $x
        } else {
            paint_box m1 [expr {$x - 0.13}] $strip_bottom [expr {$x + 0.13}] [expr {$center - 0.24}]
            paint_box via1 [expr {$x - 0.13}] [expr {$strip_bottom + 0.06}] [expr {$x + 0.13}] [expr {$center - 0.3}]
            if {$index < [llength $strips] - 1} {lappend sources $x}
        }
        incr index
    }
    set drain [list [expr {$left - 0.13}] [expr {$center + 0.15}] [expr {$right + 0.13}] $strip_top]
    set source [list [expr {$left - 0.13}] $strip_bottom [expr {$right + 0.13}] [expr {$center - 0.15}]]
    paint_box m2 {*}$drain
    paint_box m2 {*}$source

    if {$gate_side eq "left"} {
        set riser [list [expr {$left - 0.57}] [expr {$left - 0.27}]]
    } else {
        set riser [list [expr {$right + 0.27}] [expr {$right + 0.57}]]
    }
    foreach row {top bottom} {
        lassign [dict get $geometry $row] x1 y1 x2 y2
        set $row [list [expr {min($x1 - 0.03, [lindex $riser 0])}] [expr {$y1 - 0.03}] \
                       [expr {max($x2 + 0.03, [lindex $riser 1])}] [expr {$y2 + 0.03}]]
        paint_box m1 {*}[set $row]
    }
    paint_box m1 [lindex $riser 0] [lindex $bottom 1] [lindex $riser 1] [lindex $top 3]
    return [dict create drain $drain source $source riser $riser top $top bottom $bottom \
        center $center drains $drains sources $sources]
}

# Sources meet the tap ring's bottom row and go down past the ring on m2 to a m3 rail
proc tie_source {geometry wiring rail_top} {
    lassign [dict get $wiring source] x1 y1 x2 y2
    lassign [dict get $geometry ring] ring_left ring_bottom ring_right ring_top
    paint_box m2 $x1 [expr {$rail_top - 0.8}] $x2 $y1
    paint_box m1 [expr {$x1 - 0.06}] [expr {$ring_bottom - 0.03}] [expr {$x2 + 0.06}] [expr {$ring_bottom + 0.33}]
    paint_box via1 $x1 [expr {$ring_bottom + 0.01}] $x2 [expr {$ring_bottom + 0.27}]
    paint_box via2 [expr {$x1 + 0.1}] [expr {$rail_top - 0.7}] [expr {$x2 - 0.1}] [expr {$rail_top - 0.2}]
}

# Drains go up to m3 through cuts placed over the source strips, clear of the drain cuts
proc drain_to_m3 {wiring} {
    lassign [dict get $wiring drain] x1 y1 x2 y2
    set places [dict get $wiring sources]
    if {![llength $places]} {set places [dict get $wiring drains]}
    foreach x $places {
        paint_box via2 [expr {$x - 0.2}] [expr {$y1 + 0.25}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    }
}

# LAYOUT
# Old views are removed first, since load would otherwise draw over the last layout.
file mkdir $out_dir
cd $out_dir
file delete -force {*}[glob -nocomplain *.mag *.ext pa_core.gds]
load pa_core -silent
snap internal
set mos_options {guard 1 viagb 100}
set space 2.0

# Transistor row, centred on y = 0: the last inverter under C_c, then the output island
lassign $inverter_p model finger length fingers
set x [place xp1 $model 0 0 center w $finger l $length nf $fingers {*}$mos_options]
lassign $inverter_n model finger length fingers
set x [place xn1 $model [expr {$x + 2.5}] 0 center w $finger l $length nf $fingers {*}$mos_options]

# Cap row: C_c, R_F, R_B, the foot capacitor, the Cs units and Cp, bottoms aligned at y = 0
# for now and moved up once the channel below them is known
lassign $coupling width length
set x [place xcc sky130_fd_pr__cap_mim_m3_1 0 0 bottom w $width l $length]
lassign $feed_resistor model width length
set x [place xrf $model [expr {$x + $space}] 0 bottom w $width l $length]
lassign $bias_resistor model width length
set x [place xrb $model [expr {$x + $space}] 0 bottom w $width l $length]
set foot_gap [list [expr {$x + 0.6}] [expr {$x + 1.4}]]
lassign $foot_capacitor width length
set x [place xcf sky130_fd_pr__cap_mim_m3_1 [expr {$x + 4.0}] 0 bottom w $width l $length]
set series_names {}
foreach {name size} $series_units {
    set instance [string tolower $name]
    lappend series_names $instance
    lassign $size width length
    set x [place $instance sky130_fd_pr__cap_mim_m3_1 [expr {$x + $space}] 0 bottom w $width l $length]
}
lassign $shunt width length
set x [place xcp sky130_fd_pr__cap_mim_m3_1 [expr {$x + $space}] 0 bottom w $width l $length]

# Output island under the first Cs unit: foot halves at both ends of M1
set island_x [expr {[dict get [bounds [lindex $series_names 0]] left] + 0.5}]
if {$island_x < [dict get [bounds xcf] right] + 0.5} {fail "no room for the island"}
lassign $foot_device model finger length fingers
set half [expr {$fingers / 2}]
set x [place xmfa $model $island_x 0 center w $finger l $length nf $half {*}$mos_options]
lassign $output_device model finger length fingers
set x [place xm1 $model [expr {$x + 0.6}] 0 center w $finger l $length nf $fingers {*}$mos_options]
lassign $foot_device model finger length fingers
set x [place xmfb $model [expr {$x + 0.6}] 0 center w $finger l $length nf [expr {$fingers - $half}] {*}$mos_options]

writeall force

# Heights of the channel between the rows
set row_top -1e9
set row_bottom 1e9
foreach instance {xp1 xn1 xmfa xm1 xmfb} {
    set row_top [expr {max($row_top, [dict get [bounds $instance] top])}]
    set row_bottom [expr {min($row_bottom, [dict get [bounds $instance] bottom])}]
}
set link [list [expr {$row_top + 0.4}] [expr {$row_top + 1.2}]]
set gate_bus [list [expr {[lindex $link 1] + 2.0}] [expr {[lindex $link 1] + 3.0}]]
set cap_row [expr {[lindex $gate_bus 1] + 4.0}]
set rail [list [expr {$row_bottom - 6.3}] [expr {$row_bottom - 0.3}]]

foreach instance [concat xcc xrf xrb xcf $series_names xcp] {
    select cell $instance
    move n [grid $cap_row]um
    select clear
    foreach key {bottom top} {
        dict set instances $instance $key [expr {[dict get $instances $instance $key] + $cap_row}]
    }
}

# WIRING
# Current rule: at most 0.65 mA RMS per um of m1 and m2 width and 1.5 mA per um of m3 and
# m4, estimates for the kit's aluminium, which documents no limit. The drain carries about
# 3 mA DC and up to 10 mA of RF peak, 7.7 mA RMS; rf_out and the Cs units carry 7.1 mA RMS.
set drain_width 6.0             ;# m3, 7.7 mA RMS
set rf_width 6.0                ;# m4, 7.1 mA RMS
set rail_width 6.0              ;# m3 vss rail, drain and RF return

# Last inverter
set p_geometry [transistor_geometry xp1 nsubdiff]
set n_geometry [transistor_geometry xn1 psubdiff]
set p_wiring [wire_transistor $p_geometry right]
set n_wiring [wire_transistor $n_geometry left]
lassign [dict get $p_wiring drain] p_x1 p_y1 p_x2 p_y2
lassign [dict get $n_wiring drain] n_x1 n_y1 n_x2 n_y2
set cpl_y [list [expr {max($p_y1, $n_y1)}] [expr {min($p_y2, $n_y2)}]]
paint_box m2 $p_x2 [lindex $cpl_y 0] $n_x1 [lindex $cpl_y 1]
set drv_y [list -0.15 0.15]
paint_box m1 [lindex [dict get $p_wiring riser] 0] [lindex $drv_y 0] [lindex [dict get $n_wiring riser] 1] [lindex $drv_y 1]
label_box drv m1 [lindex [dict get $p_wiring riser] 1] [lindex $drv_y 0] [lindex [dict get $n_wiring riser] 0] [lindex $drv_y 1]

# cpl rises on m3 between the inverter's devices into C_c's bottom plate, 2.3 um wide for
# the edges' charging current of about 2 mA peak
set cpl_x [list [expr {[dict get [bounds xp1] right] + 0.05}] [expr {[dict get [bounds xn1] left] - 0.05}]]
paint_box via2 [expr {[lindex $cpl_x 0] + 0.1}] [expr {[lindex $cpl_y 0] + 0.1}] [expr {[lindex $cpl_x 1] - 0.1}] [expr {[lindex $cpl_y 1] - 0.1}]
paint_box m3 [lindex $cpl_x 0] [lindex $cpl_y 0] [lindex $cpl_x 1] [expr {$cap_row + 1.0}]
box values [grid [lindex $cpl_x 0]]um [grid [expr {$cap_row - 2.0}]]um [grid [lindex $cpl_x 1]]um [grid [expr {$cap_row - 1.0}]]um
label cpl c m3

# vdd_pa: the pfet's sources and n-tap ring go down to their own m3 pad
tie_source $p_geometry $p_wiring [lindex $rail 1]
lassign [dict get $p_wiring source] x1 y1 x2 y2
paint_box m3 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
label_box vdd_pa m3 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
tie_source $n_geometry $n_wiring [lindex $rail 1]

# Output island
set a_geometry [transistor_geometry xmfa psubdiff]
set m_geometry [transistor_geometry xm1 psubdiff]
set b_geometry [transistor_geometry xmfb psubdiff]
set a_wiring [wire_transistor $a_geometry left]
set m_wiring [wire_transistor $m_geometry left]
set b_wiring [wire_transistor $b_geometry right]
foreach geometry [list $a_geometry $m_geometry $b_geometry] wiring [list $a_wiring $m_wiring $b_wiring] {
    tie_source $geometry $wiring [lindex $rail 1]
}

# Foot halves are diodes: each drain bar reaches over its own riser, which climbs to the link
foreach wiring [list $a_wiring $b_wiring] {
    lassign [dict get $wiring drain] x1 y1 x2 y2
    lassign [dict get $wiring riser] r1 r2
    paint_box m2 [expr {min($x1, $r1)}] $y1 [expr {max($x2, $r2)}] $y2
    paint_box via1 $r1 [expr {$y1 + 0.1}] $r2 [expr {$y2 - 0.1}]
    paint_box m1 $r1 $y2 $r2 [expr {[lindex $link 1] - 0.05}]
    paint_box via1 $r1 [expr {[lindex $link 0] + 0.1}] $r2 [expr {[lindex $link 1] - 0.15}]
}
set foot_x1 [lindex $foot_gap 0]
set foot_x2 [lindex [dict get $b_wiring riser] 1]
paint_box m2 $foot_x1 [lindex $link 0] $foot_x2 [lindex $link 1]
box values [grid [expr {$foot_x1 + 2.0}]]um [grid [lindex $link 0]]um [grid [expr {$foot_x1 + 3.0}]]um [grid [lindex $link 1]]um
label foot c m2

# foot climbs the gap right of R_B into the foot capacitor's top plate and up to R_B's top
set foot_stair [expr {$cap_row + 1.0}]
lassign $foot_gap gap_x1 gap_x2
paint_box m2 $gap_x1 [lindex $link 0] $gap_x2 [expr {$foot_stair + 0.5}]
lassign [stair $gap_x1 $gap_x2 $foot_stair m2 m4] foot_y1 foot_y2
lassign [shapes xcf mimcapcontact] plate
lassign $plate plate_x1 plate_y1 plate_x2 plate_y2
paint_box m4 $gap_x1 $foot_y1 [expr {$plate_x1 + 1.0}] $foot_y2
set pads [lsort -real -index 1 [shapes xrb metal1]]
lassign [extent [lrange $pads end-3 end]] pad_x1 pad_y1 pad_x2 pad_y2
set rb_top [dict get [bounds xrb] top]
paint_box m1 [expr {($pad_x1 + $pad_x2) / 2.0 - 0.4}] $pad_y1 [expr {($pad_x1 + $pad_x2) / 2.0 + 0.4}] [expr {$rb_top + 0.5}]
lassign [stair [expr {($pad_x1 + $pad_x2) / 2.0 - 0.4}] [expr {($pad_x1 + $pad_x2) / 2.0 + 0.4}] [expr {$rb_top + 0.3}] m1 m4] top_y1 top_y2
paint_box m4 [expr {($pad_x1 + $pad_x2) / 2.0 - 0.4}] $top_y1 $gap_x2 $top_y2
paint_box m4 $gap_x1 $foot_y1 $gap_x2 $top_y2

# gate: M1's riser climbs past the link to the gate bus on m4, which runs left under R_B and
# R_F, whose lower ends drop onto it, and into C_c's top plate
lassign [dict get $m_wiring riser] r1 r2
paint_box m1 $r1 [lindex [dict get $m_wiring top] 3] $r2 [expr {[lindex $gate_bus 0] - 1.0}]
set stair_x1 [expr {$r1 - 0.5}]
lassign [stair $stair_x1 $r2 [expr {[lindex $gate_bus 0] - 1.6}] m1 m4] bus_y1 bus_y2
set gate_bus [list $bus_y1 [expr {$bus_y1 + 1.0}]]
lassign [shapes xcc mimcapcontact] plate
lassign $plate cc_x1 cc_y1 cc_x2 cc_y2
set cc_x [expr {($cc_x1 + $cc_x2) / 2.0}]
paint_box m4 [expr {$cc_x - 0.5}] [lindex $gate_bus 0] $r2 [lindex $gate_bus 1]
paint_box m4 [expr {$cc_x - 0.5}] [lindex $gate_bus 0] [expr {$cc_x + 0.5}] [expr {$cc_y1 + 1.0}]
box values [grid [expr {$cc_x + 1.0}]]um [grid [lindex $gate_bus 0]]um [grid [expr {$cc_x + 2.0}]]um [grid [lindex $gate_bus 1]]um
label gate c m4
foreach resistor {xrf xrb} {
    set pads [lsort -real -index 1 [shapes $resistor metal1]]
    lassign [extent [lrange $pads 0 3]] pad_x1 pad_y1 pad_x2 pad_y2
    set x [expr {($pad_x1 + $pad_x2) / 2.0}]
    paint_box m1 [expr {$x - 0.4}] [expr {[lindex $gate_bus 0] - 1.6}] [expr {$x + 0.4}] $pad_y2
    stair [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {[lindex $gate_bus 0] - 1.6}] m1 m4
}

# ibias is the upper end of R_F
set pads [lsort -real -index 1 [shapes xrf metal1]]
lassign [extent [lrange $pads end-3 end]] pad_x1 pad_y1 pad_x2 pad_y2
label_box ibias m1 $pad_x1 $pad_y1 $pad_x2 $pad_y2

# drain: M1's drain bar goes up on m3 into the Cs bottom plates, which are joined on m3
drain_to_m3 $m_wiring
lassign [dict get $m_wiring drain] x1 y1 x2 y2
set drain_x1 [expr {$r2 + 0.4}]
paint_box m3 $drain_x1 $y1 [expr {max($x2, $drain_x1 + $drain_width)}] [expr {$cap_row + 1.0}]
label_box drain m3 $drain_x1 [expr {$cap_row - 3.0}] [expr {$drain_x1 + $drain_width}] [expr {$cap_row - 1.0}]
set previous ""
foreach instance $series_names {
    lassign [extent [shapes $instance metal3]] x1 y1 x2 y2
    if {$previous ne ""} {
        paint_box m3 [lindex $previous 2] [expr {max($y1, [lindex $previous 1])}] $x1 [expr {min($y2, [lindex $previous 3])}]
    }
    set previous [list $x1 $y1 $x2 $y2]
}

# rf_out: every Cs unit and Cp reach a m4 bus above the cap row
set rf_y1 -1e9
foreach instance [concat $series_names xcp] {
    set rf_y1 [expr {max($rf_y1, [dict get [bounds $instance] top] + 1.0)}]
}
set rf_bus [list $rf_y1 [expr {$rf_y1 + $rf_width}]]
set first_x [lindex [lindex [shapes [lindex $series_names 0] mimcapcontact] 0] 0]
set last_x [lindex [lindex [shapes xcp mimcapcontact] 0] 2]
paint_box m4 $first_x [lindex $rf_bus 0] $last_x [lindex $rf_bus 1]
label_box rf_out m4 $first_x [lindex $rf_bus 0] $last_x [lindex $rf_bus 1]
foreach instance [concat $series_names xcp] {
    lassign [lindex [shapes $instance mimcapcontact] 0] x1 y1 x2 y2
    set tab [expr {min($x2 - $x1 - 1.0, 4.0)}]
    set x [expr {($x1 + $x2) / 2.0}]
    paint_box m4 [expr {$x - $tab / 2.0}] [expr {$y2 - 1.0}] [expr {$x + $tab / 2.0}] [lindex $rf_bus 0]
}

# vss: every source tie lands on one m3 rail under the transistor row, and the foot
# capacitor's and Cp's bottom plates drop onto it
set rail_x1 [expr {[dict get [bounds xn1] left]}]
lassign [extent [shapes xcp metal3]] cp_x1 cp_y1 cp_x2 cp_y2
paint_box m3 $rail_x1 [lindex $rail 0] $cp_x2 [lindex $rail 1]
label_box vss m3 $rail_x1 [lindex $rail 0] $cp_x2 [lindex $rail 1]
set x [expr {($cp_x1 + $cp_x2) / 2.0}]
paint_box m3 [expr {$x - $rail_width / 2.0}] [lindex $rail 0] [expr {$x + $rail_width / 2.0}] [expr {$cp_y1 + 1.0}]
lassign [extent [shapes xcf metal3]] cf_x1 cf_y1 cf_x2 cf_y2
set x [expr {($cf_x1 + $cf_x2) / 2.0}]
paint_box m3 [expr {$x - 1.0}] [lindex $rail 0] [expr {$x + 1.0}] [expr {$cf_y1 + 1.0}]

# CHECK AND WRITE
select top cell
drc catchup
puts "pa_core layout: [drc list count total] Magic DRC errors (signoff judges the GDS with both decks)"
save pa_core
file delete -force pa_core.gds
gds write pa_core.gds
if {![file exists pa_core.gds]} {fail "no GDS written"}
puts "pa_core layout: wrote $out_dir/pa_core.gds"
exit 0
