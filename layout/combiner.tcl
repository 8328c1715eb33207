# Magic exits with status 0 after an error in a script, so the body runs inside a catch.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} message]} {
        puts stderr "[info script]: $message"
        exit 2
    }
    quit -noprompt
}

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root cells combiner.spice]
if {[info exists ::env(COMBINER_SCHEMATIC)]} {set schematic [file normalize $::env(COMBINER_SCHEMATIC)]}
set outdir [file join $root build layout]
set topcell combiner

# SCHEMATIC

proc read_subcircuits {path} {
    global ports devices
    set file [open $path]
    set lines {}
    foreach raw [split [read $file] \n] {
        set line [string tolower [string trim [lindex [split $raw {$;}] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports($name) [lrange $words 2 end]
            set devices($name) {}
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            if {![string match {[xrcm]*} $first]} {error "$path: $first in $name is not a kit device or subcircuit"}
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend nodes $word
                }
            }
            lappend devices($name) [dict create name $first model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
        }
    }
}

proc length_um {device key} {
    set text [dict get $device params $key]
    if {![regexp {^([-+0-9.eE]+)(u|um)?$} $text -> value unit]} {error "[dict get $device name]: $key=$text is not a length"}
    if {$unit eq "" && $value < 0.01} {set value [expr {$value * 1e6}]}
    return $value
}

proc kind {device} {
    global ports
    set model [dict get $device model]
    if {[info exists ports($model)]} {return subcircuit}
    if {[regexp {res_high_po} $model]} {return resistor}
    if {[regexp {cap_mim_m3_1} $model]} {return capacitor}
    if {[regexp {nfet_01v8$} $model]} {return nfet}
    error "[dict get $device name]: no generator is used here for $model"
}

# A res_high_po is drawn only in the kit's discrete widths, one generator each.
proc resistor_generator {device} {
    set model [dict get $device model]
    if {[regexp {res_high_po_(\d)p(\d+)$} $model -> whole fraction]} {
        set width "$whole.$fraction"
    } else {
        set width [length_um $device w]
    }
    set name [format %.2f $width]
    if {[lsearch {0.35 0.69 1.41 2.85 5.73} $name] < 0} {
        error "[dict get $device name]: w=$width is not a drawable res_high_po width"
    }
    return [list sky130::sky130_fd_pr__res_high_po_[string map {. p} $name] $width]
}

read_subcircuits $schematic
if {![info exists devices($topcell)]} {error "$schematic holds no subcircuit $topcell"}
foreach device $devices($topcell) {
    if {[kind $device] eq "nfet"} {error "[dict get $device name]: the combiner holds no transistor outside its R1 strings"}
}

# arms, ordered by their summing node
set arms {}
foreach device $devices($topcell) {
    if {[kind $device] ne "subcircuit"} continue
    set pins [dict create]
    foreach port $ports([dict get $device model]) net [dict get $device nodes] {dict set pins $port $net}
    lappend arms [list [dict get $pins o] [dict get $pins a] $pins [dict get $device model]]
}
set arms [lsort -index 0 $arms]
if {[llength $arms] != 4} {error "the combiner must have four R1 arms, not [llength $arms]"}
set stringcell [lindex $arms 0 3]
set onets [lmap arm $arms {lindex $arm 0}]
set anets [lmap arm $arms {lindex $arm 1}]

# tapped string: segments in order from a, and the switch at each tap
set segments {}
set taps {}
set net a
set used {}
while 1 {
    set next ""
    foreach device $devices($stringcell) {
        if {[kind $device] ne "resistor" || [lsearch $used [dict get $device name]] >= 0} continue
        lassign [dict get $device nodes] one two
        if {$one eq $net} {set next $two} elseif {$two eq $net} {set next $one} else continue
        lappend used [dict get $device name]
        lappend segments $device
        lappend taps $next
        break
    }
    if {$next eq ""} break
    set net $next
}
if {[llength $segments] == 0} {error "$stringcell has no resistor string from a"}
set switches {}
foreach tap $taps {
    set found ""
    foreach device $devices($stringcell) {
        if {[kind $device] ne "nfet"} continue
        lassign [dict get $device nodes] drain gate source
        if {($drain eq $tap && $source eq "o") || ($source eq $tap && $drain eq "o")} {set found $device}
    }
    if {$found eq ""} {error "$stringcell: no select switch from $tap to o"}
    lappend switches $found
}
if {[llength $devices($stringcell)] != 2 * [llength $segments]} {error "$stringcell holds devices besides its string and switches"}
set gates {}
foreach switch $switches {
    set gate [lindex [dict get $switch nodes] 1]
    set nets [lsort -unique [lmap arm $arms {dict get [lindex $arm 2] $gate}]]
    if {[llength $nets] != 1} {error "the arms drive $gate of their switches from different nets"}
    lappend gates [lindex $nets 0]
}
foreach switch $switches {
    foreach key {w l nf} {
        if {[dict get $switch params $key] ne [dict get [lindex $switches 0] params $key]} {error "the select switches differ in $key"}
    }
}

# C1 units, grouped by the node that their bottom plate joins
set capacitors {}
foreach device $devices($topcell) {
    if {[kind $device] ne "capacitor"} continue
    lassign [dict get $device nodes] plate bottom
    if {[lsearch $onets $bottom] < 0 || [lsearch $anets $plate] < 0} {error "[dict get $device name] is not between an arm and a summing node"}
    dict lappend capacitors $bottom $plate
    set unit [list [length_um $device w] [length_um $device l]]
    if {[info exists unitsize] && $unit ne $unitsize} {error "the C1 units differ in size"}
    set unitsize $unit
}
set units [llength [dict get $capacitors [lindex $onets 0]]]
foreach net $onets {
    if {![dict exists $capacitors $net] || [llength [dict get $capacitors $net]] != $units} {error "every summing node needs the same number of C1 units"}
}

# R_S from each summing node, R_F between the OTA's virtual grounds and outputs
set summing {}
set feedback {}
foreach device $devices($topcell) {
    if {[kind $device] ne "resistor"} continue
    lassign [dict get $device nodes] one two
    if {[lsearch $onets $one] >= 0} {
        dict set summing $one [list $two $device]
    } elseif {[lsearch $onets $two] >= 0} {
        dict set summing $two [list $one $device]
    } else {
        lappend feedback $device
    }
}
if {[dict size $summing] != 4 || [llength $feedback] != 2} {error "the combiner needs one R_S on each summing node and two R_F"}
set grounds {}
foreach net $onets {lappend grounds [lindex [dict get $summing $net] 0]}

# R_F in the order of the R_S ends they meet, each as {output device}
set ordered {}
foreach ground $grounds {
    foreach device $feedback {
        lassign [dict get $device nodes] one two
        if {$two eq $ground} {lappend ordered [list $one $device]} elseif {$one eq $ground} {lappend ordered [list $two $device]}
    }
}
if {[llength $ordered] != 2} {error "each R_F must run from an output to the R_S end of o1 or o3"}
set feedback $ordered

# GEOMETRY HELPERS
# Coordinates are in um on the 5 nm grid.

proc q {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {kind x y {size 0}} {
    set minimum [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set half [expr {max($size, $minimum) / 2.0}]
    box values [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# m2 line to m4 line through m3
proc stack24 {x y} {
    via via2 $x $y 0.3
    via via3 $x $y 0.34
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc text {name layer x1 y1 x2 y2 {port 1}} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    if {$port} {port make}
}

proc place {cell x y {orient 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell $orient child 0 0
}

proc generate {generator args} {
    return [magic::gencell_makecell $generator {*}$args]
}

# bounding box in um of a generated cell, which the generators centre on its origin
proc extent {cell} {
    global topcell
    load $cell
    select top cell
    set scale [cif scale out]
    set result [lmap value [box values] {q [expr {$value * $scale}]}]
    load $topcell
    return $result
}

proc width {box} {return [expr {[lindex $box 2] - [lindex $box 0]}]}
proc height {box} {return [expr {[lindex $box 3] - [lindex $box 1]}]}

# DEVICES

drc off
cellname create $topcell
load $topcell

set segcells {}
set segheights {}
set stripwidth 0
foreach segment $segments {
    lassign [resistor_generator $segment] generator width
    set cell [generate $generator w $width l [length_um $segment l] guard 0]
    lappend segcells $cell
    lappend segheights [height [extent $cell]]
    set stripwidth [expr {max($stripwidth, $width)}]
}

set switch [lindex $switches 0]
set fingers [dict get $switch params nf]
set fingerwidth [expr {[length_um $switch w] / $fingers}]
if {$fingerwidth < 1.5} {error "select switch fingers of $fingerwidth um leave no room for the source and drain bars"}
set mos [generate sky130::sky130_fd_pr__nfet_01v8 w $fingerwidth l [length_um $switch l] nf $fingers guard 0]
set mosbox [extent $mos]
set moswidth [width $mosbox]
set mosheight [height $mosbox]
# contact strips of the generated device, 0.145 um in from its diffusion edge
set strippitch [expr {($moswidth - 0.29) / $fingers}]

# Magic counts the m4 over each unit's bottom plate as wiring capacitance in parallel with C1, although capm
# shields it, so the top-plate contact is a 2 um strip at the east side rather than the whole plate.
lassign $unitsize unitw unitl
set contactwidth 2.0
set coverage [format %.2f [expr {min(100.0, 100.0 * $contactwidth / ($unitw - 0.4))}]]
set unitcell [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $unitw l $unitl ccov -$coverage]
set unitbox [extent $unitcell]
set platew [width $unitbox]
set plateh [height $unitbox]

set summingdevice [lindex [dict get $summing [lindex $onets 0]] 1]
lassign [resistor_generator $summingdevice] generator rswidth
set rscell [generate $generator w $rswidth l [length_um $summingdevice l] guard 0]
set rsheight [height [extent $rscell]]
foreach net $onets {
    set device [lindex [dict get $summing $net] 1]
    if {[dict get $device params] ne [dict get $summingdevice params] || [dict get $device model] ne [dict get $summingdevice model]} {
        error "the four R_S differ in size"
    }
}
set feedbackdevice [lindex $feedback 0 1]
if {[dict get $feedbackdevice params] ne [dict get [lindex $feedback 1 1] params]} {error "the two R_F differ in size"}
lassign [resistor_generator $feedbackdevice] generator rfwidth
set rfcell [generate $generator w $rfwidth l [length_um $feedbackdevice l] guard 0]
set rflength [height [extent $rfcell]]

# The generated resistor has its m1 contact head 0.06 to 2.105 um in from each end; vias go at its middle.
set headinset 1.08

# R1 BLOCK
# Six columns: a dummy strip, the four arms, a dummy strip. Segment k of every arm sits in row k, and the select
# switch of tap k sits above it in the same column, so each arm is wired exactly like the others.

# The junction bar lands on the contact heads near the strip's east edge, and the switch sits west of it.
proc stripx {i} {
    global fingers strippitch
    return [expr {($i - $fingers / 2.0) * $strippitch}]
}
set junctionx [expr {max(0.0, $stripwidth / 2.0 - 0.45)}]
set mosdx [expr {$junctionx - 0.95 - [stripx $fingers]}]
set trunkdx [expr {$mosdx + [stripx 1]}]
set westextent [expr {max($stripwidth / 2.0, $moswidth / 2.0 - $mosdx + 0.3)}]
set eastextent [expr {max($stripwidth / 2.0, $junctionx + 0.55)}]
set pitch [expr {$westextent + $eastextent + 1.0}]
set linkx 0.0
set firstx 1.3
proc column {c} {
    global firstx westextent pitch
    return [expr {$firstx + $westextent + $c * $pitch}]
}
set blockleft [expr {[column 0] - $westextent}]
set blockright [expr {[column 5] + $eastextent}]
set vssx [expr {$blockright + 1.2}]
set rowgap [expr {1.35 + $mosheight + 0.7}]

# Every bus, trunk group and channel has a vss line between each two signal lines and at both ends, so each arm
# and each summing node sees the same neighbours.
proc shielded {nets} {
    set result vss
    foreach net $nets {lappend result $net vss}
    return $result
}
proc linewidth {net} {return [expr {$net eq "vss" ? 0.3 : 0.4}]}
set abus [shielded $anets]
set obus [shielded $onets]
set trunknets [shielded [concat $anets $onets]]
set buspitch 0.7
set abase 0.6
proc aline {i} {global abase buspitch; return [expr {$abase + $i * $buspitch}]}
set vsslinky [expr {[aline [expr {[llength $abus] - 1}]] + 1.0}]
set r1bottom [expr {$vsslinky + 1.2}]

set y $r1bottom
set segbottom {}
set tapbase {}
foreach height $segheights {
    lappend segbottom $y
    lappend tapbase [expr {$y + $height}]
    set y [expr {$y + $height + $rowgap}]
}
set r1top $y
set nseg [llength $segcells]

for {set c 0} {$c < 6} {incr c} {
    set cx [column $c]
    for {set k 0} {$k < $nseg} {incr k} {
        place [lindex $segcells $k] $cx [expr {[lindex $segbottom $k] + [lindex $segheights $k] / 2.0}]
    }
}

# switch rows
set trunkbottom 0
for {set k 0} {$k < $nseg} {incr k} {
    set base [lindex $tapbase $k]
    set mosbottom [expr {$base + 1.35}]
    set mostop [expr {$mosbottom + $mosheight}]
    set yc [expr {$mosbottom + $mosheight / 2.0}]
    set ysource [expr {$yc - $fingerwidth / 4.0}]
    set ydrain [expr {$yc + $fingerwidth / 4.0}]
    set tapy [expr {$base + 0.85}]
    if {$k == 0} {set trunkbottom [expr {$ysource - 0.3}]}

    # substrate tap across the row, to vss at the right
    set tapleft $blockleft
    set tapright [expr {$vssx + 0.8}]
    rect psd $tapleft [expr {$base + 0.55}] $tapright [expr {$base + 1.15}]
    rect psc [expr {$tapleft + 0.2}] [expr {$tapy - 0.085}] [expr {$tapright - 0.2}] [expr {$tapy + 0.085}]
    rect li [expr {$tapleft + 0.12}] [expr {$tapy - 0.085}] [expr {$tapright - 0.12}] [expr {$tapy + 0.085}]
    via mcon [expr {$vssx + 0.4}] $tapy

    # gate straps over the poly contacts, joined at the left where the select enters
    rect m1 $linkx [expr {$mosbottom + 0.05}] [expr {$blockright + 0.3}] [expr {$mosbottom + 0.28}]
    rect m1 $linkx [expr {$mostop - 0.28}] [expr {$blockright + 0.3}] [expr {$mostop - 0.05}]
    rect m1 $linkx [expr {$mosbottom + 0.05}] [expr {$linkx + 0.5}] [expr {$mostop - 0.05}]
    text [lindex $gates $k] m1 $linkx [expr {$yc - 0.25}] [expr {$linkx + 0.5}] [expr {$yc + 0.25}]

    for {set c 1} {$c <= 4} {incr c} {
        set cx [column $c]
        set mx [expr {$cx + $mosdx}]
        place $mos $mx $yc
        rect m2 [expr {$mx + [stripx 0] - 0.2}] [expr {$ysource - 0.2}] [expr {$mx + [stripx $fingers] + 0.2}] [expr {$ysource + 0.2}]
        rect m2 [expr {$mx + [stripx 1] - 0.2}] [expr {$ydrain - 0.2}] [expr {$cx + $junctionx + 0.25}] [expr {$ydrain + 0.2}]
        for {set i 0} {$i <= $fingers} {incr i} {
            via via1 [expr {$mx + [stripx $i]}] [expr {$i % 2 ? $ydrain : $ysource}]
        }
        via via2 [expr {$cx + $trunkdx}] $ysource

        # junction from the head below to the head above, through the drain bar
        set jx [expr {$cx + $junctionx}]
        set lower [expr {$base - $headinset}]
        if {$k < $nseg - 1} {
            set upper [expr {[lindex $segbottom [expr {$k + 1}]] + $headinset}]
            via via1 $jx $upper
        } else {
            set upper $ydrain
        }
        rect m2 [expr {$jx - 0.25}] [expr {$lower - 0.2}] [expr {$jx + 0.25}] [expr {$upper + 0.2}]
        via via1 $jx $lower
    }

    # dummy strips tie to the tap
    foreach c {0 5} {
        via mcon [column $c] $tapy
        via via1 [column $c] $tapy
    }
}

# dummy columns: every head on one m2 bar
foreach c {0 5} {
    set cx [column $c]
    set bottom [expr {[lindex $segbottom 0] + $headinset}]
    set top [expr {[lindex $tapbase end] + 0.85}]
    rect m2 [expr {$cx - 0.25}] [expr {$bottom - 0.2}] [expr {$cx + 0.25}] [expr {$top + 0.2}]
    for {set k 0} {$k < $nseg} {incr k} {
        via via1 $cx [expr {[lindex $segbottom $k] + $headinset}]
        via via1 $cx [expr {[lindex $tapbase $k] - $headinset}]
    }
}

# TRUNKS
# Vertical m4 lines between the R1 block and the capacitor array, one for each net, in the order of the channels.

set trunkpitch 0.8
set trunkleft [expr {$vssx + 2.0}]
proc trunkx {i} {global trunkleft trunkpitch; return [expr {$trunkleft + $i * $trunkpitch}]}
proc trunkof {net} {global trunknets; return [trunkx [lsearch $trunknets $net]]}
set lasttrunk [expr {[llength $trunknets] - 1}]
set busright [expr {[trunkx $lasttrunk] + 0.6}]

# C1 ARRAY
# Rows pair up about a channel of m3 lines; the lower row of a pair is turned 180 degrees so that its stubs
# miss those of the upper row. Each stub crosses every line of its channel. A capm keeps 1.34 um from unrelated m3.

set total [expr {4 * $units}]
set rows 2
set best ""
for {set r 2} {$r <= $total} {incr r 2} {
    if {$total % $r} continue
    set height [expr {$r * ($plateh + 4.0)}]
    set score [expr {abs($height - ($r1top - $r1bottom))}]
    if {$best eq "" || $score < $best} {set best $score; set rows $r}
}
set cols [expr {$total / $rows}]

# common centroid: a cell and its point mirror belong to the same node
set order {}
for {set r 0} {$r < $rows / 2} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {lappend order [list $r $c]}
}
set half [llength $order]
set spare [expr {$units % 2 ? 2 : 0}]
for {set i 0} {$i < $half - $spare} {incr i} {
    lassign [lindex $order $i] r c
    set node [expr {($i + ($cols % 4 ? 0 : ($r % 2) * 2)) % 4}]
    set assign($r,$c) $node
    set assign([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) $node
}
# an odd count leaves two cells and their mirrors, one for each node
for {set i 0} {$i < $spare} {incr i} {
    lassign [lindex $order [expr {$half - $spare + $i}]] r c
    set assign($r,$c) $i
    set assign([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) [expr {$i + 2}]
}
foreach node {0 1 2 3} {set count($node) 0}
foreach cell [array names assign] {incr count($assign($cell))}
foreach node {0 1 2 3} {
    if {$count($node) != $units} {error "the array gives node $node $count($node) units, not $units"}
}

set dummy 4.0
foreach net $onets {set drawn($net) -1}
set platespace 1.4
set linegap 1.5
set channel [expr {2 * $linegap + ([llength $trunknets] - 1) * $buspitch + 0.4}]
set ringwidth 1.0
set ringleft [expr {[trunkx $lasttrunk] + 0.2 + 0.8}]

# unit geometry about its origin
set capmleft [expr {-$platew / 2.0 + 0.2}]
set platestubx [expr {$capmleft + $unitw - 0.2 - $coverage / 200.0 * ($unitw - 0.4)}]
set stripx [expr {$platew / 2.0 - 0.26}]
set platemetal [expr {$unitl / 2.0 - 0.195}]
set stripend [expr {$plateh / 2.0 - 0.06}]

set dummycol [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $dummy l $unitl]
set dummyrow [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $unitw l $dummy]
set dummycorner [generate sky130::sky130_fd_pr__cap_mim_m3_1 w $dummy l $dummy]
set dummywidth [expr {$dummy + $platew - $unitw}]
set dummyheight [expr {$dummy + 0.4}]

set ringbottom [expr {$vsslinky - 0.5}]
set x0 [expr {$ringleft + $ringwidth + $linegap + $dummywidth + $platespace}]
proc unitx {c} {global x0 platew platespace; return [expr {$x0 + $platew / 2.0 + $c * ($platew + $platespace)}]}
set arrayright [expr {[unitx [expr {$cols - 1}]] + $platew / 2.0}]
set ringright [expr {$arrayright + $platespace + $dummywidth + $linegap + $ringwidth}]

set y [expr {$ringbottom + $ringwidth + $linegap + $dummyheight + $platespace}]
set rowy {}
set channels {}
for {set r 0} {$r < $rows} {incr r} {
    lappend rowy [expr {$y + $plateh / 2.0}]
    if {$r % 2 == 0} {
        lappend channels [expr {$y + $plateh - 0.2}]
        set y [expr {$y + $plateh + $channel - 0.4}]
    } else {
        set y [expr {$y + $plateh + $platespace}]
    }
}
set arraytop [expr {$y - $platespace}]
set ringtop [expr {$arraytop + $platespace + $dummyheight + $linegap + $ringwidth}]

# BUSES
# Each arm's line runs the same length, and each stub crosses every line of its bus, so the four arms and the
# four summing nodes see the same wiring. The summing-node bus goes above the block, clear of every channel,
# whose m3 lines would otherwise meet its via stacks.

set obase [expr {$r1top + 0.6}]
set obusheight [expr {([llength $obus] - 1) * $buspitch}]
foreach capmtop $channels {
    set low [expr {$capmtop + $linegap - 0.6}]
    set high [expr {$capmtop + $channel - $linegap + 0.6}]
    if {$obase + $obusheight + 0.3 > $low && $obase - 0.3 < $high} {set obase [expr {$high + 0.3}]}
}
proc oline {i} {global obase buspitch; return [expr {$obase + $i * $buspitch}]}
proc olineof {net} {global obus; return [oline [lsearch $obus $net]]}
set otop [expr {[oline [expr {[llength $obus] - 1}]] + 0.2}]

for {set i 0} {$i < [llength $abus]} {incr i} {
    set net [lindex $abus $i]
    set y [aline $i]
    set half [expr {[linewidth $net] / 2.0}]
    rect m2 $linkx [expr {$y - $half}] $busright [expr {$y + $half}]
    if {$net eq "vss"} {
        via via1 [expr {$vssx + 0.4}] $y
        continue
    }
    text $net m2 $linkx [expr {$y - 0.2}] [expr {$linkx + 0.4}] [expr {$y + 0.2}]
    set cx [column [expr {[lsearch $anets $net] + 1}]]
    rect m1 [expr {$cx - 0.3}] [expr {[aline 0] - 0.2}] [expr {$cx + 0.3}] [expr {[lindex $segbottom 0] + $headinset}]
    via via1 $cx $y
    stack24 [trunkof $net] $y
}

set oleft $blockleft
for {set i 0} {$i < [llength $obus]} {incr i} {
    set net [lindex $obus $i]
    set y [oline $i]
    set half [expr {[linewidth $net] / 2.0}]
    rect m2 $oleft [expr {$y - $half}] $busright [expr {$y + $half}]
    if {$net eq "vss"} {
        via via1 [expr {$vssx + 0.4}] $y
        continue
    }
    text $net m2 [expr {$busright - 0.4}] [expr {$y - 0.2}] $busright [expr {$y + 0.2}] 0
    set tx [expr {[column [expr {[lsearch $onets $net] + 1}]] + $trunkdx}]
    rect m3 [expr {$tx - 0.3}] $trunkbottom [expr {$tx + 0.3}] [expr {$otop + 0.1}]
    via via2 $tx $y
    stack24 [trunkof $net] $y
}

# vss spine of the block, and the link to the capacitor array's ring
rect m1 $vssx [expr {[aline 0] - 0.2}] [expr {$vssx + 0.8}] $otop
text vss m1 $vssx [expr {$r1bottom + 1.0}] [expr {$vssx + 0.8}] [expr {$r1bottom + 1.8}]

# C1 ARRAY WIRING

# channel lines, in the order of the trunks; the vss lines tie to the ring
foreach capmtop $channels {
    for {set i 0} {$i < [llength $trunknets]} {incr i} {
        set net [lindex $trunknets $i]
        set ly [expr {$capmtop + $linegap + 0.2 + $i * $buspitch}]
        set half [expr {[linewidth $net] / 2.0}]
        rect m3 [expr {[trunkx 0] - 0.3}] [expr {$ly - $half}] [expr {$arrayright + 0.2}] [expr {$ly + $half}]
        if {$net eq "vss"} {
            via via3 [expr {$ringleft + 0.5}] $ly 0.34
        } else {
            via via3 [trunkx $i] $ly 0.34
            set line($net,$capmtop) $ly
        }
    }
}

for {set r 0} {$r < $rows} {incr r} {
    set cy [lindex $rowy $r]
    set lower [expr {$r % 2 == 0}]
    set capmtop [lindex $channels [expr {$r / 2}]]
    set first [expr {$capmtop + $linegap}]
    set last [expr {$capmtop + $channel - $linegap}]
    for {set c 0} {$c < $cols} {incr c} {
        set cx [unitx $c]
        set node $assign($r,$c)
        set bottomnet [lindex $onets $node]
        set platenet [lindex [dict get $capacitors $bottomnet] [incr drawn($bottomnet)]]
        if {$lower} {
            place $unitcell $cx $cy 180
            set px [expr {$cx - $platestubx}]
            set sx [expr {$cx - $stripx}]
            rect m4 [expr {$px - 0.3}] [expr {$cy + $platemetal - 0.3}] [expr {$px + 0.3}] $last
            rect m4 [expr {$sx - 0.24}] [expr {$cy + $stripend - 0.3}] [expr {$sx + 0.24}] $last
        } else {
            place $unitcell $cx $cy
            set px [expr {$cx + $platestubx}]
            set sx [expr {$cx + $stripx}]
            rect m4 [expr {$px - 0.3}] $first [expr {$px + 0.3}] [expr {$cy - $platemetal + 0.3}]
            rect m4 [expr {$sx - 0.24}] $first [expr {$sx + 0.24}] [expr {$cy - $stripend + 0.3}]
        }
        via via3 $px $line($platenet,$capmtop) 0.34
        via via3 $sx $line($bottomnet,$capmtop) 0.34
    }
}

# dummy ring: both plates of each dummy shorted, and tied out to an m4 ring on vss
proc dummy {cell cx cy w h side} {
    global ringleft ringright ringbottom ringtop ringwidth
    place $cell $cx $cy
    set capml [expr {$cx - ($w + 1.86) / 2.0 + 0.2}]
    set capmr [expr {$capml + $w}]
    set right [expr {$cx + ($w + 1.86) / 2.0}]
    rect m4 [expr {$capmr - 0.5}] [expr {$cy - 0.5}] [expr {$right - 0.02}] [expr {$cy + 0.5}]
    set top [expr {$cy + $h / 2.0 - 0.195}]
    set bottom [expr {$cy - $h / 2.0 + 0.195}]
    switch $side {
        left {rect m4 [expr {$ringleft + 0.5}] [expr {$cy - 0.5}] [expr {$capml + 0.5}] [expr {$cy + 0.5}]}
        right {rect m4 [expr {$right - 0.5}] [expr {$cy - 0.5}] [expr {$ringright - 0.5}] [expr {$cy + 0.5}]}
        bottom {rect m4 [expr {$capml + 0.5}] [expr {$ringbottom + 0.5}] [expr {$capml + 1.5}] [expr {$bottom + 0.5}]}
        top {rect m4 [expr {$capml + 0.5}] [expr {$top - 0.5}] [expr {$capml + 1.5}] [expr {$ringtop - 0.5}]}
    }
}
set leftx [expr {$ringleft + $ringwidth + $linegap + $dummywidth / 2.0}]
set rightx [expr {$ringright - $ringwidth - $linegap - $dummywidth / 2.0}]
set bottomy [expr {$ringbottom + $ringwidth + $linegap + $dummyheight / 2.0}]
set topy [expr {$ringtop - $ringwidth - $linegap - $dummyheight / 2.0}]
foreach cy $rowy {
    dummy $dummycol $leftx $cy $dummy $unitl left
    dummy $dummycol $rightx $cy $dummy $unitl right
}
for {set c 0} {$c < $cols} {incr c} {
    dummy $dummyrow [unitx $c] $bottomy $unitw $dummy bottom
    dummy $dummyrow [unitx $c] $topy $unitw $dummy top
}
foreach cx [list $leftx $rightx] {
    dummy $dummycorner $cx $bottomy $dummy $dummy bottom
    dummy $dummycorner $cx $topy $dummy $dummy top
}
rect m4 $ringleft $ringbottom $ringright [expr {$ringbottom + $ringwidth}]
rect m4 $ringleft [expr {$ringtop - $ringwidth}] $ringright $ringtop
rect m4 $ringleft $ringbottom [expr {$ringleft + $ringwidth}] $ringtop
rect m4 [expr {$ringright - $ringwidth}] $ringbottom $ringright $ringtop

# ring corner down to the block's vss spine
set cornerx [expr {$ringleft + 0.5}]
set cornery [expr {$ringbottom + 0.5}]
stack24 $cornerx $cornery
via via1 $cornerx $cornery 0.3
rect m2 [expr {$cornerx - 0.25}] [expr {$cornery - 0.25}] [expr {$cornerx + 0.25}] [expr {$cornery + 0.25}]
rect m1 $vssx [expr {$vsslinky - 0.3}] [expr {$cornerx + 0.25}] [expr {$vsslinky + 0.3}]
if {abs($cornery - $vsslinky) > 0.01} {error "the ring corner misses the vss link"}

# trunks, all the same length; the vss ones tie to the link
set trunktop [expr {max($otop, [lindex $channels end] + $channel) + 0.3}]
for {set i 0} {$i <= $lasttrunk} {incr i} {
    set net [lindex $trunknets $i]
    set half [expr {[linewidth $net] / 2.0}]
    rect m4 [expr {[trunkx $i] - $half}] [expr {[aline 0] - 0.3}] [expr {[trunkx $i] + $half}] $trunktop
    if {$net eq "vss"} {
        stack24 [trunkx $i] $vsslinky
        via via1 [trunkx $i] $vsslinky 0.3
    }
}

# SUMMING AND FEEDBACK RESISTORS
# R_S strips stand in a row with a dummy at each end, above the summing-node bus; R_F lies on its side above the
# capacitor array, a dummy at each side.

set rspitch [expr {$rswidth + 1.0}]
set rsbottom [expr {$otop + 1.0}]
set rscentre [expr {$rsbottom + $rsheight / 2.0}]
set rstophead [expr {$rsbottom + $rsheight - $headinset}]
set rsbottomhead [expr {$rsbottom + $headinset}]
set rsfirst [expr {[column 1] - $rspitch}]
set rfpitch [expr {$rfwidth + 1.0}]
set rfbase [expr {max($rsbottom + $rsheight + 1.5, $ringtop + 1.0 + $rfpitch + $rfwidth / 2.0)}]
set rfleft [expr {$ringleft + 2.0}]
set rfcentre [expr {$rfleft + $rflength / 2.0}]
set rfhead [expr {$rfleft + $headinset}]
set rfright [expr {$rfleft + $rflength - $headinset}]

set groundline(0) $rfbase
set groundline(1) [expr {$rfbase + $rfpitch}]
set commonline [expr {$rfbase + $rfpitch / 2.0}]
set linetop [expr {$groundline(1) + 0.2}]
set rsright [expr {$rsfirst + 5 * $rspitch}]
set groundnets [list [lindex $grounds 0] [lindex $grounds 2]]
set commonnet [lindex $grounds 1]
if {[lindex $grounds 3] ne $commonnet} {error "o2 and o4 must share their R_S end"}
set groundy [dict create [lindex $groundnets 0] $groundline(0) [lindex $groundnets 1] $groundline(1) $commonnet $commonline]

for {set i 0} {$i < 6} {incr i} {
    set x [expr {$rsfirst + $i * $rspitch}]
    place $rscell $x $rscentre
    rect m1 [expr {$x - 0.3}] [expr {[oline 0] - 0.2}] [expr {$x + 0.3}] $rsbottomhead
    if {$i == 0 || $i == 5} {
        via via1 $x [oline 0]
        via via1 $x $rsbottomhead
        via via1 $x $rstophead
        rect m2 [expr {$x - 0.25}] [expr {$rsbottomhead - 0.2}] [expr {$x + 0.25}] [expr {$rstophead + 0.2}]
        continue
    }
    set node [expr {$i - 1}]
    via via1 $x [olineof [lindex $onets $node]]
    rect m1 [expr {$x - 0.3}] $rstophead [expr {$x + 0.3}] $linetop
    via via1 $x [dict get $groundy [lindex $grounds $node]]
}
foreach net [list [lindex $groundnets 0] [lindex $groundnets 1]] {
    set y [dict get $groundy $net]
    rect m2 [expr {$rsfirst - 0.5}] [expr {$y - 0.2}] [expr {$rfhead + 0.3}] [expr {$y + 0.2}]
    text $net m2 [expr {$rsfirst - 0.5}] [expr {$y - 0.2}] [expr {$rsfirst - 0.1}] [expr {$y + 0.2}]
}
rect m2 [expr {$rsfirst - 0.5}] [expr {$commonline - 0.2}] [expr {$rsright + 0.5}] [expr {$commonline + 0.2}]
text $commonnet m2 [expr {$rsfirst - 0.5}] [expr {$commonline - 0.2}] [expr {$rsfirst - 0.1}] [expr {$commonline + 0.2}]

# R_F rows from the bottom: dummy, the R_F on the first virtual ground, the other, dummy
set rfrows [list "" [lindex $feedback 0] [lindex $feedback 1] ""]
for {set i 0} {$i < 4} {incr i} {
    set y [expr {$rfbase + ($i - 1) * $rfpitch}]
    place $rfcell $rfcentre $y 90
    set row [lindex $rfrows $i]
    if {$row eq ""} {
        via via1 $rfhead $y
        via via1 $rfright $y
        rect m2 $rfhead [expr {$y - 0.2}] [expr {$rfright + 0.55}] [expr {$y + 0.2}]
        continue
    }
    via via1 $rfhead $y
    text [lindex $row 0] m1 [expr {$rfright - 0.3}] [expr {$y - 0.3}] [expr {$rfright + 0.3}] [expr {$y + 0.3}]
}
# dummies joined at the far end and taken down to the ring
set rfdummyx [expr {min($rfright + 0.3, $ringright - 0.5)}]
rect m2 [expr {$rfdummyx - 0.25}] [expr {$ringtop - 0.5}] [expr {$rfdummyx + 0.25}] [expr {$rfbase + 2 * $rfpitch + 0.2}]
stack24 $rfdummyx [expr {$ringtop - 0.5}]

# OUTPUT

file mkdir $outdir
cd $outdir
select top cell
writeall force {*}[lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
gds write $topcell.gds
puts "COMBINER [format %.1f [expr {$ringright - $linkx}]] x [format %.1f [expr {max($rfbase + 2 * $rfpitch + $rfwidth / 2.0, $linetop) - $abase + 0.2}]] um"
