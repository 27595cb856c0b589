* tanboost.spice  16 by 16 dual-boosted SRAM macro, top level
* ===========================================================================

.subckt tanboost CLK CE WE SLEEP A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* ---------------------------------------------------------------------------
* control, decoder
* ---------------------------------------------------------------------------
xcontrol CLK CE WE SLEEP RBL CPLRDY WLUP CLKP PRE_B DEC_EN WDEN SAE CPLSEL WLEN
+ BOOST_CPL BOOST_WL CLAMP VDDP VDD VSS timing_control

xdecoder CLKP A0 A1 A2 A3 DEC_EN CLAMP
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDDP VSS row_decoder

* ---------------------------------------------------------------------------
* boosters with row 0's switch, switches of rows 1 to 15
* ---------------------------------------------------------------------------
xcore BOOST_WL BOOST_CPL SEL0 CPLSEL WLEN WLUP CPLRDY VPPWL VPPCPL WL0 CPL0 VDD VSS boost_core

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

xcolumn0  PRE_B CLKP D0  WDEN SAE CLAMP BL0  BLB0  Q0  VDDP VDD VSS column
xcolumn1  PRE_B CLKP D1  WDEN SAE CLAMP BL1  BLB1  Q1  VDDP VDD VSS column
xcolumn2  PRE_B CLKP D2  WDEN SAE CLAMP BL2  BLB2  Q2  VDDP VDD VSS column
xcolumn3  PRE_B CLKP D3  WDEN SAE CLAMP BL3  BLB3  Q3  VDDP VDD VSS column
xcolumn4  PRE_B CLKP D4  WDEN SAE CLAMP BL4  BLB4  Q4  VDDP VDD VSS column
xcolumn5  PRE_B CLKP D5  WDEN SAE CLAMP BL5  BLB5  Q5  VDDP VDD VSS column
xcolumn6  PRE_B CLKP D6  WDEN SAE CLAMP BL6  BLB6  Q6  VDDP VDD VSS column
xcolumn7  PRE_B CLKP D7  WDEN SAE CLAMP BL7  BLB7  Q7  VDDP VDD VSS column
xcolumn8  PRE_B CLKP D8  WDEN SAE CLAMP BL8  BLB8  Q8  VDDP VDD VSS column
xcolumn9  PRE_B CLKP D9  WDEN SAE CLAMP BL9  BLB9  Q9  VDDP VDD VSS column
xcolumn10 PRE_B CLKP D10 WDEN SAE CLAMP BL10 BLB10 Q10 VDDP VDD VSS column
xcolumn11 PRE_B CLKP D11 WDEN SAE CLAMP BL11 BLB11 Q11 VDDP VDD VSS column
xcolumn12 PRE_B CLKP D12 WDEN SAE CLAMP BL12 BLB12 Q12 VDDP VDD VSS column
xcolumn13 PRE_B CLKP D13 WDEN SAE CLAMP BL13 BLB13 Q13 VDDP VDD VSS column
xcolumn14 PRE_B CLKP D14 WDEN SAE CLAMP BL14 BLB14 Q14 VDDP VDD VSS column
xcolumn15 PRE_B CLKP D15 WDEN SAE CLAMP BL15 BLB15 Q15 VDDP VDD VSS column

* ---------------------------------------------------------------------------
* control and select wire, 42 um across the macro
* ---------------------------------------------------------------------------
cwire_clkp       CLKP      VSS 10f
cwire_pre_b      PRE_B     VSS 10f
cwire_dec_en     DEC_EN    VSS 10f
cwire_wden       WDEN      VSS 10f
cwire_sae        SAE       VSS 10f
cwire_cplsel     CPLSEL    VSS 10f
cwire_wlen       WLEN      VSS 10f
cwire_clamp      CLAMP     VSS 10f
cwire_boost_wl   BOOST_WL  VSS 10f
cwire_boost_cpl  BOOST_CPL VSS 10f
cwire_sel0      SEL0      VSS 10f
cwire_sel1      SEL1      VSS 10f
cwire_sel2      SEL2      VSS 10f
cwire_sel3      SEL3      VSS 10f
cwire_sel4      SEL4      VSS 10f
cwire_sel5      SEL5      VSS 10f
cwire_sel6      SEL6      VSS 10f
cwire_sel7      SEL7      VSS 10f
cwire_sel8      SEL8      VSS 10f
cwire_sel9      SEL9      VSS 10f
cwire_sel10     SEL10     VSS 10f
cwire_sel11     SEL11     VSS 10f
cwire_sel12     SEL12     VSS 10f
cwire_sel13     SEL13     VSS 10f
cwire_sel14     SEL14     VSS 10f
cwire_sel15     SEL15     VSS 10f
.ends tanboost
