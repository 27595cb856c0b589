v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {cpl_booster.sch  two-stage cell power line booster} 0 -1000 0 0 0.4 0.4 {}
T {No plate moves until the select replica shows the row switch settled (K2H). Stage 1 (N1) is kicked first, stage 2 (VPPCPL)} 0 -960 0 0 0.25 0.25 {}
T {two stages later, when K3H also closes the control switch. The switch is closed at rest and opens at BOOST_CPL, so N1 and VPPCPL equalize between reads.} 0 -935 0 0 0.25 0.25 {}
T {Pre-drivers run on VDDH and every wide device takes its charge from VDD. Rest states are held from the inputs alone, so VDDH at 0 V is safe.} 0 -910 0 0 0.25 0.25 {}
T {On restore both plates fall with the precharge switches off and the control switch closed, and the switches close once both plates are low,} 0 -885 0 0 0.25 0.25 {}
T {because a PMOS at 0.8 V cannot resupply a 3.6 pF plate fall at ss_cold. This departs from design rule 5.} 0 -860 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -795 0 0 {name=p1 lab=BOOST_CPL}
C {devices/iopin.sym} 0 -765 0 0 {name=p2 lab=CPLSEL}
C {devices/iopin.sym} 0 -735 0 0 {name=p3 lab=CPLRDY}
C {devices/iopin.sym} 0 -705 0 0 {name=p4 lab=VPPCPL}
C {devices/iopin.sym} 0 -675 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} 0 -645 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -615 0 0 {name=p7 lab=VSS}
T {VDDH pre-drivers} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -760 0 0 {name=MPH1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=RH}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MNH1 W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=RH}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPH2 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=RH}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=KH}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MNH2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=KH}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=RH}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
T {Select replica. A row CGB stack discharges a copy of the CGB load from VDDH, 0.5 V above a row, so it settles after the row.} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MRP0 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=CPLSEL}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=EB}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MRPK W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=VDDH}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=KH}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=EB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MRN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=EB}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=CPLSEL}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=CSR}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MRN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=CSR}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=BOOST_CPL}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MRC1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l33 lab=VPPCPL}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l34 lab=EB}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l35 lab=VPPCPL}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l36 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -590 0 0 {name=MRC3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l37 lab=VPPCPL}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l38 lab=EB}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l39 lab=VPPCPL}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l40 lab=VPPCPL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -420 0 0 {name=MRC4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l42 lab=EB}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l44 lab=VSS}
T {kick enables, K2H for stage 1 and K3H for stage 2 and the control switch} 1220 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MPE3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l45 lab=VDDH}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l46 lab=EB}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l47 lab=EA}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l48 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -80 0 0 {name=MNE3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l49 lab=EA}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l50 lab=EB}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 90 0 0 {name=MPE4 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l54 lab=EA}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l55 lab=EC}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l56 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MNE4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l57 lab=EC}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l58 lab=EA}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 430 0 0 {name=MPE5 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l61 lab=VDDH}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l62 lab=EC}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l63 lab=K2H}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l64 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -760 0 0 {name=MNE5 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l65 lab=K2H}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l66 lab=EC}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -590 0 0 {name=MPE6 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l69 lab=VDDH}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l70 lab=K2H}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l71 lab=K3B}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l72 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -420 0 0 {name=MNE6 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l73 lab=K3B}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l74 lab=K2H}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -250 0 0 {name=MPE7 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l77 lab=VDDH}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l78 lab=K3B}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l79 lab=K3H}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l80 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -80 0 0 {name=MNE7 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l81 lab=K3H}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l82 lab=K3B}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l84 lab=VSS}
T {Kick done with both plates high. B2 drives a regular NMOS, which keeps the trip near 90% at the hot corners.} 2060 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 90 0 0 {name=MPD1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l85 lab=VDDH}
C {devices/lab_pin.sym} 2060 90 0 0 {name=l86 lab=K2H}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l87 lab=DBH}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l88 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MND4 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l89 lab=DBH}
C {devices/lab_pin.sym} 2060 260 0 0 {name=l90 lab=B2}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l91 lab=DS1}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 430 0 0 {name=MND2 W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l93 lab=DS1}
C {devices/lab_pin.sym} 2060 430 0 0 {name=l94 lab=B1}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l95 lab=DS2}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -760 0 0 {name=MND1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -790 0 1 {name=l97 lab=DS2}
C {devices/lab_pin.sym} 2900 -760 0 0 {name=l98 lab=K2H}
C {devices/lab_pin.sym} 2940 -730 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2940 -760 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -590 0 0 {name=MPD3 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -620 0 1 {name=l101 lab=VDDH}
C {devices/lab_pin.sym} 2900 -590 0 0 {name=l102 lab=DBH}
C {devices/lab_pin.sym} 2940 -560 0 1 {name=l103 lab=DH}
C {devices/lab_pin.sym} 2940 -590 0 1 {name=l104 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -420 0 0 {name=MND3 W=0.8 L=0.15 nf=1 mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -450 0 1 {name=l105 lab=DH}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=l106 lab=DBH}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2940 -420 0 1 {name=l108 lab=VSS}
T {rest detector, both plates low and no kick} 2900 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -250 0 0 {name=MPX1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=l109 lab=VDDH}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l110 lab=KH}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l111 lab=XS1}
C {devices/lab_pin.sym} 2940 -250 0 1 {name=l112 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -80 0 0 {name=MPX2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -110 0 1 {name=l113 lab=XS1}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l114 lab=B1}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l115 lab=XS2}
C {devices/lab_pin.sym} 2940 -80 0 1 {name=l116 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2920 90 0 0 {name=MPX3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l117 lab=XS2}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l118 lab=B2}
C {devices/lab_pin.sym} 2940 120 0 1 {name=l119 lab=XH}
C {devices/lab_pin.sym} 2940 90 0 1 {name=l120 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 260 0 0 {name=MNX1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l121 lab=XH}
C {devices/lab_pin.sym} 2900 260 0 0 {name=l122 lab=B1}
C {devices/lab_pin.sym} 2940 290 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2940 260 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 430 0 0 {name=MNX2 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l125 lab=XH}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l126 lab=B2}
C {devices/lab_pin.sym} 2940 460 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -760 0 0 {name=MNX3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -790 0 1 {name=l129 lab=XH}
C {devices/lab_pin.sym} 3740 -760 0 0 {name=l130 lab=KH}
C {devices/lab_pin.sym} 3780 -730 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3780 -760 0 1 {name=l132 lab=VSS}
T {rest hold from the input} 3740 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -590 0 0 {name=MPN W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -620 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3740 -590 0 0 {name=l134 lab=BOOST_CPL}
C {devices/lab_pin.sym} 3780 -560 0 1 {name=l135 lab=NB}
C {devices/lab_pin.sym} 3780 -590 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -420 0 0 {name=MNN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -450 0 1 {name=l137 lab=NB}
C {devices/lab_pin.sym} 3740 -420 0 0 {name=l138 lab=BOOST_CPL}
C {devices/lab_pin.sym} 3780 -390 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3780 -420 0 1 {name=l140 lab=VSS}
T {Stage 1 plate. The 16 um follower lifts B1 to 0.5 V in 0.5 ns at ss_cold, and the 300 um finisher gives about 50 uA over the last 0.3 V there.} 3740 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -250 0 0 {name=MF1 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -280 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3740 -250 0 0 {name=l142 lab=K2H}
C {devices/lab_pin.sym} 3780 -220 0 1 {name=l143 lab=B1}
C {devices/lab_pin.sym} 3780 -250 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -80 0 0 {name=MK1 W=300 L=0.15 nf=1 mult=1
ad=87 as=87 pd=600.58 ps=600.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -110 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3740 -80 0 0 {name=l146 lab=KG1}
C {devices/lab_pin.sym} 3780 -50 0 1 {name=l147 lab=B1}
C {devices/lab_pin.sym} 3780 -80 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 90 0 0 {name=MR1 W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 60 0 1 {name=l149 lab=B1}
C {devices/lab_pin.sym} 3740 90 0 0 {name=l150 lab=RH}
C {devices/lab_pin.sym} 3780 120 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 3780 90 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 260 0 0 {name=MRK1 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 230 0 1 {name=l153 lab=B1}
C {devices/lab_pin.sym} 3740 260 0 0 {name=l154 lab=NB}
C {devices/lab_pin.sym} 3780 290 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3780 260 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 430 0 0 {name=MHB1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 400 0 1 {name=l157 lab=B1}
C {devices/lab_pin.sym} 3740 430 0 0 {name=l158 lab=K3B}
C {devices/lab_pin.sym} 3780 460 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3780 430 0 1 {name=l160 lab=VSS}
T {stage 1 finisher gate} 4580 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -760 0 0 {name=MG1A W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -790 0 1 {name=l161 lab=KG1}
C {devices/lab_pin.sym} 4580 -760 0 0 {name=l162 lab=K2H}
C {devices/lab_pin.sym} 4620 -730 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 4620 -760 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -590 0 0 {name=MG1B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -620 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 4580 -590 0 0 {name=l166 lab=RH}
C {devices/lab_pin.sym} 4620 -560 0 1 {name=l167 lab=KG1}
C {devices/lab_pin.sym} 4620 -590 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -420 0 0 {name=MG1C W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -450 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 4580 -420 0 0 {name=l170 lab=BOOST_CPL}
C {devices/lab_pin.sym} 4620 -390 0 1 {name=l171 lab=KG1}
C {devices/lab_pin.sym} 4620 -420 0 1 {name=l172 lab=VDD}
T {Stage 2 plate, sized like stage 1 for its 0.45 pF plate.} 4580 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -80 0 0 {name=MF2 W=5 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -110 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 4580 -80 0 0 {name=l176 lab=K3H}
C {devices/lab_pin.sym} 4620 -50 0 1 {name=l177 lab=B2}
C {devices/lab_pin.sym} 4620 -80 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 90 0 0 {name=MK2 W=60 L=0.15 nf=1 mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 60 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 4580 90 0 0 {name=l180 lab=KG2}
C {devices/lab_pin.sym} 4620 120 0 1 {name=l181 lab=B2}
C {devices/lab_pin.sym} 4620 90 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 260 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l183 lab=B2}
C {devices/lab_pin.sym} 4580 260 0 0 {name=l184 lab=RH}
C {devices/lab_pin.sym} 4620 290 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 4620 260 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 430 0 0 {name=MRK2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 400 0 1 {name=l187 lab=B2}
C {devices/lab_pin.sym} 4580 430 0 0 {name=l188 lab=NB}
C {devices/lab_pin.sym} 4620 460 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 4620 430 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5440 -760 0 0 {name=MHB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5460 -790 0 1 {name=l191 lab=B2}
C {devices/lab_pin.sym} 5420 -760 0 0 {name=l192 lab=K3B}
C {devices/lab_pin.sym} 5460 -730 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 5460 -760 0 1 {name=l194 lab=VSS}
T {stage 2 finisher gate} 5420 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5440 -590 0 0 {name=MG2A W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5460 -620 0 1 {name=l195 lab=KG2}
C {devices/lab_pin.sym} 5420 -590 0 0 {name=l196 lab=K3H}
C {devices/lab_pin.sym} 5460 -560 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 5460 -590 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5440 -420 0 0 {name=MG2B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5460 -450 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 5420 -420 0 0 {name=l200 lab=RH}
C {devices/lab_pin.sym} 5460 -390 0 1 {name=l201 lab=KG2}
C {devices/lab_pin.sym} 5460 -420 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5440 -250 0 0 {name=MG2C W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5460 -280 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 5420 -250 0 0 {name=l204 lab=BOOST_CPL}
C {devices/lab_pin.sym} 5460 -220 0 1 {name=l205 lab=KG2}
C {devices/lab_pin.sym} 5460 -250 0 1 {name=l206 lab=VDD}
T {Stage 1 precharge, 60 um, and its gate on N1. The lift runs from KH until K2H, so it is off before N1 rises and never conducts back into VDD.} 5420 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 90 0 0 {name=MPRE1 W=60 L=0.15 nf=1 mult=1
ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5460 60 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 5420 90 0 0 {name=l210 lab=PG1}
C {devices/lab_pin.sym} 5460 120 0 1 {name=l211 lab=N1}
C {devices/lab_pin.sym} 5460 90 0 1 {name=l212 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 5440 260 0 0 {name=MQ1A W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5460 230 0 1 {name=l213 lab=N1}
C {devices/lab_pin.sym} 5420 260 0 0 {name=l214 lab=KG1}
C {devices/lab_pin.sym} 5460 290 0 1 {name=l215 lab=PG1}
C {devices/lab_pin.sym} 5460 260 0 1 {name=l216 lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5440 430 0 0 {name=MQ1B W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5460 400 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 5420 430 0 0 {name=l218 lab=KH}
C {devices/lab_pin.sym} 5460 460 0 1 {name=l219 lab=Q1S}
C {devices/lab_pin.sym} 5460 430 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 -760 0 0 {name=MQ1E W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 -790 0 1 {name=l221 lab=Q1S}
C {devices/lab_pin.sym} 6260 -760 0 0 {name=l222 lab=K3B}
C {devices/lab_pin.sym} 6300 -730 0 1 {name=l223 lab=PG1}
C {devices/lab_pin.sym} 6300 -760 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 -590 0 0 {name=MQ1C W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 -620 0 1 {name=l225 lab=PG1}
C {devices/lab_pin.sym} 6260 -590 0 0 {name=l226 lab=XH}
C {devices/lab_pin.sym} 6300 -560 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 6300 -590 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 -420 0 0 {name=MQ1D W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 -450 0 1 {name=l229 lab=PG1}
C {devices/lab_pin.sym} 6260 -420 0 0 {name=l230 lab=NB}
C {devices/lab_pin.sym} 6300 -390 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 6300 -420 0 1 {name=l232 lab=VSS}
T {Stage 2 precharge, 20 um, and its gate on VPPCPL. Together the two switches give about 5 uA at 50 mV and ss_cold.} 6260 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6280 -250 0 0 {name=MPRE2 W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6300 -280 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 6260 -250 0 0 {name=l234 lab=PG2}
C {devices/lab_pin.sym} 6300 -220 0 1 {name=l235 lab=VPPCPL}
C {devices/lab_pin.sym} 6300 -250 0 1 {name=l236 lab=VPPCPL}
C {sky130_fd_pr/pfet_01v8.sym} 6280 -80 0 0 {name=MQ2A W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6300 -110 0 1 {name=l237 lab=VPPCPL}
C {devices/lab_pin.sym} 6260 -80 0 0 {name=l238 lab=KG2}
C {devices/lab_pin.sym} 6300 -50 0 1 {name=l239 lab=PG2}
C {devices/lab_pin.sym} 6300 -80 0 1 {name=l240 lab=VPPCPL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 90 0 0 {name=MQ2B W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 60 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 6260 90 0 0 {name=l242 lab=KH}
C {devices/lab_pin.sym} 6300 120 0 1 {name=l243 lab=Q2S}
C {devices/lab_pin.sym} 6300 90 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 260 0 0 {name=MQ2E W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 230 0 1 {name=l245 lab=Q2S}
C {devices/lab_pin.sym} 6260 260 0 0 {name=l246 lab=K3B}
C {devices/lab_pin.sym} 6300 290 0 1 {name=l247 lab=PG2}
C {devices/lab_pin.sym} 6300 260 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6280 430 0 0 {name=MQ2C W=1.6 L=0.15 nf=1 mult=1
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6300 400 0 1 {name=l249 lab=PG2}
C {devices/lab_pin.sym} 6260 430 0 0 {name=l250 lab=XH}
C {devices/lab_pin.sym} 6300 460 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 6300 430 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 -760 0 0 {name=MQ2D W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7140 -790 0 1 {name=l253 lab=PG2}
C {devices/lab_pin.sym} 7100 -760 0 0 {name=l254 lab=NB}
C {devices/lab_pin.sym} 7140 -730 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 7140 -760 0 1 {name=l256 lab=VSS}
T {Control switch and its latch on N1. A pulse from KH until K2H opens it and K3H closes it. The latch NMOS hold GC at VSS through restore.} 7100 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7120 -590 0 0 {name=MCS W=24 L=0.15 nf=1 mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7140 -620 0 1 {name=l257 lab=N1}
C {devices/lab_pin.sym} 7100 -590 0 0 {name=l258 lab=GC}
C {devices/lab_pin.sym} 7140 -560 0 1 {name=l259 lab=VPPCPL}
C {devices/lab_pin.sym} 7140 -590 0 1 {name=l260 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 7120 -420 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7140 -450 0 1 {name=l261 lab=N1}
C {devices/lab_pin.sym} 7100 -420 0 0 {name=l262 lab=GCB}
C {devices/lab_pin.sym} 7140 -390 0 1 {name=l263 lab=GC}
C {devices/lab_pin.sym} 7140 -420 0 1 {name=l264 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 7120 -250 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7140 -280 0 1 {name=l265 lab=N1}
C {devices/lab_pin.sym} 7100 -250 0 0 {name=l266 lab=GC}
C {devices/lab_pin.sym} 7140 -220 0 1 {name=l267 lab=GCB}
C {devices/lab_pin.sym} 7140 -250 0 1 {name=l268 lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 -80 0 0 {name=MSE W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7140 -110 0 1 {name=l269 lab=GC}
C {devices/lab_pin.sym} 7100 -80 0 0 {name=l270 lab=GCB}
C {devices/lab_pin.sym} 7140 -50 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 7140 -80 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 90 0 0 {name=MSF W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7140 60 0 1 {name=l273 lab=GCB}
C {devices/lab_pin.sym} 7100 90 0 0 {name=l274 lab=GC}
C {devices/lab_pin.sym} 7140 120 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 7140 90 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 260 0 0 {name=MSC W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7140 230 0 1 {name=l277 lab=GC}
C {devices/lab_pin.sym} 7100 260 0 0 {name=l278 lab=K3H}
C {devices/lab_pin.sym} 7140 290 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 7140 260 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7120 430 0 0 {name=MSD W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7140 400 0 1 {name=l281 lab=GCB}
C {devices/lab_pin.sym} 7100 430 0 0 {name=l282 lab=KH}
C {devices/lab_pin.sym} 7140 460 0 1 {name=l283 lab=GDS}
C {devices/lab_pin.sym} 7140 430 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 -760 0 0 {name=MSD2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 -790 0 1 {name=l285 lab=GDS}
C {devices/lab_pin.sym} 7940 -760 0 0 {name=l286 lab=K3B}
C {devices/lab_pin.sym} 7980 -730 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 7980 -760 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 -590 0 0 {name=MSG W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 -620 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 7940 -590 0 0 {name=l290 lab=KH}
C {devices/lab_pin.sym} 7980 -560 0 1 {name=l291 lab=GGS}
C {devices/lab_pin.sym} 7980 -590 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 -420 0 0 {name=MSG2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 -450 0 1 {name=l293 lab=GGS}
C {devices/lab_pin.sym} 7940 -420 0 0 {name=l294 lab=K3B}
C {devices/lab_pin.sym} 7980 -390 0 1 {name=l295 lab=GC}
C {devices/lab_pin.sym} 7980 -420 0 1 {name=l296 lab=VSS}
T {CPLRDY driver. The follower lifts CPLRDY to about 0.5 V at once, and the 16 um PMOS (6 uA at ss_cold) finishes it.} 7940 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 -250 0 0 {name=MUB1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 -280 0 1 {name=l297 lab=UB}
C {devices/lab_pin.sym} 7940 -250 0 0 {name=l298 lab=DH}
C {devices/lab_pin.sym} 7980 -220 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 7980 -250 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 -80 0 0 {name=MUB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 -110 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 7940 -80 0 0 {name=l302 lab=RH}
C {devices/lab_pin.sym} 7980 -50 0 1 {name=l303 lab=UB}
C {devices/lab_pin.sym} 7980 -80 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7960 90 0 0 {name=MUB3 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 60 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 7940 90 0 0 {name=l306 lab=BOOST_CPL}
C {devices/lab_pin.sym} 7980 120 0 1 {name=l307 lab=UB}
C {devices/lab_pin.sym} 7980 90 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7960 260 0 0 {name=MU1 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 230 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 7940 260 0 0 {name=l310 lab=UB}
C {devices/lab_pin.sym} 7980 290 0 1 {name=l311 lab=CPLRDY}
C {devices/lab_pin.sym} 7980 260 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7960 430 0 0 {name=MU1F W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7980 400 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 7940 430 0 0 {name=l314 lab=DH}
C {devices/lab_pin.sym} 7980 460 0 1 {name=l315 lab=CPLRDY}
C {devices/lab_pin.sym} 7980 430 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8800 -760 0 0 {name=MU2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8820 -790 0 1 {name=l317 lab=CPLRDY}
C {devices/lab_pin.sym} 8780 -760 0 0 {name=l318 lab=XH}
C {devices/lab_pin.sym} 8820 -730 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 8820 -760 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8800 -590 0 0 {name=MU3 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8820 -620 0 1 {name=l321 lab=CPLRDY}
C {devices/lab_pin.sym} 8780 -590 0 0 {name=l322 lab=NB}
C {devices/lab_pin.sym} 8820 -560 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 8820 -590 0 1 {name=l324 lab=VSS}
T {MIM units of 6.32 um, one array with stage 2 in its centre column} 0 800 0 0 0.2 0.2 {}
T {stage 1 capacitor, 42 units of 6.32 um, 3.56 pF} 0 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 900 0 0 {name=C1U1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=lc1u1t lab=N1}
C {devices/lab_pin.sym} 20 930 0 1 {name=lc1u1b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 900 0 0 {name=C1U2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 870 0 1 {name=lc1u2t lab=N1}
C {devices/lab_pin.sym} 180 930 0 1 {name=lc1u2b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 900 0 0 {name=C1U3 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=lc1u3t lab=N1}
C {devices/lab_pin.sym} 340 930 0 1 {name=lc1u3b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C1U4 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 1 {name=lc1u4t lab=N1}
C {devices/lab_pin.sym} 500 930 0 1 {name=lc1u4b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 900 0 0 {name=C1U5 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=lc1u5t lab=N1}
C {devices/lab_pin.sym} 660 930 0 1 {name=lc1u5b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 900 0 0 {name=C1U6 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=lc1u6t lab=N1}
C {devices/lab_pin.sym} 820 930 0 1 {name=lc1u6b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 900 0 0 {name=C1U7 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=lc1u7t lab=N1}
C {devices/lab_pin.sym} 980 930 0 1 {name=lc1u7b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 900 0 0 {name=C1U8 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 1 {name=lc1u8t lab=N1}
C {devices/lab_pin.sym} 1140 930 0 1 {name=lc1u8b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=C1U9 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=lc1u9t lab=N1}
C {devices/lab_pin.sym} 1300 930 0 1 {name=lc1u9b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 900 0 0 {name=C1U10 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 1 {name=lc1u10t lab=N1}
C {devices/lab_pin.sym} 1460 930 0 1 {name=lc1u10b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 900 0 0 {name=C1U11 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lc1u11t lab=N1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lc1u11b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 900 0 0 {name=C1U12 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 1 {name=lc1u12t lab=N1}
C {devices/lab_pin.sym} 1780 930 0 1 {name=lc1u12b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 900 0 0 {name=C1U13 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=lc1u13t lab=N1}
C {devices/lab_pin.sym} 1940 930 0 1 {name=lc1u13b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=C1U14 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=lc1u14t lab=N1}
C {devices/lab_pin.sym} 2100 930 0 1 {name=lc1u14b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 900 0 0 {name=C1U15 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 870 0 1 {name=lc1u15t lab=N1}
C {devices/lab_pin.sym} 2260 930 0 1 {name=lc1u15b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 900 0 0 {name=C1U16 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=lc1u16t lab=N1}
C {devices/lab_pin.sym} 2420 930 0 1 {name=lc1u16b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 900 0 0 {name=C1U17 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 870 0 1 {name=lc1u17t lab=N1}
C {devices/lab_pin.sym} 2580 930 0 1 {name=lc1u17b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 900 0 0 {name=C1U18 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 870 0 1 {name=lc1u18t lab=N1}
C {devices/lab_pin.sym} 2740 930 0 1 {name=lc1u18b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 900 0 0 {name=C1U19 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 870 0 1 {name=lc1u19t lab=N1}
C {devices/lab_pin.sym} 2900 930 0 1 {name=lc1u19b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 900 0 0 {name=C1U20 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 870 0 1 {name=lc1u20t lab=N1}
C {devices/lab_pin.sym} 3060 930 0 1 {name=lc1u20b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1040 0 0 {name=C1U21 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=lc1u21t lab=N1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=lc1u21b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1040 0 0 {name=C1U22 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1010 0 1 {name=lc1u22t lab=N1}
C {devices/lab_pin.sym} 180 1070 0 1 {name=lc1u22b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1040 0 0 {name=C1U23 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 1 {name=lc1u23t lab=N1}
C {devices/lab_pin.sym} 340 1070 0 1 {name=lc1u23b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1040 0 0 {name=C1U24 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1010 0 1 {name=lc1u24t lab=N1}
C {devices/lab_pin.sym} 500 1070 0 1 {name=lc1u24b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1040 0 0 {name=C1U25 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 1 {name=lc1u25t lab=N1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=lc1u25b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1040 0 0 {name=C1U26 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 1 {name=lc1u26t lab=N1}
C {devices/lab_pin.sym} 820 1070 0 1 {name=lc1u26b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1040 0 0 {name=C1U27 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1010 0 1 {name=lc1u27t lab=N1}
C {devices/lab_pin.sym} 980 1070 0 1 {name=lc1u27b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1040 0 0 {name=C1U28 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1010 0 1 {name=lc1u28t lab=N1}
C {devices/lab_pin.sym} 1140 1070 0 1 {name=lc1u28b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1040 0 0 {name=C1U29 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=lc1u29t lab=N1}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=lc1u29b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1040 0 0 {name=C1U30 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=lc1u30t lab=N1}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=lc1u30b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1040 0 0 {name=C1U31 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=lc1u31t lab=N1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=lc1u31b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1040 0 0 {name=C1U32 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=lc1u32t lab=N1}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=lc1u32b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 1040 0 0 {name=C1U33 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=lc1u33t lab=N1}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=lc1u33b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1040 0 0 {name=C1U34 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=lc1u34t lab=N1}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=lc1u34b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1040 0 0 {name=C1U35 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1010 0 1 {name=lc1u35t lab=N1}
C {devices/lab_pin.sym} 2260 1070 0 1 {name=lc1u35b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 1040 0 0 {name=C1U36 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 1 {name=lc1u36t lab=N1}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=lc1u36b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1040 0 0 {name=C1U37 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1010 0 1 {name=lc1u37t lab=N1}
C {devices/lab_pin.sym} 2580 1070 0 1 {name=lc1u37b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 1040 0 0 {name=C1U38 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 1010 0 1 {name=lc1u38t lab=N1}
C {devices/lab_pin.sym} 2740 1070 0 1 {name=lc1u38b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1040 0 0 {name=C1U39 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1010 0 1 {name=lc1u39t lab=N1}
C {devices/lab_pin.sym} 2900 1070 0 1 {name=lc1u39b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 1040 0 0 {name=C1U40 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 1010 0 1 {name=lc1u40t lab=N1}
C {devices/lab_pin.sym} 3060 1070 0 1 {name=lc1u40b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1180 0 0 {name=C1U41 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=lc1u41t lab=N1}
C {devices/lab_pin.sym} 20 1210 0 1 {name=lc1u41b lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1180 0 0 {name=C1U42 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1150 0 1 {name=lc1u42t lab=N1}
C {devices/lab_pin.sym} 180 1210 0 1 {name=lc1u42b lab=B1}
T {stage 2 capacitor, 5 units of 6.32 um, 0.42 pF} 0 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1400 0 0 {name=C2U1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=lc2u1t lab=VPPCPL}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lc2u1b lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1400 0 0 {name=C2U2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1370 0 1 {name=lc2u2t lab=VPPCPL}
C {devices/lab_pin.sym} 180 1430 0 1 {name=lc2u2b lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1400 0 0 {name=C2U3 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=lc2u3t lab=VPPCPL}
C {devices/lab_pin.sym} 340 1430 0 1 {name=lc2u3b lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1400 0 0 {name=C2U4 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 1 {name=lc2u4t lab=VPPCPL}
C {devices/lab_pin.sym} 500 1430 0 1 {name=lc2u4b lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1400 0 0 {name=C2U5 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=lc2u5t lab=VPPCPL}
C {devices/lab_pin.sym} 660 1430 0 1 {name=lc2u5b lab=B2}
T {RH drives 50 fF of wire in the drawn core} 460 -770 0 0 0.15 0.15 {}
T {KH drives 42 fF of wire in the drawn core} 460 -430 0 0 0.15 0.15 {}
T {EB restore edge against 30 fF of wire. The replica stack keeps its size.} 460 -90 0 0 0.15 0.15 {}
T {EA and EC, sized for their wire} 1300 -260 0 0 0.15 0.15 {}
T {K3B drives 48 fF of wire in the drawn core} 2140 -600 0 0 0.15 0.15 {}
T {K3H drives 36 fF of wire} 2140 -260 0 0 0.15 0.15 {}
T {KG2 drives 31 fF of wire besides the 60 um gate} 5500 -600 0 0 0.15 0.15 {}
T {DH drives 19 fF of wire} 2980 -600 0 0 0.15 0.15 {}
T {XH stack against 34 fF of wire. It times the restore.} 2980 -260 0 0 0.15 0.15 {}
T {PG1 and PG2 release, sized for their wire} 6340 -600 0 0 0.15 0.15 {}
T {DBH carries 13 fF of wire in the drawn core} 2140 250 0 0 0.15 0.15 {}
