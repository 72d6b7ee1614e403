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
proc generate {name {scope all}} {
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
        [regexp -line {^bh_xcore_xls_t3_xb_cas xdut\.xcore\.xls_t3\.xb_cas 0 .* - \(v\(vddl\) - 0\.4\) \* \(floor\(\(v\(code\) \+ 0\.75\) / 64\) > 2\.5\)\)$} $text]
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

test scope-latch {the two latch nodes of each shifter, and the legs, with scope latch} -body {
    llength [regexp -all -inline -line {^bh_\S+} [generate latch latch]]
} -result 84

test scope-unknown {an unknown scope fails} -body {
    catch {exec tclsh $generator [file join [temporaryDirectory] holds_bad.inc] some} message
} -result 1

# Starting levels of the other benches' operating points
proc generate_start {bench} {
    global generator root
    set path [file join [temporaryDirectory] start_$bench.inc]
    exec tclsh $generator -start [file join $root benches $bench.sp] $path
    set text [slurp $path]
    file delete $path
    return $text
}

test start-current {each bench that includes a start file gets exactly that file from its own DUT lines} -body {
    set stale {}
    set users 0
    foreach bench [glob -directory [file join $root benches] *.sp] {
        set name [file rootname [file tail $bench]]
        foreach {line include} [regexp -all -inline -line {^\.include\s+(benches/start_\S+\.inc)\s*$} [slurp $bench]] {
            incr users
            set committed [slurp [file join $root $include]]
            set own [generate_start $name]
            # the title names the bench that the file was written from
            regsub {^[^\n]*\n} $committed {} committed
            regsub {^[^\n]*\n} $own {} own
            regsub -all {the DUT lines of \S+} $committed {} committed
            regsub -all {the DUT lines of \S+} $own {} own
            if {$committed ne $own} {
                lappend stale "$name ($include)"
            }
        }
    }
    list $users $stale
} -result {8 {}}

test start-count {eleven nodes a shifter, 42 legs and 14 buffer and bias nodes for one DUT, twice for two} -body {
    list [llength [regexp -all -inline -line {^\.nodeset } [generate_start settling]]] \
        [llength [regexp -all -inline -line {^\.nodeset } [generate_start supply_span]]]
} -result {287 574}

test start-levels {a set bit starts x low, g high, the P leg at 2.1 V and the N leg at 0.6 V} -body {
    set text [generate_start reference_loop]
    list [regexp -line {^\.nodeset v\(xdut\.xls_t3\.x\)=\{vdd \* \(1 - \(floor\(\(start_code \+ 0\.75\) / 64\) > 2\.5\)\)\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.g_t3\)=\{vdd \* \(floor\(\(start_code \+ 0\.75\) / 64\) > 2\.5\)\}$} $text] \
        [regexp -line {^\.nodeset v\(xdut\.sp_t3\)=\{0\.6 \* \(1 - \(floor\(\(start_code \+ 0\.75\) / 64\) > 2\.5\)\) \+ 2\.1 \* \(1 - \(1 - } $text] \
        [regexp -line {^\.nodeset v\(xdut\.xls_t3\.inb\)=\{vdd_logic \* \(1 - } $text]
} -result {1 1 1 1}

test start-supplies {each DUT of the supply bench starts on its own supply} -body {
    set text [generate_start supply_span]
    list [regexp -line {^\.nodeset v\(xdut_low\.xcore\.xls_b0\.xb\)=\{2\.7 \* } $text] \
        [regexp -line {^\.nodeset v\(xdut_high\.xcore\.xls_b0\.xb\)=\{3\.6 \* } $text] \
        [regexp -line {^\.nodeset v\(xdut_high\.xcore\.xbufh\.n1\)=\{3\.6 - 0\.75\}$} $text] \
        [regexp -line {^\.nodeset v\(ibias_high\)=0\.92$} $text]
} -result {1 1 1 1}

test start-no-node {no starting level reads a node of the circuit} -body {
    regexp -all -line {^\.nodeset .*=\{.*v\(} [generate_start settling]
} -result 0

test start-no-shifter {a bench without a level shifter fails} -body {
    catch {exec tclsh $generator -start [file join $root benches leg_switch.sp] \
        [file join [temporaryDirectory] start_bad.inc]} message
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
