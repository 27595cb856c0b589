# =============================================================================
# boost_core.tcl  drawing of the boosters and row 0 switch
# =============================================================================

# -----------------------------------------------------------------------------
# Devices, row A (WL booster and row 0 switch) and row B (CPL booster)
# -----------------------------------------------------------------------------
# name  model  W  drain  gate  source  body, in the order of the netlists
set devices(a) {
    {xwl_MPH1   pfet_01v8     1     xwl_RH         BOOST_WL       VDDH           VDDH}
    {xwl_MNH1   nfet_01v8_lvt 0.6   xwl_RH         BOOST_WL       VSS            VSS}
    {xwl_MPH2   pfet_01v8     2     xwl_KH         xwl_RH         VDDH           VDDH}
    {xwl_MNH2   nfet_01v8_lvt 1     xwl_KH         xwl_RH         VSS            VSS}
    {xwl_MPH3   pfet_01v8     0.8   xwl_KDB        xwl_KH         VDDH           VDDH}
    {xwl_MNH3   nfet_01v8_lvt 0.42  xwl_KDB        xwl_KH         VSS            VSS}
    {xwl_MPH4   pfet_01v8     3     xwl_KD         xwl_KDB        VDDH           VDDH}
    {xwl_MNH4   nfet_01v8_lvt 1.5   xwl_KD         xwl_KDB        VSS            VSS}
    {xwl_MPN    pfet_01v8     1     xwl_NB         BOOST_WL       VDD            VDD}
    {xwl_MNN    nfet_01v8_lvt 0.5   xwl_NB         BOOST_WL       VSS            VSS}
    {xwl_MFK    nfet_01v8_lvt 8     VDD            xwl_KD         xwl_BOT        VSS}
    {xwl_MPK    pfet_01v8     120   xwl_BOT        xwl_KG         VDD            VDD}
    {xwl_MKG1   nfet_01v8_lvt 3     xwl_KG         xwl_KD         VSS            VSS}
    {xwl_MKG2   nfet_01v8_lvt 1     VDD            xwl_RH         xwl_KG         VSS}
    {xwl_MKG3   pfet_01v8     1     xwl_KG         BOOST_WL       VDD            VDD}
    {xwl_MNR    nfet_01v8_lvt 1.5   xwl_BOT        xwl_RH         VSS            VSS}
    {xwl_MNK    nfet_01v8_lvt 0.5   xwl_BOT        xwl_NB         VSS            VSS}
    {xwl_MPRE   pfet_01v8     40    VPPWL          xwl_PG         VDD            VPPWL}
    {xwl_MPG1   pfet_01v8     4     xwl_PG         xwl_KG         VPPWL          VPPWL}
    {xwl_MPG2   nfet_01v8_lvt 3     VDD            xwl_KH         xwl_PGS        VSS}
    {xwl_MPG5   nfet_01v8_lvt 3     xwl_PGS        xwl_KDB        xwl_PG         VSS}
    {xwl_MPG3   nfet_01v8_lvt 2     xwl_PG         xwl_XH         VSS            VSS}
    {xwl_MPG4   nfet_01v8_lvt 0.5   xwl_PG         xwl_NB         VSS            VSS}
    {xwl_MPD1   pfet_01v8     0.6   xwl_DBH        xwl_KH         VDDH           VDDH}
    {xwl_MND2   nfet_01v8_lvt 3     xwl_DBH        xwl_BOT        xwl_DS         VSS}
    {xwl_MND1   nfet_01v8_lvt 2     xwl_DS         xwl_KH         VSS            VSS}
    {xwl_MPD3   pfet_01v8     0.42  xwl_DH         xwl_DBH        VDDH           VDDH}
    {xwl_MND3   nfet_01v8_lvt 0.42  xwl_DH         xwl_DBH        VSS            VSS}
    {xwl_MPX1   pfet_01v8     1     xwl_XS         xwl_KH         VDDH           VDDH}
    {xwl_MPX2   pfet_01v8     1     xwl_XH         xwl_BOT        xwl_XS         VDDH}
    {xwl_MNX1   nfet_01v8_lvt 3     xwl_XH         xwl_BOT        VSS            VSS}
    {xwl_MNX2   nfet_01v8_lvt 0.5   xwl_XH         xwl_KH         VSS            VSS}
    {xwl_MUB1   nfet_01v8_lvt 1     xwl_UB         xwl_DH         VSS            VSS}
    {xwl_MUB2   nfet_01v8_lvt 0.42  VDD            xwl_RH         xwl_UB         VSS}
    {xwl_MUB3   pfet_01v8     0.5   xwl_UB         BOOST_WL       VDD            VDD}
    {xwl_MU1    pfet_01v8     16    WLUP           xwl_UB         VDD            VDD}
    {xwl_MU1F   nfet_01v8_lvt 1.5   VDD            xwl_DH         WLUP           VSS}
    {xwl_MU2    nfet_01v8_lvt 0.6   WLUP           xwl_XH         VSS            VSS}
    {xwl_MU3    nfet_01v8_lvt 0.5   WLUP           xwl_NB         VSS            VSS}
    {xrow0_MN1    nfet_01v8_lvt 1     xrow0_CGB      CPLSEL         xrow0_CS       VSS}
    {xrow0_MN2    nfet_01v8_lvt 1     xrow0_CS       SEL0           VSS            VSS}
    {xrow0_MP1    pfet_01v8     4     xrow0_CGB      SEL0           VPPCPL         VPPCPL}
    {xrow0_MP2    pfet_01v8     0.42  xrow0_CGB      CPLSEL         VPPCPL         VPPCPL}
    {xrow0_MP3    pfet_01v8     1     xrow0_CG       xrow0_CGB      VPPCPL         VPPCPL}
    {xrow0_MN3    nfet_01v8_lvt 1     xrow0_CG       xrow0_CGB      VSS            VSS}
    {xrow0_MN4    nfet_01v8_lvt 1     VPPCPL         SEL0           xrow0_CF       VSS}
    {xrow0_MN5    nfet_01v8_lvt 1     xrow0_CF       CPLSEL         xrow0_CG       VSS}
    {xrow0_MC1    pfet_01v8     2     CPL0           xrow0_CGB      VPPCPL         VPPCPL}
    {xrow0_MC2    pfet_01v8     1     CPL0           xrow0_CG       VDD            VPPCPL}
    {xrow0_MN6    nfet_01v8_lvt 1     xrow0_WGB      WLEN           xrow0_WS       VSS}
    {xrow0_MN7    nfet_01v8_lvt 1     xrow0_WS       SEL0           VSS            VSS}
    {xrow0_MP6    pfet_01v8     6     xrow0_WGB      SEL0           VPPWL          VPPWL}
    {xrow0_MP7    pfet_01v8     0.42  xrow0_WGB      WLEN           VPPWL          VPPWL}
    {xrow0_MW1    pfet_01v8     3     WL0            xrow0_WGB      VPPWL          VPPWL}
    {xrow0_MW2    nfet_01v8_lvt 1     WL0            xrow0_WGB      VSS            VSS}
    {xrow0_MO1    pfet_01v8     1     xrow0_WOFF     WLEN           SEL0           SEL0}
    {xrow0_MO2    nfet_01v8_lvt 0.6   xrow0_WOFF     WLEN           VSS            VSS}
    {xrow0_MO3    nfet_01v8_lvt 0.5   xrow0_WOFF     xrow0_WGB      SEL0           VSS}
    {xrow0_MF     nfet_01v8_lvt 1     VDD            xrow0_WOFF     xrow0_WGB      VSS}
    {xrow0_MW3    nfet_01v8_lvt 1     WL0            xrow0_WOFF     VSS            VSS}
}
set devices(b) {
    {xcpl_MPH1   pfet_01v8     1     xcpl_RH        BOOST_CPL      VDDH           VDDH}
    {xcpl_MNH1   nfet_01v8_lvt 0.6   xcpl_RH        BOOST_CPL      VSS            VSS}
    {xcpl_MPH2   pfet_01v8     2     xcpl_KH        xcpl_RH        VDDH           VDDH}
    {xcpl_MNH2   nfet_01v8_lvt 1     xcpl_KH        xcpl_RH        VSS            VSS}
    {xcpl_MRP0   pfet_01v8     0.6   xcpl_EB        CPLSEL         VDDH           VDDH}
    {xcpl_MRPK   pfet_01v8     0.6   xcpl_EB        xcpl_KH        VDDH           VDDH}
    {xcpl_MRN1   nfet_01v8_lvt 0.42  xcpl_EB        CPLSEL         xcpl_CSR       VSS}
    {xcpl_MRN2   nfet_01v8_lvt 0.42  xcpl_CSR       BOOST_CPL      VSS            VSS}
    {xcpl_MRC1   pfet_01v8     0.84  VPPCPL         xcpl_EB        VPPCPL         VPPCPL}
    {xcpl_MRC3   pfet_01v8     0.42  VPPCPL         xcpl_EB        VPPCPL         VPPCPL}
    {xcpl_MRC4   nfet_01v8_lvt 0.42  VSS            xcpl_EB        VSS            VSS}
    {xcpl_MPE3   pfet_01v8     0.42  xcpl_EA        xcpl_EB        VDDH           VDDH}
    {xcpl_MNE3   nfet_01v8_lvt 0.42  xcpl_EA        xcpl_EB        VSS            VSS}
    {xcpl_MPE4   pfet_01v8     0.8   xcpl_EC        xcpl_EA        VDDH           VDDH}
    {xcpl_MNE4   nfet_01v8_lvt 0.42  xcpl_EC        xcpl_EA        VSS            VSS}
    {xcpl_MPE5   pfet_01v8     4     xcpl_K2H       xcpl_EC        VDDH           VDDH}
    {xcpl_MNE5   nfet_01v8_lvt 2     xcpl_K2H       xcpl_EC        VSS            VSS}
    {xcpl_MPE6   pfet_01v8     0.6   xcpl_K3B       xcpl_K2H       VDDH           VDDH}
    {xcpl_MNE6   nfet_01v8_lvt 0.42  xcpl_K3B       xcpl_K2H       VSS            VSS}
    {xcpl_MPE7   pfet_01v8     3     xcpl_K3H       xcpl_K3B       VDDH           VDDH}
    {xcpl_MNE7   nfet_01v8_lvt 1.5   xcpl_K3H       xcpl_K3B       VSS            VSS}
    {xcpl_MPD1   pfet_01v8     0.6   xcpl_DBH       xcpl_K2H       VDDH           VDDH}
    {xcpl_MND4   nfet_01v8     5     xcpl_DBH       xcpl_B2        xcpl_DS1       VSS}
    {xcpl_MND2   nfet_01v8_lvt 5     xcpl_DS1       xcpl_B1        xcpl_DS2       VSS}
    {xcpl_MND1   nfet_01v8_lvt 2     xcpl_DS2       xcpl_K2H       VSS            VSS}
    {xcpl_MPD3   pfet_01v8     0.42  xcpl_DH        xcpl_DBH       VDDH           VDDH}
    {xcpl_MND3   nfet_01v8_lvt 0.42  xcpl_DH        xcpl_DBH       VSS            VSS}
    {xcpl_MPX1   pfet_01v8     1     xcpl_XS1       xcpl_KH        VDDH           VDDH}
    {xcpl_MPX2   pfet_01v8     1     xcpl_XS2       xcpl_B1        xcpl_XS1       VDDH}
    {xcpl_MPX3   pfet_01v8     1     xcpl_XH        xcpl_B2        xcpl_XS2       VDDH}
    {xcpl_MNX1   nfet_01v8_lvt 3     xcpl_XH        xcpl_B1        VSS            VSS}
    {xcpl_MNX2   nfet_01v8_lvt 3     xcpl_XH        xcpl_B2        VSS            VSS}
    {xcpl_MNX3   nfet_01v8_lvt 1     xcpl_XH        xcpl_KH        VSS            VSS}
    {xcpl_MPN    pfet_01v8     1     xcpl_NB        BOOST_CPL      VDD            VDD}
    {xcpl_MNN    nfet_01v8_lvt 0.5   xcpl_NB        BOOST_CPL      VSS            VSS}
    {xcpl_MF1    nfet_01v8_lvt 16    VDD            xcpl_K2H       xcpl_B1        VSS}
    {xcpl_MK1    pfet_01v8     300   xcpl_B1        xcpl_KG1       VDD            VDD}
    {xcpl_MR1    nfet_01v8_lvt 1.2   xcpl_B1        xcpl_RH        VSS            VSS}
    {xcpl_MRK1   nfet_01v8_lvt 0.5   xcpl_B1        xcpl_NB        VSS            VSS}
    {xcpl_MHB1   nfet_01v8_lvt 0.42  xcpl_B1        xcpl_K3B       VSS            VSS}
    {xcpl_MG1A   nfet_01v8_lvt 6     xcpl_KG1       xcpl_K2H       VSS            VSS}
    {xcpl_MG1B   nfet_01v8_lvt 2     VDD            xcpl_RH        xcpl_KG1       VSS}
    {xcpl_MG1C   pfet_01v8     1     xcpl_KG1       BOOST_CPL      VDD            VDD}
    {xcpl_MF2    nfet_01v8_lvt 5     VDD            xcpl_K3H       xcpl_B2        VSS}
    {xcpl_MK2    pfet_01v8     60    xcpl_B2        xcpl_KG2       VDD            VDD}
    {xcpl_MR2    nfet_01v8_lvt 1     xcpl_B2        xcpl_RH        VSS            VSS}
    {xcpl_MRK2   nfet_01v8_lvt 0.5   xcpl_B2        xcpl_NB        VSS            VSS}
    {xcpl_MHB2   nfet_01v8_lvt 0.42  xcpl_B2        xcpl_K3B       VSS            VSS}
    {xcpl_MG2A   nfet_01v8_lvt 1.5   xcpl_KG2       xcpl_K3H       VSS            VSS}
    {xcpl_MG2B   nfet_01v8_lvt 1     VDD            xcpl_RH        xcpl_KG2       VSS}
    {xcpl_MG2C   pfet_01v8     1     xcpl_KG2       BOOST_CPL      VDD            VDD}
    {xcpl_MPRE1  pfet_01v8     60    xcpl_N1        xcpl_PG1       VDD            xcpl_N1}
    {xcpl_MQ1A   pfet_01v8     10    xcpl_PG1       xcpl_KG1       xcpl_N1        xcpl_N1}
    {xcpl_MQ1B   nfet_01v8_lvt 3     VDD            xcpl_KH        xcpl_Q1S       VSS}
    {xcpl_MQ1E   nfet_01v8_lvt 3     xcpl_Q1S       xcpl_K3B       xcpl_PG1       VSS}
    {xcpl_MQ1C   nfet_01v8_lvt 1.5   xcpl_PG1       xcpl_XH        VSS            VSS}
    {xcpl_MQ1D   nfet_01v8_lvt 0.5   xcpl_PG1       xcpl_NB        VSS            VSS}
    {xcpl_MPRE2  pfet_01v8     20    VPPCPL         xcpl_PG2       VDD            VPPCPL}
    {xcpl_MQ2A   pfet_01v8     4     xcpl_PG2       xcpl_KG2       VPPCPL         VPPCPL}
    {xcpl_MQ2B   nfet_01v8_lvt 2     VDD            xcpl_KH        xcpl_Q2S       VSS}
    {xcpl_MQ2E   nfet_01v8_lvt 2     xcpl_Q2S       xcpl_K3B       xcpl_PG2       VSS}
    {xcpl_MQ2C   nfet_01v8_lvt 0.8   xcpl_PG2       xcpl_XH        VSS            VSS}
    {xcpl_MQ2D   nfet_01v8_lvt 0.5   xcpl_PG2       xcpl_NB        VSS            VSS}
    {xcpl_MCS    pfet_01v8     24    VPPCPL         xcpl_GC        xcpl_N1        xcpl_N1}
    {xcpl_MSA    pfet_01v8     1     xcpl_GC        xcpl_GCB       xcpl_N1        xcpl_N1}
    {xcpl_MSB    pfet_01v8     1     xcpl_GCB       xcpl_GC        xcpl_N1        xcpl_N1}
    {xcpl_MSE    nfet_01v8_lvt 0.5   xcpl_GC        xcpl_GCB       VSS            VSS}
    {xcpl_MSF    nfet_01v8_lvt 0.5   xcpl_GCB       xcpl_GC        VSS            VSS}
    {xcpl_MSC    nfet_01v8_lvt 2     xcpl_GC        xcpl_K3H       VSS            VSS}
    {xcpl_MSD    nfet_01v8_lvt 0.6   xcpl_GCB       xcpl_KH        xcpl_GDS       VSS}
    {xcpl_MSD2   nfet_01v8_lvt 0.6   xcpl_GDS       xcpl_K3B       VSS            VSS}
    {xcpl_MSG    nfet_01v8_lvt 0.6   VDD            xcpl_KH        xcpl_GGS       VSS}
    {xcpl_MSG2   nfet_01v8_lvt 0.6   xcpl_GGS       xcpl_K3B       xcpl_GC        VSS}
    {xcpl_MUB1   nfet_01v8_lvt 1     xcpl_UB        xcpl_DH        VSS            VSS}
    {xcpl_MUB2   nfet_01v8_lvt 0.42  VDD            xcpl_RH        xcpl_UB        VSS}
    {xcpl_MUB3   pfet_01v8     0.5   xcpl_UB        BOOST_CPL      VDD            VDD}
    {xcpl_MU1    pfet_01v8     16    CPLRDY         xcpl_UB        VDD            VDD}
    {xcpl_MU1F   nfet_01v8_lvt 1.5   VDD            xcpl_DH        CPLRDY         VSS}
    {xcpl_MU2    nfet_01v8_lvt 0.6   CPLRDY         xcpl_XH        VSS            VSS}
    {xcpl_MU3    nfet_01v8_lvt 0.5   CPLRDY         xcpl_NB        VSS            VSS}
}

# -----------------------------------------------------------------------------
# Drawing rules of this script, in um
# -----------------------------------------------------------------------------
set finger_max  4.0
set drop_near   1.1
set drop_far    1.8
set slot_edge   0.45
set track_pitch 0.7
set mim_wl      4.6
set mim_cpl     6.32
set links       {VSS VDD VDDH VPPCPL CPLSEL}
set staged      0

# Every coordinate below is in um; Magic gets internal units of 5 nm.
proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 on a source or drain column, padded to enclose it
proc column_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    via via1 $x $y
}

# Metal1 up to metal3 at one point, with pads that keep the via enclosures
proc stack13 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.215}] [expr {$x + 0.25}] [expr {$y + 0.215}]
    via via2 $x $y
}

# Move an instance so that its own origin lands on x y
proc origin {name x y} {
    set def [instance list celldef $name]
    lassign [cellname property $def FIXED_BBOX] fx1 fy1
    lassign [instance list abutment $name] ax1 ay1
    return [list [expr {[iu $x] - ($ax1 - $fx1)}] [expr {[iu $y] - ($ay1 - $fy1)}]]
}

# A move is sometimes dropped for the first few instances, so each one is
# checked and repeated until the instance sits where it was meant to.
proc put {name x y} {
    for {set try 0} {$try < 4} {incr try} {
        lassign [origin $name $x $y] dx dy
        if {$dx == 0 && $dy == 0} { return }
        select cell $name
        if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
        if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
        select clear
    }
    error "$name could not be moved to $x $y"
}

# Place a generated cell with its own origin at x y. Each new cell is made on a spot of its own far from the drawing, since Magic
# drops a copy that would land on an identical one.
proc place {name x y type params} {
    global staged
    incr staged
    set sx [iu [expr {-400.0 - 20.0 * $staged}]]
    box $sx [iu -400.0] $sx [iu -400.0]
    magic::gencell sky130::$type $name {*}$params
    put $name $x $y
    set def [instance list celldef $name]
    lassign [cellname property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    return [list [expr {$fy1 / 200.0}] [expr {$fy2 / 200.0}]]
}

# Connection points: a metal3 drop from a device, or a riser from the arrays
proc tap {channel net x y} {
    global taps
    lappend taps($channel,$net) [list $x $y]
}

# -----------------------------------------------------------------------------
# One transistor in its slot, wired to four drops
# -----------------------------------------------------------------------------
proc fet {name model width d g s b left bottom} {
    global finger_max drop_near drop_far slot_edge channel
    set width [expr {double($width)}]
    set nf [expr {int(ceil($width / $finger_max - 1e-9))}]
    while {abs(round($width / $nf * 100) - $width / $nf * 100) > 1e-6} { incr nf }
    set wf [expr {$width / $nf}]

    # Widths written as 3.0 drew another device's cell from the generator, so
    # each width goes in with no trailing zeros.
    set wf [string trimright [string trimright [format %.3f $wf] 0] .]
    set h  [expr {$wf / 2.0}]
    set a  [expr {0.24 * $nf}]
    set p  [string match pfet* $model]
    set cx [expr {$left + $slot_edge + $drop_far + $a}]

    # probe the cell height, then place it with its lower edge on the row
    set params [list w $wf l 0.15 nf $nf guard 1 viagt 100]
    lassign [place $name $cx 0 sky130_fd_pr__$model $params] fy1 fy2
    set cy [expr {$bottom - $fy1}]
    put $name $cx $cy

    set xs [expr {$cx - $a - $drop_near}]
    set xg [expr {$cx - $a - $drop_far}]
    set xd [expr {$cx + $a + $drop_near}]
    set xb [expr {$cx + $a + $drop_far}]
    set col0 [expr {$cx - $a}]

    # source and drain columns
    if {$nf == 1} {
        set ys $cy
        set yd $cy
        column_via $col0 $cy
        column_via [expr {$col0 + 0.48}] $cy
        rect metal2 [expr {$xs - 0.2}] [expr {$cy - 0.215}] [expr {$col0 + 0.13}] [expr {$cy + 0.215}]
        rect metal2 [expr {$col0 + 0.35}] [expr {$cy - 0.215}] [expr {$xd + 0.2}] [expr {$cy + 0.215}]
    } else {
        set ys [expr {$cy + $h / 2.0}]
        set yd [expr {$cy - $h / 2.0}]
        set slast 0
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$col0 + 0.48 * $k}]
            if {$k % 2 == 0} { column_via $xk $ys; set slast $xk } else { column_via $xk $yd }
        }
        rect metal2 [expr {$xs - 0.2}] [expr {$ys - 0.215}] [expr {$slast + 0.185}] [expr {$ys + 0.215}]
        rect metal2 [expr {$col0 + 0.295}] [expr {$yd - 0.215}] [expr {$xd + 0.2}] [expr {$yd + 0.215}]
    }
    via via2 $xs $ys
    via via2 $xd $yd

    # Gate contacts alternate top and bottom, so a poly bar over the top
    # joins every finger and the top pads carry the gate.
    if {$p} { set gband {0.205 0.435}; set rband {0.715 0.945}; set ptop 0.485 } \
    else    { set gband {0.16 0.39};    set rband {0.67 0.90};   set ptop 0.44 }
    set first [expr {$col0 + 0.24}]
    set last  [expr {$col0 + 0.48 * $nf - 0.24}]
    if {$nf > 1} {
        rect poly [expr {$first - 0.075}] [expr {$cy + $h + 0.13}] [expr {$last + 0.075}] [expr {$cy + $h + $ptop}]
        set padlast [expr {$first + 0.48 * (2 * (($nf - 2) / 2) + 1)}]
    } else {
        set padlast $first
    }
    set yg [expr {$cy + $h + ([lindex $gband 0] + [lindex $gband 1]) / 2.0}]
    rect metal1 [expr {$xg - 0.2}] [expr {$cy + $h + [lindex $gband 0]}] [expr {$padlast + 0.145}] [expr {$cy + $h + [lindex $gband 1]}]
    stack13 $xg $yg

    # The generator's bottom gate pads are under the metal1 minimum area.
    set ybot [expr {$cy - $h - [lindex $gband 0]}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$first + 0.48 * $k}]
        rect metal1 [expr {$xk - 0.145}] [expr {$ybot - 0.295}] [expr {$xk + 0.145}] $ybot
    }

    # body from the top side of the guard ring
    set yb [expr {$cy + $h + ([lindex $rband 0] + [lindex $rband 1]) / 2.0}]
    rect metal1 $cx [expr {$cy + $h + [lindex $rband 0]}] [expr {$xb + 0.2}] [expr {$cy + $h + [lindex $rband 1]}]
    stack13 $xb $yb

    tap $channel $s $xs $ys
    tap $channel $g $xg $yg
    tap $channel $d $xd $yd
    tap $channel $b $xb $yb
    return [list [expr {$cx + $a + $drop_far + $slot_edge}] [expr {$fy2 - $fy1}]]
}

proc fet_row {devices left bottom} {
    set x $left
    set height 0
    foreach dev $devices {
        lassign $dev name model width d g s b
        lassign [fet $name $model $width $d $g $s $b $x $bottom] x hd
        set height [expr {max($height, $hd)}]
    }
    return [list $x $height]
}

# -----------------------------------------------------------------------------
# MIM units
# -----------------------------------------------------------------------------
# A unit's top plate is metal4 over the cap, centred 0.73 um left of the
# cell origin; its bottom plate comes up to a metal4 strip on the right.
proc mim {name x y size} {
    place $name $x $y sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
    via via4 [expr {$x - 0.73}] $y
}

proc strip_x {x size} { return [list [expr {$x + $size / 2.0 + 0.43}] [expr {$x + $size / 2.0 + 0.91}]] }

# WL booster, one row: the reservoir units sit at 4, 6 and 8 of 13, so
# both capacitors share a centroid.
proc wl_array {x0 oy} {
    global mim_wl
    set s $mim_wl
    set pitch 7.1
    set strap_top [expr {$oy + $s / 2.0 + 1.2}]
    set strap_bot [expr {$oy - $s / 2.0 - 1.2}]
    set last_w 0
    set last_r 0
    for {set i 0} {$i < 13} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        mim xwl_C$i $x $oy $s
        lassign [strip_x $x $s] sx1 sx2
        if {$i in {4 6 8}} {
            rect metal4 $sx1 $oy $sx2 [expr {$strap_top + 0.25}]
            set last_r $sx2
        } else {
            rect metal4 $sx1 [expr {$strap_bot - 0.25}] $sx2 $oy
            set last_w $sx2
        }
    }

    # risers on the left: VPPWL on metal5, VSS and BOT on metal4
    set xv [expr {$x0 - 15.0}]
    set xs [expr {$x0 - 11.0}]
    set xb [expr {$x0 - 9.0}]
    rect metal5 [expr {$xv - 0.9}] [expr {$oy - 0.9}] [expr {$x0 + 12 * $pitch + 0.17}] [expr {$oy + 0.9}]
    rect metal4 [expr {$xs - 0.2}] [expr {$strap_top - 0.25}] $last_r [expr {$strap_top + 0.25}]
    rect metal4 [expr {$xb - 0.2}] [expr {$strap_bot - 0.25}] $last_w [expr {$strap_bot + 0.25}]
    return [list [list VPPWL $xv metal5 $oy] [list VSS $xs metal4 $strap_top] [list xwl_BOT $xb metal4 $strap_bot]]
}

# CPL booster, 7 by 7: stage 2 takes the middle five of the centre column,
# so both stages share the array's centroid. The two ends of that column
# stay empty and carry its straps out of the array.
proc cpl_array {x0 y0} {
    global mim_cpl
    set s $mim_cpl
    set px 8.9
    set py 7.9
    set top    [expr {$y0 + 6 * $py + $s / 2.0}]
    set bottom [expr {$y0 - $s / 2.0}]
    set y_n1  [expr {$top + 2.2}]
    set y_b2  [expr {$top + 4.6}]
    set y_b1  [expr {$bottom - 1.2}]
    set y_vpp [expr {$bottom - 3.4}]
    for {set c 0} {$c < 7} {incr c} {
        set x [expr {$x0 + $c * $px}]
        set rows [expr {$c == 3 ? {1 2 3 4 5} : {0 1 2 3 4 5 6}}]
        foreach r $rows {
            mim xcpl_C${c}_$r $x [expr {$y0 + $r * $py}] $s
        }
        set ylo [expr {$y0 + [lindex $rows 0] * $py}]
        set yhi [expr {$y0 + [lindex $rows end] * $py}]
        lassign [strip_x $x $s] sx1 sx2
        if {$c == 3} {
            rect metal5 [expr {$x - 1.63}] [expr {$y_vpp - 0.9}] [expr {$x + 0.17}] [expr {$yhi + 0.9}]
            rect metal4 $sx1 $ylo $sx2 [expr {$y_b2 + 0.2}]
        } else {
            rect metal5 [expr {$x - 1.63}] [expr {$ylo - 0.9}] [expr {$x + 0.17}] [expr {$y_n1 + 0.9}]
            rect metal4 $sx1 [expr {$y_b1 - 0.25}] $sx2 $yhi
        }
    }

    # risers on the left, N1 outermost
    set xn  [expr {$x0 - 20.0}]
    set xv  [expr {$x0 - 16.0}]
    set xb2 [expr {$x0 - 12.0}]
    set xb1 [expr {$x0 - 10.0}]
    set right [expr {$x0 + 6 * $px + $s / 2.0 + 1.0}]
    rect metal5 [expr {$xn - 0.9}] [expr {$y_n1 - 0.9}] [expr {$x0 + 6 * $px + 0.17}] [expr {$y_n1 + 0.9}]
    rect metal5 [expr {$xv - 0.9}] [expr {$y_vpp - 0.9}] [expr {$x0 + 3 * $px + 0.17}] [expr {$y_vpp + 0.9}]
    rect metal4 [expr {$xb2 - 0.2}] [expr {$y_b2 - 0.2}] [lindex [strip_x [expr {$x0 + 3 * $px}] $s] 1] [expr {$y_b2 + 0.2}]
    rect metal4 [expr {$xb1 - 0.2}] [expr {$y_b1 - 0.25}] [lindex [strip_x [expr {$x0 + 6 * $px}] $s] 1] [expr {$y_b1 + 0.25}]
    return [list [list xcpl_N1 $xn metal5 $y_n1] [list VPPCPL $xv metal5 $y_vpp] \
                 [list xcpl_B2 $xb2 metal4 $y_b2] [list xcpl_B1 $xb1 metal4 $y_b1]]
}

# -----------------------------------------------------------------------------
# Channels: a metal2 track for each net, metal3 drops up from the devices
# -----------------------------------------------------------------------------
proc nets_of {devices extra} {
    set nets {}
    foreach dev $devices {
        foreach n [lrange $dev 3 6] { if {$n ni $nets} { lappend nets $n } }
    }
    foreach n $extra { if {$n ni $nets} { lappend nets $n } }
    return $nets
}

proc track_y {channel net} {
    global tracks chan_y track_pitch
    return [expr {$chan_y($channel) + 0.5 + $track_pitch * [lsearch -exact $tracks($channel) $net]}]
}

# A riser comes down from above on its own metal and lands on its track.
proc riser {channel net x layer ytop} {
    set yt [track_y $channel $net]
    if {$layer eq "metal5"} {
        rect metal5 [expr {$x - 0.9}] [expr {$yt - 0.9}] [expr {$x + 0.9}] $ytop
        via via4 $x $yt
    } else {
        rect metal4 [expr {$x - 0.2}] [expr {$yt - 0.3}] [expr {$x + 0.2}] $ytop
    }
    via via3 $x $yt
    rect metal3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    via via2 $x $yt
    tap $channel $net $x ""
}

proc draw_channel {channel} {
    global tracks taps
    foreach net $tracks($channel) {
        if {![info exists taps($channel,$net)]} { continue }
        set yt [track_y $channel $net]
        set xs {}
        foreach t $taps($channel,$net) {
            lassign $t x y
            lappend xs $x
            if {$y ne ""} {
                rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$yt + 0.2}]
                via via2 $x $yt
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
    }
}

proc port_label {channel net} {
    global taps
    set yt [track_y $channel $net]
    set x [tcl::mathfunc::min {*}[lmap t $taps($channel,$net) {lindex $t 0}]]
    box [iu [expr {$x - 0.3}]] [iu [expr {$yt - 0.15}]] [iu [expr {$x + 0.1}]] [iu [expr {$yt + 0.15}]]
    label $net c metal2
    port make
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
drc off
snap internal
load boost_core -silent
cellname rename boost_core boost_core

set left 20.0
set channel a
lassign [fet_row $devices(a) $left 0.0] right_a height_a
set tracks(a) [nets_of $devices(a) {VPPWL xwl_BOT VSS VPPCPL CPLSEL}]
set chan_y(a) [expr {$height_a + 1.5}]
set top_a [expr {$chan_y(a) + 0.5 + $track_pitch * [llength $tracks(a)]}]

set wl_y [expr {$top_a + 3.0 + $mim_wl / 2.0}]
set wl_risers [wl_array [expr {$left + 2.0}] $wl_y]

set row_b [expr {$wl_y + $mim_wl / 2.0 + 3.0}]
set channel b
lassign [fet_row $devices(b) $left $row_b] right_b height_b
set tracks(b) [nets_of $devices(b) {xcpl_N1 VPPCPL xcpl_B2 xcpl_B1 VSS VDD VDDH CPLSEL}]
set chan_y(b) [expr {$row_b + $height_b + 1.5}]
set top_b [expr {$chan_y(b) + 0.5 + $track_pitch * [llength $tracks(b)]}]

set cpl_risers [cpl_array [expr {$left + 24.0}] [expr {$top_b + $mim_cpl / 2.0 + 5.0}]]

foreach r $wl_risers  { riser a {*}$r }
foreach r $cpl_risers { riser b {*}$r }

# links between the two channels, right of both rows
set x [expr {max($right_a, $right_b) + 2.0}]
foreach net $links {
    set ya [track_y a $net]
    set yb [track_y b $net]
    foreach {ch y} [list a $ya b $yb] {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via2 $x $y
        via via3 $x $y
        tap $ch $net $x ""
    }
    rect metal4 [expr {$x - 0.2}] [expr {$ya - 0.3}] [expr {$x + 0.2}] [expr {$yb + 0.3}]
    set x [expr {$x + 1.5}]
}

draw_channel a
draw_channel b

# ports on their tracks
foreach net {BOOST_WL SEL0 CPLSEL WLEN WLUP VPPWL VPPCPL WL0 CPL0 VDDH VDD VSS} {
    port_label a $net
}
foreach net {BOOST_CPL CPLRDY} {
    port_label b $net
}

select top cell
box values 0 0 0 0
writeall force
save boost_core
quit -noprompt
