v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {control_timer.sch  write pulse timer on a poly resistor} 0 -1000 0 0 0.4 0.4 {}
T {The WL stays boosted for an RC time after WLUP. The threshold is a VDDH inverter, so the time does not depend on VDDH.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=WTGO}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=WTDONE}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=VDDH}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPTG1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1 lab=WTGOB}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=WTGO}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VDDH}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 400 -630 0 0 {name=MNTG1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l5 lab=WTGOB}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=WTGO}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=VSS}
T {charge path and reset} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=MPT W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=TR}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=WTGOB}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VDDH}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l12 lab=VDDH}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -290 0 0 {name=RT L=210 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l13 lab=TR}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l14 lab=TIMER}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MNT W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=TIMER}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 lab=WTGOB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 50 0 0 {name=CT model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 1 {name=l20 lab=TIMER}
C {devices/lab_pin.sym} 400 80 0 1 {name=l21 lab=VSS}
T {threshold and output} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPTD1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l22 lab=TDB}
C {devices/lab_pin.sym} 380 220 0 0 {name=l23 lab=TIMER}
C {devices/lab_pin.sym} 420 220 0 1 {name=l24 lab=VDDH}
C {devices/lab_pin.sym} 420 190 0 1 {name=l25 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=MNTD1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 360 0 1 {name=l26 lab=TDB}
C {devices/lab_pin.sym} 380 390 0 0 {name=l27 lab=TIMER}
C {devices/lab_pin.sym} 420 390 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=MPTD21 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l30 lab=WTDONE}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l31 lab=TDB}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l32 lab=VDDH}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l33 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 820 -630 0 0 {name=MNTD21 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l34 lab=WTDONE}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l35 lab=TDB}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l37 lab=VSS}
