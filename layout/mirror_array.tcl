# mirror_array layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mirror_array.tcl

# sizes
set unit_w 3.0
set unit_l 0.15
set sink_w 0.735
set sink_l 0.42
set switch_w 1.05
set switch_l 0.15
set diode_units 191
set branch_units {17 7 10 14 20 28 39 56}
set residue_units 8
set select_n_w {2.94 4.2 6 8.4 11.76 16.38 23.52}
set select_n_nf {1 2 3 5 7 9 14}
set select_p_w 1.0
set select_tn_w 0.84
set select_l 0.15
set steering_coverage 20
set finger_nets {vdd x0}
set steering_clear 0.3

# rows of each matched array
set pmos_rows 4
set nmos_rows 3

set output build/layout/mirror_array
set ports {in a sg vcasp gain0 gain1 gain2 gain3 gain4 gain5 gain6 vdd vss}

# routing grid, um
set track_w 0.32
set track_pitch 0.56
set stub_w 0.23
set strap_w 0.34
set strap_pitch 0.7
set link_w 0.4
set full_nets {in vdd a vss vcasp sg}
set supply_track_w 1.6
array set edge_strap_w {vdd 4.0 in 1.2}
array set link_w_of {in 2.0}
set bar_w 8.0

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with the metal around them that the enclosure rules ask for
proc via1_at {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# device cells, each drawn once by the kit's generator
array set device {}
proc device {key type w l {bare 0} {coverage 100}} {
    global device
    set metal [expr {$bare ? 0 : 100}]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 diffcov $coverage \
        guard 0 topc 0 botc 1 full_metal [expr {!$bare}] viasrc $metal viadrn $metal viagate $metal]
    load $name
    select top cell
    set whole [box values]
    set diffusion [expr {[string match pfet* $type] ? "pdiff" : "ndiff"}]
    select area $diffusion
    lassign [select bbox] dx1 dy1 dx2 dy2
    box values {*}$whole
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select area [expr {[string match pfet* $type] ? "pdiffc" : "ndiffc"}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    box values {*}$whole
    set device($key) [dict create name $name w $w \
        left [expr {$dx1 / 200.0}] right [expr {$dx2 / 200.0}] \
        bottom [expr {$dy1 / 200.0}] top [expr {$dy2 / 200.0}] \
        pad [expr {$py1 / 200.0 - 0.03}] bare $bare coverage $coverage short {} \
        contact [expr {($cy1 + $cy2) / 400.0}] \
        contact_bottom [expr {$cy1 / 200.0}] contact_top [expr {$cy2 / 200.0}]]
    set range [list [dict get $device($key) contact_bottom] [dict get $device($key) contact_top]]
    dict set device($key) ranges [list left $range right $range]
}

# A copy of a bare full-contact device whose contact on one side (left or
# right) is cut to the length of another device's at a lower coverage, kept
# at the lower end of the finger; the contact on the other side starts clear
# above it.
proc short_side {key full partial side clear} {
    global device
    set cell "mirror_array_$key"
    load [dict get $device($full) name]
    flatten $cell
    load $cell
    set p $device($partial)
    set half_x [expr {([dict get $p right] - [dict get $p left]) / 2.0 - 0.145}]
    set bottom [dict get $device($full) contact_bottom]
    set top [dict get $device($full) contact_top]
    set high [expr {$bottom + [dict get $p contact_top] - [dict get $p contact_bottom]}]
    set low [expr {$high + $clear}]
    set ranges {}
    foreach cx [list -$half_x $half_x] this {left right} {
        set x1 [grid [expr {$cx - 0.085}]]
        set x2 [grid [expr {$cx + 0.085}]]
        if {$this eq $side} {
            box values $x1 [grid $high] $x2 [grid [expr {$top + 0.08}]]
            erase locali
            box values $x1 [grid $high] $x2 [grid $top]
            erase pdc
            paint pdiff
            box values $x1 [grid $high] $x2 [grid [expr {$high + 0.08}]]
            paint locali
            dict set ranges $this [list $bottom $high]
        } else {
            box values $x1 [grid [expr {$bottom - 0.08}]] $x2 [grid $low]
            erase locali
            box values $x1 [grid $bottom] $x2 [grid $low]
            erase pdc
            paint pdiff
            box values $x1 [grid [expr {$low - 0.08}]] $x2 [grid $low]
            paint locali
            dict set ranges $this [list $low $top]
        }
    }
    set device($key) [dict replace $device($full) name $cell short $side ranges $ranges \
        contact [expr {($bottom + $high) / 2.0}]]
}

# An x node couples into a through any metal that runs beside it, and a
# branch that is steered away would leak its signal into a that way, so a
# leaves a cascode finger downwards and x upwards. Full-length contacts on
# both sides of a steering cascode face each other across the gate with
# 0.2 fF. The a side therefore has a contact over a fifth of the finger at
# its lower end, and the x side one from steering_clear above that to the
# top, so that the two face each other nowhere. A drop on the x side comes
# off the unit's drain-source margin, while one on the a side only comes off
# the cascode's own, which is large. The diode's cascode and the dump
# cascodes face no a and have full contacts.
device punit pfet_01v8 $unit_w $unit_l 1
device pcasc pfet_01v8 $unit_w $unit_l 1 $steering_coverage
short_side psteer_l punit pcasc left $steering_clear
short_side psteer_r punit pcasc right $steering_clear
device pdiode pfet_01v8 $unit_w $unit_l 1
device sink nfet_01v8 $sink_w $sink_l
device switch nfet_01v8 $switch_w $switch_l
device pselect pfet_01v8 $select_p_w $select_l
device ntn nfet_01v8 $select_tn_w $select_l
foreach w $select_n_w nf $select_n_nf {
    device "nsel$nf" nfet_01v8 [expr {$w / $nf}] $select_l
}

# Column pitches follow from the fingers: diffusion spacing, and room for a
# strap's via between the contacts of two columns. The selectors share the
# pmos columns, on which the straps of their nets sit.
proc contact_offset {key} {
    global device
    set d $device($key)
    return [expr {([dict get $d right] - [dict get $d left]) / 2.0 - 0.145}]
}
proc column_pitch {keys} {
    global device
    set pitch 0.0
    foreach key $keys {
        set d $device($key)
        set pitch [expr {max($pitch, [dict get $d right] - [dict get $d left] + 0.27)}]
    }
    return [expr {ceil($pitch * 10 - 1e-6) / 10.0}]
}
set pitch_p [column_pitch punit]
set pitch_n [column_pitch {sink switch}]
set pitch_select $pitch_p
if {[column_pitch [concat pselect ntn [lmap nf $select_n_nf {set nf "nsel$nf"}]]] > $pitch_p} {
    error "selector fingers are wider than the pmos columns"
}

load mirror_array

# slot order inside a band: inner columns first, middle rows first, so that
# spare slots (dummies) fall at the outer corners; a centre band fills
# outwards from its own middle
proc band_slots {columns rows centred} {
    set order {}
    set middle_row [expr {($rows - 1) / 2.0}]
    set middle_column [expr {$centred ? ($columns - 1) / 2.0 : 0}]
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set distance [expr {abs($c - $middle_column) * 1.5 + abs($r - $middle_row) + 0.001 * ($r + $columns * $c)}]
            lappend order [list $c $r $distance]
        }
    }
    return [lmap item [lsort -real -index 2 $order] {lrange $item 0 1}]
}

# a band is {group fill nets}: fill lists {count contents} in filling
# order, and contents gives {cell s g d} for each row kind of a unit
array set slot {}
array set straps {}
array set strap_groups {}

proc add_strap {net group x} {
    global straps strap_groups
    lappend straps($net) [list $x $group]
    lappend strap_groups($group) $net
}

# A strap keeps clear of the selector nets and a, which run from the pmos
# array into the nmos array. Its vias must also clear the stubs' vias on a
# shared track, so a strap sits between the columns of its own array, and
# a gain line, which reaches the selectors, clear of their gates too.
array set stub_points {}
set section_straps {}
proc clear_of_stubs {x grids points} {
    foreach grid $grids {
        lassign $grid origin pitch offsets
        set c [expr {$origin + $pitch * round(($x - $origin) / $pitch)}]
        foreach column [list [expr {$c - $pitch}] $c [expr {$c + $pitch}]] {
            foreach offset $offsets {
                if {abs($x - $column - $offset) < 0.28 - 1e-6} {return 0}
            }
        }
    }
    foreach point $points {
        if {abs($x - $point) < 0.28 - 1e-6} {return 0}
    }
    return 1
}

proc free_strap_x {preferred left right taken net own_grid} {
    global straps strap_pitch stub_points section_straps
    set all [concat $taken $section_straps]
    foreach other [array names straps -regexp {^(s[ad][0-9]|a)$}] {
        foreach s $straps($other) {lappend all [lindex $s 0]}
    }
    set grids [list $own_grid]
    set points {}
    if {[info exists stub_points($net)]} {set points $stub_points($net)}
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {round(($preferred + $sign * 0.005 * $step) * 200) / 200.0}]
            if {$x < $left - 0.001 || $x > $right + 0.001} continue
            set clear 1
            foreach other $all {
                if {abs($other - $x) < $strap_pitch} {set clear 0; break}
            }
            if {$clear && [clear_of_stubs $x $grids $points]} {return $x}
        }
    }
    error "no room for a strap of $net between $left and $right"
}

proc array_columns {pitch bands rows_per_band extra} {
    global strap_pitch
    set columns_total 0
    foreach band $bands added $extra {
        lassign $band group fill band_nets
        set units 0
        foreach part $fill {incr units [lindex $part 0]}
        set need [expr {int(ceil(double($units) / $rows_per_band))}]
        set strap_need [llength $band_nets]
        if {$need < $strap_need} {set need $strap_need}
        incr need $added
        lappend widths $need
        incr columns_total $need
    }
    # one dummy column at each end
    set x0 [expr {-($columns_total + 2) * $pitch / 2.0 + $pitch / 2.0}]
    return [list $x0 [expr {$columns_total + 2}] $widths]
}

proc place_array {section pitch bands rows_per_band x0 widths offsets} {
    global slot section_straps
    set section_straps {}
    set column 1
    set index 0
    foreach band $bands width $widths {
        lassign $band group fill band_nets
        set band_left [expr {$x0 + $column * $pitch - $pitch / 2.0}]
        set taken {}
        set i 0
        foreach net $band_nets {
            set share [expr {$width * $pitch / [llength $band_nets]}]
            if {[catch {free_strap_x [expr {$band_left + $share * ($i + 0.5)}] $band_left \
                    [expr {$band_left + $width * $pitch}] $taken $net [list $x0 $pitch $offsets]} x]} {
                error "band $index: $x"
            }
            add_strap $net $group $x
            lappend taken $x
            lappend section_straps $x
            incr i
        }
        # one content per unit, in filling order
        set units {}
        foreach part $fill {
            lassign $part count contents
            for {set u 0} {$u < $count} {incr u} {lappend units $contents}
        }
        set mirrored [string match R* $group]
        set centred [string match C* $group]
        set count 0
        foreach position [band_slots $width $rows_per_band $centred] {
            lassign $position c r
            if {$mirrored || $centred} {
                set col [expr {$column + $c}]
            } else {
                set col [expr {$column + $width - 1 - $c}]
            }
            set x [expr {$x0 + $col * $pitch}]
            set kind 0
            foreach content [lindex $units $count] {
                set row [expr {$kind * $rows_per_band + $r + 1}]
                if {$content ne "dummy"} {
                    set slot($section,$row,$col) [concat [list $x $group] $content]
                }
                incr kind
            }
            incr count
        }
        incr column $width
        incr index
    }
}

# A band whose straps find no room takes one more column, and so does its
# mirror image, so the pattern stays symmetric; the section is then placed
# again from the start.
proc place_section {section pitch bands rows_per_band offsets} {
    global slot straps strap_groups
    set saved_straps [array get straps]
    set saved_groups [array get strap_groups]
    set extra [lrepeat [llength $bands] 0]
    for {set attempt 0} {$attempt < 20} {incr attempt} {
        lassign [array_columns $pitch $bands $rows_per_band $extra] x0 columns widths
        if {![catch {place_array $section $pitch $bands $rows_per_band $x0 $widths $offsets} message]} {
            return [list $x0 $columns $widths]
        }
        if {![regexp {^band ([0-9]+): } $message -> failed]} {error $message}
        set branch [string range [lindex $bands $failed 0] 1 end]
        set b 0
        foreach band $bands {
            if {[string range [lindex $band 0] 1 end] eq $branch} {
                lset extra $b [expr {[lindex $extra $b] + 1}]
            }
            incr b
        }
        array unset straps
        array set straps $saved_straps
        array unset strap_groups
        array set strap_groups $saved_groups
        array unset slot "$section,*"
    }
    error $message
}

# pmos matrix with its steering cascodes. Branches 1 and 2 share one band
# at the centre, branch 1 innermost, so that their x nodes need no link
# across the array. The diode is split about them, and the other branches
# are mirrored outside it, branch 0 next to the diode. An x node's wiring
# must grow with its branch, or the small steps come out short.
proc half {units side} {
    # the odd unit of a branch goes to the left half
    return [expr {$side eq "L" ? ($units + 1) / 2 : $units / 2}]
}
proc cascode_unit {k} {
    set x "x[expr {$k + 1}]"
    if {$k == 0} {
        return [list [list punit vdd in $x] [list psteer $x vcasp a] [list punit $x vdd vss]]
    }
    return [list [list punit vdd in $x] [list psteer $x "sa$k" a] [list punit $x "sd$k" vss]]
}
proc cascode_nets {k} {
    set x "x[expr {$k + 1}]"
    return [expr {$k == 0 ? [list $x] : [list $x "sa$k" "sd$k"]}]
}
set centre_branches {1 2}
set outer_branches {7 6 5 4 3 0}
set pmos_bands {}
foreach side {L R} {
    set bands {}
    foreach k $outer_branches {
        lappend bands [list "$side$k" [list [list [half [lindex $branch_units $k] $side] [cascode_unit $k]]] [cascode_nets $k]]
    }
    # x0 and in carry the whole diode current, so each gets three straps
    lappend bands [list "${side}d" [list [list [half $diode_units $side] \
        {{punit vdd in x0} {pdiode x0 vcasp in} dummy}]] {x0 in x0 in x0 in}]
    if {$side eq "R"} {set bands [lreverse $bands]}
    lappend pmos_bands $bands
}
set centre_fill {}
set centre_nets {}
foreach k $centre_branches {
    lappend centre_fill [list [lindex $branch_units $k] [cascode_unit $k]]
    set centre_nets [concat $centre_nets [cascode_nets $k]]
}
lappend centre_nets a
set pmos_bands [concat [lindex $pmos_bands 0] [list [list Cb $centre_fill $centre_nets]] [lindex $pmos_bands 1]]
set pmos_row_count [expr {3 * $pmos_rows + 2}]

# nmos sinks over their switches; the residue sink sits whole at the centre
set order {7 6 5 4 3 2 1 0}
set nmos_bands {}
foreach side {L R} {
    set bands {}
    foreach k $order {
        set sk "sk$k"
        if {$k == 0} {
            set nets [list $sk]
            set gate vdd
        } else {
            set gate "gain[expr {$k - 1}]"
            set nets [list $sk $gate]
        }
        lappend bands [list "$side$k" [list [list [half [lindex $branch_units $k] $side] \
            [list [list switch $sk $gate vss] [list sink a sg $sk]]]] $nets]
    }
    if {$side eq "R"} {set bands [lreverse $bands]}
    lappend nmos_bands $bands
}
set nmos_bands [concat [lindex $nmos_bands 0] \
    [list [list Cr [list [list $residue_units {{switch skr vdd vss} {sink a sg skr}}]] {skr}]] \
    [lindex $nmos_bands 1]]

set offset [contact_offset punit]
set pmos_offsets [list -$offset 0 $offset]
set nmos_offsets {0}
foreach key {sink switch} {
    set offset [contact_offset $key]
    lappend nmos_offsets -$offset $offset
}
lassign [place_section pmos $pitch_p $pmos_bands $pmos_rows $pmos_offsets] pmos_x0 pmos_columns pmos_widths
# selectors at the array edge, each pair beside its branch's straps
set pselect {}
set nselect {}
for {set k 1} {$k <= 7} {incr k} {
    set gain "gain[expr {$k - 1}]"
    set nf [lindex $select_n_nf [expr {$k - 1}]]
    lappend pselect [list $k [list [list pselect "sa$k" $gain vdd] [list pselect "sd$k" "sa$k" vdd]]]
    set fingers {}
    for {set f 0} {$f < $nf} {incr f} {
        lappend fingers [list "nsel$nf" "sa$k" $gain vcasp]
    }
    lappend fingers [list ntn "sd$k" "sa$k" vcasp]
    lappend nselect [list $k $fingers]
}
proc select_row {devices pitch} {
    # packed from the left, each branch from the first strap of its sa net
    global straps
    set anchored {}
    foreach item $devices {
        lassign $item k list
        set first [lindex [lsort -real [lmap s $straps(sa$k) {lindex $s 0}]] 0]
        lappend anchored [list $first $list]
    }
    set slots {}
    set x {}
    foreach entry [lsort -real -index 0 $anchored] {
        lassign $entry first list
        set start [expr {$first + $pitch / 2.0}]
        if {$x eq "" || $x < $start} {set x $start}
        foreach d $list {
            lappend slots [concat [list $x select] $d]
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + $pitch}]
    }
    return $slots
}
set pselect_slots [select_row $pselect $pitch_select]
set nselect_slots [select_row $nselect $pitch_select]
foreach slot_entry [concat $pselect_slots $nselect_slots] {
    lassign $slot_entry x group cell snet gnet dnet
    if {[string match gain* $gnet]} {lappend stub_points($gnet) $x}
}
lassign [place_section nmos $pitch_n $nmos_bands $nmos_rows $nmos_offsets] nmos_x0 nmos_columns nmos_widths
set nmos_row_count [expr {2 * $nmos_rows + 2}]

# edge channels for the nets that run the full width. The supply straps
# are wide, because every unit's current runs along them to the port, and a
# drop there comes off the units' drain-source margin; so is in, which
# carries the diode's current to its port. The vdd strap stays between in
# and a, which it shields from each other.
set half_width [expr {max($pmos_columns * $pitch_p, $nmos_columns * $pitch_n) / 2.0}]
array set strap_width {}
set reach [expr {$half_width + 0.6}]
foreach net $full_nets {
    set width [expr {[info exists edge_strap_w($net)] ? $edge_strap_w($net) : $strap_w}]
    # metal3 wider than 3 um needs 0.4 um of space
    set gap [expr {$width > 3.0 ? 0.1 : 0.0}]
    set x [expr {$reach + $gap + ($width - $strap_w) / 2.0}]
    add_strap $net full -$x
    add_strap $net full $x
    set strap_width($net,-$x) $width
    set strap_width($net,$x) $width
    set reach [expr {$reach + $strap_pitch + $width - $strap_w + 2 * $gap}]
}

# rows, bottom to top: each is {kind tapnet slots}, a slot {x group cell s g d}
# a steering cascode's short contact is the one on a
proc facing {cell snet} {
    if {$cell ne "psteer"} {return $cell}
    return [expr {$snet eq "a" ? "psteer_l" : "psteer_r"}]
}
proc array_rows {section count columns x0 pitch cell dummy_net} {
    global slot
    set result {}
    for {set row 0} {$row < $count} {incr row} {
        # dummies take the size of the row's own devices
        set dummy_cell $cell
        foreach key [array names slot $section,$row,*] {
            set dummy_cell [lindex $slot($key) 2]
            break
        }
        set slots {}
        for {set col 0} {$col < $columns} {incr col} {
            set x [expr {$x0 + $col * $pitch}]
            if {[info exists slot($section,$row,$col)]} {
                # every other finger is turned round, so that neighbours
                # face each other with the same net
                lassign $slot($section,$row,$col) sx group cell snet gnet dnet
                if {$col % 2} {
                    lassign [list $dnet $snet] snet dnet
                }
                lappend slots [list $sx $group [facing $cell $snet] $snet $gnet $dnet]
            } else {
                lappend slots [list $x dummy [facing $dummy_cell {}] $dummy_net $dummy_net $dummy_net]
            }
        }
        lappend result $slots
    }
    return $result
}

set layout_rows {}
foreach slots [array_rows pmos $pmos_row_count $pmos_columns $pmos_x0 $pitch_p punit vdd] {
    lappend layout_rows [list p vdd $slots]
}

lappend layout_rows [list p vdd $pselect_slots]
set nwell_rows [llength $layout_rows]
lappend layout_rows [list n vss $nselect_slots]
foreach slots [array_rows nmos $nmos_row_count $nmos_columns $nmos_x0 $pitch_n sink vss] {
    lappend layout_rows [list n vss $slots]
}

proc nearest_strap {net x} {
    global straps
    set best {}
    foreach s $straps($net) {
        lassign $s sx group
        if {$best eq "" || abs($sx - $x) < abs([lindex $best 0] - $x)} {set best $s}
    }
    return $best
}

# band pieces share tracks where they do not overlap, nearest the devices;
# each full net then gets a track of its own
# one track for each listed net that has pieces, from track first on
proc stack_tracks {nets pieces first resultVar} {
    upvar $resultVar result
    set next $first
    foreach net $nets {
        set used 0
        foreach piece $pieces {
            if {[lindex $piece 0] eq $net} {
                lappend result [concat [list $next] $piece]
                set used 1
            }
        }
        incr next $used
    }
    return $next
}

proc assign_tracks {pieces shield} {
    global full_nets
    set ends {}
    set result {}
    # where a leaves upwards it keeps next to the devices, with vdd between
    # it and the band pieces
    set below {}
    foreach piece $pieces {
        if {$shield && [lindex $piece 0] eq "a"} {set below {a vdd}}
    }
    set next [stack_tracks $below $pieces 0 result]
    set base $next
    foreach piece [lsort -real -index 1 $pieces] {
        lassign $piece net left right
        if {$net in $full_nets} continue
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.3 < $left} {set placed $t; break}
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $right
        } else {
            lset ends $placed $right
        }
        lappend result [concat [list [expr {$base + $placed}]] $piece]
    }
    set rest {}
    foreach net {vdd vss vcasp sg a in} {
        if {$net ni $below} {lappend rest $net}
    }
    stack_tracks $rest $pieces [expr {$base + [llength $ends]}] result
    return $result
}

proc straps_within {net left right} {
    global straps
    set found {}
    foreach s $straps($net) {
        set x [lindex $s 0]
        if {$x >= $left && $x <= $right} {lappend found $x}
    }
    return $found
}

# stubs of one net in one band make a piece. A full net runs the width of
# the row to the edge straps, unless it is local to the row; then its stubs
# join a strap of their own band where it has one, or else the nearer edge
# grow the span under key of an array to take in value
proc widen_span {arrayName key value} {
    upvar $arrayName spans
    if {![info exists spans($key)]} {
        set spans($key) [list $value $value]
    } else {
        lassign $spans($key) a b
        set spans($key) [list [expr {min($a, $value)}] [expr {max($b, $value)}]]
    }
}

proc pieces_of {stubs local} {
    global full_nets straps strap_groups
    array set spans {}
    foreach stub $stubs {
        lassign $stub net group x
        if {$net in $full_nets} {
            if {$net ni $local} {
                set group full
            } elseif {![info exists strap_groups($group)] || $net ni $strap_groups($group)} {
                set group [expr {$x < 0 ? "left" : "right"}]
            }
        }
        widen_span spans [list $net $group] $x
    }
    set pieces {}
    foreach key [array names spans] {
        lassign $key net group
        lassign $spans($key) a b
        set joined [straps_within $net [expr {$a - 0.5}] [expr {$b + 0.5}]]
        if {$group eq "full"} {
            set joined [lmap s $straps($net) {if {[lindex $s 1] eq "full"} {lindex $s 0} else continue}]
        } elseif {$group in {left right}} {
            set edges [lsort -real [lmap s $straps($net) {lindex $s 0}]]
            set edge [expr {$group eq "left" ? [lindex $edges 0] : [lindex $edges end]}]
            set joined [lsort -unique -real [concat $joined [list $edge]]]
        } elseif {[llength $joined] == 0} {
            set joined [list [lindex [nearest_strap $net [expr {($a + $b) / 2.0}]] 0]]
        }
        set left [expr {min($a - 0.2, [tcl::mathfunc::min {*}$joined] - 0.25)}]
        set right [expr {max($b + 0.2, [tcl::mathfunc::max {*}$joined] + 0.25)}]
        lappend pieces [list $net $left $right $joined]
    }
    return $pieces
}

array set strap_span {}
proc note_strap {net x y} {
    global strap_span
    widen_span strap_span [list $net $x] $y
}

# a net of widths is drawn that wide, upwards from its track, with an array
# of vias where it meets a wide strap
proc draw_tracks {tracks base {widths {}}} {
    global track_w track_pitch strap_width
    foreach t $tracks {
        lassign $t index net left right joined
        set y [expr {$base + $index * $track_pitch}]
        set width $track_w
        if {[dict exists $widths $net]} {set width [dict get $widths $net]}
        set y1 [expr {$y - $track_w / 2}]
        set y2 [expr {$y1 + $width}]
        rect metal2 $left $y1 $right $y2
        foreach sx $joined {
            if {[info exists strap_width($net,$sx)] && $width > $track_w} {
                set half [expr {$strap_width($net,$sx) / 2.0 - 0.1}]
                rect via2 [expr {max($sx - $half, $left + 0.05)}] [expr {$y1 + 0.05}] \
                    [expr {min($sx + $half, $right - 0.05)}] [expr {$y2 - 0.05}]
                note_strap $net $sx $y2
            } else {
                via2_at $sx $y
            }
            note_strap $net $sx $y
        }
    }
}

proc track_y {tracks net x base} {
    global track_pitch
    foreach t $tracks {
        lassign $t index tnet left right
        if {$tnet eq $net && $left <= $x && $x <= $right} {
            return [expr {$base + $index * $track_pitch}]
        }
    }
    error "no track for $net at $x"
}

proc track_count {tracks} {
    set count 0
    foreach t $tracks {
        set count [expr {max($count, [lindex $t 0] + 1)}]
    }
    return $count
}

# The full contacts of the nets in finger_nets get cuts to metal1 along
# their length, so that the current does not run the finger in local
# interconnect: the units' sources and the diode's x0. Other x nodes keep
# local interconnect only, because metal along their fingers adds
# capacitance that the small steps feel. Returns the bottom of the metal.
proc finger_metal {cx low high} {
    set count [expr {int(floor(($high - $low - 0.17) / 0.36 + 1e-6)) + 1}]
    set first [expr {($low + $high) / 2.0 - ($count - 1) * 0.18}]
    for {set i 0} {$i < $count} {incr i} {
        square mcon $cx [expr {$first + $i * 0.36}] 0.17
    }
    return [expr {$first - 0.145}]
}

# draw the rows
set y 0.0
set row_number 0
set well_top {}
set pmos_bottom {}
foreach row $layout_rows {
    lassign $row kind tapnet slots
    set gate_stubs {}
    set drain_stubs {}
    set height 0.0
    set lowest_pad 0.0
    foreach s $slots {
        lassign $s x group cell snet gnet dnet
        set d $device($cell)
        set height [expr {max($height, [dict get $d top] - [dict get $d bottom])}]
        set lowest_pad [expr {min($lowest_pad, [dict get $d pad] - [dict get $d bottom])}]
        set sx [expr {$x - ([dict get $d right] - [dict get $d left]) / 2.0 + 0.145}]
        set dx [expr {$x + ([dict get $d right] - [dict get $d left]) / 2.0 - 0.145}]
        lappend gate_stubs [list $gnet $group $x]
        foreach net [list $snet $dnet] cx [list $sx $dx] {
            if {[dict get $d bare] && $net eq "a"} {
                lappend gate_stubs [list $net $group $cx]
            } else {
                lappend drain_stubs [list $net $group $cx]
            }
        }
    }
    set local [expr {$kind eq "p" ? {a in} : {}}]
    set gate_tracks [assign_tracks [pieces_of $gate_stubs {}] 0]
    set drain_tracks [assign_tracks [pieces_of $drain_stubs $local] 1]
    set gate_count [track_count $gate_tracks]
    set drain_count [track_count $drain_tracks]

    set gate_base [expr {$y + 0.42}]
    set bottom [expr {$gate_base + ($gate_count - 1) * $track_pitch + 0.1 - $lowest_pad}]
    # a well tap in every third row, in the last unit row and at the ends of
    # each well keeps every diffusion within the latch-up distance; only one
    # of the rows that steer to a has one, since a tap lengthens the stubs
    # that run beside a
    set last_row [expr {[llength $layout_rows] - 1}]
    set cascode_row [expr {$row_number > $pmos_rows && $row_number <= 2 * $pmos_rows}]
    set tapped [expr {($row_number % 3 == 0 && !$cascode_row) || $row_number in [list $pmos_rows [expr {2 * $pmos_rows - 1}] [expr {$nwell_rows - 1}] $nwell_rows $last_row]}]
    set tap_bottom [expr {$bottom + $height + 0.4}]
    set tap_top [expr {$tap_bottom + 0.41}]
    set drain_base [expr {$tapped ? $tap_top + 0.35 : $bottom + $height + 0.6}]
    if {$pmos_bottom eq ""} {set pmos_bottom [expr {$bottom - 0.5}]}

    # the unit rows' sources run along their vdd track to both edges
    set widths {}
    set extra 0.0
    if {$row_number >= 1 && $row_number <= $pmos_rows} {
        set widths [list vdd $supply_track_w]
        foreach t $drain_tracks {
            if {[lindex $t 1] eq "vdd" && [lindex $t 0] != [track_count $drain_tracks] - 1} {
                error "the vdd track of row $row_number is not its last"
            }
        }
        set extra [expr {$supply_track_w - $track_w}]
        if {$row_number == 1} {set bar_top [expr {$drain_base - 0.8}]}
    }
    draw_tracks $gate_tracks $gate_base
    draw_tracks $drain_tracks $drain_base $widths

    set first [lindex $slots 0 0]
    set last [lindex $slots end 0]
    foreach s $slots {
        lassign $s x group cell snet gnet dnet
        set d $device($cell)
        set ox [expr {$x - ([dict get $d left] + [dict get $d right]) / 2.0}]
        set oy [expr {$bottom - [dict get $d bottom]}]
        box values 0 0 0 0
        getcell [dict get $d name] child 0 0 parent [grid $ox] [grid $oy]
        # gate stub down to its track
        set pad [expr {$oy + [dict get $d pad]}]
        set ty [track_y $gate_tracks $gnet $x $gate_base]
        if {[dict get $d bare]} {
            # on local interconnect, under the a track
            rect locali [expr {$x - 0.085}] [expr {$ty - 0.12}] [expr {$x + 0.085}] [expr {$pad + 0.05}]
            square mcon $x $ty 0.17
        } else {
            rect metal1 [expr {$x - $stub_w / 2}] [expr {$ty - 0.14}] [expr {$x + $stub_w / 2}] [expr {$pad + 0.05}]
        }
        via1_at $x $ty
        # source and drain stubs up to theirs
        set half [expr {([dict get $d right] - [dict get $d left]) / 2.0 - 0.145}]
        set top [expr {$oy + [dict get $d top]}]
        set low [expr {$oy + [dict get $d bottom]}]
        foreach net [list $snet $dnet] cx [list [expr {$x - $half}] [expr {$x + $half}]] side {left right} {
            set partial [expr {[dict get $d coverage] < 100 || [dict get $d short] eq $side}]
            set contact [expr {$oy + [dict get $d contact]}]
            if {[dict get $d bare] && $net eq "a"} {
                set ty [track_y $gate_tracks $net $cx $gate_base]
                if {$partial} {
                    rect locali [expr {$cx - 0.085}] [expr {$low - 0.02}] [expr {$cx + 0.085}] $contact
                }
                square mcon $cx [expr {$low + 0.1}] 0.17
                rect metal1 [expr {$cx - $stub_w / 2}] [expr {$ty - 0.14}] [expr {$cx + $stub_w / 2}] [expr {$low + 0.245}]
                via1_at $cx $ty
                continue
            }
            set ty [track_y $drain_tracks $net $cx $drain_base]
            set from [expr {$top - 0.1}]
            if {[dict get $d bare] && !$partial && $net in $finger_nets} {
                lassign [dict get $d ranges $side] clow chigh
                set from [finger_metal $cx [expr {$oy + $clow}] [expr {$oy + $chigh}]]
            } elseif {[dict get $d bare]} {
                set from_li [expr {$partial ? $contact : $top - 0.1}]
                rect locali [expr {$cx - 0.085}] $from_li [expr {$cx + 0.085}] [expr {$top + 0.25}]
                square mcon $cx [expr {$top + 0.15}] 0.17
                set from $top
            }
            rect metal1 [expr {$cx - $stub_w / 2}] $from [expr {$cx + $stub_w / 2}] [expr {$ty + 0.14}]
            via1_at $cx $ty
            if {$snet eq $dnet} {
                # both ends on one track: one pad, no notch between two
                rect metal1 [expr {$x - $half - 0.16}] [expr {$ty - 0.16}] [expr {$x + $half + 0.16}] [expr {$ty + 0.16}]
            }
            if {$tapped && $net eq $tapnet} {
                set my [expr {($tap_bottom + $tap_top) / 2.0}]
                rect mcon [expr {$cx - 0.085}] [expr {$my - 0.085}] [expr {$cx + 0.085}] [expr {$my + 0.085}]
            }
        }
    }

    # well tap along the row
    if {$tapped} {
    set tx1 [expr {$first - 0.5}]
    set tx2 [expr {$last + 0.5}]
    if {$kind eq "p"} {
        rect nsubdiff $tx1 $tap_bottom $tx2 $tap_top
        rect nsubdiffcont [expr {$tx1 + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$tx2 - 0.12}] [expr {$tap_top - 0.12}]
    } else {
        rect psubdiff $tx1 $tap_bottom $tx2 $tap_top
        rect psubdiffcont [expr {$tx1 + 0.12}] [expr {$tap_bottom + 0.12}] [expr {$tx2 - 0.12}] [expr {$tap_top - 0.12}]
    }
    rect locali [expr {$tx1 + 0.04}] [expr {$tap_bottom + 0.12}] [expr {$tx2 - 0.04}] [expr {$tap_top - 0.12}]
    }

    set y [expr {$drain_base + ($drain_count - 1) * $track_pitch + 0.14 + $extra}]
    incr row_number
    if {$row_number == $nwell_rows} {
        set well_top [expr {$tap_top + 0.3}]
        # keep the nmos rows clear of the well
        set y [expr {max($y, $well_top + 0.34)}]
    }
}
set cell_top $y

# one well for every pmos device
rect nwell [expr {-$half_width - 0.2}] $pmos_bottom [expr {$half_width + 0.2}] $well_top

# straps, and links on metal4 between the straps of one net
foreach key [array names strap_span] {
    lassign $key net x
    lassign $strap_span($key) a b
    set strap_span($key) [list [expr {$a - 0.2}] [expr {$b + 0.2}]]
}
set used_links {}
foreach net [lsort [array names straps]] {
    set xs [lsort -unique -real [lmap s $straps($net) {lindex $s 0}]]
    set xs [lmap x $xs {if {[info exists strap_span([list $net $x])]} {set x} else continue}]
    if {[llength $xs] < 2} continue
    # the full tracks join the edge straps of a full net; its straps inside
    # the array are linked to them, and the edge straps stretch to the link
    set inner $xs
    if {$net in $full_nets} {
        set inner [lrange $xs 1 end-1]
        if {[llength $inner] == 0} continue
    }
    set low -1e9
    set high 1e9
    foreach x $inner {
        lassign $strap_span([list $net $x]) a b
        set low [expr {max($low, $a)}]
        set high [expr {min($high, $b)}]
    }
    set width [expr {[info exists link_w_of($net)] ? $link_w_of($net) : $link_w}]
    set link {}
    for {set candidate [expr {$low + $width / 2}]} {$candidate < $high - $width / 2} {set candidate [expr {$candidate + 0.1}]} {
        set free 1
        foreach u $used_links {
            lassign $u other other_width
            if {abs($other - $candidate) < ($width + $other_width) / 2 + 0.3} {set free 0; break}
        }
        if {$free} {set link $candidate; break}
    }
    if {$link eq ""} {error "no room for the metal4 link of $net"}
    lappend used_links [list $link $width]
    set reach [expr {max(0.3, $width / 2 + 0.1)}]
    foreach x $xs {
        lassign $strap_span([list $net $x]) a b
        set strap_span([list $net $x]) [list [expr {min($a, $link - $reach)}] [expr {max($b, $link + $reach)}]]
    }
    set ends {}
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        set half 0.2
        if {[info exists strap_width($net,$x)]} {set half [expr {max($half, $strap_width($net,$x) / 2.0)}]}
        lappend ends $half
    }
    rect metal4 [expr {[lindex $xs 0] - [lindex $ends 0]}] [expr {$link - $width / 2}] \
        [expr {[lindex $xs end] + [lindex $ends 1]}] [expr {$link + $width / 2}]
    foreach x $xs {
        if {[info exists strap_width($net,$x)] && $width > $link_w} {
            # an array of cuts where the link meets a wide strap
            set half [expr {$strap_width($net,$x) / 2.0 - 0.1}]
            rect via3 [expr {$x - $half}] [expr {$link - $width / 2 + 0.1}] [expr {$x + $half}] [expr {$link + $width / 2 - 0.1}]
        } else {
            via3_at $x $link
        }
    }
}
foreach key [array names strap_span] {
    lassign $key net x
    lassign $strap_span($key) a b
    set width $strap_w
    if {[info exists strap_width($net,$x)]} {set width $strap_width($net,$x)}
    rect metal3 [expr {$x - $width / 2}] $a [expr {$x + $width / 2}] $b
}

# The vdd edge straps are joined across the foot of the array, under the
# x straps, by a bar on metal5 that holds the vdd port at its middle, so
# that each strap feeds its own half of the unit rows.
set vdd_edges [lsort -real [lmap s $straps(vdd) {if {[lindex $s 1] eq "full"} {lindex $s 0} else continue}]]
set bar_bottom [expr {$bar_top - $bar_w}]
set outer [expr {[lindex $vdd_edges end] + $edge_strap_w(vdd) / 2.0}]
rect metal5 -$outer $bar_bottom $outer $bar_top
foreach x $vdd_edges {
    set half [expr {$edge_strap_w(vdd) / 2.0}]
    rect metal3 [expr {$x - $half}] $bar_bottom [expr {$x + $half}] $bar_top
    rect metal4 [expr {$x - $half}] $bar_bottom [expr {$x + $half}] $bar_top
    rect via3 [expr {$x - $half + 0.1}] [expr {$bar_bottom + 0.1}] [expr {$x + $half - 0.1}] [expr {$bar_top - 0.1}]
    rect via4 [expr {$x - $half + 0.35}] [expr {$bar_bottom + 0.35}] [expr {$x + $half - 0.35}] [expr {$bar_top - 0.35}]
}

# port labels on the straps, but vdd's on its bar
set index 1
foreach net $ports {
    set x [lindex [lsort -real [lmap s $straps($net) {lindex $s 0}]] 0]
    set span $strap_span([list $net $x])
    set ly [expr {[lindex $span 1] - 0.3}]
    set layer metal3
    if {$net eq "vdd"} {
        set x 0.0
        set ly [expr {($bar_bottom + $bar_top) / 2.0}]
        set layer metal5
    }
    box values [grid [expr {$x - 0.1}]] [grid [expr {$ly - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$ly + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

select top cell
puts "mirror_array: [box size] (internal units of 5 nm)"
file mkdir [file dirname $output]
gds write $output.gds
quit -noprompt
