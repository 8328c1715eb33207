# Magic reports an error in a batch script and still exits with 0, so the script runs itself under catch.
if {![info exists ::switch_bank_inner]} {
    set ::switch_bank_inner 1
    if {[catch {source [info script]} message]} {
        puts stderr "switch_bank: $message"
        exit 1
    }
    quit -noprompt
}
crashbackups stop

set schematic cells/switch_bank.spice
if {[info exists ::env(SWITCH_BANK_SCHEMATIC)]} {set schematic $::env(SWITCH_BANK_SCHEMATIC)}
set outdir build/layout
if {[info exists ::env(LAYOUT_DIR)]} {set outdir $::env(LAYOUT_DIR)}

# READ THE CELL
# Every device of the subcircuit is placed from its own line, so a change of size or count in the cell file moves
# the layout with it. A device this script does not know stops the run.

proc number {text} {
    if {![string is double -strict $text]} {error "'$text' is not a plain number"}
    return [expr {double($text)}]
}

proc read_subckt {path name} {
    set handle [open $path]
    set lines {}
    foreach raw [split [read $handle] \n] {
        set line [string trim [lindex [split $raw "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {set inside 1; continue}
        if {!$inside} continue
        if {$first eq ".ends"} {return $devices}
        if {[string index $first 0] ne "x"} {error "unexpected line '$line'"}
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        lappend devices [dict create name [lindex $words 0] model [lindex $nets end] \
            nets [lrange $nets 0 end-1] params $params]
    }
    error "no subcircuit $name in $path"
}

# SORT THE DEVICES
set arm_caps [dict create 1 {} 2 {} 3 {} 4 {}]
set arm_strips [dict create 1 {} 2 {} 3 {} 4 {}]
set coupling_caps {}
set tank_caps {}
set keepers {}
set switches [dict create]

foreach device [read_subckt $schematic switch_bank] {
    set model [dict get $device model]
    set nets [dict get $device nets]
    set params [dict get $device params]
    set name [dict get $device name]
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        set size [list [number [dict get $params w]] [number [dict get $params l]]]
        if {[regexp {^a([1-4])$} [lindex $nets 0] -> arm] && [lindex $nets 1] eq "vss"} {
            dict lappend arm_caps $arm $size
        } elseif {$nets eq {lx sw}} {
            lappend coupling_caps $size
        } elseif {$nets eq {lx vss}} {
            lappend tank_caps $size
        } else {
            error "$name has nets '$nets' that the layout does not place"
        }
    } elseif {[regexp {^sky130_fd_pr__res_high_po(_(\d)p(\d+))?$} $model -> suffix whole fraction]} {
        if {$suffix ne ""} {
            set width $whole.$fraction
        } else {
            set width [number [dict get $params w]]
        }
        set size [list $width [number [dict get $params l]]]
        if {[regexp {^a([1-4])$} [lindex $nets 0] -> arm] && [lrange $nets 1 2] eq {vcm vss}} {
            dict lappend arm_strips $arm $size
        } elseif {$nets eq {sw vcm vss}} {
            lappend keepers $size
        } else {
            error "$name has nets '$nets' that the layout does not place"
        }
    } elseif {$model eq "sky130_fd_pr__nfet_01v8"} {
        if {![regexp {^sw ph([1-4]) a([1-4]) vss$} $nets -> phase arm] || $phase != $arm} {
            error "$name has nets '$nets' that the layout does not place"
        }
        if {[dict exists $switches $arm]} {error "$name is a second switch on arm $arm"}
        dict set switches $arm [list [number [dict get $params w]] [number [dict get $params l]] \
            [expr {int([number [dict get $params nf]])}]]
    } else {
        error "$name is a $model, which the layout does not place"
    }
}

proc one_size {what sizes} {
    if {[llength $sizes] == 0} {error "no $what in the cell"}
    if {[llength [lsort -unique $sizes]] != 1} {error "the $what differ in size: $sizes"}
    return [lindex $sizes 0]
}

proc one_count {what table} {
    set counts [lsort -unique [lmap arm {1 2 3 4} {llength [dict get $table $arm]}]]
    if {[llength $counts] != 1 || $counts == 0} {error "the arms have $what counts $counts"}
    return $counts
}

lassign [one_size "C_H units" [concat {*}[dict values $arm_caps]]] hold_w hold_l
set hold_count [one_count "C_H unit" $arm_caps]
lassign [one_size "R_H strips" [concat {*}[dict values $arm_strips]]] strip_w strip_l
set strip_count [one_count "R_H strip" $arm_strips]
lassign [one_size "Cx units" $coupling_caps] coupling_w coupling_l
set coupling_count [llength $coupling_caps]
lassign [one_size "tank caps" $tank_caps] tank_w tank_l
if {[llength $tank_caps] != 1} {error "expected one tank cap"}
lassign [one_size "keepers" $keepers] keeper_w keeper_l
if {[llength $keepers] != 1} {error "expected one keeper"}
if {[dict size $switches] != 4} {error "expected four switches"}
lassign [one_size "switches" [dict values $switches]] switch_w switch_l switch_nf
set finger_w [expr {$switch_w / $switch_nf}]
if {$switch_l != 0.15} {error "the switch layout is drawn for L = 0.15 um"}
if {$hold_w < 13.2} {error "a C_H unit must be 13.2 um wide for four top-plate tracks"}
foreach width [list $strip_w $keeper_w] {
    if {[lsearch -real {0.69 1.41 2.85 5.73} $width] < 0} {
        error "a res_high_po of $width um is not drawn here (0.69, 1.41, 2.85 or 5.73 um, with a via on its contact)"
    }
}

# DRAWING HELPERS
# Coordinates are um in the top cell, rounded to the 5 nm grid.

proc grid {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc at {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# A via stack between two metals, drawn with the kit's via procedures, which add the metal enclosures. Those
# procedures only print a message for a box that is too small, so the size is checked here.
proc stack {from to x1 y1 x2 y2} {
    set levels {m1 m2 m3 m4 m5}
    set vias {sky130::via1_draw sky130::via2_draw sky130::via3_draw sky130::via4_draw}
    set smallest {0.26 0.28 0.32 1.18}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        if {min($x2 - $x1, $y2 - $y1) < [lindex $smallest $i] - 0.001} {
            error "a [lindex $vias $i] box at ($x1, $y1) is under [lindex $smallest $i] um"
        }
        at $x1 $y1 $x2 $y2
        [lindex $vias $i]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
}

# Device cell from the kit's generator, which must keep the cell's sizes
proc device {type args} {
    set parameters [dict merge [sky130::${type}_defaults] [dict create {*}$args]]
    set checked [sky130::${type}_check $parameters]
    foreach key {w l nf nx} {
        if {[dict exists $parameters $key] && [dict get $checked $key] != [dict get $parameters $key]} {
            error "the kit changes $key of $type to [dict get $checked $key]"
        }
    }
    return [magic::gencell_makecell sky130::$type {*}$checked]
}

# Placement by origin, checked against the half sizes that the script assumes
proc place {cell name x y half_w half_h {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    lassign [box values] x1 y1 x2 y2
    set got_w [expr {[magic::i2u [expr {$x2 - $x1}]] / 2.0}]
    set got_h [expr {[magic::i2u [expr {$y2 - $y1}]] / 2.0}]
    if {abs($got_w - $half_w) > 0.01 || abs($got_h - $half_h) > 0.01} {
        error "$name is $got_w x $got_h um (half), the script expects $half_w x $half_h"
    }
}

# MIM unit, placed by the centre of its capacitor layer. The generator puts the bottom plate's via3 column on
# the right and centres the cell on its metal3.
proc mim {cell name cx cy w l} {
    place $cell $name [expr {$cx + 0.73}] $cy [expr {$w / 2 + 0.93}] [expr {$l / 2 + 0.2}]
}

proc mim_bottom_right {cx w} {return [expr {$cx + $w / 2 + 1.66}]}

# Dummy tie, top plate to its own bottom plate
proc mim_tie {cx cy w l} {
    set half [expr {min(0.5, $l / 2 - 0.5)}]
    rect m4 [expr {$cx + $w / 2 - 0.6}] [expr {$cy - $half}] [expr {$cx + $w / 2 + 1.64}] [expr {$cy + $half}]
}

# FLOORPLAN
# C_H sits as one array at the left, over a channel of four arm buses on metal 4 that runs along the whole
# bottom edge. To its right are the switches, with Cx and the tank over them, then R_H and the keeper.

set gap_x 2.0            ;# capacitor layer to capacitor layer, across the via3 column
set gap_y 1.6
set dummy 4.0            ;# width of the dummy ring around C_H
set track 1.6            ;# metal 5 width
set bus_w 2.0
set shield_w 0.6
set bus_pitch [expr {$bus_w + 2 * $shield_w + 0.6}]
set channel_bottom 1.5
set channel_top [expr {$channel_bottom + 4 * $bus_pitch + $shield_w}]

proc bus_y {arm} {
    global channel_bottom bus_pitch shield_w
    return [expr {$channel_bottom + 2 * $shield_w + (4 - $arm) * $bus_pitch}]
}

# Tracks sit in the order 1 2 3 4 in even columns and 2 4 1 3 in odd ones, so that over a pair of columns every
# two arms run side by side once and the coupling between arms keeps the four-fold symmetry of the phases.
proc track_x {column cx arm} {
    global hold_w
    set order [expr {$column % 2 ? {2 4 1 3} : {1 2 3 4}}]
    return [expr {$cx + ([lsearch $order $arm] - 1.5) * ($hold_w - 2.0) / 4}]
}

load switch_bank -silent
drc off
box values 0 0 0 0

# C_H ARRAY
# Four rows and one column per unit of an arm. Column c holds the arms rotated by c, and its mirror column the
# same rows upside down, so each arm has one unit in every column and its centroid at the array's centre. With an
# odd count the middle column keeps the plain order and the centroids are off by under half a pitch.

set columns $hold_count
set pattern {}
for {set c 0} {$c < $columns} {incr c} {
    set mirror [expr {$columns - 1 - $c}]
    if {$c <= $mirror} {
        set order [lmap r {0 1 2 3} {expr {($r + $c) % 4 + 1}}]
    } else {
        set order [lreverse [lindex $pattern $mirror]]
    }
    lappend pattern $order
}

set array_x0 1.0
set array_y0 [expr {$channel_top + 1.7}]
set col_x [list $array_x0]
set col_w [list $dummy]
for {set c 0} {$c <= $columns} {incr c} {
    lappend col_x [expr {[lindex $col_x end] + [lindex $col_w end] + $gap_x}]
    lappend col_w [expr {$c < $columns ? $hold_w : $dummy}]
}
set row_y [list $array_y0]
set row_h [list $dummy]
for {set r 0} {$r <= 4} {incr r} {
    lappend row_y [expr {[lindex $row_y end] + [lindex $row_h end] + $gap_y}]
    lappend row_h [expr {$r < 4 ? $hold_l : $dummy}]
}
set array_right [mim_bottom_right [expr {[lindex $col_x end] + $dummy / 2}] $dummy]
set array_top [expr {[lindex $row_y end] + $dummy}]

set hold_cell [device sky130_fd_pr__cap_mim_m3_1 w $hold_w l $hold_l]
set ring_cells [dict create]
set placed [dict create 1 0 2 0 3 0 4 0]
for {set i 0} {$i < [llength $col_x]} {incr i} {
    for {set j 0} {$j < [llength $row_y]} {incr j} {
        set w [lindex $col_w $i]
        set l [lindex $row_h $j]
        set cx [expr {[lindex $col_x $i] + $w / 2}]
        set cy [expr {[lindex $row_y $j] + $l / 2}]
        set unit [expr {$i > 0 && $i <= $columns && $j > 0 && $j <= 4}]
        if {$unit} {
            set arm [lindex $pattern [expr {$i - 1}] [expr {$j - 1}]]
            dict incr placed $arm
            mim $hold_cell xch${arm}_[dict get $placed $arm] $cx $cy $w $l
            # Top plate to the arm's own track
            set tx [track_x [expr {$i - 1}] $cx $arm]
            stack m4 m5 [expr {$tx - 0.59}] [expr {$cy - 1.5}] [expr {$tx + 0.59}] [expr {$cy + 1.5}]
        } else {
            if {![dict exists $ring_cells "$w $l"]} {
                dict set ring_cells "$w $l" [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
            }
            mim [dict get $ring_cells "$w $l"] xdummy_${i}_$j $cx $cy $w $l
            mim_tie $cx $cy $w $l
        }
    }
}

# vss plane under the units and dummies
rect m3 [expr {$array_x0 - 0.2}] [expr {$array_y0 - 0.2}] $array_right [expr {$array_top + 0.2}]
pin vss m3 [expr {$array_x0}] [expr {$array_y0}] [expr {$array_x0 + 2}] [expr {$array_y0 + 2}]

# Four top-plate tracks over every column, each from its unit down to its own bus. A track crosses the units
# below its own, and the mirror column reverses the rows, so every two arms cross each other's plates equally.
for {set c 0} {$c < $columns} {incr c} {
    set cx [expr {[lindex $col_x [expr {$c + 1}]] + $hold_w / 2}]
    foreach arm {1 2 3 4} {
        set tx [track_x $c $cx $arm]
        set row [lsearch [lindex $pattern $c] $arm]
        set track_top [expr {[lindex $row_y [expr {$row + 1}]] + $hold_l / 2 + 2.0}]
        rect m5 [expr {$tx - $track / 2}] $channel_bottom [expr {$tx + $track / 2}] $track_top
        set by [expr {[bus_y $arm] + $bus_w / 2}]
        stack m4 m5 [expr {$tx - 0.59}] [expr {$by - 0.59}] [expr {$tx + 0.59}] [expr {$by + 0.59}]
    }
}

# SWITCHES
# Four equal copies in a row. sw takes the odd diffusion strips through a metal 2 strap in the upper half, the arm
# the even strips through one in the lower half. The gate contacts at both ends of the fingers are joined on the
# left, where the phase leaves downwards.

set pitch_finger 0.48
set switch_half_w [expr {$switch_nf * $pitch_finger / 2 + 0.835}]
set switch_half_h [expr {$finger_w / 2 + 1.05}]
set switch_pitch [expr {2 * $switch_half_w + 0.8}]
set right_x0 [expr {$array_right + 2.0}]
set switch_y [expr {$channel_top + 1.0 + $switch_half_h}]
set switch_cell [device sky130_fd_pr__nfet_01v8 w $finger_w l $switch_l nf $switch_nf \
    guard 1 viagt 100 viagb 0 viagl 0 viagr 0]
set strap_x [expr {$switch_nf * $pitch_finger / 2 + 0.19}]
set gate_in [expr {$finger_w / 2 + 0.16}]
set gate_out [expr {$finger_w / 2 + 0.39}]
set gate_end [expr {($switch_nf / 2.0 - 0.5) * $pitch_finger + 0.145}]
set ring_top [expr {$finger_w / 2 + 0.67}]

foreach arm {1 2 3 4} {
    set x [expr {$right_x0 + $switch_half_w + 1.2 + ($arm - 1) * $switch_pitch}]
    set y $switch_y
    dict set switch_x $arm $x
    place $switch_cell xsw$arm $x $y $switch_half_w $switch_half_h

    for {set i 0} {$i <= $switch_nf} {incr i} {
        set sx [expr {$x + ($i - $switch_nf / 2.0) * $pitch_finger}]
        if {$i % 2} {
            set band [list [expr {$y + 0.3}] [expr {$y + $finger_w / 2 - 0.3}]]
        } else {
            set band [list [expr {$y - $finger_w / 2 + 0.3}] [expr {$y - 0.3}]]
        }
        lassign $band low high
        rect m1 [expr {$sx - 0.13}] [expr {$low - 0.05}] [expr {$sx + 0.13}] [expr {$high + 0.05}]
        rect via1 [expr {$sx - 0.13}] $low [expr {$sx + 0.13}] $high
    }
    rect m2 [expr {$x - $strap_x}] [expr {$y + 0.25}] [expr {$x + $strap_x}] [expr {$y + $finger_w / 2 - 0.25}]
    rect m2 [expr {$x - $strap_x}] [expr {$y - $finger_w / 2 + 0.25}] [expr {$x + $strap_x}] [expr {$y - 0.25}]
    stack m2 m3 [expr {$x - $strap_x + 0.2}] [expr {$y + 0.4}] [expr {$x + $strap_x - 0.2}] \
        [expr {$y + $finger_w / 2 - 0.4}]
    stack m2 m3 [expr {$x - $strap_x + 0.2}] [expr {$y - $finger_w / 2 + 0.4}] [expr {$x + $strap_x - 0.2}] \
        [expr {$y - 0.4}]

    # Arm drop through the whole channel
    rect m3 [expr {$x - $strap_x}] [expr {$y - $finger_w / 2 - 0.05}] [expr {$x + $strap_x}] [expr {$y - 0.2}]
    rect m3 [expr {$x - 1.5}] $channel_bottom [expr {$x + 1.5}] [expr {$y - 0.2}]
    set by [expr {[bus_y $arm] + $bus_w / 2}]
    stack m3 m4 [expr {$x - 1.3}] [expr {$by - 0.6}] [expr {$x + 1.3}] [expr {$by + 0.6}]

    # Gate
    set jx [expr {$x - $switch_half_w - 0.4}]
    rect m1 $jx [expr {$y + $gate_in}] [expr {$x + $gate_end}] [expr {$y + $gate_out}]
    rect m1 $jx [expr {$y - $gate_out}] [expr {$x + $gate_end}] [expr {$y - $gate_in}]
    rect m1 $jx [expr {$y - $gate_out}] [expr {$jx + 0.4}] [expr {$y + $gate_out}]
    stack m1 m2 [expr {$jx + 0.07}] [expr {$y - $gate_out}] [expr {$jx + 0.33}] [expr {$y - $gate_out + 0.4}]
    rect m2 $jx 0 [expr {$jx + 0.4}] [expr {$y - $gate_out + 0.4}]
    pin ph$arm m2 $jx 0 [expr {$jx + 0.4}] 1.0
}
set switch_left [expr {[dict get $switch_x 1] - $switch_half_w - 0.4}]
set switch_right [expr {[dict get $switch_x 4] + $switch_half_w}]

# CX AND TANK
# Cx bottom plates and the top halves of the switches form the sw plane. Top plates go up on metal 5 to the lx bus.

set coupling_columns [expr {min(2, $coupling_count)}]
set coupling_rows [expr {($coupling_count + $coupling_columns - 1) / $coupling_columns}]
set coupling_x0 [expr {$right_x0 + 0.2}]
set coupling_y0 [expr {$switch_y + $switch_half_h + 2.0}]
set coupling_cell [device sky130_fd_pr__cap_mim_m3_1 w $coupling_w l $coupling_l]
for {set n 0} {$n < $coupling_count} {incr n} {
    set c [expr {$n % $coupling_columns}]
    set r [expr {$n / $coupling_columns}]
    set cx [expr {$coupling_x0 + $c * ($coupling_w + $gap_x) + $coupling_w / 2}]
    set cy [expr {$coupling_y0 + $r * ($coupling_l + $gap_y) + $coupling_l / 2}]
    mim $coupling_cell xcx[expr {$n + 1}] $cx $cy $coupling_w $coupling_l
    stack m4 m5 [expr {$cx - 0.9}] [expr {$cy - 1.5}] [expr {$cx + 0.9}] [expr {$cy + 1.5}]
}
set coupling_right [mim_bottom_right [expr {$coupling_x0 + ($coupling_columns - 1) * ($coupling_w + $gap_x) \
    + $coupling_w / 2}] $coupling_w]
set coupling_top [expr {$coupling_y0 + $coupling_rows * ($coupling_l + $gap_y) - $gap_y}]
rect m3 [expr {$coupling_x0 - 0.2}] [expr {$coupling_y0 - 0.2}] $coupling_right [expr {$coupling_top + 0.2}]
rect m3 $switch_left [expr {$switch_y + 0.2}] [expr {max($switch_right, $coupling_right)}] \
    [expr {$coupling_y0 - 0.2}]
pin sw m3 [expr {$coupling_x0}] [expr {$coupling_y0}] [expr {$coupling_x0 + 2}] [expr {$coupling_y0 + 2}]

# The tank sits over the first Cx column, its bottom plate joined to the C_H plane.
set tank_cx [expr {$coupling_x0 + $coupling_w / 2}]
set tank_cy [expr {$coupling_top + 2.5 + $tank_l / 2}]
set tank_cell [device sky130_fd_pr__cap_mim_m3_1 w $tank_w l $tank_l]
mim $tank_cell xctank $tank_cx $tank_cy $tank_w $tank_l
rect m3 [expr {$array_right - 1.0}] [expr {$tank_cy - $tank_l / 2}] [expr {$tank_cx - $tank_w / 2}] \
    [expr {$tank_cy + $tank_l / 2}]
stack m4 m5 [expr {$tank_cx - 0.9}] [expr {$tank_cy - 1.5}] [expr {$tank_cx + 0.9}] [expr {$tank_cy + 1.5}]

set lx_y [expr {$tank_cy + $tank_l / 2 + 1.0}]
for {set c 0} {$c < $coupling_columns} {incr c} {
    set cx [expr {$coupling_x0 + $c * ($coupling_w + $gap_x) + $coupling_w / 2}]
    rect m5 [expr {$cx - 1.5}] [expr {$coupling_y0 + 1.0}] [expr {$cx + 1.5}] [expr {$lx_y + 3.0}]
}
rect m5 [expr {$coupling_x0 + $coupling_w / 2 - 1.5}] $lx_y [expr {$cx + 1.5}] [expr {$lx_y + 3.0}]
pin lx m5 [expr {$coupling_x0 + $coupling_w / 2 - 1.5}] $lx_y [expr {$coupling_x0 + $coupling_w / 2 + 1.5}] \
    [expr {$lx_y + 3.0}]

# R_H
# One generator array of every strip, the arms interdigitated 1 2 3 4 4 3 2 1 and so on, with a dummy strip at
# each end tied to the guard ring. The arm ends face the channel and the vcm ends are strapped at the top.

set order {}
for {set s 0} {$s < $strip_count} {incr s} {
    set order [concat $order [expr {$s % 2 ? {4 3 2 1} : {1 2 3 4}}]]
}
set strips [expr {[llength $order] + 2}]
set strip_pitch [expr {$strip_w + 0.48}]
set strip_half [expr {($strip_l - 0.16) / 2}]
set rh_half_w [expr {($strips - 1) * $strip_pitch / 2 + $strip_w / 2 + 0.83}]
set rh_half_h [expr {$strip_half + 2.99}]
set rh_x [expr {max($switch_right, $coupling_right) + 1.5 + $rh_half_w}]
set rh_y [expr {$channel_top + 1.0 + $rh_half_h}]
set tag [string map {. p} [format %.2f $strip_w]]
set rh_cell [device sky130_fd_pr__res_high_po_$tag w $strip_w l $strip_l nx $strips \
    viagt 100 viagb 100 viagl 0 viagr 0]
place $rh_cell xrh $rh_x $rh_y $rh_half_w $rh_half_h

set pad_in [expr {$strip_half + 0.055}]
set pad_mid [expr {$strip_half + 1.08}]
set pad_out [expr {$strip_half + 2.1}]
set rh_ring [expr {$strip_half + 2.61}]
set riser [expr {min(0.5, $strip_w / 2 - 0.2)}]
for {set i 0} {$i < $strips} {incr i} {
    set sx [expr {$rh_x + ($i - ($strips - 1) / 2.0) * $strip_pitch}]
    if {$i == 0 || $i == $strips - 1} {
        rect m1 [expr {$sx - $riser}] [expr {$rh_y + $pad_out - 0.2}] [expr {$sx + $riser}] \
            [expr {$rh_y + $rh_ring + 0.1}]
        rect m1 [expr {$sx - $riser}] [expr {$rh_y - $rh_ring - 0.1}] [expr {$sx + $riser}] \
            [expr {$rh_y - $pad_out + 0.2}]
        continue
    }
    set arm [lindex $order [expr {$i - 1}]]
    stack m1 m2 [expr {$sx - $riser}] [expr {$rh_y - $pad_mid - 0.4}] [expr {$sx + $riser}] \
        [expr {$rh_y - $pad_mid + 0.4}]
    rect m2 [expr {$sx - $riser}] $channel_bottom [expr {$sx + $riser}] [expr {$rh_y - $pad_mid + 0.4}]
    set by [expr {[bus_y $arm] + $bus_w / 2}]
    stack m2 m4 [expr {$sx - 0.3}] [expr {$by - 0.5}] [expr {$sx + 0.3}] [expr {$by + 0.5}]
}
set inner [expr {(($strips - 2) * $strip_pitch - 0.48) / 2 - 0.02}]
rect m1 [expr {$rh_x - $inner}] [expr {$rh_y + $pad_in}] [expr {$rh_x + $inner}] [expr {$rh_y + $pad_out}]
set bus_right [expr {$rh_x + $inner}]

# Arm buses
# Each bus lies between two vss shields, so that every arm sees the same ground and no bus runs beside another.
foreach arm {1 2 3 4} {
    rect m4 0 [bus_y $arm] $bus_right [expr {[bus_y $arm] + $bus_w}]
    pin a$arm m4 0 [bus_y $arm] 2.0 [expr {[bus_y $arm] + $bus_w}]
}
rect m3 [expr {$array_x0 - 0.2}] $channel_bottom [expr {$array_x0 + 0.8}] [expr {$array_y0 + 1.0}]
for {set i 0} {$i <= 4} {incr i} {
    set sy [expr {$channel_bottom + $i * $bus_pitch}]
    rect m4 0 $sy $bus_right [expr {$sy + $shield_w}]
    stack m3 m4 [expr {$array_x0 - 0.1}] [expr {$sy + 0.1}] [expr {$array_x0 + 0.7}] [expr {$sy + $shield_w - 0.1}]
}

# KEEPER
# Over R_H, vcm end down to the R_H strap, sw end across to the sw plane

set keeper_half [expr {($keeper_l - 0.16) / 2}]
set keeper_half_w [expr {$keeper_w / 2 + 0.83}]
set keeper_half_h [expr {$keeper_half + 2.99}]
set keeper_y [expr {$rh_y + $rh_half_h + 0.5 + $keeper_half_h}]
set tag [string map {. p} [format %.2f $keeper_w]]
set keeper_cell [device sky130_fd_pr__res_high_po_$tag w $keeper_w l $keeper_l \
    viagt 0 viagb 100 viagl 0 viagr 0]
place $keeper_cell xrkeep $rh_x $keeper_y $keeper_half_w $keeper_half_h
set via_w [expr {min(0.5, $keeper_w / 2 - 0.2)}]
stack m1 m2 [expr {$rh_x - $via_w}] [expr {$rh_y + $pad_mid - 0.4}] [expr {$rh_x + $via_w}] \
    [expr {$rh_y + $pad_mid + 0.4}]
set keeper_low [expr {$keeper_y - $keeper_half - 1.08}]
stack m1 m2 [expr {$rh_x - $via_w}] [expr {$keeper_low - 0.4}] [expr {$rh_x + $via_w}] [expr {$keeper_low + 0.4}]
rect m2 [expr {$rh_x - $via_w}] [expr {$rh_y + $pad_mid}] [expr {$rh_x + $via_w}] $keeper_low
pin vcm m2 [expr {$rh_x - $via_w}] [expr {$rh_y + $pad_mid}] [expr {$rh_x + $via_w}] $keeper_low

# Guard ring link
rect m1 [expr {$rh_x - $keeper_half_w + 0.3}] [expr {$rh_y + $rh_ring}] [expr {$rh_x - $via_w - 0.3}] \
    [expr {$keeper_y - $keeper_half - 2.61}]

set keeper_high [expr {$keeper_y + $keeper_half + 1.08}]
stack m1 m3 [expr {$rh_x - $via_w}] [expr {$keeper_high - 0.4}] [expr {$rh_x + $via_w}] [expr {$keeper_high + 0.4}]
rect m3 [expr {$coupling_right - 1.0}] [expr {$keeper_high - 0.5}] [expr {$rh_x + $via_w}] \
    [expr {$keeper_high + 0.5}]
rect m3 [expr {$coupling_right - 1.0}] [expr {$coupling_top - 1.0}] $coupling_right [expr {$keeper_high + 0.5}]

# VSS
# The switch guard rings are chained on metal 1 to the R_H ring and to the C_H plane.

# Vias on both the side and the end of a resistor guard ring collide at its corners, so the chain turns down
# outside the R_H ring and meets its bottom side.
set chain_y [expr {$switch_y + $ring_top}]
set rh_ring_x [expr {$rh_x - $rh_half_w + 0.265}]
rect m1 [expr {$array_right - 1.3}] $chain_y [expr {$rh_ring_x - 0.5}] [expr {$chain_y + 0.23}]
rect m1 [expr {$rh_ring_x - 0.9}] [expr {$rh_y - $rh_ring - 0.23}] [expr {$rh_ring_x - 0.5}] [expr {$chain_y + 0.23}]
rect m1 [expr {$rh_ring_x - 0.9}] [expr {$rh_y - $rh_ring - 0.23}] [expr {$rh_ring_x + 0.3}] [expr {$rh_y - $rh_ring}]
stack m1 m3 [expr {$array_right - 1.3}] [expr {$chain_y - 0.4}] [expr {$array_right - 0.3}] [expr {$chain_y + 0.6}]

# OUTPUT
select top cell
puts "switch_bank: [llength $order] R_H strips, C_H [expr {4 * $hold_count}] units, bounding box [box values]"
file mkdir $outdir
gds write $outdir/switch_bank.gds
