# Level-shifter hold include tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts latch_holds.tcl]
set committed [file join $root benches latch_holds.inc]

# Return the text of a file
proc slurp {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Generate the include into the temporary folder; return its text
proc generate {name {scope outputs}} {
    global generator
    set path [file join [temporaryDirectory] holds_$name.inc]
    exec tclsh $generator $path $scope
    set text [slurp $path]
    file delete $path
    return $text
}

test committed-current {the committed include is what the generator writes now} -body {
    expr {[generate current] eq [slurp $::committed]}
} -result 1

test hold-count {four holds for each of the 21 shifters} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate count]]
} -result 84

test polarity {x is held low and g high for a set bit} -body {
    set text [generate polarity]
    list [regexp -line {^bh_xcore_xls_t3_x xdut\.xcore\.xls_t3\.x 0 .* - v\(vdd\) \* \(1 - \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 2\.5\)\)\)$} $text] \
        [regexp -line {^bh_xcore_xls_b2_g xdut\.xcore\.g_b2 0 .* - v\(vdd\) \* \(floor\(\(v\(code\) \+ 0\.75\) / 4\)\s+- 2 \* floor\(\(v\(code\) \+ 0\.75\) / 8\)\)\)$} $text]
} -result {1 1}

test zero-at-whole-codes {every hold carries the half-code factor and the holds node} -body {
    set text [generate factor]
    set lines [regexp -all -inline -line {^bh_.*$} $text]
    set missing 0
    foreach line $lines {
        if {[string first {v(holds) * (abs(v(code) - floor(v(code) + 0.5)) > 0.25)} $line] < 0} {
            incr missing
        }
    }
    set missing
} -result 0

test scope-all {all nine driven nodes of each shifter with scope all} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate all all]]
} -result 189

test scope-unknown {an unknown scope fails} -body {
    catch {exec tclsh $generator [file join [temporaryDirectory] holds_bad.inc] some} message
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
