# Operating-point fallback count tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts fallbacks.tcl]
source [file join $root scripts measure.tcl]

# Run the post script on one case, copied into a run folder as its run.log unless the case is
# empty; return {exit-code figures output}
proc run_case {name {options {}} {path ""}} {
    global cases script
    set folder [file join [temporaryDirectory] run_folder]
    file delete -force $folder
    file mkdir $folder
    if {$name ne ""} {
        file copy -force [file join $cases $name] [file join $folder run.log]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    set arguments $options
    if {$path ne ""} {
        lappend arguments $path
    }
    if {[catch {exec tclsh $script {*}$arguments 2>@1} output details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $folder
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

# Counting
test count-clean {an operating point found by Newton counts nothing} -body {
    measure::scan_fallbacks [file join $cases deck_clean.log]
} -result {fallbacks 0 failed 0 rows 4044}

test count-cut {a fallback whose note is cut into a warning line counts once} -body {
    measure::scan_fallbacks [file join $cases deck_fallback.log]
} -result {fallbacks 1 failed 0 rows 4044}

test count-loop {each ac sweep solves its operating point again and counts} -body {
    measure::deck_fallbacks [file join $cases deck_loop_fallbacks.log] 5
} -result 5

test count-analyses {a log with another number of finished analyses fails} -body {
    list [catch {measure::deck_fallbacks [file join $cases deck_loop_clean.log] 1} message] \
        [string match "*shows 5 finished analyses, expected 1*" $message]
} -result {1 1}

test count-unsolved {a point that no fallback solved fails} -body {
    list [catch {measure::deck_fallbacks [file join $cases deck_unsolved.log] 1} message] \
        [string match "*ends inside a fallback*" $message]
} -result {1 1}

# The post script
test post-clean {a clean log passes and prints its count} -body {
    lassign [run_case deck_clean.log] status figures
    list $status [dict get $figures gmin_fallbacks]
} -result {0 0}

test post-over {one fallback fails the bar of 0 and is still printed} -body {
    lassign [run_case deck_fallback.log] status figures output
    list $status [dict get $figures gmin_fallbacks] \
        [string match "*1 operating points fell back to gmin stepping, over 0*" $output]
} -result {1 1 1}

test post-limit {a bar of 1 takes one fallback} -body {
    lassign [run_case deck_fallback.log {-limit 1}] status figures
    list $status [dict get $figures gmin_fallbacks]
} -result {0 1}

test post-loop {the loop-gain log passes with its five analyses, and fails with five fallbacks} -body {
    lassign [run_case deck_loop_clean.log {-analyses 5}] cleanStatus cleanFigures
    lassign [run_case deck_loop_fallbacks.log {-analyses 5}] status figures
    list $cleanStatus [dict get $cleanFigures gmin_fallbacks] $status [dict get $figures gmin_fallbacks]
} -result {0 0 1 5}

test post-truncated {a log that stops inside the transient fails without a count} -body {
    lassign [run_case deck_truncated.log] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*0 finished analyses, expected 1*" $output]
} -result {1 0 1}

test post-timestep {a transient stopped by its time step fails} -body {
    lassign [run_case deck_timestep.log] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*timestep too small*" $output]
} -result {1 0 1}

test post-missing {a run folder without run.log fails} -body {
    lassign [run_case ""] status figures output
    list $status [dict exists $figures gmin_fallbacks] [string match "*missing or unreadable*" $output]
} -result {1 0 1}

test post-garbled {a log that is not an ngspice log fails} -body {
    lassign [run_case logic_bench_garbled.log] status figures output
    list $status [string match "*finished analyses*" $output]
} -result {1 1}

test post-stray {a run.log in the current folder is never read in place of the run's own} -body {
    set here [pwd]
    set stray [file join [temporaryDirectory] stray]
    file mkdir $stray
    file copy -force [file join $cases deck_clean.log] [file join $stray run.log]
    cd $stray
    lassign [run_case deck_fallback.log] status figures
    cd $here
    file delete -force $stray
    list $status [dict get $figures gmin_fallbacks]
} -result {1 1}

test post-no-folder {a relative log without SIGNOFF_DIR is a usage error} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec tclsh $script 2>@1} output details]
    array set ::env $saved
    list $status [lindex [dict get $details -errorcode] 2]
} -result {1 2}

test post-bad-option {an option without a count is a usage error} -body {
    lassign [run_case deck_clean.log {-limit some}] status figures output
    list $status [string match "*usage*" $output]
} -result {2 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
