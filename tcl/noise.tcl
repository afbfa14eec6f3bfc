# =============================================================================
# noise.tcl: CMS-weighted noise referred to the column input
# =============================================================================

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # order-8 gain-64 line; sample spacing and gap come from the sequencer
    variable order   8
    variable spacing {}
    variable gap     {}

    # the same estimate at the lower orders, at the same spacing and gap
    variable lower_orders {
        noise_cds_uv 1
        noise_o2_uv  2
        noise_o4_uv  4
    }

    # holder capacitance and the kT/C terms at the network output: both
    # averages (one kT/C each, sampling and sharing together), the output
    # node reset and the ADC sampling load
    variable capacitance 1e-12
    variable kt_c_terms  4

    # blocks by instance path, first match wins
    variable blocks {
        pixel_uv      {onoise_*xpixel.*}
        col_source_uv {onoise_*xdut.xsource.*}
        col_amp_uv    {onoise_*xdut.xamp.*}
        bias_tree_uv  {onoise_*xdut.xbias.*}
        clamp_uv      {onoise_*xdut.xclamp.*}
    }
}

# Sample spacing and the gap from the last reset sample to the first signal
# sample at gain 64, from the sequencer's window lengths and the benches' clock
proc noise::plan {rtl deck} {
    foreach path [list $rtl $deck] {
        if {![file readable $path]} {
            error "no file at $path"
        }
    }
    set channel [open $rtl r]
    set logic [read $channel]
    close $channel
    foreach name {slot_len transfer_len} {
        if {![regexp "\\y$name\\s*=\\s*gain_next\\s*\\?\\s*8'd(\\d+)\\s*:" $logic -> cycles($name)]} {
            error "$rtl sets no gain-64 $name"
        }
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.param\s+cycle\s*=\s*([0-9.eE+-]+)(n|u)?\s*$} $text -> number unit]
            || ![string is double -strict $number] || $number <= 0} {
        error "$deck sets no clock cycle"
    }
    set period [expr {$number * ([string tolower $unit] eq "u" ? 1e-6 : ($unit eq "" ? 1.0 : 1e-9))}]
    return [dict create cycle $period \
        spacing [expr {$cycles(slot_len) * $period}] \
        gap [expr {($cycles(slot_len) + $cycles(transfer_len)) * $period}]]
}

namespace eval noise {
    set plan [plan [file join $root rtl cms_sequencer.sv] [file join $root benches line_chain.sp]]
    set spacing [dict get $plan spacing]
    set gap [dict get $plan gap]
    unset plan
}

# wrdata puts vector names with spaces in the header (the resistor parts read
# "..._body 1/f noise") and repeats a few part names, so the header is rebuilt
# and the table is cut to the scale, the total and one column a device.
proc noise::device_table {folder name} {
    set source [file join $folder $name.txt]
    if {![file readable $source]} {
        error "no table at $source"
    }
    set channel [open $source r]
    gets $channel header
    set names {}
    foreach word [regexp -all -inline {\S+} $header] {
        if {[regexp {^(frequency|[io]noise_)} $word] || [llength $names] == 0} {
            lappend names $word
        } else {
            lset names end "[lindex $names end]_$word"
        }
    }

    set known [dict create]
    foreach vector $names {
        dict set known $vector 1
    }
    set keep 0
    set kept [lindex $names 0]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set vector [lindex $names $index]
        if {![string match onoise_* $vector] || $vector in $kept} {
            continue
        }
        set part 0
        set cut [string first _ $vector 7]
        while {$cut >= 0} {
            if {[dict exists $known [string range $vector 0 $cut-1]]} {
                set part 1
                break
            }
            set cut [string first _ $vector $cut+1]
        }
        if {!$part} {
            lappend keep $index
            lappend kept $vector
        }
    }

    set target [file join $folder ${name}_devices.txt]
    set output [open $target w]
    puts $output [join $kept " "]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            error "$source line $row has [llength $values] fields for [llength $names] vectors"
        }
        set selected {}
        foreach index $keep {
            lappend selected [lindex $values $index]
        }
        puts $output [join $selected " "]
    }
    close $channel
    close $output
    return [measure::read_table $target]
}

# Device columns: every onoise column that is not a part of another
proc noise::devices {table} {
    set names [lsearch -all -inline -glob [dict keys $table] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set devices {}
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices $name
        }
    }
    return $devices
}

# Weighted rms output of one column. The low and middle bands take the
# transfer function point by point; above them it swings faster than any
# sensible grid, so the high band takes its mean over frequency.
proc noise::weighted {low middle high column order} {
    variable spacing
    variable gap
    set total 0.0
    foreach table [list $low $middle] {
        set rms [measure::cms_noise [dict get $table frequency] [measure::column $table $column] $order $spacing $gap]
        set total [expr {$total + $rms ** 2}]
    }
    set rms [measure::band_noise [dict get $high frequency] [measure::column $high $column]]
    return [expr {sqrt($total + [measure::cms_mean_square $order] * $rms ** 2)}]
}

# Input-referred figures in uV rms
proc noise::referred {low middle high gain kelvin} {
    variable order
    variable lower_orders
    variable blocks
    variable capacitance
    variable kt_c_terms
    if {$gain <= 1} {
        error "column gain $gain is not an amplifier's"
    }
    set previous 0
    foreach table [list $low $middle $high] {
        if {[dict get $table _scale] ne "frequency"} {
            error "noise tables must have frequency as their scale"
        }
        set bottom [lindex [dict get $table frequency] 0]
        if {$bottom < $previous} {
            error "the frequency bands overlap ($bottom Hz below $previous Hz)"
        }
        set previous [lindex [dict get $table frequency] end]
    }
    set total [weighted $low $middle $high onoise_spectrum $order]
    set kt_c [expr {sqrt($kt_c_terms * 1.380649e-23 * $kelvin / $capacitance)}]

    set result [dict create]
    dict set result input_uv [expr {1e6 * sqrt($total ** 2 + $kt_c ** 2) / $gain}]
    dict set result transistor_uv [expr {1e6 * $total / $gain}]
    dict set result kt_c_uv [expr {1e6 * $kt_c / $gain}]

    # lower orders and plain CDS, same kT/C terms
    foreach {name lower} $lower_orders {
        set rms [weighted $low $middle $high onoise_spectrum $lower]
        dict set result $name [expr {1e6 * sqrt($rms ** 2 + $kt_c ** 2) / $gain}]
    }

    # contributions by block, in quadrature
    set sums [dict create]
    foreach {name pattern} $blocks {
        dict set sums $name 0.0
    }
    dict set sums other_uv 0.0
    set each {}
    foreach device [devices $low] {
        set power [expr {[weighted $low $middle $high $device $order] ** 2}]
        lappend each [list $device [expr {1e6 * sqrt($power) / $gain}]]
        set block other_uv
        foreach {name pattern} $blocks {
            if {[string match -nocase $pattern $device]} {
                set block $name
                break
            }
        }
        dict set sums $block [expr {[dict get $sums $block] + $power}]
    }
    dict for {name power} $sums {
        dict set result $name [expr {1e6 * sqrt($power) / $gain}]
    }
    dict set result devices [lsort -real -decreasing -index 1 $each]
    return $result
}

# Instance path of a device column, as the netlist names it
proc noise::device_name {column} {
    regsub {^onoise_} $column {} name
    regsub {\.n?sg13_\w+$} $name {} name
    return $name
}
