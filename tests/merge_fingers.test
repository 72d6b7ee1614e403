# Finger merge tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {start pass body error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts merge_fingers.tcl]
source $script

# Return the merged netlist of a case file as a dict of device -> its words
proc merged {name} {
    global cases
    set file [open [file join $cases $name] r]
    set text [read $file]
    close $file
    lassign [fingers::merge $text] merged fingers devices
    set result [dict create fingers $fingers devices $devices]
    foreach line [split $merged \n] {
        if {[string match XM* $line]} {
            dict set result [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $result
}

# Return the value of one parameter of a device's words
proc parameter {words name} {
    set word [lsearch -inline $words $name=*]
    set value [string range $word [string length $name=] end]
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

test counts {five fingers make three devices} -body {
    set result [merged fingers.spice]
    list [dict get $result fingers] [dict get $result devices]
} -result {5 3}

test widths {three 10 um fingers make one 30 um device of three gates} -body {
    set device [dict get [merged fingers.spice] XM0]
    list [lrange $device 0 4] [parameter $device w] [parameter $device ng] [parameter $device l]
} -result {{a g b vdd sg13_hv_pmos} 3e-05 3 0.4u}

# X1 runs from b to a, so its 5p and 20u belong to the source side of the merged device
test orientation {a finger the other way round adds its areas to the other side} -body {
    set device [dict get [merged fingers.spice] XM0]
    list [parameter $device ad] [parameter $device as] [parameter $device pd] [parameter $device ps]
} -result {5e-12 1.1e-11 2.6e-05 4.4e-05}

test apart {another gate or another length stays its own device} -body {
    set result [merged fingers.spice]
    list [lrange [dict get $result XM1] 0 4] [parameter [dict get $result XM1] w] \
        [parameter [dict get $result XM2] l] [parameter [dict get $result XM2] ng]
} -result {{a h b vss sg13_hv_nmos} 4e-06 0.5u 1}

test kept {other lines pass through unchanged} -body {
    set file [open [file join $cases fingers.spice] r]
    lassign [fingers::merge [read $file]] merged
    close $file
    list [regexp -line {^Cw0 a b 1e-15$} $merged] [regexp -line {^\.subckt cell a b g h vdd vss$} $merged]
} -result {1 1}

test garbled {an unreadable size fails and names the device} -body {
    merged fingers_garbled.spice
} -returnCodes error -match glob -result {*5q*}

test no-width {a finger without w fails} -body {
    fingers::merge "X0 a g b vdd sg13_hv_pmos ad=2p pd=10u as=3p ps=12u l=0.4u"
} -returnCodes error -result {X0: no w= on the device}

test missing-file {a missing netlist fails} -body {
    list [catch {exec tclsh $script [file join $cases fingers_none.spice] [file join [temporaryDirectory] merged.spice]} message] \
        [string match "*missing*" $message]
} -result {1 1}

cleanupTests
