# Level-shifter hold include tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root scripts latch_holds.tcl]
set committed [file join $root benches latch_holds.inc]
set committedLevels [file join $root benches latch_levels.inc]

# Return the text of a file
proc slurp {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Generate both includes into the temporary folder; return the text of the holds, or with
# part levels the text of the starting levels
proc generate {name {scope all} {part holds}} {
    global generator
    set path [file join [temporaryDirectory] holds_$name.inc]
    set levels [file join [temporaryDirectory] levels_$name.inc]
    exec tclsh $generator $path $scope $levels
    set text [slurp [expr {$part eq "levels" ? $levels : $path}]]
    file delete $path $levels
    return $text
}

test committed-current {the committed includes are what the generator writes now} -body {
    list [expr {[generate current] eq [slurp $::committed]}] \
        [expr {[generate current all levels] eq [slurp $::committedLevels]}]
} -result {1 1}

test holds-no-nodeset {the holds include sets no starting level} -body {
    regexp -all -line {^\.nodeset} [generate holds_only]
} -result 0

test hold-count {eleven holds for each of the 21 shifters and one for each of the 42 switched legs} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate count]]
} -result 273

test scope-outputs {the latch nodes and outputs of each shifter, and the legs, with scope outputs} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate outputs outputs]]
} -result 126

test leg-polarity {a set bit holds the P leg at its VREFH tap and the N leg at its VREFL tap} -body {
    set text [generate legs]
    list [regexp -line {^bh_xcore_sp_t4 xdut\.xcore\.sp_t4 0 .* - v\(xdut\.xcore\.rl3\) \* \(1 - \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 3\.5\)\) - v\(xdut\.xcore\.rh3\) \* \(1 - \(1 - \(floor} $text] \
        [regexp -line {^bh_xcore_sn_t4 xdut\.xcore\.sn_t4 0 .* - v\(xdut\.xcore\.rl4\) \* \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 3\.5\) - v\(xdut\.xcore\.rh4\) \* \(1 - \(floor} $text]
} -result {1 1}

test polarity {x is held low and g high for a set bit} -body {
    set text [generate polarity]
    list [regexp -line {^bh_xcore_xls_t3_x xdut\.xcore\.xls_t3\.x 0 .* - v\(vdd\) \* \(1 - \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 2\.5\)\)\)$} $text] \
        [regexp -line {^bh_xcore_xls_b2_g xdut\.xcore\.g_b2 0 .* - v\(vdd\) \* \(floor\(\(v\(code\) \+ 0\.75\) / 4\)\s+- 2 \* floor\(\(v\(code\) \+ 0\.75\) / 8\)\)\)$} $text]
} -result {1 1}

test cascode-nodes {for a set bit the cascode node under x is held low and the one under xb a threshold under VDDL} -body {
    set text [generate cascode]
    list [regexp -line {^bh_xcore_xls_t3_x_cas xdut\.xcore\.xls_t3\.x_cas 0 .* - \(v\(vddl\) - 0\.4\) \* \(1 - \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 2\.5\)\)\)$} $text] \
        [regexp -line {^bh_xcore_xls_t3_xb_cas xdut\.xcore\.xls_t3\.xb_cas 0 .* - \(v\(vddl\) - 0\.4\) \* \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 2\.5\)\)$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xcore\.xls_t3\.xb_cas\)=\{\(vdd_logic - 0\.4\) \* \(floor\(\(check_code \+ 0\.75\) / 64\) > 2\.5\)\}$} [generate cascode_levels all levels]]
} -result {1 1 1}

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

test scope-latch {the two latch nodes of each shifter, and the legs, with scope latch} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate latch latch]]
} -result 84

test scope-unknown {an unknown scope fails} -body {
    catch {exec tclsh $generator [file join [temporaryDirectory] holds_bad.inc] some} message
} -result 1

# The starting levels follow the same targets as the holds
test guess-count {one nodeset for each held node} -body {
    llength [regexp -all -inline -line {^\.nodeset v\(xdut\.\S+\)=\{} [generate guesses all levels]]
} -result 273

test guess-levels {a set bit starts x low, g high, the P leg at 2.1 V and the N leg at 0.6 V} -body {
    set text [generate guess_levels all levels]
    list [regexp -line {^\.nodeset v\(xdut\.xcore\.xls_t3\.x\)=\{vdd \* \(1 - \(floor\(\(check_code \+ 0\.75\) / 64\) > 2\.5\)\)\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xcore\.g_t3\)=\{vdd \* \(floor\(\(check_code \+ 0\.75\) / 64\) > 2\.5\)\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.xcore\.sp_t3\)=\{0\.6 \* \(1 - \(floor\(\(check_code \+ 0\.75\) / 64\) > 2\.5\)\) \+ 2\.1 \* \(1 - \(1 - } $text] \
        [regexp -line {^\.nodeset v\(xdut\.xcore\.sn_t3\)=\{0\.6 \* \(floor\(\(check_code \+ 0\.75\) / 64\) > 2\.5\) \+ 2\.1 \* \(1 - } $text]
} -result {1 1 1 1}

test guess-no-sweep {no nodeset reads a node of the circuit or the code source} -body {
    regexp -all -line {^\.nodeset .*=\{.*v\(} [generate guess_nodes all levels]
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
