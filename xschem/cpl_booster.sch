v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {cpl_booster.sch  two-stage cell power line booster} 0 -1000 0 0 0.4 0.4 {}
T {Stage 1 (N1) is kicked in isolation, then stage 2 (VPPCPL), then the control switch joins them.} 0 -960 0 0 0.25 0.25 {}
T {Stage 1 is kicked first, so N1 stays above VPPCPL and the control switch has its n-well and gate driver on N1.} 0 -935 0 0 0.25 0.25 {}
T {On restore both bottom plates fall with the precharge switches off and the control switch closed,} 0 -910 0 0 0.25 0.25 {}
T {so the top plates return to VDD on their own charge. The precharge switches close once both plates} 0 -885 0 0 0.25 0.25 {}
T {are low and only top up the charge that the cells drew.} 0 -860 0 0 0.25 0.25 {}
T {The kick path is skewed for the rising BOOST_CPL edge, and each plate is sensed by an lvt NMOS.} 0 -835 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BOOST_CPL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CPLRDY}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=VPPCPL}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VSS}
T {kick input} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=KA}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -590 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=KA}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VDD}
T {kick pre-driver} 380 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP2 W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=KA}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=KB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=KB}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=KA}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
T {plates low sense} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=B1}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=B1L}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 90 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=B1L}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=B1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MP4 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=B2}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=B2L}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=B2L}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=B2}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
T {rest with both plates low} 800 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -760 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=KA}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=PS1}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -590 0 0 {name=MN6 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=PS1}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=B1L}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=PS2}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -420 0 0 {name=MN7 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=PS2}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=B2L}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -250 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=KA}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=PB}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=B1L}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=PB}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 90 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=B2L}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=PB}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VDD}
T {The kick pulls P low at once, the plate sense only releases it.} 800 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 260 0 0 {name=MN8 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=P}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=KB}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 430 0 0 {name=MN8B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=P}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=PB}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MP8 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l66 lab=PB}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l67 lab=P}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l68 lab=VDD}
T {stage 1 precharge driver on N1} 1220 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -590 0 0 {name=MN9 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l69 lab=PG1}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l70 lab=P}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l71 lab=PGS1}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -420 0 0 {name=MN9B W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l73 lab=PGS1}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=KA}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MP9 W=24 L=0.15 nf=1 mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l77 lab=N1}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l78 lab=P}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l79 lab=PG1}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l80 lab=N1}
T {fast partial turn-off, the PMOS completes it} 1220 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -80 0 0 {name=MNPU1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l82 lab=KB}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l83 lab=PG1}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l84 lab=VSS}
T {stage 1 precharge switch} 1220 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 90 0 0 {name=MPRE1 W=30 L=0.15 nf=1 mult=1
ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l85 lab=N1}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l86 lab=PG1}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l88 lab=N1}
T {stage 2 precharge driver on VPPCPL} 1220 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MN10 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l89 lab=PG2}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l90 lab=P}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l91 lab=PGS2}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 430 0 0 {name=MN10B W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l93 lab=PGS2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l94 lab=KA}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MP10 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l97 lab=VPPCPL}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l98 lab=P}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l99 lab=PG2}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l100 lab=VPPCPL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -590 0 0 {name=MNPU2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1640 -590 0 0 {name=l102 lab=KB}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l103 lab=PG2}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l104 lab=VSS}
T {stage 2 precharge switch} 1640 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -420 0 0 {name=MPRE2 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l105 lab=VPPCPL}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l106 lab=PG2}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1680 -420 0 1 {name=l108 lab=VPPCPL}
T {stage 1 kick, once its switch is turning off} 1640 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -250 0 0 {name=MN11 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -280 0 1 {name=l109 lab=J2}
C {devices/lab_pin.sym} 1640 -250 0 0 {name=l110 lab=KB}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l111 lab=JS}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -80 0 0 {name=MN12 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l113 lab=JS}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l114 lab=PG1}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 90 0 0 {name=MP11 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 60 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1640 90 0 0 {name=l118 lab=KB}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l119 lab=J2}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 260 0 0 {name=MP12 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l122 lab=PG1}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l123 lab=J2}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l124 lab=VDD}
T {stage 1 kick buffer} 1640 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 430 0 0 {name=MP13 W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l126 lab=J2}
C {devices/lab_pin.sym} 1680 460 0 1 {name=l127 lab=J3}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -760 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l129 lab=J3}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l130 lab=J2}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -590 0 0 {name=MN14 W=14 L=0.15 nf=1 mult=1
ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l133 lab=J4}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l134 lab=J3}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -420 0 0 {name=MP14 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l138 lab=J3}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l139 lab=J4}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l140 lab=VDD}
T {The NMOS lifts J4 to VDD less a threshold on restore, so the driver turns off before the slow PMOS has finished.} 2060 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -250 0 0 {name=MNLJ W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l142 lab=J2}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l143 lab=J4}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l144 lab=VSS}
T {stage 1 bottom plate driver} 2060 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -80 0 0 {name=MPB1 W=150 L=0.15 nf=1 mult=1
ad=43.5 as=43.5 pd=300.6 ps=300.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l146 lab=J4}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l147 lab=B1}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l148 lab=VDD}
T {restore pull-down, slew limit} 2060 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 90 0 0 {name=MNB1 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l149 lab=B1}
C {devices/lab_pin.sym} 2060 90 0 0 {name=l150 lab=J4}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l152 lab=VSS}
T {stage 1 capacitor} 2060 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 260 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 230 0 1 {name=l153 lab=N1}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l154 lab=B1}
T {Stage 2 waits for B1 high on the kick and falls with B1 on the restore.} 2060 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 430 0 0 {name=MN15 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l155 lab=S1}
C {devices/lab_pin.sym} 2060 430 0 0 {name=l156 lab=B1}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l157 lab=SS}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -760 0 0 {name=MN15B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -790 0 1 {name=l159 lab=SS}
C {devices/lab_pin.sym} 2480 -760 0 0 {name=l160 lab=KB}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2520 -760 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -590 0 0 {name=MP15 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 2480 -590 0 0 {name=l164 lab=B1}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l165 lab=S1}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -420 0 0 {name=MP15B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 2480 -420 0 0 {name=l168 lab=KB}
C {devices/lab_pin.sym} 2520 -390 0 1 {name=l169 lab=S1}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 0 {name=MP16 W=14 L=0.15 nf=1 mult=1
ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l172 lab=S1}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l173 lab=S2}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -80 0 0 {name=MN16 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l175 lab=S2}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l176 lab=S1}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 90 0 0 {name=MN17 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l179 lab=S3}
C {devices/lab_pin.sym} 2480 90 0 0 {name=l180 lab=S2}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 260 0 0 {name=MP17 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l184 lab=S2}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l185 lab=S3}
C {devices/lab_pin.sym} 2520 260 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 430 0 0 {name=MNLS W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2480 430 0 0 {name=l188 lab=S1}
C {devices/lab_pin.sym} 2520 460 0 1 {name=l189 lab=S3}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l190 lab=VSS}
T {stage 2 bottom plate driver} 2900 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -760 0 0 {name=MPB2 W=100 L=0.15 nf=1 mult=1
ad=29 as=29 pd=200.6 ps=200.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -790 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2900 -760 0 0 {name=l192 lab=S3}
C {devices/lab_pin.sym} 2940 -730 0 1 {name=l193 lab=B2}
C {devices/lab_pin.sym} 2940 -760 0 1 {name=l194 lab=VDD}
T {restore pull-down, slew limit} 2900 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -590 0 0 {name=MNB2 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -620 0 1 {name=l195 lab=B2}
C {devices/lab_pin.sym} 2900 -590 0 0 {name=l196 lab=S3}
C {devices/lab_pin.sym} 2940 -560 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 2940 -590 0 1 {name=l198 lab=VSS}
T {stage 2 capacitor} 2900 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -420 0 0 {name=C2 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -450 0 1 {name=l199 lab=VPPCPL}
C {devices/lab_pin.sym} 2920 -390 0 1 {name=l200 lab=B2}
T {Control switch gate on N1. It closes once B2 is high and opens only when P returns, after both plates are low.} 2900 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -250 0 0 {name=MN18 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=l201 lab=GC}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l202 lab=B2}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l203 lab=GS}
C {devices/lab_pin.sym} 2940 -250 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -80 0 0 {name=MN18B W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -110 0 1 {name=l205 lab=GS}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l206 lab=S2}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 2940 -80 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 90 0 0 {name=MN19 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l209 lab=GCB}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l210 lab=P}
C {devices/lab_pin.sym} 2940 120 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2940 90 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 260 0 0 {name=MP19 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l213 lab=N1}
C {devices/lab_pin.sym} 2900 260 0 0 {name=l214 lab=GCB}
C {devices/lab_pin.sym} 2940 290 0 1 {name=l215 lab=GC}
C {devices/lab_pin.sym} 2940 260 0 1 {name=l216 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 2920 430 0 0 {name=MP19B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l217 lab=N1}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l218 lab=GC}
C {devices/lab_pin.sym} 2940 460 0 1 {name=l219 lab=GCB}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l220 lab=N1}
T {The NMOS lifts GC to VDD less a threshold at rest, so the switch opens without waiting for the weak PMOS.} 3320 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -760 0 0 {name=MNGC W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -790 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 3320 -760 0 0 {name=l222 lab=P}
C {devices/lab_pin.sym} 3360 -730 0 1 {name=l223 lab=GC}
C {devices/lab_pin.sym} 3360 -760 0 1 {name=l224 lab=VSS}
T {control switch} 3320 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -590 0 0 {name=MCS W=24 L=0.15 nf=1 mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -620 0 1 {name=l225 lab=N1}
C {devices/lab_pin.sym} 3320 -590 0 0 {name=l226 lab=GC}
C {devices/lab_pin.sym} 3360 -560 0 1 {name=l227 lab=VPPCPL}
C {devices/lab_pin.sym} 3360 -590 0 1 {name=l228 lab=N1}
T {ready after the switch closes} 3320 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -420 0 0 {name=MP23 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -450 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 3320 -420 0 0 {name=l230 lab=GC}
C {devices/lab_pin.sym} 3360 -390 0 1 {name=l231 lab=R1}
C {devices/lab_pin.sym} 3360 -420 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -250 0 0 {name=MN23 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -280 0 1 {name=l233 lab=R1}
C {devices/lab_pin.sym} 3320 -250 0 0 {name=l234 lab=GC}
C {devices/lab_pin.sym} 3360 -220 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 3360 -250 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -80 0 0 {name=MN24 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -110 0 1 {name=l237 lab=R2}
C {devices/lab_pin.sym} 3320 -80 0 0 {name=l238 lab=R1}
C {devices/lab_pin.sym} 3360 -50 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3360 -80 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 90 0 0 {name=MP24 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 60 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 3320 90 0 0 {name=l242 lab=R1}
C {devices/lab_pin.sym} 3360 120 0 1 {name=l243 lab=R2}
C {devices/lab_pin.sym} 3360 90 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 260 0 0 {name=MN25 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 230 0 1 {name=l245 lab=CPLRDY}
C {devices/lab_pin.sym} 3320 260 0 0 {name=l246 lab=R2}
C {devices/lab_pin.sym} 3360 290 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3360 260 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 430 0 0 {name=MP25 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 400 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l250 lab=R2}
C {devices/lab_pin.sym} 3360 460 0 1 {name=l251 lab=CPLRDY}
C {devices/lab_pin.sym} 3360 430 0 1 {name=l252 lab=VDD}
