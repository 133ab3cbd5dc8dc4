# DEVICES
# Thin-oxide devices in one row, pMOS first. Bulk follows the type (pfet to vdd, nfet to vss).
#   instance        model                w     l     drain      gate       source
set devices {
    xrsp            pfet_01v8            0.42  0.15  readsyn_n  readsyn    vdd
    xoutp           pfet_01v8            0.84  0.15  dout       held_n     vdd
    xheldp          pfet_01v8            0.42  0.15  held_n     held       vdd
    xkeepp          pfet_01v8            0.42  0.15  dout       readsyn    held
    xread           pfet_01v8            0.42  0.15  ref_a      readsyn_n  vdd
    xfeedback       pfet_01v8            0.42  0.15  ref_b      decision   ref_a
    xpassp          pfet_01v8            0.42  0.15  decision   readsyn_n  held
    xdecp           pfet_01v8            0.42  1     decision   sbl        vdd
    xfeedback_low   pfet_01v8            0.42  0.15  clamp_top  decision   ref_e
    xpre            pfet_01v8            0.42  0.5   clamp_top  pre_n      vdd
    xclamp          nfet_01v8_lvt        0.42  0.5   clamp_top  vdd        sbl
    xdecn           nfet_01v8            0.42  1     decision   sbl        vss
    xpassn          nfet_01v8            0.42  0.15  decision   readsyn    held
    xkeepn          nfet_01v8            0.42  0.15  dout       readsyn_n  held
    xheldn          nfet_01v8            0.42  0.15  held_n     held       vss
    xoutn           nfet_01v8            0.42  0.15  dout       held_n     vss
    xrsn            nfet_01v8            0.42  0.15  readsyn_n  readsyn    vss
}

# Reference string from ref_b to ref_e, gates on vss and body on vdd
set string_devices {xstring1a xstring1b xstring1c xstring2a xstring2b xstring2c xstring3a xstring3b xstring3c}
set string_nodes {ref_b ref_1 ref_2 ref_3 ref_4 ref_5 ref_6 ref_7 ref_8 ref_e}
set string_w 0.42
set string_l 15

set ports {vdd vss sbl pre_n readsyn dout}

# Track order, from the row outward, and riser order; nets not listed follow. CLAMP_TOP and SBL are
# kept short and next to the row, because a '1' read discharges their wiring with the bitline. No
# node is placed beside its own inverse, which would double the coupling that slows the decision.
set order_a {sbl vdd held_n pre_n held decision readsyn readsyn_n}
set order_b {clamp_top sbl vss decision held dout ref_a held_n readsyn_n vdd ref_b ref_e}
set order_risers {sbl vdd held_n readsyn_n held decision}

# PITCHES
set device_gap 0.6     ;# diffusion to diffusion in the row
set track_pitch 0.7    ;# metal3 tracks
set strip_pitch 1.0    ;# string segments
set stub_width 0.28
set track_width 0.33   ;# as tall as a via2 landing, so landings leave no notches

# HELPERS

proc grid {x} {
    return [format %.3f [expr {round($x / 0.005) * 0.005}]]
}

proc um {x} {
    return [grid $x]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc microns {values} {
    return [lmap v $values {magic::i2u $v}]
}

# Metal2 stubs run vertically and metal3 tracks horizontally, so only vias join them.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc stub {x y0 y1} {
    global stub_width stubs
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect metal2 [expr {$x - $stub_width / 2}] [expr {$y0 - 0.19}] [expr {$x + $stub_width / 2}] [expr {$y1 + 0.19}]
    lappend stubs [list $x $y0 $y1]
}

# Ties a point to the track of its net in a channel (a, b or low), and records the span that the track
# must reach.
proc connect {net x y channel} {
    global ${channel}_y reach_$channel
    set ty [set ${channel}_y($net)]
    stub $x $y $ty
    via2 $x $ty
    lappend reach_${channel}($net) $x
}

proc center {layers} {
    select clear
    select area $layers
    lassign [microns [select bbox]] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Draws one device with the kit's generator in a cell of its own and returns the cell and its
# contact centres in cell coordinates.
proc make_device {model w l options} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l m 1 nf 1 guard 0 {*}$options]
    load $cell
    select top cell
    set bbox [microns [box values]]
    if {[string match pfet_g5v0* $model]} {
        set contact mvpdiffc
    } elseif {[string match pfet* $model]} {
        set contact pdiffc
    } else {
        set contact ndiffc
    }
    lassign $bbox x0 y0 x1 y1
    box values [um $x0] [um $y0] 0 [um $y1]
    set drain [center $contact]
    box values 0 [um $y0] [um $x1] [um $y1]
    set source [center $contact]
    set gate {}
    if {[dict get $options topc]} {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        set gate [center polycont]
    }
    load sense_amp
    return [dict create cell $cell bbox $bbox drain $drain source $source gate $gate]
}

proc place {name geometry x y} {
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent [um $x] [um $y]
    identify $name
    global cells
    dict set cells [dict get $geometry cell] 1
}

# START
# The kit's SRAM library holds a cell of the same name, so the search path is cleared before loading.
path search ""
units internal
snap internal
file delete -force sense_amp.mag
load sense_amp
set cells {}

# TRACKS
set stubs {}

# Gates go up to channel A and diffusions down to channel B. A net in both gets a riser between the
# pMOS and nMOS groups.
set nets_a {}
set nets_b [list vdd vss [lindex $string_nodes 0] [lindex $string_nodes end]]
foreach {name model w l drain gate source} $devices {
    lappend nets_a $gate
    lappend nets_b $drain $source
}

proc ordered {preferred nets} {
    set result {}
    foreach net [concat $preferred $nets] {
        if {$net in $nets && $net ni $result} {lappend result $net}
    }
    return $result
}

set index 0
foreach net [ordered $order_a $nets_a] {
    set a_y($net) [expr {1.9 + $index * $track_pitch}]
    incr index
}
set index 0
foreach net [ordered $order_b $nets_b] {
    set b_y($net) [expr {-2.0 - $index * $track_pitch}]
    incr index
}
set channel_b_bottom [expr {-2.0 - ($index - 1) * $track_pitch}]

# A second vss track under channel B serves the string's gate plate, so that its riser crosses no
# track of channel B. The two vss tracks are joined left of the row.
set low_y(vss) [expr {$channel_b_bottom - $track_pitch}]
set channel_b_bottom $low_y(vss)
stub 0.6 $low_y(vss) $b_y(vss)
via2 0.6 $low_y(vss)
via2 0.6 $b_y(vss)
lappend reach_low(vss) 0.6
lappend reach_b(vss) 0.6

set risers {}
foreach net [ordered $order_risers $nets_a] {
    if {[info exists b_y($net)]} {lappend risers $net}
}

# ROW
set x 2.5
set groups {pfet {} nfet {}}
set previous pfet
foreach {name model w l drain gate source} $devices {
    set type [expr {[string match p* $model] ? "pfet" : "nfet"}]

    # risers in the gap between the groups, which also keeps the n-well clear of the p-tap ring
    if {$type ne $previous} {
        set gap_start $x
        foreach net $risers {
            set riser_x [expr {$x + 0.15}]
            stub $riser_x $b_y($net) $a_y($net)
            via2 $riser_x $a_y($net)
            via2 $riser_x $b_y($net)
            lappend reach_a($net) $riser_x
            lappend reach_b($net) $riser_x
            set x [expr {$x + $track_pitch}]
        }
        set x [expr {max($x + 0.1, $gap_start + 1.8)}]
    }
    set previous $type

    set geometry [make_device $model $w $l {topc 1 botc 0}]
    lassign [dict get $geometry drain] drain_x drain_y
    set half [expr {$l / 2.0 + 0.29}]
    set x [expr {$x + $half}]
    set y [expr {-$drain_y}]
    place $name $geometry $x $y

    lassign [dict get $geometry bbox] x0 y0 x1 y1
    dict lappend groups $type [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]

    # diffusions down
    foreach {terminal net} [list drain $drain source $source] {
        lassign [dict get $geometry $terminal] cx cy
        set px [expr {$x + $cx}]
        set py [expr {$y + $cy}]
        via1 $px $py
        connect $net $px $py b
    }

    # gate up, with the via on the lower edge of the contact pad
    lassign [dict get $geometry gate] gx gy
    set px [expr {$x + $gx}]
    set py [expr {$y + $gy + 0.045}]
    via1 $px $py
    connect $gate $px $py a

    set x [expr {$x + $half + $device_gap}]
}

# WELL AND TAPS
proc union {boxes margin} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach b $boxes {
        lassign $b left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list [grid [expr {$x0 - $margin}]] [grid [expr {$y0 - $margin}]] \
        [grid [expr {$x1 + $margin}]] [grid [expr {$y1 + $margin}]]]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Each ring is tied on its outer side, clear of the device stubs and the risers.
set ring [union [dict get $groups pfet] 0.45]
box values {*}[lmap v $ring {um $v}]
sky130::nwell_draw
lassign $ring x0 y0
mcon $x0 [expr {$y0 + 0.4}]
via1 $x0 [expr {$y0 + 0.4}]
connect vdd $x0 [expr {$y0 + 0.4}] b

set ring [union [dict get $groups nfet] 0.5]
box values {*}[lmap v $ring {um $v}]
sky130::subconn_guard_draw
lassign $ring x0 y0 x1
mcon $x1 [expr {$y0 + 0.4}]
via1 $x1 [expr {$y0 + 0.4}]
connect vss $x1 [expr {$y0 + 0.4}] b

# STRING
# The nine segments are drawn alike, stacked, and joined end to end on metal1 in a serpentine.
# Their gates share one poly plate, which a single contact above the first segment ties to vss.
set strip [make_device pfet_g5v0d10v5 $string_w $string_l {topc 0 botc 0}]
lassign [dict get $strip drain] left_x left_y
lassign [dict get $strip source] right_x
set half_l [expr {$string_l / 2.0}]
set count [llength $string_devices]
set string_top [expr {$channel_b_bottom - 3.0}]

# Slide the string from the left edge until its risers clear every stub from above.
proc clear_of {risers} {
    global stubs
    foreach {x y0 y1} $risers {
        foreach stub $stubs {
            lassign $stub sx sy0 sy1
            if {abs($x - $sx) < 0.6 && $sy0 < $y1 + 0.6 && $sy1 > $y0 - 0.6} {return 0}
        }
    }
    return 1
}
lassign [dict get $strip bbox] x0
set string_x [expr {1.5 - $x0}]
while {1} {
    set risers {}
    foreach {offset y} [list $left_x $b_y([lindex $string_nodes 0]) $right_x $b_y([lindex $string_nodes end]) \
            -3.0 $b_y(vdd) 3.0 $low_y(vss)] {
        lappend risers [expr {$string_x + $offset}] $string_top $y
    }
    if {[clear_of $risers]} break
    set string_x [expr {$string_x + 0.05}]
}

set boxes {}
for {set k 0} {$k < $count} {incr k} {
    set y [expr {$string_top - $k * $strip_pitch - $left_y}]
    place [lindex $string_devices $k] $strip $string_x $y
    lassign [dict get $strip bbox] x0 y0 x1 y1
    lappend boxes [list [expr {$string_x + $x0}] [expr {$y + $y0}] [expr {$string_x + $x1}] [expr {$y + $y1}]]
    set strip_y($k) [expr {$y + $left_y}]
}

# links, on the right after the first segment and alternating from there
for {set k 0} {$k < $count - 1} {incr k} {
    set side_x [expr {$string_x + ($k % 2 == 0 ? $right_x : $left_x)}]
    rect metal1 [expr {$side_x - 0.115}] $strip_y([expr {$k + 1}]) [expr {$side_x + 0.115}] $strip_y($k)
}

# gate plate
set plate_top [expr {$strip_y(0) + $string_w / 2.0 + 0.6}]
set plate_bottom [expr {$strip_y([expr {$count - 1}]) - $string_w / 2.0 - 0.13}]
rect poly [expr {$string_x - $half_l}] $plate_bottom [expr {$string_x + $half_l}] $plate_top
set contact_x [expr {$string_x + 3.0}]
set contact_y [expr {$plate_top - 0.25}]
rect polycont [expr {$contact_x - 0.085}] [expr {$contact_y - 0.085}] [expr {$contact_x + 0.085}] [expr {$contact_y + 0.085}]
rect locali [expr {$contact_x - 0.165}] [expr {$contact_y - 0.085}] [expr {$contact_x + 0.165}] [expr {$contact_y + 0.085}]
mcon $contact_x $contact_y
via1 $contact_x $contact_y
connect vss $contact_x $contact_y low

# ends of the string
set end_x [expr {$string_x + $left_x}]
via1 $end_x $strip_y(0)
connect [lindex $string_nodes 0] $end_x $strip_y(0) b
set last [expr {$count - 1}]
set end_x [expr {$string_x + ($last % 2 == 0 ? $right_x : $left_x)}]
via1 $end_x $strip_y($last)
connect [lindex $string_nodes end] $end_x $strip_y($last) b

# thick-oxide well with its own tap ring, tied to vdd on its upper side
set ring [union $boxes 0.9]
lassign $ring x0 y0 x1 y1
set y1 [grid [expr {max($y1, $plate_top + 0.6)}]]
box values [um $x0] [um $y0] [um $x1] [um $y1]
sky130::mvnwell_draw
set tap_x [expr {$string_x - 3.0}]
mcon $tap_x $y1
via1 $tap_x $y1
connect vdd $tap_x $y1 b

# TRACK METAL
foreach channel {a b low} {
    foreach net [array names reach_$channel] {
        set xs [lsort -real [set reach_${channel}($net)]]
        set y [set ${channel}_y($net)]
        set x0 [expr {[lindex $xs 0] - 0.19}]
        set x1 [expr {max([lindex $xs end] + 0.19, $x0 + 1.0)}]
        rect metal3 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
        set label_at($net) [list $x0 $y]
    }
}

# one label per net, on its last track
foreach net [array names label_at] {
    lassign $label_at($net) x y
    box values [um $x] [um [expr {$y - $track_width / 2.0}]] [um [expr {$x + 0.3}]] [um [expr {$y + $track_width / 2.0}]]
    label $net c metal3
    if {$net in $ports} {port make}
}

# OUTPUT
foreach cell [dict keys $cells] {
    load $cell
    save $cell
}
load sense_amp
save sense_amp
gds write sense_amp
quit -noprompt
