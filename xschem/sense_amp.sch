v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {sense_amp.sch  StrongARM sense amplifier and output latch} 0 -1000 0 0 0.4 0.4 {}
T {SAE low isolates the latch, so Q holds through sleep and any pause of CLK.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=SAE}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VSS}
T {tail, SAE direct} 380 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -800 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l4 lab=VSS}
T {input pair, offset sigma 10.6 mV at tt} 380 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -630 0 0 {name=MNI1 W=2.5 L=0.25 nf=1 mult=1
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l5 lab=X1}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=BL}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -460 0 0 {name=MNI2 W=2.5 L=0.25 nf=1 mult=1
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l9 lab=X2}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=BLB}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l12 lab=TAIL}
T {cross-coupled pair, small for the VDDH charge} 380 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNC1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l13 lab=O1}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l14 lab=O2}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 lab=X1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MNC2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l17 lab=O2}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l18 lab=O1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l20 lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=MPC1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 80 0 1 {name=l21 lab=O1}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 lab=O2}
C {devices/lab_pin.sym} 420 50 0 1 {name=l23 lab=VDDH}
C {devices/lab_pin.sym} 420 20 0 1 {name=l24 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPC2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l25 lab=O2}
C {devices/lab_pin.sym} 380 220 0 0 {name=l26 lab=O1}
C {devices/lab_pin.sym} 420 220 0 1 {name=l27 lab=VDDH}
C {devices/lab_pin.sym} 420 190 0 1 {name=l28 lab=VDDH}
T {all four nodes reset, no memory of the last read} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 390 0 0 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l29 lab=O1}
C {devices/lab_pin.sym} 380 390 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} 420 390 0 1 {name=l31 lab=VDDH}
C {devices/lab_pin.sym} 420 360 0 1 {name=l32 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l33 lab=O2}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l35 lab=VDDH}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l36 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 820 -630 0 0 {name=MPR3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l37 lab=X1}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l38 lab=SAE}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l39 lab=VDDH}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 820 -460 0 0 {name=MPR4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l41 lab=X2}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l43 lab=VDDH}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l44 lab=VDDH}
T {SET rises when BL is above BLB} 800 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -290 0 0 {name=MPS W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l45 lab=SET}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l46 lab=O1}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l48 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -120 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=SET}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l50 lab=O1}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l52 lab=VSS}
T {RST rises when BLB is above BL} 800 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 50 0 0 {name=MPRS W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 80 0 1 {name=l53 lab=RST}
C {devices/lab_pin.sym} 800 50 0 0 {name=l54 lab=O2}
C {devices/lab_pin.sym} 840 50 0 1 {name=l55 lab=VDDH}
C {devices/lab_pin.sym} 840 20 0 1 {name=l56 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 220 0 0 {name=MNRS W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 190 0 1 {name=l57 lab=RST}
C {devices/lab_pin.sym} 800 220 0 0 {name=l58 lab=O2}
C {devices/lab_pin.sym} 840 220 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 840 250 0 1 {name=l60 lab=VSS}
T {SR latch on VDD, weak enough to overturn} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 390 0 0 {name=MPLQ W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 420 0 1 {name=l61 lab=Q}
C {devices/lab_pin.sym} 800 390 0 0 {name=l62 lab=QN}
C {devices/lab_pin.sym} 840 390 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 840 360 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -800 0 0 {name=MNLQ W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l66 lab=QN}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -630 0 0 {name=MPLN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l69 lab=QN}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1260 -660 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -460 0 0 {name=MNLN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l73 lab=QN}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l74 lab=Q}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l76 lab=VSS}
T {latch inputs open only while SAE is high} 1220 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -290 0 0 {name=MNEF W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=l77 lab=FOOT}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l78 lab=SAE}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -120 0 0 {name=MNEH W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l82 lab=SAE}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l84 lab=HEAD}
T {set, Q raised by a follower from VDD} 1220 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 50 0 0 {name=MNSN W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 20 0 1 {name=l85 lab=QN}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l86 lab=SET}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l88 lab=FOOT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 220 0 0 {name=MNSQ W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l89 lab=HEAD}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l90 lab=SET}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l92 lab=Q}
T {reset} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 390 0 0 {name=MNRQ W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l93 lab=Q}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l94 lab=RST}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l96 lab=FOOT}
