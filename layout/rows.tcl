# ------------------------------------------------------------------------------
# rows.tcl    row, centroid and resistor procedures for block layouts
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
proc snap {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layers x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
}

# ------------------------------------------------------------------------------
# Common-centroid arrays
# ------------------------------------------------------------------------------
# A group is laid out on a grid of rows x columns that is point-symmetric about
# its centre. Each device takes half its fingers spread evenly over one half of
# the grid and the mirror images in the other half. An odd finger left over
# goes to the centre slot or, in pairs, to the two slots either side of it,
# single-finger devices innermost. Swaps of two slots then pull the centroids
# onto the centre for as long as a swap helps. Odd counts need an odd number
# of rows and columns, because no set of slots can balance an odd finger about
# a centre that falls between slots.
# Returns one list of names per row, top row first, with "dummy" in free slots.
proc centroid_grid {group counts rows {row_weight 6.0}} {
    set names [join $group]
    set total 0
    set odd {}
    foreach name $names {
        set count [dict get $counts $name]
        incr total $count
        if {$count % 2} { lappend odd $name }
    }
    if {[llength $odd] && $rows % 2 == 0} { error "centroid_grid: $odd have odd counts on $rows rows" }
    set columns [expr {($total + $rows - 1) / $rows}]
    if {[llength $odd] && $columns % 2 == 0} { incr columns }
    set size [expr {$rows * $columns}]
    set centre [expr {$size % 2 ? ($size - 1) / 2 : -1}]

    # Slot positions, x in columns and y in rows
    set xs {}
    set ys {}
    for {set slot 0} {$slot < $size} {incr slot} {
        lappend xs [expr {$slot % $columns - ($columns - 1) / 2.0}]
        lappend ys [expr {($rows - 1) / 2.0 - $slot / $columns}]
    }
    set owner [lrepeat $size dummy]

    # Odd fingers: single-finger pairs, then braced pairs, then the rest
    set ones {}
    set braced {}
    set loose {}
    foreach item $group {
        set item_odd {}
        foreach name $item { if {$name in $odd} { lappend item_odd $name } }
        if {[llength $item] == 2 && [llength $item_odd] == 2} {
            if {[dict get $counts [lindex $item 0]] == 1 && [dict get $counts [lindex $item 1]] == 1} {
                lappend ones {*}$item_odd
            } else {
                lappend braced {*}$item_odd
            }
        } else {
            lappend loose {*}$item_odd
        }
    }
    # The centre slot takes a single-finger device if one would be left
    # without a partner, or else the first device of several fingers.
    set singles_one {}
    foreach name $loose { if {[dict get $counts $name] == 1} { lappend singles_one $name } }
    if {$centre >= 0 && [llength $odd]} {
        set middle ""
        if {[llength $singles_one] % 2} {
            set middle [lindex $singles_one 0]
        } else {
            foreach name $loose { if {[dict get $counts $name] > 1} { set middle $name; break } }
        }
        if {$middle eq ""} { set middle [lindex [concat $loose $braced $ones] 0] }
        lset owner $centre $middle
        foreach list {ones braced loose} {
            set index [lsearch [set $list] $middle]
            if {$index >= 0} { set $list [lreplace [set $list] $index $index] }
        }
    }
    set paired [concat $ones $braced $loose]
    if {[llength $paired] % 2} { lappend paired dummy }

    # Slot pairs nearest the centre take the odd fingers
    set halves {}
    for {set slot 0} {$slot < $size} {incr slot} {
        if {$slot < $size - 1 - $slot} {
            lappend halves [list $slot [expr {abs([lindex $xs $slot]) + $row_weight * abs([lindex $ys $slot])}]]
        }
    }
    set nearest [lsort -real -index 1 $halves]
    set used {}
    foreach {first second} $paired entry $nearest {
        if {$first eq ""} break
        set slot [lindex $entry 0]
        lset owner $slot $first
        lset owner [expr {$size - 1 - $slot}] $second
        lappend used $slot
    }

    # Remaining half, column by column from the left, dummies outermost
    set free {}
    foreach entry $halves {
        set slot [lindex $entry 0]
        if {$slot ni $used} { lappend free [list $slot [lindex $xs $slot] [lindex $ys $slot]] }
    }
    set free [lsort -real -index 1 [lsort -real -decreasing -index 2 $free]]
    set share {}
    set slots 0
    foreach name $names {
        set half [expr {[dict get $counts $name] / 2}]
        lappend share $half
        incr slots $half
    }
    set spare [expr {[llength $free] - $slots}]
    set free [lrange $free $spare end]
    set done [lrepeat [llength $names] 0]
    for {set index 0} {$index < $slots} {incr index} {
        set best -1
        set lag -1e9
        foreach name $names half $share placed $done position [lsearch -all $names *] {
            if {$placed >= $half} continue
            set behind [expr {($index + 1.0) * $half / $slots - $placed}]
            if {$behind > $lag} { set lag $behind; set best $position }
        }
        set slot [lindex $free $index 0]
        lset owner $slot [lindex $names $best]
        lset owner [expr {$size - 1 - $slot}] [lindex $names $best]
        lset done $best [expr {[lindex $done $best] + 1}]
    }

    set owner [centroid_swaps $owner $xs $ys $group $counts $row_weight]

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $owner [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# Centroid error of a grid: every device of two or more fingers against the
# centre, and each braced pair of single fingers by its mean.
proc centroid_cost {owner xs ys group counts row_weight} {
    set sums [dict create]
    foreach name $owner x $xs y $ys {
        if {$name eq "dummy"} continue
        dict lappend sums $name [list $x $y]
    }
    set cost 0.0
    set means [dict create]
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points { lassign $point x y; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
        set n [llength $points]
        dict set means $name [list [expr {$sx / $n}] [expr {$row_weight * $sy / $n}]]
    }
    foreach item $group {
        if {[llength $item] == 2 && [dict get $counts [lindex $item 0]] == 1 && [dict get $counts [lindex $item 1]] == 1} {
            lassign [dict get $means [lindex $item 0]] x1 y1
            lassign [dict get $means [lindex $item 1]] x2 y2
            set cost [expr {$cost + (($x1 + $x2) / 2) ** 2 + (($y1 + $y2) / 2) ** 2 + 0.01 * ($x1 ** 2 + $y1 ** 2 + $x2 ** 2 + $y2 ** 2)}]
            continue
        }
        foreach name $item {
            lassign [dict get $means $name] x y
            set cost [expr {$cost + $x ** 2 + $y ** 2}]
        }
    }
    return $cost
}

proc centroid_swaps {owner xs ys group counts row_weight} {
    set cost [centroid_cost $owner $xs $ys $group $counts $row_weight]
    set size [llength $owner]
    for {set pass 0} {$pass < 40 && $cost > 1e-9} {incr pass} {
        set best {}
        set best_cost $cost
        for {set i 0} {$i < $size} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set a [lindex $owner $i]
                set b [lindex $owner $j]
                if {$a eq $b} continue
                set trial [lreplace [lreplace $owner $i $i $b] $j $j $a]
                set trial_cost [centroid_cost $trial $xs $ys $group $counts $row_weight]
                if {$trial_cost < $best_cost - 1e-9} { set best_cost $trial_cost; set best [list $i $j] }
            }
        }
        if {$best ne ""} {
            lassign $best i j
            set a [lindex $owner $i]
            set owner [lreplace [lreplace $owner $i $i [lindex $owner $j]] $j $j $a]
            set cost $best_cost
            continue
        }

        # A short group can stall where only two swaps together help
        if {$size > 16} break
        set pairs {}
        for {set i 0} {$i < $size} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                if {[lindex $owner $i] ne [lindex $owner $j]} { lappend pairs [list $i $j] }
            }
        }
        set best_owner {}
        foreach first $pairs {
            lassign $first i j
            set once [lreplace [lreplace $owner $i $i [lindex $owner $j]] $j $j [lindex $owner $i]]
            foreach second $pairs {
                lassign $second k l
                if {[lindex $once $k] eq [lindex $once $l]} continue
                set trial [lreplace [lreplace $once $k $k [lindex $once $l]] $l $l [lindex $once $k]]
                set trial_cost [centroid_cost $trial $xs $ys $group $counts $row_weight]
                if {$trial_cost < $best_cost - 1e-9} { set best_cost $trial_cost; set best_owner $trial }
            }
        }
        if {$best_owner eq ""} break
        set owner $best_owner
        set cost $best_cost
    }
    return $owner
}

# Dummies of one line, each named after its nearest device (dummy:name) so
# that it is drawn at that size, or after the fallback in a line of dummies
proc name_dummies {names fallback} {
    set sized {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        if {$name eq "dummy"} {
            set near {}
            for {set step 1} {$step < [llength $names] && $near eq ""} {incr step} {
                foreach candidate [list [lindex $names [expr {$index + $step}]] [lindex $names [expr {$index - $step}]]] {
                    if {$candidate ni {"" dummy}} { set near $candidate; break }
                }
            }
            set name dummy:[expr {$near eq "" ? $fallback : $near}]
        }
        lappend sized $name
    }
    return $sized
}

# ------------------------------------------------------------------------------
# MOS unit cells
# ------------------------------------------------------------------------------
# One single-finger cell per type and size. The gate is contacted at the bottom
# only, so drain and source can leave upwards on Metal2.
proc unit_cell {type finger length parent} {
    global unit
    if {![info exists unit]} { set unit [dict create] }
    set key "$type/$finger/$length"
    if {[dict exists $unit $key]} { return [dict get $unit $key] }
    set generator [expr {$type eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
    set parameters [dict merge [${generator}_defaults] \
        [list w $finger l $length nf 1 topc 0 botc 1 guard 0 viagate 100 viasrc -30 viadrn -30 doports 1]]
    ${generator}_check $parameters
    set cell [magic::gencell_makecell $generator {*}$parameters]
    load $cell
    select top cell
    set bbox [box values]
    set info [dict create cell $cell bbox $bbox finger $finger]
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        dict set info $terminal [list $x $y]
    }
    dict set unit $key $info
    load $parent
    return $info
}

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------
# Bars of one matched rppd group, interleaved in common-centroid order with a
# dummy bar at each end. Every bar of a group has the same width and length,
# the segment, so a device of length l takes l / segment bars in series.
# Returns the bar order, left to right, with "dummy" at both ends.
proc resistor_order {group lengths segment} {
    set counts [dict create]
    foreach name [join $group] {
        set bars [expr {double([dict get $lengths $name]) / $segment}]
        if {abs($bars - round($bars)) > 1e-6} { error "resistor_order: $name is not a whole number of $segment um bars" }
        dict set counts $name [expr {int(round($bars))}]
    }
    return [concat dummy [lindex [centroid_grid $group $counts 1] 0] dummy]
}
