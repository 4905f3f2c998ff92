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
    # Take the generator's offsets for this l
    set ring [expr {$l / 2.0 + 0.715}]
    set strip [expr {$l / 2.0 + 0.145}]
    set gate [expr {max($l / 2.0 - 0.02, 0.145)}]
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
proc inverter {index x top bottom wn wp rail {tied_source 1}} {
    set yn [nfet XMN$index sky130_fd_pr__nfet_01v8 $x $top $wn 0.15 1]
    set yp [pfet XMP$index sky130_fd_pr__pfet_01v8 $x $bottom $wp 0.15 $rail $tied_source]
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

# Feed a switch strip end from one side, its contact moved out clear of the vss strap
proc switch_feed {x y side x_bus} {
    set strip [expr {$x + $side * 0.22}]
    set contact [expr {$x + $side * 0.33}]
    rect locali [expr {min($strip, $contact) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($strip, $contact) + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$contact - 0.085}] [expr {$y - 0.085}] [expr {$contact + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {min($contact - $side * 0.115, $x_bus)}] [expr {$y - 0.145}] \
        [expr {max($contact - $side * 0.115, $x_bus)}] [expr {$y + 0.145}]
}

# Master track-and-hold
load master_th -force
set ntop 6.985
set pbottom 11.1
set vdd_rail 16.75
rect metal1 0 0 32.8 0.5
rect metal1 0 16.5 32.8 17.0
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

# Dummy gate driver, pfet source left for the reservoir
inverter 3 6.4 $ntop $pbottom 1 2 $vdd_rail 0

# Sampling switch, li1 strips only over its contacts
# The contacts cover half the width, since each percent of cover adds about
# 3 aF between sample and held. The generator centres the ring on the top gate
# contact as well, so the cell origin sits 0.155 um above the diffusion centre.
set switch_x 8.6
set switch_y [expr {$ntop - 2.5}]
set cover 50
device XMSW sky130_fd_pr__nfet_01v8_lvt $switch_x [expr {$switch_y + 0.155}] w 5 l 0.15 \
    botc 0 viasrc 0 viadrn 0 diffcov $cover viagb 100

# Find the strip ends
# The generator spreads the contacts over cover % of the width less its two
# 0.06 um surrounds, and li1 reaches 0.08 um beyond the end contacts.
set half_strip [expr {4.88 * $cover / 200.0 + 0.08}]
set top_feed [expr {$switch_y + $half_strip - 0.085}]
set bottom_feed [expr {$switch_y - $half_strip + 0.085}]

# Tie the ring below, clear of the feeds, and run vss up the gate
# The vss strap over the gate keeps the feeds of sample and held from facing
# each other across the switch.
rect metal1 [expr {$switch_x - 0.2}] 0.25 [expr {$switch_x + 0.2}] [expr {$switch_y - 2.86}]
rect metal1 [expr {$switch_x - 0.07}] [expr {$switch_y - 2.9}] [expr {$switch_x + 0.07}] [expr {$top_feed + 0.3}]

# Feed both ends of each strip, sample from the left and held from the right
set sample_x [expr {$switch_x - 1.05}]
set held_x [expr {$switch_x + 0.95}]
set y [expr {$ntop - 1.25}]
foreach y_feed [list $top_feed $bottom_feed] {
    switch_feed $switch_x $y_feed -1 $sample_x
    switch_feed $switch_x $y_feed 1 $held_x
}
wire metal1 $sample_x $bottom_feed $sample_x $top_feed
wire metal1 $held_x $bottom_feed $held_x [expr {max($top_feed, $y)}]
via1 $sample_x $switch_y

# Dummy on the hold node
nfet XMDUM sky130_fd_pr__nfet_01v8_lvt 10.8 $ntop 2.5 0.15
foreach x [list $held_x 10.58 11.02] {
    via1 $x $y
}
wire metal2 $held_x $y 12.0 $y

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

# Reservoir inverter and capacitor right of the hold capacitor
set inverter_x 22.0
set capacitor_x 26.7
inverter 4 $inverter_x $ntop $pbottom 1 2 $vdd_rail
set y_capacitor [nfet XMCR sky130_fd_pr__nfet_01v8 $capacitor_x $ntop 5 5 1]

# Tie the capacitor's drain to its source across the gate
rect metal1 [expr {$capacitor_x - 2.76}] [expr {$y_capacitor - 0.2}] \
    [expr {$capacitor_x + 2.76}] [expr {$y_capacitor + 0.2}]

# Reservoir switch beside the inverter
# It is drawn as four 5 um units, which LVS merges into the 20 um device of
# the schematic. The units start 0.5 um below the pfet row to keep their top
# gate contacts off the vdd rail.
set units {24.4 26.8 29.2 31.6}
set last_unit [lindex $units end]
set reservoir_gate_y [expr {$pbottom - 0.88}]
set supply_y 15.0
rect nwell [expr {$inverter_x - 1.055}] 9.505 [expr {$last_unit + 1.155}] 16.695
foreach index {1 2 3 4} x $units {
    pfet XMRS$index sky130_fd_pr__pfet_01v8 $x [expr {$pbottom - 0.5}] 5 0.35 $vdd_rail 1
    via1 $x $reservoir_gate_y
    via1 [expr {$x + 0.32}] $supply_y
}
wire metal2 [expr {$inverter_x + 0.22}] $reservoir_gate_y $last_unit $reservoir_gate_y

# Route gate and dummy_supply along the top
# Both run over 6 um above the hold capacitor, since Magic still puts about
# 17 aF between held and a wire 3 um above it.
set gate_y 15.6
strap 8.6 9.3 $gate_y
wire metal1 8.6 $gate_y 20.6 $gate_y
wire metal1 20.6 $gate_y 20.6 9.3
wire metal1 20.6 9.3 $inverter_x 9.3
via1 6.18 [expr {$pbottom + 1.0}]
wire metal2 6.18 [expr {$pbottom + 1.0}] 6.18 $supply_y
wire metal2 6.18 $supply_y [expr {$last_unit + 0.32}] $supply_y

# Drop dummy_supply onto the capacitor between the first two units
via1 25.32 $supply_y
strap 25.32 [expr {$ntop + 0.16}] $supply_y

# Label the ports
pin sample metal2 $sample_x $switch_y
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

# Make a device cell, centred on its diffusion, and return its name
proc buffer_device {device w l {nf 1}} {
    box 0 0 0 0
    magic::gencell sky130::$device buffer_scratch w $w l $l nf $nf guard 0
    set name [instance list celldef buffer_scratch]
    select cell buffer_scratch
    delete
    select clear
    return $name
}

# Centre units of the given diffusion widths along a row, a gap apart
proc buffer_row {left gap roles widths} {
    set xs {}
    set edge $left
    foreach role $roles {
        set width [dict get $widths $role]
        lappend xs [expr {$edge + $width / 2.0}]
        set edge [expr {$edge + $width + $gap}]
    }
    return $xs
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
    set source_pair [buffer_device sky130_fd_pr__pfet_01v8 10 1 2]
    set pfollow [buffer_device sky130_fd_pr__pfet_01v8_lvt 1.25 0.35]
    set pfollow_pair [buffer_device sky130_fd_pr__pfet_01v8_lvt 1.25 0.35 2]
    set nfollow [buffer_device sky130_fd_pr__nfet_01v8_lvt 21 0.15]
    set sink [buffer_device sky130_fd_pr__nfet_01v8_lvt 10 0.5]
    set bypass [buffer_device sky130_fd_pr__pfet_01v8_lvt 10 4]

    # Row centres, right edge and metal3 risers
    set row1 33.15
    set row2 25.0
    set row3 11.5
    set right 31.22
    set x_shift 2.8
    set x_vss 6.62
    set x_shiftr 13.6

    # pfet sources, diodes and replica sources in one vdd well
    # The main and replica units are pairs that share their drain, which halves
    # the drain diffusion on shift. The diodes and dummies are single units.
    # shift runs below the row, so that its track crosses none of the i_pfol gates.
    set vdd_y [expr {$row1 + 2.0}]
    set shiftr_y $row1
    set shift_y [expr {$row1 - 5.9}]
    set pad [expr {$row1 + 5.32}]
    set roles {d s p s r s p s d}
    set xs [buffer_row 1.02 0.42 $roles {d 1.58 p 1.58 s 2.87 r 2.87}]
    set tap [expr {[lindex $xs end] + 1.26}]
    rect nwell 0.2 [expr {$row1 - 5.73}] [expr {$tap + 0.35}] [expr {$row1 + 5.73}]
    foreach x [list 0.55 $tap] {
        buffer_tap nsubdiff nsubdiffcont $x [expr {$row1 - 5.55}] [expr {$row1 + 5.55}]
        buffer_via1 $x $vdd_y v
    }

    # Place the units, with each diode's drain strip joined to both gate bars
    # Side gives a diode's drain strip, right (1) or left (-1). The strap to the
    # lower bar also ties the two gate bars in metal.
    set fingers {}
    foreach x $xs role $roles side {0 0 1 0 0 0 -1 0 0} {
        switch $role {
            d {
                buffer_place $source $x $row1
                buffer_via1 [expr {$x - 0.645}] $vdd_y v
                buffer_via1 [expr {$x + 0.645}] $vdd_y v
            }
            p {
                buffer_place $source $x $row1
                lappend fingers $x
                buffer_via1 [expr {$x - 0.645 * $side}] $vdd_y v
                set inner [expr {$x + 0.48 * $side}]
                set outer [expr {$x + 0.76 * $side}]
                foreach edge {1 -1} {
                    set y1 [expr {$row1 + 4.9 * $edge}]
                    set y2 [expr {$row1 + 5.435 * $edge}]
                    rect metal1 [expr {min($inner, $outer)}] [expr {min($y1, $y2)}] \
                        [expr {max($inner, $outer)}] [expr {max($y1, $y2)}]
                }
            }
            default {
                buffer_place $source_pair $x $row1
                lappend fingers [expr {$x - 0.645}] [expr {$x + 0.645}]
                buffer_via1 [expr {$x - 1.29}] $vdd_y v
                buffer_via1 [expr {$x + 1.29}] $vdd_y v
                if {$role eq "s"} {
                    buffer_via1 $x [expr {$row1 - 4.75}] v
                    rect metal2 [expr {$x - 0.1}] $shift_y [expr {$x + 0.1}] [expr {$row1 - 4.75}]
                } else {
                    buffer_via1 $x $shiftr_y v
                }
            }
        }
    }
    buffer_dummy [lindex $xs 0] 0.55 0.48 $row1 5.32
    buffer_dummy [lindex $xs end] $tap 0.48 $row1 5.32
    buffer_bars $fingers 0.48 $row1 5.32
    buffer_track 0.16 30.87 $vdd_y
    buffer_track $x_shift [lindex $xs end-1] $shift_y
    buffer_track [lindex $xs 4] $x_shiftr $shiftr_y
    buffer_via1 [lindex $fingers 0] $pad h
    buffer_track 0.16 [lindex $fingers 0] $pad
    buffer_port i_pfol 6 metal2 0 [expr {$pad - 0.15}] 0.3 [expr {$pad + 0.15}]
    buffer_port vdd 7 metal2 0 [expr {$vdd_y - 0.15}] 0.3 [expr {$vdd_y + 0.15}]

    # pfet followers, main and replica wells drawn alike, each tied to its source
    # Each pair shares its drain on vss, and its outer strips are the source. The
    # taps stop at the gate bars so that each well is no taller than its units'
    # own n-well, because the main well's capacitance to the substrate loads shift.
    set vss_y [expr {$row2 + 0.25}]
    set well_y [expr {$row2 - 0.25}]
    set pad [expr {$row2 + 0.945}]
    set gates {}
    set drains {}
    foreach left {0.2 13.16} roles {{d f f f f d} {d f d}} {
        set xs [buffer_row [expr {$left + 0.82}] 0.37 $roles {d 0.93 f 1.57}]
        set taps [list [expr {$left + 0.35}] [expr {[lindex $xs end] + 0.935}]]
        rect nwell $left [expr {$row2 - 1.125}] [expr {[lindex $taps 1] + 0.35}] [expr {$row2 + 1.125}]
        foreach x $taps {
            buffer_tap nsubdiff nsubdiffcont $x [expr {$row2 - 0.945}] [expr {$row2 + 0.945}]
            buffer_via1 $x $well_y v
        }
        set fingers {}
        foreach x $xs role $roles {
            if {$role eq "d"} {
                buffer_place $pfollow $x $row2
                buffer_via1 [expr {$x - 0.32}] $well_y v
                buffer_via1 [expr {$x + 0.32}] $well_y v
            } else {
                buffer_place $pfollow_pair $x $row2
                lappend fingers [expr {$x - 0.32}] [expr {$x + 0.32}]
                buffer_via1 [expr {$x - 0.64}] $well_y v
                buffer_via1 [expr {$x + 0.64}] $well_y v
                buffer_via1 $x $vss_y v
                lappend drains $x
            }
        }
        foreach x [list [lindex $xs 0] [lindex $xs end]] tap $taps {
            buffer_dummy $x $tap 0.155 $row2 0.945
        }
        buffer_bars $fingers 0.155 $row2 0.945
        buffer_track [lindex $taps 0] [lindex $taps 1] $well_y
        lappend gates $fingers
    }
    set main [lindex $gates 0]
    set replica [lindex $gates 1]
    buffer_track [lindex $drains 0] [lindex $drains end] $vss_y

    # Keep the input short, because it loads the master's hold capacitor
    buffer_via1 [lindex $main 0] $pad h
    buffer_track 0.16 [lindex $main 0] $pad
    buffer_port in 1 metal2 0 [expr {$pad - 0.15}] 0.3 [expr {$pad + 0.15}]
    buffer_via1 [lindex $replica end] $pad h
    buffer_track [lindex $replica end] [expr {$right - 0.16}] $pad
    buffer_port vref 3 metal2 [expr {$right - 0.3}] [expr {$pad - 0.15}] $right [expr {$pad + 0.15}]

    # Tracks and taps of the nfet rows
    set vdd_y [expr {$row3 + 7.5}]
    set out_y [expr {$row3 + 1.5}]
    set replica_y [expr {$row3 - 0.75}]
    set vss_y [expr {$row3 - 1.5}]
    foreach tap {0.55 6.62 14.44} height {11.0 11.0 5.5} {
        buffer_tap psubdiff psubdiffcont $tap [expr {$row3 - $height}] [expr {$row3 + $height}]
        buffer_via1 $tap $vss_y v
    }

    # nfet followers with the replica between them, dummies at the ends
    # Side gives the drain's strip, right (1) or left (-1).
    set xs {}
    for {set k 0} {$k < 5} {incr k} {lappend xs [expr {1.385 + 1.1 * $k}]}
    foreach x $xs role {d f r f d} side {1 1 -1 -1 1} {
        buffer_place $nfollow $x $row3
        switch $role {
            d {set nets [list $vss_y $vss_y]}
            f {set nets [list $out_y $vdd_y]}
            r {set nets [list $replica_y $vdd_y]}
        }
        buffer_via1 [expr {$x - 0.22 * $side}] [lindex $nets 0] v
        buffer_via1 [expr {$x + 0.22 * $side}] [lindex $nets 1] v
    }
    buffer_dummy [lindex $xs 0] 0.55 0.145 $row3 10.775
    buffer_dummy [lindex $xs end] 6.62 0.145 $row3 10.775
    set pad [expr {$row3 + 10.775}]

    # Lengthen the lone gate pads to the metal1 minimum area
    foreach x [lrange $xs 1 end-1] {
        rect metal1 [expr {$x - 0.145}] [expr {$row3 - 11.2}] [expr {$x + 0.145}] [expr {2 * $row3 - $pad + 0.115}]
    }
    foreach x [list [lindex $xs 1] [lindex $xs 3]] {
        rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.4}]
        buffer_via1 $x $pad h
    }
    buffer_track [lindex $xs 1] [lindex $xs 3] $pad
    buffer_track [expr {[lindex $xs 1] + 0.22}] 15.55 $vdd_y
    buffer_track [expr {[lindex $xs 1] - 0.22}] [expr {$right - 0.16}] $out_y
    buffer_track [expr {[lindex $xs 2] + 0.22}] [expr {$right - 0.16}] $replica_y

    # Take the replica's gate up over the main gate track
    set x [lindex $xs 2]
    set shiftr_bar [expr {$row3 + 11.45}]
    rect metal1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$shiftr_bar + 0.16}]
    buffer_via1 $x $shiftr_bar v
    buffer_track $x $x_shiftr $shiftr_bar

    # Sinks with the replica between them the same way
    set xs {}
    for {set k 0} {$k < 5} {incr k} {lappend xs [expr {7.63 + 1.45 * $k}]}
    foreach x $xs role {d s r s d} side {1 1 -1 -1 1} {
        buffer_place $sink $x $row3
        switch $role {
            d {set nets [list $vss_y $vss_y]}
            s {set nets [list $vss_y $out_y]}
            r {set nets [list $vss_y $replica_y]}
        }
        buffer_via1 [expr {$x - 0.395 * $side}] [lindex $nets 0] v
        buffer_via1 [expr {$x + 0.395 * $side}] [lindex $nets 1] v
    }
    buffer_dummy [lindex $xs 0] 6.62 0.23 $row3 5.275
    buffer_dummy [lindex $xs end] 14.44 0.23 $row3 5.275
    buffer_bars [lrange $xs 1 end-1] 0.23 $row3 5.275
    set pad [expr {$row3 + 5.275}]
    buffer_via1 [lindex $xs 3] $pad h
    buffer_track [lindex $xs 3] [expr {$right - 0.16}] $pad
    buffer_track 0.16 14.44 $vss_y

    # Gate capacitors in their own vdd well, three columns of two
    # Each row's strips and taps are joined by a metal1 bar across the gates,
    # placed clear of the port tracks that cross the block.
    set xs {18.31 23.21 28.11}
    set ys [list [expr {$row3 - 5.6}] [expr {$row3 + 5.6}]]
    rect nwell 15.2 [expr {$row3 - 11.1}] $right [expr {$row3 + 11.1}]
    foreach tap {15.55 30.87} {
        buffer_tap nsubdiff nsubdiffcont $tap [expr {$row3 - 10.9}] [expr {$row3 + 10.9}]
    }
    buffer_via1 15.55 $vdd_y v
    foreach y $ys bar [list [expr {$row3 - 3.4}] [expr {$row3 + 3.4}]] {
        foreach x $xs {buffer_place $bypass $x $y}
        buffer_bars $xs 1.98 $y 5.32
        rect metal1 15.55 [expr {$bar - 0.15}] 30.87 [expr {$bar + 0.15}]
    }
    rect metal1 [expr {[lindex $xs 0] - 1.98}] [expr {[lindex $ys 0] + 5.205}] \
        [expr {[lindex $xs end] + 1.98}] [expr {[lindex $ys 1] - 5.205}]

    # Join the capacitors to the source row, i_pfol to its lower gate bar and vdd to its track
    set x_bypass 22.3
    rect metal1 [expr {$x_bypass - 0.15}] [expr {[lindex $ys 1] + 5.205}] \
        [expr {$x_bypass + 0.15}] [expr {$row1 - 5.205}]
    rect metal1 30.755 [expr {$row3 + 10.5}] 30.985 [expr {$row1 + 2.0}]
    buffer_via1 30.87 [expr {$row1 + 2.0}] v

    # Label the ports of the nfet rows
    buffer_port out 2 metal2 [expr {$right - 0.3}] [expr {$out_y - 0.15}] $right [expr {$out_y + 0.15}]
    buffer_port replica 4 metal2 [expr {$right - 0.3}] [expr {$replica_y - 0.15}] $right [expr {$replica_y + 0.15}]
    buffer_port vservo 5 metal2 [expr {$right - 0.3}] [expr {$pad - 0.15}] $right [expr {$pad + 0.15}]
    buffer_port vss 8 metal2 0 [expr {$vss_y - 0.15}] 0.3 [expr {$vss_y + 0.15}]

    # Risers between the rows
    foreach {x y1 y2} [list \
            $x_shift [expr {$row3 + 10.775}] $shift_y \
            $x_vss [expr {$row3 + 10.6}] [expr {$row2 + 0.25}] \
            $x_shiftr $shiftr_bar $shiftr_y] {
        buffer_riser $x $y1 $y2
        buffer_via2 $x $y1
        buffer_via2 $x $y2
    }
    buffer_via2 $x_shift [expr {$row2 - 0.25}]
    buffer_via2 $x_shiftr [expr {$row2 - 0.25}]

    # Drop vss from its riser onto the middle tap
    buffer_via1 $x_vss [expr {$row3 + 9.9}] v
    rect metal2 [expr {$x_vss - 0.16}] [expr {$row3 + 9.77}] [expr {$x_vss + 0.16}] [expr {$row3 + 10.6}]

    finish buffer
}

draw_buffer

quit -noprompt
