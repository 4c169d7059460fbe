# ------------------------------------------------------------------------------
# vga_slice.tcl -- gain-stage slice drawn from the kit's generators
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire on its centre line, horizontal unless x1 equals x2
proc wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} {
        set width [dict get {poly 0.15 m1 0.23 m2 0.26} $layer]
    }
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# The metal1 pad runs along a strip (v) or along a gate contact (h)
proc via {x y {m1dir v}} {
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal1 on a guard ring line, contacted all along
proc strap {x1 y1 x2 y2} {
    foreach {layer half end} {m1 0.115 0.145 mcon 0.085 0.085} {
        if {$x1 == $x2} {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $end}] [expr {$x1 + $half}] [expr {$y2 + $end}]
        } else {
            rect $layer [expr {$x1 - $end}] [expr {$y1 - $half}] [expr {$x2 + $end}] [expr {$y1 + $half}]
        }
    }
}

# Port label on a drawn shape of the top cell, at its index if given
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
}

proc probe {layers x1 y1 x2 y2} {
    select clear
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layers
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {magic::i2u $value}]
}

# Draws a generator device in its own cell and measures it, so that a change
# of size moves every wire. Channel y1 y2 yc, strip sx, gate contacts gt gb,
# and ring lines hx rt rb, all from the cell origin.
proc device {cell kind params} {
    load $cell
    box 0 0 0 0
    set values [sky130::${kind}_defaults]
    foreach {key value} $params {
        dict set values $key $value
    }
    sky130::${kind}_draw $values

    lassign [probe nfet,pfet,pfetlvt -50 -50 50 50] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    lassign [probe ndc,pdc $x2 $y1 50 $y2] sx1 - sx2
    set measure [dict create y1 $y1 y2 $y2 yc $yc sx [expr {($sx1 + $sx2) / 2.0}]]
    foreach {key from to} [list gt $y2 50 gb -50 $y1] {
        lassign [probe pc -50 $from 50 $to] - cy1 - cy2
        dict set measure $key [expr {$cy1 eq "" ? "" : ($cy1 + $cy2) / 2.0}]
    }
    if {[dict get $values guard]} {
        lassign [probe psc,nsc -50 [expr {$yc - 0.01}] 50 [expr {$yc + 0.01}]] - - rx2
        lassign [probe psc,nsc -0.01 -50 0.01 50] - ry1 - ry2
        dict set measure hx [expr {$rx2 - 0.085}]
        dict set measure rt [expr {$ry2 - 0.085}]
        dict set measure rb [expr {$ry1 + 0.085}]
    }
    return $measure
}

# Flattened in place, because a ring line shared by two instances would carry
# two misaligned rows of contacts
proc place {cell x y} {
    global placed
    incr placed
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify unit$placed
    flatten -doinplace unit$placed
}

# Straight wire between two centre points, ends extended by half its width
proc paint_wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack at a point, from li, m1, m2 or m3 up to m2, m3 or m4
proc paint_via {x y {from m1} {to m2} {m1shape v}} {
    set order {li m1 m2 m3 m4}
    set first [lsearch $order $from]
    set last  [lsearch $order $to]
    foreach cut {mcon via1 via2 via3} size {0.17 0.26 0.28 0.32} level {0 1 2 3} {
        if {$level >= $first && $level < $last} {
            set half [expr {$size / 2.0}]
            rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    foreach layer {metal1 metal2 metal3 metal4} level {1 2 3 4} {
        if {$level < $first || $level > $last} continue
        if {$layer eq "metal1"} {
            lassign [expr {$m1shape eq "v" ? {0.13 0.18} : {0.18 0.13}}] dx dy
        } elseif {$layer eq "metal2" && $last == 2} {
            lassign {0.18 0.13} dx dy
        } else {
            lassign {0.3 0.3} dx dy
        }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# Generator device in a small cell of its own, drawn at the origin. The cell
# is emptied first because the generator paints over a copy read from disk.
proc draw_device_cell {cell device parameters} {
    global device_corner
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    box values 0 0 0 0
    set values [sky130::${device}_defaults]
    foreach {key value} $parameters {dict set values $key $value}
    sky130::${device}_draw $values
    set device_corner($cell) [lmap value [lrange [property FIXED_BBOX] 0 1] {magic::i2u $value}]
}

# Instance of such a cell with its origin on (x, y)
proc place_device {cell x y} {
    global device_corner
    lassign $device_corner($cell) dx dy
    box [um [expr {$x + $dx}]] [um [expr {$y + $dy}]] [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    getcell $cell
    select clear
}

# Instance with its lower-left corner at (x, y), the cell's origin being its
# lower-left corner
proc place_cell {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# vga_stage sizes
# ------------------------------------------------------------------------------

# The switches are drawn as fingers of equal width, so each total is within
# 0.1% of the netlist's W rather than exact.
set vga_stage_devices {
    pair   sky130_fd_pr__nfet_01v8_lvt     {w 7     l 1}
    tail   sky130_fd_pr__nfet_01v8         {w 4     l 2}
    load   sky130_fd_pr__pfet_01v8         {w 4     l 4}
    cmfb   sky130_fd_pr__pfet_01v8         {w 10    l 1}
    sw00   sky130_fd_pr__pfet_01v8_lvt     {w 10    l 0.35 nf 10}
    sw01   sky130_fd_pr__pfet_01v8_lvt     {w 10.04 l 0.35 nf 7}
    sw10   sky130_fd_pr__pfet_01v8_lvt     {w 9.81  l 0.35 nf 5}
    sw11   sky130_fd_pr__pfet_01v8_lvt     {w 11.26 l 0.35 nf 3}
    logicp sky130_fd_pr__pfet_01v8         {w 0.84  l 0.15}
    logicn sky130_fd_pr__nfet_01v8         {w 0.84  l 0.15}
    invn   sky130_fd_pr__nfet_01v8         {w 0.42  l 0.15}
    pull   sky130_fd_pr__nfet_01v8         {w 1     l 0.5}
    unit   sky130_fd_pr__res_high_po_2p85  {l 2.3}
    cap    sky130_fd_pr__cap_mim_m3_1      {w 15.8  l 15.8}
}

# ------------------------------------------------------------------------------
# cmfb_ota sizes
# ------------------------------------------------------------------------------

# xms, xmr, xds and xdr are each drawn as two units of these sizes
set cmfb_size {
    sense   {w 5    l 0.5 }
    load    {w 5    l 1   }
    tail    {w 8    l 2   }
    pullup  {w 1    l 0.5 }
    invp    {w 0.84 l 0.15}
    invn    {w 0.42 l 0.15}
}

# ------------------------------------------------------------------------------
# az_switch sizes
# ------------------------------------------------------------------------------

# pmos is xsp and xsn, nmos is xnp and xnn, cap is one of the forty C_az units
set az_switch_size {
    pmos    {w 1    l 0.35}
    nmos    {w 0.5  l 0.35}
    invp    {w 0.84 l 0.15}
    invn    {w 0.42 l 0.15}
    cap     {w 6.9  l 6.9 }
}

# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------

proc draw_vga_stage {} {
    global vga_stage_devices

    # Unit cells
    foreach {name device parameters} $vga_stage_devices {
        draw_device_cell vga_stage_$name $device $parameters
    }
    load vga_stage
    box values -10000000 -10000000 10000000 10000000
    select area
    delete

    # Floorplan (um)
    set width       129.1
    set height      83.3
    set band_p      72.8
    set pair_rows   {30.6 {A B B A A B} 22.03 {D A B B A D} 13.46 {B A A B B A}}
    set tail_rows   {5.0 10.57}
    set rs_y        17.8
    set array_y     41.1
    set spine       [dict create vbp 124.9 sel00 125.5 sel01 126.1 sel10 126.7 sel11 127.3 vdda 127.9 cm 128.5]
    set channel     [dict create outn 35.9 outp 36.5 \
                         tp10 60.9 tn10 61.5 tp00 62.1 tn00 62.7 tp01 63.3 tn01 63.9 tp11 64.5 tn11 65.1 cm 65.7 \
                         sel00 80.0 sel01 80.6 sel10 81.2 sel11 81.8]
    set column      [dict create gn 0.9 gp 1.5 vssa 17.6 sp 18.2 sn 18.8 outn 19.4 outp 20.0]
    set tap_x       [dict create tp00 113.84 tn00 117.82 tp01 74.04 tn01 78.02 \
                         tp10 8.37 tn10 12.35 tp11 103.89 tn11 107.87]

    # ------------------------------------------------------------------------------
    # Rails and pins
    # ------------------------------------------------------------------------------

    pin vdda metal1 0 [expr {$height - 1.0}] $width $height 1
    pin vssa metal1 0 0 $width 1.0 2
    foreach {name index x} [list pd 3 4.5 g1 4 103.3 g0 5 103.9 vbn 6 55.5 vbp 7 [dict get $spine vbp]] {
        pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.45 $index
        paint_via $x 1.45
    }
    foreach net {outn outp} index {12 11} {
        set y [dict get $channel $net]
        paint_wire metal2 0.15 $y [expr {$width - 0.15}] $y
        pin $net metal2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}] $index
        pin $net metal2 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] $index
    }

    # ------------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------------

    # Three rows, A B B A A B over D A B B A D over B A A B B A. Each finger's
    # partner through the array's centre is of its own side, so both sides
    # have their centroid there. The dummies fill the middle row's ends; the
    # outer rows end in fingers, because auto-zero removes the systematic
    # offset that the end effects would give, and the area lowers the random
    # one. Every row carries the same tracks, mirrored about its centre line
    # for the two sides, so each gate runs beside its own source and each
    # drain beside the vssa track.
    set offset [dict create gp 3.775 sp 2.4 outn 1.2 vssa 0 outp -1.2 sn -2.4 gn -3.775]
    foreach {y pattern} $pair_rows {
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {3.615 + 2.43 * $i}]
            place_device vga_stage_pair $x $y
            switch [lindex $pattern $i] {
                A {lassign {sp outn gp} source drain gate}
                B {lassign {sn outp gn} source drain gate}
                D {lassign {vssa vssa {}} source drain gate}
            }
            paint_via [expr {$x - 0.645}] [expr {$y + [dict get $offset $source]}]
            paint_via [expr {$x + 0.645}] [expr {$y + [dict get $offset $drain]}]
            if {$gate eq ""} {
                rect metal1 [expr {$x - 0.76}] [expr {$y + 3.3}] [expr {$x - 0.4}] [expr {$y + 3.89}]
            } elseif {$gate eq "gp"} {
                paint_via $x [expr {$y + 3.775}] m1 m2 h
            } else {
                paint_via $x [expr {$y - 3.775}] m1 m2 h
            }
        }
        for {set i 0} {$i <= 6} {incr i} {
            paint_via [expr {2.4 + 2.43 * $i}] $y li m2
        }
        foreach net {sp outn vssa outp sn} {
            set ty [expr {$y + [dict get $offset $net]}]
            paint_wire metal2 2.4 $ty [dict get $column $net] $ty
            paint_via [dict get $column $net] $ty
        }
        foreach net {gp gn} {
            set ty [expr {$y + [dict get $offset $net]}]
            paint_wire metal2 [dict get $column $net] $ty 15.765 $ty
            paint_via [dict get $column $net] $ty
        }
    }
    paint_wire metal1 [dict get $column gp] 17.235 [dict get $column gp] 34.375
    paint_wire metal1 [dict get $column gn] 9.685 [dict get $column gn] 26.825
    paint_wire metal2 0.15 34.375 [dict get $column gp] 34.375
    paint_wire metal2 0.15 26.825 [dict get $column gn] 26.825
    pin gp metal2 0 34.225 0.6 34.525 9
    pin gn metal2 0 26.675 0.6 26.975 10
    paint_wire metal1 [dict get $column vssa] 0.5 [dict get $column vssa] [expr {$array_y - 3.795}]
    paint_via [dict get $column vssa] [expr {$array_y - 3.795}] li m1
    paint_wire metal1 [dict get $column sp] 15.86 [dict get $column sp] 33.0
    paint_wire metal1 [dict get $column sn] 11.06 [dict get $column sn] 28.2
    paint_wire metal1 [dict get $column outn] 3.2 [dict get $column outn] [dict get $channel outn]
    paint_wire metal1 [dict get $column outp] 5.77 [dict get $column outp] [dict get $channel outp]
    foreach net {outn outp} {paint_via [dict get $column $net] [dict get $channel $net]}

    # ------------------------------------------------------------------------------
    # Output pull-downs
    # ------------------------------------------------------------------------------

    foreach y {3.2 5.77} net {outn outp} {
        place_device vga_stage_pull 4.5 $y
        rect metal1 3.405 [expr {$y - 0.13}] 4.22 [expr {$y + 0.13}]
        paint_via 3.535 $y li m1
        paint_via 4.895 $y
        paint_wire metal2 4.895 $y [dict get $column $net] $y
        paint_via [dict get $column $net] $y
    }
    paint_wire metal1 3.535 0.5 3.535 5.77
    rect metal1 4.35 1.45 4.65 2.54
    rect metal1 4.35 3.86 4.65 5.11

    # ------------------------------------------------------------------------------
    # Source resistor R_S
    # ------------------------------------------------------------------------------

    # One row of sp and sn units alternating between two dummies, with the tail
    # node at the top of units 7 and 8
    for {set k 0} {$k < 10} {incr k} {
        place_device vga_stage_unit [expr {22.6 + 3.98 * $k}] $rs_y
    }
    foreach {dy first last} {2.85 3 5  2.35 4 6  -2.85 1 3  -2.85 5 7  -2.35 2 4  -2.35 6 8} {
        set ty [expr {$rs_y + $dy}]
        paint_wire metal2 [expr {22.6 + 3.98 * $first}] $ty [expr {22.6 + 3.98 * $last}] $ty
        foreach k [list $first $last] {paint_via [expr {22.6 + 3.98 * $k}] $ty}
    }
    foreach {k dy to} {1 1.35 18.2  2 1.85 18.8  7 1.85 56.43} {
        set ty [expr {$rs_y + $dy}]
        paint_via [expr {22.6 + 3.98 * $k}] $ty
        paint_wire metal2 [expr {22.6 + 3.98 * $k}] $ty $to $ty
        paint_via $to $ty
    }
    paint_via 54.44 [expr {$rs_y + 1.85}]
    foreach k {0 9} {
        foreach side {1 -1} {
            set x [expr {22.6 + 3.98 * $k}]
            rect metal1 [expr {$x - 0.5}] [expr {$rs_y + $side * 3.0}] [expr {$x + 0.5}] [expr {$rs_y + $side * 3.94}]
            paint_via $x [expr {$rs_y + $side * 3.795}] li m1
        }
    }

    # ------------------------------------------------------------------------------
    # Tail
    # ------------------------------------------------------------------------------

    foreach y $tail_rows {
        for {set i 0} {$i < 10} {incr i} {
            set x [expr {22.325 + 3.43 * $i}]
            place_device vga_stage_tail $x $y
            if {$i == 0 || $i == 9} {
                paint_via [expr {$x + 1.145}] [expr {$y - 0.8}]
                rect metal1 [expr {$x - 1.26}] [expr {$y + 1.8}] [expr {$x - 0.9}] [expr {$y + 2.39}]
            } else {
                paint_via [expr {$x + 1.145}] [expr {$y + 0.8}]
                paint_via $x [expr {$y + 2.275}] m1 m2 h
            }
            paint_via [expr {$x - 1.145}] [expr {$y - 0.8}]
        }
        for {set i 0} {$i <= 10} {incr i} {
            paint_via [expr {20.61 + 3.43 * $i}] [expr {$y - 0.8}] li m2
        }
        foreach dy {-0.8 0.8 2.275} to {57.4 56.43 55.5} {
            paint_wire metal2 20.61 [expr {$y + $dy}] $to [expr {$y + $dy}]
            paint_via $to [expr {$y + $dy}]
        }
    }
    paint_wire metal1 55.5 1.45 55.5 12.845
    paint_wire metal1 56.43 5.8 56.43 [expr {$rs_y + 1.85}]
    paint_wire metal1 57.4 0.5 57.4 [expr {$rs_y - 3.795}]
    paint_via 57.4 [expr {$rs_y - 3.795}] li m1

    # ------------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------------

    # clp and cln sit on one diagonal, cfp and cfn on the other. Top plates are
    # brought out on m4 to the left and the rows are set apart, both to keep
    # other m3 1.34 um from the MIM layer (capm.11). Bottom plates drop to m2
    # on the right.
    foreach {x y top_y bottom_y} {71 27.4 31 23  92 27.4 27 31  71 10 12 14  92 10 14 6} {
        place_device vga_stage_cap $x $y
        paint_via [expr {$x - 10.4}] $top_y m1 m4
        rect metal4 [expr {$x - 10.7}] [expr {$top_y - 0.3}] [expr {$x - 8.3}] [expr {$top_y + 0.3}]
        paint_via [expr {$x + 7.7}] $bottom_y m1 m3
    }
    set cm_x [dict get $spine cm]
    foreach {layer x1 y1 x2 y2} [list \
        metal1 60.6 31   60.6 36.5 \
        metal1 60.6 12   60.6 27   \
        metal2 60.6 27   $cm_x 27  \
        metal2 81.6 14   80.6 14   \
        metal1 80.6 14   80.6 35.9 \
        metal2 78.7 23   79.4 23   \
        metal1 79.4 0.5  79.4 23   \
        metal2 78.7 14   80.0 14   \
        metal1 80.0 14   80.0 36.5 \
        metal1 99.7 31   99.7 35.9 \
        metal1 99.7 0.5  99.7 6] {
        paint_wire $layer $x1 $y1 $x2 $y2
    }
    foreach {x y} [list 60.6 36.5 60.6 27 $cm_x 27 80.6 14 80.6 35.9 79.4 23 80.0 14 80.0 36.5 99.7 35.9] {
        paint_via $x $y
    }

    # ------------------------------------------------------------------------------
    # R_cm strings
    # ------------------------------------------------------------------------------

    # Thirty columns by three rows, p units in odd columns and n units in even
    # ones. Each string snakes along a row and turns up into the next; the
    # places it leaves free are dummies.
    for {set row 0} {$row < 3} {incr row} {
        for {set c 0} {$c < 30} {incr c} {
            place_device vga_stage_unit [expr {4.39 + 3.98 * $c}] [expr {$array_y + 7.59 * $row}]
        }
    }
    set spans {
        0  1 {1 2 3 4 5 6 7 8 9 10 11 12}
        0 -1 {2 3 4 5 6 7 8 9 10 11 12 13}
        1  1 {12 13 10 11 7 9 5 6 3 4 1 2}
        1 -1 {11 12 9 10 6 8 4 5 2 3 0 1}
        2  1 {0 1 2 3 4 5 6 7 8 9 10 11}
        2 -1 {1 2 3 4 5 6 7 8 9 10 11 12}
    }
    foreach side {p n} offset {1 2} level {2.85 2.35} {
        foreach {row edge pairs} $spans {
            set ty [expr {$array_y + 7.59 * $row + $edge * $level}]
            foreach {first last} $pairs {
                paint_wire metal2 [expr {4.39 + 3.98 * (2 * $first + $offset)}] $ty [expr {4.39 + 3.98 * (2 * $last + $offset)}] $ty
                for {set k $first} {$k <= $last} {incr k} {
                    paint_via [expr {4.39 + 3.98 * (2 * $k + $offset)}] $ty
                }
            }
        }
        foreach row {0 1} k {13 0} {
            set x [expr {4.39 + 3.98 * (2 * $k + $offset)}]
            set y [expr {$array_y + 7.59 * $row}]
            rect metal1 [expr {$x - 1.0}] [expr {$y + 3.0}] [expr {$x + 1.0}] [expr {$y + 4.59}]
        }

        # Taps
        set x [dict get $tap_x t${side}00]
        rect metal1 [expr {$x - 1.09}] [expr {$array_y + 3.35}] [expr {$x + 0.15}] [expr {$array_y + 4.25}]
        set x [dict get $tap_x t${side}01]
        set y [expr {$array_y + 7.59 - $level}]
        paint_wire metal2 [expr {$x - 1.99}] $y $x $y
        paint_via $x $y
        foreach code {00 01 10 11} start [list [expr {$array_y + 3.8}] $y [expr {$array_y + 17.68}] [expr {$array_y + 17.68}]] {
            set x [dict get $tap_x t$side$code]
            paint_wire metal1 $x $start $x [dict get $channel t$side$code]
            paint_via $x [dict get $channel t$side$code]
        }
    }
    foreach x {16.33 21.2} net {outp outn} {
        paint_wire metal1 $x [dict get $channel $net] $x [expr {$array_y - 2.0}]
        paint_via $x [dict get $channel $net]
    }
    foreach {c row} {0 0 0 1 0 2 29 0 29 1 29 2 1 0 2 0 27 2 28 2} {
        set x [expr {4.39 + 3.98 * $c}]
        set y [expr {$array_y + 7.59 * $row}]
        foreach edge {1 -1} {
            rect metal1 [expr {$x - 0.5}] [expr {$y + $edge * 3.0}] [expr {$x + 0.5}] [expr {$y + $edge * 3.94}]
            paint_via $x [expr {$y + $edge * 3.795}] li m1
        }
    }

    # ------------------------------------------------------------------------------
    # Loads
    # ------------------------------------------------------------------------------

    # Fixed units in two abutting rows, p n p n n p over n p n p p n, so the
    # sides share a centroid. The CMFB units follow as p n n p. Every row ends in
    # dummies. The lower row's tracks sit above its centre, clear of the tap
    # channel below it.
    set vdda_y [expr {$band_p - 1.2}]
    set low_y [expr {$band_p - 5.66}]
    foreach {cell first pitch strip pad y tracks pattern} [list \
        load 5.115  5.43 2.145 2.32 $band_p [list $vdda_y $band_p [expr {$band_p + 1.2}]] {D p n p n n p D} \
        load 5.115  5.43 2.145 2.32 $low_y  [list [expr {$low_y - 0.84}] [expr {$low_y + 0.36}] [expr {$low_y + 1.56}]] {D n p n p p n D} \
        cmfb 52.615 2.43 0.645 5.32 $band_p [list $vdda_y $band_p [expr {$band_p + 1.2}]] {D p n n p D}] {
        lassign $tracks supply_y p_y n_y
        set count [llength $pattern]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$first + $pitch * $i}]
            place_device vga_stage_$cell $x $y
            paint_via [expr {$x - $strip}] $supply_y
            switch [lindex $pattern $i] {
                D {
                    paint_via [expr {$x + $strip}] $supply_y
                    rect metal1 [expr {$x - $strip - 0.115}] [expr {$y + $pad - 0.52}] \
                        [expr {$x - $strip + 0.245}] [expr {$y + $pad + 0.115}]
                }
                p {paint_via [expr {$x + $strip}] $p_y}
                n {paint_via [expr {$x + $strip}] $n_y}
            }
            if {[lindex $pattern $i] ne "D"} {paint_via $x [expr {$y + $pad}] m1 m2 h}
        }
        for {set i 0} {$i <= $count} {incr i} {
            paint_via [expr {$first - $pitch / 2.0 + $pitch * $i}] $supply_y li m2
        }
    }
    rect nwell 2.1 [expr {$band_p - 6.75}] 112.8 [expr {$band_p + 6.75}]
    rect nwell 2.1 [expr {$low_y - 3.3}] 46.3 [expr {$band_p - 6.75}]

    # Lower row: tracks to the left risers, gate line up to vbp
    set edge [expr {5.115 + 7 * 5.43 + 2.145}]
    set low_gate [expr {$low_y + 2.32}]
    foreach {x track} [list 1.8 [expr {$low_y - 0.84}] 0.6 [expr {$low_y + 0.36}] 1.2 [expr {$low_y + 1.56}]] {
        paint_wire metal2 $x $track $edge $track
        paint_via $x $track
    }
    paint_wire metal1 1.8 [expr {$low_y - 0.84}] 1.8 $vdda_y
    paint_wire metal2 10.545 $low_gate 47.2 $low_gate
    paint_wire metal1 47.2 $low_gate 47.2 [expr {$band_p + 2.32}]
    paint_via 47.2 $low_gate
    paint_via 47.2 [expr {$band_p + 2.32}]
    paint_wire metal2 1.8 $vdda_y 109.46 $vdda_y
    paint_wire metal2 0.6 $band_p 63.0 $band_p
    paint_wire metal2 1.2 [expr {$band_p + 1.2}] 63.0 [expr {$band_p + 1.2}]
    paint_wire metal2 4.115 [expr {$band_p + 2.32}] [dict get $spine vbp] [expr {$band_p + 2.32}]
    paint_wire metal2 52.615 [expr {$band_p + 5.32}] [expr {$width - 0.15}] [expr {$band_p + 5.32}]
    pin vcmfb metal2 [expr {$width - 0.6}] [expr {$band_p + 5.17}] $width [expr {$band_p + 5.47}] 8
    foreach {x y1 y2} [list 0.6 [dict get $channel outn] $band_p 1.2 [dict get $channel outp] [expr {$band_p + 1.2}] 1.8 $vdda_y [expr {$height - 0.5}]] {
        paint_wire metal1 $x $y1 $x $y2
        paint_via $x $y1
        paint_via $x $y2
    }

    # ------------------------------------------------------------------------------
    # Tap switches
    # ------------------------------------------------------------------------------

    # sp and sn of a code sit side by side under one gate bar, and each drain
    # leaves on a riser at the outer edge of the two
    set cm_y [expr {$band_p + 3.4}]
    set drain_y [expr {$band_p - 2.4}]
    foreach {code left half fingers w} {00 66.6 3.77 10 10  01 83.28 2.81 7 10.04  10 96.12 2.17 5 9.81  11 106.4 1.53 3 11.26} {
        set middle [expr {$left + 2 * $half}]
        foreach side {p n} centre [list [expr {$left + $half}] [expr {$left + 3 * $half}]] riser [list $left [expr {$left + 4 * $half}]] {
            place_device vga_stage_sw$code $centre $band_p
            set ends [list $riser]
            for {set k 0} {$k <= $fingers} {incr k} {
                set x [expr {$centre + ($k - $fingers / 2.0) * 0.64}]
                if {$k % 2} {
                    paint_via $x $drain_y
                    lappend ends $x
                } else {
                    paint_via $x $cm_y
                }
            }
            paint_wire metal2 [tcl::mathfunc::min {*}$ends] $drain_y [tcl::mathfunc::max {*}$ends] $drain_y
            paint_wire metal1 $riser $drain_y $riser [dict get $channel t${side}$code]
            set tap_y [dict get $channel t${side}$code]
            paint_wire metal2 $riser $tap_y [dict get $tap_x t${side}$code] $tap_y
            paint_via $riser $drain_y
            paint_via $riser $tap_y
        }
        set pad_y [expr {$band_p + $w / 2.0 + 0.32}]
        set reach [expr {$half + ($fingers - 1) * 0.32 + 0.155}]
        foreach bar_y [list $pad_y [expr {2 * $band_p - $pad_y}]] {
            rect metal1 [expr {$middle - $reach}] [expr {$bar_y - 0.115}] [expr {$middle + $reach}] [expr {$bar_y + 0.115}]
        }
        set sel_y [dict get $channel sel$code]
        set sel_x [dict get $spine sel$code]
        paint_wire metal1 $middle $pad_y $middle $sel_y
        paint_wire metal2 $middle $sel_y $sel_x $sel_y
        paint_via $middle $sel_y
        paint_via $sel_x $sel_y
        paint_via $middle $vdda_y li m2
    }
    paint_wire metal2 66.6 $cm_y 113.2 $cm_y
    paint_wire metal1 113.2 [dict get $channel cm] 113.2 $cm_y
    paint_wire metal2 113.2 [dict get $channel cm] [expr {$width - 0.15}] [dict get $channel cm]
    foreach {x y} [list 113.2 $cm_y 113.2 [dict get $channel cm] $cm_x [dict get $channel cm]] {paint_via $x $y}
    paint_wire metal1 $cm_x 27 $cm_x [dict get $channel cm]
    pin cm metal2 [expr {$width - 0.6}] [expr {[dict get $channel cm] - 0.15}] $width [expr {[dict get $channel cm] + 0.15}] 13

    # ------------------------------------------------------------------------------
    # Code decoder
    # ------------------------------------------------------------------------------

    # Gate nets run on tracks below the n row and above the p row. Every drain
    # and source is jogged out to the ring edge and taken up or down from there.
    set gate_track [dict create g1 {2.0 13.9} g0 {2.6 14.5} g1b {3.2 15.1} g0b {3.8 15.7}]
    set net_track  [dict create sel00 7.3 sel01 7.9 sel10 8.5 sel11 9.1 g1b 9.7 g0b 10.3]
    set gate_x     [dict create g1 103.3 g0 103.9 g1b 104.5 g0b 105.1]
    foreach {row y pad cell_list} {
        n 5.6 -1 {
            106.59 invn   g1  g1b   vssa
            108.77 logicn g0b vssa  m00
            110.35 logicn g1b m00   sel00
            112.53 logicn g1b sel01 m01
            114.11 logicn g0  m01   vssa
            115.69 logicn g0b vssa  m10
            117.27 logicn g1  m10   sel10
            119.45 logicn g1  sel11 m11
            121.03 logicn g0  m11   vssa
            123.21 invn   g0  vssa  g0b
        }
        p 12.0 1 {
            106.59 logicp g1  g1b   vdda
            108.17 logicp g1b vdda  sel00
            109.75 logicp g0b sel00 vdda
            111.33 logicp g1b vdda  sel01
            112.91 logicp g0  sel01 vdda
            114.49 logicp g1  vdda  sel10
            116.07 logicp g0b sel10 vdda
            117.65 logicp g1  vdda  sel11
            119.23 logicp g0  sel11 vdda
            120.81 logicp g0  vdda  g0b
        }
    } {
        set index [expr {$row eq "n" ? 0 : 1}]
        foreach {x cell gate left right} $cell_list {
            place_device vga_stage_$cell $x $y
            rect metal1 [expr {$x - 0.92}] [expr {$y - 0.13}] [expr {$x - 0.105}] [expr {$y + 0.13}]
            rect metal1 [expr {$x + 0.105}] [expr {$y - 0.13}] [expr {$x + 0.92}] [expr {$y + 0.13}]
            set pad_y [expr {$y + $pad * ($cell eq "invn" ? 0.485 : ($cell eq "logicn" ? 0.695 : 0.74))}]
            set far_y [expr {$y - $pad * ($cell eq "invn" ? 0.37 : ($cell eq "logicn" ? 0.58 : 0.625))}]
            rect metal1 [expr {$x - 0.145}] $far_y [expr {$x + 0.145}] [expr {$far_y - $pad * 0.34}]
            set track_y [lindex [dict get $gate_track $gate] $index]
            rect metal1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $track_y
            paint_via $x $track_y
            foreach b [list [expr {$x - 0.79}] [expr {$x + 0.79}]] net [list $left $right] {
                switch -glob $net {
                    m* { }
                    vssa {
                        paint_via $b $y li m1
                        paint_wire metal1 $b 0.5 $b $y
                    }
                    vdda {
                        paint_via $b $y li m1
                        paint_wire metal1 $b $y $b 16.3
                        paint_via $b 16.3
                    }
                    default {
                        paint_wire metal1 $b $y $b [dict get $net_track $net]
                        paint_via $b [dict get $net_track $net]
                    }
                }
            }
        }
        dict for {net tracks} $gate_track {
            set ty [lindex $tracks $index]
            paint_wire metal2 [dict get $gate_x $net] $ty [lindex $cell_list end-4] $ty
            paint_via [dict get $gate_x $net] $ty
        }
    }
    paint_wire metal2 107.38 16.3 [dict get $spine vdda] 16.3
    paint_via [dict get $spine vdda] 16.3
    paint_wire metal1 [dict get $spine vdda] 16.3 [dict get $spine vdda] [expr {$height - 0.5}]
    foreach net {g1 g0} {
        paint_wire metal1 [dict get $gate_x $net] 1.45 [dict get $gate_x $net] [lindex [dict get $gate_track $net] 1]
    }
    foreach net {g1b g0b} {
        set x [dict get $gate_x $net]
        paint_wire metal1 $x [lindex [dict get $gate_track $net] 0] $x [lindex [dict get $gate_track $net] 1]
        paint_via $x [dict get $net_track $net]
    }
    paint_wire metal2 104.5 9.7 105.8 9.7
    paint_wire metal2 105.1 10.3 124.0 10.3

    # The two sel01 risers end side by side, so they are merged
    rect metal1 111.59 7.58 112.27 8.22
    foreach {net x1} {sel00 108.96 sel01 111.74 sel10 115.28 sel11 118.44} {
        set sel_x [dict get $spine $net]
        paint_wire metal2 $x1 [dict get $net_track $net] $sel_x [dict get $net_track $net]
        paint_via $sel_x [dict get $net_track $net]
        paint_wire metal1 $sel_x [dict get $net_track $net] $sel_x [dict get $channel $net]
    }

    # vbp
    paint_wire metal1 [dict get $spine vbp] 1.45 [dict get $spine vbp] [expr {$band_p + 2.32}]
    paint_via [dict get $spine vbp] [expr {$band_p + 2.32}]
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# cmfb_ota
# ------------------------------------------------------------------------------

proc draw_cmfb_ota {} {
    global cmfb_size
    set rail    1.0
    set left    3.5
    set rowgap  2.0
    set lane    {tail 0.6 dsen 1.4 vcmfb 2.2}

    # Units
    foreach {unit kind options} {
        sense   nfet    {}
        load    pfet    {topc 0}
        tail    nfet    {topc 0}
        pullup  pfet    {topc 0 guard 0}
        invp    pfet    {topc 0 botc 0 guard 0}
        invn    nfet    {topc 0 guard 0}
    } {
        set params [concat [dict get $cmfb_size $unit] $options]
        dict for {key value} [device cmfb_$unit sky130_fd_pr__${kind}_01v8 $params] {
            set ${unit}_$key $value
        }
    }

    load cmfb_ota

    # Rows from the vssa rail up, each ring line shared with the next row
    set ytail [expr {$rail - 0.115 - $tail_rb}]
    set ysense [expr {$ytail + $tail_rt - $sense_rb}]
    set yload [expr {$ysense + $sense_rt + $rowgap - $load_rb}]
    set height [expr {$yload + $load_rt - 0.115 + $rail}]
    set xtail [expr {$left + $tail_hx}]
    set tailend [expr {$left + 2 * $tail_hx}]
    set senseend [expr {$left + 12 * $sense_hx}]
    set loadend [expr {$left + 12 * $load_hx}]
    set xpullup [expr {$loadend + 1.4}]
    set xinv [expr {$xpullup + 1.6}]
    set width [expr {$xinv + 1.5}]

    # Channel centres and tracks
    set loadmid [expr {$yload + $load_yc}]
    set sensemid [expr {$ysense + $sense_yc}]
    set tailmid [expr {$ytail + $tail_yc}]
    set invnmid [expr {$ysense + $sense_rt - 1.0}]
    set ypullup [expr {$loadmid - $pullup_yc}]
    set yinvp [expr {$loadmid - $invp_yc}]
    set yinvn [expr {$invnmid - $invn_yc}]
    set track [dict create \
        load,dsen   [expr {$loadmid + 1.2}]     load,vcmfb  $loadmid \
        sense,dsen  [expr {$sensemid + 1.2}]    sense,vcmfb $sensemid \
        sense,tail  [expr {$sensemid - 1.2}]    tail        $tailmid \
        cm          [expr {$ysense + $sense_gt}] vocm       [expr {$ysense + $sense_gb}]]

    # Rails, ring straps and the load well
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    set top [expr {$ysense + $sense_rt}]
    set bottom [expr {$ysense + $sense_rb}]
    set base [expr {$ytail + $tail_rb}]
    strap $left [expr {$yload + $load_rt}] $loadend [expr {$yload + $load_rt}]
    strap $left $top $senseend $top
    strap $left $bottom $senseend $bottom
    strap $senseend $bottom $senseend $top
    strap $left $base $tailend $base
    strap $left $base $left $top
    strap $tailend $base $tailend $bottom
    rect nwell [expr {$left - 0.265}] [expr {$yload + $load_rb - 0.265}] \
        [expr {$xinv + 0.9}] [expr {$yload + $load_rt + 0.265}]

    # Diode loads, D A B B A D with xds as A and xdr as B
    set nets {dummy dsen vcmfb vcmfb dsen dummy}
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$left + (2 * $i + 1) * $load_hx}]
        place cmfb_load $x $yload
        set net [lindex $nets $i]
        set side [expr {$i % 2 ? -1 : 1}]
        set drain [expr {$x + $side * $load_sx}]
        set source [expr {$x - $side * $load_sx}]
        set low [expr {$yload + $load_gb - 0.115}]
        set high [expr {$yload + $load_y1 + 0.05}]
        if {$net eq "dummy"} {
            rect m1 [expr {$x - $load_sx - 0.115}] $low [expr {$x + $load_sx + 0.115}] $high
            wire m1 $drain [expr {$yload + $load_y2}] $drain [expr {$yload + $load_rt}]
        } else {
            rect m1 [expr {$drain + $side * 0.115}] $low $x $high
            via $drain [dict get $track load,$net]
        }
        wire m1 $source [expr {$yload + $load_y2}] $source [expr {$yload + $load_rt}]
    }
    set xload4 [expr {$left + 9 * $load_hx}]
    wire m2 [dict get $lane dsen] [dict get $track load,dsen] \
        [expr {$xload4 + $load_sx}] [dict get $track load,dsen]
    wire m2 [dict get $lane vcmfb] $loadmid [expr {$xpullup + $pullup_sx}] $loadmid

    # Sense pair, D A B B A D with xms as A and xmr as B
    set nets {
        {vssa vssa} {dsen tail} {tail vcmfb} {vcmfb tail} {tail dsen} {vssa vssa}
    }
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$left + (2 * $i + 1) * $sense_hx}]
        place cmfb_sense $x $ysense
        lassign [lindex $nets $i] leftnet rightnet
        if {$leftnet eq "vssa"} {
            rect m1 [expr {$x - $sense_sx - 0.115}] [expr {$ysense + $sense_y2 - 0.05}] \
                [expr {$x + $sense_sx + 0.115}] $top
            continue
        }
        via [expr {$x - $sense_sx}] [dict get $track sense,$leftnet]
        via [expr {$x + $sense_sx}] [dict get $track sense,$rightnet]
        via $x [dict get $track [expr {$i == 1 || $i == 4 ? "cm" : "vocm"}]] h
    }
    set xsense2 [expr {$left + 5 * $sense_hx}]
    set xsense3 [expr {$left + 7 * $sense_hx}]
    set xsense4 [expr {$left + 9 * $sense_hx}]
    set xvocm [expr {$senseend + 1.2}]
    set cm [dict get $track cm]
    set vocm [dict get $track vocm]
    wire m2 0 $cm $xsense4 $cm
    wire m2 $xsense2 $vocm $xvocm $vocm
    wire m2 $xvocm $vocm $xvocm 0
    wire m2 [dict get $lane dsen] [dict get $track sense,dsen] \
        [expr {$xsense4 + $sense_sx}] [dict get $track sense,dsen]
    wire m2 0 $sensemid [expr {$xsense3 - $sense_sx}] $sensemid
    wire m2 [dict get $lane tail] [dict get $track sense,tail] \
        [expr {$xsense4 - $sense_sx}] [dict get $track sense,tail]

    # Tail source
    place cmfb_tail $xtail $ytail
    via [expr {$xtail - $tail_sx}] $tailmid
    wire m2 [dict get $lane tail] $tailmid [expr {$xtail - $tail_sx}] $tailmid
    wire m1 [expr {$xtail + $tail_sx}] [expr {$ytail + $tail_y2}] \
        [expr {$xtail + $tail_sx}] [expr {$ytail + $tail_rt}]
    via $xtail [expr {$ytail + $tail_gb}] h
    wire m2 $xtail [expr {$ytail + $tail_gb}] $xtail 0

    # Lanes between the rows
    foreach {net from to} {tail tail sense,tail dsen sense,dsen load,dsen vcmfb sense,vcmfb load,vcmfb} {
        set x [dict get $lane $net]
        set from [dict get $track $from]
        set to [dict get $track $to]
        wire m1 $x $from $x $to 0.3
        via $x $from
        via $x $to
    }

    # Power-down pull-up and its inverter
    set vdda [expr {$height - $rail}]
    set pdb [expr {$ypullup + $pullup_gb}]
    set pd [expr {$yinvn + $invn_gb}]
    place cmfb_pullup $xpullup $ypullup
    place cmfb_invp $xinv $yinvp
    place cmfb_invn $xinv $yinvn
    wire m1 [expr {$xpullup - $pullup_sx}] [expr {$ypullup + $pullup_y2}] \
        [expr {$xpullup - $pullup_sx}] $vdda
    wire m1 [expr {$xinv - $invp_sx}] [expr {$yinvp + $invp_y2}] [expr {$xinv - $invp_sx}] $vdda
    wire m1 [expr {$xinv + $invp_sx}] [expr {$yinvp + $invp_y1}] \
        [expr {$xinv + $invp_sx}] [expr {$yinvn + $invn_y2}]
    wire m1 [expr {$xinv - $invn_sx}] $invnmid $senseend $invnmid
    wire poly $xinv [expr {$yinvn + $invn_y2}] $xinv [expr {$yinvp + $invp_y1}] \
        [dict get $cmfb_size invn l]
    via [expr {$xpullup + $pullup_sx}] $loadmid
    via $xpullup $pdb h
    via [expr {$xinv + $invp_sx}] $pdb
    wire m2 $xpullup $pdb [expr {$xinv + $invp_sx}] $pdb
    via $xinv $pd h
    wire m2 $xinv $pd $xinv 0

    # Ports, in the subcircuit's order
    pin vdda  m1 0 $vdda $width $height
    pin vssa  m1 0 0 $width $rail
    pin pd    m2 [expr {$xinv - 0.13}] 0 [expr {$xinv + 0.13}] 0.5
    pin cm    m2 0 [expr {$cm - 0.13}] 0.5 [expr {$cm + 0.13}]
    pin vocm  m2 [expr {$xvocm - 0.13}] 0 [expr {$xvocm + 0.13}] 0.5
    pin vbn   m2 [expr {$xtail - 0.13}] 0 [expr {$xtail + 0.13}] 0.5
    pin vcmfb m2 0 [expr {$sensemid - 0.13}] 0.5 [expr {$sensemid + 0.13}]
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# az_switch
# ------------------------------------------------------------------------------

proc draw_az_switch {} {
    global az_switch_size
    set rail    1.0
    set left    2.5
    set capgap  1.4
    set strapgap 1.8
    set rowgap  2.0
    set lane    {inp 0.8 inn 1.6}

    # Units
    foreach {unit kind options} {
        pmos    pfet_01v8_lvt   {botc 0}
        nmos    nfet_01v8       {topc 0}
        invp    pfet_01v8       {topc 0 botc 0 guard 0}
        invn    nfet_01v8       {topc 0 guard 0}
    } {
        set params [concat [dict get $az_switch_size $unit] $options]
        dict for {key value} [device azsw_$unit sky130_fd_pr__$kind $params] {
            set ${unit}_$key $value
        }
    }
    load azsw_cap
    box 0 0 0 0
    set values [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict for {key value} [dict get $az_switch_size cap] {
        dict set values $key $value
    }
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $values
    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] cx1 cy1 cx2 cy2
    lassign [probe mimcap -50 -50 50 50] mx1 my1 mx2 my2
    set plate [expr {($mx1 + $mx2) / 2.0}]
    set edge [expr {($mx2 + $cx2) / 2.0}]

    load az_switch

    # Switch rows at the height of the slice's gate and drain jogs
    set vdda 42.6
    set ypmos [expr {$vdda + 0.115 - $pmos_rt}]
    set ynmos [expr {$ypmos + $pmos_rb - $rowgap - $nmos_rt}]
    set ymid [expr {($ypmos + $pmos_rb + $ynmos + $nmos_rt) / 2.0}]
    set line [dict create gp [expr {$ymid + 1.05}] gn [expr {$ymid + 0.45}] \
        dp [expr {$ymid - 0.45}] dn [expr {$ymid - 1.05}]]

    # C_az array, six columns by eight rows centred on the switch tracks. Each
    # row is one side, P N N P N P P N from the bottom, so both sides have the
    # same mean and mean square of row position and the same span, and the
    # array mirrored about its centre line is itself with the sides swapped.
    set sides {p n n p n p p n}
    set pitchx [expr {$cx2 - $cx1 + $capgap}]
    set pitchy [expr {$cy2 - $cy1 + $strapgap}]
    set right [expr {$left + 6 * $pitchx - $capgap}]
    set xgp [expr {$right + 1.0}]
    set xgn [expr {$right + 1.8}]
    set height [expr {2 * $ymid}]
    set ends [dict create]
    for {set row 0} {$row < 8} {incr row} {
        set side [lindex $sides $row]
        set ycap [expr {$ymid + ($row - 3.5) * $pitchy}]
        set outward [expr {$row < 4 ? -1 : 1}]
        set ystrap [expr {$ycap + $outward * ($cy2 + $strapgap / 2.0)}]
        dict lappend ends in$side $ycap
        dict lappend ends g$side $ystrap
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {$left - $cx1 + $column * $pitchx}]
            place azsw_cap $x $ycap

            # Bottom plate down to the row's metal2 line, from the margin beside
            # the MIM layer because via2 must stay 0.1 um off it
            set xb [expr {$x + $edge}]
            rect m2 [expr {$xb - 0.3}] [expr {$ycap - 0.2}] [expr {$xb + 0.3}] [expr {$ycap + 0.2}]
            rect via2 [expr {$xb - 0.2}] [expr {$ycap - 0.2}] [expr {$xb + 0.2}] [expr {$ycap + 0.2}]

            # Top plate out to the strap in the gap away from the array's centre
            set xt [expr {$x + $plate}]
            rect m4 [expr {$xt - 0.5}] [expr {$ycap + $outward * ($my2 - 0.4)}] [expr {$xt + 0.5}] $ystrap
        }

        # The strap runs mid-gap, 0.6 um from the bottom-plate contacts of both
        # rows, because it joins wide top plates and metal4 beside wide metal4
        # asks 0.4 um (met4.5a)
        set xg [expr {$side eq "p" ? $xgp : $xgn}]
        wire m4 [expr {$left - $cx1 + $plate - 0.5}] $ystrap $xg $ystrap 0.72
        paint_via $xg $ystrap m1 m4
        wire m2 [dict get $lane in$side] $ycap $xb $ycap
        via [dict get $lane in$side] $ycap
    }
    foreach {net x} [list inp [dict get $lane inp] inn [dict get $lane inn] gp $xgp gn $xgn] {
        set y [dict get $ends $net]
        wire m1 $x [tcl::mathfunc::min {*}$y] $x [tcl::mathfunc::max {*}$y] 0.3
    }
    set inp [lindex [dict get $ends inp] 1]
    set inn [lindex [dict get $ends inn] 2]
    wire m2 0 $inp [dict get $lane inp] $inp
    wire m2 0 $inn [dict get $lane inn] $inn

    # Switch columns, P side and N side mirrored about the inverter
    set hx [expr {max($pmos_hx, $nmos_hx)}]
    set xpside [expr {$xgn + 1.3 + $hx}]
    set xinv [expr {$xpside + $hx + 1.3}]
    set xnside [expr {2 * $xinv - $xpside}]
    set width [expr {$xnside + $hx + 1.3}]

    # Rails, ring straps and the switch well. The switch rows have a vdda rail
    # of their own, fed from the top one down the right edge.
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    rect m1 [expr {$xgn + 0.65}] $vdda $width [expr {$vdda + $rail}]
    rect m1 [expr {$width - $rail}] $vdda $width $height
    rect nwell [expr {$xpside - $pmos_hx - 0.265}] [expr {$ypmos + $pmos_rb - 0.265}] \
        [expr {$xnside + $pmos_hx + 0.265}] [expr {$ypmos + $pmos_rt + 0.265}]
    set base [expr {$ynmos + $nmos_rb}]
    set top [expr {$ynmos + $nmos_rt}]
    foreach x [list $xpside $xnside] {
        strap [expr {$x - $pmos_hx}] [expr {$ypmos + $pmos_rt}] [expr {$x + $pmos_hx}] [expr {$ypmos + $pmos_rt}]
        strap [expr {$x - $nmos_hx}] $base [expr {$x + $nmos_hx}] $base
    }
    strap [expr {$xpside + $nmos_hx}] $base [expr {$xpside + $nmos_hx}] $top
    strap [expr {$xnside - $nmos_hx}] $base [expr {$xnside - $nmos_hx}] $top

    # The outer ring lines are strapped as well, because they screen the
    # capacitor columns, gn's being the nearer, from the p-side gates
    foreach {x sign} [list $xpside -1 $xnside 1] {
        set xn [expr {$x + $sign * $nmos_hx}]
        set xp [expr {$x + $sign * $pmos_hx}]
        strap $xn $base $xn $top
        strap $xp [expr {$ypmos + $pmos_rb}] $xp [expr {$ypmos + $pmos_rt}]
    }
    wire m1 [expr {$xpside + $nmos_hx}] $base [expr {$xnside - $nmos_hx}] $base
    wire m1 [expr {$xnside + $nmos_hx}] $base [expr {$xnside + $nmos_hx}] [expr {$rail - 0.1}] 0.3

    # Left of the axis each net takes its partner's pin track
    set partner {gp gn gn gp dp dn dn dp}
    set left [dict map {net y} $line {dict get $line [dict get $partner $net]}]

    # Transmission gates. The jog at ymid takes up a difference of the two
    # lengths, so both strips stay straight.
    foreach {x outer inner} [list $xpside gp dp $xnside gn dn] {
        place azsw_pmos $x $ypmos
        place azsw_nmos $x $ynmos
        set out [expr {$x == $xpside ? -1 : 1}]
        foreach {net sign} [list $outer $out $inner [expr {-$out}]] {
            set xa [expr {$x + $sign * $pmos_sx}]
            set xb [expr {$x + $sign * $nmos_sx}]
            wire m1 $xa [expr {$ypmos + $pmos_y1}] $xa $ymid
            wire m1 $xb [expr {$ynmos + $nmos_y2}] $xb $ymid
            rect m1 [expr {min($xa, $xb) - 0.115}] [expr {$ymid - 0.115}] \
                [expr {max($xa, $xb) + 0.115}] [expr {$ymid + 0.115}]
            set y [dict get [expr {$x == $xpside ? $left : $line}] $net]
            via [expr {$y > $ymid ? $xa : $xb}] $y
        }
        via $x [expr {$ypmos + $pmos_gt}] h
        via $x [expr {$ynmos + $nmos_gb}] h
    }

    # Signal tracks, mirrored about the axis. The nets of a pair swap tracks on
    # the axis, one in metal2 and its partner over it in metal3, so both pass
    # the same clock wiring over the same lengths. The gp track alone runs on
    # to its column, 0.8 um further out.
    set hop 0.5
    foreach {under over} {gn gp dp dn} {
        set start [expr {$under eq "gp" ? $xgp : $xgn}]
        wire m2 $start [dict get $left $under] [expr {$xinv + 0.13}] [dict get $left $under]
        wire m2 $xinv [dict get $left $under] $xinv [dict get $line $under]
        wire m2 [expr {$xinv - 0.13}] [dict get $line $under] $width [dict get $line $under]

        set start [expr {$over eq "gp" ? $xgp : $xgn}]
        set y1 [dict get $left $over]
        set y2 [dict get $line $over]
        wire m2 $start $y1 [expr {$xinv - $hop}] $y1
        wire m2 [expr {$xinv + $hop}] $y2 $width $y2
        wire m3 [expr {$xinv - $hop - 0.165}] $y1 [expr {$xinv + 0.165}] $y1 0.33
        wire m3 $xinv [expr {min($y1, $y2) - 0.165}] $xinv [expr {max($y1, $y2) + 0.165}] 0.33
        wire m3 [expr {$xinv - 0.165}] $y2 [expr {$xinv + $hop + 0.165}] $y2 0.33
        foreach {x y} [list [expr {$xinv - $hop}] $y1 [expr {$xinv + $hop}] $y2] {
            rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
    via $xgp [dict get $left gp]
    via $xgn [dict get $left gn]

    # Local inverter
    set azb [expr {$ypmos + $pmos_gt}]
    set az [expr {$ynmos + $nmos_gb}]
    set yinvp [expr {$ypmos + $pmos_yc - $invp_yc}]
    set yinvn [expr {$az - $invn_gb}]
    place azsw_invp $xinv $yinvp
    place azsw_invn $xinv $yinvn
    wire m1 [expr {$xinv - $invp_sx}] [expr {$yinvp + $invp_y2}] [expr {$xinv - $invp_sx}] $vdda
    wire m1 [expr {$xinv - $invn_sx}] [expr {$yinvn + $invn_yc}] \
        [expr {$xpside + $nmos_hx}] [expr {$yinvn + $invn_yc}]
    wire poly $xinv [expr {$yinvn + $invn_y2}] $xinv [expr {$yinvp + $invp_y1}] \
        [dict get $az_switch_size invn l]
    via [expr {$xinv + $invp_sx}] $azb
    via $xinv $az h
    wire m2 $xpside $azb $xnside $azb
    wire m2 $xpside $az $xnside $az

    # azb crosses the tracks beside the n-side ring, clear of the axis where
    # the tracks swap
    set xazb [expr {$xnside - $nmos_hx - 0.4}]
    set yn [expr {$yinvn + $invn_yc}]
    set yp [expr {$yinvp + $invp_yc}]
    foreach y [list $yn $yp] {
        wire m1 [expr {$xinv + $invp_sx}] $y [expr {$xazb + 0.115}] $y
    }
    wire m1 $xazb $yn $xazb $yp
    wire m1 [expr {$xinv + $invp_sx}] $yp [expr {$xinv + $invp_sx}] $azb

    # az runs down the right margin and back along the bottom edge, because
    # on the axis it would couple more to gn's column than to gp's
    set xaz [expr {$width - 0.4}]
    set yaz [expr {$base - 0.6}]
    wire m2 $xinv $az $xinv [expr {$yaz - 0.13}]
    wire m2 [expr {$xinv - 0.13}] $yaz [expr {$xaz + 0.13}] $yaz
    wire m2 $xaz $yaz $xaz 0.12
    wire m2 [expr {$xinv - 0.13}] 0.25 [expr {$xaz + 0.13}] 0.25

    # Ports, in the subcircuit's order
    pin vdda m1 0 [expr {$height - $rail}] $width $height
    pin vssa m1 0 0 $width $rail
    pin az   m2 [expr {$xinv - 0.13}] 0 [expr {$xinv + 0.13}] 0.5
    pin inp  m2 0 [expr {$inp - 0.13}] 0.5 [expr {$inp + 0.13}]
    pin inn  m2 0 [expr {$inn - 0.13}] 0.5 [expr {$inn + 0.13}]
    foreach net {gp gn dp dn} {
        set y [dict get $line $net]
        pin $net m2 [expr {$width - 0.5}] [expr {$y - 0.13}] $width [expr {$y + 0.13}]
    }
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------

# Net from a pin on one cell's edge to a pin on the next, by a metal1 column
proc jog {xcolumn xfrom yfrom xto yto} {
    wire m2 $xfrom $yfrom $xcolumn $yfrom
    wire m2 $xcolumn $yto $xto $yto
    wire m1 $xcolumn $yfrom $xcolumn $yto 0.3
    via $xcolumn $yfrom
    via $xcolumn $yto
}

proc draw_vga_slice {azsize stagesize otasize} {
    lassign $azsize azwidth azheight
    lassign $stagesize stagewidth stageheight
    lassign $otasize otawidth otaheight
    set channel 7.0
    set xstage [expr {$azwidth + $channel}]
    set xright [expr {$xstage + $stagewidth}]
    set xota   [expr {$xright + 3.5}]
    set yota   [expr {$stageheight - $otaheight}]
    set width  [expr {$xota + $otawidth + 3.0}]
    set bottom -3.5

    load vga_slice
    place_cell az_switch xaz 0 0
    place_cell vga_stage xamp $xstage 0
    place_cell cmfb_ota  xcm $xota $yota

    # Pin heights of the leaves, from their cell origins
    set az    {gp 40.455 gn 39.855 dp 38.955 dn 38.355 inp 34.855 inn 43.955 az 68.24}
    set stage {gp 34.375 gn 26.825 outn 35.9 outp 36.5 cm 65.7 vcmfb 78.12
               pd 4.5 vbn 55.5 g1 103.3 g0 103.9 vbp 124.9}
    set ota   {cm 16.205 vcmfb 13.43 pd 21.08 vocm 16.28 vbn 5.215}

    # Supplies: one vssa rail under every cell, vdda joined over the channels
    rect m1 0 0 $width 1.0
    set xvdda [expr {$azwidth + 1.0}]
    rect m1 [expr {$azwidth - 0.5}] [expr {$azheight - 1.0}] [expr {$xvdda + 0.5}] $azheight
    rect m1 [expr {$xvdda - 0.5}] [expr {$azheight - 1.0}] [expr {$xvdda + 0.5}] $stageheight
    rect m1 [expr {$xvdda - 0.5}] [expr {$stageheight - 1.0}] [expr {$xstage + 0.5}] $stageheight
    rect m1 [expr {$xright - 0.5}] [expr {$stageheight - 1.0}] [expr {$xota + 0.5}] $stageheight
    set xvssa [expr {$xota + $otawidth + 1.5}]
    rect m1 [expr {$xota + $otawidth - 0.5}] $yota [expr {$xvssa + 0.5}] [expr {$yota + 1.0}]
    rect m1 [expr {$xvssa - 0.5}] 0 [expr {$xvssa + 0.5}] [expr {$yota + 1.0}]

    # Auto-zero switches to the stage: gates and the drains they sample
    set column [expr {$azwidth + 2.5}]
    foreach {from to} {gp gp gn gn dp outn dn outp} {
        jog $column $azwidth [dict get $az $from] $xstage [dict get $stage $to]
        set column [expr {$column + 1.0}]
    }

    # Stage to the CMFB amplifier
    foreach net {cm vcmfb} column [list [expr {$xright + 1.0}] [expr {$xright + 2.0}]] {
        jog $column $xright [dict get $stage $net] $xota [expr {$yota + [dict get $ota $net]}]
    }

    # Logic and bias pins down to the bottom edge, pd and vbn joined there
    foreach net {pd vbn g1 g0 vbp} {
        set x [expr {$xstage + [dict get $stage $net]}]
        wire m2 $x $bottom $x 0.5
    }
    foreach net {pd vocm vbn} {
        set x [expr {$xota + [dict get $ota $net]}]
        wire m2 $x $bottom $x [expr {$yota + 0.5}]
    }
    wire m2 [dict get $az az] $bottom [dict get $az az] 0.5
    foreach net {pd vbn} y {-1.2 -2.2} {
        set xleft [expr {$xstage + [dict get $stage $net]}]
        set xright_pin [expr {$xota + [dict get $ota $net]}]
        wire m1 $xleft $y $xright_pin $y 0.3
        via $xleft $y
        via $xright_pin $y
    }

    # Ports, in the subcircuit's order
    pin vdda m1 $xvdda [expr {$stageheight - 1.0}] [expr {$xvdda + 0.5}] $stageheight
    pin vssa m1 0 0 $width 1.0
    foreach {net x} [list pd [expr {$xstage + [dict get $stage pd]}] az [dict get $az az] \
                         g1 [expr {$xstage + [dict get $stage g1]}] g0 [expr {$xstage + [dict get $stage g0]}] \
                         vbn [expr {$xstage + [dict get $stage vbn]}] vbp [expr {$xstage + [dict get $stage vbp]}] \
                         vocm [expr {$xota + [dict get $ota vocm]}]] {
        pin $net m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}]
    }
    pin inp m2 0 [expr {[dict get $az inp] - 0.13}] 0.5 [expr {[dict get $az inp] + 0.13}]
    pin inn m2 0 [expr {[dict get $az inn] - 0.13}] 0.5 [expr {[dict get $az inn] + 0.13}]
    foreach net {gp gn} {
        set y [dict get $stage $net]
        pin $net m2 [expr {$xstage - 1.0}] [expr {$y - 0.13}] [expr {$xstage - 0.5}] [expr {$y + 0.13}]
    }
    foreach net {outp outn} {
        set y [dict get $stage $net]
        wire m2 [expr {$xright - 0.5}] $y [expr {$xright + 0.6}] $y 0.3
        pin $net m2 [expr {$xright + 0.1}] [expr {$y - 0.15}] [expr {$xright + 0.6}] [expr {$y + 0.15}]
    }
    return [list $width [expr {$stageheight - $bottom}]]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# Every cell is saved as .mag, which the sign-off reads in a fresh session. The
# one GDS, for the picture, is written before any check, because a later write
# in the same session loses the RPM layer (86/20) and the resistors would then
# extract as res_generic_po.
drc off
set stagesize [draw_vga_stage]
save vga_stage
set otasize [draw_cmfb_ota]
save cmfb_ota
set azsize [draw_az_switch]
save az_switch
draw_vga_slice $azsize $stagesize $otasize
save vga_slice
writeall force
gds write vga_slice
quit -noprompt
