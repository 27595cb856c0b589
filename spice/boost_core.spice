*******************************************************************************
* boost_core.spice  boosters, row 0 switch and rail wire loads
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

*------------------------------------------------------------------------------
* rail wire and well loads
*------------------------------------------------------------------------------
* Whole-array estimates, held here because the core is the drawn unit.
cwire_vppwl   VPPWL   VSS  37f
cwire_vppcpl  VPPCPL  VSS  60f

.ends boost_core
