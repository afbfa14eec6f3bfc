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

# Each loop is broken in a copy of its cell: name, cell, the net that drives
# the cut gate, the cut device's drain net where the gate net alone is not
# enough, deck, cases of the deck. The main loop is cut at the summing-node
# gate of the input pair. A source in series with VREF would move the OTA's
# common mode too, and at ss_cold in autozero it read a negative loop gain
# at low frequency.
#
# Each booster is cut at its own input, the gate on the fold node (Q2 on
# fr, S2 on pr). Cut at the cascode gate it drives, the loop gain tended to
# -0.8 above 100 MHz, because that gate's capacitance dominates the booster
# output and the fold node follows it back passively; it read 9 deg for the
# pMOS booster where a 1 fC kick on gbp at tt rings with a damping of 0.36.
#
# The output clamp is cut at its follower's gate on OUT, while it holds an
# amplifier at gain 64 whose own loop stays closed.
set amp_states {az_light az_heavy g16_light g16_heavy g64_light g64_heavy}
set loops_table [list \
    main     col_amp   X        ""  stability_amp.sp   $amp_states \
    boost_n  col_amp   fr       ""  stability_amp.sp   $amp_states \
    boost_p  col_amp   pr       ""  stability_amp.sp   $amp_states \
    voref    bias_tree VOREF    ""  stability_bias.sp  {light heavy} \
    vcm      bias_tree VCM      ""  stability_bias.sp  {light heavy} \
    vbn      bias_tree VBN      n1  stability_bias.sp  {light heavy} \
    vbp      bias_tree VBP      p1  stability_bias.sp  {light heavy} \
    vbp_col  bias_tree VBP_COL  h2  stability_bias.sp  {light heavy} \
    vbp_buf  bias_tree VBP_BUF  h3  stability_bias.sp  {light heavy} \
    clamp    out_clamp OUT      ""  stability_clamp.sp {light heavy}]

# Loops judged by a row of their own, and the figure that row reads
set own_figures {clamp clamp_phase_margin_deg}

set sweep "ac dec 40 1k 10g"

# Reference kicks: edge times, the delay at which the error is read, and the
# kicked nets of the kick deck
set kick_rise  3e-6
set kick_fall  5e-6
set kick_delay 200e-9
set kicked     {voref vcm}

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

# A copy of a deck with the lines of every other case left out
proc one_case {source case cases folder} {
    set channel [open $source r]
    set lines [split [read $channel] "\n"]
    close $channel
    set others [lsearch -all -inline -not -exact $cases $case]
    set kept {}
    foreach line $lines {
        set foreign 0
        foreach other $others {
            if {[regexp "(^|\[^a-z0-9\])${other}(\[^a-z0-9\]|\$)" $line]} {
                set foreign 1
                break
            }
        }
        if {!$foreign} {
            lappend kept $line
        }
    }
    file mkdir $folder
    set path [file join $folder [file rootname [file tail $source]]_$case.sp]
    set channel [open $path w]
    puts $channel [join $kept "\n"]
    close $channel
    return $path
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
foreach {loop cell gate drain deck cases} $loops_table {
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

    # Each case runs in an ngspice of its own: six amplifiers with their
    # floating nodes in one operating point did not converge.
    set batch {}
    foreach case $cases {
        set saves [list "v(probe_$case)" "v(cut_$case)"]
        set gains [dict create $case "-v(probe_$case) / v(cut_$case)"]
        set source [one_case [file join $root benches $deck] $case $cases [file join $place $case]]
        dict set batch ${loop}_$case [bench::compose $source [file join $place $case] \
            [concat [list ".include [file join $place ${cell}_cut.spice]"] [analysis $sweep $saves $gains]]]
    }
    lappend decks $batch
}

set vectors [lmap net $kicked {string cat v( $net )}]
set kick_cards [list ".param tkick_rise = $kick_rise" ".param tkick_fall = $kick_fall" \
    ".save [join $vectors]" ".control" "set num_threads=1" \
    "tran 1n [expr {$kick_fall + 2.0 * $kick_delay}]" "set wr_singlescale" "set wr_vecnames" \
    "wrdata kick.txt [join $vectors]" ".endc"]
lappend decks [dict create kick [bench::compose [file join $root benches stability_kick.sp] [file join $folder kick] $kick_cards]]

# one loop's decks side by side at a time
foreach batch $decks {
    if {[catch {bench::run $batch} message]} {
        measure::fail "stability bench: $message"
    }
}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

proc margins {table cases loop} {
    set result {}
    foreach case $cases {
        if {[catch {
            dict set result $case [stability::margin [measure::column $table frequency] \
                [measure::column $table re_$case] [measure::column $table im_$case]]
        } message]} {
            error "loop ${loop}_$case: $message"
        }
    }
    return $result
}

set loops {}
if {[catch {
    foreach {loop cell gate drain deck cases} $loops_table {
        foreach case $cases {
            set table [measure::read_table [file join $folder $loop $case loops.txt]]
            dict for {name margin} [margins $table [list $case] $loop] {
                dict set loops ${loop}_$name $margin
            }
        }
    }
    set table [measure::read_table [file join $folder kick kick.txt]]
    set kicks {}
    foreach net $kicked {
        foreach {direction edge} [list rise $kick_rise fall $kick_fall] {
            dict set kicks $net $direction [stability::kick_error $table v($net) $edge $kick_delay]
        }
    }
} message]} {
    measure::fail "stability bench: $message"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Every loop's margin goes out under phase_margin_deg, which the stability
# row judges value by value, or under its own row's figure, and under the
# loop's own name
set worst {}
foreach {loop cell gate drain deck cases} $loops_table {
    set figure phase_margin_deg
    if {[dict exists $own_figures $loop]} {
        set figure [dict get $own_figures $loop]
    }
    foreach case $cases {
        set name ${loop}_$case
        set margin [dict get $loops $name]
        measure::figure $figure [dict get $margin pm]
        measure::figure pm_${name}_deg [dict get $margin pm]
        measure::figure crossover_${name}_mhz [expr {[dict get $margin crossover] / 1e6}]
        dict set worst $figure $name [dict get $margin pm]
    }
}

# A booster must cross over above the main loop it sits in; every ratio
# goes out under booster_speed_ratio too
foreach loop {boost_n boost_p} {
    foreach state $amp_states {
        set ratio [expr {[dict get $loops ${loop}_$state crossover] / [dict get $loops main_$state crossover]}]
        measure::figure booster_speed_ratio $ratio
        measure::figure ${loop}_${state}_speed_ratio $ratio
    }
}

dict for {figure margins} $worst {
    lassign [stability::least $margins] name least
    puts "worst loop under $figure: $name, [format %.1f $least] deg"
}

# Reference errors 200 ns after a kick, worst of both directions
dict for {net errors} $kicks {
    set largest 0.0
    dict for {direction error} $errors {
        measure::figure ${net}_kick_${direction}_mv [expr {1e3 * $error}]
        set largest [expr {max($largest, abs($error))}]
    }
    measure::figure ${net}_kick_mv [expr {1e3 * $largest}]
}
