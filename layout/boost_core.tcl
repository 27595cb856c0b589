# =============================================================================
# boost_core.tcl  drawing of the boosters and row 0 switch
# =============================================================================

# -----------------------------------------------------------------------------
# Devices of the WL booster with row 0 switch, and of the CPL booster
# -----------------------------------------------------------------------------
# name  model  W  drain  gate  source  body, in the order of the netlists
set devices(a) {
    {xwl_MPH1   pfet_01v8     2     xwl_RH         BOOST_WL       VDDH           VDDH}
    {xwl_MNH1   nfet_01v8_lvt 1.2   xwl_RH         BOOST_WL       VSS            VSS}
    {xwl_MPH2   pfet_01v8     3     xwl_KH         xwl_RH         VDDH           VDDH}
    {xwl_MNH2   nfet_01v8_lvt 1.5   xwl_KH         xwl_RH         VSS            VSS}
    {xwl_MPH3   pfet_01v8     2     xwl_KDB        xwl_KH         VDDH           VDDH}
    {xwl_MNH3   nfet_01v8_lvt 1     xwl_KDB        xwl_KH         VSS            VSS}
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
    {xwl_MND2   nfet_01v8_lvt 6     xwl_DBH        xwl_BOT        xwl_DS         VSS}
    {xwl_MND1   nfet_01v8_lvt 4     xwl_DS         xwl_KH         VSS            VSS}
    {xwl_MPD3   pfet_01v8     1.5   xwl_DH         xwl_DBH        VDDH           VDDH}
    {xwl_MND3   nfet_01v8_lvt 0.8   xwl_DH         xwl_DBH        VSS            VSS}
    {xwl_MPX1   pfet_01v8     2     xwl_XS         xwl_KH         VDDH           VDDH}
    {xwl_MPX2   pfet_01v8     2     xwl_XH         xwl_BOT        xwl_XS         VDDH}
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
    {xrow0_MO1    pfet_01v8     2     xrow0_WOFF     WLEN           SEL0           SEL0}
    {xrow0_MO2    nfet_01v8_lvt 0.6   xrow0_WOFF     WLEN           VSS            VSS}
    {xrow0_MO3    nfet_01v8_lvt 0.5   xrow0_WOFF     xrow0_WGB      SEL0           VSS}
    {xrow0_MF     nfet_01v8_lvt 2     VDD            xrow0_WOFF     xrow0_WGB      VSS}
    {xrow0_MW3    nfet_01v8_lvt 2     WL0            xrow0_WOFF     VSS            VSS}
}
set devices(b) {
    {xcpl_MPH1   pfet_01v8     2     xcpl_RH        BOOST_CPL      VDDH           VDDH}
    {xcpl_MNH1   nfet_01v8_lvt 1.2   xcpl_RH        BOOST_CPL      VSS            VSS}
    {xcpl_MPH2   pfet_01v8     4     xcpl_KH        xcpl_RH        VDDH           VDDH}
    {xcpl_MNH2   nfet_01v8_lvt 2     xcpl_KH        xcpl_RH        VSS            VSS}
    {xcpl_MRP0   pfet_01v8     1.5   xcpl_EB        CPLSEL         VDDH           VDDH}
    {xcpl_MRPK   pfet_01v8     1.5   xcpl_EB        xcpl_KH        VDDH           VDDH}
    {xcpl_MRN1   nfet_01v8_lvt 0.42  xcpl_EB        CPLSEL         xcpl_CSR       VSS}
    {xcpl_MRN2   nfet_01v8_lvt 0.42  xcpl_CSR       BOOST_CPL      VSS            VSS}
    {xcpl_MRC1   pfet_01v8     0.84  VPPCPL         xcpl_EB        VPPCPL         VPPCPL}
    {xcpl_MRC3   pfet_01v8     0.42  VPPCPL         xcpl_EB        VPPCPL         VPPCPL}
    {xcpl_MRC4   nfet_01v8_lvt 0.42  VSS            xcpl_EB        VSS            VSS}
    {xcpl_MPE3   pfet_01v8     2     xcpl_EA        xcpl_EB        VDDH           VDDH}
    {xcpl_MNE3   nfet_01v8_lvt 1     xcpl_EA        xcpl_EB        VSS            VSS}
    {xcpl_MPE4   pfet_01v8     2     xcpl_EC        xcpl_EA        VDDH           VDDH}
    {xcpl_MNE4   nfet_01v8_lvt 1     xcpl_EC        xcpl_EA        VSS            VSS}
    {xcpl_MPE5   pfet_01v8     4     xcpl_K2H       xcpl_EC        VDDH           VDDH}
    {xcpl_MNE5   nfet_01v8_lvt 2     xcpl_K2H       xcpl_EC        VSS            VSS}
    {xcpl_MPE6   pfet_01v8     3     xcpl_K3B       xcpl_K2H       VDDH           VDDH}
    {xcpl_MNE6   nfet_01v8_lvt 2     xcpl_K3B       xcpl_K2H       VSS            VSS}
    {xcpl_MPE7   pfet_01v8     4     xcpl_K3H       xcpl_K3B       VDDH           VDDH}
    {xcpl_MNE7   nfet_01v8_lvt 2     xcpl_K3H       xcpl_K3B       VSS            VSS}
    {xcpl_MPD1   pfet_01v8     0.6   xcpl_DBH       xcpl_K2H       VDDH           VDDH}
    {xcpl_MND4   nfet_01v8     8     xcpl_DBH       xcpl_B2        xcpl_DS1       VSS}
    {xcpl_MND2   nfet_01v8_lvt 8     xcpl_DS1       xcpl_B1        xcpl_DS2       VSS}
    {xcpl_MND1   nfet_01v8_lvt 3     xcpl_DS2       xcpl_K2H       VSS            VSS}
    {xcpl_MPD3   pfet_01v8     1.5   xcpl_DH        xcpl_DBH       VDDH           VDDH}
    {xcpl_MND3   nfet_01v8_lvt 0.8   xcpl_DH        xcpl_DBH       VSS            VSS}
    {xcpl_MPX1   pfet_01v8     2     xcpl_XS1       xcpl_KH        VDDH           VDDH}
    {xcpl_MPX2   pfet_01v8     2     xcpl_XS2       xcpl_B1        xcpl_XS1       VDDH}
    {xcpl_MPX3   pfet_01v8     2     xcpl_XH        xcpl_B2        xcpl_XS2       VDDH}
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
    {xcpl_MG2A   nfet_01v8_lvt 3     xcpl_KG2       xcpl_K3H       VSS            VSS}
    {xcpl_MG2B   nfet_01v8_lvt 1     VDD            xcpl_RH        xcpl_KG2       VSS}
    {xcpl_MG2C   pfet_01v8     1     xcpl_KG2       BOOST_CPL      VDD            VDD}
    {xcpl_MPRE1  pfet_01v8     60    xcpl_N1        xcpl_PG1       VDD            xcpl_N1}
    {xcpl_MQ1A   pfet_01v8     10    xcpl_PG1       xcpl_KG1       xcpl_N1        xcpl_N1}
    {xcpl_MQ1B   nfet_01v8_lvt 3     VDD            xcpl_KH        xcpl_Q1S       VSS}
    {xcpl_MQ1E   nfet_01v8_lvt 3     xcpl_Q1S       xcpl_K3B       xcpl_PG1       VSS}
    {xcpl_MQ1C   nfet_01v8_lvt 3     xcpl_PG1       xcpl_XH        VSS            VSS}
    {xcpl_MQ1D   nfet_01v8_lvt 0.5   xcpl_PG1       xcpl_NB        VSS            VSS}
    {xcpl_MPRE2  pfet_01v8     20    VPPCPL         xcpl_PG2       VDD            VPPCPL}
    {xcpl_MQ2A   pfet_01v8     4     xcpl_PG2       xcpl_KG2       VPPCPL         VPPCPL}
    {xcpl_MQ2B   nfet_01v8_lvt 2     VDD            xcpl_KH        xcpl_Q2S       VSS}
    {xcpl_MQ2E   nfet_01v8_lvt 2     xcpl_Q2S       xcpl_K3B       xcpl_PG2       VSS}
    {xcpl_MQ2C   nfet_01v8_lvt 1.6   xcpl_PG2       xcpl_XH        VSS            VSS}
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
# Floorplan, top row first
# -----------------------------------------------------------------------------
# Each row has three columns, CPL booster, row 0 switch and WL booster, and
# a column starts at the same x in every row. The top row holds every device on N1, VPPCPL and
# VPPWL, so the boosted nets stay within a few um of their top plates.
set plan {
    {{xcpl_MSA xcpl_MSB xcpl_MPRE1 xcpl_MQ1A xcpl_MCS xcpl_MPRE2 xcpl_MQ2A xcpl_MRC1
      xcpl_MRC3}
     {xrow0_MP1 xrow0_MP2 xrow0_MP3 xrow0_MN4 xrow0_MC1 xrow0_MC2 xrow0_MP6 xrow0_MP7
      xrow0_MW1}
     {xwl_MPG1 xwl_MPRE}}
    {{xcpl_MSC xcpl_MSE xcpl_MSF xcpl_MSD xcpl_MSD2 xcpl_MSG xcpl_MSG2 xcpl_MQ1B
      xcpl_MQ1E xcpl_MQ1C xcpl_MQ1D xcpl_MQ2B xcpl_MQ2E xcpl_MQ2C xcpl_MQ2D}
     {xrow0_MN1 xrow0_MN2 xrow0_MN3 xrow0_MN5 xrow0_MN6 xrow0_MN7 xrow0_MW2 xrow0_MO1
      xrow0_MO2 xrow0_MO3 xrow0_MF xrow0_MW3}
     {xwl_MPG2 xwl_MPG5 xwl_MPG3 xwl_MPG4 xwl_MUB1 xwl_MUB2 xwl_MUB3 xwl_MU1 xwl_MU1F
      xwl_MU2 xwl_MU3}}
    {{xcpl_MG1A xcpl_MG1B xcpl_MG1C xcpl_MK1 xcpl_MF1 xcpl_MR1 xcpl_MRK1 xcpl_MHB1
      xcpl_MHB2 xcpl_MRK2 xcpl_MR2 xcpl_MF2 xcpl_MK2 xcpl_MG2A xcpl_MG2B xcpl_MG2C}
     {}
     {xwl_MKG1 xwl_MKG2 xwl_MKG3 xwl_MPK xwl_MFK xwl_MNR xwl_MNK}}
    {{xcpl_MPH1 xcpl_MNH1 xcpl_MPH2 xcpl_MNH2 xcpl_MPN xcpl_MNN xcpl_MRP0 xcpl_MRPK
      xcpl_MRN1 xcpl_MRN2 xcpl_MRC4 xcpl_MPE3 xcpl_MNE3 xcpl_MPE4 xcpl_MNE4 xcpl_MPE5
      xcpl_MNE5 xcpl_MPE6 xcpl_MNE6 xcpl_MPE7 xcpl_MNE7}
     {}
     {xwl_MPD1 xwl_MND2 xwl_MND1 xwl_MPD3 xwl_MND3 xwl_MPX1 xwl_MPX2 xwl_MNX1 xwl_MNX2}}
    {{xcpl_MPD1 xcpl_MND4 xcpl_MND2 xcpl_MND1 xcpl_MPD3 xcpl_MND3 xcpl_MPX1 xcpl_MPX2
      xcpl_MPX3 xcpl_MNX1 xcpl_MNX2 xcpl_MNX3 xcpl_MUB1 xcpl_MUB2 xcpl_MUB3 xcpl_MU1
      xcpl_MU1F xcpl_MU2 xcpl_MU3}
     {}
     {xwl_MPH1 xwl_MNH1 xwl_MPH2 xwl_MNH2 xwl_MPH3 xwl_MNH3 xwl_MPH4 xwl_MNH4 xwl_MPN
      xwl_MNN}}
}

# boosted nets take the tracks nearest their row
set boosted {xcpl_N1 VPPCPL VPPWL CPL0 WL0 xcpl_PG1 xcpl_PG2 xcpl_GC xcpl_GCB xwl_PG
             xrow0_CGB xrow0_CG xrow0_WGB}

# -----------------------------------------------------------------------------
# Drawing rules of this script, in um
# -----------------------------------------------------------------------------
set left        10.0
set finger_max  4.0
set drop_near   1.1
set drop_far    1.8
set slot_edge   0.45
set track_pitch 0.7
set track_gap   0.4
set row_gap     1.5
set column_gap  1.0
set pad_clear   0.8
set rise_clear  1.0
set array_gap   3.0
set staged      0

# MIM unit geometry from the generator: bottom plate width and height, and
# the pitch of one sheet. Units of a capacitor share one metal3 sheet, so no
# unrelated metal3 lies near a unit (capm.11).
set unit(6.32)  {8.18 6.72 8.18 7.26}
set unit(4.6)   {6.46 5.0  6.46 5.54}
set sheet_gap   1.6
set skirt       1.2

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

# Place a generated cell with its own origin at x y. Each new cell is made on
# a spot of its own far from the drawing, since Magic drops a copy that would
# land on an identical one.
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

# -----------------------------------------------------------------------------
# Slots: one transistor each, with its four drops beside it
# -----------------------------------------------------------------------------
proc fingers {width} {
    global finger_max
    set width [expr {double($width)}]
    set nf [expr {int(ceil($width / $finger_max - 1e-9))}]
    while {abs(round($width / $nf * 100) - $width / $nf * 100) > 1e-6} { incr nf }
    return $nf
}

# centre, drops (source, gate, drain, body) and the next slot's left edge
proc slot {left width} {
    global drop_near drop_far slot_edge
    set a  [expr {0.24 * [fingers $width]}]
    set cx [expr {$left + $slot_edge + $drop_far + $a}]
    return [list $cx [expr {$cx - $a - $drop_near}] [expr {$cx - $a - $drop_far}] \
                 [expr {$cx + $a + $drop_near}] [expr {$cx + $a + $drop_far}] \
                 [expr {$cx + $a + $drop_far + $slot_edge}]]
}

proc tap {channel net x y} {
    global taps
    lappend taps($channel,$net) [list $x $y]
}

proc fet {name model width d g s b left bottom} {
    global channel
    set nf [fingers $width]
    set wf [expr {double($width) / $nf}]
    lassign [slot $left $width] cx xs xg xd xb next

    # Widths written as 3.0 drew another device's cell from the generator, so
    # each width goes in with no trailing zeros.
    set wf [string trimright [string trimright [format %.3f $wf] 0] .]
    set h  [expr {$wf / 2.0}]
    set a  [expr {0.24 * $nf}]
    set p  [string match pfet* $model]

    # probe the cell height, then place it with its lower edge on the row
    set params [list w $wf l 0.15 nf $nf guard 1 viagt 100]
    lassign [place $name $cx 0 sky130_fd_pr__$model $params] fy1 fy2
    set cy [expr {$bottom - $fy1}]
    put $name $cx $cy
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
    return [list $next [expr {$fy2 - $fy1}]]
}

proc fet_row {parts bottom} {
    global device column
    set x 0
    set height 0
    foreach names $parts start $column {
        set x [expr {max($x, $start)}]
        foreach name $names {
            lassign $device($name) name model width d g s b
            lassign [fet $name $model $width $d $g $s $b $x $bottom] x hd
            set height [expr {max($height, $hd)}]
        }
    }
    return $height
}

# -----------------------------------------------------------------------------
# MIM arrays
# -----------------------------------------------------------------------------
# A unit's top plate is metal4 over the cap, centred 0.73 um left of the
# cell origin. Top plates of a column are joined by a metal4 spine, and the
# spines by a bar above the array. Bottom plates are the sheet itself, which
# runs on below the lowest units as a skirt for the risers.
proc sheet {prefix size cols rows x0 y0} {
    global unit skirt
    lassign $unit($size) uw uh px py
    set k 0
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            place $prefix$k [expr {$x0 + $uw / 2.0 + $c * $px}] [expr {$y0 + $uh / 2.0 + $r * $py}] \
                sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
            incr k
        }
    }
    set x1 [expr {$x0 + ($cols - 1) * $px + $uw}]
    set y1 [expr {$y0 + ($rows - 1) * $py + $uh}]
    rect metal3 $x0 [expr {$y0 - $skirt}] $x1 $y1
    return [list $x1 $y1]
}

# top plate centres of column c
proc plate_x {size x0 c} {
    global unit
    lassign $unit($size) uw uh px py
    return [expr {$x0 + $uw / 2.0 + $c * $px - 0.73}]
}

proc plate_y {size y0 r} {
    global unit
    lassign $unit($size) uw uh px py
    return [expr {$y0 + $uh / 2.0 + $r * $py}]
}

proc spine {size x0 c y0 r0 r1 top} {
    set x [plate_x $size $x0 $c]
    rect metal4 [expr {$x - 1.0}] [plate_y $size $y0 $r0] [expr {$x + 1.0}] $top
}

# -----------------------------------------------------------------------------
# Vertical wires on metal4: risers from the arrays and links between channels
# -----------------------------------------------------------------------------
# A vertical lands on its net's track in each channel it serves, through a
# metal3 pad clear of every drop of that channel.
proc is_free {x lands top bottom} {
    global drops pads verticals pad_clear rise_clear
    foreach ch $lands {
        foreach d [concat $drops($ch) $pads($ch)] {
            if {abs($x - $d) < $pad_clear} { return 0 }
        }
    }
    foreach v $verticals {
        lassign $v vx vt vb
        if {$vt <= $bottom && $vb >= $top && abs($x - $vx) < $rise_clear} { return 0 }
    }
    return 1
}

# nearest free x to want, within one of the windows
proc free_x {want windows lands top bottom} {
    set best ""
    foreach w $windows {
        lassign $w lo hi
        for {set k 0} {$k < 4000} {incr k} {
            foreach s {1 -1} {
                set x [expr {$want + $s * 0.05 * $k}]
                if {$x < $lo || $x > $hi} { continue }
                if {[is_free $x $lands $top $bottom]} {
                    if {$best eq "" || abs($x - $want) < abs($best - $want)} { set best $x }
                }
            }
            if {$best ne "" && 0.05 * $k > abs($best - $want)} { break }
        }
    }
    if {$best eq ""} { error "no room for a vertical near $want in $windows, channels $lands" }
    return $best
}

proc add_vertical {net x lands top} {
    global verticals pads vplan
    set bottom [tcl::mathfunc::max {*}$lands]
    lappend verticals [list $x $top $bottom]
    foreach ch $lands { lappend pads($ch) $x }
    lappend vplan($net) [list $x $lands $top]
}

# -----------------------------------------------------------------------------
# Channels: tracks shared by nets whose spans do not meet
# -----------------------------------------------------------------------------
proc assign_tracks {ch} {
    global xspan boosted track_gap track nused
    set nets {}
    foreach key [array names xspan $ch,*] { lappend nets [lindex [split $key ,] 1] }
    set first {}
    set rest {}
    foreach n $nets { if {$n in $boosted} { lappend first $n } else { lappend rest $n } }
    set rest [lsort -command [list by_left $ch] $rest]
    set ends {}
    foreach net [concat $first $rest] {
        lassign $xspan($ch,$net) lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $track_gap > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        set track($ch,$net) $t
    }
    set nused($ch) [llength $ends]
}

proc by_left {ch a b} {
    global xspan
    return [expr {[lindex $xspan($ch,$a) 0] < [lindex $xspan($ch,$b) 0] ? -1 : 1}]
}

proc track_y {ch net} {
    global chan_y track track_pitch
    return [expr {$chan_y($ch) + 0.5 + $track_pitch * $track($ch,$net)}]
}

proc span_add {ch net x} {
    global xspan
    if {[info exists xspan($ch,$net)]} {
        lassign $xspan($ch,$net) lo hi
        set xspan($ch,$net) [list [expr {min($lo, $x - 0.3)}] [expr {max($hi, $x + 0.3)}]]
    } else {
        set xspan($ch,$net) [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
}

proc draw_channel {ch} {
    global xspan taps
    foreach key [array names xspan $ch,*] {
        set net [lindex [split $key ,] 1]
        set yt [track_y $ch $net]
        lassign $xspan($key) lo hi
        rect metal2 $lo [expr {$yt - 0.15}] $hi [expr {$yt + 0.15}]
        if {![info exists taps($ch,$net)]} { continue }
        foreach t $taps($ch,$net) {
            lassign $t x y
            rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$yt + 0.2}]
            via via2 $x $yt
        }
    }
}

proc draw_vertical {net plan ytop} {
    lassign $plan x lands top
    set ys [lmap ch $lands { track_y $ch $net }]
    foreach y $ys {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via2 $x $y
        via via3 $x $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {$top < 0 ? $ytop : [tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

proc port_label {net} {
    global xspan
    set ch [lindex [lsort -integer [lmap k [array names xspan *,$net] { lindex [split $k ,] 0 }]] 0]
    set yt [track_y $ch $net]
    set x [lindex $xspan($ch,$net) 0]
    box [iu $x] [iu [expr {$yt - 0.15}]] [iu [expr {$x + 0.4}]] [iu [expr {$yt + 0.15}]]
    label $net c metal2
    port make
}

# -----------------------------------------------------------------------------
# Plan in x: drops of every row, array columns and verticals
# -----------------------------------------------------------------------------
foreach dev [concat $devices(a) $devices(b)] { set device([lindex $dev 0]) $dev }
set nrows [llength $plan]

# column starts, each past the widest part before it
set column [list $left]
for {set k 1} {$k < 3} {incr k} {
    set edge [lindex $column end]
    foreach row $plan {
        set x [lindex $column 0]
        for {set j 0} {$j < $k} {incr j} {
            set x [expr {max($x, [lindex $column $j])}]
            foreach name [lindex $row $j] { set x [lindex [slot $x [lindex $device($name) 2]] end] }
        }
        set edge [expr {max($edge, $x + $column_gap)}]
    }
    lappend column $edge
}

set right $left
for {set ch 0} {$ch < $nrows} {incr ch} {
    set drops($ch) {}
    set pads($ch) {}
    set x 0
    foreach names [lindex $plan $ch] start $column {
        set x [expr {max($x, $start)}]
        foreach name $names {
            lassign $device($name) name model width d g s b
            lassign [slot $x $width] cx xs xg xd xb x
            foreach net [list $s $g $d $b] xn [list $xs $xg $xd $xb] {
                lappend drops($ch) $xn
                lappend at($net) [list $ch $xn]
                span_add $ch $net $xn
            }
        }
    }
    set right [expr {max($right, $x)}]
}
set verticals {}

# arrays: CPL stage 1 (7 by 6) and stage 2 (1 by 5), then the WL booster
# (5 by 2 for CWL, with the reservoir's three units on a sheet above)
lassign $unit(6.32) uw_c uh_c px_c py_c
lassign $unit(4.6)  uw_w uh_w px_w py_w
set x_c1 $left
set x_c2 [expr {$x_c1 + 6 * $px_c + $uw_c + $sheet_gap}]
set x_wl [expr {$x_c2 + $uw_c + $sheet_gap + 2.0}]
set x_wr [expr {$x_wl + 4 * $px_w + $uw_w}]

proc windows {size x0 cols} {
    set w {}
    for {set c 0} {$c < $cols} {incr c} {
        set x [plate_x $size $x0 $c]
        set half [expr {$size > 5 ? 2.4 : 1.6}]
        lappend w [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return $w
}

proc centre {net} {
    global at
    set xs [lsort -real [lmap a $at($net) { lindex $a 1 }]]
    return [lindex $xs [expr {[llength $xs] / 2}]]
}

proc lands_of {net} {
    global at
    return [lsort -integer -unique [lmap a $at($net) { lindex $a 0 }]]
}

# top plates first, as their windows are the narrowest
set risers [list \
    xcpl_N1 [windows 6.32 $x_c1 7] \
    VPPCPL  [windows 6.32 $x_c2 1] \
    VPPWL   [windows 4.6 $x_wl 5] \
    xcpl_B1 [list [list [expr {$x_c1 + 0.5}] [expr {$x_c1 + 6 * $px_c + $uw_c - 0.5}]]] \
    xcpl_B2 [list [list [expr {$x_c2 + 0.5}] [expr {$x_c2 + $uw_c - 0.5}]]] \
    xwl_BOT [list [list [expr {$x_wl + 0.5}] [expr {$x_wr - 0.5}]]] \
    VSS     [list [list [expr {$x_wr + 1.0}] [expr {$right + 10.0}]]]]
# A riser that finds no room in every channel of its net stops in the
# first, and a link joins the others.
foreach {net w} $risers {
    set lands [lands_of $net]
    if {[catch {free_x [centre $net] $w $lands -1 [lindex $lands end]} x]} {
        set lands [lrange $lands 0 0]
        set x [free_x [centre $net] $w $lands -1 [lindex $lands end]]
    }
    add_vertical $net $x $lands -1
    set riser($net) $lands
    foreach ch $lands { span_add $ch $net $x }
}

# links for every other net that spans rows
set wide [list [list [expr {$left - 30.0}] [expr {$right + 30.0}]]]
foreach net [lsort [array names at]] {
    if {[info exists riser($net)] && [llength $riser($net)] > 1} { continue }
    set lands [lands_of $net]
    if {[llength $lands] < 2} { continue }
    set top [tcl::mathfunc::min {*}$lands]
    set x [free_x [centre $net] $wide $lands $top [tcl::mathfunc::max {*}$lands]]
    add_vertical $net $x $lands $top
    foreach ch $lands { span_add $ch $net $x }
}

for {set ch 0} {$ch < $nrows} {incr ch} { assign_tracks $ch }

# -----------------------------------------------------------------------------
# Drawing, bottom row first
# -----------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
drc off
snap internal
load boost_core -silent
cellname rename boost_core boost_core

set y 0.0
for {set ch [expr {$nrows - 1}]} {$ch >= 0} {incr ch -1} {
    set channel $ch
    set height [fet_row [lindex $plan $ch] $y]
    set chan_y($ch) [expr {$y + $height + $row_gap}]
    set y [expr {$chan_y($ch) + 0.5 + $track_pitch * $nused($ch) + $row_gap}]
}

set y_arr [expr {$y + $array_gap}]
lassign [sheet xcpl_C1_ 6.32 7 6 $x_c1 $y_arr] c1_right c1_top
lassign [sheet xcpl_C2_ 6.32 1 5 $x_c2 $y_arr] c2_right c2_top
lassign [sheet xwl_CWL 4.6 5 2 $x_wl $y_arr] wl_right wl_top
set y_rs [expr {$wl_top + $sheet_gap + $skirt}]
lassign [sheet xwl_CRS 4.6 3 1 [expr {$x_wl + 2 * $px_w}] $y_rs] rs_right rs_top

# top plates: spines, and bars over the arrays
set bar [expr {$c1_top + 0.4}]
for {set c 0} {$c < 7} {incr c} { spine 6.32 $x_c1 $c $y_arr 0 5 [expr {$bar + 0.5}] }
rect metal4 [expr {[plate_x 6.32 $x_c1 0] - 1.0}] $bar [expr {[plate_x 6.32 $x_c1 6] + 1.0}] [expr {$bar + 0.5}]
spine 6.32 $x_c2 0 $y_arr 0 4 [plate_y 6.32 $y_arr 4]
set bar [expr {$rs_top + 0.4}]
for {set c 0} {$c < 5} {incr c} { spine 4.6 $x_wl $c $y_arr 0 1 [expr {$bar + 0.5}] }
rect metal4 [expr {[plate_x 4.6 $x_wl 0] - 1.0}] $bar [expr {[plate_x 4.6 $x_wl 4] + 1.0}] [expr {$bar + 0.5}]

# the reservoir's sheet runs on to the right, where VSS comes up to it
set x_vss [lindex $vplan(VSS) 0 0]
rect metal3 $rs_right [expr {$y_rs - $skirt}] [expr {$x_vss + 0.5}] [expr {$y_rs + 0.6}]

# verticals: a top plate riser ends inside its plate, a bottom plate riser
# on the skirt
set y_skirt [expr {$y_arr - $skirt / 2.0}]
set y_vss   [expr {$y_rs - $skirt / 2.0}]
foreach net [array names vplan] {
    foreach plan $vplan($net) {
        set x [lindex $plan 0]
        if {[lindex $plan 2] >= 0} {
            draw_vertical $net $plan 0
        } elseif {$net in {xcpl_N1 VPPCPL}} {
            draw_vertical $net $plan [plate_y 6.32 $y_arr 0]
        } elseif {$net eq "VPPWL"} {
            draw_vertical $net $plan [plate_y 4.6 $y_arr 0]
        } elseif {$net eq "VSS"} {
            via via3 $x $y_vss
            draw_vertical $net $plan [expr {$y_vss + 0.3}]
        } else {
            rect metal3 [expr {$x - 0.25}] [expr {$y_skirt - 0.25}] [expr {$x + 0.25}] [expr {$y_skirt + 0.25}]
            via via3 $x $y_skirt
            draw_vertical $net $plan [expr {$y_skirt + 0.3}]
        }
    }
}

for {set ch 0} {$ch < $nrows} {incr ch} { draw_channel $ch }

foreach net {BOOST_WL BOOST_CPL SEL0 CPLSEL WLEN WLUP CPLRDY VPPWL VPPCPL WL0 CPL0 VDDH VDD VSS} {
    port_label $net
}

select top cell
box values 0 0 0 0
writeall force
save boost_core
quit -noprompt
