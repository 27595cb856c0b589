* tanboost.spice  16 by 16 dual-boosted SRAM macro, top level
* ===========================================================================

.subckt tanboost CLK CE WE SLEEP A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* ---------------------------------------------------------------------------
* control, periphery pump, decoder
* ---------------------------------------------------------------------------
xcontrol CLK CE WE SLEEP CPLRDY WLUP RBL SELR LATCH DEC_EN CPLSEL WLEN BOOST_CPL BOOST_WL
+ WDEN SAE PRE WAKE PREH VDDH VDD VSS timing_control

xpump CLK WAKE PREH VDDH VDD VSS periphery_pump

xdecoder A0 A1 A2 A3 LATCH DEC_EN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELR VDDH VDD VSS row_decoder

* ---------------------------------------------------------------------------
* boosters with row 0's switch, switches of rows 1 to 15
* ---------------------------------------------------------------------------
xcore BOOST_WL BOOST_CPL SEL0 CPLSEL WLEN WLUP CPLRDY VPPWL VPPCPL WL0 CPL0 VDDH VDD VSS boost_core

xswitch1  SEL1  CPLSEL WLEN VPPWL VPPCPL WL1  CPL1  VDD VSS row_switch
xswitch2  SEL2  CPLSEL WLEN VPPWL VPPCPL WL2  CPL2  VDD VSS row_switch
xswitch3  SEL3  CPLSEL WLEN VPPWL VPPCPL WL3  CPL3  VDD VSS row_switch
xswitch4  SEL4  CPLSEL WLEN VPPWL VPPCPL WL4  CPL4  VDD VSS row_switch
xswitch5  SEL5  CPLSEL WLEN VPPWL VPPCPL WL5  CPL5  VDD VSS row_switch
xswitch6  SEL6  CPLSEL WLEN VPPWL VPPCPL WL6  CPL6  VDD VSS row_switch
xswitch7  SEL7  CPLSEL WLEN VPPWL VPPCPL WL7  CPL7  VDD VSS row_switch
xswitch8  SEL8  CPLSEL WLEN VPPWL VPPCPL WL8  CPL8  VDD VSS row_switch
xswitch9  SEL9  CPLSEL WLEN VPPWL VPPCPL WL9  CPL9  VDD VSS row_switch
xswitch10 SEL10 CPLSEL WLEN VPPWL VPPCPL WL10 CPL10 VDD VSS row_switch
xswitch11 SEL11 CPLSEL WLEN VPPWL VPPCPL WL11 CPL11 VDD VSS row_switch
xswitch12 SEL12 CPLSEL WLEN VPPWL VPPCPL WL12 CPL12 VDD VSS row_switch
xswitch13 SEL13 CPLSEL WLEN VPPWL VPPCPL WL13 CPL13 VDD VSS row_switch
xswitch14 SEL14 CPLSEL WLEN VPPWL VPPCPL WL14 CPL14 VDD VSS row_switch
xswitch15 SEL15 CPLSEL WLEN VPPWL VPPCPL WL15 CPL15 VDD VSS row_switch

* ---------------------------------------------------------------------------
* array and columns
* ---------------------------------------------------------------------------
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CPL0 CPL1 CPL2 CPL3 CPL4 CPL5 CPL6 CPL7 CPL8 CPL9 CPL10 CPL11 CPL12 CPL13 CPL14 CPL15 VSS array

xcolumn0  PRE LATCH D0  WDEN SAE BL0  BLB0  Q0  VDDH VDD VSS column
xcolumn1  PRE LATCH D1  WDEN SAE BL1  BLB1  Q1  VDDH VDD VSS column
xcolumn2  PRE LATCH D2  WDEN SAE BL2  BLB2  Q2  VDDH VDD VSS column
xcolumn3  PRE LATCH D3  WDEN SAE BL3  BLB3  Q3  VDDH VDD VSS column
xcolumn4  PRE LATCH D4  WDEN SAE BL4  BLB4  Q4  VDDH VDD VSS column
xcolumn5  PRE LATCH D5  WDEN SAE BL5  BLB5  Q5  VDDH VDD VSS column
xcolumn6  PRE LATCH D6  WDEN SAE BL6  BLB6  Q6  VDDH VDD VSS column
xcolumn7  PRE LATCH D7  WDEN SAE BL7  BLB7  Q7  VDDH VDD VSS column
xcolumn8  PRE LATCH D8  WDEN SAE BL8  BLB8  Q8  VDDH VDD VSS column
xcolumn9  PRE LATCH D9  WDEN SAE BL9  BLB9  Q9  VDDH VDD VSS column
xcolumn10 PRE LATCH D10 WDEN SAE BL10 BLB10 Q10 VDDH VDD VSS column
xcolumn11 PRE LATCH D11 WDEN SAE BL11 BLB11 Q11 VDDH VDD VSS column
xcolumn12 PRE LATCH D12 WDEN SAE BL12 BLB12 Q12 VDDH VDD VSS column
xcolumn13 PRE LATCH D13 WDEN SAE BL13 BLB13 Q13 VDDH VDD VSS column
xcolumn14 PRE LATCH D14 WDEN SAE BL14 BLB14 Q14 VDDH VDD VSS column
xcolumn15 PRE LATCH D15 WDEN SAE BL15 BLB15 Q15 VDDH VDD VSS column

* ---------------------------------------------------------------------------
* wire: control nets 42 um across the macro, select lines, VDDH rail
* ---------------------------------------------------------------------------
cwire_latch      LATCH     VSS 20f
cwire_dec_en     DEC_EN    VSS 10f
cwire_cplsel     CPLSEL    VSS 10f
cwire_wlen       WLEN      VSS 10f
cwire_boost_cpl  BOOST_CPL VSS 10f
cwire_boost_wl   BOOST_WL  VSS 10f
cwire_wden       WDEN      VSS 10f
cwire_sae        SAE       VSS 10f
cwire_pre        PRE       VSS 10f
cwire_cplrdy     CPLRDY    VSS 10f
cwire_wlup       WLUP      VSS 10f
cwire_sel0       SEL0      VSS 10f
cwire_sel1       SEL1      VSS 10f
cwire_sel2       SEL2      VSS 10f
cwire_sel3       SEL3      VSS 10f
cwire_sel4       SEL4      VSS 10f
cwire_sel5       SEL5      VSS 10f
cwire_sel6       SEL6      VSS 10f
cwire_sel7       SEL7      VSS 10f
cwire_sel8       SEL8      VSS 10f
cwire_sel9       SEL9      VSS 10f
cwire_sel10      SEL10     VSS 10f
cwire_sel11      SEL11     VSS 10f
cwire_sel12      SEL12     VSS 10f
cwire_sel13      SEL13     VSS 10f
cwire_sel14      SEL14     VSS 10f
cwire_sel15      SEL15     VSS 10f
cwire_vddh       VDDH      VSS 100f
* VPPWL and VPPCPL rails across the 16 row switches, estimated
cwire_vppwl      VPPWL     VSS 37f
cwire_vppcpl     VPPCPL    VSS 60f
.ends tanboost
