# Sampler chain layout

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Run a 0.26 um wire between two points
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

# Place a via1 with its metal pads stretched along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a via2 with the kit's enclosures
proc via2 {x y} {
    box [format %.3fum [expr {$x - 0.14}]] [format %.3fum [expr {$y - 0.14}]] \
        [format %.3fum [expr {$x + 0.14}]] [format %.3fum [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Take metal2 at x y up to a metal4 strap that ends at x_end
proc plate_tap {x y x_end} {
    via2 $x $y
    box [format %.3fum [expr {$x - 0.16}]] [format %.3fum [expr {$y - 0.16}]] \
        [format %.3fum [expr {$x + 0.16}]] [format %.3fum [expr {$y + 0.16}]]
    sky130::via3_draw
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
}

# Drop a capacitor's metal3 bottom plate, which ends at y, onto the vss rail
proc plate_ground {x y} {
    rect metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $y
    foreach x_via [list [expr {$x - 0.5}] [expr {$x + 0.5}]] {
        via1 $x_via 0.25
        via2 $x_via 0.25
    }
}

# Generate a kit device with its origin at x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] llx lly
    select cell $name
    move [format %.3fum [expr {$x + $llx * 0.005}]] [format %.3fum [expr {$y + $lly * 0.005}]]
    select clear
}

# Place a MOS with its ring tied on the left, and return the diffusion centre
# Each device keeps both gate contacts, so the unused one gets more metal1 to
# meet the minimum area.
proc mos {name type x y w l rail tied_source} {
    # Take the generator's offsets for l = 0.15 or 0.35 um
    set ring [expr {$l > 0.2 ? 0.89 : 0.79}]
    set strip [expr {$l > 0.2 ? 0.32 : 0.22}]
    set gate [expr {$l > 0.2 ? 0.155 : 0.145}]
    set contact [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
    device $name $type $x $y w $w l $l viagl 100
    rect metal1 [expr {$x - $ring - 0.115}] $y [expr {$x - $ring + 0.115}] $rail
    if {$tied_source} {
        rect metal1 [expr {$x - $ring - 0.115}] [expr {$y - 0.2}] [expr {$x - $strip + 0.115}] [expr {$y + 0.2}]
    }
    set half [expr {$w / 2.0}]
    if {$rail < $y} {
        rect metal1 [expr {$x - $gate}] [expr {$y - $half - $contact - 0.33}] [expr {$x + $gate}] [expr {$y - $half - $contact}]
    } else {
        rect metal1 [expr {$x - $gate}] [expr {$y + $half + $contact}] [expr {$x + $gate}] [expr {$y + $half + $contact + 0.33}]
    }
    return $y
}

# Place an nfet under the row top, ring tied to the vss rail
proc nfet {name type x top w l {tied_source 0}} {
    mos $name $type $x [expr {$top - $w / 2.0}] $w $l 0.25 $tied_source
}

# Place a pfet over the row bottom, ring tied to the vdd rail
proc pfet {name type x bottom w l rail {tied_source 0}} {
    mos $name $type $x [expr {$bottom + $w / 2.0}] $w $l $rail $tied_source
}

# Run a metal1 gate strap from y1 to y2
proc strap {x y1 y2 {half 0.145}} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw an inverter, input strap on x and output on metal2 at x + 0.22
proc inverter {index x top bottom wn wp rail} {
    set yn [nfet XMN$index sky130_fd_pr__nfet_01v8 $x $top $wn 0.15 1]
    set yp [pfet XMP$index sky130_fd_pr__pfet_01v8 $x $bottom $wp 0.15 $rail 1]
    strap $x [expr {$top + 0.16}] [expr {$bottom - 0.205}]
    via1 [expr {$x + 0.22}] $yn
    via1 [expr {$x + 0.22}] $yp
    wire metal2 [expr {$x + 0.22}] $yn [expr {$x + 0.22}] $yp
}

# Take an inverter output down to metal1 at y, clear of its input strap
proc jog {x y} {
    wire metal2 [expr {$x + 0.22}] $y [expr {$x + 0.7}] $y
    via1 [expr {$x + 0.7}] $y
}

# Label a port on the metal under x y
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# Check the cell and write its GDS
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc listall count total] Magic DRC errors"
    foreach {rule boxes} [drc listall why] {
        puts "  $rule at [lindex $boxes 0]"
    }
    gds write $cell.gds
}

drc style drc(full)

# Calibration mux
load calmux -force
set ntop 6.985
set pbottom 11.1
set vdd_rail 14.75
rect metal1 0 0 47.75 0.5
rect metal1 0 14.5 6.0 15.0
rect nwell 0.945 10.005 5.255 14.195
inverter 1 2.0 $ntop $pbottom 1 2 $vdd_rail
inverter 2 4.2 $ntop $pbottom 1 2 $vdd_rail

# Input switches, out between them
set y [nfet XMIN sky130_fd_pr__nfet_01v8_lvt 6.4 $ntop 5 0.15]
nfet XMCAL sky130_fd_pr__nfet_01v8_lvt 8.6 $ntop 5 0.15
foreach x {6.18 6.62 8.38 8.82} {
    via1 $x $y
}
wire metal2 6.62 $y 8.38 $y

# Route cal, cal_b and cal_on
wire metal1 0.3 9.3 2.0 9.3
jog 2.0 9.3
wire metal1 2.7 9.3 6.4 9.3
strap 6.4 [expr {$ntop + 0.16}] 9.43
wire metal2 4.42 8.6 8.6 8.6
via1 8.6 8.6
strap 8.6 [expr {$ntop + 0.16}] 8.6

# Decoupling units, bottom plates merged on metal3
set left 20.93
set right 38.79
set lower 9.2
set upper 26.6
foreach x_unit [list $left $right $left $right] y_unit [list $lower $lower $upper $upper] index {1 2 3 4} {
    device XCDEC$index sky130_fd_pr__cap_mim_m3_1 $x_unit $y_unit w 16 l 16
}
rect metal3 [expr {$left - 8.93}] [expr {$lower + 8.2}] [expr {$right + 8.93}] [expr {$upper - 8.2}]

# Strap the top plates across the row gap, clear of the bottom-plate contacts
rect metal4 [expr {$left - 0.5}] [expr {$lower + 7.7}] [expr {$left + 0.5}] [expr {$upper - 7.7}]
rect metal4 [expr {$right - 0.5}] [expr {$lower + 7.7}] [expr {$right + 0.5}] [expr {$upper - 7.7}]
rect metal4 [expr {$left - 0.5}] [expr {$lower + 8.5}] [expr {$right + 0.5}] [expr {$lower + 8.9}]

# Tie the bottom plates to vss
plate_ground $left 1.0

# Run vcal to the top plates
wire metal2 8.82 $y 10.4 $y
plate_tap 10.4 $y [expr {$left - 8.0}]

# Label the ports
pin in metal2 6.18 [expr {$y + 0.155}]
pin out metal2 7.5 $y
pin vcal metal2 9.6 $y
pin cal metal1 0.5 9.3
pin vdd metal1 1.0 14.75
pin vss metal1 1.0 0.25
finish calmux

# Master track-and-hold
load master_th -force
set ntop 6.985
set pbottom 11.1
set vdd_rail 16.75
rect metal1 0 0 21.0 0.5
rect metal1 0 16.5 8.0 17.0
rect nwell 0.945 10.005 7.455 16.195

# NOR hold gate, gate on metal2 at the drains
set yn [nfet XMNA sky130_fd_pr__nfet_01v8 2.0 $ntop 4 0.15 1]
nfet XMNB sky130_fd_pr__nfet_01v8 4.2 $ntop 4 0.15 1
set yp [pfet XMPA sky130_fd_pr__pfet_01v8 2.0 $pbottom 4 0.15 $vdd_rail 1]
pfet XMPB sky130_fd_pr__pfet_01v8 4.2 $pbottom 4 0.15 $vdd_rail
strap 2.0 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
strap 4.2 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
foreach x {2.22 4.42} {
    via1 $x $yn
}
foreach x {2.22 3.98 4.42} {
    via1 $x $yp
}
wire metal2 2.22 $yn 4.42 $yn
wire metal2 2.22 $yp 3.98 $yp
wire metal2 4.42 $yn 4.42 $yp

# Dummy gate driver
inverter 3 6.4 $ntop $pbottom 1 2 $vdd_rail

# Sampling switch and its dummy on the hold node
nfet XMSW sky130_fd_pr__nfet_01v8_lvt 8.6 $ntop 5 0.15
nfet XMDUM sky130_fd_pr__nfet_01v8_lvt 10.8 $ntop 2.5 0.15
set y [expr {$ntop - 1.25}]
foreach x {8.38 8.82 10.58 11.02} {
    via1 $x $y
}
wire metal2 8.82 $y 12.0 $y

# Route strobe, hold_request, gate and dummy_gate
wire metal1 0.3 9.3 2.0 9.3
wire metal2 0.3 8.6 3.6 8.6
via1 3.6 8.6
wire metal1 3.6 8.6 4.2 8.6
jog 4.2 9.3
wire metal1 4.9 9.3 8.6 9.3
strap 8.6 [expr {$ntop + 0.16}] 9.43
wire metal2 6.62 8.6 10.8 8.6
via1 10.8 8.6
strap 10.8 [expr {$ntop + 0.16}] 8.6

# Hold capacitor, top plate on held
device XCH sky130_fd_pr__cap_mim_m3_1 17.1 $y w 5.5 l 5.5
plate_tap 12.0 $y 14.3
plate_ground 17.1 [expr {$y - 2.95}]

# Label the ports
pin sample metal2 8.38 [expr {$y + 0.155}]
pin held metal2 11.5 $y
pin strobe metal1 0.5 9.3
pin hold_request metal2 0.5 8.6
pin vdd metal1 1.0 16.75
pin vss metal1 1.0 0.25
finish master_th

# Slave track-and-hold
load slave_th -force
set ntop 7.985
set pbottom 12.1
set vdd_rail 19.75
rect metal1 0 0 33.8 0.5
rect metal1 0 19.5 8.5 20.0
rect nwell 0.945 11.005 8.655 19.195
inverter 1 2.0 $ntop $pbottom 1 2 $vdd_rail
inverter 2 4.2 $ntop $pbottom 1 2 $vdd_rail

# Transmission gate, pfet shifted so that both in strips line up
set yn [nfet XMTN sky130_fd_pr__nfet_01v8_lvt 6.4 $ntop 6 0.15]
set yp [pfet XMTP sky130_fd_pr__pfet_01v8_lvt 6.5 $pbottom 6 0.35 $vdd_rail]
via1 6.18 $yn
via1 6.18 $yp
wire metal2 6.18 $yn 6.18 $yp
via1 6.62 $yn
via1 6.82 $yp

# Route slave_track, track_b and track
wire metal1 0.3 10.3 2.0 10.3
jog 2.0 10.3
wire metal1 2.7 10.3 6.5 10.3
strap 6.5 10.17 [expr {$pbottom - 0.205}] 0.155
jog 4.2 9.6
wire metal1 4.9 9.6 6.4 9.6
strap 6.4 [expr {$ntop + 0.16}] 9.73

# Hold capacitor, top plate on held
# held runs down at x = 8 rather than beside in, because every femtofarad
# between them puts 0.1 % of the follower's swing onto the held level.
device XCS sky130_fd_pr__cap_mim_m3_1 21.6 12.4 w 22.4 l 22.4
wire metal2 6.82 $yp 8.0 $yp
wire metal2 6.62 $yn 8.0 $yn
wire metal2 8.0 $yn 8.0 $yp
plate_tap 8.0 $yn 10.3
plate_ground 21.6 1.0

# Label the ports
pin in metal2 6.18 [expr {($yn + $yp) / 2.0}]
pin held metal2 7.4 $yn
pin slave_track metal1 0.5 10.3
pin vdd metal1 1.0 19.75
pin vss metal1 1.0 0.25
finish slave_th

# Buffer

# Make a one-finger device cell, centred on its gate, and return its name
proc buffer_device {device w l} {
    box 0 0 0 0
    magic::gencell sky130::$device buffer_scratch w $w l $l nf 1 guard 0
    set name [instance list celldef buffer_scratch]
    select cell buffer_scratch
    delete
    select clear
    return $name
}

# Place a device cell with its origin at x y
proc buffer_place {name x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    select clear
}

# Drop a via1 from a strip (v) or a bar (h) to metal2
proc buffer_via1 {x y direction} {
    if {$direction eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Join a horizontal metal2 track to a metal3 riser
proc buffer_via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a metal2 track 0.3 um high
proc buffer_track {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
}

# Draw a metal3 riser between two via2 centres
proc buffer_riser {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# Draw a vertical tap strip with its contacts up to metal1
proc buffer_tap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.17}] [expr {$x + 0.085}] [expr {$y2 - 0.17}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.11}] [expr {$x + 0.115}] [expr {$y2 - 0.11}]
}

# Join the gate pads of units xs, above and below the row, with metal1 bars
proc buffer_bars {xs half row pad} {
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]
    foreach y [list [expr {$row + $pad}] [expr {$row - $pad}]] {
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
}

# Tie a dummy's gate pads to the tap strip at tap
proc buffer_dummy {x tap half row pad} {
    buffer_bars [list [expr {min($x, $tap)}] [expr {max($x, $tap)}]] $half $row $pad
}

# Label a port on metal
proc buffer_port {name index layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc draw_buffer {} {
    load buffer
    box 0 0 0 0

    # Device cells
    set source [buffer_device sky130_fd_pr__pfet_01v8 10 1]
    set pfollow [buffer_device sky130_fd_pr__pfet_01v8_lvt 1.25 0.35]
    set nfollow [buffer_device sky130_fd_pr__nfet_01v8_lvt 21 0.15]
    set sink [buffer_device sky130_fd_pr__nfet_01v8_lvt 10 0.5]

    # Row centres, right edge and metal3 risers
    set row1 33.33
    set row2 24.9
    set row3 11.5
    set right 20.0
    set x_shift 3.2
    set x_vdd 6.555
    set x_vss 9.83
    set x_shiftr 12.535

    # pfet sources, diodes and replica source in one vdd well
    set xs {}
    for {set k 0} {$k < 9} {incr k} {lappend xs [expr {1.81 + 2.0 * $k}]}
    set vdd_y [expr {$row1 - 2.0}]
    set shift_y [expr {$row1 + 2.0}]
    set shiftr_y $row1
    set pad [expr {$row1 + 5.32}]
    rect nwell 0.2 [expr {$row1 - 5.73}] 19.42 [expr {$row1 + 5.73}]
    foreach tap {0.55 19.07} {
        buffer_tap nsubdiff nsubdiffcont $tap [expr {$row1 - 5.55}] [expr {$row1 + 5.55}]
        buffer_via1 $tap $vdd_y v
    }
    # Place the units, with each diode's drain strip joined to the gate bar
    foreach x $xs role {d s s p r p s s d} {
        buffer_place $source $x $row1
        buffer_via1 [expr {$x - 0.645}] $vdd_y v
        set drain [expr {$x + 0.645}]
        switch $role {
            d {buffer_via1 $drain $vdd_y v}
            s {buffer_via1 $drain $shift_y v}
            r {buffer_via1 $drain $shiftr_y v}
            p {rect metal1 [expr {$x + 0.48}] [expr {$row1 + 4.9}] [expr {$x + 0.76}] [expr {$pad + 0.115}]}
        }
    }
    buffer_dummy [lindex $xs 0] 0.55 0.48 $row1 5.32
    buffer_dummy [lindex $xs end] 19.07 0.48 $row1 5.32
    buffer_bars [lrange $xs 1 end-1] 0.48 $row1 5.32
    buffer_track 0.16 19.07 $vdd_y
    buffer_track $x_shift [expr {[lindex $xs 7] + 0.645}] $shift_y
    buffer_track [expr {[lindex $xs 4] + 0.645}] $x_shiftr $shiftr_y
    buffer_via1 [lindex $xs 1] $pad h
    buffer_track 0.16 [lindex $xs 1] $pad
    buffer_port i_pfol 6 metal2 0 [expr {$pad - 0.15}] 0.3 [expr {$pad + 0.15}]
    buffer_port vdd 7 metal2 0 [expr {$vdd_y - 0.15}] 0.3 [expr {$vdd_y + 0.15}]

    # pfet followers, main and replica wells drawn alike, each tied to its source
    set vss_y [expr {$row2 + 0.25}]
    set well_y [expr {$row2 - 0.25}]
    set pad [expr {$row2 + 0.945}]
    set gates {}
    foreach left {0.2 10.6} count {6 3} {
        set xs {}
        for {set k 0} {$k < $count} {incr k} {lappend xs [expr {$left + 1.285 + 1.3 * $k}]}
        set taps [list [expr {$left + 0.35}] [expr {[lindex $xs end] + 0.935}]]
        rect nwell $left [expr {$row2 - 1.38}] [expr {[lindex $taps 1] + 0.35}] [expr {$row2 + 1.38}]
        foreach tap $taps {
            buffer_tap nsubdiff nsubdiffcont $tap [expr {$row2 - 1.2}] [expr {$row2 + 1.2}]
            buffer_via1 $tap $well_y v
        }
        foreach x $xs {
            buffer_place $pfollow $x $row2
            buffer_via1 [expr {$x - 0.32}] $well_y v
        }
        foreach x [lrange $xs 1 end-1] {
            buffer_via1 [expr {$x + 0.32}] $vss_y v
        }
        foreach x [list [lindex $xs 0] [lindex $xs end]] tap $taps {
            buffer_via1 [expr {$x + 0.32}] $well_y v
            buffer_dummy $x $tap 0.155 $row2 0.945
        }
        buffer_bars [lrange $xs 1 end-1] 0.155 $row2 0.945
        buffer_track [lindex $taps 0] [lindex $taps 1] $well_y
        lappend gates [lrange $xs 1 end-1]
    }
    set main [lindex $gates 0]
    set replica [lindex $gates 1]
    # The replica's bottom pad is lengthened, because alone it is under the metal1 minimum area.
    rect metal1 [expr {$replica - 0.155}] [expr {$row2 - 1.3}] [expr {$replica + 0.155}] [expr {$row2 - 0.83}]
    buffer_track [expr {[lindex $main 0] + 0.32}] [expr {$replica + 0.32}] $vss_y

    # Keep the input short, because it loads the master's hold capacitor
    buffer_via1 [lindex $main 0] $pad h
    buffer_track 0.16 [lindex $main 0] $pad
    buffer_port in 1 metal2 0 [expr {$pad - 0.15}] 0.3 [expr {$pad + 0.15}]
    buffer_via1 $replica $pad h
    buffer_track $replica [expr {$right - 0.16}] $pad
    buffer_port vref 3 metal2 [expr {$right - 0.3}] [expr {$pad - 0.15}] $right [expr {$pad + 0.15}]

    # Tracks and taps of the nfet rows
    set vdd_y [expr {$row3 + 7.5}]
    set out_y [expr {$row3 + 1.5}]
    set replica_y $row3
    set vss_y [expr {$row3 - 1.5}]
    foreach tap {0.55 8.82 19.54} height {11.0 11.0 5.5} {
        buffer_tap psubdiff psubdiffcont $tap [expr {$row3 - $height}] [expr {$row3 + $height}]
        buffer_via1 $tap $vss_y v
    }

    # nfet followers interdigitated with the replica, dummies at the ends
    set xs {}
    for {set k 0} {$k < 7} {incr k} {lappend xs [expr {1.385 + 1.1 * $k}]}
    foreach x $xs role {d f f r f f d} {
        buffer_place $nfollow $x $row3
        switch $role {
            d {set nets [list $vss_y $vss_y]}
            f {set nets [list $out_y $vdd_y]}
            r {set nets [list $replica_y $vdd_y]}
        }
        buffer_via1 [expr {$x - 0.22}] [lindex $nets 0] v
        buffer_via1 [expr {$x + 0.22}] [lindex $nets 1] v
    }
    buffer_dummy [lindex $xs 0] 0.55 0.145 $row3 10.775
    buffer_dummy [lindex $xs end] 8.82 0.145 $row3 10.775
    set pad [expr {$row3 + 10.775}]
    foreach pair {{1 2} {4 5}} {
        set units [list [lindex $xs [lindex $pair 0]] [lindex $xs [lindex $pair 1]]]
        buffer_bars $units 0.145 $row3 10.775
        foreach x $units {buffer_via1 $x $pad h}
    }
    buffer_track [lindex $xs 1] [lindex $xs 5] $pad
    buffer_track [expr {[lindex $xs 1] + 0.22}] [expr {[lindex $xs 5] + 0.22}] $vdd_y
    buffer_track [expr {[lindex $xs 1] - 0.22}] [expr {$right - 0.16}] $out_y
    buffer_track [expr {[lindex $xs 3] - 0.22}] [expr {$right - 0.16}] $replica_y

    # Take the replica's gate up over the main gate track
    set x [lindex $xs 3]
    set shiftr_bar [expr {$row3 + 11.45}]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$shiftr_bar + 0.16}]
    rect metal1 [expr {$x - 0.145}] [expr {$row3 - 11.2}] [expr {$x + 0.145}] [expr {2 * $row3 - $pad + 0.115}]
    buffer_via1 $x $shiftr_bar v
    buffer_track $x $x_shiftr $shiftr_bar

    # Sinks interdigitated the same way
    set xs {}
    for {set k 0} {$k < 7} {incr k} {lappend xs [expr {9.83 + 1.45 * $k}]}
    foreach x $xs role {d s s r s s d} {
        buffer_place $sink $x $row3
        switch $role {
            d {set nets [list $vss_y $vss_y]}
            s {set nets [list $out_y $vss_y]}
            r {set nets [list $replica_y $vss_y]}
        }
        buffer_via1 [expr {$x - 0.395}] [lindex $nets 0] v
        buffer_via1 [expr {$x + 0.395}] [lindex $nets 1] v
    }
    buffer_dummy [lindex $xs 0] 8.82 0.23 $row3 5.275
    buffer_dummy [lindex $xs end] 19.54 0.23 $row3 5.275
    buffer_bars [lrange $xs 1 end-1] 0.23 $row3 5.275
    set pad [expr {$row3 + 5.275}]
    buffer_via1 [lindex $xs 5] $pad h
    buffer_track [lindex $xs 5] [expr {$right - 0.16}] $pad
    buffer_track 0.16 19.54 $vss_y

    # Label the ports of the nfet rows
    buffer_port out 2 metal2 [expr {$right - 0.3}] [expr {$out_y - 0.15}] $right [expr {$out_y + 0.15}]
    buffer_port replica 4 metal2 [expr {$right - 0.3}] [expr {$replica_y - 0.15}] $right [expr {$replica_y + 0.15}]
    buffer_port vservo 5 metal2 [expr {$right - 0.3}] [expr {$pad - 0.15}] $right [expr {$pad + 0.15}]
    buffer_port vss 8 metal2 0 [expr {$vss_y - 0.15}] 0.3 [expr {$vss_y + 0.15}]

    # Risers between the rows
    foreach {x y1 y2} [list \
            $x_shift [expr {$row3 + 10.775}] [expr {$row1 + 2.0}] \
            $x_vdd $vdd_y [expr {$row1 - 2.0}] \
            $x_vss $vss_y [expr {$row2 + 0.25}] \
            $x_shiftr $shiftr_bar $row1] {
        buffer_riser $x $y1 $y2
        buffer_via2 $x $y1
        buffer_via2 $x $y2
    }
    buffer_via2 $x_shift [expr {$row2 - 0.25}]
    buffer_via2 $x_shiftr [expr {$row2 - 0.25}]

    # Write the layout
    select top cell
    gds write buffer.gds
}

draw_buffer

quit -noprompt
