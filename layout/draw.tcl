# Drawing procedures shared by the core's block scripts.
#
# Every block is drawn the same way, so that it reads in one sitting:
# - Rows of devices. Each MOS finger and each resistor segment is one instance from the kit's
#   device generator, with its own guard ring, so every body is tied where it sits and no two
#   devices share a diffusion edge that LVS would have to untangle.
# - Above each row a channel of metal3 tracks takes the drains and gates; below it a channel
#   takes the sources and the bodies. A terminal reaches its net's track by one straight metal2
#   column, and every net of the block then has one metal4 column at the block's right side that
#   joins its tracks in all channels. The metal4 columns are the block's pins.
# - Coordinates are in um on the 5 nm grid; every wire is a straight rectangle.

set GRID 0.005
proc g {v} { return [expr {round($v / $::GRID) * $::GRID}] }
proc r {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc i2u {v} { return [expr {$v * $::GRID}] }

# the ports of subcircuit NAME in a SPICE file, in their order
proc subckt_ports {file name} {
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "no .subckt $name in $file"
    }
    return [regexp -all -inline {\S+} $ports]
}

# via stacks, centred on x y
proc v12 {x y} {
    r m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
proc v23 {x y} {
    r m2 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc v34 {x y} {
    # 0.5 um of metal3 a side meets its least area where the pad stands alone
    r m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# li guard ring to metal2
proc vli2 {x y} {
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    v12 $x $y
}

# Wire widths and pitches
set TRACK_W 0.4   ;# metal3 track
set TRACK_P 1.2   ;# track pitch, room for a via pad on each side
set COL_W   0.2   ;# metal2 column from a terminal
set PIN_W   0.4   ;# metal4 pin column
set PIN_P   1.2
set GAP     1.7   ;# between instances: nwells of different nets stay 1.27 um apart

set KIT sky130::sky130_fd_pr__
array set DEVICE {n nfet_01v8_lvt p pfet_01v8_lvt n18 nfet_01v8 p18 pfet_01v8}
# gate to poly-contact centre in the generator's rules
array set GATE_TO_PC {n 0.275 p 0.32 n18 0.275 p18 0.32}

# Places a generated instance with its bounding box's lower-left corner at x y; returns the box.
proc place {name x y} {
    select cell $name
    move to [g $x]um [g $y]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [i2u $x1] [i2u $y1] [i2u $x2] [i2u $y2]]
}

# One MOS finger of width w and length l with its lower-left corner at x y. Returns the ends of
# its columns: {x y net} up for drain and gate, down for source and body, and its right edge.
proc finger {name type w l x y d gnet s b} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell $::KIT$::DEVICE($type) $name w $w l $l nf 1 m 1 guard 1 \
        topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100
    lassign [place $name $x $y] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set xd [expr {$cx - $l / 2.0 - 0.145}]
    set xs [expr {$cx + $l / 2.0 + 0.145}]
    set yg [expr {$cy + $w / 2.0 + $::GATE_TO_PC($type)}]
    # drain via at the top of its stripe, source via at the bottom of its own
    set yd [expr {$cy + $w / 2.0 - 0.16}]
    set ys [expr {$cy - $w / 2.0 + 0.16}]
    v12 $xd $yd
    v12 $xs $ys
    # the gate contact is carried over the source, where the gate column has room
    r m1 [expr {$cx - 0.1}] [expr {$yg - 0.115}] [expr {$xs + 0.13}] [expr {$yg + 0.115}]
    v12 $xs [expr {$yg + 0.04}]
    # the unused bottom gate contact gets the least metal1 area
    set ygb [expr {$cy - $w / 2.0 - $::GATE_TO_PC($type)}]
    r m1 [expr {$cx - 0.2}] [expr {$ygb - 0.115}] [expr {$cx + 0.2}] [expr {$ygb + 0.115}]
    # body: the guard ring's left side
    set xb [expr {$x1 + 0.265}]
    vli2 $xb $cy
    return [list [list $xd $yd $d] [list $xs [expr {$yg + 0.04}] $gnet] \
                 [list $xs $ys $s] [list $xb $cy $b] $x2 $y2]
}

# One segment of high-resistance poly, 0.35 um wide, with its lower-left corner at x y.
# Returns its top and bottom terminal points, its ring tie and its bounding box.
proc segment {name l x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell ${::KIT}res_high_po_0p35 $name w 0.35 l $l nx 1 guard 1
    lassign [place $name $x $y] x1 y1 x2 y2
    set xt [expr {$x1 + 1.005}]
    set ytop [expr {$y2 - 1.2}]
    set ybot [expr {$y1 + 1.2}]
    v12 $xt $ytop
    v12 $xt $ybot
    set cy [expr {($y1 + $y2) / 2.0}]
    set xb [expr {$x1 + 0.265}]
    vli2 $xb $cy
    return [list $xt $ytop $ybot $xb $cy $x2 $y2]
}

# A MIM capacitor of ny units of w x l in one column, tops and bottoms joined by the generator,
# lower-left corner at x y. Both plates leave upwards in metal4: the top plate's stub at the middle
# of the column, the bottom plate's at its right edge; both columns start 1 um inside the
# unit's top edge, on the plate and on the bottom plate's via strip. Returns {xtop xbot ytop x2}.
proc mim {name w l ny x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell ${::KIT}cap_mim_m3_1 $name w $w l $l nx 1 ny $ny tconnect 1 bconnect 1
    lassign [place $name $x $y] x1 y1 x2 y2
    return [list [expr {$x1 + $w / 2.0 + 0.2}] [expr {$x2 - 0.26}] $y2 $x2]
}

# A block: rows of entries, drawn bottom-up in the current edit cell.
#   {m NAME TYPE W L NF D G S B}  a MOS of NF fingers of W/NF each, side by side
#   {r NAME L K A B}              a resistor of K equal segments in series, side by side; A and B
#                                 are its ends (K even: both ends on the upper channel)
#   {c NAME W L NY TOP BOT}       a MIM capacitor of NY units of W x L; both plates leave upwards
# pins lists the block's nets in the order of their pin columns. Returns the block's width and
# height and each pin column's x.
proc block {rows pins} {
    global TRACK_W TRACK_P COL_W PIN_W PIN_P GAP
    set y 0.0
    set xmax 0.0
    # tracks: net -> the y of each of its tracks; reach: track y -> the x of each column on it
    array set tracks {}
    foreach row $rows {
        # nets of each channel in the order they first appear
        set unets {}; set lnets {}
        foreach e $row {
            switch [lindex $e 0] {
                m { lassign $e - - - - - - d gn s b
                    foreach n [list $d $gn] { if {$n ni $unets} { lappend unets $n } }
                    foreach n [list $s $b] { if {$n ni $lnets} { lappend lnets $n } } }
                r { lassign $e - - - k a bb
                    if {$k % 2 == 0} {
                        foreach n [list $a $bb] { if {$n ni $unets} { lappend unets $n } }
                    } else {
                        if {$a ni $unets} { lappend unets $a }
                        if {$bb ni $lnets} { lappend lnets $bb }
                    }
                    if {"VSS" ni $lnets} { lappend lnets VSS } }
                c { lassign $e - - - - - t bt
                    foreach n [list $t $bt] { if {$n ni $unets} { lappend unets $n } } }
            }
        }
        # lower channel
        set ly {}
        foreach n $lnets {
            set ty [expr {$y + 0.8 + [llength $ly] * $TRACK_P}]
            lappend ly $ty
            lappend tracks($n) $ty
            set lower($n) $ty
        }
        set y0 [expr {$y + 0.8 + [llength $lnets] * $TRACK_P + 0.6}]
        # devices
        set x 0.0
        set ytop $y0
        set ucols {}; set dcols {}; set mcols {}
        foreach e $row {
            switch [lindex $e 0] {
                m {
                    lassign $e - name type w l nf d gn s b
                    if {[llength $e] > 10} { error "$name: draw a device of several units through alt" }
                    set wf [expr {double($w) / $nf}]
                    for {set i 1} {$i <= $nf} {incr i} {
                        set res [finger ${name}_$i $type $wf $l $x $y0 $d $gn $s $b]
                        lassign $res pd pg ps pb x2 y2
                        lappend ucols $pd $pg
                        lappend dcols $ps $pb
                        set x [expr {$x2 + $GAP}]
                        if {$y2 > $ytop} { set ytop $y2 }
                    }
                }
                r {
                    lassign $e - name l k a bb
                    set ls [expr {double($l) / $k}]
                    set prev {}
                    for {set i 1} {$i <= $k} {incr i} {
                        lassign [segment ${name}_$i $ls $x $y0] xt yt yb xb cyb x2 y2
                        lappend dcols [list $xb $cyb VSS]
                        # series joins alternate bottom and top, in metal1 across the rings
                        if {$prev ne {}} {
                            lassign $prev pxt pyt pyb
                            set yj [expr {$i % 2 == 0 ? $pyb : $pyt}]
                            r m1 [expr {$pxt - 0.13}] [expr {$yj - 0.16}] [expr {$xt + 0.13}] [expr {$yj + 0.16}]
                        }
                        if {$i == 1} { lappend ucols [list $xt $yt $a] }
                        if {$i == $k} {
                            if {$k % 2 == 0} { lappend ucols [list $xt $yt $bb] } else { lappend dcols [list $xt $yb $bb] }
                        }
                        set prev [list $xt $yt $yb]
                        set x [expr {$x2 + $GAP}]
                        if {$y2 > $ytop} { set ytop $y2 }
                    }
                }
                c {
                    lassign $e - name w l ny t bt
                    lassign [mim $name $w $l $ny $x $y0] xt xb yt x2
                    lappend mcols [list $xt $yt $t] [list $xb $yt $bt]
                    set x [expr {$x2 + $GAP}]
                    if {$yt > $ytop} { set ytop $yt }
                }
            }
        }
        if {$x > $xmax} { set xmax $x }
        # upper channel
        set ubase [expr {$ytop + 0.8}]
        set i 0
        foreach n $unets {
            set upper($n) [expr {$ubase + $i * $TRACK_P}]
            lappend tracks($n) $upper($n)
            incr i
        }
        # columns: straight metal2 from each terminal to its net's track
        foreach c $ucols {
            lassign $c cx cy n
            r m2 [expr {$cx - $COL_W/2}] $cy [expr {$cx + $COL_W/2}] $upper($n)
            v23 $cx $upper($n)
            lappend reach($upper($n)) $cx
        }
        # capacitor plates stay in metal4 up to their tracks
        foreach c $mcols {
            lassign $c cx cy n
            r m4 [expr {$cx - 0.26}] [expr {$cy - 1.0}] [expr {$cx + 0.26}] $upper($n)
            v34 $cx $upper($n)
            lappend reach($upper($n)) $cx
        }
        foreach c $dcols {
            lassign $c cx cy n
            r m2 [expr {$cx - $COL_W/2}] $lower($n) [expr {$cx + $COL_W/2}] $cy
            v23 $cx $lower($n)
            lappend reach($lower($n)) $cx
        }
        set y [expr {$ubase + [llength $unets] * $TRACK_P + 0.4}]
        array unset upper; array unset lower
    }
    # pin columns in metal4 at the right, one a net, from the block's lower edge (where the core's
    # channel meets it) to the net's highest track
    set xc [expr {$xmax + 1.0}]
    set i 0
    foreach n $pins {
        set px [expr {$xc + $i * $PIN_P}]
        set top 1.0
        if {[info exists tracks($n)]} {
            foreach ty $tracks($n) {
                v34 $px $ty
                if {$ty > $top} { set top $ty }
            }
        }
        r m4 [expr {$px - $PIN_W/2}] 0 [expr {$px + $PIN_W/2}] [expr {$top + 0.25}]
        set pinx($n) $px
        incr i
    }
    # each track runs from its leftmost column to its net's pin column
    foreach n [array names tracks] {
        if {![info exists pinx($n)]} { error "net $n has no pin column" }
        foreach ty $tracks($n) {
            set xl [expr {[tcl::mathfunc::min {*}$reach($ty)] - 0.3}]
            r m3 $xl [expr {$ty - $TRACK_W/2}] [expr {$pinx($n) + 0.25}] [expr {$ty + $TRACK_W/2}]
        }
    }
    # pin labels at the lower end of each column
    foreach n $pins {
        box [g [expr {$pinx($n) - 0.2}]]um 0um [g [expr {$pinx($n) + 0.2}]]um 0.4um
        label $n FreeSans 0.2 0 0 0 c metal4
    }
    return [list [expr {$xc + [llength $pins] * $PIN_P}] $y [array get pinx]]
}

# Fingers of several MOS entries in turn (A1 B1 A2 B2 ...), for interdigitated pairs and mirrors.
# Each entry is {m NAME TYPE W L NF D G S B ?MULT?}; every finger keeps W/NF of its own entry.
# An entry of MULT parallel units (mult in the schematic) is drawn as units NAME1, NAME2, ...,
# each of NF fingers, taking turns with the units of the other entries.
proc alt {args} {
    set out {}
    set most 0
    set units 1
    foreach e $args {
        if {[lindex $e 5] > $most} { set most [lindex $e 5] }
        if {[llength $e] > 10 && [lindex $e 10] > $units} { set units [lindex $e 10] }
    }
    for {set i 1} {$i <= $most} {incr i} {
        for {set u 1} {$u <= $units} {incr u} {
            foreach e $args {
                lassign $e kind name type w l nf d gn s b mult
                if {$mult eq ""} {
                    if {$u > 1} { continue }
                    set unit $name
                } else {
                    if {$u > $mult} { continue }
                    set unit $name$u
                }
                if {$i <= $nf} {
                    lappend out [list m ${unit}_$i $type [expr {double($w) / $nf}] $l 1 $d $gn $s $b]
                }
            }
        }
    }
    return $out
}
