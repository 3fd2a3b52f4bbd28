# ------------------------------------------------------------------------------
# input_core.tcl    layout of input_core with both trim DACs
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One line per schematic device, W total in um. Devices and inner nets of xdacn
# and xdacp carry the prefix n or p.
set devices {
    mn1      n   AP     INP    tn     VSS    160   1     16
    mn2      n   AN     INN    tn     VSS    160   1     16
    mnt      n   tn     VBN    VSS    VSS    120   4     12
    mp1      p   BP     INP    tp     tp     160   0.5   16
    mp2      p   BN     INN    tp     tp     160   0.5   16
    mpt      p   tp     VBP    VDD    VDD    100   1     10
    mswn     n   dswn   swn    tn     VSS    160   1     16
    mswp     p   dswp   swp    tp     tp     160   0.5   16
    mpd1     p   dswn   dswn   VDD    VDD    100   1     10
    mps1     p   tp     dswn   VDD    VDD    250   1     25
    mpc1     p   dn2    dswn   VDD    VDD    50    1     5
    mpc2     p   dn3    dswn   VDD    VDD    21.6  1     3
    mnd2     n   dn2    dn2    VSS    VSS    22.5  1.5   5
    mnd3     n   dn3    dn3    sn3    VSS    9     1.5   2
    mnap     n   AP     dn3    snap   VSS    22.5  1.5   5
    mnan     n   AN     dn3    snan   VSS    22.5  1.5   5
    mnbp     n   BP     dn2    VSS    VSS    62.3  1.5   9
    mnbn     n   BN     dn2    VSS    VSS    62.3  1.5   9
    mnrn     n   refn   dn2    VSS    VSS    5.4   1.5   1
    mnrp     n   refp   dn2    VSS    VSS    4.5   1.5   1
    mnd1     n   dswp   dswp   VSS    VSS    120   4     12
    mns1     n   tn     dswp   VSS    VSS    286   4     29
    mnc1     n   dp2    dswp   VSS    VSS    60    4     6
    mnc2     n   dp3    dswp   VSS    VSS    25.8  4     3
    mpd2     p   dp2    dp2    VDD    VDD    50    1     10
    mpap     p   AP     dp2    VDD    VDD    122   1     24
    mpan     p   AN     dp2    VDD    VDD    122   1     24
    mprn     p   refn   dp2    VDD    VDD    10    1     2
    mprp     p   refp   dp2    VDD    VDD    12    1     4
    mpd3     p   dp3    dp3    sp3    VDD    10    0.5   2
    mpbp     p   BP     dp3    spbp   VDD    25    0.5   5
    mpbn     p   BN     dp3    spbn   VDD    25    0.5   5
    mtrn     p   refn   VBP    VDD    VDD    10    1     1
    mtrp     n   refp   VBN    VSS    VSS    6     2     1
    mbln     n   dswn   VBN    VSS    VSS    0.6   4     1
    mblp     p   dswp   VBP    VDD    VDD    0.5   1     1
    mtrm     p   refm   VBP    VDD    VDD    2.5   1     1
    mnrm     n   refm   dn2    VSS    VSS    1.7   1.5   1
    mnsm     n   refm   dswp   VSS    VSS    4.5   4     1
    mndm     n   refm   refm   VSS    VSS    9     4     9
    mnpd     n   AN     refm   VSS    VSS    2     4     2
    nref     n   refn   refn   VSS    VSS    36    4     36
    nu4      n   ns4    refn   VSS    VSS    16    4     16
    nu3      n   ns3    refn   VSS    VSS    8     4     8
    nu2      n   ns2    refn   VSS    VSS    4     4     4
    nu1      n   ns1    refn   VSS    VSS    2     4     2
    nu0      n   ns0    refn   VSS    VSS    1     4     1
    nsn4     n   AP     NTRIM4 ns4    VSS    2     0.5   1
    nsp4     p   ns4    NTRIM4 AN     VDD    4     0.5   1
    nsn3     n   AP     NTRIM3 ns3    VSS    2     0.5   1
    nsp3     p   ns3    NTRIM3 AN     VDD    4     0.5   1
    nsn2     n   AP     NTRIM2 ns2    VSS    2     0.5   1
    nsp2     p   ns2    NTRIM2 AN     VDD    4     0.5   1
    nsn1     n   AP     NTRIM1 ns1    VSS    2     0.5   1
    nsp1     p   ns1    NTRIM1 AN     VDD    4     0.5   1
    nsn0     n   AP     NTRIM0 ns0    VSS    2     0.5   1
    nsp0     p   ns0    NTRIM0 AN     VDD    4     0.5   1
    pref     p   refp   refp   VDD    VDD    44    2     44
    pu4      p   ps4    refp   VDD    VDD    16    2     16
    pu3      p   ps3    refp   VDD    VDD    8     2     8
    pu2      p   ps2    refp   VDD    VDD    4     2     4
    pu1      p   ps1    refp   VDD    VDD    2     2     2
    pu0      p   ps0    refp   VDD    VDD    1     2     1
    psn4     n   ps4    PTRIM4 BN     VSS    2     0.5   1
    psp4     p   BP     PTRIM4 ps4    VDD    4     0.5   1
    psn3     n   ps3    PTRIM3 BN     VSS    2     0.5   1
    psp3     p   BP     PTRIM3 ps3    VDD    4     0.5   1
    psn2     n   ps2    PTRIM2 BN     VSS    2     0.5   1
    psp2     p   BP     PTRIM2 ps2    VDD    4     0.5   1
    psn1     n   ps1    PTRIM1 BN     VSS    2     0.5   1
    psp1     p   BP     PTRIM1 ps1    VDD    4     0.5   1
    psn0     n   ps0    PTRIM0 BN     VSS    2     0.5   1
    psp0     p   BP     PTRIM0 ps0    VDD    4     0.5   1
}

# Switch-gate filter caps, sizes in um
#  name     plus   minus   w      l
set capacitors {
    cswn1   INP    swn     25.5   25.5
    cswn2   INN    swn     25.5   25.5
    cswp    tp     swp     36     36
}

# rppd resistors, sizes in um. The bars of one group are interleaved with a
# dummy bar at each end, so a matched group shares one group name. Each
# degenerated diode's resistor stands in a group of its own, because bars of
# unequal length can't be interleaved, and only the pair's two must match.
#  name     plus   minus   w      l      group
set resistors {
    rswn    VSWN   swn     0.5    580    filter
    rswp    swp    VSWP    0.5    290    filter
    rnap    snap   VSS     1.5    57.6   ndegen
    rnan    snan   VSS     1.5    57.6   ndegen
    rnd3    sn3    VSS     1.5    144    ndiode
    rpbp    VDD    spbp    1.5    57.6   pdegen
    rpbn    VDD    spbn    1.5    57.6   pdegen
    rpd3    VDD    sp3     1.5    144    pdiode
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows run from the top down, with the pairs and the folded-node devices close
# together. Each row holds one or more groups, each group a common-centroid
# array with one dummy at each end of every line. A row of more than one line
# folds each of its groups into a 2-D array of that many lines, all of the same
# length and pitch. The well is the n-well net of a PMOS row. A braced pair is
# matched to each other as well as to the rest of its group.
#  name      type   well   lines  groups
set rows {
    ntail     n      -      1      {{mnt} {mbln}}
    nsteer    n      -      3      {{mnd1 mns1 mnc1 mnc2} {mnsm} {mndm mnpd}}
    ptail     p      VDD    1      {{mpt mtrn mtrm} {mpd1 mps1 mpc1 mpc2} {mblp}}
    pin       p      tp     1      {{{mp1 mp2} mswp}}
    nin       n      -      1      {{{mn1 mn2} mswn}}
    pbal      p      VDD    1      {{mpd2 {mpap mpan} {mprn mprp}}}
    pdeg      p      VDD    1      {{mpd3 {mpbp mpbn}}}
    nbal      n      -      1      {{mnd2 {mnbp mnbn} {mnrn mnrp}} {mnd3 {mnap mnan}} {mnrm} {mtrp}}
    dacsn     n      -      1      {{nsn4 nsn3 nsn2 nsn1 nsn0} {psn4 psn3 psn2 psn1 psn0}}
    dacsp     p      VDD    1      {{nsp4 nsp3 nsp2 nsp1 nsp0} {psp4 psp3 psp2 psp1 psp0}}
    ndac      n      -      3      {{nref nu4 nu3 nu2 nu1 nu0}}
    pdac      p      VDD    3      {{pref pu4 pu3 pu2 pu1 pu0}}
}

set ports {VDD VSS INP INN AP AN BP BN VBN VBP VSWN VSWP
    NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0}

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------
# A PMOS cell carries 0.62 um of n-well on each side, which its neighbour
# overlaps. The steering and balance rows keep a 1.2 um track pitch, since
# wire on their nets (dswp, tn, dn2, dp2) costs CM loop margin at ff_hot.
set bus_width     0.3
set bus_pitch     0.8
set spaced_pitch  1.2
set spaced_rows   {nsteer ptail pbal pdeg nbal}
set trunk_width   0.4
set trunk_pitch   0.9
set folded_pitch  3.0
set folded_nets   {AP AN BP BN}
set input_nets    {INP INN}
set inn_nearest   {pbal pdeg nbal}
set finger_gap    0.6
set well_overlap  1.24
set tap_width     1.0
set tap_space     1.2
set well_margin   1.0
set row_space     1.5
set rppd_segment  300
set channel_after nbal
set caps_beside   {dacsn dacsp}
set bar_space     1.1

# ------------------------------------------------------------------------------
# Size check
# ------------------------------------------------------------------------------
set out_of_range 0
foreach {name type drain gate source bulk width length fingers} $devices {
    set finger [expr {double($width) / $fingers}]
    set lmin [expr {$type eq "n" ? 0.45 : 0.40}]
    if {$finger < 0.30 || $finger > 10.0 || $length < $lmin || $length > 10.0} {
        puts stderr "input_core: $name finger $finger um / $length um is outside the hv model range"
        incr out_of_range
    }
    dict set device $name [dict create type $type D $drain G $gate S $source B $bulk \
        finger $finger length $length fingers $fingers]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
load input_core
box values 0 0 0 0

# Lines of every row, each a list of device names, and dummies tied to the
# row's rail and sized like their nearest device (dummy:name)
set placed {}
foreach {row type well count groups} $rows {
    set lines [lrepeat $count {}]
    foreach group $groups {
        set counts {}
        foreach name [join [join $group]] { dict set counts $name [dict get $device $name fingers] }
        set grid [centroid_grid $group $counts $count]
        for {set line 0} {$line < $count} {incr line} {
            set sized [name_dummies [concat dummy [lindex $grid $line] dummy] [lindex $group 0 0]]
            lset lines $line [concat [lindex $lines $line] $sized]
        }
    }
    foreach line $lines { lappend placed $row $type $well $line }
}

set trunk_y [dict create]
proc use_net {net y} {
    global trunk_y
    if {![dict exists $trunk_y $net]} { dict set trunk_y $net [list $y $y]; return }
    lassign [dict get $trunk_y $net] low high
    dict set trunk_y $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# Terminals of every finger, and the channel nets and height of each row.
# Every line of a row gets the channels of the whole row, so that the lines
# sit at one pitch and a folded array keeps its centroid in y.
set line_terminals {}
set row_drains [dict create]
set row_gates [dict create]
set row_height [dict create]
foreach {row type well count groups} $rows {
    dict set row_drains $row {}
    dict set row_gates $row {}
    dict set row_height $row 0.0
}
foreach {row type well fingers} $placed {
    set rail [expr {$type eq "n" ? "VSS" : $well}]
    set terminals {}
    foreach name $fingers {
        if {[string match dummy:* $name]} {
            set ref [string range $name 6 end]
            set nets [list $rail $rail $rail]
        } else {
            set ref $name
            set bulk [dict get $device $name B]
            if {$bulk ne $rail} { error "input_core: $name has its bulk on $bulk, but row $row on $rail" }
            set nets [list [dict get $device $name D] [dict get $device $name G] [dict get $device $name S]]
        }
        set info [unit_cell $type [dict get $device $ref finger] [dict get $device $ref length] input_core]
        lappend terminals $info $nets
        lassign $nets drain gate source
        foreach net [list $drain $source] {
            if {$net ni [dict get $row_drains $row]} { dict lappend row_drains $row $net }
        }
        if {$gate ni [dict get $row_gates $row]} { dict lappend row_gates $row $gate }
        lassign [dict get $info bbox] x1 y1 x2 y2
        dict set row_height $row [expr {max([dict get $row_height $row], $y2 - $y1)}]
    }
    lappend line_terminals $terminals
}

# The channel of the filters runs below the row named in channel_after, so
# that the input trunks stay short.
set channel_nets {}
foreach {name plus minus width length} $capacitors {
    foreach net [list $plus $minus] { if {$net ni $channel_nets} { lappend channel_nets $net } }
}
foreach net $input_nets {
    set index [lsearch $channel_nets $net]
    if {$index >= 0} { set channel_nets [linsert $channel_nets [expr {$index + 1}] -] }
}
foreach {name plus minus width length group} $resistors {
    foreach net [list $plus $minus VSS] { if {$net ni $channel_nets} { lappend channel_nets $net } }
}
set buses {}
set top 0.0
set right_edge 0.0
set row_ends [dict create]
set row_spans [dict create]
foreach {row type well fingers} $placed terminals $line_terminals {
    if {[info exists floor] == 0 && [dict exists $row_ends $channel_after] && $row ne $channel_after} {
        set floor [expr {$top - $row_space}]
        set channel_bottom [expr {$floor - [llength $channel_nets] * $bus_pitch}]
        set top $channel_bottom
    }
    set rail [expr {$type eq "n" ? "VSS" : $well}]
    set pitch [expr {$row in $spaced_rows ? $spaced_pitch : $bus_pitch}]
    set height [dict get $row_height $row]
    set gate_nets [dict get $row_gates $row]

    # Folded nodes take the tracks next to the devices, so their stubs are
    # short, and an empty track parts every two of them. The side next to the
    # devices alternates by row to balance each pair's wiring.
    set others {}
    set inn_side {}
    set inp_side {}
    foreach net [dict get $row_drains $row] {
        if {$net in {AN BN}} {
            lappend inn_side $net
        } elseif {$net in {AP BP}} {
            lappend inp_side $net
        } else {
            lappend others $net
        }
    }
    set gap [expr {[llength $inn_side] && [llength $inp_side] ? "-" : ""}]
    set inn_side [join $inn_side " - "]
    set inp_side [join $inp_side " - "]
    if {$row in $inn_nearest} {
        set drain_nets [concat $others $inp_side $gap $inn_side]
    } else {
        set drain_nets [concat $others $inn_side $gap $inp_side]
    }

    # Source and drain channel, devices, tap, gate channel, from top down
    set channel_top [expr {$top - $row_space}]
    set device_y [expr {$channel_top - [llength $drain_nets] * $pitch - 1.0 - $height / 2.0}]
    set tap_y [expr {$device_y - $height / 2.0 - $tap_space - $tap_width / 2.0}]
    set gate_top [expr {$tap_y - $tap_width / 2.0 - 1.0}]
    set top [expr {$gate_top - [llength $gate_nets] * $pitch}]

    set x 0.0
    set ends [dict create]
    foreach {info nets} $terminals {
        lassign [dict get $info bbox] x1 y1 x2 y2
        set pull [expr {$type eq "p" ? $well_overlap : 0.0}]
        set x [expr {$x - $x1 - $pull / 2.0}]
        box values 0 0 0 0
        getcell [dict get $info cell] child 0 0 parent [snap $x] [snap $device_y]
        lassign $nets drain gate source
        foreach terminal {D S} net [list $drain $source] {
            lassign [dict get $info $terminal] tx ty
            set bus_y [expr {$channel_top - ([lsearch $drain_nets $net] + 0.5) * $pitch}]
            set stub_y [expr {$device_y + $ty + max(0.0, 0.3 * [dict get $info finger] - 0.1)}]
            rect metal2 [expr {$x + $tx - 0.1}] $stub_y [expr {$x + $tx + 0.1}] [expr {$bus_y + 0.2}]
            via {metal2 via2} [expr {$x + $tx}] $bus_y
            dict set ends $net,$bus_y [expr {$x + $tx + 0.3}]
        }
        lassign [dict get $info G] tx ty
        set bus_y [expr {$gate_top - ([lsearch $gate_nets $gate] + 0.5) * $pitch}]
        rect metal2 [expr {$x + $tx - 0.2}] [expr {$bus_y - 0.2}] [expr {$x + $tx + 0.2}] [expr {$device_y + $ty}]
        via {metal2 via2} [expr {$x + $tx}] $bus_y
        dict set ends $gate,$bus_y [expr {$x + $tx + 0.3}]
        set x [expr {$x + $x2 - $pull / 2.0 + $finger_gap}]
    }
    set row_end $x
    set right_edge [expr {max($right_edge, $row_end)}]
    dict set row_ends $row $row_end
    dict lappend row_spans $row [expr {$channel_top + $row_space}] [expr {$gate_top - [llength $gate_nets] * $pitch}]

    # Buses run from the trunk field to the last finger that uses them
    dict for {key end} $ends {
        lassign [split $key ,] net bus_y
        lappend buses $net $bus_y $end bus
        use_net $net $bus_y
    }

    # Tap strip and well
    set tap_layer [expr {$type eq "n" ? "hvpsd" : "hvnsd"}]
    set contact [expr {$type eq "n" ? "hvpsc" : "hvnsc"}]
    rect $tap_layer 0 [expr {$tap_y - $tap_width / 2.0}] $row_end [expr {$tap_y + $tap_width / 2.0}]
    rect $contact 0.2 [expr {$tap_y - 0.2}] [expr {$row_end - 0.2}] [expr {$tap_y + 0.2}]
    lappend buses $rail $tap_y 0.5 tap
    use_net $rail $tap_y
    if {$type eq "p"} {
        rect nwell [expr {-$well_margin}] [expr {$tap_y - $tap_width / 2.0 - $well_margin}] \
            [expr {$row_end + $well_margin}] [expr {$device_y + $height / 2.0 + $well_margin}]
    }
}
# ------------------------------------------------------------------------------
# rppd resistors
# ------------------------------------------------------------------------------
# The resistors stand as vertical rppd bars right of the rows, in series within
# a device. Bars are as long as the rows allow, because every rppd is one more
# OSDI element for Newton, and the operating point of the full OTA needs few of
# them. A link between two bars of one device runs on Metal3 beyond the bar
# ends, one track per link, so it can pass over the bars between them. Each
# device end and each dummy bar runs on Metal2 to the channel, a far end beside
# its bar. A dummy bar has both ends on VSS.
set bar_x [expr {$right_edge + 4.0}]
set terminals {}
set resistor_groups {}
foreach {name plus minus width length group} $resistors {
    if {$group ni $resistor_groups} { lappend resistor_groups $group }
}
foreach group $resistor_groups {
    unset -nocomplain bar_width
    set members {}
    set lengths [dict create]
    set shortest 1e9
    foreach {name plus minus width length member} $resistors {
        if {$member ne $group} continue
        if {[info exists bar_width] && $width != $bar_width} { error "input_core: $name is not as wide as its group $group" }
        lappend members $name
        dict set lengths $name $length
        dict set ends_of $name [list $plus $minus]
        set bar_width $width
        set shortest [expr {min($shortest, $length)}]
    }
    # The longest bar that divides every length of the group
    set parts [expr {int(ceil($shortest / double($rppd_segment)))}]
    while 1 {
        set segment [expr {$shortest / $parts}]
        set whole 1
        dict for {name length} $lengths {
            set bars [expr {$length / $segment}]
            if {abs($bars - round($bars)) > 1e-6} { set whole 0 }
        }
        if {$whole} break
        if {[incr parts] > 20} { error "input_core: no common bar length for group $group" }
    }
    set order [resistor_order [list $members] $lengths $segment]
    set bar_pitch [expr {$bar_width + $bar_space}]
    set cell [magic::gencell_makecell sg13g2::rppd w $bar_width l $segment bar 0 guard 0 doports 1]
    load input_core
    set pad [expr {$segment / 2.0 + 0.24}]
    set near_links 0
    foreach name $members { incr near_links [expr {(int(round([dict get $lengths $name] / $segment)) - 1) / 2}] }
    set center [expr {-$row_space - $near_links * $bus_pitch - $pad}]

    # Bars of one segment each straddle the channel, so the near end drops to
    # its track and the far end rises beside its bar, and neither run passes
    # the other end's head.
    set single 1
    foreach name $members { if {round([dict get $lengths $name] / $segment) != 1} { set single 0 } }
    if {$single} { set center [expr {($floor + $channel_bottom) / 2.0}] }
    set near_end [expr {$center + $pad}]
    set far_end [expr {$center - $pad}]

    # Bars
    set bar_xs [dict create]
    set x $bar_x
    foreach name $order {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $x] [snap $center]
        foreach end [list $near_end $far_end] {
            rect metal2 [expr {$x - 0.18}] [expr {$end - 0.25}] [expr {$x + 0.18}] [expr {$end + 0.25}]
        }
        dict lappend bar_xs $name $x
        set x [expr {$x + $bar_pitch}]
    }
    set group_end [expr {$x - $bar_pitch}]

    # Series links and device ends
    set links [dict create near 0 far 0]
    dict for {name xs} $bar_xs {
        if {$name eq "dummy"} {
            foreach bar $xs {
                set column [expr {$bar + $bar_pitch / 2.0}]
                foreach end [list $near_end $far_end] {
                    rect metal2 [expr {$bar - 0.18}] [expr {$end - 0.18}] [expr {$column + 0.18}] [expr {$end + 0.18}]
                }
                rect metal2 [expr {$column - 0.18}] $near_end [expr {$column + 0.18}] $far_end
                lappend terminals VSS metal2 $bar $near_end
            }
            continue
        }
        lassign [dict get $ends_of $name] plus minus
        lappend terminals $plus metal2 [lindex $xs 0] $near_end
        for {set bar 0} {$bar < [llength $xs] - 1} {incr bar} {
            set side [expr {$bar % 2 ? "near" : "far"}]
            set step [dict get $links $side]
            dict incr links $side
            set from [lindex $xs $bar]
            set to [lindex $xs [expr {$bar + 1}]]
            set end [expr {$side eq "near" ? $near_end : $far_end}]
            set link_y [expr {$side eq "near" ? $near_end + 1.0 + $step * $bus_pitch : $far_end - 1.0 - $step * $bus_pitch}]
            foreach bar_end [list $from $to] {
                rect metal2 [expr {$bar_end - 0.18}] $end [expr {$bar_end + 0.18}] $link_y
                via {metal2 via2} $bar_end $link_y
            }
            rect metal3 [expr {$from - 0.15}] [expr {$link_y - 0.15}] [expr {$to + 0.15}] [expr {$link_y + 0.15}]
        }
        set last [lindex $xs end]
        if {[llength $xs] % 2} {
            set column [expr {$last + $bar_pitch / 2.0}]
            rect metal2 [expr {$last - 0.18}] [expr {$far_end - 0.18}] [expr {$column + 0.18}] [expr {$far_end + 0.18}]
            lappend terminals $minus metal2 $column $far_end
        } else {
            lappend terminals $minus metal2 $last $near_end
        }
    }
    set bar_x [expr {$group_end + $bar_pitch + 3.0}]
}

# MIM caps below the channel, right of the short rows named in caps_beside,
# over no device and with the tabs towards the channel
set cap_x 0.0
foreach row $caps_beside { set cap_x [expr {max($cap_x, [dict get $row_ends $row] + 3.0)}] }
set cap_floor [expr {min([lindex [dict get $row_spans [lindex $caps_beside end]] end], $channel_bottom)}]
foreach {name plus minus width length} $capacitors {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length wmax $width lmax $length doports 1]
    load input_core
    set half [expr {$width / 2.0 + 0.6}]
    set center_x [expr {$cap_x + $half}]
    set center_y [expr {$channel_bottom - 7.0 - $half}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $center_x] [snap $center_y]
    set edge [expr {$center_y + $half}]
    rect metal5 [expr {$center_x - 1.0}] [expr {$edge + 3.0}] [expr {$center_x + 1.0}] [expr {$edge - 0.6}]
    via {via4} $center_x [expr {$edge + 2.4}] 0.6
    set tab_x [expr {$center_x + 8.0}]
    rect metal6 [expr {$tab_x - 1.2}] [expr {$edge + 4.3}] [expr {$tab_x + 1.2}] [expr {$edge - 1.6}]
    rect metal5 [expr {$tab_x - 1.2}] [expr {$edge + 6.2}] [expr {$tab_x + 1.2}] [expr {$edge + 1.8}]
    via {via5} $tab_x [expr {$edge + 3.1}] 1.8
    via {via4} $tab_x [expr {$edge + 5.6}] 0.6
    lappend terminals $plus metal4 $tab_x [expr {$edge + 5.6}]
    lappend terminals $minus metal4 $center_x [expr {$edge + 2.4}]
    if {$center_y - $half < $cap_floor || $center_x + $half > $right_edge} {
        error "input_core: $name does not fit beside $caps_beside"
    }
    set cap_x [expr {$cap_x + 2 * $half + 3.0}]
}

# Channel above the rows. The INP and INN buses run on to the
# same end, so that both inputs carry the same length of wire.
set input_end 0.0
foreach {net layer tx ty} $terminals {
    if {$net in {INP INN}} { set input_end [expr {max($input_end, $tx + 0.3)}] }
}
foreach {net layer tx ty} $terminals {
    if {$net ni $channel_nets} { error "input_core: $net has no track in the channel" }
    set bus_y [expr {$floor - ([lsearch $channel_nets $net] + 0.5) * $bus_pitch}]
    if {$layer eq "metal2"} {
        rect metal2 [expr {$tx - 0.18}] [expr {$bus_y + ($ty < $bus_y ? 0.2 : -0.2)}] [expr {$tx + 0.18}] $ty
        via {metal2 via2} $tx $bus_y
    } else {
        rect metal4 [expr {$tx - 0.3}] [expr {$bus_y + ($ty < $bus_y ? 0.3 : -0.3)}] [expr {$tx + 0.3}] $ty
        via {via3} $tx $bus_y 0.5
    }
    set end [expr {$net in {INP INN} ? $input_end : $tx + 0.3}]
    lappend buses $net $bus_y $end bus
    use_net $net $bus_y
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# Every net gets one vertical Metal4 trunk left of the rows, and each bus ends on
# its own trunk with a Via3. Tap strips reach their trunk on Metal1. The folded
# nodes and then the inputs take the trunks next to the rows at a wider pitch,
# which keeps their buses short and their trunks apart.
set trunk_x [dict create]
set x -2.0
foreach net [concat $folded_nets $input_nets] {
    set x [expr {$x - $folded_pitch}]
    dict set trunk_x $net $x
}
foreach net [lsort [dict keys $trunk_y]] {
    if {$net in $folded_nets || $net in $input_nets} continue
    set x [expr {$x - $trunk_pitch}]
    dict set trunk_x $net $x
}
dict for {net span} $trunk_y {
    lassign $span low high
    set x [dict get $trunk_x $net]
    rect metal4 [expr {$x - $trunk_width / 2.0}] [expr {$low - 0.5}] [expr {$x + $trunk_width / 2.0}] [expr {$high + 0.5}]
}
# Via2 cannot share a place with Via1 or Via3, so a tap climbs in two steps.
foreach {net bus_y end kind} $buses {
    set x [dict get $trunk_x $net]
    if {$kind eq "tap"} {
        rect metal1 [expr {$x - 0.3}] [expr {$bus_y - 0.25}] $end [expr {$bus_y + 0.25}]
        via {via1 via3} $x $bus_y 0.5
        rect metal2 [expr {$x - 0.25}] [expr {$bus_y - 0.25}] [expr {$x + 0.95}] [expr {$bus_y + 0.25}]
        rect metal3 [expr {$x - 0.25}] [expr {$bus_y - 0.25}] [expr {$x + 0.95}] [expr {$bus_y + 0.25}]
        via {via2} [expr {$x + 0.7}] $bus_y 0.5
        continue
    }
    rect metal3 [expr {$x - 0.3}] [expr {$bus_y - $bus_width / 2.0}] $end [expr {$bus_y + $bus_width / 2.0}]
    via {via3} $x $bus_y 0.5
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net $ports {
    if {![dict exists $trunk_x $net]} { puts stderr "input_core: port $net has no trunk"; continue }
    set x [dict get $trunk_x $net]
    lassign [dict get $trunk_y $net] low high
    box values [snap [expr {$x - $trunk_width / 2.0}]] [snap $high] [snap [expr {$x + $trunk_width / 2.0}]] [snap [expr {$high + 0.5}]]
    label $net c metal4
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/input_core.gds
puts "input_core: [llength [dict keys $device]] devices, $out_of_range outside the model range, bbox [box values]"
quit -noprompt
