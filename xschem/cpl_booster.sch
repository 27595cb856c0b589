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
T {The kick path (KA to J4, then S2 and S3) is skewed for the rising BOOST_CPL edge. A separate restore path} 0 -835 0 0 0.25 0.25 {}
T {(RA, RB, RC) turns it back with lvt NMOS, since its own weak PMOS would take several ns.} 0 -810 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BOOST_CPL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CPLRDY}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=VPPCPL}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VSS}
T {kick input} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=KA}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -590 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=KA}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VDD}
T {restore input} 380 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MR1 W=2.3 L=0.15 nf=1 mult=1
ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=RA}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MR1N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=RA}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
T {restore enables, RB low and RC high at rest and on restore} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MR2 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=RB}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=RA}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MR2P W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=KA}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=RB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MR3 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=RB}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=RC}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MR3N W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=RC}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=RB}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
T {The NMOS lifts KA on restore, so the PMOS it drives stop fighting the restore pull-downs.} 800 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -760 0 0 {name=MNLA W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=RA}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=KA}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VSS}
T {plates low sense} 800 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -590 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=B1}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=B1L}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -420 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=B1L}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=B1}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -250 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=B2}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=B2L}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -80 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=B2L}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=B2}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VSS}
T {rest with both plates low} 800 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 90 0 0 {name=MN5 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=PB}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=RC}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=PS1}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 260 0 0 {name=MN6 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=PS1}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=B1L}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=PS2}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 430 0 0 {name=MN7 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=PS2}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=B2L}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l66 lab=RC}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l67 lab=PB}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -590 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l70 lab=B1L}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l71 lab=PB}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=B2L}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l75 lab=PB}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l76 lab=VDD}
T {precharge enable} 1220 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -250 0 0 {name=MN8 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l77 lab=P}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 0 0 {name=MP8 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l82 lab=PB}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l83 lab=P}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l84 lab=VDD}
T {stage 1 precharge driver on N1, turned off by KA} 1220 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 90 0 0 {name=MN9 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l85 lab=PG1}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l86 lab=P}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l87 lab=PGS1}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MN9B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l89 lab=PGS1}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l90 lab=RA}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 430 0 0 {name=MP9 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l93 lab=N1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l94 lab=KA}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l95 lab=PG1}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l96 lab=N1}
T {stage 1 precharge switch} 1640 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MPRE1 W=30 L=0.15 nf=1 mult=1
ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l97 lab=N1}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l98 lab=PG1}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l100 lab=N1}
T {stage 2 precharge driver on VPPCPL} 1640 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -590 0 0 {name=MN10 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l101 lab=PG2}
C {devices/lab_pin.sym} 1640 -590 0 0 {name=l102 lab=P}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l103 lab=PGS2}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -420 0 0 {name=MN10B W=0.8 L=0.15 nf=1 mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l105 lab=PGS2}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l106 lab=RA}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1680 -420 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -250 0 0 {name=MP10 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -280 0 1 {name=l109 lab=VPPCPL}
C {devices/lab_pin.sym} 1640 -250 0 0 {name=l110 lab=KA}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l111 lab=PG2}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l112 lab=VPPCPL}
T {stage 2 precharge switch} 1640 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -80 0 0 {name=MPRE2 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l113 lab=VPPCPL}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l114 lab=PG2}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l116 lab=VPPCPL}
T {stage 1 kick. On restore the lvt NMOS overpowers the PMOS while KA is still low.} 1640 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 90 0 0 {name=MP13 W=28 L=0.15 nf=1 mult=1
ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 60 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1640 90 0 0 {name=l118 lab=KA}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l119 lab=J3}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 260 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l121 lab=J3}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l122 lab=KA}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 430 0 0 {name=MN13R W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l125 lab=J3}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l126 lab=RA}
C {devices/lab_pin.sym} 1680 460 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -760 0 0 {name=MN14 W=24 L=0.15 nf=1 mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l129 lab=J4}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l130 lab=J3}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -590 0 0 {name=MP14 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l134 lab=RB}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l135 lab=J4}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l136 lab=VDD}
T {The NMOS lifts J4 to VDD less a threshold at once on restore, so the driver turns off before the PMOS has finished.} 2060 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -420 0 0 {name=MNLJ W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l138 lab=RC}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l139 lab=J4}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l140 lab=VSS}
T {stage 1 bottom plate driver} 2060 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -250 0 0 {name=MPB1 W=300 L=0.15 nf=1 mult=1
ad=87 as=87 pd=600.6 ps=600.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l142 lab=J4}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l143 lab=B1}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l144 lab=VDD}
T {restore pull-down} 2060 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -80 0 0 {name=MNB1 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l145 lab=B1}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l146 lab=RC}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l148 lab=VSS}
T {stage 1 capacitor} 2060 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 90 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 60 0 1 {name=l149 lab=N1}
C {devices/lab_pin.sym} 2080 120 0 1 {name=l150 lab=B1}
T {Stage 2 kick. It starts from the stage 1 driver gate, so stage 2 always follows stage 1.} 2060 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=MP16 W=32 L=0.15 nf=1 mult=1
ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2060 260 0 0 {name=l152 lab=J4}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l153 lab=S2}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 430 0 0 {name=MN16 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l155 lab=S2}
C {devices/lab_pin.sym} 2060 430 0 0 {name=l156 lab=J4}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -760 0 0 {name=MN16R W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -790 0 1 {name=l159 lab=S2}
C {devices/lab_pin.sym} 2480 -760 0 0 {name=l160 lab=RC}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 2520 -760 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -590 0 0 {name=MN17 W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l163 lab=S3}
C {devices/lab_pin.sym} 2480 -590 0 0 {name=l164 lab=S2}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -420 0 0 {name=MP17 W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 2480 -420 0 0 {name=l168 lab=RB}
C {devices/lab_pin.sym} 2520 -390 0 1 {name=l169 lab=S3}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -250 0 0 {name=MNLS W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l172 lab=RC}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l173 lab=S3}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l174 lab=VSS}
T {stage 2 bottom plate driver} 2480 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -80 0 0 {name=MPB2 W=240 L=0.15 nf=1 mult=1
ad=69.6 as=69.6 pd=480.6 ps=480.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -110 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l176 lab=S3}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l177 lab=B2}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=l178 lab=VDD}
T {restore pull-down} 2480 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 90 0 0 {name=MNB2 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l179 lab=B2}
C {devices/lab_pin.sym} 2480 90 0 0 {name=l180 lab=RC}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l182 lab=VSS}
T {stage 2 capacitor} 2480 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 260 0 0 {name=C2 model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l183 lab=VPPCPL}
C {devices/lab_pin.sym} 2500 290 0 1 {name=l184 lab=B2}
T {The regular NMOS on B2 closes the switch only once B2 is near VDD, so the stage 2 kick is not slowed by N1.} 2480 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 430 0 0 {name=MN18 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l185 lab=GC}
C {devices/lab_pin.sym} 2480 430 0 0 {name=l186 lab=B2}
C {devices/lab_pin.sym} 2520 460 0 1 {name=l187 lab=GS}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -760 0 0 {name=MN18B W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -790 0 1 {name=l189 lab=GS}
C {devices/lab_pin.sym} 2900 -760 0 0 {name=l190 lab=B1}
C {devices/lab_pin.sym} 2940 -730 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2940 -760 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -590 0 0 {name=MN19 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -620 0 1 {name=l193 lab=GCB}
C {devices/lab_pin.sym} 2900 -590 0 0 {name=l194 lab=P}
C {devices/lab_pin.sym} 2940 -560 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 2940 -590 0 1 {name=l196 lab=VSS}
T {Long channel, so the kick pull-down of GC barely fights it under boost.} 2900 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -420 0 0 {name=MP19 W=0.42 L=0.3 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -450 0 1 {name=l197 lab=N1}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=l198 lab=GCB}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=l199 lab=GC}
C {devices/lab_pin.sym} 2940 -420 0 1 {name=l200 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -250 0 0 {name=MP19B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=l201 lab=N1}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l202 lab=GC}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l203 lab=GCB}
C {devices/lab_pin.sym} 2940 -250 0 1 {name=l204 lab=N1}
T {GC keeper on restore. It holds GC at VSS while the plates fall, until P returns.} 2900 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -80 0 0 {name=MNGK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -110 0 1 {name=l205 lab=GC}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l206 lab=RC}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l207 lab=GK}
C {devices/lab_pin.sym} 2940 -80 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 90 0 0 {name=MNGKB W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l209 lab=GK}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l210 lab=PB}
C {devices/lab_pin.sym} 2940 120 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 2940 90 0 1 {name=l212 lab=VSS}
T {The NMOS lifts GC to VDD less a threshold at rest, so the switch opens without waiting for the weak PMOS.} 2900 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 260 0 0 {name=MNGC W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2900 260 0 0 {name=l214 lab=P}
C {devices/lab_pin.sym} 2940 290 0 1 {name=l215 lab=GC}
C {devices/lab_pin.sym} 2940 260 0 1 {name=l216 lab=VSS}
T {control switch} 2900 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 430 0 0 {name=MCS W=24 L=0.15 nf=1 mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l217 lab=N1}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l218 lab=GC}
C {devices/lab_pin.sym} 2940 460 0 1 {name=l219 lab=VPPCPL}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l220 lab=N1}
T {ready after the switch closes} 3320 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -760 0 0 {name=MP23 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -790 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 3320 -760 0 0 {name=l222 lab=GC}
C {devices/lab_pin.sym} 3360 -730 0 1 {name=l223 lab=R1}
C {devices/lab_pin.sym} 3360 -760 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -590 0 0 {name=MN23 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -620 0 1 {name=l225 lab=R1}
C {devices/lab_pin.sym} 3320 -590 0 0 {name=l226 lab=GC}
C {devices/lab_pin.sym} 3360 -560 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 3360 -590 0 1 {name=l228 lab=VSS}
T {CPLRDY falls once P returns, without waiting for GC to climb to N1.} 3320 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -420 0 0 {name=MN23P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -450 0 1 {name=l229 lab=R1}
C {devices/lab_pin.sym} 3320 -420 0 0 {name=l230 lab=P}
C {devices/lab_pin.sym} 3360 -390 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3360 -420 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 -250 0 0 {name=MN24 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 -280 0 1 {name=l233 lab=R2}
C {devices/lab_pin.sym} 3320 -250 0 0 {name=l234 lab=R1}
C {devices/lab_pin.sym} 3360 -220 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 3360 -250 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -80 0 0 {name=MP24 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -110 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 3320 -80 0 0 {name=l238 lab=R1}
C {devices/lab_pin.sym} 3360 -50 0 1 {name=l239 lab=R2}
C {devices/lab_pin.sym} 3360 -80 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 90 0 0 {name=MN25 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3360 60 0 1 {name=l241 lab=CPLRDY}
C {devices/lab_pin.sym} 3320 90 0 0 {name=l242 lab=R2}
C {devices/lab_pin.sym} 3360 120 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 3360 90 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 260 0 0 {name=MP25 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3360 230 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 3320 260 0 0 {name=l246 lab=R2}
C {devices/lab_pin.sym} 3360 290 0 1 {name=l247 lab=CPLRDY}
C {devices/lab_pin.sym} 3360 260 0 1 {name=l248 lab=VDD}
