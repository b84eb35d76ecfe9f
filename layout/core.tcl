# Impari core layout: micromixer, quad I, quad Q and load

set out [lindex $argv end]

# kit cells
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core -quiet
units microns

# unit npn13G2 cell of the kit, measured from its emitter centre
set unit_left  -3.35
set unit_right  3.35
set unit_bottom -3.33
set unit_top    3.78
set collector_y 1.13
set base_y     -1.14
set bar_half    0.9
set bar_w       0.24

# grid
set gap_x 1.3
set gap_y 2.0
set pitch_x [expr {$unit_right - $unit_left + $gap_x}]
set pitch_y [expr {$unit_top - $unit_bottom + $gap_y}]
set lift_x  [expr {$pitch_x / 2 - 1.8}]
set pad     0.5
set cut     0.26
set top_cut 0.62
set trunk_w 0.3
set trunk_start 2.3
set track   1.0
set riser_w 1.0
set slot    [expr {2 * $riser_w}]
set tie_h   0.3
set columns 8
set axis [expr {($columns - 1) * $pitch_x / 2}]
set array_left  [expr {-$pitch_x / 2}]
set array_right [expr {($columns - 0.5) * $pitch_x}]

# Magic couples facing edges of one layer up to this distance, so tracks of
# neighbouring bands are kept at least this far apart
set halo 8.0

# rppd units; the generator adds a 0.43 um contact head at each end
set re_w 2.0
set re_l 1.45
set rl_w 1.0
set rl_l 19.93
set heads_l 0.86
set head 0.19
set resistor_clear 0.7

# cap_cmim units: 2 pF comes as two parallel 25.8 um plates (the generator stops
# at 30 um), and the IF capacitor as two 12.87 um plates of opposite orientation,
# which with the perimeter term keeps the 18.3 um plate's 0.516 pF
set cblk_side 25.8
set cf_side 12.87
set plate_margin 0.6
set tm1_w 2.0

proc column_x {col} { return [expr {$col * $::pitch_x}] }
proc mirrored {x} { return [expr {$x > $::axis}] }
proc mirror {x} { return [expr {2 * $::axis - $x}] }

# ------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# box at one point, where a generator or a label is placed
proc point {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between two metals, with a landing pad on every level
set metals {metal1 metal2 metal3 metal4 metal5}
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $::metals [expr {$level - 1}]] $x $y $::pad
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y $::cut
    }
}

# Metal3 stub from a lifted pin to a track, with the via onto the track
proc stub {x y0 y1} {
    set h [expr {$::pad / 2}]
    rect metal3 [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
    stack $x $y1 3 4
}

# TopMetal1 strap, with TopVia1 onto Metal5 at its far end
proc top_strap {x0 y0 x1 y1} {
    set h [expr {$::tm1_w / 2}]
    rect metal6 [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    square via5 $x1 $y1 $::top_cut
}

# ------------------------------------------------------------------
# tracks and risers
# ------------------------------------------------------------------

# Every terminal is lifted to a short Metal3 stub and each net runs as a Metal4
# track along its band. Nets that span bands climb Metal5 risers in slots beside
# the array, the micromixer's next to its edges and the quads' and the load's
# outside them, p nets on the left and n nets on the right. vss tracks and vss
# risers between the pairs are shields: a grounded wire between two nets takes
# their coupling, and Magic extracts it that way too.

array set track_y {}
array set trunk_span {}
array set riser_x {}
array set riser_span {}
set shields {}
set shield_risers {}

# grow the span that spans(key) covers to take in every value
proc widen {spans key args} {
    upvar #0 $spans span
    foreach value $args {
        if {[info exists span($key)]} {
            lassign $span($key) low high
            set span($key) [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        } else {
            set span($key) [list $value $value]
        }
    }
}

# tracks of a band, bottom up from y; vss entries are shields
proc tracks {band y nets} {
    foreach net $nets {
        if {$net eq "vss"} {
            lappend ::shields [list $band $y]
        } else {
            set ::track_y($band,$net) $y
        }
        set y [expr {$y + $::track}]
    }
}

# pin at (x, y) joins the net's track in the band
proc join_trunk {band net x y} {
    stub $x $y $::track_y($band,$net)
    widen trunk_span $band,$net $x
}

# the net's riser meets its track in the band
proc riser_tap {band net} {
    set x $::riser_x($net)
    set y $::track_y($band,$net)
    widen trunk_span $band,$net $x
    widen riser_span $net $y
    stack $x $y 4 5
}

# Both nets of a pair take the union of their spans, track by track over a
# group of bands (a quad's two rows, one per tail) and riser by riser,
# so each passes the same risers, stubs and ends as its partner.
proc route_pair {plus minus bands} {
    set keys {}
    foreach band $bands {
        foreach net [list $plus $minus] {
            if {[info exists ::trunk_span($band,$net)]} { lappend keys $band,$net }
        }
    }
    set ends {}
    foreach key $keys { lappend ends {*}$::trunk_span($key) }
    foreach key $keys { widen trunk_span $key {*}$ends }
    set ends {}
    foreach net [list $plus $minus] {
        if {[info exists ::riser_span($net)]} { lappend ends {*}$::riser_span($net) }
    }
    foreach net [list $plus $minus] { widen riser_span $net {*}$ends }
}

# Riser slots outward from edge, returning the outermost; a slot holds one net, a
# pair stem (its p net on the left, n net on the right), several of them that
# never overlap in height, or a vss shield from the first quad band's floor to
# its neighbours' top, so both rows of a quad pass the same shields
proc riser_slots {slots edge step suffix} {
    set k 0
    set x $edge
    foreach entry $slots {
        incr k
        set x [expr {$edge + $step * $k}]
        if {$entry eq "vss"} {
            set inner [lindex $slots [expr {$k - 2}]]
            set outer [lindex $slots $k]
            lappend ::shield_risers [list $x $inner $outer $suffix]
            continue
        }
        foreach stem $entry { set ::riser_x($stem$suffix) $x }
    }
    return $x
}

proc draw_trunks {} {
    set h [expr {$::trunk_w / 2}]
    foreach key [array names ::trunk_span] {
        lassign $::trunk_span($key) x0 x1
        set y $::track_y($key)
        rect metal4 [expr {$x0 - $::pad / 2}] [expr {$y - $h}] [expr {$x1 + $::pad / 2}] [expr {$y + $h}]
    }
}

proc draw_riser {x y0 y1} {
    set h [expr {$::riser_w / 2}]
    rect metal5 [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {$y1 + $h}]
}

# vss shields: each track spans its band and the outermost riser slots and is
# tied to the substrate ladders at both array edges; each riser is tapped onto
# every shield track it crosses
proc draw_shields {} {
    set h [expr {$::trunk_w / 2}]
    set spans {}
    foreach shield $::shields {
        lassign $shield band y
        set ends [list $::riser_left $::riser_right]
        foreach key [array names ::trunk_span $band,*] { lappend ends {*}$::trunk_span($key) }
        set x0 [tcl::mathfunc::min {*}$ends]
        set x1 [tcl::mathfunc::max {*}$ends]
        rect metal4 [expr {$x0 - $::pad / 2}] [expr {$y - $h}] [expr {$x1 + $::pad / 2}] [expr {$y + $h}]
        foreach x [list $::array_left $::array_right] { stack $x $y 1 4 }
        lappend spans [list $y $x0 $x1]
    }
    foreach riser $::shield_risers {
        lassign $riser x inner outer suffix
        set ends {}
        foreach stem [concat $inner $outer] {
            if {[info exists ::riser_span($stem$suffix)]} { lappend ends {*}$::riser_span($stem$suffix) }
        }
        if {$ends eq ""} continue
        set y0 $::shield_floor
        set y1 [tcl::mathfunc::max {*}$ends]
        draw_riser $x $y0 $y1
        foreach span $spans {
            lassign $span y sx0 sx1
            if {$y >= $y0 && $y <= $y1 && $x >= $sx0 && $x <= $sx1} { stack $x $y 4 5 }
        }
    }
}

# ------------------------------------------------------------------
# devices
# ------------------------------------------------------------------

# one npn13G2 unit with its emitter centre at (x, y); its pins are lifted to Metal3
# and returned as a dict: base and collector sit on opposite sides, mirrored right of the axis
proc unit {name x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name

    set side [expr {[mirrored $x] ? -1 : 1}]
    set base_x [expr {$x - $side * $::lift_x}]
    set collector_x [expr {$x + $side * $::lift_x}]
    foreach {pin_x pin_y} [list $base_x [expr {$y + $::base_y}] $collector_x [expr {$y + $::collector_y}]] {
        set inner [expr {$x + ($pin_x > $x ? 1 : -1) * $::bar_half}]
        rect metal1 [expr {min($inner, $pin_x)}] [expr {$pin_y - $::bar_w / 2}] \
                    [expr {max($inner, $pin_x)}] [expr {$pin_y + $::bar_w / 2}]
        stack $pin_x $pin_y 1 3
    }
    stack $x $y 2 3
    return [dict create b [list $base_x [expr {$y + $::base_y}]] \
                        c [list $collector_x [expr {$y + $::collector_y}]] \
                        e [list $x $y]]
}

# one rppd, centred on x with its bottom head at y; returns its two heads, lifted to Metal3
proc resistor {name x y width length} {
    point [expr {$x - $width / 2}] $y
    magic::gencell sg13g2::rppd $name w $width l $length bar 0 guard 0
    set top [expr {$y + $length + $::heads_l - $::head}]
    set bottom [expr {$y + $::head}]
    stack $x $bottom 2 3
    stack $x $top 2 3
    return [dict create bottom [list $x $bottom] top [list $x $top]]
}

# one cap_cmim with its lower left plate corner at (x, y); returns its box
proc mim {name x y side} {
    point $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set full [expr {$side + 2 * $::plate_margin}]
    return [list $x $y [expr {$x + $full}] [expr {$y + $full}]]
}

# substrate ties: p+ taps under Metal1 over a box
proc tie_box {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    sg13g2::subconn_draw
}

proc ties {x0 x1 y} {
    tie_box $x0 [expr {$y - $::tie_h / 2}] $x1 [expr {$y + $::tie_h / 2}]
}

proc label_port {name layer x y} {
    point $x $y
    label $name c $layer
}

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------

# Micromixer rows, by letter: device, collector, base, emitter. "re" is the
# unit's own degeneration resistor in the band below. Devices and inner nets take
# the flattened names of the schematic (xmm/XQ1_1 is xmm_XQ1_1).
set mixer_units {
    A {Q1  x      x     re}
    B {Q2  c2     x     re}
    C {Q11 tail_p vb_cb re}
    D {Q12 tail_n vb_cb c2}
}
set mixer_bottom ABBAABBA
set mixer_top    CDDCCDDC
set inner_labels {}

# Quads, one row per tail, whose units share the tail as emitters. Each column
# takes one LO net, lo_p under a P of quad_lo, and a row's letters give its
# units' collectors, P for the quad's out_p. The two rows are complements, so
# the collector cross lies in every column, and each pattern is common-centroid
# and turns into its complement when mirrored about the axis.
set quad_lo PNNPNPPN
set quad_i {PNNPNPPN NPPNPNNP}
set quad_q {PNNPNPPN NPPNPNNP}

# Load resistors, P for out_p
set load PNNPNPPN

# Risers, by slot outward from each array edge: the micromixer's first, then the
# quads' and the load's, which start at the same distance on both sides
set mixer_left {x}
set mixer_right {c2 vb_cb}
set quad_slots {vss mid vss {tail out} vss {lo_i lo_q} vss}
riser_slots $mixer_left $array_left -$slot ""
riser_slots $mixer_right $array_right $slot ""
set mixer_width [expr {max([llength $mixer_left], [llength $mixer_right]) * $slot}]
set riser_left  [riser_slots $quad_slots [expr {$array_left - $mixer_width}] -$slot _p]
set riser_right [riser_slots $quad_slots [expr {$array_right + $mixer_width}] $slot _n]

# Each band starts with a row of substrate ties
set band_y 0.0
set tie_rows {}
proc band {height} {
    set base $::band_y
    lappend ::tie_rows [expr {$base + $::gap_y / 2}]
    set ::band_y [expr {$base + $height}]
    return $base
}

# npn band: the unit row with its tracks over the units' upper half, and tall
# enough that the next band's tracks lie a halo above its own
proc npn_band {name nets} {
    set room [expr {([llength $nets] - 1) * $::track + $::halo + $::trunk_w}]
    set base [band [expr {max($::pitch_y, $room)}]]
    set y [expr {$base + $::gap_y - $::unit_bottom}]
    tracks $name [expr {$y + $::trunk_start}] $nets
    return $y
}

# micromixer resistors: RE1 and RE2 under Q1 and Q2, emitter resistors to the tie row
set base [band [expr {$gap_y + $re_l + $heads_l + $resistor_clear}]]
set re_y [expr {$base + $gap_y}]
array set counts {}
set col 0
foreach letter [split $mixer_bottom ""] {
    lassign [dict get $mixer_units $letter] device
    set n [incr counts($device)]
    set x [column_x $col]
    set index [string range $device 1 end]_$n
    set heads [resistor xmm_XRE$index $x $re_y $re_w $re_l]
    set emitter_head($col) [dict get $heads top]
    lappend inner_labels xmm_e$index {*}[dict get $heads top]
    rect metal1 [expr {$x - $re_w / 2 + 0.02}] [lindex $tie_rows end] \
                [expr {$x + $re_w / 2 - 0.02}] [expr {$re_y + $head}]
    incr col
}

# Q1 and Q2
set y [npn_band M0 {x c2}]
set col 0
foreach letter [split $mixer_bottom ""] {
    lassign [dict get $mixer_units $letter] device collector base
    set n [incr counts($device,q)]
    set pins [unit xmm_X${device}_$n [column_x $col] $y]
    lassign [dict get $pins e] ex ey
    stub $ex $ey [lindex $emitter_head($col) 1]
    join_trunk M0 $collector {*}[dict get $pins c]
    join_trunk M0 $base {*}[dict get $pins b]
    incr col
}
riser_tap M0 x
riser_tap M0 c2

# RE11 under Q11, from its emitter down to x
set base [band [expr {$gap_y + $track / 2 + $re_l + $heads_l + $resistor_clear}]]
tracks R1 [expr {$base + $gap_y}] {x}
set re_y [expr {$base + $gap_y + $track / 2}]
set col 0
foreach letter [split $mixer_top ""] {
    lassign [dict get $mixer_units $letter] device collector base emitter
    if {$emitter eq "re"} {
        set n [incr counts($device)]
        set heads [resistor xmm_XRE11_$n [column_x $col] $re_y $re_w $re_l]
        set emitter_head($col) [dict get $heads top]
        lappend inner_labels xmm_e11_$n {*}[dict get $heads top]
        join_trunk R1 x {*}[dict get $heads bottom]
    }
    incr col
}
riser_tap R1 x

# Q11 and Q12. c2 and vb_cb go under the tails, so every tail stub crosses both
# and neither reaches past a tail, and the Q12 emitter stubs (c2) stay short
# beside the tail_n collector stubs.
set y [npn_band M1 {c2 vb_cb vss tail_p tail_n vss}]
set col 0
foreach letter [split $mixer_top ""] {
    lassign [dict get $mixer_units $letter] device collector base emitter
    set n [incr counts($device,q)]
    set pins [unit xmm_X${device}_$n [column_x $col] $y]
    if {$emitter eq "re"} {
        lassign [dict get $pins e] ex ey
        stub $ex $ey [lindex $emitter_head($col) 1]
    } else {
        join_trunk M1 $emitter {*}[dict get $pins e]
    }
    join_trunk M1 $collector {*}[dict get $pins c]
    join_trunk M1 $base {*}[dict get $pins b]
    incr col
}
foreach net {c2 vb_cb tail_p tail_n} { riser_tap M1 $net }

# One quad: two rows, each on its own tail. Row b takes row a's tracks with each
# pair's order swapped, so each net has its partner's neighbours over the quad.
# A unit is switch 1 on lo_p and switch 2 on lo_n.
proc quad {name pattern tail_p tail_n lo_p lo_n out_p out_n} {
    set lo [dict create P $lo_p N $lo_n]
    set out [dict create P $out_p N $out_n]
    set orders [list [list $lo_p $lo_n $out_p $out_n] [list $lo_n $lo_p $out_n $out_p]]
    foreach suffix {a b} tail [list $tail_p $tail_n] letters $pattern order $orders {
        set band $name$suffix
        lassign $order lo_low lo_high out_low out_high
        set y [npn_band $band [list $tail vss $lo_low $lo_high vss $out_low $out_high vss]]
        set col 0
        foreach base [split $::quad_lo ""] collector [split $letters ""] {
            set switch [dict get {P 1 N 2} $base]
            set n [incr ::counts($band$switch)]
            set pins [unit x[string tolower $name]_XQ[string toupper $suffix]${switch}_$n [column_x $col] $y]
            join_trunk $band $tail {*}[dict get $pins e]
            join_trunk $band [dict get $lo $base] {*}[dict get $pins b]
            join_trunk $band [dict get $out $collector] {*}[dict get $pins c]
            incr col
        }
        foreach net [list $tail {*}$order] { riser_tap $band $net }
    }
}

set shield_floor $band_y
quad QI $quad_i tail_p tail_n lo_i_p lo_i_n mid_p mid_n
quad QQ $quad_q mid_p mid_n lo_q_p lo_q_n out_p out_n

# Load resistors under the vdd track. The output tracks lie in the opposite order
# to the IF capacitor band's, so each output has the longer drops in one band.
set rl_y_offset [expr {$gap_y + 4.5 * $track}]
set base [band [expr {$rl_y_offset + $rl_l + $heads_l + $track + $gap_y}]]
tracks L [expr {$base + $gap_y}] {vss out_n out_p vss}
set rl_y [expr {$base + $rl_y_offset}]
set track_y(L,vdd) [expr {$rl_y + $rl_l + $heads_l + $track}]
set col 0
foreach letter [split $load ""] {
    set side [string tolower $letter]
    set net out_$side
    set heads [resistor xload_XRL_$side[incr counts(load,$side)] [column_x $col] $rl_y $rl_w $rl_l]
    join_trunk L $net {*}[dict get $heads bottom]
    join_trunk L vdd {*}[dict get $heads top]
    incr col
}
riser_tap L out_p
riser_tap L out_n

# IF capacitor: two plates mirrored about the axis, over the ends of the out
# risers, each plate's top one output and its bottom the other. The top plate's
# strap and the bottom plate's tab both drop onto the output tracks below.
set full_cf [expr {$cf_side + 2 * $plate_margin}]
set base [band [expr {$gap_y + 4 * $track + $gap_y + $full_cf + $gap_y}]]
tracks CF [expr {$base + $gap_y}] {vss out_p out_n vss}
riser_tap CF out_p
riser_tap CF out_n
set plate_y [expr {$track_y(CF,out_n) + 2 * $track + $gap_y}]
set cf_gap $tm1_w
set plate_x [expr {$axis - $cf_gap / 2 - $full_cf}]
foreach {index x top bottom} [list 1 $plate_x out_p out_n 2 [mirror [expr {$plate_x + $full_cf}]] out_n out_p] {
    lassign [mim xload_XCF_$index $x $plate_y $cf_side] px0 py0 px1 py1
    set centre_x [expr {($px0 + $px1) / 2}]
    set outer [expr {[mirrored $centre_x] ? 1 : -1}]
    set strap_x [expr {$centre_x + $outer * $full_cf / 4}]
    set tab_x [expr {$centre_x - $outer * $full_cf / 4}]
    top_strap $strap_x [expr {($py0 + $py1) / 2}] $strap_x $track_y(CF,$top)
    square metal5 $strap_x $track_y(CF,$top) $riser_w
    stack $strap_x $track_y(CF,$top) 4 5
    rect metal5 [expr {$tab_x - $pad / 2}] $track_y(CF,$bottom) [expr {$tab_x + $pad / 2}] [expr {$py0 + $plate_margin}]
    stack $tab_x $track_y(CF,$bottom) 4 5
    widen trunk_span CF,$top $strap_x
    widen trunk_span CF,$bottom $tab_x
}

# side caps: DC block on the left (rf_in over x), vb_cb decoupling on the right (vb_cb over vss)
set full_side [expr {$cblk_side + 2 * $plate_margin}]
set cap_gap 1.0
set cap_y $gap_y
proc cap_pair {prefix x} {
    set first  [mim ${prefix}_1 $x $::cap_y $::cblk_side]
    set second [mim ${prefix}_2 $x [expr {$::cap_y + $::full_side + $::cap_gap}] $::cblk_side]
    lassign $first x0 y0 x1 y1
    rect metal5 $x0 $y1 $x1 [expr {$y1 + $::cap_gap}]
    set centre_x [expr {($x0 + $x1) / 2}]
    set h [expr {$::tm1_w / 2}]
    rect metal6 [expr {$centre_x - $h}] [expr {($y0 + $y1) / 2}] \
                [expr {$centre_x + $h}] [expr {[lindex $second 1] + $::full_side / 2}]
    return $first
}

set cblk [cap_pair xmm_XCBLK [expr {$riser_left - $slot - $full_side}]]
lassign $cblk bx0 by0 bx1 by1
set x_y $track_y(M0,x)
rect metal5 $bx1 [expr {$x_y - $riser_w / 2}] $riser_x(x) [expr {$x_y + $riser_w / 2}]

set ccb [cap_pair xmm_XCCB [expr {$riser_right + $slot}]]
lassign $ccb cx0 cy0 cx1 cy1
set cb_y [expr {($cy0 + $cy1) / 2}]
top_strap [expr {($cx0 + $cx1) / 2}] $cb_y $riser_x(vb_cb) $cb_y
widen riser_span vb_cb $cb_y

# pairs
route_pair tail_p tail_n {M1}
route_pair tail_p tail_n {QIa QIb}
route_pair lo_i_p lo_i_n {QIa QIb}
route_pair mid_p mid_n {QIa QIb}
route_pair mid_p mid_n {QQa QQb}
route_pair lo_q_p lo_q_n {QQa QQb}
route_pair out_p out_n {QQa QQb}
route_pair out_p out_n {L}
route_pair out_p out_n {CF}

# substrate: tie rows across every band, joined by a ladder at both array edges,
# and the bottom row runs under both cap pairs to take the decoupling plate to vss
set bottom_tie [lindex $tie_rows 0]
set top_tie [lindex $tie_rows end]
foreach y $tie_rows { ties $array_left $array_right $y }
ties [expr {$bx0 + $pad}] [expr {$array_left - $pad}] $bottom_tie
ties [expr {$array_right + $pad}] [expr {$cx1 - $pad}] $bottom_tie
foreach shield $shields { set top_tie [expr {max($top_tie, [lindex $shield 1])}] }
foreach x [list $array_left $array_right] {
    tie_box [expr {$x - $tie_h / 2}] $bottom_tie [expr {$x + $tie_h / 2}] $top_tie
}
set vss_x [expr {$cx0 + $track}]
rect metal5 [expr {$vss_x - $pad / 2}] [expr {$bottom_tie - $pad / 2}] [expr {$vss_x + $pad / 2}] $cy0
stack $vss_x $bottom_tie 1 5

draw_trunks
foreach net [array names riser_span] { draw_riser $riser_x($net) {*}$riser_span($net) }
draw_shields

# ports
label_port rf_in metal6 [expr {($bx0 + $bx1) / 2}] [expr {($by0 + $by1) / 2}]
foreach net {lo_i_p lo_i_n lo_q_p lo_q_n vb_cb out_p out_n} {
    lassign $riser_span($net) y0 y1
    label_port $net metal5 $riser_x($net) [expr {($y0 + $y1) / 2}]
}
label_port vdd metal4 $axis $track_y(L,vdd)
label_port vss metal1 [expr {($array_left + $array_right) / 2}] $bottom_tie
port makeall

# inner nets, named but no ports
foreach {net x y} $inner_labels { label_port $net metal3 $x $y }

select top cell
puts "core size [box values]"
gds write $out
quit -noprompt
