# SIZES
set levels 2                                    ;# levels in each ladder
set switch_n {model sg13_lv_nmos finger 7.5 l 0.5 fingers 20}    ;# 150 um; an even count for A B B A
set switch_p {model sg13_lv_pmos finger 10 l 0.25 fingers 180}
set pump {unit 29.2 nx 5 ny 5}                 ;# 21,316 um2 a pump, 170,528 um2 for all eight
set pump_mos {model sg13_lv_pmos finger 10 l 10 fingers 60 cells 10}    ;# MOS capacitor beside each pump
set bypass_p {model sg13_lv_pmos finger 5 l 0.5 fingers 4}
set bypass_n {model sg13_lv_nmos finger 5 l 2 fingers 2}
set inverter_p {model sg13_lv_pmos finger 1 l 1 fingers 1}
set inverter_n {model sg13_lv_nmos finger 0.5 l 1 fingers 1}

# BODIES
set body_p gate                                 ;# source or gate
set pmos_lines 2                                ;# PMOS pairs on one line (A B B A) or two
set isolated_n 1                                ;# LCPp NMOS in isolated p-wells on their lower rail
set well_tie vout                               ;# deep n-well of those p-wells: lower, upper or a net

# SPACINGS
set cell_gap 2.0
set row_gap 1.5
set strap 1.0                                   ;# height of a Metal4 strap under a row
set strap_space 0.6
set zone_gap 0.8
set iso_gap 1.5                                 ;# deep n-well edge to the cells inside it
set bus 0.6                                     ;# Metal3 bus width
set bus_pitch 3.0
set cap_gap 6.0                                 ;# caps to the nearest bus
set band_gap 4.0
set spine 6.0                                   ;# Metal5 strips joining the pump plates of one side
set mos_gap 8.0                                 ;# MOS capacitor column to its pump

set out build/layout/rectifier_core.gds

proc um {value} {format %.3f [expr {round($value / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# DEVICE PLACEMENT
# Every cell is generated at the origin, measured and moved, so only its centre matters.
# Magic drops a second copy of a cell placed exactly on the first, so rows park their cells apart.
proc centre {name x y flip} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ($x1 + $x2) / 2.0}]]um
    move n [um [expr {$y - ($y1 + $y2) / 2.0}]]um
    if {$flip < 0} {upsidedown}
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

proc place {name generator parameters x y flip} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    lassign [centre $name $x $y $flip] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}

# A finger under 0.65 um leaves no Metal2 space between its stripes and the generator's gate vias, so
# such a device is drawn without them and without a guard ring, and gets its gate via above the finger.
proc narrow {size} {expr {[dict get $size finger] < 0.65}}

proc mos_parameters {size fingers} {
    set guard [expr {![narrow $size]}]
    list w [dict get $size finger] l [dict get $size l] nf $fingers m 1 guard $guard conn_gates 1 \
        viasrc 80 viadrn 80 viagate [expr {$guard ? 100 : 0}] viagl 100 viagr 100 doports 0
}

# ROWS
# A row is a line of MOS cells with its Metal4 straps on the side away from the gates. The rail strap
# runs between the two pump nodes, so both couple to it alike.
# Each cell is {name size fingers drain gate source body}.
set rows {}

proc row {tag cells straps cursor flip {isolated 0}} {
    global cell_gap zone_gap strap strap_space iso_gap row_gap rows
    set widths {}
    set half 0
    set parking [expr {$cursor * 10.0}]
    foreach cell $cells {
        lassign $cell name size fingers
        set parking [expr {$parking - 1000}]
        set extent [place $name [dict get $size model] [mos_parameters $size $fingers] $parking -5000 1]
        lappend widths [lindex $extent 0]
        set half [expr {max($half, [lindex $extent 1])}]
    }
    set total [expr {-$cell_gap}]
    foreach width $widths {set total [expr {$total + 2 * $width + $cell_gap}]}
    set reach [expr {$half + $zone_gap + ($isolated ? $iso_gap + 1.2 : 0)}]
    set zone [expr {[llength $straps] * ($strap + $strap_space)}]
    set y [expr {$cursor + $flip * ($zone + $reach)}]
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach cell $cells width $widths {
        lassign $cell name size fingers
        set x [expr {$x + $width}]
        lassign [centre $name $x $y $flip] x1 y1 x2 y2
        lappend placed [concat $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set x [expr {$x + $width + $cell_gap}]
    }
    set levels {}
    set edge [expr {$y - $flip * $reach}]
    foreach net $straps {
        set far [expr {$edge - $flip * $strap}]
        lappend levels $net [list [expr {min($edge, $far)}] [expr {max($edge, $far)}]]
        set edge [expr {$far - $flip * $strap_space}]
    }
    lappend rows [dict create tag $tag y $y flip $flip half $half left [expr {-$total / 2.0}] \
        right [expr {$total / 2.0}] cells $placed straps $levels isolated $isolated]
    return [expr {$y + $flip * ($half + $row_gap)}]
}

# A PMOS pair is drawn on two lines, A B over B A, when pmos_lines is 2. Extra cells go on the second line.
# The second line takes its pump-node straps in the opposite order, so u and w get equal wiring.
proc lines {tag cells straps cursor flip} {
    global pmos_lines
    if {$pmos_lines < 2} {return [row $tag $cells $straps $cursor $flip]}
    set cursor [row ${tag}_a [lrange $cells 0 1] $straps $cursor $flip]
    set swapped [concat [lreverse [lrange $straps 0 2]] [lrange $straps 3 end]]
    return [row ${tag}_b [lrange $cells 2 end] $swapped $cursor $flip]
}

# Moves the last rows, cells and straps together, to centre them on their pump capacitors.
proc shift_rows {count shift} {
    global rows
    set shift [um $shift]
    set moved {}
    foreach r [lrange $rows end-[expr {$count - 1}] end] {
        set cells {}
        foreach cell [dict get $r cells] {
            select cell [lindex $cell 0]
            move n ${shift}um
            lappend cells [lreplace $cell end end [expr {[lindex $cell end] + $shift}]]
        }
        select clear
        dict set r cells $cells
        dict set r y [expr {[dict get $r y] + $shift}]
        set straps {}
        dict for {net span} [dict get $r straps] {
            lappend straps $net [list [expr {[lindex $span 0] + $shift}] [expr {[lindex $span 1] + $shift}]]
        }
        dict set r straps $straps
        lappend moved $r
    }
    set rows [concat [lrange $rows 0 end-$count] $moved]
}

# CELL WIRING
# Drains sit on even diffusion stripes, counted from the left, and sources on odd ones.
# The generator puts gate Metal2 at both ends of the fingers, so every stripe drops to its strap on Metal3.
# The gate leaves along the left edge of the cell and the body along the right.
proc wire_cell {cell flip straps} {
    lassign $cell name size fingers drain gate source body x y
    set pitch [expr {[dict get $size l] + 0.38}]
    set finger [dict get $size finger]
    set ring [expr {$fingers / 2.0 * $pitch + 0.51}]
    set reach [expr {max(0.1, 0.4 * $finger - 0.15)}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lassign [dict get $straps $net] low high
        set sx [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        rect via2 [expr {$sx - 0.1}] [expr {$y + $flip * 0.1}] [expr {$sx + 0.1}] [expr {$y - $flip * $reach}]
        if {[narrow $size]} {rect m2 [expr {$sx - 0.1}] [expr {$y - 0.4}] [expr {$sx + 0.1}] [expr {$y + 0.4}]}
        rect m3 [expr {$sx - 0.1}] [expr {$y + $flip * 0.2}] [expr {$sx + 0.1}] [expr {$flip > 0 ? $low : $high}]
        rect via3 [expr {$sx - 0.1}] [expr {$low + 0.05}] [expr {$sx + 0.1}] [expr {$high - 0.05}]
    }

    if {[narrow $size]} {
        set near [expr {$y + $flip * ($finger / 2.0 + 0.4)}]
        set far [expr {$y + $flip * ($finger / 2.0 + 0.7)}]
        set bar 0.3
        rect m1 [expr {$x - 0.4}] [expr {$y + $flip * ($finger / 2.0 + 0.14)}] [expr {$x + 0.4}] [expr {$far + $flip * 0.05}]
        rect via1 [expr {$x - $bar}] $near [expr {$x + $bar}] $far
    } else {
        set near [expr {$y + $flip * ($finger / 2.0 + 0.12)}]
        set far [expr {$y + $flip * ($finger / 2.0 + 0.32)}]
        set bar [expr {$fingers / 2.0 * $pitch - 0.1}]
    }
    rect via2 [expr {$x - $bar}] $near [expr {$x + $bar}] $far
    rect m3 [expr {$x - $ring - 0.15}] $near [expr {$x + $bar + 0.1}] $far
    lassign [dict get $straps $gate] low high
    rect m3 [expr {$x - $ring - 0.15}] $far [expr {$x - $ring + 0.15}] [expr {$flip > 0 ? $low : $high}]
    rect via3 [expr {$x - $ring - 0.1}] [expr {$low + 0.05}] [expr {$x - $ring + 0.1}] [expr {$high - 0.05}]

    if {[dict exists $straps $body] && ![narrow $size]} {
        lassign [dict get $straps $body] low high
        set rx [expr {$x + $ring}]
        rect via2 [expr {$rx - 0.1}] [expr {$y - 0.3}] [expr {$rx + 0.1}] [expr {$y + 0.3}]
        rect m3 [expr {$rx - 0.15}] [expr {$y + $flip * 0.3}] [expr {$rx + 0.15}] [expr {$flip > 0 ? $low : $high}]
        rect via3 [expr {$rx - 0.1}] [expr {$low + 0.05}] [expr {$rx + 0.1}] [expr {$high - 0.05}]
    }
}

# PAIRS
# Every pair is drawn A B B A, each half with half the fingers, so both share one centroid.
proc pair {prefix size u w rail body} {
    set half [expr {[dict get $size fingers] / 2}]
    set gate_body [expr {$body eq "gate"}]
    set a_body [expr {$gate_body ? $w : $body}]
    set b_body [expr {$gate_body ? $u : $body}]
    list [list ${prefix}A1 $size $half $u $w $rail $a_body] [list ${prefix}B1 $size $half $w $u $rail $b_body] \
         [list ${prefix}B2 $size $half $w $u $rail $b_body] [list ${prefix}A2 $size $half $u $w $rail $a_body]
}

proc p_body {rail} {
    global body_p
    expr {$body_p eq "gate" ? "gate" : $rail}
}

# FLOOR PLAN
cellname rename (UNNAMED) rectifier_core
load rectifier_core
# The CCR sits on y = 0. LCPp levels grow upwards and LCPn levels downwards as its mirror image.
set unit [dict get $pump unit]
set cap_pitch [expr {$unit + 1.2}]
set cap_width [expr {[dict get $pump nx] * $cap_pitch}]
set cap_height [expr {[dict get $pump ny] * $cap_pitch}]

# One MOS capacitor cell is generated and measured first, because its height sets the band height.
set mos_fingers [expr {[dict get $pump_mos fingers] / [dict get $pump_mos cells]}]
lassign [place probe [dict get $pump_mos model] [mos_parameters $pump_mos $mos_fingers] -3000 -3000 1] mos_half_x mos_half_y
select cell probe
delete
select clear
set mos_pitch [expr {2 * $mos_half_y + $zone_gap + 2 * $strap + $strap_space + $row_gap}]
set column_height [expr {[dict get $pump_mos cells] * $mos_pitch - $row_gap}]
set block_height [expr {max($cap_height, $column_height)}]

set top [lines ccr_p [pair MPC $switch_p rfp rfn cp [p_body cp]] {rfp cp rfn} 0 1]
set bottom [row ccr_n [pair MNC $switch_n rfp rfn cn vss] {rfp cn rfn} 0 -1]

set bands {}
foreach side {p n} flip {1 -1} {
    set cursor [expr {$side eq "p" ? $top : $bottom}]
    for {set k 1} {$k <= $levels} {incr k} {
        set u ${side}u$k
        set w ${side}w$k
        if {$side eq "p"} {
            set lower [expr {$k == 1 ? "cp" : "dp[expr {$k - 1}]"}]
            set upper [expr {$k == $levels ? "vout" : "dp$k"}]
            set first [pair MNP$k $switch_n $u $w $lower $lower]
            set first_straps [list $u $lower $w]
            if {$isolated_n && $well_tie ni {lower upper}} {lappend first_straps $well_tie}
            set second [pair MPP$k $switch_p $u $w $upper [p_body $upper]]
            set second_straps [list $u $upper $w]
            if {$k == 1} {
                lappend second [list MBYPP $bypass_p [dict get $bypass_p fingers] $upper range_hi_b vout vout]
                lappend second_straps vout range_hi_b
            }
            set isolated $isolated_n
        } else {
            set upper [expr {$k == 1 ? "cn" : "dn[expr {$k - 1}]"}]
            set lower [expr {$k == $levels ? "vss" : "dn$k"}]
            set first [pair MPN$k $switch_p $u $w $upper [p_body $upper]]
            set first_straps [list $u $upper $w]
            set second [pair MNN$k $switch_n $u $w $lower vss]
            set second_straps [list $u $lower $w]
            if {$k == 1} {
                lappend second [list MBYPN $bypass_n [dict get $bypass_n fingers] $lower range_hi vss vss] \
                    [list MINVN $inverter_n [dict get $inverter_n fingers] range_hi_b range_hi vss vss] \
                    [list MINVP $inverter_p [dict get $inverter_p fingers] range_hi_b range_hi vout vout]
                lappend second_straps vss range_hi range_hi_b vout
            }
            set isolated 0
        }
        set start [expr {$cursor + $flip * $band_gap / 2.0}]
        set before [llength $rows]
        if {$side eq "p"} {
            set cursor [row ${side}${k}_first $first $first_straps $start $flip $isolated]
            set cursor [lines ${side}${k}_second $second $second_straps $cursor $flip]
        } else {
            set cursor [lines ${side}${k}_first $first $first_straps $start $flip]
            set cursor [row ${side}${k}_second $second $second_straps $cursor $flip]
        }
        set height [expr {abs($cursor - $start)}]
        if {$height < $block_height} {
            set shift [expr {$flip * ($block_height - $height) / 2.0}]
            shift_rows [expr {[llength $rows] - $before}] $shift
            set cursor [expr {$start + $flip * $block_height}]
        }
        lappend bands [dict create u $u w $w flip $flip centre [expr {$start + $flip * max($height, $block_height) / 2.0}]]
        set cursor [expr {$cursor + $flip * $band_gap / 2.0}]
    }
}

# BUS POSITIONS
# The pump-node buses sit next to the switches, so the u and w straps are equally long and cross nothing.
set left 0
set right 0
foreach r $rows {
    set left [expr {min($left, [dict get $r left])}]
    set right [expr {max($right, [dict get $r right])}]
}
set x_u [expr {$left - $bus_pitch}]
set x_link [expr {$x_u - $bus_pitch}]
set x_w [expr {$right + $bus_pitch}]
set x_vout [expr {$x_w + $bus_pitch}]
set x_vss [expr {$x_vout + $bus_pitch}]
set x_rhb [expr {$x_vss + $bus_pitch}]
set cap_right [expr {round(($x_link - $cap_gap) * 100) / 100.0}]
set cap_left [expr {$cap_right - $cap_width}]
set cap_w_left [expr {round(($x_rhb + $cap_gap) * 100) / 100.0}]
set x_rfp [expr {$cap_right - 3.0}]
set x_rfn [expr {$cap_w_left + 3.0}]

proc bus_x {net} {
    global x_u x_w x_link x_vout x_vss x_rhb x_rfp x_rfn
    switch -glob -- $net {
        rfp {return $x_rfp}
        rfn {return $x_rfn}
        ?u* {return $x_u}
        ?w* {return $x_w}
        vout {return $x_vout}
        vss {return $x_vss}
        range_hi_b {return $x_rhb}
        range_hi {return ""}
        default {return $x_link}
    }
}

# STRAPS AND CELL WIRING
array set reach {}
foreach r $rows {
    set straps [dict get $r straps]
    foreach cell [dict get $r cells] {
        wire_cell $cell [dict get $r flip] $straps
    }
    dict for {net span} $straps {
        lassign $span low high
        set x1 [expr {[dict get $r left] - 0.5}]
        set x2 [expr {[dict get $r right] + 0.5}]
        set bx [bus_x $net]
        if {$bx ne ""} {
            set x1 [expr {min($x1, $bx - 0.6)}]
            set x2 [expr {max($x2, $bx + 0.6)}]
            rect via3 [expr {$bx - 0.2}] [expr {$low + 0.1}] [expr {$bx + 0.2}] [expr {$high - 0.1}]
            lappend reach($net) $low $high
        }
        rect m4 $x1 $low $x2 $high
    }
}

# ISOLATED WELLS
# The kit's ring overlaps the deep n-well by 0.365 um, so it is widened inwards to the 0.62 um that nmosi.d asks.
# The ring is tied at a corner to a strap of its own row (the lower rail or a net of its own), or to the
# upper rail in the straps of the PMOS row next to it, between that row's first two cells. Each tie stays
# clear of every diffusion stripe.
set isolboxes [list]
if {$isolated_n} {
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set r [lindex $rows $index]
        if {![dict get $r isolated]} continue
        set y [dict get $r y]
        set reach_y [expr {[dict get $r half] + $iso_gap}]
        set x1 [expr {[dict get $r left] - $iso_gap}]
        set x2 [expr {[dict get $r right] + $iso_gap}]
        box values [um $x1] [um [expr {$y - $reach_y}]] [um $x2] [um [expr {$y + $reach_y}]]
        sg13g2::deep_nwell_draw
        set tie [expr {$well_tie eq "lower" ? [lindex [dict keys [dict get $r straps]] 1] : $well_tie}]
        if {$well_tie eq "upper"} {set tie [lindex [dict keys [dict get [lindex $rows [expr {$index + 1}]] straps]] 1]}
        lappend isolboxes [list [dict get $r tag] [lindex [dict keys [dict get $r straps]] 1] $tie \
            [um $x1] [um [expr {$y - $reach_y}]] [um $x2] [um [expr {$y + $reach_y}]]]
        set x1n [expr {$x1 - 0.425}]
        set x2n [expr {$x2 + 0.425}]
        set y1n [expr {$y - $reach_y - 0.425}]
        set y2n [expr {$y + $reach_y + 0.425}]
        rect nwell $x1n $y1n [expr {$x1 + 0.8}] $y2n
        rect nwell [expr {$x2 - 0.8}] $y1n $x2n $y2n
        rect nwell $x1n $y1n $x2n [expr {$y - $reach_y + 0.8}]
        rect nwell $x1n [expr {$y + $reach_y - 0.8}] $x2n $y2n

        set tx [expr {$x1 + 0.6}]
        if {$well_tie eq "upper"} {
            set neighbour [lindex $rows [expr {$index + 1}]]
            set straps [dict get $neighbour straps]
            set ty [expr {$y + $reach_y}]
            lassign [dict get $neighbour cells] first second
            set gap [expr {([lindex $first end-1] + [lindex $second end-1]) / 2.0}]
            if {$gap > $x1 + 0.6 && $gap < $x2 - 0.6} {set tx $gap}
            set net [lindex [dict keys $straps] 1]
        } else {
            set straps [dict get $r straps]
            set ty [expr {$y - $reach_y}]
            set net [expr {$well_tie eq "lower" ? [lindex [dict keys $straps] 1] : $well_tie}]
            lassign [dict get $straps $net] low high
            rect m4 [expr {$tx - 0.3}] $low [dict get $r left] $high
        }
        lassign [dict get $straps $net] low high
        rect m1 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
        rect via1 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        rect via2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        rect m3 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty > $high ? $low : $high}]
        rect via3 [expr {$tx - 0.1}] [expr {$low + 0.05}] [expr {$tx + 0.1}] [expr {$high - 0.05}]
    }
}

# PUMP CAPACITORS
# A top plate comes down onto its node's strap nearest the CCR, where no other strap crosses the bus.
proc landing {net} {
    global rows
    foreach r $rows {
        if {[dict exists [dict get $r straps] $net]} {
            lassign [dict get $r straps $net] low high
            return [expr {($low + $high) / 2.0}]
        }
    }
}

# MOS CAPACITORS
# Each pump has a PMOS capacitor in a column of cells on the far side of its array, so the columns of
# rfp and rfn mirror each other. A cell takes the gate strap next to it and the rail strap beyond that.
# The rail strap rises to Metal5 at the array end and joins the array's bottom plates. The gate straps
# rise to a TopMetal1 bar at the outer end, and TopMetal1 strips run over the column to the top plate.
proc mos_column {net rail x0 y0 centre flip} {
    global pump pump_mos mos_fingers mos_half_x mos_half_y mos_pitch column_height cap_width cap_pitch mos_gap
    global zone_gap strap strap_space
    set side [expr {$x0 < 0 ? -1 : 1}]
    set edge [expr {$x0 < 0 ? $x0 : $x0 + $cap_width}]
    set x [expr {$edge + $side * ($mos_gap + $mos_half_x)}]
    set inner [expr {$x - $side * ($mos_half_x + 1.5)}]
    set outer [expr {$x + $side * ($mos_half_x + 1.5)}]
    set sheet [expr {$x0 < 0 ? $x0 + 2.0 : $x0 + $cap_width - 2.0}]
    set plate [expr {$x0 < 0 ? $x0 + 4.0 : $x0 + $cap_width - 4.0}]
    set tag [string toupper $net]
    set gates {}
    for {set k 0} {$k < [dict get $pump_mos cells]} {incr k} {
        set base [expr {$centre - $flip * $column_height / 2.0 + $flip * $k * $mos_pitch}]
        set gate_far [expr {$base + $flip * ($strap + $strap_space)}]
        set gate_near [expr {$gate_far + $flip * $strap}]
        set straps [dict create $rail [lsort -real [list $base [expr {$base + $flip * $strap}]]] \
            $net [lsort -real [list $gate_far $gate_near]]]
        set y [expr {$gate_near + $flip * ($zone_gap + $mos_half_y)}]
        set name MC${tag}_[expr {$k + 1}]
        lassign [place $name [dict get $pump_mos model] [mos_parameters $pump_mos $mos_fingers] $x $y $flip] half_x half_y
        wire_cell [list $name $pump_mos $mos_fingers $rail $net $rail $rail $x $y] $flip $straps

        lassign [dict get $straps $rail] low high
        set middle [expr {($low + $high) / 2.0}]
        rect m4 [expr {$inner - $side * 1.0}] $low $x $high
        rect m4 [expr {$x - $half_x - 0.5}] $low [expr {$x + $half_x + 0.5}] $high
        rect via4 [expr {$inner - 0.5}] [expr {$middle - 0.35}] [expr {$inner + 0.5}] [expr {$middle + 0.35}]
        rect m5 [expr {$inner + $side * 1.2}] [expr {$middle - 1.2}] $plate [expr {$middle + 1.2}]

        lassign [dict get $straps $net] low high
        set middle [expr {($low + $high) / 2.0}]
        rect m4 [expr {$x - $half_x - 0.5}] $low [expr {$x + $half_x + 0.5}] $high
        rect m4 $x $low [expr {$outer + $side * 1.0}] $high
        rect via4 [expr {$outer - 0.5}] [expr {$middle - 0.35}] [expr {$outer + 0.5}] [expr {$middle + 0.35}]
        rect m5 [expr {$outer - 1.2}] [expr {$middle - 1.2}] [expr {$outer + 1.2}] [expr {$middle + 1.2}]
        rect via5 [expr {$outer - 1.0}] [expr {$middle - 1.0}] [expr {$outer + 1.0}] [expr {$middle + 1.0}]
        lappend gates $middle
    }
    rect m6 [expr {$outer - 1.6}] [expr {[tcl::mathfunc::min {*}$gates] - 1.6}] \
        [expr {$outer + 1.6}] [expr {[tcl::mathfunc::max {*}$gates] + 1.6}]

    # The strips to the top plate cross the array edge at the middle of a unit row, because TopMetal1
    # beside a unit edge breaks MIM.e.
    for {set j 0} {$j < [dict get $pump ny]} {incr j} {
        set middle [expr {$y0 + ($j + 0.5) * $cap_pitch}]
        rect m6 $outer [expr {$middle - 1.6}] $sheet [expr {$middle + 1.6}]
    }
}

# Unit cells abut on their Metal5 plates. Narrow Metal5 spines join the blocks of one side, because
# plain Metal5 wider than 30 um needs slits. Unit corners stay on a 10 nm grid, so the TopMetal1 sheet
# meets every unit plate without a sliver.
set count 0
foreach band $bands {
    foreach net [list [dict get $band u] [dict get $band w]] x0 [list $cap_left $cap_w_left] {
        set y0 [expr {round(([dict get $band centre] - $cap_height / 2.0) * 100) / 100.0}]
        for {set i 0} {$i < [dict get $pump nx]} {incr i} {
            for {set j 0} {$j < [dict get $pump ny]} {incr j} {
                set cx [expr {$x0 + ($i + 0.5) * $cap_pitch}]
                set cy [expr {$y0 + ($j + 0.5) * $cap_pitch}]
                place C[incr count] cap_cmim [list w $unit l $unit doports 0] $cx $cy 1
            }
        }
        rect m6 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + $cap_width - 0.8}] [expr {$y0 + $cap_height - 0.8}]

        set bx [bus_x $net]
        set by [landing $net]
        set inner [expr {$x0 < 0 ? $x0 + $cap_width - 0.8 : $x0 + 0.8}]
        rect m6 $inner [expr {$by - 1.6}] $bx [expr {$by + 1.6}]
        rect m6 [expr {$bx - 1.6}] [expr {$by - 1.6}] [expr {$bx + 1.6}] [expr {$by + 1.6}]
        rect m5 [expr {$bx - 1.2}] [expr {$by - 1.2}] [expr {$bx + 1.2}] [expr {$by + 1.2}]
        rect via5 [expr {$bx - 1.0}] [expr {$by - 1.0}] [expr {$bx + 1.0}] [expr {$by + 1.0}]
        rect via4 [expr {$bx - 0.5}] [expr {$by - 0.35}] [expr {$bx + 0.5}] [expr {$by + 0.35}]

        set rail [expr {$x0 < 0 ? "rfp" : "rfn"}]
        mos_column $net $rail $x0 $y0 [dict get $band centre] [dict get $band flip]
    }
}

set low 0
set high 0
foreach r $rows {
    dict for {net span} [dict get $r straps] {
        set low [expr {min($low, [lindex $span 0])}]
        set high [expr {max($high, [lindex $span 1])}]
    }
}
foreach band $bands {
    set low [expr {min($low, [dict get $band centre] - $block_height / 2.0)}]
    set high [expr {max($high, [dict get $band centre] + $block_height / 2.0)}]
}
foreach x0 [list $cap_left $cap_w_left] {
    foreach offset [list 0 [expr {($cap_width - $spine) / 2.0}] [expr {$cap_width - $spine}]] {
        rect m5 [expr {$x0 + $offset}] $low [expr {$x0 + $offset + $spine}] $high
    }
}

# RF FEEDS
foreach net {rfp rfn} {
    set bx [bus_x $net]
    lassign [list [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]] y1 y2
    rect m4 [expr {$bx - 0.7}] $y1 [expr {$bx + 0.7}] $y2
    rect via3 [expr {$bx - 0.2}] [expr {$y1 + 0.1}] [expr {$bx + 0.2}] [expr {$y2 - 0.1}]
    rect via4 [expr {$bx - 0.5}] [expr {$y1 + 0.1}] [expr {$bx + 0.5}] [expr {$y2 - 0.1}]
}

# BUSES
foreach net [array names reach] {
    set bx [bus_x $net]
    set ys $reach($net)
    rect m3 [expr {$bx - $bus / 2.0}] [tcl::mathfunc::min {*}$ys] [expr {$bx + $bus / 2.0}] [tcl::mathfunc::max {*}$ys]
}

# PORTS
proc port_label {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    port make
}

foreach r $rows {
    dict for {net span} [dict get $r straps] {
        if {$net in {vout vss range_hi}} {
            lassign $span low high
            set x [expr {$net eq "range_hi" ? [dict get $r right] : [bus_x $net] - 0.6}]
            if {![info exists labelled($net)]} {
                port_label $net m4 [expr {$x - 0.4}] $low $x $high
                set labelled($net) 1
            }
        }
    }
}
port_label rfp m5 [expr {$cap_left + 1}] [expr {$low + 1}] [expr {$cap_left + 3}] [expr {$low + 3}]
port_label rfn m5 [expr {$cap_w_left + $cap_width - 3}] [expr {$low + 1}] [expr {$cap_w_left + $cap_width - 1}] [expr {$low + 3}]

# WELLS
# Every PMOS cell has an n-well of its own, as large as the cell, and every isolated row a deep n-well.
# The table feeds the isolbox markers of layout/wells.py and the well junctions of the extracted core.
proc cell_box {name} {
    select cell $name
    set bounds [box values]
    select clear
    return [lmap value $bounds {format %.3f $value}]
}

set table [list]
foreach r $rows {
    foreach cell [dict get $r cells] {
        lassign $cell name size fingers drain gate source body
        if {[string match *pmos [dict get $size model]]} {lappend table [concat nwell $name $body $drain $source [cell_box $name]]}
    }
}
foreach band $bands {
    foreach net [list [dict get $band u] [dict get $band w]] rail {rfp rfn} {
        set tag [string toupper $net]
        for {set k 1} {$k <= [dict get $pump_mos cells]} {incr k} {
            lappend table [concat nwell MC${tag}_$k $rail $rail $rail [cell_box MC${tag}_$k]]
        }
    }
}
foreach box $isolboxes {lappend table [concat isolbox $box]}
file mkdir [file dirname $out]
set wells [open [file rootname $out].wells w]
foreach line $table {puts $wells [join $line " "]}
close $wells

# OUTPUT
select top cell
gds write $out
puts "wrote $out"
quit -noprompt
