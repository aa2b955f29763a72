# Units of Magic's internal grid, 5 nm
proc u {value} { return [expr {int(round($value * 200))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# Tap strip of p+ (psd) or n+ (nsd) diffusion with contacts, local interconnect and metal1, along its longer
# side. The contacts stop short of the ends by inset, so that where a strap meets a rail the two rows of cuts
# keep clear.
proc tap {diffusion x0 y0 x1 y1 {inset 0.1}} {
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    if {$x1 - $x0 < $y1 - $y0} {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect $diffusion [expr {$xc - 0.205}] $y0 [expr {$xc + 0.205}] $y1
        rect locali [expr {$xc - 0.085}] [expr {$y0 + 0.02}] [expr {$xc + 0.085}] [expr {$y1 - 0.02}]
        rect $contact [expr {$xc - 0.085}] [expr {$y0 + $inset}] [expr {$xc + 0.085}] [expr {$y1 - $inset}]
        rect mcon [expr {$xc - 0.085}] [expr {$y0 + $inset}] [expr {$xc + 0.085}] [expr {$y1 - $inset}]
        rect metal1 [expr {$xc - 0.145}] [expr {$y0 + 0.04}] [expr {$xc + 0.145}] [expr {$y1 - 0.04}]
    } else {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect $diffusion $x0 [expr {$yc - 0.205}] $x1 [expr {$yc + 0.205}]
        rect locali [expr {$x0 + 0.02}] [expr {$yc - 0.085}] [expr {$x1 - 0.02}] [expr {$yc + 0.085}]
        rect $contact [expr {$x0 + $inset}] [expr {$yc - 0.085}] [expr {$x1 - $inset}] [expr {$yc + 0.085}]
        rect mcon [expr {$x0 + $inset}] [expr {$yc - 0.085}] [expr {$x1 - $inset}] [expr {$yc + 0.085}]
        rect metal1 [expr {$x0 + 0.04}] [expr {$yc - 0.145}] [expr {$x1 - 0.04}] [expr {$yc + 0.145}]
    }
}

# Port label on metal in the top cell
proc pin {name layer x0 y0 x1 y1 index} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make $index
}
