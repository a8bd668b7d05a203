set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]
source [file join $here midpoint.tcl]
source [file join [file dirname $here] bench results.tcl]

namespace eval escal::sweep {
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable work build/sweep
    variable axes_file char/axes.tcl
    variable page doc/axes.rst
    # the swept axis, in points an octave, and the slews or loads it is
    # swept at: the span's first, its log-middle and its last
    variable per_octave 4
    # a placement holds each figure's chord error at every log-midpoint
    # within this share (percent), half the limit, so that the errors of
    # the two axes can add at a grid cell's midpoint
    variable target_pct 1.0
    # the specification's limit at the midpoints (percent)
    variable limit_pct 2.0
    # A placement takes at most this many points an axis, so that the
    # refinement has room left for the midpoints that miss; each round adds
    # at most this many to an axis, those of the worst misses first.
    variable placed_points 12
    variable added_per_round 2
    # the turns of the placement of both axes on the plane, at most
    variable turns 6
    # On the plane the midpoints themselves are held, within the limit less
    # the 0.2 % that a later change of the characteriser, within 0.1 % of
    # each entry, can move a midpoint's error.
    variable plane_target_pct 1.8
}

# A log-spaced axis from first to last that holds both, on an even number
# of steps of at most 2^(1/per_octave) each.
proc escal::sweep::dense {first last} {
    variable per_octave
    if {![string is double -strict $first] || ![string is double -strict $last] || $first <= 0 || $last <= $first} {
        error "a swept axis must rise from above zero, not from '$first' to '$last'"
    }
    set steps [expr {2 * int(ceil(log($last / $first) / log(2) * $per_octave / 2.0 - 1e-9))}]
    set ratio [expr {pow($last / $first, 1.0 / $steps)}]
    set axis [list [escal::char::number $first]]
    for {set step 1} {$step < $steps} {incr step} {
        lappend axis [escal::char::number [expr {$first * pow($ratio, $step)}]]
    }
    lappend axis [escal::char::number $last]
    return $axis
}

# The error (percent of the simulated value) of reading value at middle by
# a straight line between the neighbours, as OpenSTA does along one index;
# a timing figure within the floor counts as no error.
proc escal::sweep::chord_pct {timing low high middle value_low value_high value} {
    set read [expr {$value_low + ($middle - $low) / ($high - $low) * ($value_high - $value_low)}]
    set difference [expr {abs($read - $value)}]
    if {$timing && $difference <= $escal::char::midpoint_floor_ns} {
        return 0.0
    }
    if {$value == 0} {
        error "a figure of 0 between $low and $high gives no share"
    }
    return [expr {100.0 * $difference / abs($value)}]
}

# The error of the step from index first to index last of the dense axis:
# the largest chord error, over every curve, at the dense point between.
# curves is a list of {timing values}, values aligned with the axis.
proc escal::sweep::step_pct {dense curves first last} {
    set middle [expr {($first + $last) / 2}]
    set largest 0.0
    foreach curve $curves {
        lassign $curve timing values
        set largest [expr {max($largest, [chord_pct $timing [lindex $dense $first] [lindex $dense $last] \
            [lindex $dense $middle] [lindex $values $first] [lindex $values $last] [lindex $values $middle]])}]
    }
    return $largest
}

# The error of every step of a dense axis that a placement may take: an
# even number of dense steps, so that its log-midpoint is a swept point, and
# no wider than the widest ratio. error is a command that takes the step's
# first and last index; returns a dict by first and last index.
proc escal::sweep::step_errors {dense error} {
    set last [expr {[llength $dense] - 1}]
    if {$last % 2} {
        error "the swept axis has an odd number of steps"
    }
    set errors {}
    for {set first 0} {$first < $last} {incr first 2} {
        for {set end [expr {$first + 2}]} {$end <= $last} {incr end 2} {
            if {[lindex $dense $end] > $escal::char::widest_step * [lindex $dense $first] * (1 + 1e-9)} {
                break
            }
            dict set errors $first $end [{*}$error $first $end]
        }
    }
    return $errors
}

# The path of steps from the first to the last dense point with the fewest
# points whose every step holds the target, at least the library's least and
# at most most; where no count holds it, the fewest points of the least
# error. Returns the dense indices and the largest step error.
proc escal::sweep::path {dense errors most target} {
    set least $escal::char::least_points
    set last [expr {[llength $dense] - 1}]

    # best(points,index): least worst step error of a path from the first
    # point to index with that many points, and the index before
    set best [dict create 1 [dict create 0 {0.0 {}}]]
    for {set points 2} {$points <= $most} {incr points} {
        set here {}
        dict for {first record} [dict get $best [expr {$points - 1}]] {
            lassign $record worst -
            if {![dict exists $errors $first]} {
                continue
            }
            dict for {end error} [dict get $errors $first] {
                set value [expr {max($worst, $error)}]
                if {![dict exists $here $end] || $value < [lindex [dict get $here $end] 0]} {
                    dict set here $end [list $value $first]
                }
            }
        }
        dict set best $points $here
    }

    set chosen {}
    for {set points $least} {$points <= $most} {incr points} {
        if {[dict exists $best $points $last]} {
            if {![llength $chosen]} {
                set chosen $points
            }
            if {[lindex [dict get $best $points $last] 0] <= $target} {
                set chosen $points
                break
            }
        }
    }
    if {![llength $chosen]} {
        error "no axis of $least to $most points spans [lindex $dense 0] to [lindex $dense end] in steps of at most $escal::char::widest_step"
    }
    # where no count holds the target, the fewest points of the least error,
    # because where another axis sets the error more points here win nothing
    if {[lindex [dict get $best $chosen $last] 0] > $target} {
        set least_error [lindex [dict get $best $chosen $last] 0]
        for {set points $chosen} {$points <= $most} {incr points} {
            if {[dict exists $best $points $last]} {
                set least_error [expr {min($least_error, [lindex [dict get $best $points $last] 0])}]
            }
        }
        for {set points $chosen} {$points <= $most} {incr points} {
            if {[dict exists $best $points $last] && [lindex [dict get $best $points $last] 0] <= $least_error + 1e-6} {
                set chosen $points
                break
            }
        }
    }
    set worst [lindex [dict get $best $chosen $last] 0]
    set indices [list $last]
    set index $last
    for {set points $chosen} {$points > 1} {incr points -1} {
        set index [lindex [dict get $best $points $index] 1]
        set indices [linsert $indices 0 $index]
    }
    return [list $indices $worst]
}

# Places an axis on the dense one from curves along it: the fewest points,
# up to the placement's most, whose every step keeps each curve's chord
# error within the target. Returns the axis and its largest step error.
proc escal::sweep::place {dense curves} {
    variable target_pct
    variable placed_points
    foreach curve $curves {
        if {[llength [lindex $curve 1]] != [llength $dense]} {
            error "a swept curve has [llength [lindex $curve 1]] values for [llength $dense] points"
        }
    }
    set errors [step_errors $dense [list escal::sweep::step_pct $dense $curves]]
    lassign [path $dense $errors $placed_points $target_pct] indices worst
    return [list [lmap index $indices {lindex $dense $index}] $worst]
}

# The plane of a cell: every figure of every arc at every corner on the
# dense slews by the dense loads, each a surface {timing rows}, rows by
# slew.
proc escal::sweep::plane {figures corners pins dense_slews dense_loads} {
    set surfaces {}
    foreach corner $corners {
        foreach pin $pins {
            set first [point $figures [key $corner $pin [lindex $dense_slews 0] [lindex $dense_loads 0]]]
            foreach group [dict keys $first] {
                set rows [lmap slew $dense_slews {
                    lmap load $dense_loads {group_value [point $figures [key $corner $pin $slew $load]] $group}
                }]
                lappend surfaces [list [expr {$group in $escal::char::timing_groups}] $rows]
            }
        }
    }
    return $surfaces
}

# The largest error, over every surface, of the table read at the
# log-midpoint of the grid cell of dense slews first to last and dense loads
# low to high, both even steps, so that the midpoint is a swept point.
proc escal::sweep::cell_pct {surfaces dense_slews dense_loads first last low high} {
    set row [expr {($first + $last) / 2}]
    set column [expr {($low + $high) / 2}]
    set slews [list [lindex $dense_slews $first] [lindex $dense_slews $last]]
    set loads [list [lindex $dense_loads $low] [lindex $dense_loads $high]]
    set largest 0.0
    foreach surface $surfaces {
        lassign $surface timing rows
        set value [lindex $rows $row $column]
        set corners [list [list [lindex $rows $first $low] [lindex $rows $first $high]] \
            [list [lindex $rows $last $low] [lindex $rows $last $high]]]
        set read [escal::char::bilinear $slews $loads $corners [lindex $dense_slews $row] [lindex $dense_loads $column]]
        set difference [expr {abs($read - $value)}]
        if {$timing && $difference <= $escal::char::midpoint_floor_ns} {
            continue
        }
        if {$value == 0} {
            error "a figure of 0 at a midpoint gives no share"
        }
        set largest [expr {max($largest, 100.0 * $difference / abs($value))}]
    }
    return $largest
}

# the largest midpoint error of a slew step over every load step of loads
proc escal::sweep::slew_step_pct {surfaces dense_slews dense_loads loads first last} {
    set largest 0.0
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        set largest [expr {max($largest, [cell_pct $surfaces $dense_slews $dense_loads $first $last $low $high])}]
    }
    return $largest
}

# the largest midpoint error of a load step over every slew step of slews
proc escal::sweep::load_step_pct {surfaces dense_slews dense_loads slews low high} {
    set largest 0.0
    foreach first [lrange $slews 0 end-1] last [lrange $slews 1 end] {
        set largest [expr {max($largest, [cell_pct $surfaces $dense_slews $dense_loads $first $last $low $high])}]
    }
    return $largest
}

# Places both axes on the plane against the midpoint check itself: the
# slews for the loads, then the loads for the slews, in turn, each the
# fewest points up to the placement's most that keep every midpoint within
# the target, from the axes given as dense indices. Keeps the pair with the
# fewest points within the target, else the least error. Returns both axes
# as dense indices and their largest midpoint error.
proc escal::sweep::optimise {surfaces dense_slews dense_loads slews loads} {
    variable target_pct
    variable placed_points
    variable turns
    variable plane_target_pct
    set best {}
    set previous {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set errors [step_errors $dense_slews \
            [list escal::sweep::slew_step_pct $surfaces $dense_slews $dense_loads $loads]]
        set slews [lindex [path $dense_slews $errors $placed_points $plane_target_pct] 0]
        set errors [step_errors $dense_loads \
            [list escal::sweep::load_step_pct $surfaces $dense_slews $dense_loads $slews]]
        lassign [path $dense_loads $errors $placed_points $plane_target_pct] loads worst
        set count [expr {[llength $slews] + [llength $loads]}]
        set record [list $slews $loads $worst $count]
        set target $plane_target_pct
        if {![llength $best] || ($worst <= $target && ([lindex $best 2] > $target || $count < [lindex $best 3]))
                || ($worst > $target && [lindex $best 2] > $target && $worst < [lindex $best 2])} {
            set best $record
        }
        if {[lrange $record 0 1] eq [lrange $previous 0 1]} {
            break
        }
        set previous $record
    }
    return [lrange $best 0 2]
}

# the key of one simulated point
proc escal::sweep::key {corner pin slew load} {
    return [list $corner $pin [escal::char::number $slew] [escal::char::number $load]]
}

# Every grid cell of every arc at every corner whose log-midpoint misses the
# limit. figures maps each point's key to its figures by Liberty group.
# Each item holds the share, the group, the corner, the arc's input, the
# cell's indices and its midpoint.
proc escal::sweep::misses {axes corners pins figures {limit ""}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    lassign $axes slews loads
    set found {}
    foreach corner $corners {
        foreach pin $pins {
            for {set row 0} {$row < [llength $slews] - 1} {incr row} {
                for {set column 0} {$column < [llength $loads] - 1} {incr column} {
                    set slew [lindex [escal::char::midpoints [lrange $slews $row $row+1]] 0]
                    set load [lindex [escal::char::midpoints [lrange $loads $column $column+1]] 0]
                    set middle [point $figures [key $corner $pin $slew $load]]
                    set corners_of [lmap {s l} [list $row $column $row [expr {$column + 1}] \
                        [expr {$row + 1}] $column [expr {$row + 1}] [expr {$column + 1}]] {
                        point $figures [key $corner $pin [lindex $slews $s] [lindex $loads $l]]
                    }]
                    dict for {group value} $middle {
                        set grid [lmap values $corners_of {group_value $values $group}]
                        set rows [list [lrange $grid 0 1] [lrange $grid 2 3]]
                        set read [escal::char::bilinear [lrange $slews $row $row+1] [lrange $loads $column $column+1] \
                            $rows $slew $load]
                        set difference [expr {abs($read - $value)}]
                        if {$group in $escal::char::timing_groups && $difference <= $escal::char::midpoint_floor_ns} {
                            continue
                        }
                        if {$value == 0} {
                            error "$group at $corner from $pin is 0 at slew $slew ns, load $load pF, so no share can be taken"
                        }
                        set percent [expr {100.0 * $difference / abs($value)}]
                        if {$percent > $limit} {
                            lappend found [list $percent $group $corner $pin $row $column $slew $load]
                        }
                    }
                }
            }
        }
    }
    return $found
}

proc escal::sweep::point {figures key} {
    if {![dict exists $figures $key]} {
        error "no figures at [join $key {, }]"
    }
    return [dict get $figures $key]
}

proc escal::sweep::group_value {values group} {
    if {![dict exists $values $group]} {
        error "a point gives no $group"
    }
    return [dict get $values $group]
}

# the item of the largest share; of two equal, the first
proc escal::sweep::worst {items} {
    set largest {}
    foreach item $items {
        if {![llength $largest] || [lindex $item 0] > [lindex $largest 0]} {
            set largest $item
        }
    }
    return $largest
}

# The four points beside a missed midpoint: its slew at the grid cell's two
# loads, and its load at the cell's two slews.
proc escal::sweep::edge_points {axes item} {
    lassign $axes slews loads
    lassign $item - - corner pin row column slew load
    set found {}
    foreach grid_load [lrange $loads $column $column+1] {
        lappend found [key $corner $pin $slew $grid_load]
    }
    foreach grid_slew [lrange $slews $row $row+1] {
        lappend found [key $corner $pin $grid_slew $load]
    }
    return $found
}

# The errors along each axis of a missed grid cell, from its edge points:
# the slew axis' at the cell's two loads and the load axis' at its two
# slews, each the larger of the two.
proc escal::sweep::edge_errors {axes item figures} {
    lassign $axes slews loads
    lassign $item - group corner pin row column slew load
    set timing [expr {$group in $escal::char::timing_groups}]
    lassign [lrange $slews $row $row+1] slew_low slew_high
    lassign [lrange $loads $column $column+1] load_low load_high
    set along_slews 0.0
    foreach grid_load [list $load_low $load_high] {
        set values [lmap at [list $slew_low $slew_high $slew] {
            group_value [point $figures [key $corner $pin $at $grid_load]] $group
        }]
        set along_slews [expr {max($along_slews, [chord_pct $timing $slew_low $slew_high $slew {*}$values])}]
    }
    set along_loads 0.0
    foreach grid_slew [list $slew_low $slew_high] {
        set values [lmap at [list $load_low $load_high $load] {
            group_value [point $figures [key $corner $pin $grid_slew $at]] $group
        }]
        set along_loads [expr {max($along_loads, [chord_pct $timing $load_low $load_high $load {*}$values])}]
    }
    return [list $along_slews $along_loads]
}

# The axis that a missed grid cell's midpoint joins: the one along which
# its edge errors are larger (the slew axis of two equal). Where that one is
# full, the other takes it only if its own edge error is over the limit,
# because points on an axis along which the figure is straight win nothing.
proc escal::sweep::choose {axes errors} {
    variable limit_pct
    lassign $errors along_slews along_loads
    set order [expr {$along_loads > $along_slews ? {loads slews} : {slews loads}}]
    foreach axis $order {
        set index [expr {$axis eq "slews" ? 0 : 1}]
        if {[llength [lindex $axes $index]] < $escal::char::most_points} {
            if {$axis eq [lindex $order 1] && [lindex $errors $index] <= $limit_pct} {
                return ""
            }
            return $axis
        }
    }
    return ""
}

# The points that a round needs: every grid point and log-midpoint of each
# arc at each corner.
proc escal::sweep::table_points {axes corners pins} {
    lassign $axes slews loads
    set found {}
    foreach corner $corners {
        foreach pin $pins {
            foreach slew_axis [list $slews [escal::char::midpoints $slews]] load_axis [list $loads [escal::char::midpoints $loads]] {
                foreach slew $slew_axis {
                    foreach load $load_axis {
                        lappend found [key $corner $pin $slew $load]
                    }
                }
            }
        }
    }
    return $found
}

# the points of the dense sweep of one cell: every dense slew by every
# dense load
proc escal::sweep::sweep_points {dense_slews dense_loads corners pins} {
    set found {}
    foreach corner $corners {
        foreach pin $pins {
            foreach slew $dense_slews {
                foreach load $dense_loads {
                    lappend found [key $corner $pin $slew $load]
                }
            }
        }
    }
    return $found
}

# the first, middle and last point of a dense axis, where the other is swept
proc escal::sweep::fixed {dense} {
    return [list [lindex $dense 0] [lindex $dense [expr {([llength $dense] - 1) / 2}]] [lindex $dense end]]
}

# the curves of one dense axis: each group of each arc at each corner at
# each fixed value of the other axis
proc escal::sweep::curves {figures axis dense other corners pins} {
    set found {}
    foreach corner $corners {
        foreach pin $pins {
            foreach fixed_value [fixed $other] {
                set keys [lmap value $dense {
                    expr {$axis eq "slews" ? [key $corner $pin $value $fixed_value] : [key $corner $pin $fixed_value $value]}
                }]
                set first [point $figures [lindex $keys 0]]
                foreach group [dict keys $first] {
                    set timing [expr {$group in $escal::char::timing_groups}]
                    lappend found [list $timing [lmap key $keys {group_value [point $figures $key] $group}]]
                }
            }
        }
    }
    return $found
}

# Places and refines the axes of each cell. cells maps each cell to its
# span and its arcs' inputs; simulate is a command that takes a dict of
# each cell's wanted point keys and returns a dict of each cell's figures
# by key, each point's figures by Liberty group. Returns each cell's axes,
# the placement's step errors, each round's record and the misses left.
proc escal::sweep::run {cells corners simulate} {
    variable target_pct
    set figures {}
    set wanted {}
    set dense {}
    dict for {name record} $cells {
        lassign [dict get $record span] slew_span load_span
        set dense_slews [dense {*}$slew_span]
        set dense_loads [dense {*}$load_span]
        dict set dense $name [list $dense_slews $dense_loads]
        dict set wanted $name [sweep_points $dense_slews $dense_loads $corners [dict get $record pins]]
    }
    set figures [gather $figures $wanted $simulate]

    set state {}
    dict for {name record} $cells {
        lassign [dict get $dense $name] dense_slews dense_loads
        set pins [dict get $record pins]
        set own [dict get $figures $name]
        lassign [place $dense_slews [curves $own slews $dense_slews $dense_loads $corners $pins]] slews slew_error
        lassign [place $dense_loads [curves $own loads $dense_loads $dense_slews $corners $pins]] loads load_error
        set surfaces [plane $own $corners $pins $dense_slews $dense_loads]
        lassign [optimise $surfaces $dense_slews $dense_loads \
            [lmap value $slews {lsearch -exact $dense_slews $value}] \
            [lmap value $loads {lsearch -exact $dense_loads $value}]] slew_indices load_indices plane_error
        set slews [lmap index $slew_indices {lindex $dense_slews $index}]
        set loads [lmap index $load_indices {lindex $dense_loads $index}]
        dict set state $name [dict create axes [list $slews $loads] placed [list $slews $loads] \
            placement [list [llength $dense_slews] [llength $dense_loads] $slew_error $load_error $plane_error] \
            rounds {} open 1]
    }

    while 1 {
        set wanted {}
        dict for {name cell_state} $state {
            if {[dict get $cell_state open]} {
                dict set wanted $name [table_points [dict get $cell_state axes] $corners [dict get $cells $name pins]]
            }
        }
        if {![dict size $wanted]} {
            break
        }
        set figures [gather $figures $wanted $simulate]

        set found {}
        set edges {}
        dict for {name -} $wanted {
            set axes [dict get $state $name axes]
            set items [misses $axes $corners [dict get $cells $name pins] [dict get $figures $name]]
            dict set found $name $items
            set points {}
            foreach item $items {
                lappend points {*}[edge_points $axes $item]
            }
            dict set edges $name [lsort -unique $points]
        }
        set figures [gather $figures $edges $simulate]

        dict for {name items} $found {
            set axes [dict get $state $name axes]
            set largest [largest_by_corner $axes $corners [dict get $cells $name pins] [dict get $figures $name]]
            set added [additions $axes $items [dict get $figures $name]]
            set record [dict create axes $axes misses [llength $items] worst [worst $items] largest $largest added $added]
            dict set state $name rounds [concat [dict get $state $name rounds] [list $record]]
            set grown {}
            foreach axis {slews loads} index {0 1} {
                lappend grown [lsort -real [concat [lindex $axes $index] [dict get $added $axis]]]
            }
            if {![llength $items] || $grown eq $axes} {
                dict set state $name open 0
            } else {
                dict set state $name axes $grown
            }
        }
    }

    set result {}
    dict for {name cell_state} $state {
        set rounds [dict get $cell_state rounds]
        dict set result $name [dict create axes [dict get $cell_state axes] placed [dict get $cell_state placed] \
            placement [dict get $cell_state placement] rounds $rounds \
            misses [dict get [lindex $rounds end] misses] worst [dict get [lindex $rounds end] worst]]
    }
    return $result
}

# The midpoints that join each axis in a round: those of the worst misses
# first, at most the round's share of each axis and never past its cap.
proc escal::sweep::additions {axes items figures} {
    variable added_per_round
    set added {slews {} loads {}}
    foreach item [lsort -real -decreasing -index 0 $items] {
        set grown $axes
        foreach axis {slews loads} index {0 1} {
            lset grown $index [concat [lindex $axes $index] [dict get $added $axis]]
        }
        set axis [choose $grown [edge_errors $axes $item $figures]]
        if {$axis eq ""} {
            break
        }
        set value [lindex $item [expr {$axis eq "slews" ? 6 : 7}]]
        if {$value in [dict get $added $axis] || [llength [dict get $added $axis]] >= $added_per_round} {
            continue
        }
        dict lappend added $axis $value
    }
    return $added
}

# the largest share at the midpoints at each corner, with its item, missed
# or not
proc escal::sweep::largest_by_corner {axes corners pins figures} {
    set items [misses $axes $corners $pins $figures -1.0]
    set found {}
    foreach corner $corners {
        dict set found $corner [worst [lmap item $items {expr {[lindex $item 2] eq $corner ? $item : [continue]}}]]
    }
    return $found
}

# the figures with every wanted point simulated once
proc escal::sweep::gather {figures wanted simulate} {
    set missing {}
    dict for {name keys} $wanted {
        foreach key $keys {
            if {![dict exists $figures $name $key]} {
                dict lappend missing $name $key
            }
        }
    }
    if {[dict size $missing]} {
        dict for {name found} [{*}$simulate $missing] {
            dict for {key values} $found {
                dict set figures $name $key $values
            }
        }
    }
    dict for {name keys} $wanted {
        foreach key $keys {
            if {![dict exists $figures $name $key]} {
                error "the simulation gave no figures of $name at [join $key {, }]"
            }
        }
    }
    return $figures
}

# simulating the extracted cells

namespace eval escal::sweep {
    # per cell: netlist, ports; per corner: setting and holds
    variable nets {}
    variable settings {}
    variable holds {}
    # Every simulated point is kept, so that a sweep run again after a change
    # to the placement simulates only new points. A cell's points at a corner
    # are kept under a stamp of all they depend on.
    variable cache_file build/sweep/figures.tcl
    variable cache {}
    variable sources [lmap part {cells.tcl measure.tcl spice.tcl} {file join $here $part}]
}

# the stamp of what a cell's figures at a corner depend on: its netlist, the
# corner, its holds and the characteriser's deck
proc escal::sweep::stamp {name corner} {
    variable nets
    variable settings
    variable holds
    variable sources
    package require md5
    set text [escal::char::read_text [lindex [dict get $nets $name] 0]]
    foreach path $sources {
        append text [escal::char::read_text $path]
    }
    append text [dict get $settings $corner] [dict get $holds $corner $name]
    return [md5::md5 -hex $text]
}

proc escal::sweep::load_cache {} {
    variable cache_file
    variable cache
    set cache {}
    if {[file readable $cache_file]} {
        set cache [escal::char::read_text $cache_file]
        if {[catch {dict size $cache}]} {
            error "$cache_file is no dict; delete it"
        }
    }
}

# The figures of every wanted point, one ngspice run a point, on the
# netlists that signoff extracts, at the holds that the characteriser finds.
proc escal::sweep::simulate {wanted} {
    variable work
    variable nets
    variable settings
    variable holds
    variable cache
    variable cache_file
    set runs {}
    set found {}
    set stamps {}
    dict for {name keys} $wanted {
        lassign [dict get $nets $name] netlist ports
        foreach key $keys {
            lassign $key corner pin slew load
            if {![dict exists $stamps $name $corner]} {
                dict set stamps $name $corner [stamp $name $corner]
            }
            set stamp [dict get $stamps $name $corner]
            if {[dict exists $cache $name $corner $stamp $key]} {
                dict set found $name $key [dict get $cache $name $corner $stamp $key]
                continue
            }
            if {![dict exists $holds $corner $name $pin]} {
                error "no holds of $name from $pin at $corner"
            }
            set record [dict get $holds $corner $name $pin]
            set held [dict create high [lindex [dict get $record high] 0] low [lindex [dict get $record low] 0]]
            set folder [file normalize [file join $work $corner $name [escal::char::arc_leaf $name $pin s${slew}_l$load]]]
            escal::char::run_folder $folder [escal::char::timing_deck $name [dict get $settings $corner] $netlist $ports \
                $slew $load $held {} $pin]
            lappend runs [list $name $key $folder]
        }
    }
    escal::char::run_all [lmap run $runs {lindex $run 2}] $escal::char::simulator
    foreach run $runs {
        lassign $run name key folder
        lassign $key corner pin slew load
        set ports [lindex [dict get $nets $name] 1]
        set setting [dict get $settings $corner]
        set values [escal::char::measures $folder [escal::char::measure_names $name $ports $pin]]
        set groups [escal::char::table_figures $name $ports \
            [escal::char::timing_figures $name $setting $ports $slew $load $values $pin]]
        dict set found $name $key $groups
        dict set cache $name $corner [dict get $stamps $name $corner] $key $groups
        file delete -force $folder
    }
    if {[llength $runs]} {
        file mkdir [file dirname $cache_file]
        escal::char::write_text $cache_file.part $cache
        file rename -force $cache_file.part $cache_file
    }
    return $found
}

# the cells to sweep, their netlists and ports, and each corner's holds
proc escal::sweep::prepare {cells} {
    variable corners
    variable nets
    variable settings
    variable holds
    set nets {}
    set records {}
    foreach name $cells {
        if {![llength [escal::char::arcs $name]]} {
            error "$name has no arcs, so it has no tables to place"
        }
        set netlist [file join $escal::char::extracted $name.spice]
        set ports [escal::char::subckt_ports $netlist $name]
        dict set nets $name [list $netlist $ports]
        dict set records $name [dict create span [escal::char::span $name] pins [dict keys [escal::char::arcs $name]]]
    }
    foreach corner $corners {
        dict set settings $corner [escal::char::corner $escal::char::config $corner]
        dict set holds $corner [escal::char::find_holds [dict get $settings $corner] $nets]
    }
    load_cache
    return $records
}

# writing

# The generated axes file: every cell of the run, and every other cell that
# the file held before.
proc escal::sweep::axes_text {run result earlier} {
    set placed $earlier
    dict for {name record} $result {
        lassign [dict get $record axes] slews loads
        dict set placed $name [dict create slews $slews loads $loads]
    }
    set lines [list "# Generated by char/sweep.tcl (make axes) from the extracted netlists; do not edit." \
        "# Run: [string map {` {}} $run]." "set escal::char::placed \{"]
    foreach name [lsort [dict keys $placed]] {
        set axes [dict get $placed $name]
        lappend lines "    $name \{slews \{[dict get $axes slews]\} loads \{[dict get $axes loads]\}\}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc escal::sweep::item_text {item} {
    if {![llength $item]} {
        return "none"
    }
    lassign $item percent group corner pin - - slew load
    return "[format %.2f $percent] % ($group from $pin, $corner, slew $slew ns, load $load pF)"
}

proc escal::sweep::page_text {run result} {
    variable target_pct
    variable plane_target_pct
    variable limit_pct
    variable per_octave
    variable placed_points
    variable added_per_round
    set text ".. Generated by char/sweep.tcl (make axes) from the run named below; edit\n"
    append text "   the generator, not this file.\n\n"
    append text [results::title "Placement of the table axes" =] \n
    append text "Run: $run.\n\n"
    append text "Each cell is swept at [format %g $per_octave] slews an octave over its span by [format %g $per_octave] loads an\n"
    append text "octave, at both Liberty corners, on the netlist that ``signoff extract``\n"
    append text "writes and at the holds that the characteriser finds. A first placement\n"
    append text "takes each axis alone, from the curves along it at the other axis' first,\n"
    append text "log-middle and last value, with the fewest points that keep every chord\n"
    append text "error within [format %g $target_pct] %. Both axes are then placed in turn against the\n"
    append text "midpoint check itself on the swept plane, each step an even number of\n"
    append text "swept steps so that its log-midpoint is a swept point: the slews for the\n"
    append text "loads, then the loads for the slews, each with the fewest points, from\n"
    append text "$escal::char::least_points to $placed_points, that keep every midpoint within [format %g $plane_target_pct] % (the\n"
    append text "specification's [format %g $limit_pct] % less the 0.2 % that the characteriser's later\n"
    append text "changes may move it), with no step wider than $escal::char::widest_step times. The table is\n"
    append text "then simulated at every grid point and log-midpoint. A midpoint that\n"
    append text "misses the limit (or 2 ps) is run again beside its grid cell's edges and\n"
    append text "joins the axis along which the edge error is larger, at most $added_per_round an axis\n"
    append text "a round, the worst first, until no midpoint misses or both axes hold\n"
    append text "$escal::char::most_points points.\n\n"
    set rows {}
    dict for {name record} $result {
        lassign [dict get $record placement] slew_count load_count slew_error load_error plane_error
        lassign [dict get $record placed] slews loads
        lassign [dict get $record axes] final_slews final_loads
        lappend rows [list $name "$slew_count x $load_count" "[format %.2f $slew_error] / [format %.2f $load_error]" \
            "[llength $slews] x [llength $loads]" [format %.2f $plane_error] [llength [dict get $record rounds]] \
            "[llength $final_slews] x [llength $final_loads]" [dict get $record misses]]
    }
    append text [results::title "Summary" -] \n
    append text "Swept is the plane's size. The chord errors are those of the first\n"
    append text "placement along the slews and the loads, and the plane's error is the\n"
    append text "largest midpoint error of the placed table on the swept plane (percent).\n"
    append text "Misses are the midpoints still over the limit in the last round.\n\n"
    append text [results::list_table {Cell Swept {Chord errors (%)} Placed {Plane error (%)} Rounds Final Misses} $rows] \n
    dict for {name record} $result {
        lassign [dict get $record axes] slews loads
        append text [results::title $name -] \n
        append text "Slews (ns): [join $slews {, }].\n\n"
        append text "Loads (pF): [join $loads {, }].\n\n"
        set round_rows {}
        set number 0
        foreach round [dict get $record rounds] {
            incr number
            lassign [dict get $round axes] round_slews round_loads
            set largest [dict get $round largest]
            set added [dict get $round added]
            set joined {}
            foreach axis {slews loads} unit {ns pF} {
                if {[llength [dict get $added $axis]]} {
                    lappend joined "$axis [join [dict get $added $axis] {, }] $unit"
                }
            }
            lappend round_rows [list $number "[llength $round_slews] x [llength $round_loads]" \
                {*}[lmap corner [dict keys $largest] {item_text [dict get $largest $corner]}] \
                [dict get $round misses] [expr {[llength $joined] ? [join $joined {; }] : "none"}]]
        }
        set corners [dict keys [dict get [lindex [dict get $record rounds] 0] largest]]
        append text [results::list_table [list Round Table {*}[lmap corner $corners {string cat "Largest, " $corner}] Misses Added] \
            $round_rows] \n
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/sweep.tcl RUN_TEXT CELL..."
        exit 2
    }
    set run [lindex $argv 0]
    if {[catch {
        set records [escal::sweep::prepare [lrange $argv 1 end]]
        set result [escal::sweep::run $records $escal::sweep::corners escal::sweep::simulate]
        set text [escal::sweep::axes_text $run $result $escal::char::placed]
        set page [escal::sweep::page_text $run $result]
    } message]} {
        puts stderr "sweep: $message"
        exit 1
    }
    foreach {path content} [list $escal::sweep::axes_file $text $escal::sweep::page $page] {
        escal::char::write_text $path.part $content
        file rename -force $path.part $path
        puts "wrote $path"
    }
}
