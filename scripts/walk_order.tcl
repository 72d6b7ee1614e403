#!/usr/bin/env tclsh
# Segment random-walk order

# P segment sites as {row column} of the upper unit; each segment is two units stacked
# in one column, rows r and r+1. The N segment sits at the point mirror of its P segment.
set sites {
    {1 1} {1 3} {1 5} {1 7} {1 19} {1 21} {1 23} {1 25}
    {3 2} {3 4} {3 6} {3 8} {3 20} {3 22} {3 24}
}
set rows 6
set columns 27
set seed 20240611
set tries 200000

# Return a segment's mean of x, y, x2, y2 and xy over its two units
proc moments {site} {
    global rows columns
    lassign $site row column
    set x [expr {($column - ($columns - 1) / 2.0) / ($columns - 1)}]
    set sums {0 0 0 0 0}
    foreach r [list $row [expr {$row + 1}]] {
        set y [expr {($r - ($rows - 1) / 2.0) / ($rows - 1)}]
        set terms [list $x $y [expr {$x * $x}] [expr {$y * $y}] [expr {$x * $y}]]
        set next {}
        foreach s $sums t $terms { lappend next [expr {$s + $t / 2.0}] }
        set sums $next
    }
    return $sums
}

# Score an order by its worst accumulated residue of each term, relative to the term's range
proc score {order table} {
    set worst 0.0
    for {set term 0} {$term < 5} {incr term} {
        set values {}
        foreach index $order { lappend values [lindex $table $index $term] }
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$range == 0} continue
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value - $mean}]
            set worst [expr {max($worst, abs($sum) / $range)}]
        }
    }
    return $worst
}

# Shuffle in place (Fisher-Yates) with Tcl's seeded generator
proc shuffle {items} {
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set swap [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $swap
    }
    return $items
}

set table {}
foreach site $sites { lappend table [moments $site] }

# Search seeded random orders for the smallest residue
expr {srand($seed)}
set order {}
for {set i 0} {$i < [llength $sites]} {incr i} { lappend order $i }
set best [score $order $table]
set bestOrder $order
puts "instance order score [format %.3f $best]"
for {set try 0} {$try < $tries} {incr try} {
    set order [shuffle $order]
    set value [score $order $table]
    if {$value < $best} {
        set best $value
        set bestOrder $order
    }
}
puts "best score [format %.3f $best] after $tries tries, seed $seed"

# Print segment, row and column
set segment 1
foreach index $bestOrder {
    puts "t$segment [lindex $sites $index]"
    incr segment
}
