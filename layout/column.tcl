# DEVICES
# The generators read the box in the default units, so every device is made before the units change.
# Contacts beside a floating gate are kept short, because their fringe couples FG to TG, SL and the middle node.
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1.26 l 0.84 guard 0 topc 0 botc 0]
set tunnel [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 guard 0 topc 0 botc 0 diffcov 20 viasrc 0 viadrn 0]
set readout [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.84 l 0.5 guard 0 topc 0 botc 0 diffcov 20 viasrc 0 viadrn 0]
set select [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w 0.42 l 0.5 guard 0 topc 0 botc 1 viagate 0 diffcov 20 viasrc 0 viadrn 0]
set pass_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 guard 0 topc 1 botc 0 viagate 0]
set pass_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 guard 0 topc 0 botc 1 viagate 0]

units microns
drc off

# Offset from a placed device's origin to the centre of its gate
proc gate_centre {cell gate orient} {
    load probe_$cell
    box values 0 0 0 0
    getcell $cell $orient child 0 0
    expand
    box values -5um -5um 5um 5um
    select clear
    select area $gate
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The bit-cell devices are turned a quarter, so their gates lie along the row and one poly line joins all three.
set orient(coupling) 90
set orient(tunnel) 90
set orient(readout) 90
set orient(select) 90
set orient(pass_n) 0
set orient(pass_p) 0
set offset(coupling) [gate_centre $coupling pfet 90]
set offset(tunnel) [gate_centre $tunnel pfet 90]
set offset(readout) [gate_centre $readout mvnfet 90]
set offset(select) [gate_centre $select mvnfet 90]
set offset(pass_n) [gate_centre $pass_n nfet 0]
set offset(pass_p) [gate_centre $pass_p pfet 0]

# start from an empty top cell
file delete -force column.mag column.gds
load column
box values 0 0 0 0

# Coordinates are rounded to the 5 nm grid, since a truncated float shrinks a minimum via or tap below its rule.
proc grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# A rectangle above (side 1) or below (side -1) a row's centre line, given by its distances from the line
proc rect_side {layer x1 x2 y side near far} {
    set a [expr {$y + $side * $near}]
    set b [expr {$y + $side * $far}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc place {cell key x y name} {
    global offset orient
    lassign $offset($key) dx dy
    box values [grid [expr {$x - $dx}]] [grid [expr {$y - $dy}]] [grid [expr {$x - $dx}]] [grid [expr {$y - $dy}]]
    getcell $cell $orient($key) child 0 0
    identify $name
}

proc contact {type x y} {
    rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mcon {x y} {
    contact mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# The kit's via and tap procedures read the box in the default units.
proc via1 {x y} {
    box values [grid [expr {$x - 0.13}]] [grid [expr {$y - 0.13}]] [grid [expr {$x + 0.13}]] [grid [expr {$y + 0.13}]]
    units default
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]] [grid [expr {$y - 0.14}]] [grid [expr {$x + 0.14}]] [grid [expr {$y + 0.14}]]
    units default
    sky130::via2_draw
    units microns
}

# li up to metal3
proc stack {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

proc ntap {x y} {
    contact nsc $x $y
    rect nsd [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}

proc ptap {x y} {
    box values [grid [expr {$x - 0.085}]] [grid [expr {$y - 0.125}]] [grid [expr {$x + 0.085}]] [grid [expr {$y + 0.125}]]
    units default
    sky130::subconn_draw
    units microns
    mcon $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

# FLOOR PLAN
# From left to right a column holds the TG well, the substrate gap with Mr and Ms, the row's CG well and a margin
# with the substrate taps. Rows repeat at the pitch and columns abut at the width. FG is one straight poly line
# along the row, from Ct through Mr's gate to Cc. The gap is set by Mr, whose diffusion keeps 0.885 um from both
# wells (its thick-oxide marking grows 0.185 um and keeps 0.7 um from a thin-oxide well).
set width 9.6
set pitch 3.8
set first_row 5.4

set tg_x 0.4
set tunnel_x 1.385
set tg_well_right [expr {$tunnel_x + 0.52}]
set readout_x [expr {$tg_well_right + 0.885 + 0.42}]
set cg_well_left [expr {$readout_x + 0.42 + 0.885}]
set coupling_x [expr {$cg_well_left + 0.94}]
set fg_pad_x [expr {$coupling_x + 0.95}]
set cg_tap_x [expr {$coupling_x + 1.705}]
set cg_well_right [expr {$cg_tap_x + 0.385}]
set cg_well_half 0.89
set vss_x [expr {$cg_well_right + 1.0}]

set select_x $readout_x
set sl_x [expr {$readout_x - 0.35}]
set rbl_x [expr {$readout_x + 0.35}]
set sl_line_x [expr {$readout_x - 1.1}]
set rbl_line_x [expr {$readout_x + 1.1}]
set top [expr {$first_row + 15 * $pitch}]

# BIT CELLS
for {set row 0} {$row < 16} {incr row} {
    # floating gate centre line
    set y [expr {$first_row + $row * $pitch}]
    set select_y [expr {$y - 1.38}]

    place $tunnel tunnel $tunnel_x $y ct$row
    place $readout readout $readout_x $y mr$row
    place $coupling coupling $coupling_x $y cc$row
    place $select select $select_x $select_y ms$row

    # floating gate
    rect poly [expr {$tunnel_x + 0.34}] [expr {$y - 0.075}] [expr {$readout_x - 0.55}] [expr {$y + 0.075}]
    rect poly [expr {$readout_x + 0.55}] [expr {$y - 0.075}] [expr {$coupling_x - 0.76}] [expr {$y + 0.075}]
    rect poly [expr {$coupling_x + 0.76}] [expr {$y - 0.42}] [expr {$fg_pad_x + 0.135}] [expr {$y + 0.42}]

    # CG shield
    # CG poly runs beside FG at minimum spacing wherever FG crosses the substrate or leaves Ct, and CG li covers
    # FG from Ct to the CG well. The fringe field that would end on the substrate, the TG well, SL or the middle
    # node then ends on CG and adds to the coupling. Mr's diffusion splits the poly, so the part on the Ct side
    # wraps round Ct and both parts are tied through the li cover to Cc's source and drain.
    set wrap_x [expr {$readout_x - 0.9}]
    set tie_x [expr {$coupling_x - 1.105}]
    foreach side {1 -1} {
        rect_side poly [expr {$tunnel_x - 0.7}] [expr {$tunnel_x + 0.435}] $y $side 0.44 0.59
        rect_side poly [expr {$tunnel_x + 0.285}] [expr {$tunnel_x + 0.435}] $y $side 0.285 0.59
        rect_side poly [expr {$tunnel_x + 0.285}] [expr {$readout_x - 0.76}] $y $side 0.285 0.435
        rect_side poly [expr {$readout_x - 0.91}] [expr {$readout_x - 0.76}] $y $side 0.285 0.615
        rect_side poly [expr {$readout_x - 0.76}] [expr {$readout_x - 0.495}] $y $side 0.46 0.615
        rect_side poly [expr {$readout_x + 0.495}] [expr {$readout_x + 0.91}] $y $side 0.46 0.615
        rect_side poly [expr {$readout_x + 0.76}] [expr {$tie_x + 0.135}] $y $side 0.285 0.615
        contact pc $tie_x [expr {$y + $side * 0.45}]
        rect_side li [expr {$tie_x - 0.085}] [expr {$coupling_x - 0.5}] $y $side 0.48 0.65
    }
    rect poly [expr {$tunnel_x - 0.7}] [expr {$y - 0.59}] [expr {$tunnel_x - 0.55}] [expr {$y + 0.59}]
    rect poly [expr {$wrap_x - 0.135}] [expr {$y + 0.285}] [expr {$wrap_x + 0.135}] [expr {$y + 0.615}]
    contact pc $wrap_x [expr {$y + 0.45}]
    rect li [expr {$wrap_x - 0.085}] [expr {$y - 0.085}] [expr {$wrap_x + 0.085}] [expr {$y + 0.615}]
    rect li [expr {$tie_x - 0.085}] [expr {$y - 0.615}] [expr {$tie_x + 0.085}] [expr {$y + 0.615}]

    # li cover, kept 0.17 um from the source and drain contacts of Ct and Mr
    rect li [expr {$tunnel_x + 0.335}] [expr {$y - 0.085}] [expr {$tie_x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$readout_x - 0.6}] [expr {$y - 0.14}] [expr {$readout_x + 0.6}] [expr {$y + 0.14}]
    rect li [expr {$readout_x - 0.6}] [expr {$y - 0.25}] [expr {$readout_x - 0.335}] [expr {$y + 0.25}]
    rect li [expr {$readout_x + 0.335}] [expr {$y - 0.25}] [expr {$readout_x + 0.6}] [expr {$y + 0.25}]

    # FG port pad over the CG well
    contact pc $fg_pad_x $y
    rect li [expr {$fg_pad_x - 0.085}] [expr {$y - 0.165}] [expr {$fg_pad_x + 0.085}] [expr {$y + 0.165}]
    mcon $fg_pad_x $y
    pin fg$row m1 [expr {$fg_pad_x - 0.085}] [expr {$y - 0.085}] [expr {$fg_pad_x + 0.085}] [expr {$y + 0.085}]

    # CG shield round Cc's far end and the pad
    foreach side {1 -1} {
        rect_side poly [expr {$coupling_x + 0.705}] [expr {$coupling_x + 1.445}] $y $side 0.63 0.78
        rect_side poly [expr {$fg_pad_x - 0.135}] [expr {$fg_pad_x + 0.135}] $y $side 0.63 0.93
        contact pc $fg_pad_x [expr {$y + $side * 0.765}]
        rect_side li [expr {$fg_pad_x - 0.085}] [expr {$fg_pad_x + 0.085}] $y $side 0.6 0.93
        rect_side li [expr {$coupling_x + 0.5}] [expr {$fg_pad_x + 0.085}] $y $side 0.48 0.65
    }
    rect poly [expr {$coupling_x + 1.295}] [expr {$y - 0.78}] [expr {$coupling_x + 1.445}] [expr {$y + 0.78}]

    # CG well, tap and line
    rect nwell $cg_well_left [expr {$y - $cg_well_half}] $cg_well_right [expr {$y + $cg_well_half}]
    ntap $cg_tap_x $y
    foreach x [list [expr {$coupling_x - 0.4}] [expr {$coupling_x + 0.4}]] {
        via1 $x [expr {$y - 0.565}]
        via1 $x [expr {$y + 0.565}]
    }
    via1 $cg_tap_x $y
    rect m2 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    rect m2 [expr {$coupling_x - 0.7}] [expr {$y - 0.745}] [expr {$cg_tap_x + 0.2}] [expr {$y + 0.745}]
    pin cg$row m2 0.05 [expr {$y - 0.1}] 0.25 [expr {$y + 0.1}]

    # Ct to the TG line, leaving the gate before turning
    foreach side {1 -1} {
        rect_side li [expr {$tunnel_x - 0.165}] [expr {$tunnel_x + 0.165}] $y $side 0.135 0.585
        rect_side li [expr {$tg_x - 0.085}] [expr {$tunnel_x + 0.085}] $y $side 0.415 0.585
        mcon $tg_x [expr {$y + $side * 0.5}]
    }
    ntap $tg_x [expr {$y + 1.0}]

    # SL from the readout source
    set sl_y [expr {$y + 0.65}]
    rect li [expr {$readout_x - 0.165}] [expr {$y + 0.31}] [expr {$readout_x + 0.165}] [expr {$sl_y + 0.085}]
    rect li [expr {$sl_x - 0.085}] [expr {$sl_y - 0.085}] [expr {$readout_x + 0.085}] [expr {$sl_y + 0.085}]
    stack $sl_x $sl_y
    rect m3 $sl_line_x [expr {$sl_y - 0.15}] $sl_x [expr {$sl_y + 0.15}]

    # readout drain to select source
    rect li [expr {$readout_x - 0.165}] [expr {$y - 1.07}] [expr {$readout_x + 0.165}] [expr {$y - 0.31}]

    # RBL from the select drain
    set rbl_y [expr {$y - 1.9}]
    rect li [expr {$select_x - 0.165}] [expr {$rbl_y - 0.085}] [expr {$select_x + 0.165}] [expr {$select_y - 0.31}]
    rect li [expr {$select_x - 0.085}] [expr {$rbl_y - 0.085}] [expr {$rbl_x + 0.085}] [expr {$rbl_y + 0.085}]
    stack $rbl_x $rbl_y
    rect m3 $rbl_x [expr {$rbl_y - 0.15}] $rbl_line_x [expr {$rbl_y + 0.15}]

    # RWL from the select gate contact
    set rwl_x [expr {$select_x - 0.485}]
    mcon $rwl_x $select_y
    via1 $rwl_x $select_y
    rect m2 0 [expr {$select_y - 0.15}] $width [expr {$select_y + 0.15}]
    pin rwl$row m2 0.05 [expr {$select_y - 0.1}] 0.25 [expr {$select_y + 0.1}]

    # substrate tap
    ptap $vss_x $y
}

# TG WELL AND COLUMN LINES
set tg_well_bottom [expr {$first_row - 0.9}]
rect nwell 0 $tg_well_bottom $tg_well_right [expr {$top + 1.4}]
rect m1 [expr {$tg_x - 0.145}] 0 [expr {$tg_x + 0.145}] [expr {$top + 0.585}]
pin tg m1 [expr {$tg_x - 0.1}] 0.05 [expr {$tg_x + 0.1}] 0.25

# SL and RBL run far apart, because SL sits at VSS in read and would load the bitline.
rect m3 [expr {$sl_line_x - 0.15}] [expr {$first_row + 0.5}] [expr {$sl_line_x + 0.15}] [expr {$top + 0.8}]
pin sl m3 [expr {$sl_line_x - 0.1}] [expr {$first_row + 0.55}] [expr {$sl_line_x + 0.1}] [expr {$first_row + 0.75}]
rect m1 [expr {$vss_x - 0.145}] [expr {$first_row - 0.145}] [expr {$vss_x + 0.145}] [expr {$top + 0.145}]
pin vss m1 [expr {$vss_x - 0.08}] [expr {$first_row - 0.1}] [expr {$vss_x + 0.08}] [expr {$first_row + 0.1}]

# COLUMN SELECT
# Both devices are thin oxide, so they sit well below the marking around the first row's Ms.
set pass_x [expr {$rbl_x - 0.22}]
set sbl_x [expr {$pass_x - 0.22}]
set pass_n_y 2.2
set pass_p_y 1.13
set csel_x [expr {$pass_x - 0.79}]
set cseln_x [expr {$pass_x - 1.19}]
set vdd_x [expr {$pass_x + 0.9}]
set vdd_well_top [expr {$pass_p_y + 0.52}]

place $pass_n pass_n $pass_x $pass_n_y xseln
place $pass_p pass_p $pass_x $pass_p_y xselp

rect nwell [expr {$pass_x - 0.545}] [expr {$pass_p_y - 0.42}] [expr {$vdd_x + 0.385}] [expr {$pass_p_y + 0.42}]
ntap $vdd_x $pass_p_y
rect m1 [expr {$vdd_x - 0.115}] 0 [expr {$vdd_x + 0.115}] $pass_p_y
pin vdd m1 [expr {$vdd_x - 0.08}] 0.05 [expr {$vdd_x + 0.08}] 0.25

set rbl_low [expr {$first_row - 2.9}]
rect m1 [expr {$rbl_x - 0.115}] [expr {$pass_p_y - 0.21}] [expr {$rbl_x + 0.115}] $rbl_low
via1 $rbl_x $rbl_low
via2 $rbl_x $rbl_low
rect m3 $rbl_x [expr {$rbl_low - 0.15}] $rbl_line_x [expr {$rbl_low + 0.15}]
rect m3 [expr {$rbl_line_x - 0.15}] [expr {$rbl_low - 0.15}] [expr {$rbl_line_x + 0.15}] [expr {$top - 1.75}]
rect m1 [expr {$sbl_x - 0.115}] 0 [expr {$sbl_x + 0.115}] [expr {$pass_n_y + 0.21}]
pin sbl m1 [expr {$sbl_x - 0.08}] 0.05 [expr {$sbl_x + 0.08}] 0.25

set csel_y [expr {$pass_n_y + 0.485}]
rect li [expr {$csel_x - 0.085}] [expr {$csel_y - 0.085}] $pass_x [expr {$csel_y + 0.085}]
mcon $csel_x $csel_y
rect m1 [expr {$csel_x - 0.115}] 0 [expr {$csel_x + 0.115}] $csel_y
pin csel m1 [expr {$csel_x - 0.08}] 0.05 [expr {$csel_x + 0.08}] 0.25

set cseln_y [expr {$pass_p_y - 0.53}]
rect li [expr {$cseln_x - 0.085}] [expr {$cseln_y - 0.085}] $pass_x [expr {$cseln_y + 0.085}]
mcon $cseln_x $cseln_y
rect m1 [expr {$cseln_x - 0.115}] 0 [expr {$cseln_x + 0.115}] $cseln_y
pin cseln m1 [expr {$cseln_x - 0.08}] 0.05 [expr {$cseln_x + 0.08}] 0.25

# HIGH-VOLTAGE WELL SPACING
# The TG well, the CG wells and the VDD well sit at different potentials during writes (VPP against 0), so they
# keep the kit's 2.0 um high-voltage well spacing. The thin-oxide pMOS inside them must stay out of the
# high-voltage marking, and the sign-off decks then do not check this spacing, so the script stops if it is lost.
foreach {what space} [list \
        "TG well to CG well" [expr {$cg_well_left - $tg_well_right}] \
        "CG well to the next column's TG well" [expr {$width - $cg_well_right}] \
        "CG wells of neighbouring rows" [expr {$pitch - 2 * $cg_well_half}] \
        "VDD well to TG well" [expr {$tg_well_bottom - $vdd_well_top}] \
        "VDD well to the first CG well" [expr {$first_row - $cg_well_half - $vdd_well_top}]] {
    if {$space < 2.0} {
        error "$what spacing is $space um, under 2.0 um"
    }
}

# OUTPUT
foreach cell [list $coupling $tunnel $readout $select $pass_n $pass_p column] {
    load $cell
    save $cell
}
gds write column
quit -noprompt
