# Linearity measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts linearity.tcl]
source [file join $root scripts measure.tcl]

# Run the post script on one case; return {exit-code figures stderr}
proc run_case {name} {
    global cases script
    set path [file join $cases linearity_$name.dat]
    set status 0
    if {[catch {exec tclsh $script $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Return 1 when every named figure is within its tolerance of the expected value
proc near {figures expected} {
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            return "$name missing"
        }
        set got [dict get $figures $name]
        if {abs($got - $value) > $tolerance} {
            return "$name = $got, expected $value"
        }
    }
    return 1
}

# Return the library's result for one case
proc measure_case {name} {
    global cases
    set sweep [measure::read_sweep [file join $cases linearity_$name.dat]]
    return [measure::linearity [dict get $sweep diff] [measure::ideal_span 2.1 0.6]]
}

# One 2 LSB step at code 640; the INL before it is -k/1022, worst -639/1022 at code 639
test step-figures {2 LSB step gives DNL +1 and INL 639/1022} -body {
    lassign [run_case step] status figures
    list $status [near $figures {
        inl_lsb 0.62524 0.0005 dnl_lsb 1.0 0.0005 missing_codes 0 0 gain_error_pct 0.0 0.001
    }]
} -result {0 1}

test step-position {step sits at code 640, worst INL just below it} -body {
    set result [measure_case step]
    list [dict get $result dnl_code] [format %.4f [dict get $result dnl_signed]] \
        [dict get $result inl_code] [format %.4f [dict get $result inl_signed]]
} -result {640 1.0000 639 -0.6252}

test rails {rail columns are read at codes 0 and 512} -body {
    lassign [run_case step] status figures
    near $figures {
        vrefh_code0_v 2.1 1e-7 vrefl_code0_v 0.6 1e-7
        vrefh_code512_v 2.098976 1e-7 vrefl_code512_v 0.600512 1e-7
    }
} -result 1

# Unequal errors in both orders: the worst is found early and late, with either sign
test unequal-first {worst errors early, smaller error late, gain -1.2 %} -body {
    lassign [run_case unequal_first] status figures
    list $status [near $figures {
        inl_lsb 0.8 0.0005 dnl_lsb 0.8 0.0005 missing_codes 0 0 gain_error_pct -1.2 0.001
    }]
} -result {0 1}

test unequal-first-position {worst INL +0.8 at 205, worst DNL -0.8 at 206} -body {
    set result [measure_case unequal_first]
    list [dict get $result inl_code] [format %.3f [dict get $result inl_signed]] \
        [dict get $result dnl_code] [format %.3f [dict get $result dnl_signed]]
} -result {205 0.800 206 -0.800}

test unequal-last {smaller error early, worst errors late, gain +0.5 %} -body {
    lassign [run_case unequal_last] status figures
    list $status [near $figures {
        inl_lsb 0.8 0.0005 dnl_lsb 0.8 0.0005 missing_codes 0 0 gain_error_pct 0.5 0.001
    }]
} -result {0 1}

test unequal-last-position {worst INL -0.8 at 705, worst DNL +0.8 at 706} -body {
    set result [measure_case unequal_last]
    list [dict get $result inl_code] [format %.3f [dict get $result inl_signed]] \
        [dict get $result dnl_code] [format %.3f [dict get $result dnl_signed]]
} -result {705 -0.800 706 0.800}

# Complement error: the sum of a code's output and its complement's, in endpoint LSB
test complement-known {pairs 300/723 at +0.4 LSB and 100/923 at -0.15 LSB} -body {
    lassign [run_case complement] status figures
    set result [measure::complement [dict get [measure::read_sweep [file join $cases linearity_complement.dat]] diff]]
    list $status [near $figures {complement_error_lsb 0.4 0.0005 complement_code 300 0}] \
        [format %.3f [dict get $result complement_signed]]
} -result {0 1 0.400}

# Below code 640 each step is 1021/1022 LSB, so every pair that straddles 640 sums to
# 1023/1022 LSB and every pair from 384 to 511 misses it by -1023/1022 LSB
test complement-step {2 LSB step at 640 gives 1023/1022 LSB on the pairs 384 to 511} -body {
    lassign [run_case step] status figures
    set code [dict get $figures complement_code]
    list $status [near $figures {complement_error_lsb 1.000978 0.0005}] [expr {$code >= 384 && $code <= 511}]
} -result {0 1 1}

test complement-first {worst pair early (+0.8 at 205/818), smaller pair late (-0.5 at 323/700)} -body {
    lassign [run_case unequal_first] status figures
    list $status [near $figures {complement_error_lsb 0.8 0.0005 complement_code 205 0}]
} -result {0 1}

test complement-last {smaller pair early (+0.5 at 200/823), worst pair late (-0.8 at 318/705)} -body {
    lassign [run_case unequal_last] status figures
    list $status [near $figures {complement_error_lsb 0.8 0.0005 complement_code 318 0}]
} -result {0 1}

test complement-flat {an output that never moves fails} -body {
    list [catch {measure::complement {0.5 0.5 0.5 0.5}} message] $message
} -result {1 {output does not move from the first code to the last}}

# Steps of -1.3 and -1.5 LSB are missing codes; -0.95 and the upward +1.5 are not
# Ideal differential line of 1024 codes with a span of 2.997 V, shifted by offset volts
proc shifted_line {offset} {
    set span [measure::ideal_span 2.1 0.6]
    return [lmap code [lsearch -all [lrepeat 1024 x] x] {
        expr {$span * ($code / 1023.0 - 0.5) + $offset}
    }]
}

test offset-positive {a line 3 mV high reads +0.1001 % of the span} -body {
    set result [measure::linearity [shifted_line 0.003] [measure::ideal_span 2.1 0.6]]
    format %.4f [dict get $result offset_pct]
} -result 0.1001

test offset-negative {a line 1.5 mV low reads -0.0500 %, gain and INL untouched} -body {
    set result [measure::linearity [shifted_line -0.0015] [measure::ideal_span 2.1 0.6]]
    list [format %.4f [dict get $result offset_pct]] [format %.4f [dict get $result gain_error_pct]] \
        [format %.4f [dict get $result inl_lsb]]
} -result {-0.0500 0.0000 0.0000}

test missing-codes {two downward steps past one LSB count, others do not} -body {
    lassign [run_case missing] status figures
    list $status [near $figures {missing_codes 2 0 dnl_lsb 1.5 0.0005 inl_lsb 1.5 0.0005}]
} -result {0 1}

# Inputs that must fail with a message
test truncated {a sweep of 1000 codes fails} -body {
    lassign [run_case truncated] status figures output
    list $status [string match "*holds 1000 codes, expected 1024*" $output] [dict exists $figures inl_lsb]
} -result {1 1 0}

test garbled {a corrupted number fails and names its line} -body {
    lassign [run_case garbled] status figures output
    list $status [string match {*line 519: "-0.001a6484" is not a number*} $output] \
        [dict exists $figures inl_lsb]
} -result {1 1 0}

test missing-file {a missing sweep fails} -body {
    lassign [run_case absent] status figures output
    list $status [string match "*missing or unreadable*" $output]
} -result {1 1}

test flat-output {an output that never moves fails} -body {
    list [catch {measure::linearity {0.5 0.5 0.5 0.5} 3.0} message] $message
} -result {1 {output does not move from the first code to the last}}

# Hold files: the eight re-solved codes against the step sweep, whose LSB is 3/1024 V
set holdCodes {0 63 64 511 512 959 960 1023}
set stepDiff [dict get [measure::read_sweep [file join $cases linearity_step.dat]] diff]

# Write a hold file of the step sweep's codes, the code in offset moved by lsbs LSB
proc hold_file {name {codes {}} {offset -1} {lsbs 0.0}} {
    global holdCodes stepDiff
    if {$codes eq ""} {
        set codes $holdCodes
    }
    set lines {}
    foreach code $codes {
        set diff [lindex $stepDiff $code]
        if {$code == $offset} {
            set diff [expr {$diff + $lsbs * 3.0 / 1024}]
        }
        lappend lines [format " %.10e %.10e " $code $diff]
    }
    return [makeFile [join $lines \n] holds_$name.dat]
}

# Run the post script on the step sweep and a hold file; return {exit-code figures output}
proc run_holds {holdPath} {
    global cases script
    set status 0
    if {[catch {exec tclsh $script [file join $cases linearity_step.dat] $holdPath 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test holds-agree {re-solved codes equal to the sweep pass} -body {
    lassign [run_holds [hold_file agree]] status figures
    list $status [near $figures {hold_error_lsb 0.0 1e-6 inl_lsb 0.62524 0.0005}]
} -result {0 1}

test holds-small {0.0005 LSB at code 512 passes and is reported} -body {
    lassign [run_holds [hold_file small {} 512 0.0005]] status figures
    list $status [near $figures {hold_error_lsb 0.0005 1e-6}]
} -result {0 1}

test holds-off {0.002 LSB at code 959 fails} -body {
    lassign [run_holds [hold_file off {} 959 -0.002]] status figures output
    list $status [near $figures {hold_error_lsb 0.002 1e-6}] [dict exists $figures inl_lsb] \
        [string match "*over 0.001 LSB*" $output]
} -result {1 1 0 1}

test holds-missing {a missing hold file fails} -body {
    lassign [run_holds [file join [temporaryDirectory] holds_absent.dat]] status figures output
    list $status [dict exists $figures hold_error_lsb] [string match "*missing or unreadable*" $output]
} -result {1 0 1}

test holds-short {a hold file of seven codes fails} -body {
    lassign [run_holds [hold_file short [lrange $holdCodes 0 end-1]]] status figures output
    list $status [dict exists $figures hold_error_lsb] [string match "*holds 7 codes, expected 8*" $output]
} -result {1 0 1}

test holds-wrong-code {a hold file with another code in place of 511 fails} -body {
    lassign [run_holds [hold_file wrong {0 63 64 510 512 959 960 1023}]] status figures output
    list $status [string match "*expected code 511, found 510*" $output]
} -result {1 1}

test holds-garbled {a garbled hold line fails and names its line} -body {
    set path [makeFile " 0 -1.4985e+00\n 63 -1.3x1e+00\n" holds_garbled.dat]
    lassign [run_holds $path] status figures output
    list $status [string match {*line 2: "-1.3x1e+00" is not a number*} $output]
} -result {1 1}

test holds-optional {the sweep alone still gives its figures without a hold figure} -body {
    lassign [run_case step] status figures
    list $status [dict exists $figures hold_error_lsb] [dict exists $figures inl_lsb]
} -result {0 0 1}

# Run the post script on the step sweep, agreeing holds and an ngspice log; return
# {exit-code figures output}. folder, when given, stands in for the run folder of signoff.
proc run_log {log {folder ""}} {
    global cases script
    set command [list tclsh $script [file join $cases linearity_step.dat] [hold_file log]]
    if {$log ne ""} {
        lappend command $log
    }
    set status 0
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test log-count {the checked codes of an older deck, each solved from 0 V, give 8 fallbacks} -body {
    measure::gmin_fallbacks [file join $cases linearity_eight.log]
} -result {fallbacks 8 failed 0 rows {21 2048 1 1 1 1 1 1 1 1}}

test log-count-clean {a run of the present deck at tt falls back nowhere} -body {
    measure::gmin_fallbacks [file join $cases linearity_clean.log]
} -result {fallbacks 0 failed 0 rows {21 2048 4 4 4 4 4 4 4 4}}

test log-chain {a point that tries every fallback in turn counts once, notes cut by warnings too} -body {
    dict get [measure::gmin_fallbacks [file join $cases linearity_over.log]] fallbacks
} -result 10

test log-clean {a log with no fallback passes and prints its count} -body {
    lassign [run_log [file join $cases linearity_clean.log]] status figures
    list $status [dict get $figures gmin_fallbacks] [dict exists $figures inl_lsb]
} -result {0 0 1}

test log-eight {eight fallbacks fail with a message and no figures} -body {
    lassign [run_log [file join $cases linearity_eight.log]] status figures output
    list $status [dict get $figures gmin_fallbacks] [dict exists $figures inl_lsb] \
        [string match "*8 points fell back to gmin stepping, over 0*" $output]
} -result {1 8 0 1}

test log-over {ten fallbacks fail with a message and no figures} -body {
    lassign [run_log [file join $cases linearity_over.log]] status figures output
    list $status [dict get $figures gmin_fallbacks] [dict exists $figures inl_lsb] \
        [string match "*10 points fell back to gmin stepping, over 0*" $output]
} -result {1 10 0 1}

test log-truncated {a log that stops inside a fallback fails} -body {
    lassign [run_log [file join $cases linearity_truncated.log]] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*ends inside a fallback*" $output]
} -result {1 0 1}

test log-garbled {a file that shows no finished sweep fails} -body {
    lassign [run_log [file join $cases linearity_garbled.log]] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*no finished sweep of 2048 points*" $output]
} -result {1 0 1}

test log-missing {a missing log fails} -body {
    lassign [run_log [file join [temporaryDirectory] absent.log]] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*missing or unreadable*" $output]
} -result {1 0 1}

test log-run-folder {under signoff the run folder's run.log is read, and its absence fails} -body {
    set folder [file join [temporaryDirectory] run_folder]
    file mkdir $folder
    lassign [run_log "" $folder] missingStatus
    file copy -force [file join $cases linearity_clean.log] [file join $folder run.log]
    lassign [run_log "" $folder] status figures
    file delete -force $folder
    list $missingStatus $status [dict get $figures gmin_fallbacks]
} -result {1 0 0}

# Under signoff the post script reads the run folder's files only. A sweep, holds and log of
# another run left in the current folder must neither stand in for them nor fill a gap.
test stray-files {stray files in the current folder are not read in place of the run's own} -body {
    set here [pwd]
    set project [file join [temporaryDirectory] project]
    set folder [file join [temporaryDirectory] run_stray]
    file mkdir $project
    cd $project
    set command [list tclsh $script linearity.dat holds.dat run.log]
    set results {}
    foreach withOwn {1 0} {
        file delete -force $folder
        file mkdir $folder
        foreach name {linearity.dat holds.dat run.log} {
            file delete -force [file join $project $name]
        }
        file copy [file join $cases linearity_complement.dat] [file join $project linearity.dat]
        file copy [hold_file stray] [file join $project holds.dat]
        file copy [file join $cases linearity_eight.log] [file join $project run.log]
        if {$withOwn} {
            file copy [file join $cases linearity_step.dat] [file join $folder linearity.dat]
            file copy [hold_file own] [file join $folder holds.dat]
            file copy [file join $cases linearity_clean.log] [file join $folder run.log]
        }
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) $folder
        set status 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        lappend results $status [expr {[dict exists $figures dnl_lsb] ? [dict get $figures dnl_lsb] : "none"}] \
            [string match "*reading [file join $folder linearity.dat]*" $output]
    }
    cd $here
    file delete -force $project $folder
    set results
} -result {0 1.0 1 1 none 1}

test log-error {an ngspice error in the log fails} -body {
    set text [string map {"rails unloaded" "Error: no such vector xdut.vrefh\nrails unloaded"} \
        [tcltest::viewFile [file join $cases linearity_clean.log]]]
    lassign [run_log [makeFile $text error.log]] status figures output
    list $status [string match {*reports "error: no such vector xdut.vrefh"*} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
# The array's own bench sweeps 1024 codes with no holds, so no point may fall back
proc run_array {log options} {
    global cases script
    set folder [file join [temporaryDirectory] array_run]
    file mkdir $folder
    file copy -force [file join $cases $log] [file join $folder run.log]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    if {[catch {exec tclsh $script {*}$options [file join $cases linearity_step.dat] 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

test array-clean {a clean 1024-point sweep passes with its own options} -body {
    lassign [run_array linearity_array.log {-points 1024 -fallbacks 0}] status figures
    list $status [dict get $figures gmin_fallbacks] [dict exists $figures inl_lsb]
} -result {0 0 1}

test array-default {the DAC's defaults refuse a sweep of 1024 points} -body {
    lassign [run_array linearity_array.log {}] status figures output
    list $status [dict exists $figures inl_lsb] [string match "*no finished sweep of 2048 points*" $output]
} -result {1 0 1}

test array-over {one fallback in the array's sweep fails} -body {
    lassign [run_array linearity_array_over.log {-points 1024 -fallbacks 0}] status figures output
    list $status [dict exists $figures inl_lsb] [string match "*1 points fell back to gmin stepping, over 0*" $output]
} -result {1 0 1}

test bad-option {an option without a count fails} -body {
    lassign [run_array linearity_array.log {-points many}] status figures output
    list $status [string match "*usage*" $output]
} -result {2 1}

cleanupTests
exit [expr {$failed > 0}]
