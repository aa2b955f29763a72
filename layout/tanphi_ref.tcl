# FLOOR PLAN
# The PMOS block (mirror and OTA load) sits on top in one n-well, the OTA pair below it, then a band with the
# tail mirror and the start-up, and at the bottom the resistor strips with the PNPs on their left. Nets that
# join blocks run on metal3: the collectors on the left, and the da, t and vgp spines through the middle.
set row_pitch 3.6          ;# PMOS rows, each with its n-tap rail below
set pair_pitch 12.2
set strip_pitch 1.89
set pnp_step 6.44

set y_band 55.0
set y_pair [expr {$y_band + 9.0}]
set y_pmos 86.0
set y_strip 2.5
set x_pnp -90.1

# Collectors, innermost first. The tracks of every PMOS row run left to them.
set collector_x {a -86.0 b -86.8 p1 -87.6 p2 -88.4 pi -89.2 pq -90.0 iout_i -90.8 iout_q -91.6}
set vdd_x -84.3            ;# VDD riser to the start-up pull-up
set da_x -8.145
set t_x 0.0
set vgp_x 8.145
set kick_x -48.645

# Strip lengths. R1A and R1B are eleven strips in series, and their schematic lengths hold the ten inner
# contact pairs.
set length_r1a 130.37
set length_r1b 127.8
set length_r0 131.61

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Horizontal and vertical wires by centre line and width
proc hwire {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc htap {type x0 x1 y {inset 0.1}} { tap $type $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}] $inset }
proc vtap {type x y0 y1 {inset 0.1}} { tap $type [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1 $inset }

proc name_net {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# DEVICE GEOMETRY
# Offsets of the kit's MOS generator with a top gate contact only: diffusion and source/drain contact metal
# (diff), gate contact metal (gate), relative to the cell origin. Contacts sit at (k - nf/2) (l + 0.29).
proc geometry {kind w} {
    set h [expr {$w / 2.0}]
    if {$kind eq "p"} {
        return [dict create diff_lo [expr {-$h - 0.18}] diff_hi [expr {$h - 0.18}] \
            gate_lo [expr {$h + 0.025}] gate_hi [expr {$h + 0.255}]]
    }
    return [dict create diff_lo [expr {-$h - 0.155}] diff_hi [expr {$h - 0.155}] \
        gate_lo [expr {$h + 0.005}] gate_hi [expr {$h + 0.235}]]
}

proc contact_x {x nf l k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}] }
proc gate_x {x nf l j} { return [expr {$x + ($j - 0.5 - $nf / 2.0) * ($l + 0.29)}] }

proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0
}

# Source/drain contact metal of one column, stretched to y0 and y1
proc column {x y0 y1} { rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1 }

# DEVICE CELLS
file mkdir build
proc generate {cell device parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}
generate tanphi_ref_mirror sky130_fd_pr__pfet_01v8_lvt {w 2 l 16 nf 10 guard 0 topc 1 botc 0}
generate tanphi_ref_load sky130_fd_pr__pfet_01v8_lvt {w 1 l 16 nf 10 guard 0 topc 1 botc 0}
generate tanphi_ref_pair sky130_fd_pr__nfet_01v8_lvt {w 10 l 16 nf 8 guard 0 topc 1 botc 0}
generate tanphi_ref_pair_dummy sky130_fd_pr__nfet_01v8_lvt {w 10 l 16 nf 1 guard 0 topc 1 botc 0}
generate tanphi_ref_tail sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 4 guard 0 topc 1 botc 0}
generate tanphi_ref_limit sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 8 guard 0 topc 1 botc 0}
generate tanphi_ref_sense sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
generate tanphi_ref_kick sky130_fd_pr__nfet_01v8 {w 0.42 l 2 nf 1 guard 0 topc 1 botc 0}
generate tanphi_ref_pullup sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 3 guard 0 topc 1 botc 0}
generate tanphi_ref_r1a sky130_fd_pr__res_high_po_1p41 [list l $length_r1a nx 1 guard 0]
generate tanphi_ref_r1b sky130_fd_pr__res_high_po_1p41 [list l $length_r1b nx 1 guard 0]
generate tanphi_ref_r0 sky130_fd_pr__res_high_po_1p41 [list l $length_r0 nx 1 guard 0]

load tanphi_ref -silent
snap internal
set listing [open build/tanphi_ref.placement w]
puts $listing "# block device role x_um y_um"
proc record {block device role x y} {
    global listing
    puts $listing [format "%s %s %s %.3f %.3f" $block $device $role $x $y]
}

# PMOS BLOCK
# Rows of ten 2/16 fingers: a VDD-tied dummy gate at each end and two units of one group on each side, each
# pair of units sharing its output contact: VDD B p A out A p B VDD. The fourteen unit rows are point-
# symmetric about the block's centre, so every group sits on it. Rows of 1/16 fingers below carry the OTA load.
set mirror_rows {
    {P1 P2} {P2 P1} {PI PQ} {P1 P2} {P2 P1} {PQ PI} {P1 P2}
    {P2 P1} {PI PQ} {P1 P2} {P2 P1} {PQ PI} {P1 P2} {P2 P1}
}
set group_nets {P1 {p1 a MP1} P2 {p2 b MP2} PI {pi iout_i MPI} PQ {pq iout_q MPQ}}
set rows [list {load dummy} {load {A A B B A A B B}} {load {B B A A B B A A}} {mirror dummy}]
foreach pair $mirror_rows { lappend rows [list mirror $pair] }
lappend rows {mirror dummy}

set pmos_left -83.5
set pmos_right 83.5
set row_y {}
set rail_y {}
set tracks {}                  ;# net, y, x of its vias
set nf 10

proc add_via {net y x} {
    global tracks
    dict lappend tracks [list $net $y] $x
}

for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] kind pattern
    set y [expr {$y_pmos + $r * $row_pitch}]
    lappend row_y $y
    set w [expr {$kind eq "load" ? 1 : 2}]
    set g [geometry p $w]
    set diff_lo [expr {$y + [dict get $g diff_lo]}]
    set diff_hi [expr {$y + [dict get $g diff_hi]}]
    set gate_lo [expr {$y + [dict get $g gate_lo]}]
    set gate_hi [expr {$y + [dict get $g gate_hi]}]
    set gate_y [expr {($gate_lo + $gate_hi) / 2.0}]
    place tanphi_ref_$kind 0 $y

    # n-tap rail below the row, VDD on metal1
    set rail [expr {$diff_lo - 0.475}]
    lappend rail_y $rail
    htap nsd $pmos_left $pmos_right $rail

    # Nets of the contacts c0 to c10 and of the strip over the eight inner gates, names of those gates
    set contacts [lrepeat 11 VDD]
    set strip_net VDD
    set names [lrepeat 8 DUMMY]
    if {$kind eq "load" && $pattern ne "dummy"} {
        set strip_net da
        for {set j 1} {$j <= 8} {incr j} {
            set side [lindex $pattern [expr {$j - 1}]]
            lset names [expr {$j - 1}] ML$side
            if {$j % 2} { lset contacts [expr {$j + 1}] [expr {$side eq "A" ? "da" : "vgp"}] }
        }
    } elseif {$kind eq "mirror" && $pattern ne "dummy"} {
        set strip_net vgp
        foreach half {0 1} group $pattern {
            lassign [dict get $group_nets $group] p out device
            set c [expr {1 + 4 * $half}]
            lset contacts [expr {$c + 1}] $p
            lset contacts [expr {$c + 2}] $out
            lset contacts [expr {$c + 3}] $p
            foreach j {1 2 3 4} part {B A A B} {
                lset names [expr {4 * $half + $j - 1}] $device$part
            }
        }
    }

    # Gate contacts: one strip over the eight inner gates, and the end dummies to VDD through c0 and c10
    set x_first [expr {[contact_x 0 $nf 16 1] + 0.165}]
    set x_last [expr {[contact_x 0 $nf 16 9] - 0.165}]
    rect metal1 $x_first $gate_lo $x_last $gate_hi
    foreach k {0 10} side {1 -1} {
        set xc [contact_x 0 $nf 16 $k]
        rect metal1 [expr {$xc - 0.115 * $side}] [expr {$diff_hi - 0.1}] [expr {$xc + 0.4 * $side}] $gate_hi
    }
    if {$strip_net eq "VDD"} {
        rect metal1 [contact_x 0 $nf 16 0] $gate_lo [expr {$x_first + 0.05}] $gate_hi
        rect metal1 [expr {$x_last - 0.05}] $gate_lo [contact_x 0 $nf 16 10] $gate_hi
    }

    # Source and drain contacts: VDD down to the rail, the others onto the row's tracks
    if {$kind eq "load"} {
        set track_y [dict create da [expr {$y - 0.5}] vgp [expr {$y + 0.14}]]
    } else {
        set track_y [dict create]
        if {$pattern ne "dummy"} {
            foreach half {0 1} group $pattern {
                lassign [dict get $group_nets $group] p out
                dict set track_y $p [expr {$y - 0.93 + $half * 1.0}]
                dict set track_y $out [expr {$y - 0.43 + $half * 1.0}]
            }
        }
    }
    for {set k 0} {$k <= 10} {incr k} {
        set net [lindex $contacts $k]
        set xc [contact_x 0 $nf 16 $k]
        if {$net eq "VDD"} {
            column $xc $rail [expr {$diff_lo + 0.05}]
        } else {
            set yt [dict get $track_y $net]
            via1 $xc $yt
            add_via $net $yt $xc
        }
    }

    # Spines: the gate strip onto da or vgp, the load rows' tracks onto theirs
    if {$strip_net eq "vgp"} {
        via12 $vgp_x $gate_y
        set vgp_top [expr {$gate_y + 0.25}]
    } elseif {$strip_net eq "da"} {
        via12 $da_x $gate_y
        set da_top [expr {$gate_y + 0.25}]
        add_via da [dict get $track_y da] $da_x
        add_via vgp [dict get $track_y vgp] $vgp_x
    }

    for {set j 1} {$j <= 8} {incr j} {
        set role [expr {[lindex $names [expr {$j - 1}]] eq "DUMMY" ? "dummy" : "finger"}]
        record $kind [lindex $names [expr {$j - 1}]] $role [gate_x 0 $nf 16 [expr {$j + 1}]] $y
    }
    foreach j {1 10} { record $kind DUMMY dummy [gate_x 0 $nf 16 $j] $y }
}
set pmos_top $gate_hi
set pmos_rail0 [lindex $rail_y 0]
set pmos_rail1 [lindex $rail_y end]
rect nwell [expr {$pmos_left - 0.6}] [expr {$pmos_rail0 - 0.4}] [expr {$pmos_right + 0.6}] [expr {$pmos_top + 0.3}]

# VDD spines at both sides of the block, tying every rail
foreach x [list [expr {$pmos_left + 0.3}] [expr {$pmos_right - 0.3}]] {
    vwire metal1 $x [expr {$pmos_rail0 - 0.145}] [expr {$pmos_rail1 + 0.145}] 0.6
}

# PAIR
# Two rows of eight 10/16 fingers, ABBAABBA over BAABBAAB, so MA and MB share the centre in both directions,
# with a separate VSS dummy finger at each end. Drains and the tail run on metal2 over the diffusion, the gate
# lines on metal2 above each row: b onto the MA gates directly, a onto the MB gates through a metal1 riser.
set pair_rows {{A B B A A B B A} {B A A B B A A B}}
set pair_track {t -3.5 da -1.0 vgp 1.5}
set dummy_x 73.865
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$y_pair + $r * $pair_pitch}]
    set g [geometry n 10]
    set diff_lo [expr {$y + [dict get $g diff_lo]}]
    set diff_hi [expr {$y + [dict get $g diff_hi]}]
    set gate_lo [expr {$y + [dict get $g gate_lo]}]
    set gate_hi [expr {$y + [dict get $g gate_hi]}]
    set b_y [expr {($gate_lo + $gate_hi) / 2.0}]
    set a_y [expr {$b_y + 0.6}]
    place tanphi_ref_pair 0 $y
    set rail [expr {$diff_lo - 0.505}]
    htap psd -82.865 82.865 $rail 0.6
    lappend pair_rail $rail

    set pattern [lindex $pair_rows $r]
    for {set k 0} {$k <= 8} {incr k} {
        set xc [contact_x 0 8 16 $k]
        if {$k % 2} {
            set net t
        } else {
            set left [lindex $pattern [expr {max($k - 1, 0)}]]
            set net [expr {$left eq "A" ? "da" : "vgp"}]
        }
        via1 $xc [expr {$y + [dict get $pair_track $net]}]
    }
    foreach {net offset} $pair_track {
        set yt [expr {$y + $offset}]
        hwire metal2 [expr {[contact_x 0 8 16 0] - 0.24}] [expr {[contact_x 0 8 16 8] + 0.24}] $yt 0.4
        via2 [set ${net}_x] $yt
    }
    for {set j 1} {$j <= 8} {incr j} {
        set gx [gate_x 0 8 16 $j]
        if {[lindex $pattern [expr {$j - 1}]] eq "A"} {
            via1 $gx $b_y
            record pair MA finger $gx $y
        } else {
            rect metal1 [expr {$gx - 0.16}] $gate_lo [expr {$gx + 0.16}] [expr {$a_y + 0.16}]
            via1 $gx $a_y
            record pair MB finger $gx $y
        }
    }
    set gate_end [expr {[gate_x 0 8 16 8] + 0.2}]
    hwire metal2 [expr {[dict get $collector_x b] - 0.25}] $gate_end $b_y 0.26
    hwire metal2 [expr {[dict get $collector_x a] - 0.25}] $gate_end $a_y 0.26
    lappend pair_gate_y $a_y $b_y

    # End dummies, every terminal on VSS
    foreach side {-1 1} {
        set xd [expr {$side * $dummy_x}]
        place tanphi_ref_pair_dummy $xd $y
        set inner [expr {$xd - $side * 8.145}]
        set outer [expr {$xd + $side * 8.145}]
        column $inner $rail $diff_lo
        column $outer $rail $gate_hi
        rect metal1 [expr {min($outer, $xd + $side * 7.9)}] $gate_lo [expr {max($outer, $xd + $side * 7.9)}] $gate_hi
        record pair DUMMY dummy $xd $y
    }
}
set pair_top [expr {$a_y + 1.02}]
set pair_bottom [lindex $pair_rail 0]
htap psd -82.865 82.865 $pair_top 0.6
set pair_ring_x 82.66
vtap psd [expr {-$pair_ring_x}] $pair_bottom $pair_top
vtap psd $pair_ring_x $pair_bottom $pair_top

# BAND: TAIL MIRROR, KICK LIMIT AND START-UP
# MT (three fingers) beside its diode MTD, and MKL's eight fingers, all 4/4 on one gate strip (ibr). MKICK
# draws from vgp through MKL while st is high. The pull-up chain MS1A to MS1C is turned over so that its
# n-tap rail lies above it.
set g [geometry n 4]
set band_lo [expr {$y_band + [dict get $g diff_lo]}]
set band_hi [expr {$y_band + [dict get $g diff_hi]}]
set band_gate_lo [expr {$y_band + [dict get $g gate_lo]}]
set band_gate_hi [expr {$y_band + [dict get $g gate_hi]}]
set band_rail [expr {$band_lo - 0.505}]
set band_track [expr {$y_band - 0.5}]
set st_y [expr {$y_band + 0.18}]
set limit_x -26.3
htap psd -83.5 70.0 $band_rail

place tanphi_ref_tail 0 $y_band
place tanphi_ref_limit $limit_x $y_band
foreach k {0 1 2 3 4} net {t VSS t VSS ibr} {
    set xc [contact_x 0 4 4 $k]
    if {$net eq "VSS"} { column $xc $band_rail $band_lo }
    if {$net eq "t"} { via1 $xc $band_track }
}
foreach j {1 2 3 4} device {MT MT MT MTD} { record tail $device finger [gate_x 0 4 4 $j] $y_band }
for {set k 0} {$k <= 8} {incr k} {
    set xc [contact_x $limit_x 8 4 $k]
    if {$k % 2} { via1 $xc $band_track } else { column $xc $band_rail $band_lo }
}
for {set j 1} {$j <= 8} {incr j} { record tail MKL finger [gate_x $limit_x 8 4 $j] $y_band }
set xd [contact_x 0 4 4 4]
rect metal1 [expr {[contact_x $limit_x 8 4 0] + 0.165}] $band_gate_lo [expr {$xd + 0.115}] $band_gate_hi
column $xd $band_hi $band_gate_hi
hwire metal2 [contact_x 0 4 4 0] $t_x $band_track 0.26
via2 $t_x $band_track

set kick [expr {$kick_x + 1.145}]
place tanphi_ref_kick $kick $y_band
via1 [expr {$kick + 1.145}] $band_track
hwire metal2 [expr {$kick + 1.145}] [contact_x $limit_x 8 4 7] $band_track 0.26
via12 $kick_x $band_track
via1 $kick $st_y
record startup MKICK unit $kick $y_band

set sense -53.0
place tanphi_ref_sense $sense $y_band
column [expr {$sense - 0.645}] $band_rail $band_lo
via1 [expr {$sense + 0.645}] $st_y
set a_band [expr {($band_gate_lo + $band_gate_hi) / 2.0}]
via1 $sense $a_band
hwire metal2 [expr {[dict get $collector_x a] - 0.25}] $sense $a_band 0.26
record startup MSEN unit $sense $y_band

# Pull-up chain, turned by 180 degrees: contacts VDD sa sb st from left to right
set pullup -70.0
place tanphi_ref_pullup $pullup $y_band 180
set g [geometry p 0.42]
set pull_lo [expr {$y_band - [dict get $g diff_hi]}]
set pull_hi [expr {$y_band - [dict get $g diff_lo]}]
set pull_gate [expr {$y_band - ([dict get $g gate_lo] + [dict get $g gate_hi]) / 2.0}]
set pull_rail [expr {$pull_hi + 0.475}]
htap nsd [expr {$vdd_x - 0.3}] [expr {$pullup + 13.2}] $pull_rail
rect nwell [expr {$vdd_x - 0.9}] [expr {$pull_lo - 0.5}] [expr {$pullup + 13.6}] [expr {$pull_rail + 0.4}]
column [contact_x $pullup 3 8 0] [expr {$pull_hi - 0.05}] $pull_rail
via1 [contact_x $pullup 3 8 3] $st_y
hwire metal2 [contact_x $pullup 3 8 3] $kick $st_y 0.26
rect metal1 [expr {[contact_x $pullup 3 8 0] + 0.165}] [expr {$pull_gate - 0.115}] [expr {[contact_x $pullup 3 8 3] - 0.165}] [expr {$pull_gate + 0.115}]
vwire metal1 $pullup $band_rail $pull_gate 0.3
via2 $vdd_x $pull_rail
via1 $vdd_x $pull_rail
foreach j {1 2 3} device {MS1A MS1B MS1C} { record startup $device finger [gate_x $pullup 3 8 $j] $y_band }

# ibr out to the right edge
via1 [gate_x 0 4 4 3] $a_band
hwire metal2 [gate_x 0 4 4 3] 86.0 $a_band 0.26

# RESISTORS
# Strips along x, 1.89 um apart: a VSS dummy, R1A and R1B interleaved about R0 in the middle so that the
# strips of each average to R0's position, and a dummy. Joints run on metal2 lanes at both ends, one lane
# for each resistor.
set strips {D A B A B A B B A B A B R A B A B A A B A B A B D}
set body_x 0.0
proc strip_y {s} {
    global y_strip strip_pitch
    return [expr {$y_strip + $s * $strip_pitch}]
}
set lane {A 66.7 B 64.4}
set ends {}
for {set s 0} {$s < [llength $strips]} {incr s} {
    set kind [lindex $strips $s]
    set cell [dict get {D r1a A r1a B r1b R r0} $kind]
    set length [set length_$cell]
    place tanphi_ref_$cell $body_x [strip_y $s] 90
    dict set ends $s [list [expr {$length / 2.0 - 0.055}] [expr {$length / 2.0 + 2.05}]]
    set device [dict get {D DUMMY A R1A B R1B R R0} $kind]
    record resistor $device [expr {$kind eq "D" ? "dummy" : "strip"}] $body_x [strip_y $s]
}
foreach name {A B} {
    set members {}
    for {set s 0} {$s < [llength $strips]} {incr s} {
        if {[lindex $strips $s] eq $name} { lappend members $s }
    }
    set x [dict get $lane $name]
    for {set k 0} {$k < [llength $members] - 1} {incr k} {
        set s0 [lindex $members $k]
        set s1 [lindex $members [expr {$k + 1}]]
        set side [expr {$k % 2 ? -1 : 1}]
        via1 [expr {$side * $x}] [strip_y $s0]
        via1 [expr {$side * $x}] [strip_y $s1]
        vwire metal2 [expr {$side * $x}] [strip_y $s0] [strip_y $s1] 0.32
    }
}

# Ring of p-tap, and the strip ends that go to VSS
set ring_x 68.705
set ring_lo [expr {[strip_y 0] - 1.39}]
set ring_hi [expr {[strip_y 24] + 1.39}]
htap psd [expr {-$ring_x - 0.205}] [expr {$ring_x + 0.205}] $ring_lo 0.6
htap psd [expr {-$ring_x - 0.205}] [expr {$ring_x + 0.205}] $ring_hi 0.6
vtap psd [expr {-$ring_x}] [expr {$ring_lo - 0.205}] [expr {$ring_hi + 0.205}]
vtap psd $ring_x [expr {$ring_lo - 0.205}] [expr {$ring_hi + 0.205}]
foreach {s side} {0 -1 0 1 24 -1 24 1 2 -1 22 1} {
    lassign [dict get $ends $s] inner outer
    hwire metal1 [expr {$side * $inner}] [expr {$side * $ring_x}] [strip_y $s] 0.6
}

# Terminals: a on R1A's first strip, e2 and b on R0, b on R1B's last strip. Each leaves from the outer end
# of its contact pad, clear of the lanes.
proc terminal_x {s side} {
    global ends
    return [expr {$side * ([lindex [dict get $ends $s] 1] - 0.35)}]
}
set a_x [terminal_x 1 -1]
via1 $a_x [strip_y 1]
hwire metal2 [expr {[dict get $collector_x a] - 0.25}] $a_x [strip_y 1] 0.32
via2 [dict get $collector_x a] [strip_y 1]
set e2_x [expr {$x_pnp + 3.35 + 2 * $pnp_step}]
via1 [terminal_x 12 -1] [strip_y 12]
hwire metal2 $e2_x [terminal_x 12 -1] [strip_y 12] 0.6
set b_riser 70.3
set b_y [expr {$ring_hi + 1.2}]
foreach s {12 23} {
    via1 [terminal_x $s 1] [strip_y $s]
    hwire metal2 [terminal_x $s 1] $b_riser [strip_y $s] 0.32
}
via2 $b_riser [strip_y 12]
via2 $b_riser [strip_y 23]
via2 $b_riser $b_y
vwire metal3 $b_riser [strip_y 12] $b_y 0.4
hwire metal2 [expr {[dict get $collector_x b] - 0.25}] $b_riser $b_y 0.32
via2 [dict get $collector_x b] $b_y

# PNPS
# Q1 in the middle of a 3 x 3 array at the kit's step, Q2's eight units around it. Base rings are tied to the
# collector rings by local interconnect on all four sides, and the array's outer collector ring is strapped
# on metal1 to VSS. Q2's emitters share a metal2 ring; Q1's leaves on metal3.
set y_pnp [expr {[strip_y 12] - 3.35 - $pnp_step}]
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x0 [expr {$x_pnp + $i * $pnp_step}]
        set y0 [expr {$y_pnp + $j * $pnp_step}]
        box values [u $x0] [u $y0] [u $x0] [u $y0]
        sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
        set xm [expr {$x0 + 3.35}]
        set ym [expr {$y0 + 3.35}]
        rect locali [expr {$x0 + 0.5}] [expr {$ym - 0.2}] [expr {$x0 + 1.1}] [expr {$ym + 0.2}]
        rect locali [expr {$x0 + 5.6}] [expr {$ym - 0.2}] [expr {$x0 + 6.2}] [expr {$ym + 0.2}]
        rect locali [expr {$xm - 0.2}] [expr {$y0 + 0.5}] [expr {$xm + 0.2}] [expr {$y0 + 1.1}]
        rect locali [expr {$xm - 0.2}] [expr {$y0 + 5.6}] [expr {$xm + 0.2}] [expr {$y0 + 6.2}]
        via1 $xm $ym
        if {$i == 1 && $j == 1} {
            via2 $xm $ym
            record pnp Q1 unit $xm $ym
        } else {
            record pnp Q2 unit $xm $ym
        }
    }
}
set pnp_lo [expr {$x_pnp + 3.35}]
set pnp_hi [expr {$x_pnp + 3.35 + 2 * $pnp_step}]
hwire metal2 [expr {$pnp_lo - 0.3}] [expr {$pnp_hi + 0.3}] [expr {$y_pnp + 3.35}] 0.6
hwire metal2 [expr {$pnp_lo - 0.3}] [expr {$pnp_hi + 0.3}] [expr {$y_pnp + 3.35 + 2 * $pnp_step}] 0.6
vwire metal2 $pnp_lo [expr {$y_pnp + 3.35}] [expr {$y_pnp + 3.35 + 2 * $pnp_step}] 0.6
vwire metal2 $pnp_hi [expr {$y_pnp + 3.35}] [expr {$y_pnp + 3.35 + 2 * $pnp_step}] 0.6
set q1_x [expr {$x_pnp + 3.35 + $pnp_step}]
hwire metal3 [dict get $collector_x a] $q1_x [strip_y 12] 0.5

set pnp_x0 [expr {$x_pnp + 0.13}]
set pnp_x1 [expr {$x_pnp + 2 * $pnp_step + 6.57}]
set pnp_y0 [expr {$y_pnp + 0.13}]
set pnp_y1 [expr {$y_pnp + 2 * $pnp_step + 6.57}]
foreach {x0 y0 x1 y1} [list \
        $pnp_x0 $pnp_y0 [expr {$pnp_x0 + 0.495}] $pnp_y1 \
        [expr {$pnp_x1 - 0.495}] $pnp_y0 $pnp_x1 $pnp_y1 \
        $pnp_x0 $pnp_y0 $pnp_x1 [expr {$pnp_y0 + 0.495}] \
        $pnp_x0 [expr {$pnp_y1 - 0.495}] $pnp_x1 $pnp_y1] {
    rect mcon [expr {$x0 + 0.16}] [expr {$y0 + 0.16}] [expr {$x1 - 0.16}] [expr {$y1 - 0.16}]
    rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}
hwire metal1 [expr {$pnp_x1 - 0.3}] [expr {-$ring_x}] [expr {$pnp_y0 + 0.25}] 0.4

# VSS strap from the resistor ring through the band's rail to the pair's ring
vwire metal1 65.0 [expr {$ring_hi - 0.145}] [expr {$pair_bottom + 0.145}] 0.6

# SPINES AND COLLECTORS
set pair_vgp [expr {$y_pair + [dict get $pair_track vgp]}]
vwire metal3 $vgp_x [expr {$pair_vgp - 0.25}] $vgp_top 0.6
vwire metal3 $da_x [expr {$y_pair + [dict get $pair_track da] - 0.25}] $da_top 0.6
vwire metal3 $t_x [expr {$band_track - 0.25}] [expr {$y_pair + $pair_pitch + [dict get $pair_track t] + 0.25}] 0.6
vwire metal3 $kick_x [expr {$band_track - 0.25}] [expr {$pair_vgp + 0.25}] 0.6
via2 $kick_x $pair_vgp

dict for {key xs} $tracks {
    lassign $key net y
    if {$net in {da vgp}} {
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.26
        via2 [set ${net}_x] $y
        continue
    }
    set xc [dict get $collector_x $net]
    hwire metal2 [expr {$xc - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.26
    via2 $xc $y
    lappend collector_span($net) $y
}
set layout_top [expr {$pmos_top + 0.8}]
foreach {net xc} $collector_x {
    set ys $collector_span($net)
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net eq "a"} { set y0 [expr {[strip_y 1] - 0.25}] }
    if {$net eq "b"} { set y0 [expr {$b_y - 0.25}] }
    if {$net in {iout_i iout_q}} { set y1 $layout_top }
    vwire metal3 $xc $y0 $y1 0.4
}
foreach y $pair_gate_y net {a b a b} {
    via2 [dict get $collector_x $net] $y
}
via2 [dict get $collector_x a] $a_band

# VDD riser to the pull-up
via12 $vdd_x $pmos_rail0
hwire metal1 $vdd_x $pmos_left $pmos_rail0 0.29
vwire metal3 $vdd_x $pull_rail $pmos_rail0 0.6

# NET NAMES AND PORTS
foreach {net x y layer} [list \
        vgp $vgp_x [expr {$y_pair + 20.0}] metal3 \
        da $da_x [expr {$y_pair + 20.0}] metal3 \
        t $t_x [expr {$y_pair + 6.0}] metal3 \
        a [dict get $collector_x a] [expr {$y_pmos + 30.0}] metal3 \
        b [dict get $collector_x b] [expr {$y_pmos + 30.0}] metal3 \
        p1 [dict get $collector_x p1] [expr {$y_pmos + 30.0}] metal3 \
        p2 [dict get $collector_x p2] [expr {$y_pmos + 30.0}] metal3 \
        pi [dict get $collector_x pi] [expr {$y_pmos + 30.0}] metal3 \
        pq [dict get $collector_x pq] [expr {$y_pmos + 30.0}] metal3 \
        e2 $pnp_lo [expr {$y_pnp + 3.35 + $pnp_step}] metal2 \
        st [expr {$sense - 2.0}] $st_y metal2 \
        kl [expr {$limit_x + 6.0}] $band_track metal2 \
        sa [contact_x $pullup 3 8 1] $y_band metal1 \
        sb [contact_x $pullup 3 8 2] $y_band metal1] {
    name_net $net $layer $x $y
}
set index 1
pin VDD metal1 [expr {$pmos_right - 0.6}] [expr {$pmos_rail1 - 0.145}] $pmos_right [expr {$pmos_rail1 + 0.145}] $index
pin VSS metal1 [expr {-$pair_ring_x - 0.145}] [expr {$pair_top - 2.0}] [expr {-$pair_ring_x + 0.145}] [expr {$pair_top - 1.0}] [incr index]
pin ibr metal2 85.4 [expr {$a_band - 0.13}] 86.0 [expr {$a_band + 0.13}] [incr index]
foreach net {iout_i iout_q} {
    set xc [dict get $collector_x $net]
    pin $net metal3 [expr {$xc - 0.2}] [expr {$layout_top - 0.6}] [expr {$xc + 0.2}] $layout_top [incr index]
}

close $listing

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "tanphi_ref: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write build/tanphi_ref.gds
quit -noprompt
