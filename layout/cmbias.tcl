source build/layout/cmbias.params.tcl

set top [dict get $params cell]

# RULES AND PITCHES (um)
set grid 0.005
set track_width 0.4
set track_pitch 0.7
set channel_clear 0.3
set device_gap 0.6
set ring_width 0.6
set ring_clear 0.7
set well_margin 0.4
set spine_width 0.5   ;# a via2's metal3 pad, so two pads close on a spine leave no notch
set spine_pitch 0.8
set block_gap 1.6
set res_gap 0.6
set group_gap 1.2
set level_pitch 0.8

# GEOMETRY HELPERS
proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.165
    square metal2 $x $y 0.165
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    # metal3 is kept at its least area of 0.24 um2.
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.22
    square metal4 $x $y 0.22
    square via3 $x $y 0.16
}

# Vertical and horizontal wires of a given width, centred on a line.
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Closed tap ring with its outer edge on the given box, contacted up to metal1.
proc ring {type x0 y0 x1 y1} {
    global ring_width
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set w $ring_width
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]]
    foreach side $sides {
        rect $diffusion {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }
    set inset [expr {($w - 0.17) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        set cut [list [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]]
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

# DEVICE CELLS
# Each cell is drawn by the kit's generator and then measured, so that the
# wiring follows whatever the generator drew for the current sizes.

# The generators draw their contacts wrongly while Magic's units are microns,
# so every reading in microns returns to internal units after it. Each
# generator sets its snap to internal, which also switches the units and warns
# when they are default, so they are kept internal from the start.
proc in_microns {script} {
    units microns
    set result [uplevel 1 $script]
    units internal
    return $result
}

units internal

proc extent {cell layer {window {-1000 -1000 1000 1000}}} {
    lassign $window x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $layer
    set found [in_microns {select bbox}]
    select clear
    lassign $found a b c d
    if {abs($c - $a) < 0.01 && abs($d - $b) < 0.01} {
        error "$cell has no $layer in $window"
    }
    return $found
}

proc outline {cell} {
    select top cell
    set found [in_microns {box values}]
    select clear
    return $found
}

proc centre {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

set cells [dict create]

proc mos {model w l side} {
    global cells
    set key [list mos $model $w $l $side]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    if {$side eq "top"} {
        lassign {1 0} topc botc
    } else {
        lassign {0 1} topc botc
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
    load $name
    if {[string match "pfet*" $model]} {
        lassign {pdiff pdc} diffusion contact
    } else {
        lassign {ndiff ndc} diffusion contact
    }
    set body [extent $name $diffusion]
    set left [extent $name $contact {-1000 -1000 0 1000}]
    set right [extent $name $contact {0 -1000 1000 1000}]
    set gate [extent $name pc]
    set record [dict create name $name body $body outline [outline $name] \
        left [centre $left] right [centre $right] gate [centre $gate] \
        contact_width [expr {[lindex $left 2] - [lindex $left 0]}]]
    dict set cells $key $record
    return $record
}

proc resistor {model w l} {
    global cells
    set key [list res $model $w $l]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set suffix [string map {. p} [format %.2f $w]]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${model}_$suffix \
        w $w l $l nx 1 m 1 guard 0]
    load $name
    set upper [extent $name xpc {-1000 0 1000 1000}]
    set lower [extent $name xpc {-1000 -1000 1000 0}]
    set record [dict create name $name outline [outline $name] \
        top [centre $upper] bottom [centre $lower] \
        width [expr {[lindex $upper 2] - [lindex $upper 0]}]]
    dict set cells $key $record
    return $record
}

# Several units are drawn as one column, whose top plates and bottom-plate
# contacts the generator joins in metal4. Only the lowest unit is measured,
# because it is placed where a single capacitor goes and the others stack north.
proc capacitor {model w l units} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nx 1 ny $units \
        tconnect 1 bconnect 1]
    load $name
    set column [extent $name mimcap]
    set lowest [list -1000 -1000 1000 [expr {[lindex $column 1] + $l + 0.5}]]
    return [dict create name $name outline [outline $name] \
        mim [extent $name mimcap $lowest] plate [extent $name metal3 $lowest] \
        top [extent $name mimcc $lowest]]
}

proc put_cell {record x y} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell [dict get $record name] child 0 0
}

# NETS AND TRACKS
# Every horizontal metal2 track is kept until the end, when each is run west
# to the vertical metal3 spine of its net.
set tracks {}
set landings {}

proc add_track {net y x0 x1} {
    global tracks
    lappend tracks [list $net $y $x0 $x1]
}

proc add_landing {net y} {
    global landings
    lappend landings [list $net $y]
}

# UNIT ORDERING
# Spread a units of A and b units of B along a row, mirror pairs first, so
# that each device is centred where the counts allow.
proc interleave {a b {first A}} {
    set n [expr {$a + $b}]
    set row [lrepeat $n {}]
    set left 0
    set right [expr {$n - 1}]
    set turn $first
    set counts [dict create A $a B $b]
    while {$left <= $right} {
        set other [expr {$turn eq "A" ? "B" : "A"}]
        set need [expr {$left == $right ? 1 : 2}]
        if {[dict get $counts $turn] < $need} {
            if {[dict get $counts $other] >= $need} {
                set turn $other
            } elseif {$need == 2} {
                lset row $left $turn
                lset row $right $other
                dict incr counts $turn -1
                dict incr counts $other -1
                incr left
                incr right -1
                continue
            }
        }
        lset row $left $turn
        lset row $right $turn
        dict incr counts $turn [expr {-$need}]
        incr left
        incr right -1
        set turn [expr {$turn eq "A" ? "B" : "A"}]
    }
    return $row
}

proc swapped {row} {
    return [lmap unit $row {expr {$unit eq "A" ? "B" : "A"}}]
}

# ROWS
# A row is a list of devices {record left gate right}. Gates are wired to
# the channel on the gate side, drains and sources to the other one.

proc device_entry {spec side nets} {
    lassign $spec model w l
    return [list [mos $model $w $l $side] {*}$nets]
}

proc spec {name} {
    global params
    set device [dict get $params $name]
    return [list [dict get $device model] [dict get $device w] [dict get $device l]]
}

proc count_of {name} {
    global params
    return [dict get $params $name units]
}

proc uniq {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {lappend seen $item}
    }
    return $seen
}

proc row_size {row} {
    global device_gap track_pitch channel_clear
    set devices [dict get $row devices]
    set width 0.0
    set low 1e9
    set high -1e9
    set gates {}
    set wires {}
    foreach device $devices {
        lassign $device record left gate right
        lassign [dict get $record body] x0 y0 x1 y1
        set width [expr {$width + ($x1 - $x0) + $device_gap}]
        lassign [dict get $record outline] a b c d
        set low [expr {min($low, $b)}]
        set high [expr {max($high, $d)}]
        lappend gates $gate
        lappend wires $left $right
    }
    set gates [uniq $gates]
    set wires [uniq $wires]
    set width [expr {$width - $device_gap}]
    set above [expr {$high + $channel_clear}]
    set below [expr {$low - $channel_clear}]
    if {[dict get $row side] eq "top"} {
        set above [expr {$above + [llength $gates] * $track_pitch}]
        set below [expr {$below - [llength $wires] * $track_pitch}]
    } else {
        set above [expr {$above + [llength $wires] * $track_pitch}]
        set below [expr {$below - [llength $gates] * $track_pitch}]
    }
    return [dict create width $width above $above below $below gates $gates wires $wires \
        low $low high $high]
}

# Track centres, counted away from the devices.
proc track_y {size side index} {
    global track_pitch channel_clear track_width
    set step [expr {$channel_clear + $track_width / 2.0 + $index * $track_pitch}]
    if {$side eq "up"} {
        return [expr {[dict get $size high] + $step}]
    }
    return [expr {[dict get $size low] - $step}]
}

proc draw_row {row size x0 y0 rail ring_x0 ring_x1} {
    global device_gap track_width
    set gate_side [expr {[dict get $row side] eq "top" ? "up" : "down"}]
    set wire_side [expr {$gate_side eq "up" ? "down" : "up"}]
    set gate_y [dict create]
    set index 0
    foreach net [dict get $size gates] {
        dict set gate_y $net [track_y $size $gate_side $index]
        incr index
    }
    set wire_y [dict create]
    set index 0
    foreach net [dict get $size wires] {
        dict set wire_y $net [track_y $size $wire_side $index]
        incr index
    }
    set spans [dict create]
    set x $x0
    foreach device [dict get $row devices] {
        lassign $device record left gate right
        lassign [dict get $record body] bx0 by0 bx1 by1
        set cx [expr {$x - $bx0}]
        put_cell $record $cx $y0
        set strip [expr {[dict get $record contact_width] + 0.06}]

        lassign [dict get $record gate] gx gy
        set ty [expr {$y0 + [dict get $gate_y $gate]}]
        vwire metal1 [expr {$cx + $gx}] [expr {$y0 + $gy}] $ty 0.23
        via1 [expr {$cx + $gx}] $ty
        dict lappend spans "g $gate" [expr {$cx + $gx}]

        foreach net [list $left $right] end {left right} {
            lassign [dict get $record $end] sx sy
            set ty [expr {$y0 + [dict get $wire_y $net]}]
            vwire metal1 [expr {$cx + $sx}] [expr {$y0 + $sy}] $ty $strip
            via1 [expr {$cx + $sx}] $ty
            dict lappend spans "w $net" [expr {$cx + $sx}]
        }
        set x [expr {$cx + $bx1 + $device_gap}]
    }

    # Each track spans its vias. The rail also lands on both sides of the ring.
    foreach {key xs} $spans {
        lassign $key kind net
        if {$kind eq "g"} {
            set y [expr {$y0 + [dict get $gate_y $net]}]
        } else {
            set y [expr {$y0 + [dict get $wire_y $net]}]
        }
        set xs [lsort -real $xs]
        set a [expr {[lindex $xs 0] - 0.165}]
        set b [expr {[lindex $xs end] + 0.165}]
        if {$net eq $rail} {
            via1 $ring_x0 $y
            via1 $ring_x1 $y
            set a $ring_x0
            set b $ring_x1
        }
        hwire metal2 $y $a $b $track_width
        add_track $net $y $a $b
    }
}

# BLOCKS
# A block is a stack of rows, listed from the top, inside a closed tap ring.
# NMOS blocks get a p+ ring on VSS, PMOS blocks an n+ ring on VDD in n-well.
proc draw_block {kind rows x0 y0} {
    global ring_width ring_clear well_margin
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set sizes {}
    set inner 0.0
    set height 0.0
    foreach row $rows {
        set size [row_size $row]
        lappend sizes $size
        set inner [expr {max($inner, [dict get $size width])}]
        set height [expr {$height + [dict get $size above] - [dict get $size below]}]
    }
    set edge [expr {$ring_width + $ring_clear}]
    set margin [expr {$kind eq "p" ? $well_margin : 0.0}]
    set rx0 [expr {$x0 + $margin}]
    set ry0 [expr {$y0 + $margin}]
    set rx1 [expr {$rx0 + $inner + 2 * $edge}]
    set ry1 [expr {$ry0 + $height + 2 * $edge}]
    if {$kind eq "p"} {
        rect nwell $x0 $y0 [expr {$rx1 + $margin}] [expr {$ry1 + $margin}]
    }
    # NMOS sit in a p+ tap ring on the substrate, PMOS in an n+ tap ring.
    ring [expr {$kind eq "n" ? "p" : "n"}] $rx0 $ry0 $rx1 $ry1
    set ring_x0 [expr {$rx0 + $ring_width / 2.0}]
    set ring_x1 [expr {$rx1 - $ring_width / 2.0}]

    set cursor [expr {$ry1 - $edge}]
    foreach row $rows size $sizes {
        set origin [expr {$cursor - [dict get $size above]}]
        set start [expr {$rx0 + $edge + ($inner - [dict get $size width]) / 2.0}]
        draw_row $row $size $start $origin $rail $ring_x0 $ring_x1
        set cursor [expr {$origin + [dict get $size below]}]
    }
    return [list $x0 $y0 [expr {$rx1 + $margin}] [expr {$ry1 + $margin}]]
}

# ============================================================
# DEVICE ROWS
# ============================================================

# BETA MULTIPLIER PAIR
# M1 and M2 in two mirrored rows (ABBA over BAAB for equal counts), each
# row ended by a dummy. Dummies in place of missing units keep the rows even.
proc pair_rows {} {
    set a [count_of m1]
    set b [count_of m2]
    if {$a == $b} {
        set upper [interleave [expr {($a + 1) / 2}] [expr {$a / 2}]]
        set lower [swapped $upper]
    } else {
        set upper [interleave [expr {($a + 1) / 2}] [expr {($b + 1) / 2}]]
        set lower [lreverse [interleave [expr {$a / 2}] [expr {$b / 2}]]]
    }
    set nets [dict create A {VBN VBN VSS} B {d2 VBN s2} D {VSS VSS VSS}]
    set rows {}
    foreach units [list $upper $lower] side {top bottom} {
        set devices {}
        foreach unit [list D {*}$units D] {
            set model [expr {$unit eq "B" ? "m2" : "m1"}]
            lappend devices [device_entry [spec $model] $side [dict get $nets $unit]]
        }
        lappend rows [dict create side $side devices $devices]
    }
    return $rows
}

# PMOS MIRROR AND OTA LOADS
# M4 and MOUT interleaved at the centre with the M3 units split around them.
proc mirror_rows {} {
    set centre [interleave [count_of m4] [count_of mout]]
    set m3 [count_of m3]
    set units [concat [lrepeat [expr {($m3 + 1) / 2}] C] $centre [lrepeat [expr {$m3 / 2}] C]]
    set nets [dict create A {d2 pg VDD} B {IOUT pg VDD} C {VBN pg VDD} D {VDD VDD VDD}]
    set models [dict create A m4 B mout C m3 D m3]
    set mirror {}
    foreach unit [list D {*}$units D] {
        lappend mirror [device_entry [spec [dict get $models $unit]] top [dict get $nets $unit]]
    }

    set load [count_of ota_load]
    set loads {}
    set units [interleave $load $load]
    set nets [dict create A {da da VDD} B {pg da VDD} D {VDD VDD VDD}]
    foreach unit [list D {*}$units D] {
        lappend loads [device_entry [spec ota_load] top [dict get $nets $unit]]
    }
    for {set index 0} {$index < [count_of su_load]} {incr index} {
        lappend loads [device_entry [spec su_load] top {su VBN VDD}]
    }
    return [list [dict create side top devices $loads] [dict create side top devices $mirror]]
}

# OTA INPUT PAIR, TAIL AND START-UP
proc ota_rows {} {
    set pair [count_of ota_in]
    set nets [dict create A {da d2 tail} B {pg VBN tail} D {VSS VSS VSS}]
    set devices {}
    foreach unit [list D {*}[interleave $pair $pair] D] {
        lappend devices [device_entry [spec ota_in] top [dict get $nets $unit]]
    }
    foreach {name net} {ota_tail {tail VBN VSS} su_sense {su VBN VSS} su_pull {pg su VSS}} {
        for {set index 0} {$index < [count_of $name]} {incr index} {
            lappend devices [device_entry [spec $name] top $net]
        }
    }
    return [list [dict create side top devices $devices]]
}

# ============================================================
# DRAWING
# ============================================================

set pair [pair_rows]
set ota [ota_rows]
set mirror [mirror_rows]
set rs [dict get $params rs]
set rz [dict get $params rz]
set cc [dict get $params cc]
set rs_cell [resistor [dict get $rs model] [dict get $rs w] [dict get $rs l]]
set rz_cell [resistor [dict get $rz model] [dict get $rz w] [dict get $rz l]]
set cc_cell [capacitor [dict get $cc model] [dict get $cc w] [dict get $cc l] \
    [dict get $cc units]]

# The top cell is new, so it has no file to read and load would say so
load $top -silent
box values 0 0 0 0

set x0 0.0
set y0 0.0
set extents {}
foreach {kind rows} [list n $pair n $ota p $mirror] {
    set extent [draw_block $kind $rows $x0 $y0]
    lappend extents $extent
    set y0 [expr {[lindex $extent 3] + $block_gap}]
}
set stack_x1 [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 2}]]

# ============================================================
# RESISTORS UNDER THE MIM CAPACITOR
# ============================================================

# A chain of straight segments joined in metal, with a dummy on each side.
# The chain starts on the given side of its first segment. Returns the two
# ends as {x side} and the x of the east dummy.
proc chain {record count x y first} {
    global res_gap
    set width [dict get $record width]
    set pitch [expr {$width + $res_gap}]
    set other [expr {$first eq "top" ? "bottom" : "top"}]
    for {set index 0} {$index < $count + 2} {incr index} {
        put_cell $record [expr {$x + $index * $pitch}] $y
    }
    for {set index 1} {$index < $count} {incr index} {
        set side [expr {$index % 2 ? $other : $first}]
        set level [expr {$y + [lindex [dict get $record $side] 1]}]
        set xa [expr {$x + $index * $pitch}]
        hwire metal1 $level $xa [expr {$xa + $pitch}] [expr {$width - 0.1}]
    }
    set last [expr {$count % 2 ? $other : $first}]
    return [list [list [expr {$x + $pitch}] $first] \
        [list [expr {$x + $count * $pitch}] $last] \
        [expr {$x + ($count + 1) * $pitch}]]
}

# Dummy segments and the VSS end go straight to the ring in metal1.
proc to_ring {record x y side ring_y0 ring_y1} {
    global ring_width
    set py [lindex [dict get $record $side] 1]
    if {$side eq "top"} {
        set target [expr {$ring_y1 - $ring_width / 2.0}]
    } else {
        set target [expr {$ring_y0 + $ring_width / 2.0}]
    }
    vwire metal1 $x [expr {$y + $py}] $target [expr {[dict get $record width] - 0.1}]
}

set rs_count [dict get $rs segments]
set rz_count [dict get $rz segments]
set rs_pitch [expr {[dict get $rs_cell width] + $res_gap}]
set rz_pitch [expr {[dict get $rz_cell width] + $res_gap}]
set res_half 0.0
foreach record [list $rs_cell $rz_cell] {
    lassign [dict get $record outline] a low b high
    set res_half [expr {max($res_half, $high, -$low)}]
}

set mim [dict get $cc_cell mim]
set plate [dict get $cc_cell plate]
set top_plate [dict get $cc_cell top]
set mim_height [expr {[lindex $mim 3] - [lindex $mim 1]}]

set edge [expr {$ring_width + $ring_clear}]
set group_width [expr {($rs_count + 1) * $rs_pitch + $group_gap + ($rz_count + 1) * $rz_pitch \
    + [dict get $rz_cell width]}]
set res_ring_width [expr {$group_width + 2 * $edge}]
set res_ring_height [expr {2 * $res_half + 2 * $edge}]

# The capacitor's lowest unit is centred over the resistor ring. Exits to the
# spines turn up to metal4 in a column just west of its bottom plate.
set exit_x [expr {$stack_x1 + $block_gap}]
set plate_x0 [expr {$exit_x + 2.0}]
set cap_x [expr {$plate_x0 - [lindex $plate 0]}]
set cap_y [expr {max($mim_height, $res_ring_height) / 2.0 + 4.0}]
set cell_y [expr {$cap_y - ([lindex $mim 1] + [lindex $mim 3]) / 2.0}]
set ring_x0 [expr {$cap_x + ([lindex $mim 0] + [lindex $mim 2]) / 2.0 - $res_ring_width / 2.0}]
set ring_x0 [expr {max($ring_x0, $plate_x0 + 0.5)}]
set ring_y0 [expr {$cap_y - $res_ring_height / 2.0}]
set ring_x1 [expr {$ring_x0 + $res_ring_width}]
set ring_y1 [expr {$ring_y0 + $res_ring_height}]
ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1

set start [expr {$ring_x0 + $edge + [dict get $rs_cell width] / 2.0}]
lassign [chain $rs_cell $rs_count $start $cap_y top] rs_first rs_last next
set start [expr {$next + $group_gap}]
lassign [chain $rz_cell $rz_count $start $cap_y bottom] rz_first rz_last next

foreach {record x} [list $rs_cell [expr {[lindex $rs_first 0] - $rs_pitch}] \
        $rs_cell [expr {[lindex $rs_last 0] + $rs_pitch}] \
        $rz_cell [expr {[lindex $rz_first 0] - $rz_pitch}] \
        $rz_cell [expr {[lindex $rz_last 0] + $rz_pitch}]] {
    to_ring $record $x $cap_y top $ring_y0 $ring_y1
    to_ring $record $x $cap_y bottom $ring_y0 $ring_y1
}
to_ring $rs_cell [lindex $rs_last 0] $cap_y [lindex $rs_last 1] $ring_y0 $ring_y1

# On each side the easternmost end takes the outermost level, so that no
# level crosses the riser of another.
set exits [list [list s2 $rs_cell {*}$rs_first] [list cz $rz_cell {*}$rz_first] \
    [list d2 $rz_cell {*}$rz_last]]
set levels [dict create top 0 bottom 0]
set m4_lines [dict create]
foreach exit [lsort -real -index 2 $exits] {
    lassign $exit net record x side
    set y [expr {$cap_y + [lindex [dict get $record $side] 1]}]
    dict incr levels $side
    set step [expr {$ring_width + 0.6 + [dict get $levels $side] * $level_pitch}]
    if {$side eq "top"} {
        set level [expr {$ring_y1 + $step}]
    } else {
        set level [expr {$ring_y0 - $step}]
    }
    via1 $x $y
    vwire metal2 $x $y $level $track_width
    hwire metal2 $level $exit_x $x $track_width
    via2 $exit_x $level
    if {$net eq "cz"} {
        # The bottom plate is metal3, so a strap from the via runs east onto it.
        hwire metal3 $level $exit_x [expr {$plate_x0 + 1.0}] $track_width
        vwire metal3 [expr {$plate_x0 + 0.7}] $level $cap_y 0.6
        # Metal3 that does not touch the capacitor must keep 1.34 um from it
        # (capm.11), so a strap that runs closer below it is widened up to its
        # edge, clear of the exit column's pads.
        set capm_y0 [expr {$cell_y + [lindex $mim 1]}]
        set run_top [expr {$level + $track_width / 2.0}]
        if {$run_top < $capm_y0 && $capm_y0 - $run_top < 1.34} {
            rect metal3 [expr {$exit_x + 0.55}] [expr {$level - $track_width / 2.0}] \
                [expr {$plate_x0 + 1.0}] [expr {$capm_y0 + 0.05}]
        }
    } else {
        via3 $exit_x $level
        add_landing $net $level
        dict set m4_lines $net [list $level $exit_x]
    }
}

put_cell $cc_cell $cap_x $cell_y

# Ring to VSS and top plate to pg, both on metal4 near the middle of the ring.
set middle [expr {($ring_y0 + $ring_y1) / 2.0}]
set ring_west [expr {$ring_x0 + $ring_width / 2.0}]
via1 $ring_west $middle
hwire metal2 $middle $exit_x $ring_west $track_width
via2 $exit_x $middle
via3 $exit_x $middle
add_landing VSS $middle
dict set m4_lines VSS [list $middle $exit_x]

# A small capacitor's top contact lies below the pg line, which then turns down
# onto it in metal4.
set pg_y [expr {$middle + 2 * $level_pitch}]
lassign $top_plate top_x0 top_y0 top_x1 top_y1
set pg_x [expr {$cap_x + min($top_x0 + 1.0, ($top_x0 + $top_x1) / 2.0)}]
if {$pg_y > $cell_y + $top_y1 - $track_width} {
    vwire metal4 $pg_x [expr {$cell_y + ($top_y0 + $top_y1) / 2.0}] \
        [expr {$pg_y + $track_width / 2.0}] $track_width
}
add_landing pg $pg_y
dict set m4_lines pg [list $pg_y $pg_x]

# ============================================================
# SPINES
# ============================================================

# A net gets a vertical metal3 spine west of the blocks when it has more than
# one track or landing, and every port gets one for its label.
set ports {VDD VSS IOUT VBN}
set points [dict create]
foreach item [concat $tracks $landings] {
    lassign $item net y
    dict lappend points $net $y
}
set spine_x [dict create]
set x [expr {-$block_gap}]
foreach net [lsort [dict keys $points]] {
    if {[llength [dict get $points $net]] > 1 || $net in $ports} {
        dict set spine_x $net $x
        set x [expr {$x - $spine_pitch}]
    }
}

foreach track $tracks {
    lassign $track net y a b
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        hwire metal2 $y $x $a $track_width
        via2 $x $y
    }
}
foreach {net line} $m4_lines {
    lassign $line y x1
    set x [dict get $spine_x $net]
    hwire metal4 $y $x $x1 $track_width
    via3 $x $y
}

# Ports are labelled at the foot of their spines.
set foot -1.5
foreach {net x} $spine_x {
    set ys [dict get $points $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} {
        set low $foot
    }
    vwire metal3 $x [expr {$low - 0.2}] [expr {$high + 0.2}] $spine_width
    if {$net in $ports} {
        square metal3 $x $foot 0.2
        label $net center metal3
    }
}

# ============================================================
# OUTPUT
# ============================================================

select top cell
puts "cell $top: [in_microns {box values}]"
file mkdir build/gds
gds write build/gds/$top.gds
quit -noprompt
