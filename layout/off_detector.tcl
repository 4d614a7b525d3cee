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
proc via1 {x y} {rect metal1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]; rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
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
# meet on short tracks. The nanoamp nodes (sim, arm, xb, xc) must stay within a few femtofarads, so no inner net
# goes out to a trunk at the side.
# The pair's units are placed A B B S1 A S2 A B, so the three units of each side share one centroid, and the
# mirror and correlator pfets above are ordered symmetrically about that centroid.
set rows {
    {pfet 0 {xpq2 xpq xpcl xpxb xpb1 xps1 xp10 xp30 xps2 xpb2 xps xpx xpt}}
    {nfet 1 {xnq2a xnq2b xnq2c xnq xm1a xm2a xm2b xm1s xm1b xm2s xm1c xm2c xtl xten xntha xcm1 xeq xcm2}}
    {pfet 0 {xpg1 xpg2 xpi xpa1 xpa2 xpa3 xpa4 xpf1 xpf2 xpf3 xpf4 xpf5 xpf6 xpo}}
    {nfet 1 {xnga xni xna1 xna2 xna3 xna4 xnf1 xnf2 xnf3 xnf4 xnf5 xnf6 xno}}
}
set gap(pfet) 0.3
set gap(nfet) 1.0
set pitch 0.8
set ports {lx vdd vss rst en vbn off}
set trunknets [concat $ports inp inn]

# row widths, each row centred on x = 0, a tap contact at the left end
set rowcount [llength $rows]
set width 0.0
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip names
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
    set shift [expr {round((($x - $gap($type)) / 2.0) * 200) / 200.0}]
    set rowx($r) {}
    foreach centre $centres {lappend rowx($r) [expr {$centre - $shift}]}
    set rowheight($r) $height
    set rowhalf($r) [expr {$x / 2.0}]
    set width [expr {max($width, $rowhalf($r) + 1.0)}]
}

# terminals: gates on the contact side, sources, drains and the row's tap on the other
for {set r 0} {$r < $rowcount} {incr r} {
    set gates($r) {}
    set diffs($r) {}
    lassign [lindex $rows $r] type flip names
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l drain gate source
        lappend gates($r) [list $x $gate $w]
        lappend diffs($r) [list [expr {$x - $l / 2.0 - 0.145}] $drain $w] [list [expr {$x + $l / 2.0 + 0.145}] $source $w]
    }
    set tapx($r) [expr {-$rowhalf($r) - 0.8}]
    lappend diffs($r) [list $tapx($r) [expr {$type eq "pfet" ? "vdd" : "vss"}] tap]
    if {$flip} {
        set down($r) $gates($r)
        set up($r) $diffs($r)
    } else {
        set down($r) $diffs($r)
        set up($r) $gates($r)
    }
}

# track order in a channel: where a wire from above and one from below share an x, the upper one's track lies higher
proc order {above below} {
    set nets {}
    set after [dict create]
    set score [dict create]
    foreach terminal $above {dict incr score [lindex $terminal 1] -1; lappend nets [lindex $terminal 1]}
    foreach terminal $below {dict incr score [lindex $terminal 1] 1; lappend nets [lindex $terminal 1]}
    set nets [lsort -unique $nets]
    foreach net $nets {dict set after $net {}}
    foreach upper $above {
        foreach lower $below {
            lassign $upper x1 net1
            lassign $lower x2 net2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.7} {dict lappend after $net2 $net1}
        }
    }
    set placed {}
    while {[llength $placed] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {$net in $placed} continue
            set free 1
            foreach higher [dict get $after $net] {if {$higher ni $placed} {set free 0}}
            if {$free} {lappend ready [list [dict get $score $net] $net]}
        }
        if {$ready eq {}} {error "no track order in a channel with [join $nets]"}
        lappend placed [lindex [lsort -index 0 -integer $ready] 0 1]
    }
    return $placed
}

# vertical plan, y falling from the top of the first channel; edge($r) is where a row's wires leave the other side
set y 0.0
set tracks {}
for {set c 0} {$c <= $rowcount} {incr c} {
    set above [expr {$c - 1}]
    set below $c
    set terminalsabove [expr {$above >= 0 ? $down($above) : {}}]
    set terminalsbelow [expr {$below < $rowcount ? $up($below) : {}}]
    set channeltop $y
    set y [expr {$y - 1.2}]
    foreach net [order $terminalsabove $terminalsbelow] {
        lappend tracks [list $net $y $c]
        set y [expr {$y - $pitch}]
    }
    set y [expr {min($y + $pitch - 1.2, $channeltop - 5.0)}]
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

# devices, each centred on its own diffusion
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip names
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l
        place $name $dtype $w $l $x [expr {$flip ? $edge($r) - $w / 2.0 : $edge($r) + $w / 2.0}] $flip
    }
}

# trunks at the sides for ports and the divider's mid nodes, local risers for every other net of two channels
set columns 6
set pitchx 13.0
set pitchy 12.0
set arrayhalf [expr {($columns - 1) * $pitchx / 2.0 + 4.93}]
set side [dict create inp left lx left vss left rst left vbn left en left off left inn right vdd right]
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
set channels [dict create]
foreach track $tracks {dict lappend channels [lindex $track 0] [lindex $track 1]}
set risers {}
set riserx [dict create]
dict for {net ys} $channels {
    if {$net in $trunknets || [llength $ys] < 2} continue
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set xs {}
    foreach track $tracks {
        lassign $track tnet ty c
        if {$tnet ne $net} continue
        foreach terminal [concat [expr {$c > 0 ? $down([expr {$c - 1}]) : {}}] [expr {$c < $rowcount ? $up($c) : {}}]] {
            if {[lindex $terminal 1] eq $net} {lappend xs [lindex $terminal 0]}
        }
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set candidates {}
    for {set k -60} {$k <= 60} {incr k} {
        set x [expr {round(($centre + $k * 0.4) * 20) / 20.0}]
        if {abs($x) < $width} {lappend candidates [list [expr {abs($k)}] $x]}
    }
    foreach candidate [lsort -index 0 -integer $candidates] {
        set x [lindex $candidate 1]
        set free 1
        foreach riser $risers {
            lassign $riser rx ry1 ry2
            if {abs($rx - $x) < 0.8 && $ry1 < $y2 + 0.4 && $ry2 > $y1 - 0.4} {set free 0; break}
        }
        if {$free} break
    }
    lappend risers [list $x $y1 $y2]
    dict set riserx $net $x
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# channel tracks on metal2, stubs on metal1 from each contact
set trunky [dict create]
foreach track $tracks {
    lassign $track net ty c
    set xs {}
    foreach dir {down up} row [list [expr {$c - 1}] $c] {
        if {$row < 0 || $row >= $rowcount} continue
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
                rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.2}] [expr {$tx + 0.13}] $from
            } else {
                rect metal1 [expr {$tx - 0.13}] $from [expr {$tx + 0.13}] [expr {$ty + 0.2}]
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
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
}

# taps under the source and drain side of every row, n-wells over the pfet rows
set ringx [expr {$width + 3.15}]
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type flip
    set ty [expr {$flip ? $edge($r) + 0.85 : $edge($r) - 0.85}]
    if {$type eq "pfet"} {
        set x1 [expr {$tapx($r) - 0.3}]
        set x2 [expr {$rowhalf($r) + 0.3}]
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
    if {$type ne "mim"} continue
    set key [expr {$bottom eq "vss" ? 0 : 1}]
    if {$top eq "inp"} {lappend inpunits [list $key $name]} else {lappend innunits [list $key $name]}
}
set inpunits [lassign [lsort -index 0 -integer $inpunits] inpground]
set innunits [lassign [lsort -index 0 -integer $innunits] innground]
lassign [dict get $devices [lindex $inpground 1]] type unitw unitl
set arrayy [expr {$ringtop + 7.5}]
set strip [dict create lx -2.5 vdd 0.0 vss 2.5]
set reach [dict create]
for {set r 0} {$r < $columns} {incr r} {
    set cy [expr {$arrayy + $r * $pitchy}]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {($c - ($columns - 1) / 2.0) * $pitchx}]
        set i [expr {$c - 1}]
        set j [expr {$r - 1}]
        if {$i < 0 || $j < 0 || $i > 3 || $j > 3} {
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
foreach net {lx vdd vss inp inn} {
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
        if {$net in {inp inn}} {
            set ty [expr {$net eq "inp" ? $cy + 5.1 : $cy - 5.1}]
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
