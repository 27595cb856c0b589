* device.sp  device currents and FO4 stage delay at one corner

*-----------------------------------------------------------------------------
* on and off current, narrow and wide
*-----------------------------------------------------------------------------
vrail vdd 0 {vdd}

vn1 dn1 0 {vdd}
vn2 dn2 0 {vdd}
vn3 dn3 0 {vdd}
vn4 dn4 0 {vdd}
xn1 dn1 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 dn2 0   0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 dn3 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 dn4 0   0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vl1 dl1 0 {vdd}
vl2 dl2 0 {vdd}
vl3 dl3 0 {vdd}
vl4 dl4 0 {vdd}
xl1 dl1 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2 dl2 0   0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3 dl3 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl4 dl4 0   0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet source and well on vdd, drain held at ground
vp1 dp1 0 0
vp2 dp2 0 0
vp3 dp3 0 0
vp4 dp4 0 0
xp1 dp1 0   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 dp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 dp3 0   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp4 dp4 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*-----------------------------------------------------------------------------
* FO4 inverter chain
*-----------------------------------------------------------------------------
.subckt fo4inv a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn y a 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* 500 ohm source, then one inverter per stage loaded by four copies
vin in_src 0 pwl(0 0 1n 0 1.1n {vdd} 100n {vdd} 100.1n 0)
rin in_src s0 500
xs0 s0 s1 vdd fo4inv
xs0a s1 dummy0a vdd fo4inv
xs0b s1 dummy0b vdd fo4inv
xs0c s1 dummy0c vdd fo4inv
xs1 s1 s2 vdd fo4inv
xs1a s2 dummy1a vdd fo4inv
xs1b s2 dummy1b vdd fo4inv
xs1c s2 dummy1c vdd fo4inv
xs2 s2 s3 vdd fo4inv
xs2a s3 dummy2a vdd fo4inv
xs2b s3 dummy2b vdd fo4inv
xs2c s3 dummy2c vdd fo4inv
xs3 s3 s4 vdd fo4inv
xs3a s4 dummy3a vdd fo4inv
xs3b s4 dummy3b vdd fo4inv
xs3c s4 dummy3c vdd fo4inv

.control
op
let nfet_on   = -i(vn1)/0.42
let nfet_off  = -i(vn2)/0.42
let nfetw_on  = -i(vn3)/5
let nfetw_off = -i(vn4)/5
let lvt_on    = -i(vl1)/0.42
let lvt_off   = -i(vl2)/0.42
let lvtw_on   = -i(vl3)/5
let lvtw_off  = -i(vl4)/5
let pfet_on   = i(vp1)/0.42
let pfet_off  = i(vp2)/0.42
let pfetw_on  = i(vp3)/5
let pfetw_off = i(vp4)/5
echo "nfet_on_a_per_um = $&nfet_on"
echo "nfet_off_a_per_um = $&nfet_off"
echo "nfet_wide_on_a_per_um = $&nfetw_on"
echo "nfet_wide_off_a_per_um = $&nfetw_off"
echo "lvt_on_a_per_um = $&lvt_on"
echo "lvt_off_a_per_um = $&lvt_off"
echo "lvt_wide_on_a_per_um = $&lvtw_on"
echo "lvt_wide_off_a_per_um = $&lvtw_off"
echo "pfet_on_a_per_um = $&pfet_on"
echo "pfet_off_a_per_um = $&pfet_off"
echo "pfet_wide_on_a_per_um = $&pfetw_on"
echo "pfet_wide_off_a_per_um = $&pfetw_off"

tran 5p 200n
let half = v(vdd)[0]/2
meas tran tfall trig v(s2) val=$&half rise=1 targ v(s3) val=$&half fall=1
meas tran trise trig v(s2) val=$&half fall=1 targ v(s3) val=$&half rise=1
let fo4 = (tfall + trise)/2
echo "fo4_fall_s = $&tfall"
echo "fo4_rise_s = $&trise"
echo "fo4_s = $&fo4"
.endc
.end
