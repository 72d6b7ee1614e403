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

# Return the text of a case file
proc text {name} {
    global cases
    set file [open [file join $cases $name] r]
    set result [read $file]
    close $file
    return $result
}

# Return the merged resistors of a text as a sorted list of {a b ohms}
proc wires {merged} {
    set result {}
    foreach line [split $merged \n] {
        if {[string match Rm* $line]} {
            lappend result [list [lindex $line 1] [lindex $line 2] [format %.5g [lindex $line 3]]]
        }
    }
    return [lsort $result]
}

# The pMOS fingers tie into a__m0 (1 ohm from n0) and the nMOS into a__m1. Eliminating n0
# leaves 2.25 ohm from a to the pMOS, 9 ohm between the devices, and 36 ohm beside the
# direct 4 ohm (36/13 ohm) from a to the nMOS.
test wired-delta {a known network reduces to its known delta} -body {
    lassign [fingers::merge [text fingers_wired.spice]] merged
    wires $merged
} -result {{a a__m0 2.25} {a a__m1 2.7692} {a__m0 a__m1 9}}

# With the nMOS open the pMOS sees 1 ohm in parallel with 8 ohm, then 1 ohm (17/9 ohm), and
# with the pMOS open the nMOS sees 4 ohm in parallel with 5 ohm (20/9 ohm)
test wired-terminals {each terminal's wiring from its port, the other device open} -body {
    set result {}
    dict for {key ohms} [fingers::wiring [text fingers_wired.spice]] {
        if {$ohms > 0} {
            lappend result [lindex $key 0] [lindex $key end-1] [format %.6f $ohms]
        }
    }
    set result
} -result {sg13_hv_pmos drain 1.888889 sg13_hv_nmos drain 2.222222}

test wired-devices {the merged devices sit on the tied terminals} -body {
    lassign [fingers::merge [text fingers_wired.spice]] merged fingers devices
    list $fingers $devices [regexp -line {^XM0 a__m0 g b vdd sg13_hv_pmos w=2\.0+e-05 } $merged] \
        [regexp -line {^XM1 a__m1 g vss vss sg13_hv_nmos } $merged]
} -result {3 2 1 1}

test wired-capacitors {capacitors move to the ports and add up} -body {
    lassign [fingers::merge [text fingers_wired.spice]] merged
    lsort [regexp -all -inline -line {^Cm\d+ .*$} $merged]
} -result {{Cm0 a b 3e-15} {Cm1 a g 1e-15}}

test wired-agrees {the merged netlist gives the extracted wiring} -body {
    set source [text fingers_wired.spice]
    lassign [fingers::merge $source] merged
    fingers::compare [fingers::wiring $source] [fingers::wiring $merged]
} -result {}

test wired-double {a merged resistor off by a factor of two fails} -body {
    set source [text fingers_wired.spice]
    lassign [fingers::merge $source] merged
    set wrong [regsub -line {^(Rm0 a a__m0) 2\.25$} $merged {\1 4.5}]
    fingers::compare [fingers::wiring $source] [fingers::wiring $wrong]
} -returnCodes error -match glob -result {*pmos*drain a: 3.25532 ohm merged against 1.88889 ohm extracted}

test wired-garbled {an unreadable resistance fails and names the resistor} -body {
    fingers::merge [text fingers_wired_garbled.spice]
} -returnCodes error -result {Rw3: cannot read the resistance "4q"}

test wired-garbled-command {the command line stops on an unreadable resistance} -body {
    set target [file join [temporaryDirectory] wired.spice]
    file delete -force $target
    list [catch {exec tclsh $script [file join $cases fingers_wired_garbled.spice] $target} message] \
        [string match "*Rw3*4q*" $message] [file exists $target]
} -result {1 1 0}

cleanupTests
