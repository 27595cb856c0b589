*******************************************************************************
* boost_core.spice  boosters and row 0 switch, the drawn unit
*******************************************************************************

.subckt boost_core BOOST_WL BOOST_CPL SEL0 CPLSEL WLEN WLUP CPLRDY VPPWL
+ VPPCPL WL0 CPL0 VDDH VDD VSS

*------------------------------------------------------------------------------
* boosters
*------------------------------------------------------------------------------
xwl    BOOST_WL  WLUP           VPPWL   VDDH VDD VSS wl_booster
xcpl   BOOST_CPL CPLSEL CPLRDY  VPPCPL  VDDH VDD VSS cpl_booster

*------------------------------------------------------------------------------
* row 0 switch
*------------------------------------------------------------------------------
xrow0  SEL0 CPLSEL WLEN VPPWL VPPCPL WL0 CPL0 VDD VSS row_switch

* The VPPWL and VPPCPL rails run on across the other 15 rows; their wire
* load belongs to the level that draws them, not to this unit.

.ends boost_core
