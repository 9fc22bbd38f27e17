# HELPERS
# Coordinates are in um. Each cell holds the kit's device cells and its own wires, and is written to build/gds.

set gds_folder build/gds

proc um {value} {
    return "${value}um"
}

proc box_um {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# A device from the kit's generator, its own origin placed at x y.
proc place {device name x y parameters} {
    box values 0 0 0 0
    set definition [magic::gencell_makecell sg13g2::$device {*}$parameters]
    units microns
    box values 0 0 0 0
    getcell $definition child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Paint into a placed device's own cell, in the device's coordinates.
proc paint_in_device {name layer x1 y1 x2 y2} {
    set top [cellname list self]
    load [instance list celldef $name]
    rect $layer $x1 $y1 $x2 $y2
    load $top
}

# A five-finger snake rhigh of the schematic's finger length l, w 0.5 um, centred at x y. Each finger is
# drawn 0.48 um longer, which the extraction then reports as l with b=4. The kit's snake generator runs
# out of saved boxes before it paints the poly between the last finger and its end contact, so the piece
# is painted into the resistor's own cell, where its salicide block is generated with it. Returns the end
# contacts' distance from the centre.
proc snake_rhigh {name x y length} {
    set drawn [expr {$length + 0.48}]
    set end [expr {$drawn / 2.0 + 0.48}]
    place rhigh $name $x $y [list w 0.5 l $drawn nx 5 snake 1 bar 0 guard 0]
    paint_in_device $name poly 1.71 [expr {$end - 0.28}] 2.21 $end
    return $end
}

# A straight wire of the given width from one point to another on a metal.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Vias between neighbouring metals, in an area of x1 y1 x2 y2 grown by the metals' enclosure.
array set via_type {1 via1 2 via2 3 via3 4 via4}
proc via {level x1 y1 x2 y2} {
    global via_type
    rect m$level [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m[expr {$level + 1}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $via_type($level) $x1 $y1 $x2 $y2
}

# A port label on a metal of the top cell.
proc pin {name layer x y} {
    box_um [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    select area label
    port make
    select clear
}

# A port label over the whole width of a trunk, so that the parent's wiring can meet it at full width
proc pin_area {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# A net name on a metal of the top cell, which the extraction keeps, without a port.
proc net_label {name layer x y} {
    box_um [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    select clear
}

# A substrate tap ring (psd) or an n-well with its tap ring (nsd) around a box.
proc tap_ring {kind x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    if {$kind eq "psub"} {
        sg13g2::subconn_guard_draw
    } else {
        sg13g2::nwell_draw
    }
}

proc new_cell {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), and rppd without EXTBlock, so they are copied
# from the resistor's pSD (14/0) into the GDS with KLayout after it is written.
set resistor_marks {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh_"):
        for mark in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(mark).insert(cell.shapes(psd))
    elif cell.name.startswith("rppd_"):
        cell.shapes(layout.layer(111, 0)).insert(cell.shapes(psd))
layout.write(sys.argv[1])
}

proc write_cell {cell} {
    global gds_folder resistor_marks env
    select top cell
    file mkdir $gds_folder
    # written under a temporary name, so that a failed step leaves no GDS behind
    set partial $gds_folder/$cell.partial.gds
    gds write $partial
    exec $env(PYTHON_EXE) -c $resistor_marks $partial
    file rename -force $partial $gds_folder/$cell.gds
}

# ESD_DIODES
# Each diode is four devices of two fingers on one row. The fingers of a device face each other across
# its long drain, so the drain's area is the schematic's ad and its two sides away from the gates add up
# to the schematic's pd.

set diode_finger 5.0     ;# w/ng of DN1 and DP1
set diode_length 0.36    ;# the least length recommended for I/O devices

# The strips and the diffusion's end are placed from the gate length, as the generator draws them.
proc diode_row {device prefix drain_length x0 y0 {length ""} {units 4}} {
    global diode_finger diode_length
    if {$length eq ""} {set length $diode_length}
    set common [list w $diode_finger l $length nf 1 m 1 guard 0 botc 0 topc 1 viagate 0]
    set strip [expr {$length / 2.0 + 0.19}]    ;# gate centre to strip centre
    set edge [expr {$strip + 0.15}]            ;# gate centre to diffusion end
    set pitch [expr {2 * $strip}]
    set gate_step [expr {$drain_length + $length}]
    set x $x0
    set drains {}
    set sources [list [expr {$x0 - $strip}]]
    for {set unit 0} {$unit < $units} {incr unit} {
        place $device ${prefix}_${unit}a $x $y0 [concat $common viasrc 100 viadrn 0]
        set right [expr {$x + $gate_step}]
        place $device ${prefix}_${unit}b $right $y0 [concat $common viasrc 0 viadrn 100]

        # long drain between the two gates
        if {$device eq "sg13_lv_nmos"} {set diffusion ndiff} else {set diffusion pdiff}
        rect $diffusion [expr {$x + $edge}] [expr {$y0 - $diode_finger / 2.0}] \
            [expr {$right - $edge}] [expr {$y0 + $diode_finger / 2.0}]
        lappend drains [expr {$x + $strip}] [expr {$right - $strip}]
        lappend sources [expr {$right + $strip}]
        set x [expr {$right + $pitch}]
    }
    return [list $drains $sources [expr {$x - $pitch}]]
}

# Contacts fill a drain between its two strips under one Metal1 plate, with a Via1 array up to Metal2 over
# them. Contacts and vias keep clear of the strips' own, which Magic cuts on another grid.
proc drain_array {contact left right bottom top} {
    rect $contact [expr {$left + 0.36}] $bottom [expr {$right - 0.36}] $top
    rect m1 [expr {$left - 0.13}] [expr {$bottom - 0.05}] [expr {$right + 0.13}] [expr {$top + 0.05}]
    via 1 [expr {$left + 0.4}] $bottom [expr {$right - 0.4}] $top
}

# A wide tap beside a ring's side at ring_y, contacts (psc or nsc) from y1 to y2 under a Via1 array. Its
# diffusion and Metal1 run on to the ring's row, but its contacts must stop 0.3 um short of ring_y to stay
# clear of the row's own. The contacts leave a gap from gap1 to gap2 under the trunk's pin, so that no contact
# reaches the pin without crossing the trunk's whole section.
proc body_tap {contact left right y1 y2 ring_y gap1 gap2} {
    if {$contact eq "psc"} {set diffusion psd} else {set diffusion nsd}
    set bottom [expr {min($y1 - 0.07, $ring_y)}]
    set top [expr {max($y2 + 0.07, $ring_y)}]
    rect $diffusion [expr {$left - 0.15}] $bottom [expr {$right + 0.15}] $top
    rect m1 [expr {$left - 0.08}] $bottom [expr {$right + 0.08}] $top
    set x1 [expr {$left + 0.22}]
    set x2 [expr {$right - 0.22}]
    rect $contact $x1 $y1 $gap1 $y2
    rect $contact $gap2 $y1 $x2 $y2
    via 1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

# One Metal2 plate over all the drains is the drain's trunk, and a wide tap under the ring's lower side with a
# Metal2 trunk over it carries the body. Both pins sit across their trunks over the middle source strip, so
# that each half of the row feeds one side of its pin. The plate's edges stay over the drains, where their
# fringe lands on the drain itself.
proc diode_trunks {kind drain_net body_net drains sources y0 ring_right} {
    if {$kind eq "psub"} {
        lassign {ndc psc} contact tap
    } else {
        lassign {pdc nsc} contact tap
    }
    set middle [lindex $sources [expr {[llength $sources] / 2}]]
    foreach {left right} $drains {
        drain_array $contact $left $right [expr {$y0 - 1.5}] [expr {$y0 + 1.5}]
    }
    set plate_bottom [expr {$y0 - 2.25}]    ;# 4.5 um, half of 1.48 A on each side at 0.34 A per um2
    set plate_top [expr {$y0 + 2.25}]
    rect m2 [expr {[lindex $drains 0] - 0.3}] $plate_bottom [expr {[lindex $drains end] + 0.3}] $plate_top
    pin_area $drain_net m2 [expr {$middle - 0.3}] $plate_bottom [expr {$middle + 0.3}] $plate_top

    set ring_y [expr {$y0 - 4.0}]
    set tap_top [expr {$ring_y - 0.3}]
    set tap_bottom [expr {$tap_top - 2.6}]
    body_tap $tap -1.5 $ring_right $tap_bottom $tap_top $ring_y [expr {$middle - 0.6}] [expr {$middle + 0.6}]
    if {$kind eq "nwell"} {
        rect nwell -1.89 [expr {$tap_bottom - 0.46}] [expr {$ring_right + 0.39}] $ring_y
    }
    foreach x $sources {
        wire m1 0.26 $x $y0 $x $ring_y
    }
    set trunk_bottom [expr {$tap_bottom - 0.25}]
    set trunk_top [expr {$tap_top + 0.1}]
    rect m2 -1.5 $trunk_bottom $ring_right $trunk_top
    pin_area $body_net m2 [expr {$middle - 0.3}] $trunk_bottom [expr {$middle + 0.3}] $trunk_top
}

proc draw_esd_diodes {} {
    global diode_finger diode_length
    new_cell esd_diodes
    set half [expr {$diode_finger / 2.0}]
    set edge [expr {$diode_length / 2.0 + 0.34}]    ;# last gate's centre to the diffusion's end
    set gate_y [expr {$half + 0.22}]

    # DN1 row
    lassign [diode_row sg13_lv_nmos dn1 18.0 0 0] drains sources last    ;# ad 90p over 5 um
    set right [expr {$last + $edge + 1.1}]
    tap_ring psub -1.5 -4.0 $right 4.2
    diode_trunks psub KN VSS $drains $sources 0 $right
    wire m1 0.21 -0.1 $gate_y [expr {$last + 0.1}] $gate_y
    via 1 8.9 [expr {$gate_y - 0.1}] 9.1 [expr {$gate_y + 0.1}]
    wire m2 0.6 9.0 5.0 9.0 5.4
    wire m2 0.3 9.0 $gate_y 9.0 5.0
    pin GN m2 9.0 5.2

    # DP1 row, its body tap and trunk between the rows
    set y0 13.3
    lassign [diode_row sg13_lv_pmos dp1 30.0 0 $y0] drains sources last    ;# ad 150p over 5 um
    set right [expr {$last + $edge + 1.1}]
    tap_ring nwell -1.5 [expr {$y0 - 4.0}] $right [expr {$y0 + 4.2}]
    diode_trunks nwell AP VDD $drains $sources $y0 $right
    set gate_y [expr {$y0 + $half + 0.22}]
    wire m1 0.21 -0.1 $gate_y [expr {$last + 0.1}] $gate_y
    via 1 14.9 [expr {$gate_y - 0.1}] 15.1 [expr {$gate_y + 0.1}]
    wire m2 0.3 15.0 $gate_y 15.0 [expr {$y0 + 5.2}]
    pin GP m2 15.0 [expr {$y0 + 5.2}]

    write_cell esd_diodes
}

# GATE_DIODES
# Each diode is two pairs of one-finger devices in one row, sources at both ends and in the middle. The gates of
# a pair face each other across a drain of two contact columns, which gives each diode twelve drain contacts for
# the 60 mA it carries under 2 kV. The gates and sources go to the row's own ring, the drains to G on Metal2, and
# a Metal1 bar under each ring takes the supply to its pin left of the ring.

set gate_diode_finger 1.0    ;# w of DG1 and DG2
set gate_diode_length 0.36
set gate_diode_drain 0.72    ;# two contact columns between the gates
set finger_pitch [expr {$gate_diode_length + 0.38}]    ;# gate to gate across a shared source strip

proc gate_diode_row {device prefix y0} {
    global gate_diode_finger gate_diode_length gate_diode_drain finger_pitch
    set common [list w $gate_diode_finger l $gate_diode_length nf 1 m 1 guard 0 botc 0 topc 1 viagate 0 \
        viasrc 0 viadrn 0]
    if {$device eq "sg13_lv_nmos"} {set diffusion ndiff} else {set diffusion pdiff}
    set half [expr {$gate_diode_finger / 2.0}]
    set bottom [expr {$y0 - $half - 0.095}]    ;# the generator lowers the diffusion under a top gate contact
    set gate_step [expr {$gate_diode_length + $gate_diode_drain}]
    set edge [expr {$finger_pitch / 2.0 + 0.15}]    ;# gate centre to the generator's diffusion end
    set drains {}
    for {set pair 0} {$pair < 2} {incr pair} {
        set x [expr {$pair * ($gate_step + $finger_pitch)}]
        set right [expr {$x + $gate_step}]
        place $device ${prefix}_${pair}a $x $y0 $common
        place $device ${prefix}_${pair}b $right $y0 $common

        # drain between the gates, one Metal1 plate over both strips
        rect $diffusion [expr {$x + $edge}] $bottom [expr {$right - $edge}] [expr {$bottom + $gate_diode_finger}]
        set drain [expr {($x + $right) / 2.0}]
        rect m1 [expr {$drain - 0.3}] [expr {$y0 - 0.525}] [expr {$drain + 0.3}] [expr {$y0 + 0.335}]
        # A single Via1 column keeps the Metal2 pad, and with it the capacitance at G, small.
        via 1 [expr {$drain - 0.1}] [expr {$y0 - 0.45}] [expr {$drain + 0.1}] [expr {$y0 + 0.17}]
        lappend drains $drain
    }
    set last $right
    set gate_y [expr {$y0 + $half + 0.22}]
    wire m1 0.21 -1.5 $gate_y [expr {$last + 0.1}] $gate_y
    set strip [expr {$finger_pitch / 2.0}]
    foreach x [list [expr {-$strip}] [expr {$last / 2.0}] [expr {$last + $strip}]] {
        wire m1 0.26 $x $y0 $x [expr {$y0 - 2.0}]
    }
    wire m2 0.3 [lindex $drains 0] $y0 [lindex $drains 1] $y0
    return $last
}

# A Metal1 bar under the lower side of a ring at y, with its pin on a stub left of the ring.
proc supply_bar {name y right} {
    set bottom [expr {$y - 0.42}]
    set top [expr {$y + 0.08}]
    rect m1 -2.6 $bottom [expr {$right + 0.08}] $top
    pin_area $name m1 -2.6 $bottom -2.1 $top
}

proc draw_gate_diodes {} {
    new_cell gate_diodes

    # DG1 row
    set last [gate_diode_row sg13_lv_nmos dg1 0]
    tap_ring psub -1.5 -2.0 [expr {$last + 1.5}] 2.0
    supply_bar VSS -2.0 [expr {$last + 1.5}]

    # DG2 row
    set y0 6.0
    gate_diode_row sg13_lv_pmos dg2 $y0
    tap_ring nwell -1.5 [expr {$y0 - 2.0}] [expr {$last + 1.5}] [expr {$y0 + 2.0}]
    supply_bar VDD [expr {$y0 - 2.0}] [expr {$last + 1.5}]

    # G, both drain pairs joined on Metal2
    set x [expr {$last / 2.0}]
    set middle [expr {$y0 / 2.0}]
    wire m2 0.4 $x 0 $x $y0
    pin_area G m2 [expr {$x - 0.2}] [expr {$middle - 0.2}] [expr {$x + 0.2}] [expr {$middle + 0.2}]

    write_cell gate_diodes
}

# ESD_SECTION
# DS1 in a substrate ring below DS2 in an n-well ring, each one diode_row unit of two fingers around its long
# drain. Contact columns fill each drain under a Metal1 plate, and a Via1 array takes them up to a Metal2 plate
# on the side of the drain next to the other row, where one wide Metal2 strap (RF) joins the two plates. A
# wide tap (body_tap) along the outer side of each ring carries the discharge to its own Metal2 trunk, VSS
# under DS1 and VDD over DS2. Both gate bars run above their rows and leave to the left on Metal2. Each pin
# lies across its trunk or strap in the middle. Only one diode conducts at a time, and its whole current
# reaches RF from one side, so the strap alone carries 0.6 A.

set section_length 0.36
set section_drain_n 11.0    ;# ad 55p over 5 um
set section_drain_p 16.0    ;# ad 80p over 5 um
set section_row_p 7.7       ;# DS2's row, DS1's at 0
set trunk_width 2.4         ;# drain plates
set strap_width 3.6         ;# RF, 0.6 A at 0.34 A per um2 of Metal2

# Contact columns across a drain between its two strips, bottom to top under one Metal1 plate, and a Via1
# array up to a Metal2 plate of the trunk width from plate_bottom. The contacts and the plate stop about 1 um
# short of the gate bar and the tap, which keeps RF's wiring capacitance low. The array keeps clear of the
# strips' own Via1, which Magic cuts on another grid.
proc drain_columns {contact left right bottom top plate_bottom columns} {
    global trunk_width
    set step [expr {($right - $left) / double($columns)}]
    for {set k 1} {$k < $columns} {incr k} {
        set x [expr {$left + $k * $step}]
        rect $contact [expr {$x - 0.08}] [expr {$bottom + 0.05}] [expr {$x + 0.08}] [expr {$top - 0.05}]
    }
    rect m1 [expr {$left - 0.15}] $bottom [expr {$right + 0.15}] $top
    via 1 [expr {$left + 0.4}] [expr {$plate_bottom + 0.05}] [expr {$right - 0.4}] \
        [expr {$plate_bottom + $trunk_width - 0.05}]
}

# A wide tap along the outside of a ring's side, contacts (psc or nsc) from y1 to y2 with Via1 rows up to
# Metal2. One of y1 and y2 must meet the ring's own contact row, so that the two make one array.
proc tap_strip {contact left right y1 y2} {
    if {$contact eq "psc"} {set diffusion psd} else {set diffusion nsd}
    rect $diffusion [expr {$left - 0.15}] [expr {$y1 - 0.07}] [expr {$right + 0.15}] [expr {$y2 + 0.07}]
    rect m1 [expr {$left - 0.08}] [expr {$y1 - 0.07}] [expr {$right + 0.08}] [expr {$y2 + 0.07}]
    set x1 [expr {$left + 0.22}]
    set x2 [expr {$right - 0.22}]
    rect $contact $x1 $y1 $x2 $y2
    via 1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

# A gate bar from the last gate's contact to a via at x_via, and on Metal2 to the pin left of the rings.
proc gate_bar {name x_via y last left} {
    wire m1 0.21 $x_via $y [expr {$last + 0.1}] $y
    via 1 [expr {$x_via - 0.1}] [expr {$y - 0.1}] [expr {$x_via + 0.1}] [expr {$y + 0.1}]
    wire m2 0.3 $x_via $y [expr {$left - 0.5}] $y
    pin $name m2 [expr {$left - 0.3}] $y
}

proc draw_esd_section {} {
    global diode_finger section_length section_drain_n section_drain_p section_row_p trunk_width strap_width
    new_cell esd_section
    set gate_step [expr {$section_drain_p + $section_length}]
    set left -1.5                                     ;# ring sides
    set right [expr {$gate_step + 0.52 + 1.1}]
    set middle [expr {$gate_step / 2.0}]
    set bar [expr {$diode_finger / 2.0 + 0.22}]       ;# gate bar over a row's centre
    set tap_height 1.6                                ;# five rows of contacts
    set p_y $section_row_p

    # DS1, centred under DS2
    set n_x [expr {$middle - ($section_drain_n + $section_length) / 2.0}]
    lassign [diode_row sg13_lv_nmos ds1 $section_drain_n $n_x 0 $section_length 1] drains sources last
    drain_columns ndc {*}$drains -2.0 1.6 [expr {1.6 - $trunk_width}] 10
    gate_bar GN [expr {$n_x - 0.9}] $bar $last $left

    # DS1's ring, tap and VSS trunk
    set ring_y -3.15
    set tap_top [expr {$ring_y - 0.3}]
    set tap_bottom [expr {$tap_top - $tap_height}]
    tap_ring psub $left $ring_y $right 3.2
    body_tap psc $left $right $tap_bottom $tap_top $ring_y [expr {$middle - 0.6}] [expr {$middle + 0.6}]
    foreach x $sources {
        wire m1 0.26 $x 0 $x $ring_y
    }
    set trunk_bottom [expr {$tap_bottom - 0.25}]
    set trunk_top [expr {$tap_top + 0.1}]
    rect m2 $left $trunk_bottom $right $trunk_top
    pin_area VSS m2 [expr {$middle - 0.3}] $trunk_bottom [expr {$middle + 0.3}] $trunk_top

    # DS2
    lassign [diode_row sg13_lv_pmos ds2 $section_drain_p 0 $p_y $section_length 1] drains sources last
    drain_columns pdc {*}$drains [expr {$p_y - 2.0}] [expr {$p_y + 1.6}] [expr {$p_y - 1.6}] 15
    gate_bar GP -0.9 [expr {$p_y + $bar}] $last $left

    # DS2's well, tap and VDD trunk
    set well_bottom 4.5
    set ring_y [expr {$p_y + 3.25}]
    set tap_bottom [expr {$ring_y + 0.3}]
    set tap_top [expr {$tap_bottom + $tap_height}]
    tap_ring nwell $left $well_bottom $right $ring_y
    body_tap nsc $left $right $tap_bottom $tap_top $ring_y [expr {$middle - 0.6}] [expr {$middle + 0.6}]
    rect nwell [expr {$left - 0.39}] $ring_y [expr {$right + 0.39}] [expr {$tap_top + 0.46}]
    foreach x $sources {
        wire m1 0.26 $x $p_y $x $well_bottom
    }
    set trunk_bottom [expr {$tap_bottom - 0.1}]
    set trunk_top [expr {$tap_top + 0.25}]
    rect m2 $left $trunk_bottom $right $trunk_top
    pin_area VDD m2 [expr {$middle - 0.3}] $trunk_bottom [expr {$middle + 0.3}] $trunk_top

    # RF strap between the drain plates
    set strap_x1 [expr {$middle - $strap_width / 2.0}]
    set strap_x2 [expr {$middle + $strap_width / 2.0}]
    rect m2 $strap_x1 1.5 $strap_x2 [expr {$p_y - 1.5}]
    pin_area RF m2 $strap_x1 [expr {$p_y / 2.0 - 0.2}] $strap_x2 [expr {$p_y / 2.0 + 0.2}]
    write_cell esd_section
}

# ESD_TANKS
# Each tank capacitor is two halves in series. CT1A and CT2A stand side by side with the pad on their top
# plates, and CT1B and CT2B stand outside them. Each middle node rises from the inner half's bottom plate
# through a TopVia1 column to the outer half's top plate. RCT1 and RCT2 lie under the inner halves, above a
# substrate tap to VSS that holds their bodies.

set tank_cap 31.8

proc draw_esd_tanks {} {
    global tank_cap
    new_cell esd_tanks
    set pitch [expr {$tank_cap + 8.0}]
    set plate [expr {$tank_cap / 2.0 + 0.6}]    ;# bottom plate edge from the centre
    set top [expr {$tank_cap / 2.0 - 0.2}]      ;# top plate edge from the centre
    set outer [expr {2 * $plate + 5.5}]         ;# inner half to outer half
    place cap_cmim ct1a 0 0 [list w $tank_cap l $tank_cap]
    place cap_cmim ct2a $pitch 0 [list w $tank_cap l $tank_cap]
    place cap_cmim ct1b [expr {-$outer}] 0 [list w $tank_cap l $tank_cap]
    place cap_cmim ct2b [expr {$pitch + $outer}] 0 [list w $tank_cap l $tank_cap]

    # pad on TopMetal1 across both inner top plates
    wire m6 4.0 0 0 $pitch 0

    # CTM1 and CTM2
    foreach {name x side} [list CTM1 0 -1 CTM2 $pitch 1] {
        set via_x [expr {$x + $side * ($plate + 2.1)}]
        rect m5 [expr {$x + $side * ($plate - 0.1)}] -4.6 [expr {$x + $side * ($plate + 3.0)}] 4.6
        place via [string tolower $name]_stack $via_x 0 {metalbot metal5 metaltop metal6 nxcuts 2 nycuts 10}
        rect m6 [expr {$via_x - $side * 1.05}] -4.41 [expr {$x + $side * ($outer - $top + 0.4)}] 4.41
        net_label $name m5 [expr {$x + $side * ($plate + 0.4)}] 0
    }

    # outer bottom plates brought out on Metal5
    set ap_x [expr {-$outer - $plate}]
    set kn_x [expr {$pitch + $outer + $plate}]
    wire m5 2.0 $ap_x 0 [expr {$ap_x - 3.0}] 0
    wire m5 2.0 $kn_x 0 [expr {$kn_x + 3.0}] 0

    # RCT1 and RCT2 under the inner halves
    set bleed_y -25.0
    set middle [expr {$pitch / 2.0}]
    set spread 7.9    ;# resistor centres from the middle
    set bleeds [list rct1 [expr {$middle - $spread}] rct2 [expr {$middle + $spread}]]
    foreach {name x} $bleeds {
        set bleed_end [snake_rhigh $name $x $bleed_y 10.0]
    }
    set pad_y [expr {$bleed_y - $bleed_end - 2.3}]
    foreach {name x} $bleeds {
        # upper end to the inner half's bottom plate
        set end_x [expr {$x + 1.96}]
        set via_y [expr {-$plate - 1.4}]
        wire m2 0.3 $end_x [expr {$bleed_y + $bleed_end}] $end_x $via_y
        place via ${name}_plate $end_x $via_y {metalbot metal2 metaltop metal5}
        rect m5 [expr {$end_x - 0.6}] [expr {$via_y - 0.5}] [expr {$end_x + 0.6}] [expr {-$plate + 0.1}]

        # lower end to the pad
        set end_x [expr {$x - 1.96}]
        wire m2 0.3 $end_x [expr {$bleed_y - $bleed_end}] $end_x $pad_y
    }
    wire m2 0.3 [expr {$middle - $spread - 1.96}] $pad_y [expr {$middle + $spread - 1.96}] $pad_y
    place via pad_stack $middle $pad_y {metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2}
    wire m6 2.1 $middle 0 $middle $pad_y

    # substrate tap under the resistors
    set tap_y [expr {$pad_y - 3.0}]
    tap_strip psc [expr {$middle - 12.0}] [expr {$middle + 12.0}] [expr {$tap_y - 0.3}] [expr {$tap_y + 0.3}]

    pin PAD m6 $middle 0
    pin AP m5 [expr {$ap_x - 2.5}] 0
    pin KN m5 [expr {$kn_x + 2.5}] 0
    pin VSS m1 $middle $tap_y
    write_cell esd_tanks
}

# RAIL_CLAMP
# The short devices are one row from draw_row at the origin, with R1 on its left and the long M8 and M2 below
# it. M1 lies right of the row with its rails on Metal3, even source/drain strips to VSS and odd ones to VDD.
# C1, R3, C2 and R2 stand in a band above the row and M1. The capacitors' Metal5 plates are joined, and one
# Metal5 strap takes them to M1's VSS rail. A TopMetal1 trunk over each rail leads to its pin at the right end.
# M3 is one multi-finger device over the band, beside C3, on Metal4 risers from the row's tracks.

set clamp_fingers 150
set clamp_finger 10.0
set clamp_x 63.6          ;# centre of M1
set clamp_ring 39.6       ;# half width of M1's substrate ring

# A stack from a Metal3 rail up to the TopMetal1 trunk over it, from x1 to x2. The trunk spans y1 to y2
# and lies within the rail.
proc trunk_stack {x1 x2 y1 y2} {
    via 3 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    via 4 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}

proc draw_rail_clamp {} {
    global clamp_fingers clamp_finger clamp_x clamp_ring
    new_cell rail_clamp

    # ROW
    set devices {
        {m6 nmos 1 release hold VSS}
        {m4a pmos 6 hold trigger VDD}
        {m5 pmos 0.5 release hold VDD}
        {m7 pmos 2 drive release VDD}
        {m4b pmos 6 hold trigger VDD}
        {m4c pmos 6 hold trigger VDD}
        {m4d pmos 6 hold trigger VDD}
        {m4e pmos 6 hold trigger VDD}
    }
    set tracks [draw_row $devices {VSS VDD release hold drive} {hold release trigger drive VSS}]
    draw_tracks $tracks -0.5
    set vss_y [dict get $tracks up,VSS]
    set vdd_y [dict get $tracks up,VDD]
    set hold_y [dict get $tracks up,hold]
    set drive_y [dict get $tracks up,drive]
    set trigger_y [dict get $tracks down,trigger]

    # M8 and M2, the long devices below the row
    # draw_row draws l 0.13 only. Their gates rise to the release track beside m7's, M8's drain joins m6's
    # gate on the hold track, and their sources and the substrate ring go to the VSS track.
    set long_y -10.6
    tap_ring psub 0.8 [expr {$long_y - 1.1}] 11.8 [expr {$long_y + 1.1}]
    foreach {name x0 drain_x drain_net source_x} {m8 3.6 1.6 hold 5.4 m2 9.2 7.4 drive 11.0} {
        place sg13_lv_nmos $name $x0 $long_y {w 0.5 l 2 nf 1 guard 0 viasrc 0 viadrn 0}
        wire m1 0.3 [expr {$x0 - 1.19}] $long_y $drain_x $long_y
        place via ${name}_drain $drain_x $long_y {metalbot metal1 metaltop metal2}
        wire m2 0.3 $drain_x $long_y $drain_x [dict get $tracks down,$drain_net]
        place via ${name}_drain_track $drain_x [dict get $tracks down,$drain_net] {metalbot metal2 metaltop metal3}
        wire m2 0.3 $x0 [expr {$long_y + 0.47}] $x0 [dict get $tracks down,release]
        place via ${name}_gate $x0 [dict get $tracks down,release] {metalbot metal2 metaltop metal3}
        wire m1 0.3 [expr {$x0 + 1.19}] $long_y $source_x $long_y
        place via ${name}_source $source_x $long_y {metalbot metal1 metaltop metal2}
        wire m2 0.3 $source_x $long_y $source_x [dict get $tracks down,VSS]
        place via ${name}_source_track $source_x [dict get $tracks down,VSS] {metalbot metal2 metaltop metal3}
    }
    wire m1 0.3 11.0 $long_y 11.8 $long_y

    # M1
    set left [expr {$clamp_x - $clamp_ring}]
    set right [expr {$clamp_x + $clamp_ring}]
    set gate_bar [expr {$clamp_finger / 2.0 + 0.22}]
    set first [expr {$clamp_x - 0.51 * $clamp_fingers / 2.0}]    ;# first source/drain strip
    place sg13_lv_nmos m1 $clamp_x 0 [list w $clamp_finger l 0.13 nf $clamp_fingers guard 0 conn_gates 1]
    tap_ring psub $left -7.0 $right 7.0
    rect m3 21.0 -4.5 [expr {$right + 0.2}] -0.5
    rect m3 21.0 0.5 [expr {$right + 0.2}] 4.5
    for {set k 0} {$k <= $clamp_fingers} {incr k} {
        set x [expr {$first + 0.51 * $k}]
        if {$k % 2 == 0} {
            via 2 [expr {$x - 0.1}] -4.4 [expr {$x + 0.1}] -0.6
        } else {
            via 2 [expr {$x - 0.1}] 0.6 [expr {$x + 0.1}] 4.4
        }
    }
    place via ring_vss $left -2.5 {metalbot metal1 metaltop metal3}

    # rails to the row's tracks on Metal4
    rect m3 -0.5 [expr {$vss_y - 0.15}] 22.7 [expr {$vss_y + 0.15}]
    rect m3 -0.5 [expr {$vdd_y - 0.15}] 22.7 [expr {$vdd_y + 0.15}]
    place via vss_track 21.4 $vss_y {metalbot metal3 metaltop metal4}
    place via vss_rail 21.4 -2.5 {metalbot metal3 metaltop metal4}
    wire m4 0.3 21.4 $vss_y 21.4 -2.5
    place via vdd_track 22.4 $vdd_y {metalbot metal3 metaltop metal4}
    place via vdd_rail 22.4 2.5 {metalbot metal3 metaltop metal4}
    wire m4 0.3 22.4 $vdd_y 22.4 2.5

    # drive, from the row's track to M1's gates
    set gate_x [expr {$left + 0.5}]
    wire m2 0.2 [expr {$first + 0.2}] $gate_bar $gate_x $gate_bar
    wire m2 0.3 $gate_x $gate_bar $gate_x 5.45
    place via drive_gate $gate_x 5.45 {metalbot metal2 metaltop metal4}
    wire m4 0.3 $gate_x 5.45 $gate_x $drive_y
    place via drive_jog $gate_x $drive_y {metalbot metal3 metaltop metal4}
    rect m3 17.0 [expr {$drive_y - 0.15}] 27.3 [expr {$drive_y + 0.15}]

    # R1, left of the row
    set r1_x -6.0
    set r1_end [snake_rhigh r1 $r1_x 0 2.0]
    wire m2 0.3 [expr {$r1_x + 1.96}] $r1_end [expr {$r1_x + 1.96}] $vdd_y
    place via r1_vdd [expr {$r1_x + 1.96}] $vdd_y {metalbot metal2 metaltop metal3}
    rect m3 [expr {$r1_x + 1.66}] [expr {$vdd_y - 0.15}] 0 [expr {$vdd_y + 0.15}]
    wire m2 0.3 [expr {$r1_x - 1.96}] -$r1_end [expr {$r1_x - 1.96}] $trigger_y
    place via r1_trigger [expr {$r1_x - 1.96}] $trigger_y {metalbot metal2 metaltop metal3}
    rect m3 [expr {$r1_x - 2.26}] [expr {$trigger_y - 0.15}] 0 [expr {$trigger_y + 0.15}]

    # C1, trigger on its top plate
    set c1_side 25.8
    set c1_x 12.0
    set c1_y [expr {11.0 + $c1_side / 2.0 + 0.6}]
    place cap_cmim c1 $c1_x $c1_y [list w $c1_side l $c1_side]
    place via trigger_riser -3.0 $trigger_y {metalbot metal3 metaltop metal4}
    wire m4 0.3 -3.0 $trigger_y -3.0 13.0
    place via trigger_top -3.0 13.0 {metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2}
    wire m6 2.1 -3.0 13.0 1.0 13.0

    # R3, drive to VSS between the capacitors
    set r3_x 29.0
    set r3_y 15.0
    set r3_end [snake_rhigh r3 $r3_x $r3_y 1.0]
    wire m2 0.3 [expr {$r3_x - 1.96}] [expr {$r3_y - $r3_end}] [expr {$r3_x - 1.96}] $drive_y
    place via r3_drive [expr {$r3_x - 1.96}] $drive_y {metalbot metal2 metaltop metal3}
    place via r3_vss [expr {$r3_x + 2.2}] [expr {$r3_y + $r3_end}] {metalbot metal2 metaltop metal5}
    wire m2 0.3 [expr {$r3_x + 1.96}] [expr {$r3_y + $r3_end}] [expr {$r3_x + 2.2}] [expr {$r3_y + $r3_end}]
    wire m5 1.0 [expr {$r3_x + 2.2}] [expr {$r3_y + $r3_end}] 33.5 [expr {$r3_y + $r3_end}]

    # C2, hold on its top plate
    set c2_side 18.2
    set c2_x [expr {33.0 + $c2_side / 2.0 + 0.6}]
    set c2_y [expr {11.0 + $c2_side / 2.0 + 0.6}]
    place cap_cmim c2 $c2_x $c2_y [list w $c2_side l $c2_side]
    rect m3 19.0 [expr {$hold_y - 0.15}] 66.6 [expr {$hold_y + 0.15}]
    place via hold_top 35.0 $hold_y {metalbot metal3 metaltop metal6 nxcuts 2 nycuts 2}
    wire m6 2.1 35.0 $hold_y 35.0 13.0

    # capacitor plates to M1's VSS rail
    wire m5 1.0 25.0 24.0 34.0 24.0
    place via plates_vss 50.0 -2.5 {metalbot metal3 metaltop metal5}
    wire m5 1.0 50.0 -2.5 50.0 11.5

    # R2, hold to VSS
    set r2_x 78.0
    set r2_length 40.66    ;# 25 fingers need 0.66 um over the schematic's l for the extraction to report it
    set r2_end [expr {$r2_length / 2.0 + 0.48}]
    set r2_y [expr {10.5 + $r2_end}]
    set r2_last 11.76    ;# centre of the last finger, 25 fingers at 0.98 um
    place rhigh r2 $r2_x $r2_y [list w 0.5 l $r2_length nx 25 snake 1 bar 0 guard 0]
    paint_in_device r2 poly [expr {$r2_last - 0.25}] [expr {$r2_end - 0.28}] [expr {$r2_last + 0.25}] $r2_end
    set r2_hold_x [expr {$r2_x - $r2_last}]
    wire m2 0.3 $r2_hold_x [expr {$r2_y - $r2_end}] $r2_hold_x $hold_y
    place via r2_hold $r2_hold_x $hold_y {metalbot metal2 metaltop metal3}
    set r2_vss_x [expr {$r2_x + $r2_last + 0.9}]
    wire m2 0.3 [expr {$r2_x + $r2_last}] [expr {$r2_y + $r2_end}] $r2_vss_x [expr {$r2_y + $r2_end}]
    place via r2_vss $r2_vss_x [expr {$r2_y + $r2_end}] {metalbot metal2 metaltop metal4}
    wire m4 0.3 $r2_vss_x [expr {$r2_y + $r2_end}] $r2_vss_x -2.5
    place via r2_rail $r2_vss_x -2.5 {metalbot metal3 metaltop metal4}

    # M3, over the band
    # 32 fingers of 6 um make M3's 192 um. Even strips go to the VDD rail below the centre and odd ones to
    # the drive rail above it, as in M1.
    set m3_x 9.0
    set m3_y 44.5
    set m3_fingers 32
    set m3_first [expr {$m3_x - 0.51 * $m3_fingers / 2.0}]
    set m3_left [expr {$m3_x - 9.51}]
    place sg13_lv_pmos m3e $m3_x $m3_y [list w 6 l 0.13 nf $m3_fingers guard 0 conn_gates 1]
    tap_ring nwell $m3_left [expr {$m3_y - 5.0}] [expr {$m3_x + 9.51}] [expr {$m3_y + 5.0}]
    rect m3 [expr {$m3_left - 0.2}] [expr {$m3_y - 2.5}] 22.7 [expr {$m3_y - 0.5}]
    rect m3 [expr {$m3_first - 0.3}] [expr {$m3_y + 0.5}] 24.8 [expr {$m3_y + 2.5}]
    for {set k 0} {$k <= $m3_fingers} {incr k} {
        set x [expr {$m3_first + 0.51 * $k}]
        if {$k % 2 == 0} {
            via 2 [expr {$x - 0.1}] [expr {$m3_y - 2.4}] [expr {$x + 0.1}] [expr {$m3_y - 0.6}]
        } else {
            via 2 [expr {$x - 0.1}] [expr {$m3_y + 0.6}] [expr {$x + 0.1}] [expr {$m3_y + 2.4}]
        }
    }
    place via m3_ring $m3_left [expr {$m3_y - 1.5}] {metalbot metal1 metaltop metal3}
    set m3_gate [expr {$m3_y + 3.22}]
    wire m2 0.2 [expr {$m3_first + 0.2}] $m3_gate -3.0 $m3_gate
    place via m3_trigger -3.0 $m3_gate {metalbot metal2 metaltop metal4}
    wire m4 0.3 -3.0 13.0 -3.0 $m3_gate

    # C3, drive on its top plate and VDD on its Metal5 plate
    set c3_side 25.8
    set c3_x [expr {27.0 + $c3_side / 2.0}]
    set c3_y [expr {39.0 + $c3_side / 2.0 + 0.6}]
    place cap_cmim c3 $c3_x $c3_y [list w $c3_side l $c3_side]
    wire m4 0.3 22.4 $vdd_y 22.4 [expr {$m3_y - 1.5}]
    place via m3_vdd 22.4 [expr {$m3_y - 1.5}] {metalbot metal3 metaltop metal4}
    place via c3_vdd 22.4 41.0 {metalbot metal4 metaltop metal5}
    wire m5 1.0 22.4 41.0 28.0 41.0
    wire m4 0.3 $gate_x $drive_y $gate_x $c3_y
    place via m3_drive $gate_x [expr {$m3_y + 1.5}] {metalbot metal3 metaltop metal4}
    place via c3_drive $gate_x $c3_y {metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2}
    wire m6 2.1 $gate_x $c3_y [expr {$gate_x + 4.5}] $c3_y

    # TopMetal1 trunks
    # Each rail carries the whole discharge, more than its Metal3 holds, so the trunks take it to pins across
    # their right ends. The trunks stop 0.32 um short of the rails' inner edges to keep TopMetal1's 1.64 um
    # space. The stacks leave gaps where R2's Metal4 riser and the capacitors' Metal5 strap cross the VDD rail.
    set trunk_end [expr {$right + 0.2}]
    set spans [list 25.6 49.0 51.0 [expr {$r2_vss_x - 0.75}] [expr {$r2_vss_x + 0.75}] [expr {$right - 0.3}]]
    foreach {net y1 y2} {VDD 0.82 4.5 VSS -4.5 -0.82} {
        rect m6 25.0 $y1 $trunk_end $y2
        foreach {x1 x2} $spans {
            trunk_stack $x1 $x2 $y1 $y2
        }
        pin_area $net m6 [expr {$trunk_end - 1.0}] $y1 $trunk_end $y2
    }
    write_cell rail_clamp
}

# LNA_CORE
# M1 below M2 in one column, both RF devices from sg13_lv_rfnmos with their fingers upright. Every source and
# drain strip is carried to Metal3 over its whole length, and two Metal4 plates per device collect them: M1's
# drains and M2's sources share one plate (MID), M1's sources drop to CEX's bottom plate on Metal5 (SRC), and
# M2's drains run to RL (OUT). CEX sits under M1, CCAS over M2, CB and RPD on the left.

set rf_finger 16.0
set rf_pitch 0.51

# Strips of an RF device centred at x y: even strips (the generator's drains) to the upper Metal4 plate when
# drain_up is 1, odd strips to the other one. Returns the plates' x extent.
proc rf_strips {x y fingers drain_up} {
    global rf_finger rf_pitch
    set strip_end [expr {$rf_finger / 2.0 - 0.135}]
    set via_end [expr {$rf_finger / 2.0 - 0.18}]
    set first [expr {$x - $rf_pitch * $fingers / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$first + $rf_pitch * $k}]
        set left [expr {$strip - 0.1}]
        set right [expr {$strip + 0.1}]
        rect m3 $left [expr {$y - $strip_end}] $right [expr {$y + $strip_end}]
        rect via2 $left [expr {$y - $via_end}] $right [expr {$y + $via_end}]
        if {($k % 2 == 0) == $drain_up} {
            rect via3 $left [expr {$y + 0.4}] $right [expr {$y + $via_end}]
        } else {
            rect via3 $left [expr {$y - $via_end}] $right [expr {$y - 0.4}]
        }
    }
    set left [expr {$first - 0.1}]
    set right [expr {$first + $rf_pitch * $fingers + 0.1}]
    rect m4 $left [expr {$y + 0.355}] $right [expr {$y + $strip_end}]
    rect m4 $left [expr {$y - $strip_end}] $right [expr {$y - 0.355}]
    return [list $left $right]
}

# A Metal2 gate strap from an RF device's gate bar (above when side is 1) to a via stack up to TopMetal1 at
# stack_x, stack_y. Its edges sit on the outer edges of two gate contacts' via pads, so it leaves no
# notch in Metal2 beside the bar.
proc rf_gate {name x y fingers side stack_x stack_y} {
    global rf_finger rf_pitch
    set bar [expr {$y + $side * ($rf_finger / 2.0 + 0.22)}]
    set first [expr {$x - $rf_pitch * ($fingers - 1) / 2.0}]
    set left [expr {$first + $rf_pitch - 0.1}]
    set right [expr {$first + 3 * $rf_pitch + 0.1}]
    rect m2 $left $bar $right [expr {$stack_y - $side * 0.35}]
    rect m2 [expr {$stack_x - 0.35}] [expr {$stack_y - 0.35}] $right [expr {$stack_y + 0.35}]
    place via $name $stack_x $stack_y {metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2}
}

proc draw_lna_core {} {
    global rf_finger
    new_cell lna_core
    set m2_y 20.0
    set cex_y -19.65
    set ccas_y 51.5
    set cb_x -40.9

    # M1 and M2
    place sg13_lv_rfnmos m1 0 0 [list w $rf_finger l 0.13 nf 15 m 1]
    place sg13_lv_rfnmos m2 0 $m2_y [list w $rf_finger l 0.13 nf 16 m 1]
    rf_strips 0 0 15 1
    lassign [rf_strips 0 $m2_y 16 0] left right

    # MID, M1's drain plate joined to M2's source plate
    rect m4 $left 0.355 $right [expr {$m2_y - 0.355}]

    # guard rings of M1 and M2 joined on both sides
    foreach side {-1 1} {
        rect m1 [expr {$side * 4.515}] 8.51 [expr {$side * 4.93}] 9.5
        rect m1 [expr {$side * 4.77}] 9.0 [expr {$side * 4.93}] 11.49
    }

    # CEX under M1, its bottom plate carried up to M1's source plate
    place cap_cmim cex 0 $cex_y {w 17 l 17}
    rect m5 -3.9 [expr {$cex_y + 9.05}] 3.9 -0.4
    rect via4 -3.8 -7.78 3.8 -0.45

    # GATE, M1's lower gate bar to CEX's top plate
    rf_gate gate_stack 0 0 15 -1 -7.0 -9.5
    rect m6 -8.05 [expr {$cex_y + 8.0}] -5.95 -9.5

    # CCAS over M2, CAS from M2's upper gate bar to its top plate
    place cap_cmim ccas 0 $ccas_y {w 40 l 40}
    rf_gate cas_stack 0 $m2_y 16 1 -7.0 29.5
    rect m6 -8.05 29.5 -5.95 [expr {$ccas_y - 19.5}]

    # VSS from M2's guard ring to CCAS's bottom plate
    rect m1 4.77 28.51 6.55 30.4
    place via ccas_vss 6.0 29.8 {metalbot metal1 metaltop metal5 nxcuts 2 nycuts 2}
    rect m5 5.45 29.3 6.55 [expr {$ccas_y - 20.0}]

    # RL right of M2, OUT on Metal4 to its upper end, VDD from the lower one
    set rl_x 9.5
    set rl_y 24.0
    place rppd rl $rl_x $rl_y {w 2 l 0.6 bar 0 guard 0}
    rect m2 [expr {$rl_x - 0.93}] [expr {$rl_y + 0.355}] [expr {$rl_x + 0.93}] [expr {$rl_y + 2.9}]
    place via rl_out $rl_x [expr {$rl_y + 2.3}] {metalbot metal2 metaltop metal4 nxcuts 2 nycuts 2}
    rect m4 [expr {$right - 0.1}] [expr {$rl_y + 1.7}] [expr {$rl_x + 0.93}] [expr {$rl_y + 2.9}]
    rect m2 [expr {$rl_x - 0.93}] [expr {$rl_y - 2.5}] [expr {$rl_x + 0.93}] [expr {$rl_y - 0.355}]

    # RPD left of M1, its lower end to M1's guard ring
    set rpd_x -9.5
    place rhigh rpd $rpd_x 0 {w 0.5 l 6.6 bar 0 guard 0}
    rect m2 [expr {$rpd_x - 0.18}] -6.2 [expr {$rpd_x + 0.18}] -3.355
    rect m2 [expr {$rpd_x - 0.18}] -6.2 -4.5 -5.8
    place via rpd_vss -4.65 -6.0 {metalbot metal1 metaltop metal2}

    # CB, two halves in series through CBM
    # CB1A and CB1B take RFI on their top plates and CBM on their bottom plates, which are joined on Metal5.
    # A Metal5 tab along their left side rises through TopVia1 to the top plates of CB2A and CB2B, whose
    # bottom plates are LGA.
    set cb_pitch 59.2
    set cb2_x [expr {$cb_x - 63.7}]
    set cb_lower [expr {-$cb_pitch}]
    set cb_gap [expr {-$cb_pitch / 2.0}]
    place cap_cmim cb1a $cb_x 0 {w 57 l 57}
    place cap_cmim cb1b $cb_x $cb_lower {w 57 l 57}
    place cap_cmim cb2a $cb2_x 0 {w 57 l 57}
    place cap_cmim cb2b $cb2_x $cb_lower {w 57 l 57}

    # RFI from RPD's upper end to CB1A's top plate, and on to CB1B's
    rect m2 [expr {$rpd_x - 0.18}] 3.355 [expr {$rpd_x + 0.18}] 7.0
    rect m2 [expr {$rpd_x - 0.5}] 7.0 [expr {$rpd_x + 0.5}] 8.0
    place via rfi_stack $rpd_x 7.5 {metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2}
    rect m6 [expr {$cb_x + 27.8}] 6.45 [expr {$rpd_x + 1.05}] 8.55
    rect m6 [expr {$cb_x - 10.0}] [expr {$cb_gap - 1.6}] [expr {$cb_x + 10.0}] [expr {$cb_gap + 1.6}]

    # CBM
    rect m5 [expr {$cb_x - 29.1}] [expr {$cb_gap - 0.55}] [expr {$cb_x + 29.1}] [expr {$cb_gap + 0.55}]
    rect m5 [expr {$cb_x - 33.1}] [expr {$cb_lower - 29.1}] [expr {$cb_x - 29.0}] 29.1
    set cbm_x [expr {$cb_x - 31.4}]
    foreach {name y} [list cbm_upper 0 cbm_lower $cb_lower] {
        place via $name $cbm_x $y {metalbot metal5 metaltop metal6 nxcuts 2 nycuts 20}
        rect m6 [expr {$cb2_x + 28.0}] [expr {$y - 8.61}] [expr {$cbm_x + 1.05}] [expr {$y + 8.61}]
    }
    net_label CBM m5 $cb_x $cb_gap

    # LGA, the bottom plates of CB2A and CB2B joined
    rect m5 [expr {$cb2_x - 29.1}] [expr {$cb_gap - 0.55}] [expr {$cb2_x + 29.1}] [expr {$cb_gap + 0.55}]

    # RCB under CB1A and CB1B, RFI from its upper end above CB1A down to CB1A's top plate and CBM from its
    # lower end up to CB1B's bottom plate
    # The 1.5 Mohm snake is 101 um long and runs under both halves, because the cell has 43 um above CB1A.
    # Its upper end stays at 42.72 um, where the RFI stack was.
    set rcb_x -30.0
    set rcb_y -8.0
    set rcb_end [snake_rhigh rcb $rcb_x $rcb_y 100.0]
    set end_x [expr {$rcb_x + 1.96}]
    set stack_y [expr {$rcb_y + $rcb_end + 1.3}]
    wire m2 0.3 $end_x [expr {$rcb_y + $rcb_end}] $end_x $stack_y
    place via rcb_rfi $end_x $stack_y {metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2}
    rect m6 [expr {$end_x - 1.05}] 28.0 [expr {$end_x + 1.05}] $stack_y
    set end_x [expr {$rcb_x - 1.96}]
    set stack_y [expr {$rcb_y - $rcb_end - 1.3}]
    wire m2 0.3 $end_x [expr {$rcb_y - $rcb_end}] $end_x $stack_y
    place via rcb_cbm $end_x $stack_y {metalbot metal2 metaltop metal5}

    pin RFI m6 -11.0 7.5
    pin LGA m5 $cb2_x $cb_gap
    pin GATE m2 -5.0 -9.5
    pin SRC m5 0 -9.0
    pin OUT m4 6.0 [expr {$rl_y + 2.3}]
    pin CAS m2 -5.0 29.5
    pin VDD m2 $rl_x [expr {$rl_y - 2.0}]
    pin VSS m1 6.0 30.0
    write_cell lna_core
}

# ROW CELLS
# bias_mirror and enable_ctl are single rows of one-finger devices, NMOS on the left in a substrate ring and
# PMOS on the right in an n-well ring. Sources and drains rise on Metal2 to one Metal3 track per net above
# the row, gates fall to tracks below it, and a net found in both channels is joined by a Metal4 riser
# right of the row. Each device is {name type w net_d net_g net_s}.

set row_pitch 1.6
set track_pitch 0.8

proc row_gate_y {w} {
    return [expr {-($w / 2.0 + 0.125)}]
}

# The gate contacts carry no via of their own, because the generator's via pad on a 0.5 um device comes within
# 0.12 um of the source and drain Metal2. Draws the row and returns a dict of track heights and extents, keyed by up,NET and down,NET.
proc draw_row {devices upper lower} {
    global row_pitch track_pitch
    set wmax 0
    foreach device $devices {
        set wmax [expr {max($wmax, [lindex $device 2])}]
    }
    set ring_bottom [expr {-$wmax / 2.0 - 1.3}]
    set ring_top [expr {$wmax / 2.0 + 1.2}]
    set k 0
    foreach net $upper {
        dict set tracks up,$net [expr {$ring_top + 1.0 + $k * $track_pitch}]
        incr k
    }
    set k 0
    foreach net $lower {
        dict set tracks down,$net [expr {$ring_bottom - 1.0 - $k * $track_pitch}]
        incr k
    }

    # devices and their stubs
    set x 1.6
    set previous nmos
    set group_start(nmos) 0.0
    foreach device $devices {
        lassign $device name type w drain gate source
        if {$type ne $previous} {
            set group_end($previous) [expr {$x - $row_pitch + 1.4}]
            set x [expr {$x + 2.8}]
            set group_start($type) [expr {$x - 1.6}]
            set previous $type
        }
        place sg13_lv_$type $name $x 0 [list w $w l 0.13 nf 1 m 1 guard 0 topc 0 botc 1 viagate 0]

        # under 0.5 um wide the generator's source and drain Metal1 fall below the 0.09 um2 minimum area
        if {$w < 0.5} {
            set pad_top [expr {$w / 2.0 + 0.075}]
            rect m1 [expr {$x - 0.405}] 0.0 [expr {$x - 0.105}] $pad_top
            rect m1 [expr {$x + 0.105}] 0.0 [expr {$x + 0.405}] $pad_top
        }

        foreach {net stub_x} [list $drain [expr {$x - 0.255}] $source [expr {$x + 0.255}]] {
            set y [dict get $tracks up,$net]
            rect m2 [expr {$stub_x - 0.1}] 0.095 [expr {$stub_x + 0.1}] $y
            place via ${name}_[expr {$stub_x < $x ? "d" : "s"}] $stub_x $y {metalbot metal2 metaltop metal3}
            dict lappend reach up,$net $stub_x
        }
        set y [dict get $tracks down,$gate]
        set contact [row_gate_y $w]
        rect m1 [expr {$x - 0.1}] [expr {$contact - 0.45}] [expr {$x + 0.1}] $contact
        place via ${name}_gv $x [expr {$contact - 0.45}] {metalbot metal1 metaltop metal2}
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$contact - 0.45}]
        place via ${name}_g $x $y {metalbot metal2 metaltop metal3}
        dict lappend reach down,$gate $x
        set x [expr {$x + $row_pitch}]
    }
    set group_end($previous) [expr {$x - $row_pitch + 1.4}]

    # substrate and n-well rings, tied to VSS and VDD on the upper tracks
    foreach {type net kind} {nmos VSS psub pmos VDD nwell} {
        if {![info exists group_start($type)]} continue
        tap_ring $kind $group_start($type) $ring_bottom $group_end($type) $ring_top
        set tap_x [expr {$group_start($type) + 0.5}]
        set y [dict get $tracks up,$net]
        place via ${net}_tap $tap_x $ring_top {metalbot metal1 metaltop metal2}
        rect m2 [expr {$tap_x - 0.1}] $ring_top [expr {$tap_x + 0.1}] $y
        place via ${net}_track $tap_x $y {metalbot metal2 metaltop metal3}
        dict lappend reach up,$net $tap_x
    }

    # risers for nets in both channels
    set riser_x [expr {$x + 0.5}]
    foreach net $upper {
        if {[lsearch $lower $net] < 0} continue
        set top [dict get $tracks up,$net]
        set bottom [dict get $tracks down,$net]
        rect m4 [expr {$riser_x - 0.15}] $bottom [expr {$riser_x + 0.15}] $top
        place via ${net}_riser_up $riser_x $top {metalbot metal3 metaltop metal4}
        place via ${net}_riser_down $riser_x $bottom {metalbot metal3 metaltop metal4}
        dict lappend reach up,$net $riser_x
        dict lappend reach down,$net $riser_x
        set riser_x [expr {$riser_x + $track_pitch}]
    }
    dict set tracks right $riser_x
    dict set tracks reach $reach
    return $tracks
}

# Metal3 tracks from x_start to their furthest reach.
proc draw_tracks {tracks x_start} {
    set reach [dict get $tracks reach]
    dict for {key y} $tracks {
        if {![string match up,* $key] && ![string match down,* $key]} continue
        set xs [dict get $reach $key]
        set last [expr {max([tcl::mathfunc::max {*}$xs], $x_start) + 0.3}]
        rect m3 $x_start [expr {$y - 0.15}] $last [expr {$y + 0.15}]
    }
}

# ENABLE_CTL

proc draw_enable_ctl {} {
    new_cell enable_ctl
    set devices {
        {mi1n nmos 0.5 ENB EN VSS}
        {mi2n nmos 0.5 ENI ENB VSS}
        {mpd nmos 1 NB ENB VSS}
        {mdump nmos 1 IREF ENB VSS}
        {mi1p pmos 1 ENB EN VDD}
        {mi2p pmos 1 ENI ENB VDD}
    }
    set tracks [draw_row $devices {VSS VDD ENB ENI NB IREF} {EN ENB}]
    draw_tracks $tracks -0.5
    foreach net {VSS VDD ENB ENI NB IREF} {
        pin $net m3 -0.3 [dict get $tracks up,$net]
    }
    pin EN m3 -0.3 [dict get $tracks down,EN]
    write_cell enable_ctl
}

# BIAS_MIRROR
# The replica units share the row with the switches, interleaved so that the switched ones (MREF7, the half
# unit in the middle, and MREF8) sit among the fixed ones.

proc draw_bias_mirror {} {
    new_cell bias_mirror
    set devices {
        {menln nmos 0.5 ENL ENI VSS}
        {menn nmos 4 IREF ENI NB}
        {mref1 nmos 0.8 NB NB VSS}
        {mref2 nmos 0.8 NB NB VSS}
        {mref8 nmos 0.8 NB GB VSS}
        {mref3 nmos 0.8 NB NB VSS}
        {mref7 nmos 0.4 NB GA VSS}
        {mref4 nmos 0.8 NB NB VSS}
        {mref9 nmos 0.8 NB NB VSS}
        {mref5 nmos 0.8 NB NB VSS}
        {mref6 nmos 0.8 NB NB VSS}
        {mt0n nmos 0.5 T0B TRIM0 VSS}
        {mg0n nmos 0.5 NB T0B GA}
        {mg0d nmos 0.5 GA TRIM0 VSS}
        {mt1n nmos 0.5 T1B TRIM1 VSS}
        {mg1n nmos 0.5 NB T1B GB}
        {mg1d nmos 0.5 GB TRIM1 VSS}
        {menlp pmos 1 ENL ENI VDD}
        {menp pmos 4 IREF ENL NB}
        {mt0p pmos 1 T0B TRIM0 VDD}
        {mg0p pmos 0.5 NB TRIM0 GA}
        {mt1p pmos 1 T1B TRIM1 VDD}
        {mg1p pmos 0.5 NB TRIM1 GB}
    }
    set upper {VSS VDD NB IREF ENL T0B T1B GA GB}
    set tracks [draw_row $devices $upper {ENI NB GA GB ENL TRIM0 T0B TRIM1 T1B}]
    set top [dict get $tracks up,[lindex $upper end]]
    set nb [dict get $tracks up,NB]
    set vss [dict get $tracks up,VSS]
    set reach [dict get $tracks reach]

    # RB right of the risers, NB on its upper end
    set rb_x [expr {[dict get $tracks right] + 1.5}]
    place rhigh rb $rb_x 0 {w 0.5 l 6.0 bar 0 guard 0}
    rect m2 [expr {$rb_x - 0.18}] 3.055 [expr {$rb_x + 0.18}] $nb
    place via rb_nb $rb_x $nb {metalbot metal2 metaltop metal3}
    rect m2 [expr {$rb_x - 0.18}] -4.2 [expr {$rb_x + 0.18}] -3.055
    dict lappend reach up,NB $rb_x

    # CNB over the tracks, NB to its top plate and VSS to its bottom plate on Metal4
    set stack_y [expr {$top + 1.4}]
    set cnb_x 18.0
    set cnb_y [expr {$stack_y + 1.2 + 18.6}]
    place cap_cmim cnb $cnb_x $cnb_y {w 36 l 36}
    place via cnb_nb_m4 6.0 $nb {metalbot metal3 metaltop metal4}
    rect m4 5.85 $nb 6.15 $stack_y
    place via cnb_nb $cnb_x $stack_y {metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2}
    rect m4 5.85 [expr {$stack_y - 0.35}] $cnb_x [expr {$stack_y + 0.35}]
    rect m6 [expr {$cnb_x - 1.05}] $stack_y [expr {$cnb_x + 1.05}] [expr {$cnb_y - 17.0}]
    place via cnb_vss_m4 3.0 $vss {metalbot metal3 metaltop metal4}
    rect m4 2.85 $vss 3.15 $stack_y
    place via cnb_vss 3.0 $stack_y {metalbot metal4 metaltop metal5}
    rect m5 2.65 $stack_y 3.35 [expr {$cnb_y - 18.0}]
    dict lappend reach up,NB 6.0
    dict lappend reach up,VSS 3.0

    dict set tracks reach $reach
    draw_tracks $tracks -0.5
    foreach net {VSS VDD NB IREF} {
        pin $net m3 -0.3 [dict get $tracks up,$net]
    }
    foreach net {ENI TRIM0 TRIM1} {
        pin $net m3 -0.3 [dict get $tracks down,$net]
    }
    pin BIAS m2 $rb_x -4.0
    write_cell bias_mirror
}

# CDM_DIODES
# The kit's 4 kV ESD cells, read from its GDS as they stand: DN (diodevss_4kv) mirrored on the left and DP
# (diodevdd_4kv) on the right, so that their PAD bars meet between them as one Metal2 trunk. DN's VSS bar and
# DP's VDD bar are the other trunks. A Metal2 strap under the cells takes DP's substrate ring to VSS, and one
# over them takes DN's n-well ring to VDD.

set cdm_cell_width 14.32    ;# the kit cells' body, without their Metal2 bars
set cdm_gap 4.0             ;# DN's n-well ring to DP's substrate ring; the PAD bars overlap by 0.6 um

# Magic has no device for the kit's ESD diodes, so signoff takes the project's own extraction: the placed kit
# cells as devices with Magic's wiring capacitance of the flattened cell.
proc cdm_extraction {cell devices} {
    set folder [file normalize build/extract/$cell]
    file mkdir $folder build/extracted
    flatten ${cell}_flat
    load ${cell}_flat
    extract path $folder
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p $folder -o $folder/wiring.spice
    load $cell
    set lines [list "* $cell, the kit's ESD cells with Magic's wiring" ".subckt $cell PAD VDD VSS"]
    lappend lines {*}$devices
    set count 0
    set input [open $folder/wiring.spice]
    foreach line [split [read $input] "\n"] {
        if {[regexp {^C\d+ (\S+) (\S+) (\S+)} $line -> first second value]} {
            lappend lines "Cw$count $first $second $value"
            incr count
        }
    }
    close $input
    lappend lines ".ends $cell" ""
    set output [open build/extracted/$cell.spice w]
    puts -nonewline $output [join $lines "\n"]
    close $output
}

proc draw_cdm_diodes {} {
    global cdm_cell_width cdm_gap env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    new_cell cdm_diodes
    units microns
    set dp_x [expr {$cdm_cell_width + $cdm_gap}]
    getcell diodevss_4kv h child 0um 0um parent [um $cdm_cell_width] 0um
    getcell diodevdd_4kv child 0um 0um parent [um $dp_x] 0um
    select clear

    # PAD, both cells' bars
    pin_area PAD m2 [expr {$cdm_cell_width - 1.2}] 7.8 [expr {$dp_x + 1.2}] 29.2

    # VSS, DN's bar and the strap to DP's substrate ring
    set vss_left [expr {$cdm_cell_width - 15.46}]
    set vss_right [expr {$cdm_cell_width - 11.82}]
    rect m2 $vss_left -2.0 $vss_right 3.8
    rect m2 $vss_left -2.0 [expr {$dp_x + $cdm_cell_width}] 1.2
    via 1 [expr {$dp_x + 0.3}] 0.3 [expr {$dp_x + $cdm_cell_width - 0.3}] 1.0
    pin_area VSS m2 $vss_left 4.0 $vss_right 33.0

    # VDD, DP's bar and the strap to DN's n-well ring
    set vdd_left [expr {$dp_x + 11.86}]
    set vdd_right [expr {$dp_x + 15.505}]
    rect m2 $vdd_left 33.2 $vdd_right 38.6
    rect m2 0 36.0 $vdd_right 38.6
    via 1 0.3 36.05 [expr {$cdm_cell_width - 0.3}] 36.75
    pin_area VDD m2 $vdd_left 4.0 $vdd_right 33.0

    write_cell cdm_diodes
    cdm_extraction cdm_diodes [list "XDN VDD PAD VSS diodevss_4kv m=1" "XDP VDD PAD VSS diodevdd_4kv m=1"]
}

# DISPATCH
# Cells named after the script on Magic's command line, else in LAYOUT_CELLS.

set cells [lrange $argv [expr {[lsearch $argv [info script]] + 1}] end]
if {$cells eq "" && [info exists env(LAYOUT_CELLS)]} {
    set cells $env(LAYOUT_CELLS)
}
foreach cell $cells {
    draw_$cell
}
quit -noprompt
