v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {row_switch.sch  row CPL and WL select} 0 -1000 0 0 0.4 0.4 {}
T {Both level shifters switch only while their rail is at VDD, so they need no boosted overdrive.} 0 -960 0 0 0.25 0.25 {}
T {A deselected row holds WL at VSS and CPL at VDD while the shared rails are boosted.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CPLSEL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WLEN}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VPPWL}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VPPCPL}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=WL}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=CPL}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=VSS}
T {CPL select NAND} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=CPB}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=CSTACK}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=CSTACK}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=CPLSEL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=SEL}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=CPB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=CPLSEL}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=CPB}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VDD}
T {CPL select inverter} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=CPS}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=CPB}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=CPB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=CPS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VDD}
T {CPL level shifter. The NMOS must outweigh the PMOS at fs_cold, where pfet_01v8 is the stronger device.} 380 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MN4 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=CGB}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=CPS}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MN5 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=CG}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=CPB}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -760 0 0 {name=MP4 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=VPPCPL}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=CG}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=CGB}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 820 -590 0 0 {name=MP5 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=VPPCPL}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=CGB}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=CG}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VPPCPL}
T {CPL switches, n-wells on VPPCPL} 800 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -420 0 0 {name=MC1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=VPPCPL}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=CGB}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=CPL}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 820 -250 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=CG}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=CPL}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VPPCPL}
T {WL enable NAND} 800 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -80 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=WLB}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=WLEN}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=WSTACK}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 90 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=WSTACK}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=SEL}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=SEL}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=WLB}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 430 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=WLEN}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=WLB}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VDD}
T {The select edge pulls WGB down through its own SEL and WLEN stack, skipping the NAND and an inverter.} 1220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -760 0 0 {name=MN9 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l65 lab=WGB}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l66 lab=WLEN}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l67 lab=WGS}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -590 0 0 {name=MN9B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l69 lab=WGS}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l70 lab=SEL}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -420 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l73 lab=WG}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=WLB}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l76 lab=VSS}
T {The inverter path backs up the fast stack, so the shifter always flips.} 1220 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MP8 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l78 lab=WLB}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l79 lab=WLS}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -80 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l81 lab=WLS}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l82 lab=WLB}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 90 0 0 {name=MN9W W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l85 lab=WGB}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l86 lab=WLS}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l88 lab=VSS}
T {Long channel, so both WGB pull-downs outweigh it at fs_cold, where pfet_01v8 is the stronger device.} 1220 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MP9 W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l89 lab=VPPWL}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l90 lab=WG}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l91 lab=WGB}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l92 lab=VPPWL}
C {sky130_fd_pr/pfet_01v8.sym} 1240 430 0 0 {name=MP10 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l93 lab=VPPWL}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l94 lab=WGB}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l95 lab=WG}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l96 lab=VPPWL}
T {WL driver, n-well on VPPWL} 1640 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MW1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l97 lab=VPPWL}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l98 lab=WGB}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l99 lab=WL}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l100 lab=VPPWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -590 0 0 {name=MW2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l101 lab=WL}
C {devices/lab_pin.sym} 1640 -590 0 0 {name=l102 lab=WLB}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l104 lab=VSS}
