# rdac_array placement table

# Random-walk placement of the unary segments and interleaving of the two ladders after
# Khalil et al., "A Highly Integrated Analog Front-End for 3G", IEEE JSSC vol. 38 no. 5,
# 2003, Section III-A.
#
# Each row is one rppd unit: instance, ladder (P, N or dummy), role, row, column. Row 0 is
# the bottom of the array and column 0 its left edge. The gradient bench takes the site
# pitch as uniform in each direction. A leg's two units are stacked in one column. The P segments t1..t15 take the
# order printed by scripts/walk_order.tcl. Every N unit sits at the point mirror of its P
# unit about the array centre, so a linear sheet gradient cancels in OUTP - OUTN. Both fine
# ladders (legs b0..b5, termination, rungs and top link) share columns 8 to 18 in the
# middle, the ladders alternate along every row, and a ring of dummies closes the array.
# The rsil pieces of the rungs and links are not units and are not placed here.
#
# Roles: t1..t15 segment legs, b0..b5 fine legs, term termination, rung1..rung5 rungs
# (rung k joins fine nodes k-1 and k), link the fine ladder's top link, dummy.

namespace eval placement {
    namespace export units size site check

    variable rows 6
    variable columns 27

    # instance ladder role row column
    variable table {
        xdummy_0_0   dummy dummy  0  0
        xdummy_0_1   dummy dummy  0  1
        xdummy_0_2   dummy dummy  0  2
        xdummy_0_3   dummy dummy  0  3
        xdummy_0_4   dummy dummy  0  4
        xdummy_0_5   dummy dummy  0  5
        xdummy_0_6   dummy dummy  0  6
        xdummy_0_7   dummy dummy  0  7
        xdummy_0_8   dummy dummy  0  8
        xdummy_0_9   dummy dummy  0  9
        xdummy_0_10  dummy dummy  0 10
        xdummy_0_11  dummy dummy  0 11
        xdummy_0_12  dummy dummy  0 12
        xdummy_0_13  dummy dummy  0 13
        xdummy_0_14  dummy dummy  0 14
        xdummy_0_15  dummy dummy  0 15
        xdummy_0_16  dummy dummy  0 16
        xdummy_0_17  dummy dummy  0 17
        xdummy_0_18  dummy dummy  0 18
        xdummy_0_19  dummy dummy  0 19
        xdummy_0_20  dummy dummy  0 20
        xdummy_0_21  dummy dummy  0 21
        xdummy_0_22  dummy dummy  0 22
        xdummy_0_23  dummy dummy  0 23
        xdummy_0_24  dummy dummy  0 24
        xdummy_0_25  dummy dummy  0 25
        xdummy_0_26  dummy dummy  0 26
        xdummy_1_0   dummy dummy  1  0
        xp_t6a       P     t6     1  1
        xn_t3b       N     t3     1  2
        xp_t4a       P     t4     1  3
        xn_t10b      N     t10    1  4
        xp_t11a      P     t11    1  5
        xn_t12b      N     t12    1  6
        xp_t14a      P     t14    1  7
        xn_b5b       N     b5     1  8
        xp_terma     P     term   1  9
        xn_link      N     link   1 10
        xp_b0a       P     b0     1 11
        xn_b4b       N     b4     1 12
        xp_rung1     P     rung1  1 13
        xn_b3b       N     b3     1 14
        xp_b1a       P     b1     1 15
        xn_rung4     N     rung4  1 16
        xp_b2a       P     b2     1 17
        xn_t5b       N     t5     1 18
        xp_t2a       P     t2     1 19
        xn_t8b       N     t8     1 20
        xp_t9a       P     t9     1 21
        xn_t1b       N     t1     1 22
        xp_t7a       P     t7     1 23
        xn_t15b      N     t15    1 24
        xp_t13a      P     t13    1 25
        xdummy_1_26  dummy dummy  1 26
        xdummy_2_0   dummy dummy  2  0
        xp_t6b       P     t6     2  1
        xn_t3a       N     t3     2  2
        xp_t4b       P     t4     2  3
        xn_t10a      N     t10    2  4
        xp_t11b      P     t11    2  5
        xn_t12a      N     t12    2  6
        xp_t14b      P     t14    2  7
        xn_b5a       N     b5     2  8
        xp_termb     P     term   2  9
        xn_rung5     N     rung5  2 10
        xp_b0b       P     b0     2 11
        xn_b4a       N     b4     2 12
        xp_rung2     P     rung2  2 13
        xn_b3a       N     b3     2 14
        xp_b1b       P     b1     2 15
        xn_rung3     N     rung3  2 16
        xp_b2b       P     b2     2 17
        xn_t5a       N     t5     2 18
        xp_t2b       P     t2     2 19
        xn_t8a       N     t8     2 20
        xp_t9b       P     t9     2 21
        xn_t1a       N     t1     2 22
        xp_t7b       P     t7     2 23
        xn_t15a      N     t15    2 24
        xp_t13b      P     t13    2 25
        xdummy_2_26  dummy dummy  2 26
        xdummy_3_0   dummy dummy  3  0
        xn_t13b      N     t13    3  1
        xp_t15a      P     t15    3  2
        xn_t7b       N     t7     3  3
        xp_t1a       P     t1     3  4
        xn_t9b       N     t9     3  5
        xp_t8a       P     t8     3  6
        xn_t2b       N     t2     3  7
        xp_t5a       P     t5     3  8
        xn_b2b       N     b2     3  9
        xp_rung3     P     rung3  3 10
        xn_b1b       N     b1     3 11
        xp_b3a       P     b3     3 12
        xn_rung2     N     rung2  3 13
        xp_b4a       P     b4     3 14
        xn_b0b       N     b0     3 15
        xp_rung5     P     rung5  3 16
        xn_termb     N     term   3 17
        xp_b5a       P     b5     3 18
        xn_t14b      N     t14    3 19
        xp_t12a      P     t12    3 20
        xn_t11b      N     t11    3 21
        xp_t10a      P     t10    3 22
        xn_t4b       N     t4     3 23
        xp_t3a       P     t3     3 24
        xn_t6b       N     t6     3 25
        xdummy_3_26  dummy dummy  3 26
        xdummy_4_0   dummy dummy  4  0
        xn_t13a      N     t13    4  1
        xp_t15b      P     t15    4  2
        xn_t7a       N     t7     4  3
        xp_t1b       P     t1     4  4
        xn_t9a       N     t9     4  5
        xp_t8b       P     t8     4  6
        xn_t2a       N     t2     4  7
        xp_t5b       P     t5     4  8
        xn_b2a       N     b2     4  9
        xp_rung4     P     rung4  4 10
        xn_b1a       N     b1     4 11
        xp_b3b       P     b3     4 12
        xn_rung1     N     rung1  4 13
        xp_b4b       P     b4     4 14
        xn_b0a       N     b0     4 15
        xp_link      P     link   4 16
        xn_terma     N     term   4 17
        xp_b5b       P     b5     4 18
        xn_t14a      N     t14    4 19
        xp_t12b      P     t12    4 20
        xn_t11a      N     t11    4 21
        xp_t10b      P     t10    4 22
        xn_t4a       N     t4     4 23
        xp_t3b       P     t3     4 24
        xn_t6a       N     t6     4 25
        xdummy_4_26  dummy dummy  4 26
        xdummy_5_0   dummy dummy  5  0
        xdummy_5_1   dummy dummy  5  1
        xdummy_5_2   dummy dummy  5  2
        xdummy_5_3   dummy dummy  5  3
        xdummy_5_4   dummy dummy  5  4
        xdummy_5_5   dummy dummy  5  5
        xdummy_5_6   dummy dummy  5  6
        xdummy_5_7   dummy dummy  5  7
        xdummy_5_8   dummy dummy  5  8
        xdummy_5_9   dummy dummy  5  9
        xdummy_5_10  dummy dummy  5 10
        xdummy_5_11  dummy dummy  5 11
        xdummy_5_12  dummy dummy  5 12
        xdummy_5_13  dummy dummy  5 13
        xdummy_5_14  dummy dummy  5 14
        xdummy_5_15  dummy dummy  5 15
        xdummy_5_16  dummy dummy  5 16
        xdummy_5_17  dummy dummy  5 17
        xdummy_5_18  dummy dummy  5 18
        xdummy_5_19  dummy dummy  5 19
        xdummy_5_20  dummy dummy  5 20
        xdummy_5_21  dummy dummy  5 21
        xdummy_5_22  dummy dummy  5 22
        xdummy_5_23  dummy dummy  5 23
        xdummy_5_24  dummy dummy  5 24
        xdummy_5_25  dummy dummy  5 25
        xdummy_5_26  dummy dummy  5 26
    }
}

# Return the table as a list of {instance ladder role row column}
proc placement::units {} {
    variable table
    set result {}
    foreach {instance ladder role row column} $table {
        lappend result [list $instance $ladder $role $row $column]
    }
    return $result
}

# Return {rows columns} of the site grid, dummy ring included
proc placement::size {} {
    variable rows
    variable columns
    return [list $rows $columns]
}

# Return {row column} of one instance
proc placement::site {instance} {
    foreach unit [units] {
        if {[lindex $unit 0] eq $instance} {
            return [lrange $unit 3 4]
        }
    }
    error "placement: no unit named $instance"
}

# Check the rules that the table must keep; raise an error naming the first broken one
proc placement::check {} {
    variable rows
    variable columns
    set count 0
    foreach unit [units] {
        lassign $unit instance ladder role row column
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            error "placement: $instance lies outside the grid"
        }
        if {[info exists taken($row,$column)]} {
            error "placement: $instance and $taken($row,$column) share site $row $column"
        }
        set taken($row,$column) $instance
        set at($row,$column) [list $ladder $role]
        set ring [expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1}]
        if {$ring != ($ladder eq "dummy")} {
            error "placement: $instance breaks the dummy ring"
        }
        incr count
    }
    if {$count != $rows * $columns} {
        error "placement: $count units for [expr {$rows * $columns}] sites"
    }

    # mirrored pairs and alternation
    for {set row 1} {$row < $rows - 1} {incr row} {
        for {set column 1} {$column < $columns - 1} {incr column} {
            lassign $at($row,$column) ladder role
            set mirror $at([expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}])
            if {$ladder ne "P"} continue
            if {$mirror ne [list N $role]} {
                error "placement: P $role at $row $column has no N $role at its mirror"
            }
        }
        for {set column 1} {$column < $columns - 2} {incr column} {
            if {[lindex $at($row,$column) 0] eq [lindex $at($row,[expr {$column + 1}]) 0]} {
                error "placement: ladders do not alternate at row $row column $column"
            }
        }
    }
    return $count
}
