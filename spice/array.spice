* array.spice  16 by 16 bitcell array with replica column
* ===========================================================================

* ---------------------------------------------------------------------------
* one row: 16 cells, two replica cells, wordline and cell power line wire
* ---------------------------------------------------------------------------
.subckt array_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL CPL VSS
xcell0  BL0  BLB0  WL CPL VSS bitcell
xcell1  BL1  BLB1  WL CPL VSS bitcell
xcell2  BL2  BLB2  WL CPL VSS bitcell
xcell3  BL3  BLB3  WL CPL VSS bitcell
xcell4  BL4  BLB4  WL CPL VSS bitcell
xcell5  BL5  BLB5  WL CPL VSS bitcell
xcell6  BL6  BLB6  WL CPL VSS bitcell
xcell7  BL7  BLB7  WL CPL VSS bitcell
xcell8  BL8  BLB8  WL CPL VSS bitcell
xcell9  BL9  BLB9  WL CPL VSS bitcell
xcell10 BL10 BLB10 WL CPL VSS bitcell
xcell11 BL11 BLB11 WL CPL VSS bitcell
xcell12 BL12 BLB12 WL CPL VSS bitcell
xcell13 BL13 BLB13 WL CPL VSS bitcell
xcell14 BL14 BLB14 WL CPL VSS bitcell
xcell15 BL15 BLB15 WL CPL VSS bitcell

* two replica cells, so RBL falls at twice a cell's read current
xreplica0 RBL WL CPL VSS replica_cell
xreplica1 RBL WL CPL VSS replica_cell

* wire and well
cwire_wl  WL  VSS 9f
cwire_cpl CPL VSS 17f
.ends array_row

* ---------------------------------------------------------------------------
* array: 16 rows, bitline wire
* ---------------------------------------------------------------------------
.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CPL0 CPL1 CPL2 CPL3 CPL4 CPL5 CPL6 CPL7 CPL8 CPL9 CPL10 CPL11 CPL12 CPL13 CPL14 CPL15 VSS
xrow0  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL0 CPL0 VSS array_row
xrow1  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL1 CPL1 VSS array_row
xrow2  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL2 CPL2 VSS array_row
xrow3  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL3 CPL3 VSS array_row
xrow4  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL4 CPL4 VSS array_row
xrow5  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL5 CPL5 VSS array_row
xrow6  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL6 CPL6 VSS array_row
xrow7  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL7 CPL7 VSS array_row
xrow8  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL8 CPL8 VSS array_row
xrow9  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL9 CPL9 VSS array_row
xrow10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL10 CPL10 VSS array_row
xrow11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL11 CPL11 VSS array_row
xrow12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL12 CPL12 VSS array_row
xrow13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL13 CPL13 VSS array_row
xrow14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL14 CPL14 VSS array_row
xrow15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL15 CPL15 VSS array_row

* bitline wire, 64 um a line
cwire_bl0   BL0   VSS 13f
cwire_blb0  BLB0  VSS 13f
cwire_bl1   BL1   VSS 13f
cwire_blb1  BLB1  VSS 13f
cwire_bl2   BL2   VSS 13f
cwire_blb2  BLB2  VSS 13f
cwire_bl3   BL3   VSS 13f
cwire_blb3  BLB3  VSS 13f
cwire_bl4   BL4   VSS 13f
cwire_blb4  BLB4  VSS 13f
cwire_bl5   BL5   VSS 13f
cwire_blb5  BLB5  VSS 13f
cwire_bl6   BL6   VSS 13f
cwire_blb6  BLB6  VSS 13f
cwire_bl7   BL7   VSS 13f
cwire_blb7  BLB7  VSS 13f
cwire_bl8   BL8   VSS 13f
cwire_blb8  BLB8  VSS 13f
cwire_bl9   BL9   VSS 13f
cwire_blb9  BLB9  VSS 13f
cwire_bl10  BL10  VSS 13f
cwire_blb10 BLB10 VSS 13f
cwire_bl11  BL11  VSS 13f
cwire_blb11 BLB11 VSS 13f
cwire_bl12  BL12  VSS 13f
cwire_blb12 BLB12 VSS 13f
cwire_bl13  BL13  VSS 13f
cwire_blb13 BLB13 VSS 13f
cwire_bl14  BL14  VSS 13f
cwire_blb14 BLB14 VSS 13f
cwire_bl15  BL15  VSS 13f
cwire_blb15 BLB15 VSS 13f
cwire_rbl   RBL   VSS 13f
.ends array
