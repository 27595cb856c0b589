v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {sense_amp.sch  StrongARM sense amplifier and output latch} 0 -1000 0 0 0.4 0.4 {}
T {StrongARM on VDDP, reset while SAE is low. O1 falls when BL is above BLB, which sets Q.} 0 -960 0 0 0.25 0.25 {}
T {The NAND latch is on VDD and its LQ node is Q. CLAMP high opens both latch inputs, so Q holds while VDDP is off.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=SAE}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=CLAMP}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=VSS}
T {SAE drives the tail and output resets directly, because a buffer's PMOS rise costs 0.5 ns.} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MNT W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
T {input pair, long for matching} 380 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MNI1 W=3 L=0.25 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=X1}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=MNI2 W=3 L=0.25 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=X2}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VSS}
T {cross-coupled NMOS} 380 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MNC1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=O1}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=O2}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=X1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MNC2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=O2}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=O1}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=X2}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VSS}
T {cross-coupled PMOS} 380 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MPC1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=O2}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=O1}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPC2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDDP}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=O1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=O2}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VDDP}
T {output reset} 380 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 430 0 0 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=VDDP}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=O1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 820 -760 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=O2}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VDDP}
T {slow SAE copy for the other resets} 800 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -590 0 0 {name=MNSD1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=SAEB}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=SAE}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -420 0 0 {name=MPSD1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=VDDP}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=SAEB}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VDDP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -250 0 0 {name=MNSD2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=SAED}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=SAEB}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=MPSD2 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=SAEB}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=SAED}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VDDP}
T {X1 and X2 reset. They stay on briefly into the evaluation, which the input pair outdrives.} 800 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 90 0 0 {name=MPR3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=VDDP}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=SAED}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=X1}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MPR4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=VDDP}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=SAED}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=X2}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VDDP}
T {clamp inverter} 800 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 430 0 0 {name=MNCL W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=CLAMPB}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=CLAMP}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MPCL W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l66 lab=CLAMP}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l67 lab=CLAMPB}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l68 lab=VDD}
T {Input isolation. With CLAMP high the gates G1 and G2 are held at VDD.} 1220 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -590 0 0 {name=MNG1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l69 lab=G1}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l70 lab=CLAMPB}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l71 lab=O1}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=MPG1 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l73 lab=O1}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=CLAMP}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l75 lab=G1}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MPH1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l78 lab=CLAMPB}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l79 lab=G1}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -80 0 0 {name=MNG2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l81 lab=G2}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l82 lab=CLAMPB}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l83 lab=O2}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 90 0 0 {name=MPG2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l85 lab=O2}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l86 lab=CLAMP}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l87 lab=G2}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MPH2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l90 lab=CLAMPB}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l91 lab=G2}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l92 lab=VDD}
T {G1 and G2 reset, so O1 and O2 need not recharge the MPS1 and MPS2 gates alone} 1220 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 430 0 0 {name=MPGR1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l94 lab=SAED}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l95 lab=G1}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MPGR2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l98 lab=SAED}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l99 lab=G2}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l100 lab=VDD}
T {Set side. MPS1 drives the Q load directly, so Q needs no further stage.} 1640 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -590 0 0 {name=MPS1 W=5 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1640 -590 0 0 {name=l102 lab=G1}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l103 lab=Q}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -420 0 0 {name=MPK1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l106 lab=LQB}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l107 lab=Q}
C {devices/lab_pin.sym} 1680 -420 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -250 0 0 {name=MNK1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -280 0 1 {name=l109 lab=Q}
C {devices/lab_pin.sym} 1640 -250 0 0 {name=l110 lab=LQB}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l111 lab=NK1}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -80 0 0 {name=MNO1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l113 lab=NK1}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l114 lab=O1}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l116 lab=VSS}
T {CLAMP holds the latch input at 1 whatever O1 does.} 1640 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 90 0 0 {name=MNH1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 60 0 1 {name=l117 lab=NK1}
C {devices/lab_pin.sym} 1640 90 0 0 {name=l118 lab=CLAMP}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1680 90 0 1 {name=l120 lab=VSS}
T {reset side, mirror of the set side} 1640 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 260 0 0 {name=MPS2 W=5 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l122 lab=G2}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l123 lab=LQB}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 430 0 0 {name=MPK2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l126 lab=Q}
C {devices/lab_pin.sym} 1680 460 0 1 {name=l127 lab=LQB}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -760 0 0 {name=MNK2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l129 lab=LQB}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l130 lab=Q}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l131 lab=NK2}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -590 0 0 {name=MNO2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l133 lab=NK2}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l134 lab=O2}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -420 0 0 {name=MNH2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l137 lab=NK2}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l138 lab=CLAMP}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l140 lab=VSS}
