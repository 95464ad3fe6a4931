# quad and quadin: the MOS resistor quads (cells/quad.sch, cells/quadin.cir), drawn by
# layout/draw.tcl. Each is a 2 x 2 common centroid: the G1 pair (M1, M2) on one diagonal and the
# cross-coupled G2 pair (M3, M4) on the other, so a linear gradient moves G1 and G2 alike and
# cancels in P - N. A dummy of the same size closes each end of both rows; its gate, source and
# drain sit on VSS. Each device, dummies too, carries its own guard ring, and a substrate ring
# on VSS closes around the quad.
proc quad_cell {cell w} {
    load $cell -silent
    set rows [list \
        [list [list m XDUM1 n $w 4 1 VSS VSS VSS VSS] [list m XM4 n $w 4 1 AN G2 P VSS] \
              [list m XM2 n $w 4 1 AN G1 N VSS] [list m XDUM2 n $w 4 1 VSS VSS VSS VSS]] \
        [list [list m XDUM3 n $w 4 1 VSS VSS VSS VSS] [list m XM1 n $w 4 1 AP G1 P VSS] \
              [list m XM3 n $w 4 1 AP G2 N VSS] [list m XDUM4 n $w 4 1 VSS VSS VSS VSS]]]
    lassign [block $rows {AP AN P N G1 G2 VSS}] width height pins
    # a substrate ring around the whole quad, tied to the first row's VSS track
    box -2.0um -1.0um [g [expr {$width + 1.0}]]um [g [expr {$height + 1.0}]]um
    sky130::guard_ring_draw psc psd
    vli2 -2.0 0.8
    v23 -2.0 0.8
    r m3 -2.2 0.6 0.0 1.0
    return [list $width $height $pins]
}
# W/L 2/4 for R3 and R4; R1 at 9/8 of that width (see the quadin cell)
set size_quad [quad_cell quad 2]
set size_quadin [quad_cell quadin 2.25]
