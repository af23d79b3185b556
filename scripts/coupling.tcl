# Wiring capacitance between the bottom-plate nets and X of the input array, from its extracted netlist

namespace eval coupling {
    variable number {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[fpnumk])?f?$}
    variable scales {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}

    # bottom-plate nets of each side in the order of the DAC, CAC plate first
    variable plates {
        P {AP BP4 BP3 BP2 BP1 BP0 TBP}
        N {AN BN4 BN3 BN2 BN1 BN0 TBN}
    }
}

# a SPICE number with its scale suffix, in farads
proc coupling::farads {text} {
    variable number
    variable scales
    if {![regexp $number [string tolower $text] -> mantissa - - suffix]} {
        error "capacitance \"$text\" is not a number"
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

proc coupling::key {first second} {
    return [lsort [list [string toupper $first] [string toupper $second]]]
}

# Capacitors of one subcircuit, summed for each pair of nets (a dict keyed by
# the sorted pair), and the nets that the subcircuit names at all.
proc coupling::read_netlist {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuation lines joined to the line before
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set pairs [dict create]
    set nets {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            foreach net [lrange $words 2 end] {
                if {[string first = $net] < 0} {
                    lappend nets [string toupper $net]
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ne "c"} {
            foreach net [lrange $words 1 end] {
                if {[string first = $net] < 0} {
                    lappend nets [string toupper $net]
                }
            }
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line \"$line\" has no value"
        }
        lassign $words - a b value
        regsub -nocase {^c=} $value {} value
        set value [farads $value]
        lappend nets [string toupper $a] [string toupper $b]
        if {[string equal -nocase $a $b]} {
            continue
        }
        set pair [key $a $b]
        if {[dict exists $pairs $pair]} {
            set value [expr {[dict get $pairs $pair] + $value}]
        }
        dict set pairs $pair $value
    }
    if {!$found} {
        error "$path holds no subcircuit $cell"
    }
    if {$inside} {
        error "subcircuit $cell in $path has no .ends"
    }
    if {[dict size $pairs] == 0} {
        error "subcircuit $cell in $path holds no capacitor between two nets"
    }
    return [list $pairs [lsort -unique $nets]]
}

proc coupling::between {pairs first second} {
    set key [key $first $second]
    return [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
}

# Figures in fF, in print order: each neighbouring pair of the DAC order on
# each side, the worst pair of DAC and CT nets anywhere, the MSB against the
# CAC plate of its side, each plate net against the X of its side, and X to
# AVSS.
proc coupling::figures {pairs nets} {
    variable plates
    foreach net {XP XN AVSS} {
        lappend wanted $net
    }
    dict for {side names} $plates {
        lappend wanted {*}$names
    }
    foreach net $wanted {
        if {$net ni $nets} {
            error "the netlist has no net $net"
        }
    }

    set figures [dict create]
    dict for {side names} $plates {
        foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
            dict set figures "pair_${first}_${second}_ff" [expr {[between $pairs $first $second] * 1e15}]
        }
    }

    set bits {}
    dict for {side names} $plates {
        lappend bits {*}[lrange $names 1 end]
    }
    set worst -1.0
    set worst_pair {}
    foreach first $bits {
        foreach second $bits {
            if {[string compare $first $second] >= 0} {
                continue
            }
            set value [between $pairs $first $second]
            if {$value > $worst} {
                set worst $value
                set worst_pair [list $first $second]
            }
        }
    }
    dict set figures worst_pair_ff [expr {$worst * 1e15}]

    set msb_p [between $pairs BP4 AP]
    set msb_n [between $pairs BN4 AN]
    dict set figures msb_cac_ff [expr {max($msb_p, $msb_n) * 1e15}]

    dict for {side names} $plates {
        foreach net $names {
            dict set figures "x_${net}_ff" [expr {[between $pairs X$side $net] * 1e15}]
        }
    }

    set xp [between $pairs XP AVSS]
    set xn [between $pairs XN AVSS]
    dict set figures xp_avss_ff [expr {$xp * 1e15}]
    dict set figures xn_avss_ff [expr {$xn * 1e15}]
    dict set figures x_avss_difference_ff [expr {abs($xp - $xn) * 1e15}]
    return [list $figures $worst_pair]
}

# Command line of the bench: the netlist from the argument or $SIGNOFF_NETLIST
proc coupling::main {argv} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        puts stderr "coupling.tcl: no netlist given and SIGNOFF_NETLIST is not set"
        exit 1
    }
    if {[catch {
        lassign [read_netlist $path input_array] pairs nets
        lassign [figures $pairs $nets] figures worst_pair
    } message]} {
        puts stderr "coupling.tcl: $message"
        exit 1
    }
    puts "worst pair of DAC and CT nets: [join $worst_pair { and }]"
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
