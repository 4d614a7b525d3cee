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
proc place {name type w l x y} {
    box values 0 0 0 0
    if {$type eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf 1 guard 0 botc 0
    }
    select cell $name
    lassign [box values] llx lly urx ury
    set originx [expr {($llx + $urx) / 2}]
    if {$type eq "mim"} {
        set originy [expr {($lly + $ury) / 2}]
    } else {
        set top [expr {$type eq "pfet" ? 0.5 : 0.44}]
        set originy [expr {$ury - [um [expr {$w / 2.0 + $top}]]}]
    }
    move to [expr {[um $x] - $originx + $llx}] [expr {[um $y] - $originy + $lly}]
    select clear
}

# rows, top to bottom: logic pfets, bias pfets, mirrors, input pair, bias nfets, logic nfets
# The pair's units are placed A B B S1 A S2 A B, so the three units of each side share one centroid, and the
# mirror and correlator pfets above are ordered symmetrically about that centroid.
set rows {
    {pfet {xpg1 xpg2 xpi xpa1 xpa2 xpa3 xpa4 xpf1 xpf2 xpf3 xpf4 xpf5 xpf6 xpo}}
    {pfet {xpt xpx xpcl xpq xpxb xpq2 xps}}
    {pfet {xpb1 xps1 xp10 xp30 xps2 xpb2}}
    {nfet {xm1a xm2a xm2b xm1s xm1b xm2s xm1c xm2c}}
    {nfet {xntha xnq xnq2a xnq2b xnq2c xtl xten xcm1 xeq xcm2 xnga}}
    {nfet {xni xna1 xna2 xna3 xna4 xnf1 xnf2 xnf3 xnf4 xnf5 xnf6 xno}}
}
set gap(pfet) 0.3
set gap(nfet) 1.0
set pitch 0.8

# row widths, each row centred on x = 0
set rowcount [llength $rows]
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type names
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
}

# terminals: gates reach up into the channel above their row, sources and drains down into the one below
for {set r 0} {$r < $rowcount} {incr r} {
    set up($r) {}
    set down($r) {}
    lassign [lindex $rows $r] type names
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l drain gate source
        lappend up($r) [list $x $gate]
        lappend down($r) [list [expr {$x - $l / 2.0 - 0.145}] $drain] [list [expr {$x + $l / 2.0 + 0.145}] $source]
    }
}
proc netsof {terminals} {
    set nets {}
    foreach terminal $terminals {lappend nets [lindex $terminal 1]}
    return [lsort -unique $nets]
}

# vertical plan, y falling from the top of the first channel
set y 0.0
set tracks {}
for {set c 0} {$c <= $rowcount} {incr c} {
    set above [expr {$c - 1}]
    set below $c
    if {$above >= 0} {
        set y [expr {$y - 1.7}]
        foreach net [netsof $down($above)] {
            lappend tracks [list $net $y $above down]
            set y [expr {$y - $pitch}]
        }
        set y [expr {$y + $pitch - 0.4}]
    }
    if {$below < $rowcount} {
        set y [expr {$y - 0.4}]
        foreach net [netsof $up($below)] {
            set y [expr {$y - $pitch}]
            lappend tracks [list $net $y $below up]
        }
        lassign [lindex $rows $below] type
        set top [expr {$type eq "pfet" ? 0.435 : 0.39}]
        set y [expr {$y - 0.7 - $top - $rowheight($below)}]
        # nfets start 2 um below the n-well
        if {$below > 0 && $type ne [lindex [lindex $rows $above] 0]} {set y [expr {$y - 2.5}]}
        set base($below) [expr {round($y * 200) / 200.0}]
    }
}
set bottom [expr {$y - 0.4}]

# devices
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $rows $r] type names
    foreach name $names x $rowx($r) {
        lassign [dict get $devices $name] dtype w l
        place $name $dtype $w $l $x [expr {$base($r) + $w / 2.0}]
    }
}

# trunk sides: the divider's nets follow its spines, every other net goes to the nearer side
set width 0.0
for {set r 0} {$r < $rowcount} {incr r} {set width [expr {max($width, $rowhalf($r))}]}
set ports {lx vdd vss rst en vbn off}
set side [dict create inp left lx left vss left rst left vbn left en left off left inn right vdd right]
set count [dict create]
foreach track $tracks {dict incr count [lindex $track 0]}
set trunked {}
dict for {net n} $count {
    if {$n > 1 || $net in $ports} {lappend trunked $net}
}
set trunked [lsort -unique [concat $trunked $ports inp inn]]
set columns 6
set pitchx 13.0
set pitchy 12.0
set arrayhalf [expr {($columns - 1) * $pitchx / 2.0 + 4.93}]
set right [expr {max($width + 4.0, $arrayhalf + 2.0)}]
set left [expr {-$right}]
set trunkx [dict create]
foreach net $trunked {
    if {![dict exists $side $net]} {
        set sum 0.0
        set n 0
        foreach track $tracks {
            lassign $track tnet ty row dir
            if {$tnet ne $net} continue
            foreach terminal [set ${dir}($row)] {
                if {[lindex $terminal 1] eq $net} {set sum [expr {$sum + [lindex $terminal 0]}]; incr n}
            }
        }
        dict set side $net [expr {$sum < 0 ? "left" : "right"}]
    }
    if {[dict get $side $net] eq "left"} {
        dict set trunkx $net [expr {$left - 0.4}]
        set left [expr {$left - 1.2}]
    } else {
        dict set trunkx $net [expr {$right + 0.4}]
        set right [expr {$right + 1.2}]
    }
}

# channel tracks on metal2, stubs on metal1
set trunky [dict create]
foreach track $tracks {
    lassign $track net ty row dir
    set xs {}
    foreach terminal [set ${dir}($row)] {
        lassign $terminal tx tnet
        if {$tnet ne $net} continue
        lappend xs $tx
    }
    lassign [lindex $rows $row] type
    foreach tx $xs {
        if {$dir eq "down"} {
            rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.2}] [expr {$tx + 0.13}] [expr {$base($row) + 0.1}]
        } else {
            set i [lsearch -real $rowx($row) $tx]
            set w [lindex [dict get $devices [lindex [lindex $rows $row] 1 $i]] 1]
            set contact [expr {$type eq "pfet" ? 0.32 : 0.275}]
            rect metal1 [expr {$tx - 0.13}] [expr {$base($row) + $w + $contact}] [expr {$tx + 0.13}] [expr {$ty + 0.2}]
        }
        via1 $tx $ty
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs]) - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs]) + 0.2}]
    if {[dict exists $trunkx $net]} {
        set tx [dict get $trunkx $net]
        set x1 [expr {min($x1, $tx - 0.2)}]
        set x2 [expr {max($x2, $tx + 0.2)}]
        via2 $tx $ty
        dict lappend trunky $net $ty
    }
    rect metal2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}

# n-well over the pfet rows, tapped on its right edge
set pfetrows {}
for {set r 0} {$r < $rowcount} {incr r} {
    if {[lindex [lindex $rows $r] 0] eq "pfet"} {lappend pfetrows $r}
}
set welltop [expr {$base([lindex $pfetrows 0]) + $rowheight([lindex $pfetrows 0]) + 0.95}]
set wellbottom [expr {$base([lindex $pfetrows end]) - 1.8}]
rect nwell [expr {-$width - 1.9}] $wellbottom [expr {$width + 1.9}] $welltop
set tapx [expr {$width + 1.25}]
rect mvnsd [expr {$tapx - 0.25}] [expr {$wellbottom + 0.6}] [expr {$tapx + 0.25}] [expr {$welltop - 0.6}]
rect mvnsc [expr {$tapx - 0.085}] [expr {$wellbottom + 0.8}] [expr {$tapx + 0.085}] [expr {$welltop - 0.8}]
rect locali [expr {$tapx - 0.085}] [expr {$wellbottom + 0.72}] [expr {$tapx + 0.085}] [expr {$welltop - 0.72}]
rect viali [expr {$tapx - 0.085}] [expr {$wellbottom + 0.8}] [expr {$tapx + 0.085}] [expr {$welltop - 0.8}]
rect metal1 [expr {$tapx - 0.15}] [expr {$wellbottom + 0.74}] [expr {$tapx + 0.15}] [expr {$welltop - 0.74}]
set tapy [expr {$base([lindex $pfetrows 1]) + $rowheight([lindex $pfetrows 1]) / 2.0}]
via1 $tapx $tapy
set vddx [dict get $trunkx vdd]
rect metal2 [expr {$tapx - 0.2}] [expr {$tapy - 0.2}] [expr {$vddx + 0.2}] [expr {$tapy + 0.2}]
via2 $vddx $tapy
dict lappend trunky vdd $tapy

# substrate guard ring around the transistors
set ringx [expr {$width + 3.15}]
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
# a tap under every row keeps each diffusion within the latch-up distance
for {set r 0} {$r < $rowcount} {incr r} {
    set ty [expr {$base($r) - 0.85}]
    if {$r in $pfetrows} {
        set x1 [expr {-$width - 1.3}]
        set x2 [expr {$tapx + 0.25}]
        set layers {mvnsd mvnsc}
    } else {
        set x1 [expr {-$ringx}]
        set x2 $ringx
        set layers {mvpsd mvpsc}
    }
    rect [lindex $layers 0] $x1 [expr {$ty - 0.25}] $x2 [expr {$ty + 0.25}]
    rect [lindex $layers 1] [expr {$x1 + 0.35}] [expr {$ty - 0.085}] [expr {$x2 - 0.6}] [expr {$ty + 0.085}]
    rect locali $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
}

set nrow [lindex $pfetrows end]
set ringy [expr {$base([expr {$nrow + 2}]) + $rowheight([expr {$nrow + 2}]) / 2.0}]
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
