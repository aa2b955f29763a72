# GRID
# Units have the gate along x: source strip on the left, drain strip on the right, gate contact on top.
set px 9.53                ;# column pitch, with a tap strap between columns
set py 4.3                 ;# row pitch, with two node tracks and two shields below each row
set columns 18
set rows 16
# Gate line tracks over each column, with VSS on metal3 between the I pair and the Q pair and over the
# straps, so each line has one VSS neighbour at 1.6 um and the I pair is screened from the Q pair.
set gate_x {gIp -3.165 gIn -1.6 gQp 1.6 gQn 3.165}
set weights {{13 0} {12 5} {9 9} {5 12} {0 13} {-5 12} {-9 9} {-12 5}}

# Projections with small odd shares sit in the middle rows, so that an unpaired unit lies near the centre.
set lower_row {1 7 3 6 0 5 2 4}

# Load resistors: two straight res_high_po_1p41 strips in series, 80 kOhm with both end resistances.
set load_length 172.77
set strip_pitch 1.89

# COLLECTORS
# One metal3 collector per node left of the array, between VSS shields, from the lowest track to the loads.
set collector_x0 -16.0
set collector_pitch 1.6
proc collector_x {node} {
    global collector_x0 collector_pitch
    set k [string index $node 1]
    set n [expr {[string index $node 2] eq "n"}]
    return [expr {$collector_x0 - (2 * $k + $n) * $collector_pitch}]
}
proc shield_x {j} {
    global collector_x0 collector_pitch
    return [expr {$collector_x0 + 0.5 * $collector_pitch - $j * $collector_pitch}]
}
set track_left [expr {[collector_x p7n] - 0.6}]
set mesh_left [expr {[shield_x 16] - 0.3}]
set vdd_x -12.5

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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICE CELLS
file mkdir build
load tanphi_array_unit -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 1.5 l 8 nf 1 guard 0 topc 1 botc 0}]

load tanphi_array_loads -silent
set load_strips 34
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list l $load_length nx $load_strips guard 1]]

load tanphi_array -silent
snap internal

# PLACEMENT OF THE SHARES
# Each node holds nine point-symmetric pairs: (c, r) in its lower row and (17 - c, 15 - r) in the upper one.
# In the lower row the p node takes the even columns and the n node the odd ones. The two odd shares of a
# node fill the pair next to the centre column, so every node sits exactly on the centre and every share
# as near to it as one unpaired unit allows. The n node puts its unpaired units in the opposite rows to the
# p node's, so that a gradient across the rows leaves each projection's weights alike.
proc spread {counts} {
    set keys {}
    foreach {label count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend keys [list [expr {($i + 0.5) / $count}] $label]
        }
    }
    set order {}
    foreach key [lsort -real -index 0 $keys] { lappend order [lindex $key 1] }
    return $order
}

set units {}
for {set k 0} {$k < 8} {incr k} {
    lassign [lindex $weights $k] q i
    set r [lindex $lower_row $k]
    foreach side {p n} {
        set node "p$k$side"
        set flip [expr {$side eq "p" ? 1 : -1}]
        set shares {}
        if {$q != 0} {
            set gate [expr {$q * $flip > 0 ? "gQn" : "gQp"}]
            lappend shares [list [string toupper "U$k${side}Q"] $gate [expr {abs($q)}]]
        }
        if {$i != 0} {
            set gate [expr {$i * $flip > 0 ? "gIp" : "gIn"}]
            lappend shares [list [string toupper "U$k${side}I"] $gate [expr {abs($i)}]]
        }
        set dummies [expr {18 - abs($q) - abs($i)}]
        if {$dummies > 0} { lappend shares [list [string toupper "D$k$side"] VSS $dummies] }

        set pairs {}
        set odd {}
        foreach share $shares {
            lassign $share name gate count
            lappend pairs $share [expr {$count / 2}]
            if {$count % 2} { lappend odd $share }
        }
        set first [expr {$side eq "p" ? 0 : 1}]
        set centre [expr {$side eq "p" ? 8 : 9}]
        set slots {}
        for {set c $first} {$c < $columns} {incr c 2} { if {$c != $centre} { lappend slots $c } }
        foreach share [spread $pairs] c $slots {
            lappend units [list {*}$share $c $r]
            lappend units [list {*}$share [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
        }
        if {$side eq "n"} { set odd [lreverse $odd] }
        lappend units [list {*}[lindex $odd 0] $centre $r]
        lappend units [list {*}[lindex $odd 1] [expr {$columns - 1 - $centre}] [expr {$rows - 1 - $r}]]
    }
}

# NODE TRACKS
# Two metal2 tracks below each row, each with a VSS shield below it, so a track sees only its own row's
# drains and VSS. The upper track serves p in the lower half and n in the upper half, so every node has one
# short and one long set of drain stubs.
proc track_y {node r} {
    global py rows
    set upper [expr {([string index $node end] eq "p") == ($r < $rows / 2)}]
    return [expr {$r * $py - ($upper ? 1.45 : 2.45)}]
}
set shield_y {1.95 2.95}

# UNITS
set listing [open build/tanphi_array.placement w]
puts $listing "# kind name node gate row column x_um y_um"

proc unit {c r} {
    global px py
    box values [u [expr {$c * $px}]] [u [expr {$r * $py}]] [u [expr {$c * $px}]] [u [expr {$r * $py}]]
    getcell tanphi_array_unit child 0 0
    set x [expr {$c * $px}]
    set y [expr {$r * $py}]
    rect metal1 [expr {$x - 4.91}] [expr {$y - 0.905}] [expr {$x - 4.03}] [expr {$y + 0.595}]
}

proc gate_to_vss {c r} {
    global px py
    set x [expr {$c * $px}]
    set y [expr {$r * $py}]
    rect metal1 [expr {$x - 4.91}] [expr {$y + 0.755}] [expr {$x - 3.98}] [expr {$y + 0.985}]
}

foreach entry $units {
    lassign $entry name gate count c r
    set node "p[string index $name 1][string tolower [string index $name 2]]"
    set x [expr {$c * $px}]
    set y [expr {$r * $py}]
    unit $c $r
    if {$gate eq "VSS"} {
        gate_to_vss $c $r
        set kind dummy
    } else {
        set gx [expr {$x + [dict get $gate_x $gate]}]
        rect metal1 [expr {$gx - 0.16}] [expr {$y + 0.74}] [expr {$gx + 0.16}] [expr {$y + 1.0}]
        via1 $gx [expr {$y + 0.87}]
        via2 $gx [expr {$y + 0.87}]
        set kind unit
    }
    set yt [track_y $node $r]
    rect metal1 [expr {$x + 4.03}] $yt [expr {$x + 4.26}] [expr {$y - 0.9}]
    via1 [expr {$x + 4.145}] $yt
    puts $listing [format "%s %s %s %s %d %d %.3f %.3f" $kind $name $node $gate $r $c $x $y]
}

# Ring of dummy units, every terminal on VSS.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} continue
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        unit $c $r
        gate_to_vss $c $r
        rect metal1 [expr {$x + 4.03}] [expr {$y - 0.905}] [expr {$x + 4.91}] [expr {$y + 0.595}]
        puts $listing [format "ring - VSS VSS %d %d %.3f %.3f" $r $c $x $y]
    }
}

# VSS MESH
# Tap straps between the columns and tap rails above and below the ring, tied by metal4 over every row.
set left [expr {-1.5 * $px}]
set right [expr {($columns + 0.5) * $px}]
set bottom [expr {-$py - 1.45}]
set top [expr {$rows * $py + 1.45}]
for {set c -1} {$c <= $columns + 1} {incr c} {
    set xs [expr {($c - 0.5) * $px}]
    tap psd [expr {$xs - 0.205}] $bottom [expr {$xs + 0.205}] $top 0.5
}
tap psd [expr {$left - 0.205}] [expr {$bottom - 0.205}] [expr {$right + 0.205}] [expr {$bottom + 0.205}]
tap psd [expr {$left - 0.205}] [expr {$top - 0.205}] [expr {$right + 0.205}] [expr {$top + 0.205}]
for {set r -1} {$r <= $rows} {incr r} {
    set ym [expr {$r * $py - 0.155}]
    rect metal4 [expr {$mesh_left - 0.3}] [expr {$ym - 0.6}] [expr {$right + 0.3}] [expr {$ym + 0.6}]
    for {set c -1} {$c <= $columns + 1} {incr c} {
        set xs [expr {($c - 0.5) * $px}]
        via1 $xs $ym
        via2 $xs $ym
        via3 $xs $ym
    }
    for {set c 0} {$c < $columns} {incr c} { via3 [expr {$c * $px}] $ym }
    for {set j 0} {$j <= 16} {incr j} { via3 [shield_x $j] $ym }
    if {$r < 0 || $r >= $rows} continue
    foreach depth $shield_y {
        set ys [expr {$r * $py - $depth}]
        rect metal2 [expr {$left - 0.3}] [expr {$ys - 0.1}] [expr {$right + 0.3}] [expr {$ys + 0.1}]
        for {set c -1} {$c <= $columns + 1} {incr c} { via1 [expr {($c - 0.5) * $px}] $ys }
    }
}

# GATE LINES
# Four metal3 tracks over every column, the same length for each line, joined by metal2 buses below.
set bus_y [list gIp [expr {$bottom - 1.0}] gIn [expr {$bottom - 1.8}] gQp [expr {$bottom - 3.4}] gQn [expr {$bottom - 4.2}]]
set shield_bus [expr {$bottom - 2.6}]
set track_bottom [expr {[lindex $bus_y end] - 0.3}]
set track_top [expr {($rows - 1) * $py + 1.2}]
rect metal2 [expr {$left - 0.3}] [expr {$shield_bus - 0.2}] [expr {$right + 0.3}] [expr {$shield_bus + 0.2}]
for {set c -1} {$c <= $columns + 1} {incr c} {
    set xs [expr {($c - 0.5) * $px}]
    rect metal3 [expr {$xs - 0.15}] $track_bottom [expr {$xs + 0.15}] $top
    via2 $xs $shield_bus
    if {$c >= 0 && $c < $columns} {
        rect metal3 [expr {$c * $px - 0.15}] $track_bottom [expr {$c * $px + 0.15}] $track_top
    }
}
foreach {gate y} $bus_y {
    rect metal2 [expr {$left - 0.3}] [expr {$y - 0.2}] [expr {$right + 0.3}] [expr {$y + 0.2}]
    for {set c 0} {$c < $columns} {incr c} {
        set gx [expr {$c * $px + [dict get $gate_x $gate]}]
        rect metal3 [expr {$gx - 0.15}] $track_bottom [expr {$gx + 0.15}] $track_top
        via2 $gx $y
    }
}

# LOADS
# Strips run along x. Each projection takes four strips, p n n p, with both ends of a load on the left and
# the series joint on the right, and a dummy strip on VSS at each end of the stack.
set body [expr {$load_length - 0.16}]
set loads_x [expr {-9.0 + $body / 2.0 + 1.0775}]
set loads_y [expr {$top + 1.3 + ($load_strips * $strip_pitch + 0.48) / 2.0}]
box values [u $loads_x] [u $loads_y] [u $loads_x] [u $loads_y]
getcell tanphi_array_loads 90 child 0 0
set pad_left [expr {$loads_x - $body / 2.0 - 1.0775}]
set pad_right [expr {$loads_x + $body / 2.0 + 1.0775}]
proc strip_y {s} {
    global loads_y load_strips strip_pitch
    return [expr {$loads_y + ($s - ($load_strips - 1) / 2.0) * $strip_pitch}]
}
set ring_y [expr {($load_strips * $strip_pitch - 0.48) / 2.0 + 0.48 + 0.085}]
set ring_x0 [expr {$pad_left - 1.0525 - 0.51}]
set ring_x1 [expr {$pad_right + 1.0525 + 0.51}]

# Metal1 on the guard ring's long sides, tied to the tap rail below and to the dummy strips.
foreach side {-1 1} {
    set yr [expr {$loads_y + $side * $ring_y}]
    rect mcon [expr {$ring_x0 + 0.5}] [expr {$yr - 0.085}] [expr {$ring_x1 - 0.5}] [expr {$yr + 0.085}]
    rect metal1 [expr {$ring_x0 + 0.44}] [expr {$yr - 0.145}] [expr {$ring_x1 - 0.44}] [expr {$yr + 0.145}]
    set s [expr {$side < 0 ? 0 : $load_strips - 1}]
    foreach xp [list $pad_left $pad_right] {
        rect metal1 [expr {$xp - 0.5}] [expr {min([strip_y $s], $yr)}] [expr {$xp + 0.5}] [expr {max([strip_y $s], $yr)}]
    }
}
set ring_bottom [expr {$loads_y - $ring_y}]
for {set xb 0} {$xb < 160} {incr xb 20} {
    rect metal1 $xb [expr {$top - 0.1}] [expr {$xb + 1.0}] $ring_bottom
}

for {set k 0} {$k < 8} {incr k} {
    set s [expr {1 + 4 * $k}]
    set order [list p${k}p p${k}n VDD VDD]
    for {set j 0} {$j < 4} {incr j} {
        set ys [strip_y [expr {$s + $j}]]
        set net [lindex $order $j]
        via1 [expr {$pad_left + 0.3}] $ys
        if {$net eq "VDD"} {
            rect metal2 [expr {$vdd_x - 0.2}] [expr {$ys - 0.13}] [expr {$pad_left + 0.3}] [expr {$ys + 0.13}]
            via2 $vdd_x $ys
        } else {
            rect metal2 $track_left [expr {$ys - 0.13}] [expr {$pad_left + 0.3}] [expr {$ys + 0.13}]
            via2 [collector_x $net] $ys
        }
    }
    # series joints, n by metal1 and p by metal2
    rect metal1 [expr {$pad_right - 0.5}] [strip_y [expr {$s + 1}]] [expr {$pad_right + 0.5}] [strip_y [expr {$s + 2}]]
    via1 [expr {$pad_right + 0.3}] [strip_y $s]
    via1 [expr {$pad_right + 0.3}] [strip_y [expr {$s + 3}]]
    rect metal2 [expr {$pad_right + 0.17}] [strip_y $s] [expr {$pad_right + 0.43}] [strip_y [expr {$s + 3}]]
}
set vdd_y0 [expr {[strip_y 3] - 0.3}]
set vdd_y1 [expr {[strip_y 32] + 0.3}]
rect metal3 [expr {$vdd_x - 0.3}] $vdd_y0 [expr {$vdd_x + 0.3}] $vdd_y1

# PROJECTION NODES
# Every node has two array tracks and one load stub of the same length, and a collector of the same height.
set collector_y0 [expr {-2.45 - 0.5}]
set collector_y1 [expr {[strip_y 33] + 0.5}]
for {set j 0} {$j <= 16} {incr j} {
    rect metal3 [expr {[shield_x $j] - 0.15}] $collector_y0 [expr {[shield_x $j] + 0.15}] $collector_y1
}
for {set k 0} {$k < 8} {incr k} {
    set r [lindex $lower_row $k]
    foreach side {p n} {
        set node "p$k$side"
        set xc [collector_x $node]
        rect metal3 [expr {$xc - 0.2}] $collector_y0 [expr {$xc + 0.2}] $collector_y1
        foreach row [list $r [expr {$rows - 1 - $r}]] {
            set yt [track_y $node $row]
            rect metal2 $track_left [expr {$yt - 0.13}] [expr {$right + 0.3}] [expr {$yt + 0.13}]
            via2 $xc $yt
        }
    }
}

# PORTS
set index 1
pin VDD metal3 [expr {$vdd_x - 0.3}] [expr {$vdd_y1 - 0.6}] [expr {$vdd_x + 0.3}] $vdd_y1 $index
pin VSS metal4 [expr {$left - 0.3}] [expr {-$py - 0.755}] [expr {$left + 0.9}] [expr {-$py + 0.445}] [incr index]
foreach {gate y} $bus_y {
    pin $gate metal2 [expr {$left - 0.3}] [expr {$y - 0.2}] [expr {$left + 0.3}] [expr {$y + 0.2}] [incr index]
}
for {set k 0} {$k < 8} {incr k} {
    foreach side {p n} {
        set xc [collector_x p$k$side]
        pin p$k$side metal3 [expr {$xc - 0.2}] [expr {$collector_y1 - 0.6}] [expr {$xc + 0.2}] $collector_y1 [incr index]
    }
}

close $listing

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "tanphi_array: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write build/tanphi_array.gds
quit -noprompt
