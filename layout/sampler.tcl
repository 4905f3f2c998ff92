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

# Take metal2 at x y up to a metal4 strap that ends at end, along x or y
proc plate_tap {x y end {axis x}} {
    via2 $x $y
    box [format %.3fum [expr {$x - 0.16}]] [format %.3fum [expr {$y - 0.16}]] \
        [format %.3fum [expr {$x + 0.16}]] [format %.3fum [expr {$y + 0.16}]]
    sky130::via3_draw
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$axis eq "x"} {
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    } else {
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $end
    }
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

    # Centre a device drawn without its ring on its bounding box
    if {$llx eq ""} {
        lassign [select bbox] left bottom right top
        set llx [expr {($left - $right) / 2.0}]
        set lly [expr {($bottom - $top) / 2.0}]
    }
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
proc nfet {name type x top w l {tied_source 0} {ground 0.25}} {
    mos $name $type $x [expr {$top - $w / 2.0}] $w $l $ground $tied_source
}

# Place a pfet over the row bottom, ring tied to the vdd rail
proc pfet {name type x bottom w l rail {tied_source 0}} {
    mos $name $type $x [expr {$bottom + $w / 2.0}] $w $l $rail $tied_source
}

# Run a metal1 gate strap from y1 to y2
proc strap {x y1 y2 {half 0.145}} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a MOS by its diffusion centre, other generator settings in args
# A device with one gate contact has its cell origin 0.155 um off the
# diffusion centre, towards that contact.
proc fet {name type x y w l args} {
    set offset 0
    if {[dict exists $args topc] && ![dict get $args topc]} {set offset -0.155}
    if {[dict exists $args botc] && ![dict get $args botc]} {set offset 0.155}
    device $name $type $x [expr {$y + $offset}] w $w l $l {*}$args
}

# Lengthen a gate contact that no strap reaches to the metal1 minimum area
proc spare {x y w l type side} {
    set gate [expr {max($l / 2.0 - 0.02, 0.145)}]
    set contact [expr {[string match *pfet* $type] ? 0.205 : 0.16}]
    set inner [expr {$w / 2.0 + $contact}]
    if {$side eq "top"} {
        rect metal1 [expr {$x - $gate}] [expr {$y + $inner}] [expr {$x + $gate}] [expr {$y + $inner + 0.33}]
    } else {
        rect metal1 [expr {$x - $gate}] [expr {$y - $inner - 0.33}] [expr {$x + $gate}] [expr {$y - $inner}]
    }
}

# Place a pfet on a boosted plate in a well just around it, with its own tap
# The kit's ring is left off, because every square micron of well on the
# boosted plate adds 0.12 fF of input capacitance. The tap sits right of the
# right strip and a metal1 riser takes both up to y_riser. Returns the riser's x.
proc boost_pfet {name x y w l y_riser} {
    fet $name sky130_fd_pr__pfet_01v8 $x $y $w $l guard 0
    set strip [expr {$l / 2.0 + 0.145}]
    set diff [expr {$l / 2.0 + 0.29}]
    set tap [expr {$x + $l / 2.0 + 0.75}]

    # Draw the tap and its well
    rect nsubdiff [expr {$tap - 0.17}] [expr {$y - 0.205}] [expr {$tap + 0.17}] [expr {$y + 0.205}]
    rect nsubdiffcont [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    rect nwell [expr {$x - $diff - 0.18}] [expr {$y - max($w / 2.0, 0.205) - 0.18}] \
        [expr {$tap + 0.35}] [expr {$y + max($w / 2.0 + 0.18, 0.45)}]

    # Tie the right strip to the tap and run the riser up
    rect locali [expr {$x + $strip - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x + $strip - 0.115}] [expr {$y - 0.2}] [expr {$tap + 0.115}] [expr {$y + 0.2}]
    rect metal1 [expr {$tap - 0.115}] $y [expr {$tap + 0.115}] [expr {$y_riser + 0.18}]
    return $tap
}

# Draw an inverter, input strap on x and output on metal2 at x + 0.22
proc inverter {index x top bottom wn wp rail {tied_source 1} {ground 0.25}} {
    set yn [nfet XMN$index sky130_fd_pr__nfet_01v8 $x $top $wn 0.15 1 $ground]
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

# Draw a three-input NOR in three columns from x, and return the x of its output
# Each input comes up from a metal2 track in ys, and the output runs down on
# metal1 right of the last column to a via at y_out.
proc nor3 {names x top bottom rail ys y_out {ground 0.25}} {
    set columns [list $x [expr {$x + 2.2}] [expr {$x + 4.4}]]
    foreach column $columns name [lrange $names 0 2] y_track $ys {
        set yn [nfet $name sky130_fd_pr__nfet_01v8 $column $top 0.42 0.15 1 $ground]
        strap $column [expr {$top + 0.16}] [expr {$bottom - 0.205}]
        via1 $column $y_track
        strap $column $y_track [expr {$top - 0.8}]
        via1 [expr {$column + 0.22}] $yn
    }
    foreach column $columns name [lrange $names 3 5] tied {1 0 0} {
        set yp [pfet $name sky130_fd_pr__pfet_01v8 $column $bottom 1.26 0.15 $rail $tied]
    }
    lassign $columns x1 x2 x3
    wire metal2 [expr {$x1 + 0.22}] $yn [expr {$x3 + 0.22}] $yn

    # Chain the pfets from the vdd rail
    foreach {from to} [list $x1 $x2 $x2 $x3] {
        via1 [expr {$from + 0.22}] $yp
        via1 [expr {$to - 0.22}] $yp
        wire metal2 [expr {$from + 0.22}] $yp [expr {$to - 0.22}] $yp
    }

    # Join the output strips and take the output down
    set x_out [expr {$x3 + 0.7}]
    wire metal1 [expr {$x3 + 0.22}] $yn $x_out $yn
    wire metal1 [expr {$x3 + 0.22}] $yp $x_out $yp
    wire metal1 $x_out $y_out $x_out $yp
    via1 $x_out $y_out
    return $x_out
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

# Draw one bootstrapped mux switch on a row pair dy above the vss rail
# Side names its devices (in or cal) and letter its phase logic (A or B). The
# caller draws the select and hold_request tracks up to the first NOR, and
# this switch's late NOR takes them on from there. The switch is w_switch wide,
# its diffusion hanging from the nfet row's top.
proc mux_switch {side letter dy x_switch y_select y_request w_switch} {
    set ntop [expr {$dy + 6.985}]
    set pbottom [expr {$dy + 11.1}]
    set vdd_rail [expr {$dy + 14.75}]
    set yn [expr {$ntop - 0.5}]
    set yp [expr {$pbottom + 1.0}]
    set y_small [expr {$pbottom + 0.21}]
    set y_pad [expr {$ntop - 1.385}]
    set ground [expr {$dy + 0.25}]
    set y_track [expr {$dy + 2.4}]
    set y_hold [expr {$dy + 3.0}]
    set y_bottom [expr {$dy + 4.2}]
    set y_low [expr {$dy + 8.2}]
    set y_gate [expr {$dy + 9.0}]
    set y_jog [expr {$dy + 9.3}]
    set y_top [expr {$dy + 13.6}]
    set y_control [expr {$dy + 14.1}]
    set x_cascode [expr {$x_switch - 8.72}]
    set x_bottom [expr {$x_switch - 6.52}]
    set x_link [expr {$x_switch - 4.32}]
    set x_source [expr {$x_switch - 2.2}]
    set x_charger [expr {$x_switch - 7.4}]
    set x_turnoff [expr {$x_switch - 3.6}]
    set x_late 13.8
    set y_late [expr {$dy + 1.8}]
    rect metal1 0.6 [expr {$vdd_rail - 0.25}] [expr {$x_cascode + 0.3}] [expr {$vdd_rail + 0.25}]
    rect nwell 0.945 [expr {$pbottom - 1.095}] [expr {$x_late + 5.455}] [expr {$pbottom + 3.095}]

    # Take the track phase from a NOR of the select and hold_request
    nfet XMN${letter}1 sky130_fd_pr__nfet_01v8 4.2 $ntop 1 0.15 1 $ground
    nfet XMN${letter}2 sky130_fd_pr__nfet_01v8 6.4 $ntop 1 0.15 1 $ground
    pfet XMP${letter}1 sky130_fd_pr__pfet_01v8 4.2 $pbottom 2 0.15 $vdd_rail 1
    pfet XMP${letter}2 sky130_fd_pr__pfet_01v8 6.4 $pbottom 2 0.15 $vdd_rail
    strap 4.2 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
    strap 6.4 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
    foreach x {4.42 6.62} {
        via1 $x $yn
    }
    foreach x {4.42 6.18 6.62} {
        via1 $x $yp
    }
    wire metal2 4.42 $yn 6.62 $yn
    wire metal2 4.42 $yp 6.18 $yp
    wire metal2 6.62 $yn 6.62 $yp

    # Invert track into hold, and hold into gate_low
    inverter ${letter}3 8.6 $ntop $pbottom 1 2 $vdd_rail 1 $ground
    jog 6.4 $y_jog
    wire metal1 7.1 $y_jog 8.6 $y_jog
    nfet XM${side}GN sky130_fd_pr__nfet_01v8 11.1 $ntop 1 0.15 1 $ground
    set y_keeper [pfet XM${side}GK sky130_fd_pr__pfet_01v8 11.1 $pbottom 0.42 1 $vdd_rail 1]
    strap 11.1 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
    jog 8.6 $y_jog
    wire metal1 9.3 $y_jog 11.1 $y_jog
    via1 11.32 $yn
    via1 11.745 $y_keeper
    wire metal2 11.32 $y_bottom 11.32 $y_low
    wire metal2 11.745 $y_keeper 11.745 $y_low

    # Load gate_low with a gate capacitor under the pull-down, both strips on vss
    # Its left ring side lies under the pull-down's ring tie.
    set x_load 11.325
    set y_load [expr {$dy + 2.795}]
    fet XM${side}GC2 sky130_fd_pr__nfet_01v8 $x_load $y_load 2 0.6 viagl 100 viagr 100
    rect metal1 [expr {$x_load - 1.13}] $ground [expr {$x_load - 0.9}] $y_load
    rect metal1 [expr {$x_load - 1.13}] [expr {$y_load - 0.2}] [expr {$x_load - 0.33}] [expr {$y_load + 0.2}]
    rect metal1 [expr {$x_load + 0.33}] [expr {$y_load - 0.2}] [expr {$x_load + 1.13}] [expr {$y_load + 0.2}]
    spare $x_load $y_load 2 0.6 nfet bottom
    via1 11.32 $y_bottom

    # Take the late track phase from a NOR of the select, hold_request and hold
    set x_out [nor3 [list XM${side}L1 XM${side}L2 XM${side}L3 XM${side}L4 XM${side}L5 XM${side}L6] \
        $x_late $ntop $pbottom $vdd_rail [list $y_select $y_request $y_hold] $y_late $ground]
    wire metal2 4.2 $y_select $x_late $y_select
    wire metal2 6.4 $y_request [expr {$x_late + 2.2}] $y_request

    # Place the cascode onto the boosted gate, its own gate on vdd
    nfet XM${side}GC sky130_fd_pr__nfet_01v8 $x_cascode $ntop 1 0.15 0 $ground
    strap $x_cascode [expr {$ntop + 0.16}] $vdd_rail
    via1 [expr {$x_cascode - 0.22}] [expr {$yn - 0.2}]
    via1 [expr {$x_cascode + 0.22}] [expr {$yn + 0.2}]
    wire metal2 [expr {$x_cascode - 0.22}] [expr {$yn - 0.2}] [expr {$x_cascode - 0.22}] $y_low
    wire metal2 11.32 $y_low [expr {$x_cascode - 0.22}] $y_low
    wire metal2 [expr {$x_cascode + 0.22}] [expr {$yn + 0.2}] [expr {$x_cascode + 0.22}] $y_gate

    # Place the bottom plate switches, to vss in hold and to the source in track
    # XM*X1 has no upper gate contact, so that control leaves its strip straight up.
    nfet XM${side}B sky130_fd_pr__nfet_01v8 $x_bottom $ntop 1 0.15 1 $ground
    spare $x_bottom $yn 1 0.15 nfet top
    set y_link [expr {$ntop - 0.21}]
    fet XM${side}X1 sky130_fd_pr__nfet_01v8 $x_link $y_link 0.42 0.15 viagl 100 topc 0
    rect metal1 [expr {$x_link - 0.905}] $ground [expr {$x_link - 0.675}] [expr {$y_link - 0.155}]
    rect metal1 [expr {$x_link - 0.145}] [expr {$y_link - 0.705}] [expr {$x_link + 0.145}] [expr {$y_link - 0.37}]
    nfet XM${side}S sky130_fd_pr__nfet_01v8_lvt $x_source $ntop 1 0.15 0 $ground
    foreach x [list [expr {$x_bottom + 0.22}] [expr {$x_link - 0.22}] [expr {$x_source - 0.22}]] \
            y [list [expr {$yn - 0.185}] $y_link [expr {$yn - 0.185}]] {
        via1 $x $y
        wire metal2 $x $y $x $y_bottom
    }
    wire metal2 [expr {$x_bottom + 0.22}] $y_bottom [expr {$x_source - 0.22}] $y_bottom

    # Place XM*SL under XM*S, the two sharing a ring side, its gate on the late track
    # Its ring is tied through XM*S's, as its own ring contacts would crowd theirs.
    set y_under [expr {$ntop - 3.07}]
    fet XM${side}SL sky130_fd_pr__nfet_01v8_lvt $x_source $y_under 1 0.15
    spare $x_source $y_under 1 0.15 nfet top
    via1 [expr {$x_source - 0.22}] $y_under
    wire metal2 $x_out $y_late $x_source $y_late
    via1 $x_source $y_late
    strap $x_source $y_late [expr {$y_under - 0.7}]

    # Place the switch with its ring tied on the right, and join its source to XM*S and XM*SL
    set y_switch [expr {$ntop - $w_switch / 2.0}]
    fet XM${side}SW sky130_fd_pr__nfet_01v8_lvt $x_switch $y_switch $w_switch 0.15 viagr 100 botc 0
    rect metal1 [expr {$x_switch + 0.675}] $ground [expr {$x_switch + 0.905}] [expr {$ntop - $w_switch - 0.3}]
    foreach y [list [expr {$yn - 0.185}] $y_under] {
        wire metal1 [expr {$x_source + 0.22}] $y [expr {$x_switch - 0.22}] $y
    }
    via1 [expr {$x_switch + 0.22}] [expr {$dy + 4.5}]
    wire metal2 [expr {$x_switch + 0.22}] [expr {$dy + 4.5}] [expr {$x_switch + 2.0}] [expr {$dy + 4.5}]

    # Place the chargers, each pfet in a small well on the boosted plate
    # The charger's source is on vdd, taken from the cascode's gate strap.
    set x_top_charger [boost_pfet XM${side}T $x_charger $yp 2 0.5 $y_top]
    spare $x_charger $yp 2 0.5 pfet top
    set x_top_turnoff [boost_pfet XM${side}X2 $x_turnoff $y_small 0.42 0.5 $y_top]
    spare $x_turnoff $y_small 0.42 0.5 pfet top
    set x_top_gate [boost_pfet XM${side}G $x_switch $yp 2 0.15 $y_top]
    spare $x_switch $yp 2 0.15 pfet bottom
    wire metal1 $x_cascode $yp [expr {$x_charger - 0.395}] $yp

    # Run the gate along metal2
    foreach x [list $x_charger $x_turnoff] {
        strap $x [expr {$y_gate - 0.18}] [expr {$pbottom - 0.3}]
    }
    foreach x [list $x_source $x_switch] {
        strap $x [expr {$ntop + 0.16}] [expr {$y_gate + 0.18}]
    }
    foreach x [list $x_charger $x_turnoff $x_source $x_switch] {
        via1 $x $y_gate
    }
    via1 [expr {$x_switch - 0.22}] [expr {$pbottom + 0.3}]
    wire metal2 [expr {$x_switch - 0.22}] [expr {$pbottom + 0.3}] [expr {$x_switch - 0.22}] $y_gate
    wire metal2 [expr {$x_cascode + 0.22}] $y_gate [expr {$x_switch - 0.22}] $y_gate

    # Run control up from XM*X1 to XM*X2 and over to the XM*G gate
    strap [expr {$x_switch - 4.1}] [expr {$y_link - 0.21}] [expr {$y_control + 0.13}] 0.115
    wire metal1 [expr {$x_switch - 4.1}] $y_control $x_switch $y_control
    strap $x_switch [expr {$pbottom + 2.3}] [expr {$y_control + 0.13}]

    # Join the chargers' risers on metal2 and take the top plate over the output
    foreach x [list $x_top_charger $x_top_turnoff $x_top_gate] {
        via1 $x $y_top
    }
    wire metal2 $x_top_charger $y_top [expr {$x_switch + 1.3}] $y_top
    # The capacitor's lower left corner stays where the bottom plate's strip meets it.
    set y_capacitor [expr {$dy + 5.9}]
    device XC${side}B sky130_fd_pr__cap_mim_m3_1 [expr {$x_switch + 7.5}] $y_capacitor w 8 l 8
    plate_tap [expr {$x_switch + 1.3}] $y_top [expr {$x_switch + 4.0}]
    rect metal4 [expr {$x_switch + 3.6}] [expr {$y_capacitor + 3.6}] [expr {$x_switch + 4.0}] [expr {$y_top + 0.2}]

    # Take the bottom plate on metal3 under the switch
    wire metal2 [expr {$x_source - 0.22}] $y_bottom [expr {$x_source - 0.22}] [expr {$dy + 2.6}]
    via2 [expr {$x_source - 0.22}] [expr {$dy + 2.6}]
    rect metal3 [expr {$x_source - 0.42}] [expr {$dy + 2.4}] [expr {$x_switch + 2.8}] [expr {$dy + 2.8}]

    # Take track and hold to the bottom plate switches
    wire metal2 6.62 $yn 6.62 $y_track
    wire metal2 6.62 $y_track $x_link $y_track
    wire metal2 8.82 $yn 8.82 $y_hold
    wire metal2 8.82 $y_hold $x_bottom $y_hold
    via1 $x_link $y_track
    strap $x_link $y_track [expr {$y_link - 0.575}]
    via1 $x_bottom $y_hold
    strap $x_bottom $y_hold $y_pad
}

# Calibration mux
load calmux -force
set switch_x 29.2
set lift 16.0
set width [expr {$switch_x + 50.2}]
rect metal1 0 0 $width 0.5
rect metal1 0 $lift [expr {$switch_x + 1.2}] [expr {$lift + 0.5}]
rect metal1 0.07 0.25 0.3 [expr {$lift + 0.25}]

# Draw the switch of in below and the switch of vcal above
mux_switch in A 0 $switch_x 1.8 1.2 6
mux_switch cal B $lift $switch_x [expr {$lift + 1.2}] [expr {$lift + 1.8}] 4.5

# Join the vdd rails on metal3 at the left edge
foreach y [list 14.75 [expr {$lift + 14.75}]] {
    via1 1.4 $y
    via2 1.4 $y
}
rect metal3 1.2 14.5 1.6 [expr {$lift + 15.0}]

# Invert cal into cal_b for the vcal switch's NOR
inverter 1 2.0 6.985 11.1 1 2 14.75
wire metal2 2.22 12.1 2.22 [expr {$lift + 1.2}]

# Feed the NOR gates: cal and hold_request below, cal_b and hold_request above
wire metal2 0.3 1.2 6.4 1.2
wire metal2 1.0 1.8 4.2 1.8
wire metal2 0.6 1.2 0.6 [expr {$lift + 1.8}]
wire metal2 2.22 [expr {$lift + 1.2}] 4.2 [expr {$lift + 1.2}]
wire metal2 0.6 [expr {$lift + 1.8}] 6.4 [expr {$lift + 1.8}]
foreach x {6.4 2.0 4.2 4.2 6.4} y_track [list 1.2 1.8 1.8 [expr {$lift + 1.2}] [expr {$lift + 1.8}]] {
    via1 $x $y_track
    strap $x $y_track [expr {$y_track > $lift ? $lift + 5.6 : 5.6}]
}

# Join the outputs between the switches and their capacitors
wire metal2 [expr {$switch_x + 2.0}] 4.5 [expr {$switch_x + 2.0}] [expr {$lift + 4.5}]

# Decoupling units, bottom plates merged on metal3
set left [expr {$switch_x + 23.4}]
set right [expr {$left + 17.86}]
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

# Run vcal between the switches to the top plates
set y_vcal [expr {$lift - 0.5}]
set x_vcal [expr {$switch_x + 13.0}]
via1 [expr {$switch_x - 0.22}] [expr {$lift + 2.7}]
wire metal2 [expr {$switch_x - 0.22}] [expr {$lift + 2.7}] [expr {$switch_x - 0.22}] $y_vcal
via1 [expr {$switch_x - 0.22}] $y_vcal
wire metal1 [expr {$switch_x - 0.22}] $y_vcal $x_vcal $y_vcal
via1 $x_vcal $y_vcal
plate_tap $x_vcal $y_vcal [expr {$left - 8.0}]

# Label the ports
pin in metal1 [expr {$switch_x - 1.1}] 6.3
pin vcal metal1 [expr {$switch_x + 7.5}] $y_vcal
pin cal metal2 1.1 1.8
pin hold_request metal2 0.4 1.2
pin out metal2 [expr {$switch_x + 2.0}] 10.0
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
set vdd_rail 14.75
set x_late 17.8
set switch_x 33.7
set boost_x [expr {$switch_x - 8.98}]
set width [expr {$switch_x + 11.9}]
rect metal1 0 0 $width 0.5
rect metal1 0.6 14.5 [expr {$boost_x + 0.55}] 15.0
rect nwell 0.945 10.005 [expr {$x_late + 5.455}] 14.195

# Take track from a NOR of strobe and hold_request
set yn [nfet XMNA sky130_fd_pr__nfet_01v8 2.0 $ntop 1 0.15 1]
nfet XMNB sky130_fd_pr__nfet_01v8 4.2 $ntop 1 0.15 1
set yp [pfet XMPA sky130_fd_pr__pfet_01v8 2.0 $pbottom 2 0.15 $vdd_rail 1]
pfet XMPB sky130_fd_pr__pfet_01v8 4.2 $pbottom 2 0.15 $vdd_rail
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

# Invert track into hold, and hold into dummy_gate
inverter I 6.4 $ntop $pbottom 1 2 $vdd_rail
inverter 3 8.6 $ntop $pbottom 1 2 $vdd_rail
jog 4.2 9.3
wire metal1 4.9 9.3 6.4 9.3
jog 6.4 9.3
wire metal1 7.1 9.3 11.1 9.3

# Pull gate_low down from hold, against the keeper, one gate strap for both
nfet XMGS sky130_fd_pr__nfet_01v8 11.1 $ntop 4 0.15 1
set y_keeper [pfet XMGK sky130_fd_pr__pfet_01v8 11.1 $pbottom 0.42 1 $vdd_rail 1]
strap 11.1 [expr {$ntop + 0.16}] [expr {$pbottom - 0.205}]
via1 11.32 $yn
wire metal2 11.32 $yn 11.32 8.2
via1 11.745 $y_keeper
wire metal2 11.745 $y_keeper 11.745 8.2

# Place the quiet node's resistor, its gate tied down to the vss rail
set x_quiet 14.7
set y_quiet [pfet XMQR sky130_fd_pr__pfet_01v8 $x_quiet $pbottom 0.42 2 $vdd_rail 1]
strap $x_quiet 0.25 [expr {$pbottom - 0.3}]
via1 [expr {$x_quiet + 1.145}] $y_quiet

# Take late from a NOR of strobe, hold_request and hold
set x_out [nor3 {XMNL1 XMNL2 XMNL3 XMPL1 XMPL2 XMPL3} $x_late $ntop $pbottom $vdd_rail {1.2 1.8 3.0} 1.8]

# Place the quiet capacitors in two rows of two above the logic
# One bar across each row joins every strip to the rings, and the left
# rings run down the block's edge to the vss rail.
set quiet_xs {3.9 11.9}
set quiet_ys {18.67 25.87}
foreach y $quiet_ys row {0 1} {
    foreach x $quiet_xs column {1 2} {
        fet XMQC[expr {2 * $row + $column}] sky130_fd_pr__nfet_01v8 $x $y 5 6 viagl 100
    }
    rect metal1 0.07 [expr {$y - 0.2}] 15.16 [expr {$y + 0.2}]
}
rect metal1 0.07 0.25 0.3 [lindex $quiet_ys 1]
foreach x $quiet_xs {
    strap $x 21.33 23.21
}
wire metal1 3.9 22.27 11.9 22.27

# Run quiet from the capacitors over the vdd rail to the resistor and the boost charger
set x_drain [expr {$x_quiet + 1.145}]
set x_feed [expr {$switch_x - 7.795}]
via1 14.0 15.9
wire metal2 14.0 15.9 $x_feed 15.9
wire metal2 $x_drain 15.9 $x_drain $y_quiet
wire metal2 $x_feed 15.9 $x_feed $y_quiet

# Place the cascode onto the boosted gate, two fingers that share their drain on gate
# The generator gives the fingers' gate contacts alternately below and above
# at this length, so a poly bar joins the left finger to the right one's upper
# contact and the vdd strap. The lone lower contact gets the metal1 minimum area.
set y_cascode [expr {$ntop - 1.0}]
device XMGC sky130_fd_pr__nfet_01v8 $boost_x $y_cascode w 2 l 0.15 nf 2 viagl 100
rect poly [expr {$boost_x - 0.315}] [expr {$ntop + 0.11}] [expr {$boost_x + 0.2}] [expr {$ntop + 0.28}]
rect metal1 [expr {$boost_x - 0.385}] [expr {$ntop - 2.49}] [expr {$boost_x - 0.095}] [expr {$ntop - 2.16}]
rect metal1 [expr {$boost_x - 1.165}] 0.25 [expr {$boost_x - 0.935}] $y_cascode
strap [expr {$boost_x + 0.24}] [expr {$ntop + 0.16}] $vdd_rail

# Join the outer strips below the drain's via and take them to gate_low
foreach x [list [expr {$boost_x - 0.48}] [expr {$boost_x + 0.48}]] {
    via1 $x 5.3
}
wire metal2 [expr {$boost_x - 0.48}] 5.3 [expr {$boost_x + 0.48}] 5.3
wire metal2 [expr {$boost_x - 0.48}] 5.3 [expr {$boost_x - 0.48}] 8.2
wire metal2 11.32 8.2 [expr {$boost_x - 0.48}] 8.2
via1 $boost_x 6.6
wire metal2 $boost_x 6.6 $boost_x 9.0

# Place the bottom plate switches, to vss in hold and to sample in track
# XMX1 has no upper gate contact, so that control leaves its strip straight up.
# XMSL, the plate's only tie to sample, takes its gate from the late track below.
set x_bottom [expr {$switch_x - 6.52}]
set x_link [expr {$switch_x - 4.32}]
set x_source [expr {$switch_x - 2.2}]
nfet XMB sky130_fd_pr__nfet_01v8 $x_bottom $ntop 1 0.15 1
spare $x_bottom $yn 1 0.15 nfet top
set link_w 1
set y_link [expr {$ntop - $link_w / 2.0}]
fet XMX1 sky130_fd_pr__nfet_01v8_lvt $x_link $y_link $link_w 0.15 viagl 100 topc 0
rect metal1 [expr {$x_link - 0.905}] 0.25 [expr {$x_link - 0.675}] [expr {$y_link - 0.155}]
set link_contact [expr {$y_link - $link_w / 2.0 - 0.16}]
rect metal1 [expr {$x_link - 0.145}] [expr {$link_contact - 0.33}] [expr {$x_link + 0.145}] $link_contact
nfet XMSL sky130_fd_pr__nfet_01v8_lvt $x_source $ntop 1 0.15
spare $x_source $yn 1 0.15 nfet top
foreach x [list [expr {$x_bottom + 0.22}] [expr {$x_link - 0.22}] [expr {$x_source - 0.22}]] y [list 6.3 $y_link 6.3] {
    via1 $x $y
    wire metal2 $x $y $x 4.2
}
wire metal2 [expr {$x_bottom + 0.22}] 4.2 [expr {$x_source - 0.22}] 4.2
wire metal2 $x_out 1.8 $x_source 1.8
via1 $x_source 1.8
strap $x_source 1.8 5.6

# Sampling switch, li1 strips only over its contacts
# The contacts cover half the width, since each percent of cover adds about
# 3 aF between sample and held.
set switch_w 5
set switch_y [expr {$ntop - $switch_w / 2.0}]
set cover 50
fet XMSW sky130_fd_pr__nfet_01v8_lvt $switch_x $switch_y $switch_w 0.15 \
    botc 0 viasrc 0 viadrn 0 diffcov $cover viagb 100

# Find the strip ends
# The generator spreads the contacts over cover % of the width less its two
# 0.06 um surrounds, and li1 reaches 0.08 um beyond the end contacts.
set half_strip [expr {($switch_w - 0.12) * $cover / 200.0 + 0.08}]
set top_feed [expr {$switch_y + $half_strip - 0.085}]
set bottom_feed [expr {$switch_y - $half_strip + 0.085}]

# Tie the ring below, clear of the feeds, and run vss up the gate
# The vss strap over the gate keeps the feeds of sample and held from facing
# each other across the switch.
set ring_bottom [expr {$switch_y - $switch_w / 2.0 - 0.36}]
rect metal1 [expr {$switch_x - 0.2}] 0.25 [expr {$switch_x + 0.2}] $ring_bottom
rect metal1 [expr {$switch_x - 0.07}] [expr {$ring_bottom - 0.04}] [expr {$switch_x + 0.07}] [expr {$top_feed + 0.3}]

# Feed both ends of each strip, sample from the left and held from the right
set sample_x [expr {$switch_x - 1.05}]
set held_x [expr {$switch_x + 0.95}]
set y [expr {$ntop - 1.25}]
foreach y_feed [list $top_feed $bottom_feed] {
    switch_feed $switch_x $y_feed -1 $sample_x
    switch_feed $switch_x $y_feed 1 $held_x
}
wire metal1 $sample_x $bottom_feed $sample_x [expr {max($top_feed, 6.15)}]
wire metal1 $held_x $bottom_feed $held_x [expr {max($top_feed, $y)}]
via1 $sample_x $switch_y
wire metal1 [expr {$x_source + 0.22}] 6.15 $sample_x 6.15

# Place the dummy on the hold node, both strips up to a metal2 pad
set x_dummy [expr {$switch_x + 2.2}]
set y_dummy [expr {$ntop - 0.25}]
nfet XMDUM sky130_fd_pr__nfet_01v8_lvt $x_dummy $ntop 0.5 0.15
spare $x_dummy $y_dummy 0.5 0.15 nfet top
foreach x [list $held_x [expr {$x_dummy - 0.22}] [expr {$x_dummy + 0.22}]] y_via [list $y $y_dummy $y_dummy] {
    via1 $x $y_via
}
rect metal2 [expr {$x_dummy - 0.35}] [expr {$y_dummy - 0.18}] [expr {$x_dummy + 0.35}] [expr {$y_dummy + 0.18}]
wire metal2 $held_x $y [expr {$x_dummy - 0.3}] $y
wire metal2 [expr {$x_dummy - 0.3}] $y [expr {$x_dummy - 0.3}] $y_dummy
wire metal2 [expr {$x_dummy + 0.22}] $y_dummy [expr {$switch_x + 3.4}] $y_dummy

# Place the chargers, each pfet in a small well on top
set x_charger [expr {$switch_x - 7.4}]
set x_turnoff [expr {$switch_x - 3.6}]
set y_charger [expr {$pbottom + 0.25}]
set y_small [expr {$pbottom + 0.21}]
set y_gate_pfet [expr {$pbottom + 1.5}]
set x_top_charger [boost_pfet XMT $x_charger $y_charger 0.5 0.5 13.6]
spare $x_charger $y_charger 0.5 0.5 pfet top
set x_top_turnoff [boost_pfet XMX2 $x_turnoff $y_small 0.42 0.5 13.6]
spare $x_turnoff $y_small 0.42 0.5 pfet top
set x_top_gate [boost_pfet XMPG $switch_x $y_gate_pfet 1 0.15 13.6]
spare $switch_x $y_gate_pfet 1 0.15 pfet bottom
via1 $x_feed $y_quiet

# Run gate along metal2 at 9.0, clear of held
foreach x [list $x_charger $x_turnoff] {
    strap $x 8.82 [expr {$pbottom - 0.3}] 0.145
}
strap $switch_x [expr {$ntop + 0.16}] 9.18
foreach x [list $x_charger $x_turnoff $switch_x] {
    via1 $x 9.0
}
via1 [expr {$switch_x - 0.22}] $y_gate_pfet
wire metal2 [expr {$switch_x - 0.22}] $y_gate_pfet [expr {$switch_x - 0.22}] 9.0
wire metal2 $boost_x 9.0 [expr {$switch_x - 0.22}] 9.0

# Run control up from XMX1 to XMX2 and over to the XMPG gate
strap [expr {$switch_x - 4.1}] [expr {$y_link - 0.3}] 14.23 0.115
wire metal1 [expr {$switch_x - 4.1}] 14.1 $switch_x 14.1
strap $switch_x 13.4 14.23

# Join the chargers' risers on metal2 and take top up to the capacitor
foreach x [list $x_top_charger $x_top_turnoff $x_top_gate] {
    via1 $x 13.6
}
wire metal2 $x_top_charger 13.6 $x_top_gate 13.6
plate_tap [expr {$switch_x - 1.4}] 13.6 16.0 y

# Place the boost capacitor above the chargers, its bottom plate down to the bottom bus
# Its left edge stays right of the quiet track at 15.9, which its bottom plate
# would otherwise cover.
device XCB sky130_fd_pr__cap_mim_m3_1 [expr {$switch_x - 1.47}] 20.5 w 10 l 10
via2 [expr {$switch_x - 5.4}] 4.2
rect metal3 [expr {$switch_x - 5.6}] 4.0 [expr {$switch_x - 5.2}] 15.4

# Route the logic to the bottom tracks
# dummy_gate 3.6, hold 3.0, track 2.4, hold_request and late 1.8, strobe 1.2.
# Past the bottom plate switches dummy_gate drops to 1.2 on metal1, under the
# late track and well below the feeds of the sampling switch.
wire metal2 8.82 $yn 8.82 3.6
wire metal2 6.62 $yn 6.62 3.0
wire metal2 4.42 $yn 4.42 2.4
wire metal2 8.82 3.6 $x_turnoff 3.6
wire metal1 $x_turnoff 3.6 $x_turnoff 1.2
wire metal2 $x_turnoff 1.2 $x_dummy 1.2
wire metal2 6.62 3.0 $x_bottom 3.0
wire metal2 4.42 2.4 $x_link 2.4
wire metal2 0.3 1.8 [expr {$x_late + 2.2}] 1.8
wire metal2 0.3 1.2 $x_late 1.2
foreach x [list $x_dummy $x_turnoff $x_turnoff $x_bottom $x_link 4.2 2.0] \
        y_track {1.2 1.2 3.6 3.0 2.4 1.8 1.2} {
    via1 $x $y_track
}
foreach x [list $x_bottom 4.2 2.0] y_track {3.0 1.8 1.2} {
    strap $x $y_track 5.6
}
strap $x_dummy 1.2 6.1
strap $x_link 2.4 [expr {$link_contact - 0.2}]

# Hold capacitor, top plate on held
device XCH sky130_fd_pr__cap_mim_m3_1 [expr {$switch_x + 8.25}] $y_dummy w 5 l 5
plate_tap [expr {$switch_x + 3.4}] $y_dummy [expr {$switch_x + 5.7}]
plate_ground [expr {$switch_x + 8.25}] [expr {$y_dummy - 2.7}]

# Label the ports
pin sample metal2 $sample_x $switch_y
pin held metal2 [expr {$switch_x + 2.9}] $y_dummy
pin strobe metal2 0.5 1.2
pin hold_request metal2 0.5 1.8
pin vdd metal1 1.0 14.75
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
