v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {write_driver.sch  data flop and bitline write drivers} 0 -1000 0 0 0.4 0.4 {}
T {D is captured on CLKP rising. With WDEN high, D=0 pulls BL low and D=1 pulls BLB low.} 0 -960 0 0 0.25 0.25 {}
T {The other line is held at VDDP. WDEN drives only the two NAND inputs, about 2.5 fF.} 0 -935 0 0 0.25 0.25 {}
T {WDEN must rise after DQ settles (3.8 ns after CLKP at tt), or the previous word is driven first.} 0 -910 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=CLKP}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WDEN}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=BL}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=BLB}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VSS}
T {data flop} 380 -835 0 0 0.2 0.2 {}
C {dff.sym} 400 -760 0 0 {name=XDFF}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l2 lab=CLKP}
C {devices/lab_pin.sym} 320 -710 0 0 {name=l3 lab=DQ}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l4 lab=VDDP}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l5 lab=VSS}
T {data inverter} 380 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MNINV W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l6 lab=DQB}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l7 lab=DQ}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPINV W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l11 lab=DQ}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l12 lab=DQB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l13 lab=VDDP}
T {BL select, WDEN on top} 380 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MNAL1 W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l14 lab=NLB}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l15 lab=WDEN}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l16 lab=NAL}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MNAL2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l18 lab=NAL}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l19 lab=DQB}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MPAL1 W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l22 lab=VDDP}
C {devices/lab_pin.sym} 380 90 0 0 {name=l23 lab=WDEN}
C {devices/lab_pin.sym} 420 120 0 1 {name=l24 lab=NLB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l25 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPAL2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 380 260 0 0 {name=l27 lab=DQB}
C {devices/lab_pin.sym} 420 290 0 1 {name=l28 lab=NLB}
C {devices/lab_pin.sym} 420 260 0 1 {name=l29 lab=VDDP}
T {BLB select, WDEN on top} 380 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MNAR1 W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l30 lab=NRB}
C {devices/lab_pin.sym} 380 430 0 0 {name=l31 lab=WDEN}
C {devices/lab_pin.sym} 420 460 0 1 {name=l32 lab=NAR}
C {devices/lab_pin.sym} 420 430 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -760 0 0 {name=MNAR2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l34 lab=NAR}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l35 lab=DQ}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -590 0 0 {name=MPAR1 W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l38 lab=VDDP}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l39 lab=WDEN}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l40 lab=NRB}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l41 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 820 -420 0 0 {name=MPAR2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l42 lab=VDDP}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l43 lab=DQ}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l44 lab=NRB}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l45 lab=VDDP}
T {pull-down gate drivers} 800 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -250 0 0 {name=MNGL W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l46 lab=GL}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l47 lab=NLB}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=MPGL W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l50 lab=VDDP}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l51 lab=NLB}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l52 lab=GL}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l53 lab=VDDP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 90 0 0 {name=MNGR W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l54 lab=GR}
C {devices/lab_pin.sym} 800 90 0 0 {name=l55 lab=NRB}
C {devices/lab_pin.sym} 840 120 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 840 90 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MPGR W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l58 lab=VDDP}
C {devices/lab_pin.sym} 800 260 0 0 {name=l59 lab=NRB}
C {devices/lab_pin.sym} 840 290 0 1 {name=l60 lab=GR}
C {devices/lab_pin.sym} 840 260 0 1 {name=l61 lab=VDDP}
T {bitline pull-downs} 800 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 430 0 0 {name=MNDL W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l62 lab=BL}
C {devices/lab_pin.sym} 800 430 0 0 {name=l63 lab=GL}
C {devices/lab_pin.sym} 840 460 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 840 430 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -760 0 0 {name=MNDR W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l66 lab=BLB}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l67 lab=GR}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l69 lab=VSS}
T {pull-ups, each on while the other line is pulled down} 1220 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -590 0 0 {name=MPUL W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l70 lab=VDDP}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l71 lab=NRB}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l72 lab=BL}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l73 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=MPUR W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l74 lab=VDDP}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l75 lab=NLB}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l76 lab=BLB}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l77 lab=VDDP}
