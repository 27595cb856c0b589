v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {write_driver.sch  data latch and bitline write drivers} 0 -1000 0 0 0.4 0.4 {}
T {MNGL and MNGR return through the data devices of the opposite pull-down.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=LE}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WDEN}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=BL}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=BLB}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDDH}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=VSS}
T {D held from the clock edge to the access end} 380 -880 0 0 0.2 0.2 {}
C {shift_latch.sym} 400 -800 0 0 {name=XLATCH}
C {devices/lab_pin.sym} 320 -790 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l2 lab=LE}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l3 lab=DQ}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l4 lab=DQB}
C {devices/lab_pin.sym} 320 -710 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l7 lab=VSS}
T {BL pull-down, gates at VDDH, 0.4 ns to 0.1 V at ss_cold} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -460 0 0 {name=MNDLE W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l8 lab=BL}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l9 lab=WDEN}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l11 lab=NL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNDLD W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l12 lab=NL}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l13 lab=DQB}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l15 lab=VSS}
T {BLB pull-down, WDEN device on the bitline side} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MNDRE W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=BLB}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 lab=WDEN}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l19 lab=NR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MNDRD W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l20 lab=NR}
C {devices/lab_pin.sym} 380 50 0 0 {name=l21 lab=DQ}
C {devices/lab_pin.sym} 420 50 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l23 lab=VSS}
T {GL, NAND of WDEN and DQ on VDD} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=MNGL W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l24 lab=GL}
C {devices/lab_pin.sym} 380 220 0 0 {name=l25 lab=WDEN}
C {devices/lab_pin.sym} 420 220 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 250 0 1 {name=l27 lab=NR}
C {sky130_fd_pr/pfet_01v8.sym} 400 390 0 0 {name=MPGLE W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l28 lab=GL}
C {devices/lab_pin.sym} 380 390 0 0 {name=l29 lab=WDEN}
C {devices/lab_pin.sym} 420 390 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 420 360 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=MPGLD W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l32 lab=GL}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l33 lab=DQ}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l35 lab=VDD}
T {holds BL at VDD while BLB is pulled down} 800 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -630 0 0 {name=MPUL W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l36 lab=BL}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l37 lab=GL}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l39 lab=VDD}
T {GR, NAND of WDEN and DQB on VDD} 800 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -460 0 0 {name=MNGR W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l40 lab=GR}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l41 lab=WDEN}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l43 lab=NL}
C {sky130_fd_pr/pfet_01v8.sym} 820 -290 0 0 {name=MPGRE W=0.7 L=0.15 nf=1 mult=1
ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l44 lab=GR}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l45 lab=WDEN}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -120 0 0 {name=MPGRD W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l48 lab=GR}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l49 lab=DQB}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l51 lab=VDD}
T {holds BLB at VDD while BL is pulled down} 800 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 50 0 0 {name=MPUR W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 80 0 1 {name=l52 lab=BLB}
C {devices/lab_pin.sym} 800 50 0 0 {name=l53 lab=GR}
C {devices/lab_pin.sym} 840 50 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 840 20 0 1 {name=l55 lab=VDD}
