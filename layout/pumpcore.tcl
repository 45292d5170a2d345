# globoost pump core layout

# set up without background DRC, on the 5 nm grid
drc off
snap internal
cellname create pumpcore
load pumpcore
set sx 1
set sy 1
set devices [dict create]
set cells [dict create]

# convert um to internal units of 5 nm
proc grid {v} {
    return [expr {round($v * 200.0)}]
}

# set the box from local corners in um, mirrored by sx and sy
proc lbox {x1 y1 x2 y2} {
    global sx sy
    set a [grid [expr {$sx * $x1}]]
    set b [grid [expr {$sx * $x2}]]
    set c [grid [expr {$sy * $y1}]]
    set d [grid [expr {$sy * $y2}]]
    box values [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

proc rect {layer x1 y1 x2 y2} {
    lbox $x1 $y1 $x2 $y2
    paint $layer
}

# draw one contact with its metals grown by the enclosure rules
proc cut {kind x1 y1 x2 y2} {
    array set lower {li locali 1 metal1 2 metal2 3 metal3}
    array set upper {li metal1 1 metal2 2 metal3 3 metal4}
    array set type {li viali 1 via1 2 via2 3 via3}
    array set grow {li 0.06 1 0.045 2 0.05 3 0.045}
    set g $grow($kind)
    if {$kind ne "li"} {
        rect $lower($kind) [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    rect $upper($kind) [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    rect $type($kind) $x1 $y1 $x2 $y2
}

# draw a contact centred on a point
proc via {kind x y {w 0} {h 0}} {
    array set least {li 0.17 1 0.26 2 0.28 3 0.32}
    if {$w < $least($kind)} {set w $least($kind)}
    if {$h < $least($kind)} {set h $least($kind)}
    cut $kind [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# draw a vertical m3 strap with contacts at the listed heights
proc strap {x y1 y2 w args} {
    set h [expr {$w / 2.0}]
    rect metal3 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
    foreach {kind y} $args {
        if {[string index $kind end] eq "s"} {
            via [string index $kind 0] $x $y [expr {$w - 0.1}] 0.28
        } else {
            via $kind $x $y [expr {$w - 0.1}] 0.5
        }
    }
}

# read the rectangles of one layer from a saved cell, in um
proc cellrects {cell layer} {
    set f [open $cell.mag]
    set now ""
    set found {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set now $name
        } elseif {$now eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $found
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Make a kit device once and note its contacts. The cell is saved and read
# back as text, because Magic gives a script no list of a cell's rectangles.
proc makecell {type pars} {
    global cells
    set key "$type $pars"
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$pars]
    writeall force $g
    set info [dict create cell $g]
    if {[string match cap* $type]} {
        dict set info plate [bounds [cellrects $g mimcapcontact]]
        dict set info m3 [bounds [cellrects $g metal3]]
    } else {
        set strips {}
        foreach layer {pdiffc ndiffc mvpdiffc mvndiffc} {
            foreach r [cellrects $g $layer] {lappend strips $r}
        }
        dict set info strips [lsort -real -index 0 $strips]
        dict set info gates [bounds [cellrects $g polycont]]
        set ring {}
        foreach layer {nsubdiffcont psubdiffcont mvnsubdiffcont mvpsubdiffcont} {
            foreach r [cellrects $g $layer] {lappend ring $r}
        }
        dict set info ring [bounds $ring]
        dict set info well [bounds [cellrects $g nwell]]
    }
    dict set cells $key $info
    return $info
}

# place a device at a local point, mirrored with the current half
proc place {name type pars x y} {
    global sx sy devices
    set info [makecell $type $pars]
    set orient [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} $sx,$sy]
    set px [grid [expr {$sx * $x}]]
    set py [grid [expr {$sy * $y}]]
    box values $px $py $px $py
    getcell [dict get $info cell] $orient child 0 0
    identify $name
    dict set info x $x
    dict set info y $y
    dict set devices $name $info
    return $info
}

# local rectangle of a device feature
proc feature {name key {index -1}} {
    global devices
    set d [dict get $devices $name]
    set r [dict get $d $key]
    if {$index >= 0} {set r [lindex $r $index]}
    lassign $r a b c e
    set x [dict get $d x]
    set y [dict get $d y]
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $e}]]
}

# cover a tap ring with contacts and first metal
proc ringmetal {name} {
    lassign [feature $name ring] x1 y1 x2 y2
    foreach {a b c d gx gy} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] 0.06 0.03 \
            $x1 [expr {$y2 - 0.17}] $x2 $y2 0.06 0.03 \
            $x1 $y1 [expr {$x1 + 0.17}] $y2 0.03 0.06 \
            [expr {$x2 - 0.17}] $y1 $x2 $y2 0.03 0.06] {
        rect metal1 [expr {$a - $gx}] [expr {$b - $gy}] [expr {$c + $gx}] [expr {$d + $gy}]
        rect viali $a $b $c $d
    }
}

# join the gate contacts into one m2 bar that runs from x1 to x2
proc gatebar {name x1 x2} {
    lassign [feature $name gates] a b c d
    set y [expr {($b + $d) / 2.0}]

    # The vias sit 60 nm above the contact row, so that the metal keeps
    # its spacing to the strips of small devices.
    set yv [expr {$y + 0.06}]
    rect metal1 [expr {$a - 0.06}] [expr {$y - 0.115}] [expr {$c + 0.06}] [expr {$y + 0.235}]
    for {set x [expr {$a + 0.13}]} {$x <= $c - 0.13 + 1e-6} {set x [expr {$x + 0.6}]} {
        via 1 $x $yv
    }
    if {$c - $a < 0.26} {via 1 [expr {($a + $c) / 2.0}] $yv}
    rect metal2 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.235}]
    return $yv
}

# join every other diffusion strip into one m2 bar over part of the strip height
proc strips {name parity x1 x2 ylo yhi} {
    global devices
    set list [dict get [dict get $devices $name] strips]
    set n 0
    foreach r $list {
        if {$n % 2 == $parity} {
            lassign [feature $name strips $n] a b c d
            set xm [expr {($a + $c) / 2.0}]
            cut 1 [expr {$xm - 0.13}] [expr {$ylo + 0.05}] [expr {$xm + 0.13}] [expr {$yhi - 0.05}]
        }
        incr n
    }
    rect metal2 $x1 $ylo $x2 $yhi
}

# m2 bar heights for the strips of a one-finger device, kept under the gate
proc onebar {name} {
    lassign [stripspan $name] lo hi
    if {$hi - $lo >= 0.9} {
        set y [expr {($lo + $hi) / 2.0}]
        return [list [expr {$y - 0.3}] [expr {$y + 0.3}] $y]
    }
    return [list [expr {$hi - 0.35}] [expr {$hi + 0.05}] [expr {$hi - 0.15}]]
}

# m2 bars on both strips of a one-finger device, from left to right of it
proc bars {name left right} {
    lassign [onebar $name] ylo yhi y
    lassign [feature $name strips 0] a b c d
    strips $name 0 $left [expr {$c + 0.15}] $ylo $yhi
    lassign [feature $name strips 1] a b c d
    strips $name 1 [expr {$a - 0.15}] $right $ylo $yhi
    return [list $ylo $yhi $y]
}

# centre height and span of the diffusion strips
proc stripspan {name} {
    lassign [feature $name strips 0] a b c d
    return [list $b $d]
}

# tie a tap ring to an m2 bar where the bar crosses one side of the ring
proc ringtie {name side y {h 0.26}} {
    lassign [feature $name ring] x1 y1 x2 y2
    if {$side eq "left"} {set x [expr {$x1 + 0.085}]} else {set x [expr {$x2 - 0.085}]}
    via 1 $x $y 0.26 $h
}

# tie the bottom or top side of a ring down to an m2 rail
proc ringdrop {name x side yto {w 1.0}} {
    lassign [feature $name ring] x1 y1 x2 y2
    if {$side eq "bottom"} {set y [expr {$y1 + 0.085}]} else {set y [expr {$y2 - 0.085}]}
    via 1 $x $y $w 0.26
    rect metal2 [expr {$x - $w / 2.0}] [expr {min($y, $yto)}] [expr {$x + $w / 2.0}] [expr {max($y, $yto)}]
}

# substrate tap ring on VSS, drawn as p+ with li and m1
proc tapring {x1 y1 x2 y2 {w 0.5}} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
            $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 \
            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        rect locali [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        rect metal1 [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        rect viali [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
}

# floorplan and wiring

# Local frame: x > 0 is branch B, y > 0 is stage 1. Branch A and stage 2
# are the same drawing mirrored through sx and sy.
set pitch 33.06
set columns 3
set rowpitch 31.6
set band 62.0
set row0 [expr {$band + 16.0}]
set yswitch 48.0
set ybypass 26.0
set yout 40.5
set yin 35.5
set ygate 54.5
set ytrack(1) 56.5
set ytrack(-1) 54.5
set ringtop 53.0
set ringbottom 21.0
set ringside 70.0

set big {w 5 l 0.35 nf 8 botc 0}
set restore {w 2 l 0.5 nf 1 botc 0}
set clamp {w 0.42 l 2 nf 1 botc 0}

# one rectangular n-well over two devices, so that no notch is left between them
proc wellunion {one two} {
    lassign [feature $one well] a1 b1 c1 d1
    lassign [feature $two well] a2 b2 c2 d2
    rect nwell [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($c1, $c2)}] [expr {max($d1, $d2)}]
}

# pump capacitor array of one branch, 3 by 11 units of 30 um
proc pumparray {tag} {
    global pitch rowpitch row0 band columns
    for {set j 1} {$j <= $columns} {incr j} {
        for {set r 0} {$r < 11} {incr r} {
            set u [place ${tag}_cp${j}_$r cap_mim_m3_1 {w 30 l 30} [expr {$j * $pitch}] [expr {$row0 + $r * $rowpitch}]]
        }
    }
    lassign [dict get $u plate] px1 py1 px2 py2
    lassign [dict get $u m3] mx1 my1 mx2 my2

    # join the bottom plates into one m3 sheet
    rect metal3 [expr {$pitch + $mx1}] [expr {$row0 + $my1}] [expr {$columns * $pitch + $mx2}] [expr {$row0 + 10 * $rowpitch + $my2}]

    # join the top plates down each column and into the bus
    for {set j 1} {$j <= $columns} {incr j} {
        set x [expr {$j * $pitch}]
        for {set r 0} {$r < 10} {incr r} {
            set y [expr {$row0 + $r * $rowpitch}]
            rect metal4 [expr {$x + $px1 + 1}] [expr {$y + $py2 - 0.1}] [expr {$x + $px2 - 1}] [expr {$y + $rowpitch + $py1 + 0.1}]
        }
        rect metal4 [expr {$x + $px1 + 1}] [expr {$band - 0.5}] [expr {$x + $px2 - 1}] [expr {$row0 + $py1 + 0.1}]
    }
    rect metal4 16.5 [expr {$band - 4}] [expr {$columns * $pitch + $px2}] $band

    # carry the clock sheet through the band to the other stage
    rect metal3 [expr {$columns * $pitch + $mx2 - 4}] 0 [expr {$columns * $pitch + $mx2}] [expr {$row0 + $my1}]
}

# one branch of one stage, drawn as branch B
proc branch {tag} {
    global sx sy big restore clamp yswitch yout yin ygate ytrack band ringtop

    place ${tag}_mo pfet_01v8_lvt $big 20 $yswitch
    place ${tag}_mi pfet_01v8_lvt $big 28.5 $yswitch
    place ${tag}_mr pfet_01v8_lvt $restore 36.5 $yswitch
    place ${tag}_mc nfet_g5v0d10v5 $clamp 43 $yswitch
    foreach d {mo mi mr mc} {ringmetal ${tag}_$d}

    # wire the output switch, pump node below and output above, gate from the other node
    lassign [stripspan ${tag}_mo] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    strips ${tag}_mo 0 17.2 22.8 $lo [expr {$mid - 0.2}]
    strips ${tag}_mo 1 17.2 22.8 [expr {$mid + 0.2}] $hi
    set g [gatebar ${tag}_mo 17.2 22.8]
    set plow [expr {($lo + $mid - 0.2) / 2.0}]
    set phigh [expr {($mid + 0.2 + $hi) / 2.0}]
    strap 18.1 [expr {$band - 2}] $plow 2.0 3 [expr {$band - 2}] 2 $ytrack($sx) 2 $plow
    strap 20.3 $g $ytrack([expr {-$sx}]) 0.6 2s $g 2 $ytrack([expr {-$sx}])
    strap 22.0 $phigh $yout 1.6 2 $phigh 2 $yout
    ringdrop ${tag}_mo 19.2 bottom $yout

    # wire the input switch, pump node above and input below
    strips ${tag}_mi 0 25.7 31.3 $lo [expr {$mid - 0.2}]
    strips ${tag}_mi 1 25.7 31.3 [expr {$mid + 0.2}] $hi
    set g [gatebar ${tag}_mi 25.7 31.3]
    strap 26.3 [expr {$band - 2}] $phigh 2.0 3 [expr {$band - 2}] 2 $phigh
    strap 28.3 $g $ygate 0.6 2s $g 2 $ygate
    strap 30.6 $plow $yin 1.6 2 $plow 2 $yin
    ringdrop ${tag}_mi 27.6 bottom $yout

    # wire the restore device, in its own well on the pump node
    lassign [bars ${tag}_mr 34.3 39.9] ylo yhi y
    ringtie ${tag}_mr left $y
    lassign [feature ${tag}_mr gates] a b c d
    set g [gatebar ${tag}_mr [expr {$a - 0.1}] 38.7]
    strap 34.7 [expr {$band - 2}] $y 0.8 3 [expr {$band - 2}] 2s $y
    strap 38.4 $g $yin 0.6 2s $g 2 $yin
    strap 39.6 $y $ygate 0.6 2s $y 2 $ygate

    # wire the gate clamp, a diode from the input in the substrate
    lassign [bars ${tag}_mc 40.5 46.0] ylo yhi y
    lassign [feature ${tag}_mc gates] a b c d
    set g [gatebar ${tag}_mc 40.5 [expr {$c + 0.1}]]
    strap 40.8 $g $yin 0.6 2s $g 2s $y 2 $yin
    strap 45.7 $y $ygate 0.6 2s $y 2 $ygate
    lassign [feature ${tag}_mc ring] a b c d
    rect metal1 42.7 [expr {$d - 0.1}] 43.3 [expr {$ringtop - 0.2}]

    # Aux capacitor, 2 units of 6 um. The gate swing is a ratio of this
    # capacitor to the load on G, so both units keep one shape, one via
    # stack each and the same spacing to their neighbours.
    foreach k {0 1} x {52 61.06} {
        set u [place ${tag}_ca$k cap_mim_m3_1 {w 6 l 6} $x $yswitch]
        lassign [dict get $u plate] px1 py1 px2 py2
        rect metal4 [expr {$x - 1}] [expr {$yswitch + $py2 - 0.1}] [expr {$x + 1}] [expr {$ygate + 0.4}]
        via 3 $x $ygate 1.0 0.5
        via 2 $x $ygate 1.0 0.5
    }
    lassign [dict get $u m3] mx1 my1 mx2 my2
    rect metal3 [expr {52 + $mx1}] [expr {$yswitch - 1}] 66.5 [expr {$yswitch + 1}]

    # Wells and local tracks. The switch well on OUT keeps 3 um to the
    # restore well on the pump node (nwell.2a asks for 1.27 um).
    rect nwell 0 [expr {$yswitch - 3.6}] 32.1 [expr {$yswitch + 3.6}]
    rect metal2 0 [expr {$yout - 2}] 32.5 [expr {$yout + 2}]
    rect metal2 0 [expr {$yin - 2}] 46.0 [expr {$yin + 2}]
    rect metal2 27.8 [expr {$ygate - 0.5}] 62 [expr {$ygate + 0.5}]
}

# bypass of one stage, drawn with the stage unmirrored in x
proc bypass {tag} {
    global ybypass yout yin ringbottom
    place ${tag}_mbp pfet_g5v0d10v5 {w 5 l 0.5 nf 10 botc 0} 0 $ybypass
    place ${tag}_mbu pfet_g5v0d10v5 {w 0.42 l 1 nf 1 botc 0} -8.6 $ybypass
    place ${tag}_mbn nfet_g5v0d10v5 {w 2 l 0.5 nf 1 botc 0} 9 $ybypass
    foreach d {mbp mbu mbn} {ringmetal ${tag}_$d}

    # wire the bypass switch from input to output, gate BG
    lassign [stripspan ${tag}_mbp] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set plow [expr {($lo + $mid - 0.2) / 2.0}]
    set phigh [expr {($mid + 0.2 + $hi) / 2.0}]
    strips ${tag}_mbp 1 -5.2 4.2 [expr {$mid + 0.2}] $hi
    strips ${tag}_mbp 0 -4.2 4.2 $lo [expr {$mid - 0.2}]
    ringtie ${tag}_mbp left $phigh
    set g [gatebar ${tag}_mbp -7.3 7.3]
    strap -3.3 $phigh $yout 1.2 2 $phigh 2 $yout
    strap 3.1 $plow $yin 1.2 2 $plow 2 $yin

    # Merge the two HV wells on the output. Every other well stays at least
    # 2 um away (nwell.8).
    wellunion ${tag}_mbu ${tag}_mbp

    # wire the gate pull-up from the output
    lassign [bars ${tag}_mbu -11.3 -6.7] ylo yhi y
    ringtie ${tag}_mbu left $y
    lassign [feature ${tag}_mbu gates] a b c d
    set gu [gatebar ${tag}_mbu -13.4 [expr {$c + 0.1}]]
    strap -11.0 $y $yout 0.6 2s $y 2 $yout
    strap -7.0 $g $y 0.6 2s $g 2s $y

    # wire the gate pull-down towards the sink
    lassign [bars ${tag}_mbn 6.7 11.6] ylo yhi y
    lassign [feature ${tag}_mbn gates] a b c d
    set gn [gatebar ${tag}_mbn [expr {$a - 0.1}] 13.3]
    strap 7.0 $g $y 0.6 2s $g 2s $y
    set ybyp [expr {$ybypass + 5}]
    strap 13.0 $gn $ybyp 0.6 2s $gn 2 $ybyp
    rect metal2 -13.4 [expr {$ybyp - 0.4}] 13.3 [expr {$ybyp + 0.4}]
    via 2 -9.6 $gu 0.7 0.3
    via 2 -9.6 $ybyp 0.7 0.5
    lassign [feature ${tag}_mbn ring] a b c d
    rect metal1 8.7 [expr {$ringbottom + 0.2}] 9.3 [expr {$b + 0.1}]
    return [list $gu $y]
}

# one level shifter, drawn as shifter B
proc shifter {tag} {
    global band yin
    place ${tag}_p2 pfet_g5v0d10v5 {w 5 l 0.5 nf 4 botc 0} 21 0
    place ${tag}_p1 pfet_g5v0d10v5 {w 4 l 0.5 nf 1 botc 0} 27 0
    place ${tag}_n1 nfet_g5v0d10v5 {w 6 l 0.5 nf 1 botc 0} 35 0
    foreach d {p2 p1 n1} {ringmetal ${tag}_$d}
    wellunion ${tag}_p2 ${tag}_p1

    # take the bootstrap node A from the even strips of P2 down to its capacitor on m4
    lassign [stripspan ${tag}_p2] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set plow [expr {($lo + $mid - 0.2) / 2.0}]
    set phigh [expr {($mid + 0.2 + $hi) / 2.0}]
    strips ${tag}_p2 0 12.6 25.0 $lo [expr {$mid - 0.2}]
    strips ${tag}_p2 1 19.2 22.8 [expr {$mid + 0.2}] $hi
    ringtie ${tag}_p2 left $plow 0.8
    ringtie ${tag}_p2 right $plow 0.8
    via 2 13.2 $plow 1.2 0.8
    via 3 13.2 $plow 1.2 0.8
    rect metal4 12.4 [expr {-$band - 1.5}] 14.0 [expr {$plow + 0.5}]
    set g2 [gatebar ${tag}_p2 17.0 22.8]

    lassign [bars ${tag}_p1 24.5 31.0] ylo yhi y
    rect metal2 24.5 [expr {min($y, $plow) - 0.3}] 25.0 [expr {max($y, $plow) + 0.3}]
    ringtie ${tag}_p1 left $y
    lassign [feature ${tag}_p1 gates] a b c d
    set g1 [gatebar ${tag}_p1 [expr {$a - 0.1}] 29.5]

    lassign [bars ${tag}_n1 32.2 36.5] ylo yhi yn
    ringtie ${tag}_n1 right $yn 0.6
    lassign [feature ${tag}_n1 ring] a b c d
    rect metal1 34.7 -9.2 35.3 [expr {$b + 0.1}]
    lassign [feature ${tag}_n1 gates] a b c d
    set gn [gatebar ${tag}_n1 [expr {$a - 0.1}] 37.8]

    # route AUX above the devices, PD and VDD below
    strap 19.9 $phigh 6.0 0.6 2 $phigh 2 6.0
    strap 29.2 $g1 6.0 0.6 2s $g1 2 6.0
    strap 32.5 $yn 6.0 0.6 2s $yn 2 6.0
    strap 17.3 $g2 -6.0 0.6 2s $g2 2 -6.0
    strap 37.5 $gn -6.0 0.6 2s $gn 2 -6.0
    strap 30.7 $y -7.7 0.6 2s $y 2 -7.7
    rect metal2 19.6 5.6 66.5 6.4
    rect metal2 17.0 -6.4 37.8 -5.6
    rect metal2 30.4 -8.1 40.6 -7.3
    strap 40.1 -7.7 [expr {$yin + 2}] 1.0 2 -7.7 2 $yin
    strap 66.0 -49.0 49.0 1.0 2 6.0

    tapring 15.0 -9.5 42.0 9.5
    rect metal1 15.0 9.2 15.5 21.3
    rect metal1 15.0 -21.3 15.5 -9.2
}

# Bootstrap capacitor, 13 units of 10 um in one column under the band. The
# AUX swing is a ratio of this capacitor to the load on A, so every unit has
# the same shape, its own via stack and the same pitch to its neighbours.
proc bootstrap {tag} {
    global band
    set y0 [expr {$band + 6.0}]
    for {set r 0} {$r < 13} {incr r} {
        set u [place ${tag}_cb$r cap_mim_m3_1 {w 10 l 10} 10 [expr {$y0 + $r * 11.6}]]
    }
    lassign [dict get $u plate] px1 py1 px2 py2
    lassign [dict get $u m3] mx1 my1 mx2 my2
    rect metal3 [expr {10 + $mx1}] [expr {$y0 + $my1}] [expr {10 + $mx2}] [expr {$y0 + 12 * 11.6 + $my2}]
    for {set r 0} {$r < 12} {incr r} {
        set y [expr {$y0 + $r * 11.6}]
        rect metal4 12.4 [expr {$y + $py2 - 0.1}] 14.0 [expr {$y + 11.6 + $py1 + 0.1}]
    }
    rect metal4 12.4 [expr {$band + 1.0}] 14.0 [expr {$y0 + $py1 + 0.1}]
    return [list [expr {10 + ($mx1 + $mx2) / 2.0}] [expr {$y0 + 12 * 11.6}]]
}

# draw the two stages, each as two mirrored branches
foreach stage {1 2} ys {1 -1} {
    set sy $ys
    foreach side {a b} xs {-1 1} {
        set sx $xs
        pumparray s${stage}$side
        branch s${stage}$side
    }
    set sx 1
    set bypassrows($stage) [bypass s$stage]
    tapring [expr {-$ringside}] $ringbottom $ringside $ringtop

    # run the cross-coupled gate tracks, one level for each pump node
    rect metal2 -18.6 [expr {$ytrack(-1) - 0.5}] 20.6 [expr {$ytrack(-1) + 0.5}]
    rect metal2 -20.6 [expr {$ytrack(1) - 0.5}] 18.6 [expr {$ytrack(1) + 0.5}]
    puts "pumpcore: stage $stage drawn"
}

# draw the OUT1 reservoir, 11 units of 30 um above stage 1
set sx 1
set sy 1
for {set r 0} {$r < 11} {incr r} {
    set u [place res$r cap_mim_m3_1 {w 30 l 30} 0 [expr {$row0 + $r * $rowpitch}]]
}
lassign [dict get $u plate] px1 py1 px2 py2
lassign [dict get $u m3] mx1 my1 mx2 my2
rect metal3 $mx1 [expr {$row0 + $my1}] $mx2 [expr {$row0 + 10 * $rowpitch + $my2}]
for {set r 0} {$r < 10} {incr r} {
    set y [expr {$row0 + $r * $rowpitch}]
    rect metal4 [expr {$px1 + 1}] [expr {$y + $py2 - 0.1}] [expr {$px2 - 1}] [expr {$y + $rowpitch + $py1 + 0.1}]
}
rect metal4 [expr {$px1 + 1}] [expr {$band - 0.5}] [expr {$px2 - 1}] [expr {$row0 + $py1 + 0.1}]
rect metal4 $px1 [expr {$band - 4}] $px2 $band

# tie the reservoir bottom plate to the stage 1 tap ring
foreach xs {-1 1} {
    set sx $xs
    rect metal3 12.4 [expr {$ringtop - 0.5}] 15.4 [expr {$row0 + $my1 + 0.5}]
    via 2 13.9 [expr {$ringtop - 0.25}] 2.6 0.3
    via 1 13.9 [expr {$ringtop - 0.25}] 2.6 0.3
}
set sx 1

# draw the shifters and their bootstrap capacitors
foreach side {a b} xs {-1 1} {
    set sx $xs
    set sy 1
    shifter sh$side
    set sy -1
    set bsmark($side) [bootstrap sh$side]
}
puts "pumpcore: reservoir and level shifters drawn"
set sx 1
set sy 1

# place the bias sink for the bypass gate of stage 2
place sink nfet_01v8 {w 0.42 l 8 nf 1 botc 0} 0 13
ringmetal sink
lassign [bars sink -5.8 11.6] ylo yhi y
ringtie sink left $y
lassign [feature sink gates] a b c d
set gsink [gatebar sink -6.5 [expr {$c + 0.1}]]
lassign [feature sink ring] a b c d
rect metal1 -3.3 [expr {$d - 0.1}] -2.7 [expr {$ringbottom + 0.2}]

# route SINK down to the pull-down of stage 2
set ysink2 [expr {-[lindex $bypassrows(2) 1]}]
strap 11.3 $ysink2 $y 0.6 2 $ysink2 2s $y

# route BG2 from stage 2 up to the pull-down of stage 1
set ybg1 [lindex $bypassrows(1) 1]
strap 7.0 [expr {-$ybypass}] 20.0 0.6 2 20.0
rect metal2 6.7 19.6 11.6 20.4
strap 11.3 20.0 $ybg1 0.6 2 20.0 2 $ybg1

# run BYP through both stages
strap -9.6 [expr {-$ybypass - 5.4}] [expr {$ybypass + 5.4}] 0.8

# carry OUT1 from the reservoir through stage 1 to the input of stage 2
strap 0 [expr {$band - 2}] [expr {-$yin}] 3.0 3 [expr {$band - 2}] 2 $yout 2 [expr {-$yin}]

# label the ports on metal
proc pin {name index layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}
pin VDD 1 metal2 -44 $yin
pin VSS 2 metal1 0 [expr {$ringtop - 0.12}]
pin CKA 3 metal3 [expr {-$columns * $pitch - 13.93}] 0
pin CKB 4 metal3 [expr {$columns * $pitch + 13.93}] 0
pin BSA 5 metal3 [expr {-[lindex $bsmark(a) 0]}] [expr {-[lindex $bsmark(a) 1]}]
pin BSB 6 metal3 [lindex $bsmark(b) 0] [expr {-[lindex $bsmark(b) 1]}]
pin PDA 7 metal2 -30 -6.0
pin PDB 8 metal2 30 -6.0
pin BYP 9 metal3 -9.6 0
pin NBIAS 10 metal2 -6.2 $gsink
pin VOUT 11 metal2 -20 [expr {-$yout}]

select top cell
save pumpcore
gds write pumpcore.gds
puts "pumpcore: wrote pumpcore.gds"
quit -noprompt
