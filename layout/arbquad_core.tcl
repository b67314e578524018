# ------------------------------------------------------------------------
# arbquad_core.tcl         layout of the amplifier core
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------
# w is the schematic width in um. A device is drawn as units generator
# instances of nf fingers, so each finger is w / (nf * units) wide. Two
# devices of an even number of units form an ABBA array with a dummy at
# each end. A guard ring must stay within 30 um in one direction, because
# no diffusion may lie more than 15 um from a tap.
#
# A mirror copy keeps the finger width of its reference: XMpcb the 8 um of
# the bias reference XMPREF, XMd3 the 10 um of XMs4. Drawn as two 4 um
# fingers, XMpcb moved enough current to cut the follower phase margin at
# fast_hot by 7 degrees, to 54.

set sizes {
    XM1     20     2      2    2
    XM2     20     2      2    2
    XMtail  8      2      2    1
    XMpf1   704    8      2    4
    XMpf2   704    8      2    4
    XMpc1   32     1      4    1
    XMpc2   32     1      4    1
    XMcb1   320    1      16   1
    XMcb2   320    1      16   1
    XMn4    188    7      2    2
    XMn3    188    7      2    2
    XMpcb   8      2      1    1
    XRcb    0.35   63.5   1    1
    XMcbd   16     1      2    1
    XMcbc   40     8      4    1
    XRn1    0.5    0.5    1    1
    XMfg    8      0.5    2    1
    XMcc    360    2      16   1
    XMs2    5      0.5    1    1
    XMs2f   2.5    0.5    1    1
    XMs2l   4      2      1    1
    XMs3    6      12     1    1
    XMd3    10     1      1    1
    XMf1    400    0.5    80   1
    XMf1f   200    0.5    40   1
    XMf2    6      12     1    1
    XMm1    10     1      2    1
    XMm2    10     1      2    1
    XMm2h   20     0.5    4    1
    XMs4    80     1      8    1
    XMs4h   80     0.5    8    1
    XMbs    288    2      16   1
    XMbsh   200    0.5    20   1
    XMpk    1      0.5    1    1
    XMhn    1      0.5    1    1
    XMhp    2      0.5    1    1
    XMclr   4      2      1    1
    XMcld1  5      0.5    1    1
    XMcld2  5      0.5    1    1
    XMcld3  5      0.5    1    1
    XMcld4  5      0.5    1    1
    XMclk   2      1      1    1
    XMclm   8      1      4    1
    XMclp   4      1      1    1
    XMclo   8      1      2    1
    XMclh   4      0.5    1    1
    XMhs    0.42   1      1    1
    XMgan   10     0.15   1    2
    XMgap   20     0.15   1    2
    XMgbn   10     0.15   1    2
    XMgbp   20     0.15   1    2
    XMgcn   10     0.15   1    2
    XMgcp   20     0.15   1    2
    XMgdn   10     0.15   1    2
    XMgdp   20     0.15   1    2
    XMsa1   40     0.15   1    4
    XMsb1   40     0.15   1    4
    XMsa2   40     0.15   1    4
    XMsb2   40     0.15   1    4
    XMdca1  20     0.15   1    2
    XMdca2  20     0.15   1    2
    XMdcb1  20     0.15   1    2
    XMdcb2  20     0.15   1    2
    XMsm1   4      0.15   1    2
    XMsm2   4      0.15   1    2
    XMsm3   4      0.15   1    2
    XMsm4   4      0.15   1    2
    XMdx1a  3      0.15   1    1
    XMdx1b  3      0.15   1    1
    XMdx2a  3      0.15   1    1
    XMdx2b  3      0.15   1    1
}

# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------
# Rows from the bottom. The routing band of horizontal metal2 tracks lies
# between the NMOS and PMOS rows, and every terminal drops to its track on
# a straight metal3 line, or on metal4 from the rows further out.

set rows_below {
    {{array XMn4 XMn3} XMcc}
    {{array XM1 XM2} XMtail XMcb1 XMcb2 XMcbd XMcbc}
    {XMf1f XMf1 XMs2 XMcld1 XMcld2 XMcld3 XMcld4 XMs2f XMfg XRn1 XMclk XMclm XMs3 XMf2}
}
set rows_above {
    {XMpc1 XMpc2 XMpcb XMs2l XMclr XMclp XMclo XMclh XMd3 XMm1 XMm2 XMm2h XMs4 XMs4h XMbsh XMbs}
    {{array XMpf1 XMpf2}}
}
set left_column XRcb

set tracks {
    vdd vbp en_b bss s4s m2s m2d n3 vout vcb cbd fmirror clos ca cb trima
    trimb n1 d2 n2 n2h n1g n1f fsense f1s s2s en inp inn g1 g2 tail x1 x2
    m3 m4 vbn vss park sleep p1 p1b p2 p2b
}
set wide_tracks {vdd vss}

set row_gap    3.0
set band_gap   3.0
set device_gap 2.5
set drop_pitch 0.8

# ------------------------------------------------------------------------
# Kit rules
# ------------------------------------------------------------------------
# Terminal positions inside a device cell follow from the rules that the
# kit's generator draws with: the gate contact row sits one ring spacing
# and one contact inside the top of the fixed box, the diffusion one gate
# to poly contact distance below it, and fingers repeat at the gate length
# plus two gate to diffusion contact distances.

foreach rule {gate_to_diffcont gate_to_polycont diff_gate_space diff_surround contact_size poly_surround} {
    set $rule [dict get $sky130::ruleset $rule]
}
set gate_inset [expr {$diff_gate_space + $diff_surround + $contact_size + $poly_surround}]

# Gate length below which the generator alternates gate contacts (its
# min_allc for nfet_01v8 and pfet_01v8)
set min_allc 0.26

# Metal2 bars are a via1 pad high, and two of them need the m2.2 space
set bar_height  0.34
set bar_spacing 0.14
set bar_pitch   [expr {$bar_height + $bar_spacing}]

# A finger too narrow for its drain and source bars inside the diffusion
# keeps the bars one pitch apart below the gate bar, and its source columns
# reach down to theirs, past the diffusion where a cell without bottom gate
# contacts has no metal1.
proc narrow {w} {
    return [expr {$w / 2.0 < $::bar_pitch}]
}

# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------

set netlist [open cells/arbquad_core.spice]
while {[gets $netlist line] >= 0} {
    if {[regexp {^\.subckt\s+arbquad_core\s+(.*)$} $line -> ports]} continue
    if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} continue
    set nets {}
    set model ""
    dict set devices $name fingers 1
    foreach token $rest {
        if {$token eq "\$"} break
        if {$model ne ""} {
            if {[regexp {^(w|m)=(\S+)$} $token -> key value]} {
                dict set devices $name [expr {$key eq "w" ? "finger" : "fingers"}] $value
            }
            continue
        }
        if {[string match sky130_fd_pr__* $token]} {
            set model $token
            dict set devices $name model $token
            continue
        }
        lappend nets $token
    }
    dict set devices $name nets $nets
}
close $netlist

foreach {name w l nf units} $sizes {
    if {![dict exists $devices $name]} { error "$name is not in the netlist" }
    dict set devices $name w $w
    dict set devices $name l $l
    dict set devices $name nf $nf
    dict set devices $name units $units

    # Below 0.26 um the generator alternates the gate contacts of a
    # multi-finger device between top and bottom, so short switches are
    # drawn as single-finger units.
    if {$l < $min_allc && $nf > 1} {
        error "$name has gates shorter than $min_allc um, so it must be drawn in units of one finger"
    }

    # The schematic gives the drawn fingers, so both must agree
    if {[string match *fet* [dict get $devices $name model]]} {
        set fingers [expr {$nf * $units}]
        set finger [dict get $devices $name finger]
        if {$fingers != [dict get $devices $name fingers] || abs($finger * $fingers - $w) > 1e-6} {
            error "$name is drawn as $fingers fingers of [expr {double($w) / $fingers}] um, not as in the schematic"
        }
    }
}

# Small switches have no place of their own in the rows. Each is placed
# right of the device that it serves, in that device's row (right of the
# array that holds it), and a device with neither a place nor a device to
# serve stops the script.
set beside {
    XMpk   XMs2
    XMhn   XMs2
    XMhp   XMs2
    XMhs   XMs2
    XMgan  XM1
    XMgap  XM1
    XMgbn  XM1
    XMgbp  XM1
    XMgcn  XM1
    XMgcp  XM1
    XMgdn  XM1
    XMgdp  XM1
    XMsa1  XMpc1
    XMdca1 XMpc1
    XMsb2  XMpc1
    XMdca2 XMpc1
    XMsb1  XMpc2
    XMdcb1 XMpc2
    XMsa2  XMpc2
    XMdcb2 XMpc2
    XMsm1  XMn4
    XMdx1a XMn4
    XMsm4  XMn4
    XMdx1b XMn4
    XMsm2  XMn4
    XMdx2a XMn4
    XMsm3  XMn4
    XMdx2b XMn4
}

set listed [concat $left_column {*}[concat {*}$rows_below {*}$rows_above]]
foreach {name served} $beside {
    if {$name in $listed} { error "$name has a place in a row and a device to serve" }
    set found 0
    foreach side {rows_below rows_above} {
        set rows [set $side]
        for {set index 0} {$index < [llength $rows]} {incr index} {
            set row [lindex $rows $index]
            set at -1
            for {set item 0} {$item < [llength $row]} {incr item} {
                set entry [lindex $row $item]
                if {$entry eq $served || ([lindex $entry 0] eq "array" && $served in [lrange $entry 1 end])} {
                    set at $item
                }
            }
            if {$at < 0} continue
            while {$at + 1 < [llength $row] && [dict exists $beside [lindex $row [expr {$at + 1}]]] \
                    && [dict get $beside [lindex $row [expr {$at + 1}]]] eq $served} {
                incr at
            }
            lset rows $index [linsert $row [expr {$at + 1}] $name]
            set $side $rows
            set found 1
        }
    }
    if {!$found} { error "$name serves $served, which has no place" }
    lappend listed $name
}

dict for {name device} $devices {
    if {![dict exists $device w]} { error "$name has no size" }
    if {$name ni $listed} { error "$name has no place in the floorplan" }
    foreach net [dict get $device nets] {
        if {$net ni $tracks} { lappend tracks $net }
    }
}

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# via1 on a vertical or a horizontal metal1 strip
proc via1 {x y dir} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc bar {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------
# The generator records the fixed box of each device cell (its guard ring
# centre lines) as the cell's abutment box, and puts its lower left corner
# at the box origin. Magic names a generated cell by a hash of its
# parameters, and two sizes can hash to one name, so the parameters of
# every cell are compared with the request.

set placed {}

proc generator {instance model w l nf x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    switch -glob $model {
        *nfet* - *pfet* {
            set options [list w $w l $l nf $nf guard 1 viagt 100]
            if {$l < 0.3 || [narrow $w]} { lappend options botc 0 }
        }
        *res_high_po* { set options [list l $l guard 1 viagt 100] }
        *res_generic_po* { set options [list w $w l $l lmin $l guard 1 viagt 100] }
    }
    magic::gencell sky130::$model $instance {*}$options
    set cell [instance list celldef $instance]
    set built [cellname property $cell parameters]
    foreach {key value} $options {
        if {$key in {w l nf} && abs([dict get $built $key] - $value) > 1e-6} {
            error "$instance was given the generated cell $cell of $key = [dict get $built $key], not $value"
        }
    }
    lassign [instance list abutment $instance] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc finger_width {name} {
    global devices
    set w [dict get $devices $name w]
    if {[string match *res* [dict get $devices $name model]]} { return $w }
    return [expr {double($w) / ([dict get $devices $name nf] * [dict get $devices $name units])}]
}

# One instance, recorded with its nets, fixed box and the gap to its right
proc place {instance name nf nets x y gap} {
    global devices placed
    set model [dict get $devices $name model]
    set fixed [generator $instance $model [finger_width $name] [dict get $devices $name l] $nf $x $y]
    lappend placed [list $instance $model [finger_width $name] [dict get $devices $name l] $nf $nets $fixed $gap "" $::drop_layer]
    return $fixed
}

# A narrow device and its gap take 8 um at least, because its four drops
# must find room between the drops of the other rows that cross above it.
proc spacing {width} {
    global device_gap
    return [expr {max($device_gap, 8.0 - $width)}]
}

# A row of devices and arrays from x, bottoms at y. Returns its right and top.
proc place_row {items x y} {
    global devices
    set top $y
    foreach item $items {
        if {[lindex $item 0] eq "array"} {
            lassign $item - a b
            set nf [dict get $devices $a nf]
            set model [dict get $devices $a model]
            set rail [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
            set dummy [list $rail $rail $rail $rail]
            set units dummy
            for {set pair 0} {$pair < [dict get $devices $a units]} {incr pair} {
                lappend units {*}[expr {$pair % 2 ? [list $b $a] : [list $a $b]}]
            }
            lappend units dummy
            for {set index 0} {$index < [llength $units]} {incr index} {
                set unit [lindex $units $index]
                set last [expr {$index == [llength $units] - 1}]
                set instance [string tolower "${a}_${b}_$index"]
                if {$unit eq "dummy"} {
                    set fixed [generator $instance $model [finger_width $a] [dict get $devices $a l] 1 $x $y]
                    set width [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
                    set gap [expr {$last ? [spacing $width] : 0}]
                    lappend ::placed [list $instance $model [finger_width $a] [dict get $devices $a l] 1 $dummy $fixed $gap dummy $::drop_layer]
                } else {
                    set fixed [place $instance $unit $nf [dict get $devices $unit nets] $x $y 0]
                }
                set x [lindex $fixed 2]
                set top [expr {max($top, [lindex $fixed 3])}]
            }
            set x [expr {$x + [spacing 10]}]
        } else {
            set nf [dict get $devices $item nf]
            set units [dict get $devices $item units]
            set left $x
            for {set unit 0} {$unit < $units} {incr unit} {
                set instance [string tolower $item]
                if {$units > 1} { append instance _$unit }
                set fixed [place $instance $item $nf [dict get $devices $item nets] $x $y 0]
                set x [lindex $fixed 2]
                set top [expr {max($top, [lindex $fixed 3])}]
                if {$units > 1} { lset ::placed end 8 unit }
            }
            set gap [spacing [expr {$x - $left}]]
            lset ::placed end 7 $gap
            if {$units > 1} { lset ::placed end 8 [list span $left] }
            set x [expr {$x + $gap}]
        }
    }
    return [list $x $top]
}

snap internal
drc off
cellname create arbquad_core
load arbquad_core

# NMOS rows
set y 0
set right 0
set drop_layer 4
foreach items $rows_below {
    if {$items eq [lindex $rows_below end]} { set drop_layer 3 }
    lassign [place_row $items 0 $y] row_right row_top
    set right [expr {max($right, $row_right)}]
    set y [expr {$row_top + $row_gap}]
}
set band_bottom [expr {$y - $row_gap + $band_gap}]

# Routing band
set pitch 1.0
set track_y {}
set y [expr {$band_bottom + 1.0}]
foreach net [lreverse $tracks] {
    set width [expr {$net in $wide_tracks ? 1.5 : 0.5}]
    set y [expr {$y + $width / 2}]
    dict set track_y $net [list $y $width]
    set y [expr {$y + $width / 2 + $pitch - 0.5}]
}
set band_top [expr {$y + 1.0}]

# Cascode bias resistor left of the PMOS rows
set y [expr {$band_top + $band_gap}]
set drop_layer 4
set instance [string tolower $left_column]
set fixed [place $instance $left_column 1 [dict get $devices $left_column nets] 0 $y 0]
set x [expr {[lindex $fixed 2] + 3.0}]
lset placed end 7 3.0

# PMOS rows
set drop_layer 3
foreach items $rows_above {
    lassign [place_row $items $x $y] row_right row_top
    set right [expr {max($right, $row_right)}]
    set y [expr {$row_top + $row_gap}]
    set drop_layer 4
}
set core_top [expr {max($y - $row_gap, [lindex $fixed 3])}]

# ------------------------------------------------------------------------
# Device terminals
# ------------------------------------------------------------------------
# Each terminal becomes a metal2 bar across its device: the gate above the
# fingers, drain and source across the diffusion a quarter width from its
# centre, the body on the guard ring. A bar runs on into the gap at the
# right of its device, which gives narrow devices room for their drops.

set drops {}
set requests {}

proc drop {net ys xa xb} {
    lappend ::requests [list $net $ys $xa $xb $::layer]
}

proc clash {layer x lo hi net} {
    global drops drop_pitch
    foreach other $drops {
        lassign $other olayer ox olo ohi onet
        if {$olayer != $layer || ($onet eq $net && abs($x - $ox) < 0.001)} continue
        if {abs($x - $ox) < $drop_pitch && $lo < $ohi + 0.6 && $hi > $olo - 0.6} {
            return 1
        }
    }
    return 0
}

# A metal4 drop steps up through a metal3 pad at each end. Drops of one
# net either share a line or keep the full pitch, to avoid notches.
proc draw_drop {net ys xa xb layer} {
    global drops track_y
    lassign [dict get $track_y $net] yt
    set ends [concat $ys [list $yt]]
    set lo [tcl::mathfunc::min {*}$ends]
    set hi [tcl::mathfunc::max {*}$ends]
    for {set x [expr {$xa + 0.25}]} {$x <= $xb - 0.25} {set x [expr {$x + 0.2}]} {
        if {[clash $layer $x $lo $hi $net]} continue
        if {$layer == 4} {
            set pads [list [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] [list $yt $yt]]
            set blocked 0
            foreach pad $pads {
                lassign $pad bottom top
                if {[clash 3 $x [expr {$bottom - 0.25}] [expr {$top + 0.25}] $net]} { set blocked 1 }
            }
            if {$blocked} continue
            foreach pad $pads {
                lassign $pad bottom top
                lappend drops [list 3 $x [expr {$bottom - 0.25}] [expr {$top + 0.25}] $net]
                rect metal3 [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$top + 0.25}]
                rect via3 [expr {$x - 0.16}] [expr {$top - 0.16}] [expr {$x + 0.16}] [expr {$top + 0.16}]
            }
            foreach y $ends { via2 $x $y }
            lappend drops [list 4 $x $lo $hi $net]
            rect metal4 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
            return
        }
        lappend drops [list 3 $x $lo $hi $net]
        rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
        foreach y $ends { via2 $x $y }
        return
    }
    error "no room for a drop of $net between $xa and $xb"
}

foreach device $placed {
    lassign $device instance model w l nf nets fixed gap kind layer
    lassign $fixed fl fb fr ft
    set cx [expr {($fl + $fr) / 2}]
    set cy [expr {($fb + $ft) / 2}]
    set xa [expr {$fl + 0.3}]
    set xb [expr {$fr + $gap - 0.3}]
    set ring_b [expr {$fr - 0.3}]

    # The bars of a device drawn in units run across all of them from the
    # last unit, which also takes the drops.
    if {[lindex $kind 0] eq "span"} { set xa [expr {[lindex $kind 1] + 0.3}] }

    # body on the guard ring, joined to the next unit of an array
    bar $xa $ring_b $ft
    if {$gap == 0} {
        rect metal1 [expr {$fr - 0.2}] [expr {$ft - 0.115}] [expr {$fr + 0.2}] [expr {$ft + 0.115}]
    }
    via1 [expr {$fl + 0.5}] $ft h
    if {$fr - $fl > 1.4} { via1 [expr {$fr - 0.5}] $ft h }

    if {[string match *res* $model]} {
        lassign $nets top bottom body
        if {$body eq ""} { set body vss }
        set y_top [expr {$ft - 1.0}]
        set y_bottom [expr {$fb + 1.0}]
        foreach y [list $y_top $y_bottom] {
            via1 $cx $y v
            bar $xa $xb $y
        }
        drop $body [list $ft] $xa $ring_b
        drop $top [list $y_top] $xa $xb
        drop $bottom [list $y_bottom] $xa $xb
        continue
    }

    lassign $nets drain gate source body
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set y_gate [expr {$ft - $gate_inset}]
    set diffusion_top [expr {$y_gate - $gate_to_polycont}]
    set diffusion_bottom [expr {$diffusion_top - $w}]
    set cy [expr {$diffusion_top - $w / 2}]
    if {[narrow $w]} {
        set y_drain [expr {$y_gate - $bar_pitch}]
        set y_source [expr {$y_drain - $bar_pitch}]
    } else {
        set y_drain [expr {$cy + $w / 4}]
        set y_source [expr {$cy - $w / 4}]
    }

    # gate pads joined on metal1
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    rect metal1 [expr {$first - 0.1}] [expr {$y_gate - 0.115}] [expr {$last + 0.1}] [expr {$y_gate + 0.115}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        via1 [expr {$first + $finger * $pitch}] $y_gate h
    }

    # source and drain columns
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$cx + ($column - $nf / 2.0) * $pitch}]
        set y [expr {$column % 2 ? $y_drain : $y_source}]
        via1 $x $y v
        if {$y < $diffusion_bottom + 0.16} {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $diffusion_bottom
        }
    }

    if {$kind eq "unit"} continue
    if {$kind eq "dummy"} {
        foreach y [list $y_gate $y_drain $y_source] { bar $xa $ring_b $y }
        drop $body [list $ft $y_gate $y_drain $y_source] $xa $ring_b
        continue
    }
    foreach y [list $y_gate $y_drain $y_source] { bar $xa $xb $y }
    drop $body [list $ft] $xa $ring_b
    drop $gate [list $y_gate] $xa $xb
    drop $drain [list $y_drain] $xa $xb
    drop $source [list $y_source] $xa $xb
}

# Drops with the least room are drawn first.
foreach request [lsort -command {apply {{a b} {
    expr {[lindex $a 3] - [lindex $a 2] < [lindex $b 3] - [lindex $b 2] ? -1 : 1}
}}} $requests] {
    draw_drop {*}$request
}

# ------------------------------------------------------------------------
# Tracks and labels
# ------------------------------------------------------------------------

# Ports run the full width of the core, and an inner net only spans its
# own drops, to keep the capacitance of n1 and x1 low.
foreach drop $drops {
    lassign $drop layer x - - net
    dict lappend drop_x $net $x
}

foreach net $tracks {
    lassign [dict get $track_y $net] y width
    if {$net in $ports} {
        set left 0
        set end $right
    } else {
        set left [expr {[tcl::mathfunc::min {*}[dict get $drop_x $net]] - 0.5}]
        set end [expr {[tcl::mathfunc::max {*}[dict get $drop_x $net]] + 0.5}]
    }
    rect metal2 $left [expr {$y - $width / 2}] $end [expr {$y + $width / 2}]
    box values [u [expr {$left + 0.5}]] [u $y] [u [expr {$left + 0.5}]] [u $y]
    label $net c metal2
    if {$net in $ports} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------

select top cell
puts "core [format %.2f $right] um by [format %.2f $core_top] um"
file mkdir build/layout
gds write build/layout/arbquad_core.gds
quit -noprompt
