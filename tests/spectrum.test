# Spectrum measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

# write scratch records outside the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spectrum_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts spectrum.tcl]
source [file join $cases make_spectrum_cases.tcl]
set amplitude $cases::amplitude

# Run the script on one record; return {exit-code figures output}
proc run_record {path cycles requested args} {
    global script
    set status 0
    if {[catch {exec tclsh $script $path $cycles $requested {*}$args 2>@1} output options]} {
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

proc run_case {name {cycles 13} {requested {}} args} {
    global cases amplitude
    if {$requested eq ""} {
        set requested $amplitude
    }
    return [run_record [file join $cases spectrum_$name.dat] $cycles $requested {*}$args]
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

# Known answers: a 1.4955 V tone in bin 13 of 256, 10 mV of offset, spurs in dBc
test third-harmonic {third harmonic at -66 dBc gives 66 dB SFDR and -66 dB THD} -body {
    lassign [run_case third] status figures
    list $status [near $figures {
        sfdr_db 66.0 0.5 spur_bin 39 0 thd_db -66.0 0.5 fundamental_v 1.4955 1e-4
    }]
} -result {0 1}

test other-bin {a -61 dBc spur in bin 100 sets SFDR and stays out of THD} -body {
    lassign [run_case other] status figures
    list $status [near $figures {sfdr_db 61.0 0.5 spur_bin 100 0}] [expr {[dict get $figures thd_db] < -100}]
} -result {0 1 1}

# Unequal spurs in both orders; THD is the power sum of -63 and -70 dBc
test larger-first {-63 dBc in bin 26 and -70 dBc in bin 65} -body {
    lassign [run_case larger_first] status figures
    list $status [near $figures {sfdr_db 63.0 0.5 spur_bin 26 0 thd_db -62.21 0.1}]
} -result {0 1}

test larger-last {-70 dBc in bin 26 and -63 dBc in bin 65} -body {
    lassign [run_case larger_last] status figures
    list $status [near $figures {sfdr_db 63.0 0.5 spur_bin 65 0 thd_db -62.21 0.1}]
} -result {0 1}

test spectrum-file {the spectrum file holds bins 1 to 128 with the tone at 0 dBFS and the spur at -66} -body {
    set path [file join [temporaryDirectory] spectrum_db.dat]
    lassign [run_case third 13 {} $path] status
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    lassign [lindex $lines 12] toneBin toneFraction toneLevel
    lassign [lindex $lines 38] spurBin spurFraction spurLevel
    list $status [llength $lines] $toneBin [format %.5f $toneFraction] [expr {abs($toneLevel) < 0.01}] \
        $spurBin [expr {abs($spurLevel + 66.0) < 0.1}]
} -cleanup {
    file delete $path
} -result {0 128 13 0.05078 1 39 1}

# The level window is 5 % of the request, either way
test level-window {4 % low passes, 6 % low and 6 % high fail} -body {
    lassign [run_case third 13 [expr {$amplitude / 0.96}]] low4
    lassign [run_case third 13 [expr {$amplitude / 0.94}]] low6 figures output
    lassign [run_case third 13 [expr {$amplitude / 1.06}]] high6
    list $low4 $low6 [dict exists $figures sfdr_db] [string match "*more than 5 %*" $output] $high6
} -result {0 1 0 1 1}

# Bench-sized record: 8192 samples, 491 cycles, harmonic 9 folds from bin 4419 to 3773
test bench-size {8192 samples with a folded ninth harmonic at -75 dBc and a third at -80 dBc} -body {
    set path [file join [temporaryDirectory] spectrum_bench.dat]
    cases::write_record $path 8192 491 $amplitude {3773 -75 1473 -80}
    set start [clock milliseconds]
    lassign [run_record $path 491 $amplitude] status figures
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "  8192 samples measured in $seconds s"
    list $status [near $figures {sfdr_db 75.0 0.5 spur_bin 3773 0 thd_db -73.81 0.1}] [expr {$seconds < 5}]
} -cleanup {
    file delete $path
} -result {0 1 1}

# Records that must fail, each without an SFDR figure
proc fails {name message {cycles 13}} {
    lassign [run_case $name $cycles] status figures output
    list $status [dict exists $figures sfdr_db] [string match "*$message*" $output]
}

test not-power-of-two {250 samples fail} -body {
    fails length "not a power of two"
} -result {1 0 1}

test short {32 samples fail} -body {
    fails short "expected at least 64" 3
} -result {1 0 1}

test missing {a missing record fails} -body {
    fails missing "missing or unreadable"
} -result {1 0 1}

test flat {a record with only offset and noise fails} -body {
    fails flat "not the fundamental"
} -result {1 0 1}

test half-level {a record at half the level fails} -body {
    fails half "more than 5 %"
} -result {1 0 1}

test wrong-bin {a tone in bin 14 fails when bin 13 is asked} -body {
    fails wrong_bin "largest bin is 14"
} -result {1 0 1}

test garbled {a garbled value fails and names its line} -body {
    fails garbled {line 118: "1.2x45e-01" is not a number}
} -result {1 0 1}

test uneven {a repeated time fails} -body {
    fails uneven "sample 117 is 0 s after"
} -result {1 0 1}

test bad-arguments {a cycle count that is no whole number, or no amplitude, fails} -body {
    lassign [run_case third 13.5] status1 figures1
    lassign [run_case third 13 0] status2 figures2
    list $status1 [dict exists $figures1 sfdr_db] $status2 [dict exists $figures2 sfdr_db]
} -result {2 0 2 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
