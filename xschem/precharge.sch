v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {precharge.sch  bitline precharge and equaliser on VDD} 0 -1000 0 0 0.4 0.4 {}
T {In sleep PRE and VDDH are at 0 V, so MPPG holds PB at VDD and the bitlines float.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=PRE}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VSS}
T {PREB on VDDH, drives only the follower} 380 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPPI W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1 lab=PREB}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=PRE}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VDDH}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -630 0 0 {name=MNPI W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l5 lab=PREB}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=PRE}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=VSS}
T {PB low, precharge on in 0.1 ns} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -460 0 0 {name=MNPG W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=PRE}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l12 lab=VSS}
T {follower from VDD, precharge off in 0.25 ns at ss_cold} 380 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNPF W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l14 lab=PREB}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 lab=PB}
T {finishes PB to VDD, holds it in sleep} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPPG W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l18 lab=PRE}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
T {1 um fingers for the most current per um, sized at sf and 0 C} 380 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=MPBL W=13 L=0.15 nf=13 mult=1
ad=2.03 as=2.03 pd=18.06 ps=18.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 80 0 1 {name=l21 lab=BL}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 420 50 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 20 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPBLB W=13 L=0.15 nf=13 mult=1
ad=2.03 as=2.03 pd=18.06 ps=18.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l25 lab=BLB}
C {devices/lab_pin.sym} 380 220 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 420 220 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 420 190 0 1 {name=l28 lab=VDD}
T {equaliser} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 390 0 0 {name=MPEQ W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l29 lab=BL}
C {devices/lab_pin.sym} 380 390 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 420 390 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 360 0 1 {name=l32 lab=BLB}
