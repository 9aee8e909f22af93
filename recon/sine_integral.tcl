# ============================================================================
# sine_integral.tcl  sine integral Si(x) for the reconstruction filter
# ============================================================================

namespace eval recon {
    variable si_pieces {}
    variable si_series_limit      4.0
    variable si_asymptotic_limit 24.0
    variable si_piece_width       2.0
    variable si_piece_nodes      14
}

# ----------------------------------------------------------------------------
# Reference evaluation
# ----------------------------------------------------------------------------
# Si(x) = pi/2 + Im(E1(ix) e^(ix)) for x > 0, with E1(ix) from its continued
# fraction (modified Lentz). Exact to rounding but slow below x = 10, so it
# only builds the Chebyshev pieces and serves the tests.

proc recon::si_reference {x} {
    if {$x < 0} { return [expr {-[si_reference [expr {-$x}]]}] }
    if {$x <= $recon::si_series_limit} { return [si_series $x] }
    set br 1.0
    set bi $x
    set cr 1e300
    set ci 0.0
    set norm [expr {$br * $br + $bi * $bi}]
    set dr [expr {$br / $norm}]
    set di [expr {-$bi / $norm}]
    set hr $dr
    set hi $di
    for {set i 2} {$i < 500} {incr i} {
        set a [expr {-($i - 1.0) * ($i - 1.0)}]
        set br [expr {$br + 2.0}]
        set xr [expr {$a * $dr + $br}]
        set xi [expr {$a * $di + $bi}]
        set norm [expr {$xr * $xr + $xi * $xi}]
        set dr [expr {$xr / $norm}]
        set di [expr {-$xi / $norm}]
        set norm [expr {$cr * $cr + $ci * $ci}]
        set cr [expr {$br + $a * $cr / $norm}]
        set ci [expr {$bi - $a * $ci / $norm}]
        set er [expr {$cr * $dr - $ci * $di}]
        set ei [expr {$cr * $di + $ci * $dr}]
        set next [expr {$hr * $er - $hi * $ei}]
        set hi [expr {$hr * $ei + $hi * $er}]
        set hr $next
        if {abs($er - 1.0) + abs($ei) < 1e-16} {
            return [expr {acos(-1) / 2 + cos($x) * $hi - sin($x) * $hr}]
        }
    }
    error "sine integral: continued fraction did not converge at x = $x"
}

# ----------------------------------------------------------------------------
# Fast evaluation
# ----------------------------------------------------------------------------

# Maclaurin series, |x| <= 4
proc recon::si_series {x} {
    set x2 [expr {$x * $x}]
    set term $x
    set sum $x
    for {set n 1} {$n < 40} {incr n} {
        set term [expr {-$term * $x2 / ((2.0 * $n) * (2.0 * $n + 1.0))}]
        set add [expr {$term / (2.0 * $n + 1.0)}]
        set sum [expr {$sum + $add}]
        if {abs($add) < 1e-18} break
    }
    return $sum
}

# Chebyshev pieces of Si itself between the series and the asymptotic
# range. Si is entire, so 14 terms on a piece 2 wide reach about 1e-15.
proc recon::si_build_pieces {} {
    variable si_pieces
    variable si_series_limit
    variable si_asymptotic_limit
    variable si_piece_width
    variable si_piece_nodes
    set pi [expr {acos(-1)}]
    set n $si_piece_nodes
    set si_pieces {}
    for {set start $si_series_limit} {$start < $si_asymptotic_limit - 1e-9} \
            {set start [expr {$start + $si_piece_width}]} {
        set center [expr {$start + $si_piece_width / 2.0}]
        set half [expr {$si_piece_width / 2.0}]
        set values {}
        for {set j 0} {$j < $n} {incr j} {
            lappend values [si_reference [expr {$center + $half * cos($pi * ($j + 0.5) / $n)}]]
        }
        set coefficients {}
        for {set k 0} {$k < $n} {incr k} {
            set sum 0.0
            set j 0
            foreach value $values {
                set sum [expr {$sum + $value * cos($pi * $k * ($j + 0.5) / $n)}]
                incr j
            }
            lappend coefficients [expr {2.0 * $sum / $n}]
        }
        lset coefficients 0 [expr {[lindex $coefficients 0] / 2.0}]
        lappend si_pieces [lreverse $coefficients]
    }
}

proc recon::si {x} {
    variable si_pieces
    set magnitude [expr {abs($x)}]
    if {$magnitude >= 24.0} {
        if {$magnitude == Inf} {
            set value [expr {acos(-1) / 2}]
        } else {
            # Asymptotic series of the auxiliary functions f and g, cut
            # before their terms start to grow (error below 2e-11 at 24)
            set y [expr {1.0 / ($magnitude * $magnitude)}]
            set f [expr {(1.0 + $y * (-2.0 + $y * (24.0 + $y * (-720.0 + $y * (40320.0
                + $y * (-3628800.0 + $y * (479001600.0 + $y * (-87178291200.0
                + $y * (20922789888000.0 + $y * (-6402373705728000.0
                + $y * (2.43290200817664e18 + $y * (-1.1240007277776077e21))))))))))))
                / $magnitude}]
            set g [expr {$y * (1.0 + $y * (-6.0 + $y * (120.0 + $y * (-5040.0
                + $y * (362880.0 + $y * (-39916800.0 + $y * (6227020800.0
                + $y * (-1307674368000.0 + $y * (355687428096000.0
                + $y * (-1.21645100408832e17 + $y * (5.109094217170944e19)))))))))))}]
            set value [expr {acos(-1) / 2 - $f * cos($magnitude) - $g * sin($magnitude)}]
        }
    } elseif {$magnitude > 4.0} {
        set index [expr {int(($magnitude - 4.0) / 2.0)}]
        set t [expr {$magnitude - 5.0 - 2.0 * $index}]
        set t2 [expr {2.0 * $t}]
        set b1 0.0
        set b2 0.0
        foreach coefficient [lindex $si_pieces $index] {
            set b0 [expr {$coefficient + $t2 * $b1 - $b2}]
            set b2 $b1
            set b1 $b0
        }
        set value [expr {$b1 - $t * $b2}]
    } else {
        return [si_series $x]
    }
    return [expr {$x < 0 ? -$value : $value}]
}

recon::si_build_pieces
