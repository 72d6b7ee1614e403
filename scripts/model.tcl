#!/usr/bin/env tclsh
# Model against transistors

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here ladder.tcl]
source [file join $here blocks.tcl]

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
foreach name {transistor extraction linearity holds leg_switch reference_loop} \
        file {transistor.sp extraction.dat linearity.dat holds.dat leg_switch.sp reference_loop.sp} {
    dict set files $name [file join $folder $file]
}
foreach name {fit prediction} {
    dict set files ${name}_deck [file join $folder model_$name.sp]
    dict set files ${name}_sweep [file join $folder model_${name}_sweep.dat]
    dict set files ${name}_params [file join $folder model_params_$name.txt]
}

# Run the block benches at this corner, on the same header and netlist as the sweep
if {[catch {list [blocks::switch_body] [blocks::rail_body $folder]} bodies]} {
    fail $bodies
}
foreach name {leg_switch reference_loop} body $bodies {
    set file [open [dict get $files $name] w]
    puts $file [blocks::deck $name $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $body]
    close $file
    file delete -force [file join $folder $name.log]
    puts "model: simulating the $name block run"
    if {[catch {ladder::simulate [dict get $files $name] [file join $folder $name.log]} message]} {
        fail $message
    }
}

# Read the switch resistance, offsets and R_cl from the block runs
if {[catch {
    set switchFigures [blocks::read_figures [file join $folder leg_switch.log] $blocks::switchFigures]
    set railFigures [blocks::read_figures [file join $folder reference_loop.log] $blocks::railFigures]
    set blockParams [blocks::switch_params $switchFigures]
    set rails [blocks::rail_params $railFigures [ladder::buffer_wire rwbufh] [ladder::buffer_wire rwbufl]]
    set blockParams [dict merge $blockParams [dict get $rails params]]
} message]} {
    fail $message
}
puts [format "model: rails at code %d carry %.3f mA (high) and %.3f mA (low)" $blocks::railCode \
    [expr {[dict get $rails current h] * 1e3}] [expr {[dict get $rails current l] * 1e3}]]
puts [format "ron_p_ohm = %.4f" [dict get $switchFigures ron_p_ohm]]
puts [format "ron_n_ohm = %.4f" [dict get $switchFigures ron_n_ohm]]
foreach rail {h l} {
    puts [format "offset_%s_mv = %.4f" $rail [expr {[dict get $blockParams offset_$rail] * 1e3}]]
    puts [format "rcl_%s_ohm = %.4f" $rail [dict get $blockParams rcl_$rail]]
}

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
if {[catch {measure::check_fallbacks [file join $folder transistor.log] 0} fallbacks]} {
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
set params(fit) [dict get $extraction params]
puts [format "model: array fit within %.3g A, rails within %.3g V of their lines" \
    [dict get $extraction residual] [dict get $extraction rail_residual]]

# Predict from the sweep's array and the block runs' switches and rails
if {[catch {blocks::predict $params(fit) $blockParams} params(prediction)]} {
    fail $params(prediction)
}
foreach name {fit prediction} {
    ladder::write_params [dict get $files ${name}_params] $params($name)
    puts "model: [dict size $params($name)] parameters of the $name in [dict get $files ${name}_params]"
}

# Show the sweep's own switches and rails beside the block runs'
foreach prefix {rhigh rlow} figure {ron_p_ohm ron_n_ohm} {
    set values [dict values [dict filter $params(fit) key ${prefix}_*]]
    puts [format "model: the sweep's %s switches span %.2f to %.2f ohm, the block run gives %.2f ohm" \
        $prefix [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
        [dict get $switchFigures $figure]]
}
foreach rail {h l} {
    puts [format "model: the sweep's rail %s has offset %.4f mV and R_cl %.4f ohm" $rail \
        [expr {[dict get $params(fit) offset_$rail] * 1e3}] [dict get $params(fit) rcl_$rail]]
}

# Sweep both models over every code
foreach name {fit prediction} {
    set file [open [dict get $files ${name}_deck] w]
    puts $file [ladder::model_sweep_deck $env(SIGNOFF_HEADER) $params($name) $env(SIGNOFF_VDD_LOGIC) \
        [dict get $files ${name}_sweep]]
    close $file
    file delete -force [dict get $files ${name}_sweep]
    puts "model: simulating the $name"
    if {[catch {
        ladder::simulate [dict get $files ${name}_deck] [file join $folder model_$name.log]
        ladder::read_model_sweep [dict get $files ${name}_sweep]
    } model($name)]} {
        fail $model($name)
    }
}

# Check every transfer against the span that the references ask for
set span [measure::ideal_span $ladder::refHigh $ladder::refLow]
set result(transistor) [measure::linearity $transistor $span]
foreach name {fit prediction} {
    set result($name) [measure::linearity $model($name) $span]
}
foreach name {transistor fit prediction} {
    set gain [dict get $result($name) gain_error_pct]
    if {abs($gain) > 1.0} {
        fail [format "the %s span is %.2f %% off the ideal span" $name $gain]
    }
}

# Check the fit at the extraction codes themselves
set lsb [dict get $result(transistor) lsb]
set worst 0.0
foreach code $ladder::codes {
    set error [expr {abs([lindex $model(fit) $code] - [lindex $transistor $code]) / $lsb}]
    if {$error > $worst} {
        set worst $error
        set worstCode $code
    }
}
puts [format "model: worst error of the fit at the extraction codes %.4f LSB at code %d" $worst $worstCode]
puts [format "extraction_error_lsb = %.4f" $worst]
if {$worst > 0.05} {
    fail [format "the fit misses the transistor output at code %d by %.4f LSB, over 0.05 LSB" $worstCode $worst]
}

# Compare the INL code by code, the prediction under the row's name
puts [format "model: transistor INL %+.3f LSB at code %d" \
    [dict get $result(transistor) inl_signed] [dict get $result(transistor) inl_code]]
foreach name {prediction fit} prefix {"" sweep_} {
    lassign [ladder::inl_match $transistor $model($name)] match matchCode matchSigned
    puts [format "model: %s INL %+.3f LSB at code %d, worst difference %+.4f LSB at code %d" $name \
        [dict get $result($name) inl_signed] [dict get $result($name) inl_code] $matchSigned $matchCode]
    puts [format "%sinl_match_lsb = %.4f" $prefix $match]
    puts [format "%sinl_lsb = %.4f" $prefix [dict get $result($name) inl_lsb]]
    puts [format "%sdnl_lsb = %.4f" $prefix [dict get $result($name) dnl_lsb]]
}
puts [format "transistor_inl_lsb = %.4f" [dict get $result(transistor) inl_lsb]]
