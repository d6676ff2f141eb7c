# One bank of the correlator: 64 sampling cells, a dummy cell at each end, the bus pair,
# the RST and SEL switch pairs and the VCM decoupling. Run from the output folder with the
# kit's magicrc; writes bank.gds there.

# cell geometry (um)
set half_width 14.0
set cell_width [expr {2 * $half_width}]
set pitch 22.5
set cells 64

# gate rows, device row and capacitor
array set gate_row {zero 1.2 s 1.8 se 2.4 xp 3.0 xn 3.6}
set device_y 4.2
set cap_x 2.4
set cap_y 8.0

# Vertical lines of the left half. BUSP and BUSN sit 3 um apart because at 0.6 um the
# C-only extraction gave them 111 fF to each other, which counts twice against the
# differential charge.
set vss_x 0.2
set zero_x 1.0
set in_x 1.8
set vcm_x 5.6
set near_bus_x 12.3
set far_bus_x [expr {$cell_width - $near_bus_x}]

# switches of the left half: MS, MZ, MB, then the crossbar pair
set ms_x 3.0
set mz_x 4.5
set mb_x 7.0
set xfar_x 8.5
set xnear_x 10.0

# Far-bus stubs, one height for each half. They sit 1.8 um apart because at 0.6 um their
# parallel run gave 72 fF between the buses in the C-only extraction.
set stub_left_y 5.8
set stub_right_y 7.6

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square of side 2*half around (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack between two metal levels (1 to 5) at one point; 0.5 x 0.3 um pads meet the
# minimum metal area of 0.144 um2
proc pad {layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        pad metal$level $x $y
        square via$level $x $y 0.1
    }
    if {$to < 5} { pad metal$to $x $y } else { square metal5 $x $y 0.2 }
}

# TopMetal1 down to Metal4: TopVia1 needs a 0.62 um cut area and 1.64 um of TopMetal1
proc top_stack {x y} {
    square metal4 $x $y 0.25
    square via4 $x $y 0.1
    square metal5 $x $y 0.41
    square via5 $x $y 0.31
    square metal6 $x $y 0.82
}

# Place a kit device with its lower-left corner at (x, y). The generators clamp bad
# parameters and still draw, so the drawn size is checked as well as the return code.
proc device {name kind x y width height args} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {[catch {magic::gencell sg13g2::$kind $name {*}$args} message]} {
        puts stderr "bank.tcl: $kind $name failed: $message"
        exit 1
    }
    select cell $name
    set drawn [box values]
    select clear
    set drawn_width [expr {[lindex $drawn 2] - [lindex $drawn 0]}]
    set drawn_height [expr {[lindex $drawn 3] - [lindex $drawn 1]}]
    if {[llength $drawn] != 4 || abs($drawn_width - $width) > 0.001 || abs($drawn_height - $height) > 0.001} {
        puts stderr "bank.tcl: $kind $name drawn as $drawn, expected $width x $height"
        exit 1
    }
}

proc switch_2u {name x y} {
    device $name sg13_lv_nmos [expr {$x - 0.405}] $y 0.81 2.55 w 2.0 l 0.13 nf 1 topc 0
}

# Without viagate 0 the 0.3 um switch's gate pad on Metal2 sits 0.10 um from its source
# and drain (M2.b), so its gate leaves on Metal1 instead. The kit draws 0.3 x 0.21 um of
# Metal1 on the source and drain, under the 0.09 um2 minimum (M1.d), so each grows upward.
proc switch_03u {name x y} {
    device $name sg13_lv_nmos [expr {$x - 0.405}] $y 0.81 0.85 w 0.3 l 0.13 nf 1 topc 0 viagate 0
    rect metal1 [expr {$x - 0.405}] [expr {$y + 0.415}] [expr {$x - 0.105}] [expr {$y + 0.735}]
    rect metal1 [expr {$x + 0.105}] [expr {$y + 0.415}] [expr {$x + 0.405}] [expr {$y + 0.735}]
}

proc place {cell name x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} { getcell $cell } else { getcell $cell $orientation }
    identify $name
}

# A label needs paint of its layer in the same cell, so a small pad goes under each
proc text {name layer x y {port 0}} {
    square $layer $x $y 0.1
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port > 0} { port make $port }
}

# Substrate tap and VSS line along the bottom edge and the outer side of a half
proc vss_strip {width height} {
    rect metal1 0 0 0.4 $height
    rect ptapdiff 0.05 0.2 $width 0.7
    rect ptapc 0.15 0.3 [expr {$width - 0.15}] 0.6
    rect metal1 0 0.25 $width 0.65
}

# gate line from a device's gate contact down to its row
proc gate_drop {x row {y ""}} {
    global device_y
    if {$y eq ""} { set y $device_y }
    rect metal2 [expr {$x - 0.1}] [expr {$row - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    stack $x $row 2 4
}

proc gate_drop_metal1 {x row} {
    global device_y
    rect metal1 [expr {$x - 0.15}] [expr {$device_y - 0.35}] [expr {$x + 0.15}] [expr {$device_y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$row - 0.15}] [expr {$x + 0.15}] [expr {$device_y - 0.05}]
    square via1 $x [expr {$device_y - 0.2}] 0.1
    stack $x $row 2 4
}

# ---------------------------------------------------------------------------
# half cell: the left half, placed as drawn for Cp and mirrored for Cn
load half
vss_strip $half_width $pitch

# lines along the bank
foreach x [list $zero_x $in_x $vcm_x $near_bus_x] {
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pitch
}
foreach row [array names gate_row] {
    rect metal4 0 [expr {$gate_row($row) - 0.15}] $half_width [expr {$gate_row($row) + 0.15}]
}

switch_2u ms $ms_x $device_y
switch_2u mz $mz_x $device_y
switch_2u mb $mb_x $device_y
switch_03u mx_far $xfar_x $device_y
switch_03u mx_near $xnear_x $device_y

gate_drop $ms_x $gate_row(s)
gate_drop $mz_x $gate_row(zero)
gate_drop $mb_x $gate_row(se)
gate_drop_metal1 $xfar_x $gate_row(xp)
gate_drop_metal1 $xnear_x $gate_row(xn)

# source and drain links at the middle of the 2 um strips, and over the top of the 0.3 um
# strips to keep 0.21 um from the 2 um switches' gate pads
set mid [expr {$device_y + 1.37}]
set low [expr {$device_y + 0.66}]
rect metal2 [expr {$in_x - 0.2}] [expr {$mid - 0.15}] [expr {$ms_x - 0.155}] [expr {$mid + 0.15}]
stack $in_x $mid 2 3
rect metal2 [expr {$ms_x + 0.155}] [expr {$mid - 0.15}] [expr {$mz_x - 0.155}] [expr {$mid + 0.15}]
rect metal2 [expr {$mz_x + 0.155}] [expr {$mid - 0.15}] [expr {$mb_x - 0.155}] [expr {$mid + 0.15}]
stack $vcm_x $mid 2 3
rect metal2 [expr {$mb_x + 0.155}] [expr {$low - 0.15}] [expr {$xfar_x - 0.155}] [expr {$low + 0.15}]
rect metal2 [expr {$xnear_x + 0.155}] [expr {$low - 0.15}] [expr {$near_bus_x + 0.2}] [expr {$low + 0.15}]
stack $near_bus_x $low 2 3

# B joins the two crossbar switches on Metal3, over the far switch's bus side
rect metal3 [expr {$xfar_x - 0.405}] [expr {$low - 0.15}] [expr {$xnear_x - 0.105}] [expr {$low + 0.15}]
square via2 [expr {$xfar_x - 0.255}] $low 0.1
square via2 [expr {$xnear_x - 0.255}] $low 0.1
rect metal2 [expr {$xnear_x - 0.355}] [expr {$device_y + 0.4}] [expr {$xnear_x - 0.155}] [expr {$device_y + 1.2}]

# far switch's bus side rises to the stub rows
rect metal2 [expr {$xfar_x + 0.155}] [expr {$device_y + 0.4}] [expr {$xfar_x + 0.355}] [expr {$stub_left_y + 0.15}]

# sampling capacitor: B is the top plate (TopMetal1), T is Metal5
device cs cap_cmim $cap_x $cap_y 9.3 9.3 w 8.1 l 8.1
# B rises on a narrow Metal4 line and meets TopMetal1 just under Cs, which keeps the
# 1.64 um TopMetal1 strap short
set b_x [expr {($xfar_x + $xnear_x) / 2}]
set b_y 7.0
stack $b_x $low 3 4
rect metal4 [expr {$b_x - 0.1}] $low [expr {$b_x + 0.1}] $b_y
top_stack $b_x $b_y
rect metal6 [expr {$b_x - 0.82}] $b_y [expr {$b_x + 0.82}] [expr {$cap_y + 1.5}]

set t_x [expr {$mz_x - 0.255}]
set t_y 7.0
rect metal2 [expr {$t_x - 0.1}] [expr {$device_y + 2.0}] [expr {$t_x + 0.1}] $t_y
stack $t_x $t_y 2 5
rect metal5 [expr {$t_x - 0.35}] [expr {$t_y - 0.4}] [expr {$t_x + 0.35}] $cap_y

# T capacitor above Cs: T is its top plate, VSS its Metal5 plate. Its TopMetal1 keeps
# 1.64 um from B's, and it sits over the VCM line only.
set ct_x $cap_x
set ct_y [expr {$cap_y + 9.6}]
device ct cap_cmim $ct_x $ct_y 4.8 4.8 w 3.6 l 3.6
set tab_x 9.5
set tab_y [expr {$ct_y + 1.9}]
rect metal5 [expr {$tab_x - 0.6}] [expr {$cap_y + 9.2}] [expr {$tab_x + 0.6}] [expr {$tab_y + 0.6}]
square via5 $tab_x $tab_y 0.31
rect metal6 [expr {$ct_x + 3.9}] [expr {$tab_y - 0.82}] [expr {$tab_x + 0.82}] [expr {$tab_y + 0.82}]
rect metal5 0 [expr {$tab_y - 0.25}] [expr {$ct_x + 0.1}] [expr {$tab_y + 0.25}]
stack 0.25 $tab_y 1 5
save half

# ---------------------------------------------------------------------------
# the two halves and the far-bus stubs, which cross the near bus on Metal2
proc halves {} {
    global half_width cell_width xfar_x near_bus_x far_bus_x stub_left_y stub_right_y pitch
    place half left 0 0
    place half right $half_width 0 h

    # VSS shield between the buses, tied to the VSS strip of every cell
    rect metal3 [expr {$half_width - 0.1}] 0 [expr {$half_width + 0.1}] $pitch
    stack $half_width 0.45 1 3
    set right_x [expr {$cell_width - $xfar_x - 0.255}]
    rect metal2 [expr {$xfar_x + 0.155}] [expr {$stub_left_y - 0.15}] [expr {$far_bus_x + 0.2}] [expr {$stub_left_y + 0.15}]
    stack $far_bus_x $stub_left_y 2 3
    rect metal2 [expr {$right_x - 0.1}] [expr {$stub_left_y + 0.15}] [expr {$right_x + 0.1}] [expr {$stub_right_y + 0.15}]
    rect metal2 [expr {$near_bus_x - 0.2}] [expr {$stub_right_y - 0.15}] [expr {$right_x + 0.1}] [expr {$stub_right_y + 0.15}]
    stack $near_bus_x $stub_right_y 2 3
}

# sampling cell: ZERO rows meet the ZERO lines on both sides
load cell
halves
foreach x [list $zero_x [expr {$cell_width - $zero_x}]] {
    square via3 $x $gate_row(zero) 0.1
}
save cell

# dummy cell: every gate row to VSS, T and B shorted to VCM across MZ and MB
load dummy
halves
foreach x [list 0.25 [expr {$cell_width - 0.25}]] {
    foreach row [array names gate_row] { stack $x $gate_row($row) 1 4 }
}
foreach x [list $mz_x $mb_x [expr {$cell_width - $mz_x}] [expr {$cell_width - $mb_x}]] {
    rect metal2 [expr {$x - 0.355}] [expr {$mid - 0.15}] [expr {$x + 0.355}] [expr {$mid + 0.15}]
}
save dummy

# ---------------------------------------------------------------------------
# bus end: RST to VCM and SEL to FOL, one pair for each bus
set end_height 7.2
set rst_row 1.2
set sel_row 1.8
set rst_x 9.5
set sel_x 11.0
load bus_end
vss_strip $half_width $end_height
foreach row [list $rst_row $sel_row] {
    rect metal4 0 [expr {$row - 0.15}] $half_width [expr {$row + 0.15}]
}
switch_2u rst $rst_x 2.4
switch_2u sel $sel_x 2.4
gate_drop $rst_x $rst_row 2.4
gate_drop $sel_x $sel_row 2.4
set end_mid [expr {2.4 + 1.37}]
rect metal3 [expr {$vcm_x - 0.2}] 0 [expr {$vcm_x + 0.2}] 6.3
rect metal2 [expr {$vcm_x - 0.2}] [expr {$end_mid - 0.15}] [expr {$rst_x - 0.155}] [expr {$end_mid + 0.15}]
stack $vcm_x $end_mid 2 3
rect metal2 [expr {$rst_x + 0.155}] [expr {$end_mid - 0.15}] [expr {$sel_x - 0.155}] [expr {$end_mid + 0.15}]
set bus_tap_x [expr {($rst_x + $sel_x) / 2}]
rect metal2 [expr {$bus_tap_x - 0.15}] 3.05 [expr {$bus_tap_x + 0.15}] $end_mid
square via2 $bus_tap_x 3.2 0.1
rect metal3 [expr {$bus_tap_x - 0.15}] 3.05 [expr {$near_bus_x + 0.2}] 3.35
rect metal3 [expr {$near_bus_x - 0.2}] 0 [expr {$near_bus_x + 0.2}] 3.35
set fol_x [expr {$sel_x + 0.255}]
rect metal2 [expr {$fol_x - 0.1}] 4.5 [expr {$fol_x + 0.1}] 5.6
rect metal2 [expr {$fol_x - 0.2}] 5.0 [expr {$fol_x + 0.2}] 5.6
save bus_end

# ---------------------------------------------------------------------------
load bank
place dummy xdummy_bottom 0 0
for {set i 0} {$i < $cells} {incr i} {
    place cell xcell$i 0 [expr {($i + 1) * $pitch}]
}
set top_y [expr {($cells + 1) * $pitch}]
place dummy xdummy_top 0 $top_y
set end_y [expr {$top_y + $pitch}]
place bus_end xbus_left 0 $end_y
place bus_end xbus_right $half_width $end_y h

# VCM decoupling: top plate to VCM, Metal5 plate to VSS
set vcm_right_x [expr {$cell_width - $vcm_x}]
set decouple_x [expr {$half_width - 13.5}]
set bottom_plate_y -3.0
device xdecouple_bottom cap_cmim $decouple_x [expr {$bottom_plate_y - 27.0}] 27.0 27.0 w 25.8 l 25.8
set bar_y [expr {$bottom_plate_y + 1.2}]
foreach x [list $vcm_x $vcm_right_x] {
    rect metal3 [expr {$x - 0.2}] [expr {$bar_y - 0.3}] [expr {$x + 0.2}] 0
    square via3 $x $bar_y 0.1
}
rect metal4 [expr {$vcm_x - 0.2}] [expr {$bar_y - 0.15}] [expr {$vcm_right_x + 0.2}] [expr {$bar_y + 0.15}]
top_stack $vcm_x $bar_y
rect metal6 [expr {$vcm_x - 0.82}] [expr {$bottom_plate_y - 1.5}] [expr {$vcm_x + 0.82}] $bar_y
rect metal1 0 [expr {$bottom_plate_y - 0.5}] 0.4 0
rect metal1 0 [expr {$bottom_plate_y - 0.45}] 1.1 [expr {$bottom_plate_y - 0.15}]
stack 0.85 [expr {$bottom_plate_y - 0.3}] 1 5

set top_plate_y [expr {$end_y + 7.2}]
device xdecouple_top cap_cmim $decouple_x $top_plate_y 27.0 27.0 w 25.8 l 25.8
set bar_y [expr {$end_y + 6.0}]
rect metal3 [expr {$vcm_right_x - 0.2}] [expr {$end_y + 6.0}] [expr {$vcm_right_x + 0.2}] [expr {$end_y + 6.3}]
foreach x [list $vcm_x $vcm_right_x] { square via3 $x $bar_y 0.1 }
rect metal4 [expr {$vcm_x - 0.2}] [expr {$bar_y - 0.15}] [expr {$vcm_right_x + 0.2}] [expr {$bar_y + 0.15}]
top_stack $vcm_x $bar_y
rect metal6 [expr {$vcm_x - 0.82}] $bar_y [expr {$vcm_x + 0.82}] [expr {$top_plate_y + 1.5}]
rect metal1 0 $end_y 0.4 [expr {$top_plate_y + 0.5}]
rect metal1 0 [expr {$top_plate_y + 0.15}] 1.1 [expr {$top_plate_y + 0.45}]
stack 0.85 [expr {$top_plate_y + 0.3}] 1 5

# ports, in the schematic's order
set port 0
foreach {name layer x y} [list \
        INP metal3 $in_x 10.0 \
        INN metal3 [expr {$cell_width - $in_x}] 10.0 \
        VCM metal3 $vcm_x 10.0 \
        FOLP metal2 [expr {$sel_x + 0.255}] [expr {$end_y + 5.3}] \
        FOLN metal2 [expr {$cell_width - $sel_x - 0.255}] [expr {$end_y + 5.3}] \
        ZERO metal3 $zero_x 10.0 \
        RST metal4 0.1 [expr {$end_y + $rst_row}] \
        SEL metal4 0.1 [expr {$end_y + $sel_row}] \
        VSS metal1 $vss_x 10.0] {
    text $name $layer $x $y [incr port]
}
foreach {prefix row} {S s SE se XP xp XN xn} {
    for {set i 0} {$i < $cells} {incr i} {
        text $prefix$i metal4 0.1 [expr {($i + 1) * $pitch + $gate_row($row)}] [incr port]
    }
}
# inner nets that benches probe or set with .ic: the buses and the four plates of every
# cell, named as the flat extraction names them
text busp metal3 $near_bus_x 10.0
text busn metal3 $far_bus_x 10.0
for {set i 0} {$i < $cells} {incr i} {
    set y [expr {($i + 1) * $pitch}]
    text xcell${i}_tp metal5 $t_x [expr {$y + 7.5}]
    text xcell${i}_tn metal5 [expr {$cell_width - $t_x}] [expr {$y + 7.5}]
    text xcell${i}_bp metal6 $b_x [expr {$y + 6.5}]
    text xcell${i}_bn metal6 [expr {$cell_width - $b_x}] [expr {$y + 6.5}]
}
save bank

gds write bank.gds
exit 0
