#!/usr/bin/env tclsh
# Model against transistors

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here ladder.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD_LOGIC} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run this through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)

# Stop with a message and no figure
proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Name the run's files
set files [dict create]
foreach name {transistor extraction linearity holds model model_sweep params} \
        suffix {.sp .dat .dat .dat .sp .dat .txt} {
    dict set files $name [file join $folder $name$suffix]
}
dict set files model_sweep [file join $folder model_sweep.dat]
dict set files params [file join $folder model_params.txt]

# Write the transistor deck: the linearity sweep, writing the extraction probes as well
if {[catch {ladder::sweep_body $files} body]} {
    fail $body
}
set file [open [dict get $files transistor] w]
puts $file "* possum-ladder transistor sweep for the model"
puts $file ".include \"$env(SIGNOFF_HEADER)\""
puts $file ".include \"$env(SIGNOFF_NETLIST)\""
puts $file $body
close $file

# Run the transistor sweep
foreach name {extraction linearity holds} {
    file delete -force [dict get $files $name]
}
puts "model: simulating the transistor sweep"
set start [clock milliseconds]
if {[catch {ladder::simulate [dict get $files transistor] [file join $folder transistor.log]} message]} {
    fail $message
}
puts [format "model: transistor sweep took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {[catch {measure::check_fallbacks [file join $folder transistor.log] 8} fallbacks]} {
    fail $fallbacks
}
puts "gmin_fallbacks = $fallbacks"

# Read the sweep and prove the holds neutral, as the linearity bench does
if {[catch {measure::read_sweep [dict get $files linearity] 1024} sweep]} {
    fail $sweep
}
if {[catch {measure::hold_error [dict get $files holds] [dict get $sweep diff]} holdError]} {
    fail $holdError
}
puts [format "hold_error_lsb = %.6f" $holdError]
if {$holdError > 0.001} {
    fail [format "the sweep differs from the re-solved codes by %.6f LSB, over 0.001 LSB" $holdError]
}
set transistor [dict get $sweep diff]

# Extract the parameters at the codes where one leg of each ladder changes
if {[catch {
    set table [ladder::read_table [dict get $files extraction] 2048]
    set points [ladder::at_codes $table $ladder::codes]
    set extraction [ladder::extract $points]
} message]} {
    fail $message
}
set params [dict get $extraction params]
ladder::write_params [dict get $files params] $params
puts [format "model: array fit within %.3g A, rails within %.3g V of their lines" \
    [dict get $extraction residual] [dict get $extraction rail_residual]]
puts "model: [dict size $params] parameters in [dict get $files params]"

# Sweep the model over every code
set file [open [dict get $files model] w]
puts $file [ladder::model_sweep_deck $env(SIGNOFF_HEADER) $params $env(SIGNOFF_VDD_LOGIC) \
    [dict get $files model_sweep]]
close $file
file delete -force [dict get $files model_sweep]
puts "model: simulating the model"
set start [clock milliseconds]
if {[catch {ladder::simulate [dict get $files model] [file join $folder model.log]} message]} {
    fail $message
}
if {[catch {ladder::read_model_sweep [dict get $files model_sweep]} model]} {
    fail $model
}
puts [format "model: model sweep took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Check both transfers against the span that the references ask for
set span [measure::ideal_span $ladder::refHigh $ladder::refLow]
foreach name {transistor model} {
    set result($name) [measure::linearity [set $name] $span]
    set gain [dict get $result($name) gain_error_pct]
    if {abs($gain) > 1.0} {
        fail [format "the %s span is %.2f %% off the ideal span" $name $gain]
    }
}

# Check the model at the extraction codes themselves
set lsb [dict get $result(transistor) lsb]
set worst 0.0
foreach code $ladder::codes {
    set error [expr {abs([lindex $model $code] - [lindex $transistor $code]) / $lsb}]
    if {$error > $worst} {
        set worst $error
        set worstCode $code
    }
}
puts [format "model: worst error at the extraction codes %.4f LSB at code %d" $worst $worstCode]
puts [format "extraction_error_lsb = %.4f" $worst]
if {$worst > 0.05} {
    fail [format "the model misses the transistor output at code %d by %.4f LSB, over 0.05 LSB" $worstCode $worst]
}

# Compare the INL code by code
lassign [ladder::inl_match $transistor $model] match matchCode matchSigned
puts [format "model: transistor INL %+.3f LSB at code %d, model INL %+.3f LSB at code %d" \
    [dict get $result(transistor) inl_signed] [dict get $result(transistor) inl_code] \
    [dict get $result(model) inl_signed] [dict get $result(model) inl_code]]
puts [format "model: worst INL difference %+.4f LSB at code %d" $matchSigned $matchCode]
puts [format "inl_match_lsb = %.4f" $match]
puts [format "inl_lsb = %.4f" [dict get $result(model) inl_lsb]]
puts [format "dnl_lsb = %.4f" [dict get $result(model) dnl_lsb]]
puts [format "transistor_inl_lsb = %.4f" [dict get $result(transistor) inl_lsb]]
