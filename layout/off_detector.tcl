set netlist circuits/off_detector.spice
set out build/layout

# devices of the schematic
set devices [dict create]
set units {}
set fd [open $netlist]
foreach line [split [read $fd] "\n"] {
    set line [string trim [lindex [split $line "\$"] 0]]
    if {![regexp -nocase {^x} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {dict set params $key $value}
    }
    set name [lindex $words 0]
    if {[string match *cap_mim* $line]} {
        dict set devices $name [list mim [dict get $params w] [dict get $params l] [lindex $words 1] [lindex $words 2]]
    } else {
        set type [expr {[string match *pfet* $line] ? "pfet" : "nfet"}]
        dict set devices $name [concat $type [dict get $params w] [dict get $params l] [lrange $words 1 4]]
    }
}
close $fd

load off_detector -silent
snap internal
drc off

proc um {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# contact stacks, centred on a point
proc via1 {x y} {rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]; rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
proc via2 {x y} {rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}
proc via3 {x y} {rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}

# generator call, with the device origin moved to x y
# gate contact on one side only, up or down, so that the other side is free for the source and drain wires
proc place {name type w l x y {flip 0}} {
    box values 0 0 0 0
    if {$type eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 guard 0 topc [expr {!$flip}] botc $flip
    }
    select cell $name
    lassign [box values] llx lly urx ury
    set originx [expr {($llx + $urx) / 2}]
    set margin [um [expr {$w / 2.0 + ($type eq "pfet" ? 0.5 : 0.44)}]]
    if {$type eq "mim"} {
        set originy [expr {($lly + $ury) / 2}]
    } elseif {$flip} {
        set originy [expr {$lly + $margin}]
    } else {
        set originy [expr {$ury - $margin}]
    }
    move to [expr {[um $x] - $originx + $llx}] [expr {[um $y] - $originy + $lly}]
    select clear
}

# rows, top to bottom: analog pfets, analog nfets, logic pfets, logic nfets
# The nfet rows are flipped, so each faces the pfet row above it across one channel, where the drains of a stage
# meet on short tracks. The nanoamp nodes (sim, pg1, arm, xb) must stay within a few femtofarads, so their stages
# sit in the analog rows, and no inner net goes out to a trunk at the side.
# The pair's units are placed A S1 B B A B A S2, so the three units of each side share one centroid, and the
# mirror pfets above sit either side of the same x. The logic rows line up their xbb gates under xpbb.
set rows {
    {pfet 0 {xpt xpb1 xps1 xp10 xp30 xpx xpq xpcl xpxb xpbi xpbr xpbb xpg2 xpg1 xps2 xpb2 xps} {xp10 xp30}}
    {nfet 1 {xcm1 xeq xcm2 xm1a xm1s xm2a xm2b xm1b xm2c xm1c xm2s xnq xnbi xnbs xnbr xtsw xstop xnga xntha xten xtla xtlb xtlc xtld} {xm2b xm1b}}
    {pfet 0 {xpo xpf6 xpf5 xpf4 xpf3 xpf2 xpf1 xpa4 xpa3 xpa2 xpa1 xpi xpe} {xpf2 xpbb}}
    {nfet 1 {xno xnf6 xnf5 xnf4 xnf3 xnf2 xnf1 xna4 xna3 xna2 xna1 xni xne xnar xbp} {xnf2 xpbb}}
}
set gap(pfet) 0.3
set gap(nfet) 1.0
set pitch 0.7
set ports {lx vdd vss rst en vbn off}
# vss runs between en and vbn, because en steps at every burst and a kick on vbn moves the tail current
set trunknets {inn inp lx rst boost en vss vbn off vdd}

# row widths, each row centred on x = 0 or on its anchors
set rowcount [llength $rows]
set width 0.0
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip names anchors
    set count 0
    set margin [expr {$type eq "pfet" ? 0.47 : 0.29}]
    set x 0.0
    set centres {}
    set height 0.0
    foreach name $names {
        lassign [dict get $devices $name] dtype w l
        set half [expr {$l / 2.0 + $margin}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap($type)}]
        set height [expr {max($height, $w)}]
    }
    set shift [expr {($x - $gap($type)) / 2.0}]
    if {$anchors ne {}} {
        set shift 0.0
        set target 0.0
        foreach anchor $anchors {
            set i [lsearch $names $anchor]
            if {$i >= 0} {
                set shift [expr {$shift + [lindex $centres $i]}]
                incr count
            } else {
                set target $placedx($anchor)
            }
        }
        set shift [expr {$shift / $count - $target}]
    }
    set shift [expr {round($shift * 200) / 200.0}]
    set rowx($r) {}
    foreach centre $centres name $names {
        lappend rowx($r) [expr {$centre - $shift}]
        set placedx($name) [expr {$centre - $shift}]
    }
    set rowheight($r) $height
    set rowleft($r) [expr {-$shift}]
    set rowright($r) [expr {$x - $gap($type) - $shift}]
    set width [expr {max($width, -$rowleft($r) + 1.0, $rowright($r) + 1.0)}]
}

# terminals: gates on the contact side, sources, drains and the n-well tap on the other
# A source on the row's own rail drops straight onto the tap strip, so that no rail track crowds the channel.
for {set r 0} {$r < $rowcount} {incr r} {
    set gates($r) {}
    set diffs($r) {}
    set tapped($r) {}
    lassign [lindex $rows $r] type flip names
    set rail [expr {$type eq "pfet" ? "vdd" : "vss"}]
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l drain gate source
        lappend gates($r) [list $x $gate $w]
        foreach tx [list [expr {$x - $l / 2.0 - 0.145}] [expr {$x + $l / 2.0 + 0.145}]] net [list $drain $source] {
            if {$net eq $rail} {lappend tapped($r) $tx} else {lappend diffs($r) [list $tx $net $w]}
        }
    }
    set tapx($r) [expr {$type eq "pfet" ? $rowright($r) + 0.8 : $rowleft($r) - 0.8}]
    if {$type eq "pfet"} {lappend diffs($r) [list $tapx($r) vdd tap]}
    if {$flip} {
        set down($r) $gates($r)
        set up($r) $diffs($r)
    } else {
        set down($r) $diffs($r)
        set up($r) $gates($r)
    }
}

# track order in a channel: where a wire from above and one from below share an x, the upper one's track lies higher
# A net caught in a cycle of such pairs gets two tracks, one for each side, joined by its riser. The mid nodes go
# next to their own row, side by side, so that rst and en, which switch at every burst, couple to neither.
proc order {above below} {
    set split {}
    while 1 {
        set keys {}
        set score [dict create]
        foreach side {above below} dir {down up} sign {-1 1} {
            foreach terminal [set $side] {
                set net [lindex $terminal 1]
                set key [expr {$net in $split ? "$net $dir" : "$net {down up}"}]
                lappend keys $key
                dict incr score $key $sign
            }
        }
        set keys [lsort -unique $keys]
        foreach key $keys {
            if {[lindex $key 0] in {inp inn}} {dict set score $key [expr {[dict get $score $key] < 0 ? -100 : 100}]}
        }
        set after [dict create]
        foreach key $keys {dict set after $key {}}
        foreach upper $above {
            foreach lower $below {
                lassign $upper x1 net1
                lassign $lower x2 net2
                set key1 [expr {$net1 in $split ? "$net1 down" : "$net1 {down up}"}]
                set key2 [expr {$net2 in $split ? "$net2 up" : "$net2 {down up}"}]
                if {$key1 ne $key2 && abs($x1 - $x2) < 0.7} {dict lappend after $key2 $key1}
            }
        }
        set placed {}
        while {[llength $placed] < [llength $keys]} {
            set ready {}
            foreach key $keys {
                if {$key in $placed} continue
                set free 1
                foreach higher [dict get $after $key] {if {$higher ni $placed} {set free 0}}
                if {$free} {lappend ready [list [dict get $score $key] $key]}
            }
            if {$ready eq {}} break
            lappend placed [lindex [lsort -index 0 -integer $ready] 0 1]
        }
        if {[llength $placed] == [llength $keys]} {return [list $placed $after]}
        set worst {}
        set most -1
        foreach key $keys {
            set net [lindex $key 0]
            if {$key in $placed || $net in $split} continue
            set n [llength [dict get $after $key]]
            if {$n > $most} {set most $n; set worst $net}
        }
        if {$worst eq {}} {error "no track order in a channel with [join $keys]"}
        lappend split $worst
    }
}

# track order of every channel
for {set c 0} {$c <= $rowcount} {incr c} {
    set terminals($c,down) [expr {$c > 0 ? $down([expr {$c - 1}]) : {}}]
    set terminals($c,up) [expr {$c < $rowcount ? $up($c) : {}}]
    lassign [order $terminals($c,down) $terminals($c,up)] keys($c) after($c)
}

# trunks at the sides for ports and the divider's mid nodes
# Both mid nodes run on the left, away from the trip and logic stages, so that their wiring loads match.
set columns 6
set pitchx 13.0
set pitchy 12.0
set arrayhalf [expr {($columns - 1) * $pitchx / 2.0 + 4.93}]
set side [dict create inp left inn left lx left vss left rst left boost left vbn left en left off left vdd right]
set right [expr {max($width + 4.0, $arrayhalf + 2.0)}]
set left [expr {-$right}]
set trunkx [dict create]
foreach net $trunknets {
    if {[dict get $side $net] eq "left"} {
        dict set trunkx $net [expr {$left - 0.4}]
        set left [expr {$left - 1.2}]
    } else {
        dict set trunkx $net [expr {$right + 0.4}]
        set right [expr {$right + 1.2}]
    }
}

# a local riser on metal3 for every other net with more than one track, near the middle of its contacts
set spans [dict create]
for {set c 0} {$c <= $rowcount} {incr c} {
    foreach key $keys($c) {dict lappend spans [lindex $key 0] $c}
}
set risers {}
set riserx [dict create]
dict for {net cs} $spans {
    if {$net in $trunknets || [llength $cs] < 2} continue
    set c1 [tcl::mathfunc::min {*}$cs]
    set c2 [tcl::mathfunc::max {*}$cs]
    set xs {}
    foreach c [lsort -unique $cs] {
        foreach terminal [concat $terminals($c,down) $terminals($c,up)] {
            if {[lindex $terminal 1] eq $net} {lappend xs [lindex $terminal 0]}
        }
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set candidates {}
    for {set k -80} {$k <= 80} {incr k} {
        set x [expr {round(($centre + $k * 0.4) * 20) / 20.0}]
        if {abs($x) < $width} {lappend candidates [list [expr {abs($k)}] $x]}
    }
    foreach candidate [lsort -index 0 -integer $candidates] {
        set x [lindex $candidate 1]
        set free 1
        foreach riser $risers {
            lassign $riser rx rc1 rc2
            if {abs($rx - $x) < 0.8 && $rc1 <= $c2 && $rc2 >= $c1} {set free 0; break}
        }
        if {$free} break
    }
    lappend risers [list $x $c1 $c2]
    dict set riserx $net $x
}

# tracks packed into levels, left edge first, with every upper track above the lower ones it must clear
proc span {key c} {
    global terminals riserx trunkx side
    lassign $key net dirs
    set xs {}
    foreach dir $dirs {
        foreach terminal $terminals($c,$dir) {
            if {[lindex $terminal 1] eq $net} {lappend xs [lindex $terminal 0]}
        }
    }
    if {[dict exists $riserx $net]} {lappend xs [dict get $riserx $net]}
    if {[dict exists $trunkx $net]} {lappend xs [dict get $trunkx $net]}
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}
set y 0.0
set tracks {}
for {set c 0} {$c <= $rowcount} {incr c} {
    set below $c
    set channeltop $y
    set levels {}
    set level [dict create]
    foreach key $keys($c) {
        set lowest 0
        foreach higher [dict get $after($c) $key] {set lowest [expr {max($lowest, [dict get $level $higher] + 1)}]}
        lassign [span $key $c] x1 x2
        for {set n $lowest} 1 {incr n} {
            if {$n >= [llength $levels]} {lappend levels {}}
            set free 1
            foreach used [lindex $levels $n] {
                lassign $used u1 u2
                if {$x1 < $u2 + 0.4 && $x2 > $u1 - 0.4} {set free 0; break}
            }
            if {$free} break
        }
        lset levels $n [concat [lindex $levels $n] [list [list $x1 $x2]]]
        dict set level $key $n
        lappend tracks [list {*}$key [expr {$channeltop - 1.2 - $n * $pitch}] $c]
    }
    set y [expr {min($channeltop - 1.2 - ([llength $levels] - 1) * $pitch - 1.2, $channeltop - 5.0)}]
    if {$below < $rowcount} {
        lassign [lindex $rows $below] type flip
        set contact [expr {$type eq "pfet" ? 0.435 : 0.39}]
        if {$flip} {
            set y [expr {$y - 0.5}]
            set edge($below) [expr {round($y * 200) / 200.0}]
            set y [expr {$y - $rowheight($below) - $contact - 0.5}]
        } else {
            set y [expr {$y - 0.5 - $contact - $rowheight($below)}]
            set edge($below) [expr {round($y * 200) / 200.0}]
            set y [expr {$y - 0.5}]
        }
    }
}
set bottom [expr {$y + 0.4}]

dict for {net x} $riserx {
    set ys {}
    foreach track $tracks {if {[lindex $track 0] eq $net} {lappend ys [lindex $track 2]}}
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# devices, each centred on its own diffusion
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip names
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l
        place $name $dtype $w $l $x [expr {$flip ? $edge($r) - $w / 2.0 : $edge($r) + $w / 2.0}] $flip
    }
}

# channel tracks on metal2, stubs on metal1 from each contact
set trunky [dict create]
foreach track $tracks {
    lassign $track net dirs ty c
    set xs {}
    foreach dir {down up} row [list [expr {$c - 1}] $c] {
        if {$row < 0 || $row >= $rowcount || $dir ni $dirs} continue
        lassign [lindex $rows $row] type flip
        set contact [expr {$type eq "pfet" ? 0.32 : 0.275}]
        foreach terminal [set ${dir}($row)] {
            lassign $terminal tx tnet w
            if {$tnet ne $net} continue
            lappend xs $tx
            set sign [expr {$dir eq "down" ? -1 : 1}]
            if {$w eq "tap"} {
                set from [expr {$edge($row) + $sign * 0.85}]
                rect locali [expr {$tx - 0.165}] [expr {$from - 0.165}] [expr {$tx + 0.165}] [expr {$from + 0.165}]
                rect viali [expr {$tx - 0.085}] [expr {$from - 0.085}] [expr {$tx + 0.085}] [expr {$from + 0.085}]
                rect metal1 [expr {$tx - 0.145}] [expr {$from - 0.145}] [expr {$tx + 0.145}] [expr {$from + 0.145}]
            } elseif {($dir eq "down") == !$flip} {
                set from [expr {$edge($row) - $sign * 0.1}]
            } else {
                set from [expr {$edge($row) + $sign * ($w + $contact)}]
            }
            if {$dir eq "down"} {
                rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $from
            } else {
                rect metal1 [expr {$tx - 0.1}] $from [expr {$tx + 0.1}] $ty
            }
            via1 $tx $ty
        }
    }
    foreach anchor {riserx trunkx} {
        if {[dict exists [set $anchor] $net]} {
            set ax [dict get [set $anchor] $net]
            lappend xs $ax
            via2 $ax $ty
            if {$anchor eq "trunkx"} {dict lappend trunky $net $ty}
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.15}]
}

# taps under the source and drain side of every row, n-wells over the pfet rows
set ringx [expr {$width + 3.15}]
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip
    set ty [expr {$flip ? $edge($r) + 0.85 : $edge($r) - 0.85}]
    foreach tx $tapped($r) {
        set from [expr {$flip ? $edge($r) - 0.1 : $edge($r) + 0.1}]
        rect metal1 [expr {$tx - 0.1}] [expr {min($from, $ty)}] [expr {$tx + 0.1}] [expr {max($from, $ty)}]
        rect metal1 [expr {$tx - 0.145}] [expr {$ty - 0.145}] [expr {$tx + 0.145}] [expr {$ty + 0.145}]
        rect locali [expr {$tx - 0.165}] [expr {$ty - 0.165}] [expr {$tx + 0.165}] [expr {$ty + 0.165}]
        rect viali [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    }
    if {$type eq "pfet"} {
        set x1 [expr {$rowleft($r) - 0.3}]
        set x2 [expr {$tapx($r) + 0.3}]
        set layers {mvnsd mvnsc}
        set far [expr {$edge($r) + $rowheight($r) + 0.95}]
        rect nwell [expr {$x1 - 0.9}] [expr {min($ty, $far) - 0.9}] [expr {$x2 + 0.9}] [expr {max($ty, $far) + 0.9}]
    } else {
        set x1 [expr {-$ringx}]
        set x2 $ringx
        set layers {mvpsd mvpsc}
    }
    rect [lindex $layers 0] $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    rect [lindex $layers 1] [expr {$x1 + 0.35}] [expr {$ty - 0.085}] [expr {$x2 - 0.35}] [expr {$ty + 0.085}]
    rect locali $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
}

# substrate guard ring around the transistors
set ringtop 0.8
set ringbottom [expr {$bottom - 0.5}]
foreach {layer grow} {mvpsd 0.25 locali 0.085 metal1 0.15} {
    rect $layer [expr {-$ringx - $grow}] [expr {$ringbottom - $grow}] [expr {$ringx + $grow}] [expr {$ringbottom + $grow}]
    rect $layer [expr {-$ringx - $grow}] [expr {$ringtop - $grow}] [expr {$ringx + $grow}] [expr {$ringtop + $grow}]
    rect $layer [expr {-$ringx - $grow}] [expr {$ringbottom - $grow}] [expr {-$ringx + $grow}] [expr {$ringtop + $grow}]
    rect $layer [expr {$ringx - $grow}] [expr {$ringbottom - $grow}] [expr {$ringx + $grow}] [expr {$ringtop + $grow}]
}
foreach layer {mvpsc viali} {
    set inset 0.35
    rect $layer [expr {-$ringx + $inset}] [expr {$ringbottom - 0.085}] [expr {$ringx - $inset}] [expr {$ringbottom + 0.085}]
    rect $layer [expr {-$ringx + $inset}] [expr {$ringtop - 0.085}] [expr {$ringx - $inset}] [expr {$ringtop + 0.085}]
    rect $layer [expr {-$ringx - 0.085}] [expr {$ringbottom + $inset}] [expr {-$ringx + 0.085}] [expr {$ringtop - $inset}]
    rect $layer [expr {$ringx - 0.085}] [expr {$ringbottom + $inset}] [expr {$ringx + 0.085}] [expr {$ringtop - $inset}]
}
set ringy [expr {$edge(1) - $rowheight(1) / 2.0}]
via1 [expr {-$ringx}] $ringy
set vssx [dict get $trunkx vss]
rect metal2 [expr {$vssx - 0.2}] [expr {$ringy - 0.2}] [expr {-$ringx + 0.2}] [expr {$ringy + 0.2}]
via2 $vssx $ringy
dict lappend trunky vss $ringy

# divider: 4 x 4 common-centroid core of the lx and vdd units in a checkerboard, ringed by dummies
# Each vss unit sits beside the centre, mirrored on the other side, so that both ratios keep the same gradient.
set inpunits {}
set innunits {}
dict for {name device} $devices {
    lassign $device type w l top bottom
    if {$type ne "mim" || $top ni {inp inn}} continue
    set key [expr {$bottom eq "vss" ? 0 : 1}]
    if {$top eq "inp"} {lappend inpunits [list $key $name]} else {lappend innunits [list $key $name]}
}
set inpunits [lassign [lsort -index 0 -integer $inpunits] inpground]
set innunits [lassign [lsort -index 0 -integer $innunits] innground]
lassign [dict get $devices [lindex $inpground 1]] type unitw unitl
set arrayy [expr {$ringtop + 7.5}]
set strip [dict create lx -2.5 vdd 0.0 vss 2.5 rst -1.25]
set reach [dict create]
for {set r 0} {$r < $columns} {incr r} {
    set cy [expr {$arrayy + $r * $pitchy}]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {($c - ($columns - 1) / 2.0) * $pitchx}]
        set i [expr {$c - 1}]
        set j [expr {$r - 1}]
        if {$r == 0 && $c == 0} {
            # the equalizer's boost capacitor takes the dummy place nearest the trunks
            place xbc mim $unitw $unitl $cx $cy
            rect metal4 [expr {$cx - 1.03}] [expr {$cy + 3.5}] [expr {$cx - 0.43}] [expr {$cy + 5.4}]
            dict lappend reach boost $r [expr {$cx - 0.73}]
            set bottom rst
        } elseif {$i < 0 || $j < 0 || $i > 3 || $j > 3} {
            place dummy_${r}_$c mim $unitw $unitl $cx $cy
            rect metal4 [expr {$cx + 3.0}] [expr {$cy - 0.5}] [expr {$cx + 4.5}] [expr {$cy + 0.5}]
            set bottom vss
        } else {
            if {($i + $j) % 2 == 0} {
                if {$i == 1 && $j == 1} {set unit $inpground} else {set inpunits [lassign $inpunits unit]}
                set name [lindex $unit 1]
                rect metal4 [expr {$cx - 1.03}] [expr {$cy + 3.5}] [expr {$cx - 0.43}] [expr {$cy + 5.4}]
                dict lappend reach inp $r [expr {$cx - 0.73}]
            } else {
                if {$i == 2 && $j == 1} {set unit $innground} else {set innunits [lassign $innunits unit]}
                set name [lindex $unit 1]
                rect metal4 [expr {$cx - 1.03}] [expr {$cy - 5.4}] [expr {$cx - 0.43}] [expr {$cy - 3.5}]
                dict lappend reach inn $r [expr {$cx - 0.73}]
            }
            place $name mim $unitw $unitl $cx $cy
            set bottom [lindex [dict get $devices $name] 4]
        }
        via2 [expr {$cx + 3.9}] [expr {$cy + [dict get $strip $bottom]}]
        dict lappend reach $bottom $r [expr {$cx + 3.9}]
    }
}

# divider wiring: bottom plates on metal2 strips under each row, top plates on metal4 tracks between rows
foreach net {lx vdd vss inp inn rst boost} {
    set tx [dict get $trunkx $net]
    set far [dict create]
    foreach {r x} [dict get $reach $net] {
        if {![dict exists $far $r]} {dict set far $r $x}
        if {[dict get $side $net] eq "left"} {
            dict set far $r [expr {max([dict get $far $r], $x)}]
        } else {
            dict set far $r [expr {min([dict get $far $r], $x)}]
        }
    }
    dict for {r x} $far {
        set cy [expr {$arrayy + $r * $pitchy}]
        if {$net in {inp inn boost}} {
            set ty [expr {$net eq "inn" ? $cy - 5.1 : $cy + 5.1}]
            rect metal4 [expr {min($x, $tx) - 0.3}] [expr {$ty - 0.3}] [expr {max($x, $tx) + 0.3}] [expr {$ty + 0.3}]
            via3 $tx $ty
        } else {
            set ty [expr {$cy + [dict get $strip $net]}]
            rect metal2 [expr {min($x, $tx) - 0.2}] [expr {$ty - 0.2}] [expr {max($x, $tx) + 0.2}] [expr {$ty + 0.2}]
            via2 $tx $ty
        }
        dict lappend trunky $net $ty
    }
}

# trunks on metal3
dict for {net ys} $trunky {
    set tx [dict get $trunkx $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
    rect metal3 [expr {$tx - 0.2}] [expr {$y1 - 0.2}] [expr {$tx + 0.2}] [expr {$y2 + 0.2}]
    if {$net in $ports} {
        box values [um [expr {$tx - 0.2}]] [um [expr {$y2 - 0.2}]] [um [expr {$tx + 0.2}]] [um [expr {$y2 + 0.2}]]
        label $net center metal3
        port make
    } elseif {$net in {inp inn}} {
        # mid nodes labelled but not ports, so that benches can set and probe them on the extracted block
        box values [um [expr {$tx - 0.2}]] [um [expr {$y2 - 0.2}]] [um [expr {$tx + 0.2}]] [um [expr {$y2 + 0.2}]]
        label $net center metal3
    }
}

# written flat, so that the thick-oxide marker is merged across device cells rather than drawn around each one
select top cell
cellname rename off_detector off_detector_placed
flatten off_detector
load off_detector
select top cell
file mkdir $out
gds write $out/off_detector.gds
puts "AREA [box values]"
quit -noprompt
