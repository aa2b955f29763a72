# AXIS AND SIDES
# The cell is drawn about the clock axis x = 0. The n side (midn, outn, q) lies left and the p side right,
# and every wire of the n side has its mirror image on the p side. Where an n net must cross its p partner,
# each gets one horizontal run of the same length that crosses the other's vertical, and shields above and
# below give both runs the same neighbours. The extracted pairs then differ by a few aF. In the schematic at
# tt, 1 fF more on outn moved the trip point by 5.9 mV, and on midn by 8.1 mV.
set sides {n -1 p 1}

# Input pair: two rows of six 2.5/1 fingers, dummies at both ends, XMINP and XMINN crossed between rows.
set row_bottom 3.0
set row_top 7.57
set strip_pitch 1.29

# Rows above the pair, bottom to top, and the tracks of the two crossings above it.
set latch_y 12.95
array set shield_out {low 14.6 high 15.98}
set track_outp 15.06
set track_outn 15.52
set load_y 17.055
set reset_y 18.6
set clock_y 18.95
set well_tap_y 19.5
set nand_p_y 20.5
array set shield_q {low 21.3 high 22.68}
set track_qb 21.76
set track_q 22.22
set arrival 21.99
set nand_n_y 23.445
set rail_top 24.8
set top 25.5
set riser_top [expr {$reset_y + 0.02}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# A shape on one side: s is -1 for the n side and 1 for the p side, and x is given for the p side.
proc side_rect {s layer x0 y0 x1 y1} { rect $layer [expr {$s * $x0}] $y0 [expr {$s * $x1}] $y1 }
proc both_rect {layer x0 y0 x1 y1} { foreach s {-1 1} { side_rect $s $layer $x0 $y0 $x1 $y1 } }

# Vias with their metal enclosures, long along x (h) or along y (v).
proc via1 {x y {long v}} {
    set a [expr {$long eq "v" ? 0.13 : 0.16}]
    set b [expr {$long eq "v" ? 0.16 : 0.13}]
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {long h} {m3 0.2}} {
    set a [expr {$long eq "h" ? 0.185 : 0.14}]
    set b [expr {$long eq "h" ? 0.14 : 0.185}]
    rect metal2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal3 [expr {$x - $m3}] [expr {$y - $m3}] [expr {$x + $m3}] [expr {$y + $m3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc net_label {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# DEVICE CELLS
file mkdir build
proc device {name kind parameters} {
    load $name -silent
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [dict merge {guard 0 nf 1 topc 1 botc 0} $parameters]]
}
device tanphi_comp_pair nfet_01v8 {w 2.5 l 1 nf 6}
device tanphi_comp_latch nfet_01v8 {w 2 l 0.5}
device tanphi_comp_tail nfet_01v8 {w 0.5 l 0.5 botc 1}
device tanphi_comp_load pfet_01v8 {w 1 l 0.15 topc 0 botc 1}
device tanphi_comp_pmin pfet_01v8 {w 0.42 l 0.15}
device tanphi_comp_nmin nfet_01v8 {w 0.42 l 0.15 topc 0 botc 1}

load tanphi_comp -silent
snap internal

set listing [open build/tanphi_comp.placement w]
puts $listing "# device role x_um y_um"

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
}

proc record {device role x y} {
    global listing
    puts $listing [format "%s %s %.3f %.3f" $device $role $x $y]
}

# INPUT PAIR
# Fingers of the lower row, left to right: dummy, XMINN, XMINN, XMINP, XMINP, dummy; the upper row has
# XMINP on the left. Each device then has one pair of fingers in each row and on each side, and both
# centroids fall on the middle of the block. Strips 2 and 4 of a row are its drains; the others are tail.
place tanphi_comp_pair 0 $row_bottom
place tanphi_comp_pair 0 $row_top v
set fingers(bottom) {dummy XMINN XMINN XMINP XMINP dummy}
set fingers(top) {dummy XMINP XMINP XMINN XMINN dummy}
foreach row {bottom top} y [list $row_bottom $row_top] {
    foreach device $fingers($row) j {0 1 2 3 4 5} {
        set x [expr {-3.225 + $j * $strip_pitch}]
        record $device [expr {$device eq "dummy" ? "dummy" : "input"}] $x $y
    }
}
proc strip_x {i} { return [expr {-3.87 + $i * $::strip_pitch}] }

# Tail bars outside each row on metal1, joined through the channel at both ends, where each dummy's gate
# is tied to its own tail strips.
foreach {bar_low bar_high strip_end} {1.155 1.455 1.595 9.115 9.415 8.975} {
    rect metal1 -3.985 $bar_low 3.985 $bar_high
    foreach i {0 1 3 5 6} {
        set x [strip_x $i]
        rect metal1 [expr {$x - 0.115}] [expr {min($bar_high, $strip_end)}] [expr {$x + 0.115}] [expr {max($bar_low, $strip_end)}]
    }
}
both_rect metal1 3.755 4.095 3.985 4.255
both_rect metal1 2.745 4.255 3.985 4.485
both_rect metal1 3.755 6.315 3.985 6.475
both_rect metal1 2.745 6.085 3.985 6.315
both_rect metal1 3.6 4.255 3.985 6.315

# Gate pads of each pair of fingers joined over their drain strip.
foreach y0 {4.255 6.085} { both_rect metal1 1.125 $y0 1.455 [expr {$y0 + 0.23}] }

# Gate channel: each gate's drops are mirror images of the other's, inp on the upper track left of the
# axis and on the lower one right of it, inn the other way round. The tracks cross on the axis, where inn
# passes under inp on metal1. A metal3 bridge there put 0.13 fF more of midn and midp on inn than on inp,
# which the falling mid nodes turn into an input kick.
set track_up 5.585
set track_low 4.985
foreach s {-1 1} {
    set x [expr {$s * 1.29}]
    rect metal1 [expr {$x - 0.13}] [expr {$track_up - 0.16}] [expr {$x + 0.13}] 6.085
    via1 $x $track_up
    rect metal1 [expr {$x - 0.13}] 4.485 [expr {$x + 0.13}] [expr {$track_low + 0.16}]
    via1 $x $track_low
}
rect metal2 -5.485 [expr {$track_up - 0.16}] 0.14 [expr {$track_up + 0.16}]
rect metal2 -0.14 [expr {$track_low - 0.16}] 0.14 [expr {$track_up + 0.16}]
rect metal2 -0.14 [expr {$track_low - 0.16}] 1.42 [expr {$track_low + 0.16}]
rect metal2 -1.42 [expr {$track_low - 0.16}] -0.415 [expr {$track_low + 0.16}]
via1 -0.6 $track_low h
rect metal1 -0.76 [expr {$track_low - 0.13}] 0.73 [expr {$track_low + 0.13}]
rect metal1 0.47 [expr {$track_low - 0.13}] 0.73 [expr {$track_up + 0.16}]
via1 0.6 $track_up
rect metal2 0.415 [expr {$track_up - 0.16}] 5.485 [expr {$track_up + 0.16}]
via2 -5.3 $track_up
via2 5.3 $track_up
foreach s {-1 1} { side_rect $s metal3 5.1 0 5.5 [expr {$track_up + 0.2}] }

# DRAIN RISERS
# Each drain strip climbs on metal3: upper-row drains step 0.45 um in, lower-row drains 0.45 um out. The two
# risers of one net are joined over the upper row, midp on the lower track and midn on the upper one, each
# join passing under the other net's inner riser. Tail shields on metal2 above and below the joins give both
# tracks the same neighbours.
set join_midp 7.8
set join_midn 8.25
foreach {side s} $sides {
    set x [expr {$s * 1.29}]
    via1 $x 6.85
    rect metal2 [expr {$x - 0.13 * $s}] 6.71 [expr {$s * 0.655}] 6.99
    via2 [expr {$s * 0.84}] 6.85
    via1 $x 2.3
    rect metal2 [expr {$x + 0.13 * $s}] 2.16 [expr {$s * 1.925}] 2.44
    via2 [expr {$s * 1.74}] 2.3
}
both_rect metal3 0.64 6.65 1.04 $riser_top
both_rect metal3 1.54 2.1 1.94 [expr {$join_midn + 0.2}]
via2 -0.84 $join_midn
via2 1.74 $join_midn
rect metal2 -1.025 [expr {$join_midn - 0.14}] 1.925 [expr {$join_midn + 0.14}]
via2 -1.74 $join_midp
via2 0.84 $join_midp
rect metal2 -1.925 [expr {$join_midp - 0.14}] 1.025 [expr {$join_midp + 0.14}]
foreach y {7.35 8.7} {
    rect metal2 -2.74 [expr {$y - 0.14}] 2.74 [expr {$y + 0.14}]
    foreach x {-2.58 0 2.58} { via1 $x $y }
}

# TAIL
# The tail device is turned so that its gate runs along x, with a contact at each end: drain below to the
# tail bar, source above to the VSS rail.
set tail_y 10.2
place tanphi_comp_tail 0 $tail_y 90
record XMTAIL tail 0 $tail_y
rect metal1 -0.25 9.415 0.25 9.69
rect metal1 -0.25 10.71 0.25 11.155
foreach s {-1 1} { via1 [expr {$s * 0.525}] $tail_y v }
rect metal2 -0.8 [expr {$tail_y - 0.185}] 0.8 [expr {$tail_y + 0.185}]
via2 0 $tail_y h 0.17

# VSS RAILS AND STRAPS
# Substrate taps below the pair, between the tail and the latch, and above the NAND latch, joined by a
# strap down each side.
foreach y [list 0.55 11.3 $rail_top] { tap psd -4.805 [expr {$y - 0.205}] 4.805 [expr {$y + 0.205}] 0.5 }
foreach s {-1 1} { tap psd [expr {$s * 4.6 - 0.205}] 0.345 [expr {$s * 4.6 + 0.205}] [expr {$rail_top + 0.205}] 0.5 }

# LATCH
# NMOS latch below and PMOS load above, with their gate pads facing across a channel that carries the cross
# coupling: outp on the lower track to the left pads, outn on the upper track to the right pads, between
# VDD shields. Each output climbs on metal2 outside its column.
foreach {side s} $sides {
    set name [string toupper $side]

    place tanphi_comp_latch [expr {$s * 1.635}] $latch_y
    record XMLAT$name latch [expr {$s * 1.635}] $latch_y
    via1 [expr {$s * 1.24}] 13.3
    side_rect $s metal2 0.655 13.16 1.37 13.44
    via2 [expr {$s * 0.84}] 13.3
    via1 [expr {$s * 2.03}] 13.3
    side_rect $s metal2 1.9 13.16 2.76 13.44
    side_rect $s metal2 2.44 13.16 2.76 [expr {$arrival + 0.16}]

    side_rect $s metal1 1.665 14.1 1.865 [expr {$load_y - 0.655}]
    place tanphi_comp_load [expr {$s * 1.81}] $load_y
    record XMLOAD$name load [expr {$s * 1.81}] $load_y
    via1 [expr {$s * 2.03}] [expr {$load_y + 0.345}]
    side_rect $s metal2 1.9 [expr {$load_y + 0.205}] 2.76 [expr {$load_y + 0.485}]

    # resets: outn's above the load, midn's beside it
    place tanphi_comp_pmin [expr {$s * 1.81}] $reset_y
    record XMRSTO$name reset [expr {$s * 1.81}] $reset_y
    side_rect $s metal1 1.915 [expr {$load_y + 0.68}] 2.145 [expr {$reset_y - 0.39}]
    side_rect $s metal1 1.475 [expr {$load_y + 0.68}] 1.705 [expr {$reset_y - 0.39}]
    side_rect $s metal1 1.665 [expr {$clock_y - 0.16}] 1.955 [expr {$clock_y + 0.16}]
    via1 [expr {$s * 1.81}] $clock_y
    place tanphi_comp_pmin [expr {$s * 0.75}] $reset_y
    record XMRSTM$name reset [expr {$s * 0.75}] $reset_y
    via1 [expr {$s * 0.97}] [expr {$reset_y - 0.18}]
    via2 [expr {$s * 0.84}] [expr {$reset_y - 0.18}]
    side_rect $s metal2 0.655 [expr {$reset_y - 0.32}] 1.1 [expr {$reset_y - 0.04}]
    side_rect $s metal1 0.605 [expr {$clock_y - 0.16}] 0.895 [expr {$clock_y + 0.16}]
    via1 [expr {$s * 0.75}] $clock_y

    # VDD: sources of load and resets to the well tap, and the shields
    set bar [expr {$load_y - 0.155}]
    side_rect $s metal1 0.415 [expr {$bar - 0.14}] 1.705 [expr {$bar + 0.14}]
    side_rect $s metal1 0.415 [expr {$bar - 0.14}] 0.645 [expr {$reset_y - 0.39}]
    via1 [expr {$s * 1.59}] $bar
    via2 [expr {$s * 1.59}] $bar v
    side_rect $s metal3 1.39 [expr {$shield_out(low) - 0.2}] 1.79 [expr {$shield_q(high) + 0.2}]
    via2 [expr {$s * 1.59}] $well_tap_y v
    via1 [expr {$s * 1.59}] $well_tap_y h
    foreach y [list $shield_out(low) $shield_out(high) $shield_q(low) $shield_q(high)] { via2 [expr {$s * 1.59}] $y }
}
rect metal2 -1.895 [expr {$track_outp - 0.16}] 2.76 [expr {$track_outp + 0.16}]
via1 -1.765 $track_outp
rect metal2 -2.76 [expr {$track_outn - 0.16}] 1.895 [expr {$track_outn + 0.16}]
via1 1.765 $track_outn
foreach y [list $shield_out(low) $shield_out(high)] { rect metal2 -2.2 [expr {$y - 0.14}] 2.2 [expr {$y + 0.14}] }

# CLOCK
# On metal3 down the axis, to the reset gates and to the tail.
rect metal2 -1.94 [expr {$clock_y - 0.15}] 1.94 [expr {$clock_y + 0.15}]
via2 0 $clock_y h 0.17
rect metal3 -0.17 10.03 0.17 $top

# N-WELL
rect nwell -3.6 15.3 3.6 22.5
tap nsd -3.3 [expr {$well_tap_y - 0.205}] 3.3 [expr {$well_tap_y + 0.205}] 0.3

# NAND LATCH
# PMOS pair in the well and the NMOS stack above it, gate pads facing, the output's gate outer and the cross
# coupled gate inner. q and qb climb on metal3 beside the axis to their pins, and cross between the rows on
# tracks between VDD shields.
foreach {side s} $sides {
    set name [expr {$side eq "n" ? "" : "B"}]

    place tanphi_comp_pmin [expr {$s * 2.3}] $nand_p_y
    record XMQ${name}PS nand [expr {$s * 2.3}] $nand_p_y
    place tanphi_comp_pmin [expr {$s * 1.3}] $nand_p_y
    record XMQ${name}PF nand [expr {$s * 1.3}] $nand_p_y
    set low [expr {$nand_p_y - 0.39}]
    side_rect $s metal1 2.405 [expr {$well_tap_y + 0.145}] 2.635 $low
    side_rect $s metal1 0.965 [expr {$well_tap_y + 0.145}] 1.195 $low
    side_rect $s metal1 1.405 [expr {$low - 0.26}] 2.195 $low
    via1 [expr {$s * 1.8}] [expr {$low - 0.13}] h
    side_rect $s metal2 0.515 [expr {$low - 0.26}] 1.96 $low
    via2 [expr {$s * 0.7}] [expr {$low - 0.13}]
    side_rect $s metal3 0.5 [expr {$low - 0.33}] 0.9 $top

    place tanphi_comp_nmin [expr {$s * 2.3}] $nand_n_y
    record XMQ${name}NS nand [expr {$s * 2.3}] $nand_n_y
    place tanphi_comp_nmin [expr {$s * 1.3}] $nand_n_y
    record XMQ${name}NF nand [expr {$s * 1.3}] $nand_n_y
    set high [expr {$nand_n_y + 0.365}]
    side_rect $s metal1 2.155 [expr {$nand_p_y + 0.235}] 2.445 [expr {$nand_n_y - 0.215}]
    side_rect $s metal1 1.155 [expr {$nand_p_y + 0.235}] 1.445 [expr {$nand_n_y - 0.215}]
    foreach x {2.08 1.52} { side_rect $s metal1 [expr {$x - 0.115}] $high [expr {$x + 0.115}] [expr {$high + 0.14}] }
    side_rect $s metal1 1.405 [expr {$high + 0.14}] 2.195 [expr {$high + 0.4}]
    side_rect $s metal1 2.405 $high 2.635 [expr {$rail_top - 0.145}]
    side_rect $s metal1 0.57 [expr {$nand_n_y - 0.005}] 1.195 [expr {$nand_n_y + 0.315}]
    via1 [expr {$s * 0.7}] [expr {$nand_n_y + 0.155}]
    via2 [expr {$s * 0.7}] [expr {$nand_n_y + 0.155}]

    side_rect $s metal2 2.17 [expr {$arrival - 0.16}] 2.76 [expr {$arrival + 0.16}]
    via1 [expr {$s * 2.3}] $arrival
}
rect metal2 -0.885 [expr {$track_q - 0.16}] 1.43 [expr {$track_q + 0.16}]
via2 -0.7 $track_q
via1 1.3 $track_q
rect metal2 -1.43 [expr {$track_qb - 0.16}] 0.885 [expr {$track_qb + 0.16}]
via2 0.7 $track_qb
via1 -1.3 $track_qb
foreach y [list $shield_q(low) $shield_q(high)] { rect metal2 -1.8 [expr {$y - 0.14}] 1.8 [expr {$y + 0.14}] }

# NET NAMES
net_label tail metal1 0 1.3
net_label midn metal2 0.5 $join_midn
net_label midp metal2 -0.5 $join_midp
net_label outn metal2 -2.6 16.0
net_label outp metal2 2.6 16.0
net_label stackq metal1 -1.8 [expr {$nand_n_y + 0.635}]
net_label stackqb metal1 1.8 [expr {$nand_n_y + 0.635}]

# PORTS
set pin_low [expr {$top - 0.6}]
pin VDD metal1 -3.26 [expr {$well_tap_y - 0.145}] -2.7 [expr {$well_tap_y + 0.145}] 1
pin VSS metal1 -4.0 0.405 -3.0 0.695 2
pin clk metal3 -0.17 $pin_low 0.17 $top 3
pin inp metal3 -5.5 0 -5.1 0.6 4
pin inn metal3 5.1 0 5.5 0.6 5
pin q metal3 -0.9 $pin_low -0.5 $top 6
pin qb metal3 0.5 $pin_low 0.9 $top 7

close $listing

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "tanphi_comp: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write build/tanphi_comp.gds
quit -noprompt
