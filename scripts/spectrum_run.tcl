#!/usr/bin/env tclsh
# Sine on the model, with parameters from a short transistor run

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here ladder.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD_LOGIC} {
    if {![info exists env($name)]} {
        puts stderr "spectrum: $name is not set; run this through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set level $env(SIGNOFF_VDD_LOGIC)

# coherent sine: 491 cycles (a prime) in 8192 samples at 5 MS/s
set cycles 491
set samples 8192
set period 200e-9
set edge 2e-9
set guard 1e-9

# codes that the transistor run re-solves with every hold off
set checked {0 512 960}

# Stop with a message and no figure
proc fail {message} {
    puts stderr "spectrum: $message"
    exit 1
}

set files [dict create]
foreach name {transistor extraction holds model model_sweep sine spectrum spectrum_db params} \
        file {transistor.sp extraction.dat holds.dat model.sp model_sweep.dat sine.sp spectrum.dat
            spectrum_db.dat model_params.txt} {
    dict set files $name [file join $folder $file]
}
foreach name {extraction holds model_sweep spectrum spectrum_db} {
    file delete -force [dict get $files $name]
}

# Write the transistor run: the linearity circuit stepped through the extraction codes
# in half codes, then the checked codes re-solved with every hold off, each in a sweep of
# its own from the held half code below it, as in the linearity deck
if {[catch {ladder::index_body $ladder::codes} body]} {
    fail $body
}
if {[catch {ladder::rail_search vindex} search]} {
    fail $search
}
set probes [ladder::probes]
set lines [list "* possum-ladder transistor points for the model" \
    ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" $body \
    ".control" "set num_threads=1" "save [join $probes]" {*}$search \
    "dc vindex -0.5 [expr {[llength $ladder::codes] - 1}] 0.5" "set sweep = \$curplot" \
    "set wr_singlescale" "set wr_precision=10" "set wr_vecnames" \
    "wrdata [dict get $files extraction] [join $probes]" "unset wr_vecnames" \
    "let resolved = vector([llength $checked])" "let checked = vector([llength $checked])"]
set k 0
foreach code $checked {
    set index [lsearch -exact $ladder::codes $code]
    lappend lines "dc vindex [expr {$index - 0.5}] $index 0.5 vholds 1 0 -1" \
        "let \{\$sweep\}.resolved\[$k\] = (v(outp) - v(outn))\[3\]" \
        "let \{\$sweep\}.checked\[$k\] = $code" "setplot \$sweep"
    incr k
}
lappend lines "setscale checked" "wrdata [dict get $files holds] resolved" ".endc" ".end"
set file [open [dict get $files transistor] w]
puts $file [join $lines \n]
close $file

# Run it
puts "spectrum: simulating the transistor points"
set start [clock milliseconds]
if {[catch {ladder::simulate [dict get $files transistor] [file join $folder transistor.log]} message]} {
    fail $message
}
puts [format "spectrum: transistor points took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {[catch {measure::check_fallbacks [file join $folder transistor.log] 0 \
        [expr {2 * [llength $ladder::codes]}]} fallbacks]} {
    fail $fallbacks
}
puts "gmin_fallbacks = $fallbacks"

# Extract the parameters
if {[catch {
    set table [ladder::read_table [dict get $files extraction] [expr {2 * [llength $ladder::codes]}]]
    set points [ladder::at_codes $table $ladder::codes]
    set extraction [ladder::extract $points]
} message]} {
    fail $message
}
set params [dict get $extraction params]
ladder::write_params [dict get $files params] $params
puts [format "spectrum: array fit within %.3g A, rails within %.3g V of their lines" \
    [dict get $extraction residual] [dict get $extraction rail_residual]]

# Prove the holds neutral at the checked codes, in ideal LSB
set lsb [expr {[measure::ideal_span $ladder::refHigh $ladder::refLow] / 1023.0}]
if {[catch {measure::read_holds [dict get $files holds] $checked} holds]} {
    fail $holds
}
set holdError 0.0
dict for {code resolved} $holds {
    set swept [expr {[ladder::probe $points $code outp] - [ladder::probe $points $code outn]}]
    set holdError [expr {max($holdError, abs($swept - $resolved) / $lsb)}]
}
puts [format "hold_error_lsb = %.6f" $holdError]
if {$holdError > 0.001} {
    fail [format "the swept points differ from the re-solved codes by %.6f LSB, over 0.001 LSB" $holdError]
}

# Sweep the model over every code, and check it at the extraction codes
set file [open [dict get $files model] w]
puts $file [ladder::model_sweep_deck $env(SIGNOFF_HEADER) $params $level [dict get $files model_sweep]]
close $file
if {[catch {
    ladder::simulate [dict get $files model] [file join $folder model.log]
    set model [ladder::read_model_sweep [dict get $files model_sweep]]
} message]} {
    fail $message
}
set worst 0.0
foreach code $ladder::codes {
    set transistor [expr {[ladder::probe $points $code outp] - [ladder::probe $points $code outn]}]
    set worst [expr {max($worst, abs([lindex $model $code] - $transistor) / $lsb)}]
}
puts [format "extraction_error_lsb = %.4f" $worst]
if {$worst > 0.05} {
    fail [format "the model misses the transistor output at an extraction code by %.4f LSB, over 0.05 LSB" $worst]
}
set result [measure::linearity $model [measure::ideal_span $ladder::refHigh $ladder::refLow]]
if {abs([dict get $result gain_error_pct]) > 1.0} {
    fail [format "the model span is %.2f %% off the ideal span" [dict get $result gain_error_pct]]
}
puts [format "model_inl_lsb = %.4f" [dict get $result inl_lsb]]
puts [format "model_dnl_lsb = %.4f" [dict get $result dnl_lsb]]

# Take the amplitude that the codes ask for from the references: 511.5 LSB of the ideal
# differential span. The output resistance under the loads leaves about 0.3 % less, well
# inside the 5 % that the spectrum script allows.
set amplitude [expr {[measure::ideal_span $ladder::refHigh $ladder::refLow] / 2.0}]
puts [format "spectrum: ideal amplitude %.6f V, the model's own %.6f V" $amplitude \
    [expr {([lindex $model end] - [lindex $model 0]) / 2.0}]]

# Take the code of each period
set pi [expr {acos(-1.0)}]
set codes {}
for {set n 0} {$n < $samples} {incr n} {
    set code [expr {round(511.5 + 511.5 * sin(2.0 * $pi * $cycles * $n / $samples))}]
    lappend codes [expr {min(max($code, 0), 1023)}]
}

# Write one PWL source a register output, changing at the start of a period with real edges
set bits [concat $ladder::segments $ladder::fines]
set sources {}
foreach bit $bits {
    set points [list 0 [expr {[ladder::bit_of $bit [lindex $codes 0]] * $level}]]
    set previous [ladder::bit_of $bit [lindex $codes 0]]
    for {set n 1} {$n < $samples} {incr n} {
        set value [ladder::bit_of $bit [lindex $codes $n]]
        if {$value != $previous} {
            set t [expr {$n * $period}]
            lappend points [format %.6e $t] [expr {$previous * $level}] \
                [format %.6e [expr {$t + $edge}]] [expr {$value * $level}]
            set previous $value
        }
    }
    set line "v$bit ${bit}_src 0 pwl("
    set chunks {}
    for {set i 0} {$i < [llength $points]} {incr i 16} {
        lappend chunks "+ [join [lrange $points $i [expr {$i + 15}]]]"
    }
    lappend sources "v$bit ${bit}_src 0 pwl(" {*}$chunks "+ )" "r$bit ${bit}_src $bit 1k"
}

# Write the transient: read the output one guard time ahead of each period's end
set start [expr {$period - $guard}]
set stop [expr {$samples * $period - $guard}]
set lines [list "* possum-ladder model, $cycles-cycle sine in $samples samples at 5 MS/s" \
    ".include \"$env(SIGNOFF_HEADER)\"" "" [ladder::model_circuit $params [expr {$level / 2.0}]] \
    "" "* register outputs" {*}$sources "" \
    ".control" "set num_threads=1" "save outp outn" \
    [format "tran %g %.9g %.9g" $period $stop $start] \
    "linearize v(outp) v(outn)" "let vdiff = v(outp) - v(outn)" \
    "set wr_singlescale" "set wr_precision=10" "wrdata [dict get $files spectrum] vdiff" \
    ".endc" ".end"]
set file [open [dict get $files sine] w]
puts $file [join $lines \n]
close $file

# Run the transient
puts "spectrum: simulating the sine on the model"
set start [clock milliseconds]
if {[catch {ladder::simulate [dict get $files sine] [file join $folder sine.log]} message]} {
    fail $message
}
puts [format "spectrum: sine took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Check every sample: its time, and its value against the model's own output at its code
if {[catch {ladder::read_samples [dict get $files spectrum] $samples $period $guard} data]} {
    fail $data
}
set worst 0.0
foreach sample $data code $codes {
    set worst [expr {max($worst, abs([lindex $sample 1] - [lindex $model $code]) / $lsb)}]
}
puts [format "settled_error_lsb = %.4f" $worst]
if {$worst > 0.02} {
    fail [format "a sample differs from the model's static output at its code by %.4f LSB, over 0.02 LSB" $worst]
}

# Measure the spectrum
set script [file join $here spectrum.tcl]
if {![file exists $script]} {
    fail "$script is missing, so the spectrum cannot be measured"
}
if {[catch {exec tclsh $script [dict get $files spectrum] $cycles [format %.6f $amplitude] \
        [dict get $files spectrum_db] 2>@1} output]} {
    puts $output
    fail "scripts/spectrum.tcl failed"
}
puts $output
