v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {row_switch.sch  row CPL and WL select} 0 -1000 0 0 0.4 0.4 {}
T {The VDDH-level inputs drive the NAND gates on VPPCPL and VPPWL directly, since a gate at VDDH holds the PMOS off on a rail at VDD.} 0 -960 0 0 0.25 0.25 {}
T {Both NAND gates switch only while their rail is at VDD. A deselected row holds WL at VSS and CPL at VDD while the shared rails are boosted.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=SEL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CPLSEL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WLEN}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VPPWL}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VPPCPL}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=WL}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=CPL}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=VSS}
T {CPL select NAND on VPPCPL. The 4 um SEL pull-up (1.6 uA at ss_cold) turns MC1 off within about 2 ns of deselect and then tracks a later boost. The shared CPLSEL one is minimum.} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=CGB}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=CPLSEL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=CS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=CS}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=SEL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VPPCPL}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=SEL}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=CGB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=VPPCPL}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=CPLSEL}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=CGB}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VPPCPL}
T {CG inverter on VPPCPL, tracks the boosted rail} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=VPPCPL}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=CGB}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=CG}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VPPCPL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 90 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=CG}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=CGB}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VSS}
T {CG lift. The followers take CG to about 0.55 V in 0.2 ns at ss_cold, where the 0.41 uA/um PMOS would need several ns.} 380 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VPPCPL}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=SEL}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=CF}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=CF}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=CPLSEL}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=CG}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
T {CPL switches, n-wells on VPPCPL} 1220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MC1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l33 lab=VPPCPL}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l34 lab=CGB}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l35 lab=CPL}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l36 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -590 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l38 lab=CG}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l39 lab=CPL}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l40 lab=VPPCPL}
T {WL enable NAND on VPPWL} 1220 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -420 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l41 lab=WGB}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l42 lab=WLEN}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l43 lab=WS}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -250 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l45 lab=WS}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l46 lab=SEL}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 0 0 {name=MP6 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l49 lab=VPPWL}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l50 lab=SEL}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l51 lab=WGB}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l52 lab=VPPWL}
C {sky130_fd_pr/pfet_01v8.sym} 1240 90 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l53 lab=VPPWL}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l54 lab=WLEN}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l55 lab=WGB}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l56 lab=VPPWL}
T {WL driver, n-well on VPPWL} 1220 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MW1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l57 lab=VPPWL}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l58 lab=WGB}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l59 lab=WL}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l60 lab=VPPWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 430 0 0 {name=MW2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l61 lab=WL}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l62 lab=WGB}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l64 lab=VSS}
T {WL off when WLEN falls. WOFF is powered from SEL, so it rises at VDDH strength and the driver is off within 0.2 ns at ss_cold. MO1 has its n-well on SEL, and MO3 returns WOFF to SEL once the row is deselected.} 2060 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -760 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l65 lab=SEL}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l66 lab=WLEN}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l67 lab=WOFF}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l68 lab=SEL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -590 0 0 {name=MO2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l69 lab=WOFF}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l70 lab=WLEN}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -420 0 0 {name=MO3 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l73 lab=WOFF}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l74 lab=WGB}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l75 lab=SEL}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -250 0 0 {name=MF W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l78 lab=WOFF}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l79 lab=WGB}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -80 0 0 {name=MW3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l81 lab=WL}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l82 lab=WOFF}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l84 lab=VSS}
T {WOFF carries 13 fF of wire in the drawn core and must rise within the 0.5 ns before SEL falls} 2140 -770 0 0 0.15 0.15 {}
T {Lifts WGB from WOFF against 21 fF of wire in the drawn core} 2140 -260 0 0 0.15 0.15 {}
T {Holds WL at VSS while WGB is still rising on a low VPPWL at ss_cold} 2140 -90 0 0 0.15 0.15 {}
