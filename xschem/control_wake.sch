v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {control_wake.sch  sleep and wake sequencer and clamps} 0 -1000 0 0 0.4 0.4 {}
T {Always on, from VDD. The counter is cleared by SLEEP and releases CLAMP at the second rising edge after the release.} 0 -960 0 0 0.25 0.25 {}
T {Every counter node only falls, through nfet_01v8_lvt, once per wake. The clamp latch is set only through CLAMPSETB, a captured SLEEP with no access running.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=SLEEP}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CLK}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=CLAMPSETB}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=WAKE}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=PREH}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=CPLSEL}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=WLEN}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=BOOST_CPL}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=BOOST_WL}
C {devices/iopin.sym} 0 -500 0 0 {name=p11 lab=WDEN}
C {devices/iopin.sym} 0 -470 0 0 {name=p12 lab=SAE}
C {devices/iopin.sym} 0 -440 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} 0 -410 0 0 {name=p14 lab=VSS}
T {sleep and clock inverters} 380 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPSI1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1 lab=SLPB}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -630 0 0 {name=MNSI1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l5 lab=SLPB}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=SLEEP}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=MPCI1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=CLKB}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNCI1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l13 lab=CLKB}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 lab=VSS}
T {armed on the first low clock phase after the release; long keepers, so SLEEP's reset wins} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPAR W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=AB}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l18 lab=SLPB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l21 lab=AB}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 420 50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l24 lab=AS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=MNA2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l25 lab=AS}
C {devices/lab_pin.sym} 380 220 0 0 {name=l26 lab=SLPB}
C {devices/lab_pin.sym} 420 220 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 250 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 390 0 0 {name=MPAI1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l29 lab=A}
C {devices/lab_pin.sym} 380 390 0 0 {name=l30 lab=AB}
C {devices/lab_pin.sym} 420 390 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 360 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -800 0 0 {name=MNAI1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l34 lab=AB}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -630 0 0 {name=MPAK W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l37 lab=AB}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l38 lab=A}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -460 0 0 {name=MNAK W=0.42 L=2 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l41 lab=AB}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l44 lab=VSS}
T {count 1 on the next rising edge} 800 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -290 0 0 {name=MPBR W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l45 lab=BB}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l46 lab=SLPB}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -120 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=BB}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l52 lab=BS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 50 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 20 0 1 {name=l53 lab=BS}
C {devices/lab_pin.sym} 800 50 0 0 {name=l54 lab=A}
C {devices/lab_pin.sym} 840 50 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 840 80 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 220 0 0 {name=MPBI1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 1 {name=l57 lab=COUNT1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l58 lab=BB}
C {devices/lab_pin.sym} 840 220 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 840 190 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 390 0 0 {name=MNBI1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 360 0 1 {name=l61 lab=COUNT1}
C {devices/lab_pin.sym} 800 390 0 0 {name=l62 lab=BB}
C {devices/lab_pin.sym} 840 390 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 840 420 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPBK W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l65 lab=BB}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l66 lab=COUNT1}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -630 0 0 {name=MNBK W=0.42 L=2 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -660 0 1 {name=l69 lab=BB}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l70 lab=COUNT1}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l72 lab=VSS}
T {armed again on the low phase} 1220 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -460 0 0 {name=MPCR W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l73 lab=CB}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l74 lab=SLPB}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -290 0 0 {name=MNC1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=l77 lab=CB}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l78 lab=CLKB}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l80 lab=CS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -120 0 0 {name=MNC2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l81 lab=CS}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l82 lab=COUNT1}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 50 0 0 {name=MPCIV1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l85 lab=C}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l86 lab=CB}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1260 20 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 220 0 0 {name=MNCIV1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l89 lab=C}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l90 lab=CB}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 390 0 0 {name=MPCK W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l93 lab=CB}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l94 lab=C}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -800 0 0 {name=MNCK W=0.42 L=2 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -830 0 1 {name=l97 lab=CB}
C {devices/lab_pin.sym} 1640 -800 0 0 {name=l98 lab=C}
C {devices/lab_pin.sym} 1680 -800 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1680 -770 0 1 {name=l100 lab=VSS}
T {count 2 releases the clamp latch; awake, every rising edge holds it low} 1640 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -630 0 0 {name=MPSET W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l101 lab=CLAMPN}
C {devices/lab_pin.sym} 1640 -630 0 0 {name=l102 lab=CLAMPSETB}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1680 -660 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -460 0 0 {name=MNR1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -490 0 1 {name=l105 lab=CLAMPN}
C {devices/lab_pin.sym} 1640 -460 0 0 {name=l106 lab=CLK}
C {devices/lab_pin.sym} 1680 -460 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=l108 lab=RS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -290 0 0 {name=MNR2 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l109 lab=RS}
C {devices/lab_pin.sym} 1640 -290 0 0 {name=l110 lab=C}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1680 -260 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -120 0 0 {name=MPKI1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -90 0 1 {name=l113 lab=CLAMPNB}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l114 lab=CLAMPN}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 50 0 0 {name=MNKI1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 20 0 1 {name=l117 lab=CLAMPNB}
C {devices/lab_pin.sym} 1640 50 0 0 {name=l118 lab=CLAMPN}
C {devices/lab_pin.sym} 1680 50 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 220 0 0 {name=MPKK W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l121 lab=CLAMPN}
C {devices/lab_pin.sym} 1640 220 0 0 {name=l122 lab=CLAMPNB}
C {devices/lab_pin.sym} 1680 220 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1680 190 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 390 0 0 {name=MNKK W=0.42 L=2 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l125 lab=CLAMPN}
C {devices/lab_pin.sym} 1640 390 0 0 {name=l126 lab=CLAMPNB}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1680 420 0 1 {name=l128 lab=VSS}
T {CLAMP driver: the clamp shifter's reset leg sinks its current through CLAMP} 2060 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -800 0 0 {name=MPKO1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -770 0 1 {name=l129 lab=CLAMP}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=l130 lab=CLAMPNB}
C {devices/lab_pin.sym} 2100 -800 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2100 -830 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -630 0 0 {name=MNKO1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -660 0 1 {name=l133 lab=CLAMP}
C {devices/lab_pin.sym} 2060 -630 0 0 {name=l134 lab=CLAMPNB}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2100 -600 0 1 {name=l136 lab=VSS}
T {pump enable and VDDH precharge} 2060 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -460 0 0 {name=MPWK1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l137 lab=WAKE}
C {devices/lab_pin.sym} 2060 -460 0 0 {name=l138 lab=CLAMP}
C {devices/lab_pin.sym} 2100 -460 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2100 -490 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -290 0 0 {name=MPWK2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -260 0 1 {name=l141 lab=WAKE}
C {devices/lab_pin.sym} 2060 -290 0 0 {name=l142 lab=SLEEP}
C {devices/lab_pin.sym} 2100 -290 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -120 0 0 {name=MNWK1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l145 lab=WAKE}
C {devices/lab_pin.sym} 2060 -120 0 0 {name=l146 lab=CLAMP}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l148 lab=WK_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 50 0 0 {name=MNWK2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l149 lab=WK_1}
C {devices/lab_pin.sym} 2060 50 0 0 {name=l150 lab=SLEEP}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MPPH1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l153 lab=PREH}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l154 lab=SLEEP}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l156 lab=PH_1}
C {sky130_fd_pr/pfet_01v8.sym} 2080 390 0 0 {name=MPPH2 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l157 lab=PH_1}
C {devices/lab_pin.sym} 2060 390 0 0 {name=l158 lab=COUNT1}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -800 0 0 {name=MNPH1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l161 lab=PREH}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l162 lab=SLEEP}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -630 0 0 {name=MNPH2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l165 lab=PREH}
C {devices/lab_pin.sym} 2480 -630 0 0 {name=l166 lab=COUNT1}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l168 lab=VSS}
T {clamps on every global net into the array and boosters} 2480 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -460 0 0 {name=MNCL1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -490 0 1 {name=l169 lab=CPLSEL}
C {devices/lab_pin.sym} 2480 -460 0 0 {name=l170 lab=CLAMP}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -290 0 0 {name=MNCL2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l173 lab=WLEN}
C {devices/lab_pin.sym} 2480 -290 0 0 {name=l174 lab=CLAMP}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -120 0 0 {name=MNCL3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l177 lab=BOOST_CPL}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l178 lab=CLAMP}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 50 0 0 {name=MNCL4 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l181 lab=BOOST_WL}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l182 lab=CLAMP}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 220 0 0 {name=MNCL5 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 190 0 1 {name=l185 lab=WDEN}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l186 lab=CLAMP}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 390 0 0 {name=MNCL6 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 360 0 1 {name=l189 lab=SAE}
C {devices/lab_pin.sym} 2480 390 0 0 {name=l190 lab=CLAMP}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l192 lab=VSS}
