# =============================================================================
# stability.tcl: loop gain and phase margin of every feedback loop
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl stability.tcl]

# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------

# Main loop: broken by a bench source in series with the VREF pin, which
# drives ref_STATE. The return is read at this net inside col_amp.
set main_return x
set main_states {az_light az_heavy g16_light g16_heavy g64_light g64_heavy}

# Loops broken inside a copy of their cell: name, cell, the net that drives
# the cut gate, the cut device's drain net where the gate net alone is not
# enough, deck, cases of the deck
set cut_loops {
    boost_n  col_amp   gbn      ""  stability_boost.sp {az_light az_heavy g16_light g16_heavy g64_light g64_heavy}
    boost_p  col_amp   gbp      ""  stability_boost.sp {az_light az_heavy g16_light g16_heavy g64_light g64_heavy}
    voref    bias_tree VOREF    ""  stability_bias.sp  {light heavy}
    vcm      bias_tree VCM      ""  stability_bias.sp  {light heavy}
    vbn      bias_tree VBN      n1  stability_bias.sp  {light heavy}
    vbp      bias_tree VBP      p1  stability_bias.sp  {light heavy}
    vbp_col  bias_tree VBP_COL  h2  stability_bias.sp  {light heavy}
    vbp_buf  bias_tree VBP_BUF  h3  stability_bias.sp  {light heavy}
}

set sweep "ac dec 40 10 10g"

# -----------------------------------------------------------------------------
# Analysis cards
# -----------------------------------------------------------------------------

# Control section that writes each case's loop gain as real and imaginary
# parts into loops.txt
proc analysis {sweep saves gains} {
    set cards [list ".save [join $saves]" ".control" "set num_threads=1" $sweep]
    set vectors {}
    dict for {case expression} $gains {
        lappend cards "let t_$case = $expression" "let re_$case = real(t_$case)" "let im_$case = imag(t_$case)"
        lappend vectors re_$case im_$case
    }
    lappend cards "set wr_singlescale" "set wr_vecnames" "wrdata loops.txt [join $vectors]" ".endc"
    return $cards
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

set folder $env(SIGNOFF_DIR)
if {[catch {
    set channel [open $env(SIGNOFF_NETLIST) r]
    set netlist [read $channel]
    close $channel
} message]} {
    measure::fail "stability bench: $message"
}

set decks {}
set saves {}
set gains {}
foreach state $main_states {
    lappend saves "v(x$state.$main_return)" "v(ref_$state)"
    dict set gains $state "v(x$state.$main_return) / (v(ref_$state) - v(x$state.$main_return))"
}
dict set decks main [bench::compose [file join $root benches stability.sp] [file join $folder main] \
    [analysis "ac dec 40 100 2g" $saves $gains]]

foreach {loop cell gate drain deck cases} $cut_loops {
    set place [file join $folder $loop]
    file mkdir $place
    if {[catch {
        set copy [stability::cut_copy $netlist $cell ${cell}_cut $gate $drain]
    } message]} {
        measure::fail "stability bench, $loop: $message"
    }
    set channel [open [file join $place ${cell}_cut.spice] w]
    puts $channel $copy
    close $channel

    set saves {}
    set gains {}
    foreach case $cases {
        lappend saves "v(probe_$case)" "v(cut_$case)"
        dict set gains $case "-v(probe_$case) / v(cut_$case)"
    }
    dict set decks $loop [bench::compose [file join $root benches $deck] $place \
        [concat [list ".include [file join $place ${cell}_cut.spice]"] [analysis $sweep $saves $gains]]]
}

if {[catch {bench::run $decks} message]} {
    measure::fail "stability bench: $message"
}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

proc margins {table cases} {
    set result {}
    foreach case $cases {
        dict set result $case [stability::margin [measure::column $table frequency] \
            [measure::column $table re_$case] [measure::column $table im_$case]]
    }
    return $result
}

set loops {}
if {[catch {
    set table [measure::read_table [file join $folder main loops.txt]]
    dict for {case margin} [margins $table $main_states] {
        dict set loops main_$case $margin
    }
    foreach {loop cell gate drain deck cases} $cut_loops {
        set table [measure::read_table [file join $folder $loop loops.txt]]
        dict for {case margin} [margins $table $cases] {
            dict set loops ${loop}_$case $margin
        }
    }
} message]} {
    measure::fail "stability bench: $message"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Every loop's margin goes out under phase_margin_deg, which the stability
# row judges value by value, and under the loop's own name.
set worst {}
dict for {name margin} $loops {
    measure::figure phase_margin_deg [dict get $margin pm]
    measure::figure pm_${name}_deg [dict get $margin pm]
    measure::figure crossover_${name}_mhz [expr {[dict get $margin crossover] / 1e6}]
    dict set worst $name [dict get $margin pm]
}

# A booster must cross over above the main loop it sits in; every ratio
# goes out under booster_speed_ratio too
foreach loop {boost_n boost_p} {
    foreach state $main_states {
        set ratio [expr {[dict get $loops ${loop}_$state crossover] / [dict get $loops main_$state crossover]}]
        measure::figure booster_speed_ratio $ratio
        measure::figure ${loop}_${state}_speed_ratio $ratio
    }
}

lassign [stability::least $worst] name least
puts "worst loop: $name, [format %.1f $least] deg"
