# The Roscoa oscillator core (spice/core.spice), drawn in Magic from the kit's device generators.
# make layout runs it in batch: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# and it writes build/layout/core.gds.
#
# Floorplan: two bands of blocks either side of one horizontal channel of metal3 tracks, one track
# a net of the core. The all-pass COA (COA1) and its quads R1 and R3 stand above the channel; the
# integrating COA (COA2), its quad R4 and the offset servo stand below it, drawn upside down, so
# COA1 and COA2 are mirror images about the channel's axis. Each block's metal4 pin columns run
# straight into the channel and drop onto their nets' tracks.
set LAYOUT [file dirname [file normalize [info script]]]
set OUT [file join [file dirname $LAYOUT] build layout]
file mkdir $OUT
drc off
snap internal
source [file join $LAYOUT draw.tcl]

# BLOCKS
# One DOCCII, drawn once and placed six times
source [file join $LAYOUT doccii.tcl]
set pins(doccii) [lindex $size 2]
source [file join $LAYOUT cmfb.tcl]
set pins(cmfb) [lindex $size 2]
source [file join $LAYOUT quad.tcl]
set pins(quad) [lindex $size_quad 2]
set pins(quadin) [lindex $size_quadin 2]
source [file join $LAYOUT servo.tcl]
set pins(servo) [lindex $size 2]

# The COA's own parts beside its three conveyors and its cmfb (spice/coa.spice): the trim
# capacitor (6 pF as four 27 um units in one column) with its series resistor (four segments),
# its reset switch, the output conveyor's degeneration resistor and the gain node's compensation.
load coa_parts -silent
set size [block {
    {
        {m XMRT n18 0.42 0.15 1 TRIM RST YB VSS}
        {r XRD 12 1 X3 X3R} {r XRZ 5 1 G GZ}
        {c XCC 23 23 1 GZ VSS}
        {r XRT 108 4 TRIM TRIMC}
        {c XCT 27 27 4 TRIMC YB}
    }
} {VSS TRIM YB RST X3 X3R G GZ TRIMC}]
set pins(coa_parts) [lindex $size 2]

# The core's own parts: the balanced hold and its inverter, the phase-lead resistors, the kick
# capacitor and its twin, and the six integrating capacitors. Each of those is one column of
# 10 um units (1.67 pF in 8, C2a in 9, so C2a/C2b is 9/8 in area and in edge alike); each P
# column stands beside its N twin, and a dummy column of 9 units closes each end of the array.
load core_parts -silent
set u 10.0
set size [block [list \
    {
        {m XMHP p18 0.42 0.15 1 HB KICK VDD VDD} {m XMHN n18 0.42 0.15 1 HB KICK VSS VSS}
        {m XMS1 n18 0.84 0.5 1 V1P HB V1N VSS} {m XMS2 n18 0.84 0.5 1 V2P HB V2N VSS}
        {r XRZ4P 12 1 P2 P2Z} {r XRZ4N 12 1 N2 N2Z}
        {c XCKP 5.5 5.5 1 KICK P1} {c XCKN 5.5 5.5 1 VSS N1}
    } \
    [list \
        [list c XCD1 $u $u 9 VSS VSS] \
        [list c XC2AP $u $u 9 V2P P1] [list c XC2AN $u $u 9 V2N N1] \
        [list c XC2BP $u $u 8 V1N P1] [list c XC2BN $u $u 8 V1P N1] \
        [list c XC4P $u $u 8 V2N P2Z] [list c XC4N $u $u 8 V2P N2Z] \
        [list c XCD2 $u $u 9 VSS VSS]]] \
    {VDD VSS KICK HB V1P V1N V2P V2N P1 N1 P2 N2 P2Z N2Z}]
set pins(core_parts) [lindex $size 2]

# PLACEMENT
# instance, cell, band (a above the channel, b below it, upside down) and its pins' nets; the
# input conveyors' XREF outputs drive only their own sinks inside the cell and leave no pin
set placed {
    XD1 doccii a {VDD VDD VSS VSS Y C1_YB X P1 ZP VDD ZN C1_G YREF C1_YB IB IBD1}
    XD2 doccii a {VDD VDD VSS VSS Y TRIM1 X N1 ZP C1_G ZN VDD YREF C1_YB IB IBD2}
    XD3 doccii a {VDD VDD VSS VSS Y C1_G X C1_X3 ZP V1P ZN V1N XREF C1_X3R YREF C1_YB IB IBD3}
    XCM1 cmfb a {VDD VDD VSS VSS OP V1P ON V1N VCM VCM YB C1_YB REF C1_REF IB IBC1}
    XP1 coa_parts a {VSS VSS TRIM TRIM1 YB C1_YB RST RST X3 C1_X3 X3R C1_X3R G C1_G GZ C1_GZ}
    XR1 quadin a {AP V2N AN V2P P P1 N N1 G1 VC1 G2 VC2 VSS VSS}
    XR3 quad a {AP V1N AN V1P P P1 N N1 G1 VC1 G2 VC2 VSS VSS}
    XCP core_parts a {VDD VDD VSS VSS KICK KICK HB HB V1P V1P V1N V1N V2P V2P V2N V2N P1 P1 N1 N1
        P2 P2 N2 N2 P2Z P2Z N2Z N2Z}
    XD4 doccii b {VDD VDD VSS VSS Y C2_YB X P2 ZP VDD ZN C2_G YREF C2_YB IB IBD4}
    XD5 doccii b {VDD VDD VSS VSS Y TRIM2 X N2 ZP C2_G ZN VDD YREF C2_YB IB IBD5}
    XD6 doccii b {VDD VDD VSS VSS Y C2_G X C2_X3 ZP V2P ZN V2N XREF C2_X3R YREF C2_YB IB IBD6}
    XCM2 cmfb b {VDD VDD VSS VSS OP V2P ON V2N VCM VCM YB C2_YB REF C2_REF IB IBC2}
    XP2 coa_parts b {VSS VSS TRIM TRIM2 YB C2_YB RST RST X3 C2_X3 X3R C2_X3R G C2_G GZ C2_GZ}
    XR4 quad b {AP V1P AN V1N P P2 N N2 G1 VC1 G2 VG4 VSS VSS}
    XSV servo b {VDD VDD VSS VSS V1P V1P V1N V1N V2P V2P V2N V2N TRIM1 TRIM1 TRIM2 TRIM2 ENDLY KICK
        IB IBS}
}
# the channel's tracks, bottom-up, 2 um apart. Each signal of the oscillator (the outputs V1 and
# V2, the virtual grounds P1 N1 P2 N2 and the lead nodes) lies between a VSS and a VDD track, and
# its twin lies between the same two, so both halves see the same neighbours; the supplies take a
# track at each such place.
set ports [subckt_ports [file join [file dirname $LAYOUT] spice core.spice] core]
set nets {VSS V1P VDD V1N VSS V2P VDD V2N VSS P1 VDD N1 VSS P2 VDD N2 VSS P2Z VDD N2Z VSS
    TRIM1 VDD TRIM2 VSS C1_G VDD C2_G VSS VCM VC1 VC2 VG4 IBD1 IBD2 IBD3 IBD4 IBD5 IBD6 IBC1
    IBC2 IBS C1_YB RST C2_YB KICK HB C1_X3 C1_X3R C1_REF C1_GZ C2_X3 C2_X3R C2_REF C2_GZ}
# the twins whose tracks run the same length
set twins {{V1P V1N} {V2P V2N} {P1 N1} {P2 N2} {P2Z N2Z} {TRIM1 TRIM2} {C1_G C2_G}}
set CHAN_P 2.0
set chan_h [expr {[llength $nets] * $CHAN_P + 1.6}]
# the y of every track of a net
proc track_ys {net} {
    set ys {}
    set i 0
    foreach n $::nets {
        if {$n eq $net} { lappend ys [expr {1.0 + $i * $::CHAN_P}] }
        incr i
    }
    return $ys
}

load core -silent
set xa 0.0; set xb 0.0
foreach {inst cell band map} $placed {
    box 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    if {$band eq "b"} { upsidedown }
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set w [expr {[i2u $x2] - [i2u $x1]}]
    set h [expr {[i2u $y2] - [i2u $y1]}]
    # the cell's own origin lies at its left pin-column reference x = 0
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    load core
    set ox [i2u $cx1]
    # the pin columns start at the cell's y = 0, which a ring around the cell keeps off its edge
    set d [expr {-[i2u $cy1]}]
    if {$band eq "a"} {
        set x $xa; set y [expr {$chan_h + 2.0}]
        set xa [expr {$xa + $w + 6.0}]
        set edge [expr {$y + $d}]
    } else {
        set x $xb; set y [expr {-2.0 - $h}]
        set xb [expr {$xb + $w + 6.0}]
        set edge [expr {-2.0 - $d}]
    }
    select cell $inst
    move to [g $x]um [g $y]um
    select clear
    # pin columns to the channel
    array set px $pins($cell)
    foreach {pin net} $map {
        if {[lsearch $nets $net] < 0} { error "$inst: net $net has no track" }
        set cx [expr {$x + $px($pin) - $ox}]
        lappend cols($net) $cx
        set tys [track_ys $net]
        if {$band eq "a"} {
            # down to the net's lowest track, dropping onto each of its tracks
            set ty [lindex $tys 0]
            r m4 [expr {$cx - 0.2}] [expr {$ty - 0.2}] [expr {$cx + 0.2}] [expr {$edge + 0.5}]
            foreach t $tys { v34 $cx $t }
        } else {
            set ty [lindex $tys end]
            # the lower band's columns cross the channel in metal2, so they never meet the upper
            # band's metal4 columns
            set yv [expr {$edge + 1.0}]
            r m4 [expr {$cx - 0.2}] [expr {$edge - 0.5}] [expr {$cx + 0.2}] [expr {$yv + 0.2}]
            v34 $cx $yv
            v23 $cx $yv
            r m2 [expr {$cx - 0.1}] $yv [expr {$cx + 0.1}] $ty
            foreach t $tys { v23 $cx $t }
        }
    }
    array unset px
}
# tracks from the first to the last column of each net; the ports' tracks reach the left edge,
# where they are labelled
foreach net [lsort -unique $nets] {
    set xs [lsort -real $cols($net)]
    set xl [expr {[lindex $xs 0] - 0.3}]
    set xr [expr {[lindex $xs end] + 0.3}]
    foreach pair $twins {
        if {$net in $pair} {
            set both [lsort -real [concat $cols([lindex $pair 0]) $cols([lindex $pair 1])]]
            set xl [expr {[lindex $both 0] - 0.3}]
            set xr [expr {[lindex $both end] + 0.3}]
        }
    }
    if {$net in $ports} { set xl -4.0 }
    foreach ty [track_ys $net] {
        r m3 $xl [expr {$ty - 0.2}] $xr [expr {$ty + 0.2}]
    }
    set ty [lindex [track_ys $net] 0]
    box [g $xl]um [g [expr {$ty - 0.2}]]um [g [expr {$xl + 0.4}]]um [g [expr {$ty + 0.2}]]um
    label $net FreeSans 0.2 0 0 0 c metal3
    if {$net in $ports} { port make }
}
select top cell
puts "core: [box width] x [box height] internal units"
gds write [file join $OUT core.gds]
quit -noprompt
