# =============================================================================
# model.tcl: chain model from block runs, against the transistor line
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl cms.tcl]
source [file join $root tcl line.tcl]
source [file join $root tcl model.tcl]

# A bench deck with its includes read in and one line changed, which must
# be there
proc edited {source folder name pattern replacement} {
    set text [bench::expand $source]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        measure::fail "model bench: $source has no line matching $pattern"
    }
    file mkdir $folder
    set path [file join $folder $name.sp]
    bench::write_file $path $text
    return $path
}

set folder $env(SIGNOFF_DIR)
set netlist [bench::read_file $env(SIGNOFF_NETLIST)]

# -----------------------------------------------------------------------------
# Block runs and the transistor line, side by side
# -----------------------------------------------------------------------------

set sources [dict create]

# closed-loop gains and the levels around the autozero release
dict set sources gain [edited [file join $root benches gain.sp] [file join $folder source] gain \
    {^(echo "error16_pct = .*)$} \
    "echo \"gain16 = \$\\&gain16\"\necho \"gain64 = \$\\&gain64\"\necho \"hold_level_v = \$\\&out64a\"\n\\1"]

lassign [bench::open_loop_source $netlist [file join $folder source]] open_loop_source open_loop_names
dict set sources gain_open $open_loop_source
dict set sources settle [file join $root benches settle.sp]
dict set sources model_pixel [file join $root benches model_pixel.sp]

# the order-8 gain-64 line with the sense node saved
set line_source [edited [file join $root benches line_o8g64.sp] [file join $folder source] line_o8g64 \
    {^(wrdata line_o8g64.txt) } {\1 v(fd) }]
bench::write_file $line_source [string map {"save v(busy)" "save v(fd) v(busy)"} [bench::read_file $line_source]]
dict set sources line_o8g64 $line_source

set decks {}
dict for {name source} $sources {
    dict set decks $name [bench::compose $source [file join $folder $name]]
}

# staircase and dark lines of the network
set decks [dict merge $decks [cms::compose_cases [file join $root benches cms.sp] $folder]]

if {[catch {bench::run $decks} logs]} {
    measure::fail "model bench: $logs"
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

proc printed {logs part name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" [dict get $logs $part] -> value] || ![measure::finite $value]} {
        measure::fail "model bench: the $part run printed no $name"
    }
    return $value
}

if {[catch {
    # amplifier
    set gain64 [printed $logs gain gain64]
    set gain16 [printed $logs gain gain16]
    set az_level [printed $logs gain az_level_v]
    set hold_level [printed $logs gain hold_level_v]
    set drift [expr {1e-6 * [printed $logs gain drift_uv_per_us]}]
    set gain_mid_db [printed $logs gain_open open_loop_gain_db]
    set gain_high_db [printed $logs gain_open open_loop_gain_066_db]
    set floor [printed $logs gain_open floor_v]
    set gain_low_db [printed $logs gain_open open_loop_gain_040_db]
    set ratio64 [model::ratio $gain64 $gain_mid_db]
    set ratio16 [model::ratio $gain16 $gain_mid_db]

    # the 1 us from release to the reading holds drift as well as injection
    set injection [expr {$hold_level - $az_level - $drift * 0.99}]

    set settle [measure::read_table [file join $folder settle settle_wave.txt]]
    lassign [model::settling $settle v(out64) 3e-6 6e-6] slew tau
    set gbw [model::gbw $ratio64 $tau]

    # network and buffer
    set halfh [expr {$env(SIGNOFF_VDDH) / 2.0}]
    set halfl [expr {$env(SIGNOFF_VDD) / 2.0}]
    dict for {name result} [cms::analyse_cases $decks $folder $halfh $halfl] {
        set network($name) [lindex $result 1]
    }
    lassign [model::holder [dict get $network(stair) result] [dict get $network(stair) expected] \
                           [dict get $network(dark) result] [dict get $network(dark) expected]] \
        attenuation holder_injection
    set swing [expr {[dict get $network(stair) output] - [dict get $network(dark) output]}]
    set buffer_gain [expr {([dict get $network(stair) buffer] - [dict get $network(dark) buffer]) / $swing}]
    set buffer_shift [expr {[dict get $network(dark) buffer] - $buffer_gain * [dict get $network(dark) output]}]
    set vcm [expr {[dict get $network(dark) output] - [dict get $network(dark) result]}]

} message]} {
    measure::fail "model bench: $message"
}

# -----------------------------------------------------------------------------
# Transistor line
# -----------------------------------------------------------------------------

set mode {o8g64 8 64 zero}
if {[catch {
    set line::vdd $env(SIGNOFF_VDD)
    set params [measure::read_deck [dict get $decks line_o8g64]]
    set table(line) [measure::read_table [file join $folder line_o8g64 line_o8g64.txt]]
    set transistor [lindex [line::analyse $table(line) $params [list $mode]] 0]
    set lines [list "time v(fd)"]
    foreach time [dict get $table(line) [dict get $table(line) _scale]] value [dict get $table(line) v(fd)] {
        lappend lines [format "%.9e %.9e" $time $value]
    }
    bench::write_file [file join $folder fd.txt] "[join $lines \n]\n"
    set start [measure::param $params start]
    lassign [line::spans $table(line) {o8g64}] level spans
    set fd_mean [model::mean_between $table(line) v(fd) {*}[lindex $spans 0]]

    # pixel follower about the sense node's level in the line
    set pixel [measure::read_table [file join $folder model_pixel model_pixel.txt]]
    lassign [model::window [dict get $pixel [dict get $pixel _scale]] [dict get $pixel v(col)] \
                 $fd_mean $model::pixel_window] levels columns
    lassign [measure::line_fit $levels $columns] pixel_gain fd_level col_level

    # column settling from the autozero release to the first track
    set cycle [measure::param $params cycle]
    set first [expr {[measure::param $params zero] - $cycle}]
    set release [model::release_instant $first $cycle 64]
    set first_track [expr {$first + [dict get $measure::plan 64 setup] * $cycle - $model::lead}]
    lassign [model::column_settling $table(line) [list $pixel_gain $fd_level $col_level] $release $first_track \
                 [measure::hold_instants $first $cycle 64 8]] column_settling column_tau
} message]} {
    measure::fail "model bench, transistor line: $message"
}

# -----------------------------------------------------------------------------
# Model line: the sequencer RTL and the model, kT/C drawn from a fixed seed
# -----------------------------------------------------------------------------

set parameters [dict create \
    pixel_gain $pixel_gain pixel_fd_level $fd_level pixel_col_level $col_level \
    column_settling $column_settling column_tau $column_tau \
    amp_ratio16 $ratio16 amp_ratio64 $ratio64 \
    amp_gain_low_db $gain_low_db amp_gain_mid_db $gain_mid_db amp_gain_high_db $gain_high_db \
    amp_gbw $gbw amp_slew [expr {1e-6 * $slew}] amp_az_level $az_level amp_injection $injection \
    amp_drift $drift amp_floor $floor \
    holder_attenuation $attenuation holder_injection $holder_injection \
    buffer_gain $buffer_gain buffer_shift $buffer_shift \
    temperature [expr {$env(SIGNOFF_TEMP) + 273.15}] noise_seed 7 \
    vcm $vcm start_ns [expr {1e9 * $start}]]
bench::write_file [file join $folder model_parameters.txt] \
    "[join [lmap {name value} $parameters {format "%-20s %.9g" $name $value}] \n]\n"

set sources [concat [file join $root rtl cms_sequencer.sv] [lsort [glob [file join $root rtl model *.sv]]] \
    [file join $root benches model_tb.sv]]
if {[catch {
    exec iverilog -g2012 -Wall -s model_tb -o [file join $folder model.vvp] {*}$sources 2>@1
    set log [exec sh -c "cd [list $folder] && exec vvp -n model.vvp +waveform=fd.txt [join [model::plusargs $parameters]]" 2>@1]
    bench::write_file [file join $folder model.log] $log
    set model [model::read_log $log]

    # the same line with a static column, for comparison
    set static_parameters [dict replace $parameters column_settling 0.0]
    set log [exec sh -c "cd [list $folder] && exec vvp -n model.vvp +waveform=fd.txt [join [model::plusargs $static_parameters]]" 2>@1]
    bench::write_file [file join $folder model_static.log] $log
    set static_model [model::read_log $log]
} message]} {
    measure::fail "model bench, model run: $message"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

if {[catch {
    set held [concat [dict get $transistor reset] [dict get $transistor signal]]
    set model_held [lmap pair [dict get $model holds] {lindex $pair 1}]
    lassign [model::hold_offset $model_held $held] hold_offset hold_spread
    set hold_agreement [model::hold_agreement $model_held $held]
    set static_held [lmap pair [dict get $static_model holds] {lindex $pair 1}]
    set static_agreement [model::hold_agreement $static_held $held]
    lassign [model::hold_offset $static_held $held] static_offset
} message]} {
    measure::fail "model bench: $message"
}
set result [dict get $model model_result_v]
set reference [dict get $transistor result]

puts [format "model: order-8 gain-64 CMS result %.3f mV (model), %.3f mV (transistors: col_amp extracted, other blocks schematic)" \
    [expr {1e3 * $result}] [expr {1e3 * $reference}]]
puts "model: kT/C drawn with seed 7; parameters in model_parameters.txt"
puts [format "model: held levels within %.2f mV of the transistors, %.2f mV with a static column (COL without its settling after the autozero release)" \
    [expr {1e3 * $hold_agreement}] [expr {1e3 * $static_agreement}]]
measure::figure cms_error_mv              [expr {1e3 * abs($result - $reference)}]
measure::figure model_result_mv           [expr {1e3 * $result}]
measure::figure transistor_result_mv      [expr {1e3 * $reference}]
measure::figure hold_agreement_mv         [expr {1e3 * $hold_agreement}]
measure::figure hold_offset_mv            [expr {1e3 * $hold_offset}]
measure::figure hold_spread_mv            [expr {1e3 * $hold_spread}]
measure::figure static_hold_agreement_mv  [expr {1e3 * $static_agreement}]
measure::figure static_hold_offset_mv     [expr {1e3 * $static_offset}]
measure::figure column_settling_mv        [expr {1e3 * $column_settling}]
measure::figure column_tau_ns             [expr {1e9 * $column_tau}]
measure::figure gbw_mhz                   [expr {1e-6 * $gbw}]
measure::figure slew_v_per_us             [expr {1e-6 * $slew}]
measure::figure settle_tau_ns             [expr {1e9 * $tau}]
measure::figure open_loop_gain_db         $gain_mid_db
measure::figure closed_loop_gain64        $gain64
measure::figure closed_loop_gain16        $gain16
measure::figure injection_mv              [expr {1e3 * $injection}]
measure::figure holder_attenuation        $attenuation
measure::figure holder_injection_mv       [expr {1e3 * $holder_injection}]
measure::figure buffer_gain               $buffer_gain
measure::figure pixel_gain                $pixel_gain
