v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {shift_latch.sch  input latch from VDD to VDDH} 0 -1000 0 0 0.4 0.4 {}
T {Transparent while LE is high. A VDD-level D pulls X or Y low against weak VDDH pull-ups.} 0 -960 0 0 0.25 0.25 {}
T {The reset leg returns through D itself, so no inverter on VDD is needed. The low side is held only dynamically while LE is low, so a weak gate on VDD can still drive D while LE is high.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=D}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=LE}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VSS}
T {pull-ups long and narrow, so a leg wins at fs_cold} 380 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPX W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=Y}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VDDH}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 400 -630 0 0 {name=MPY W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VDDH}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l8 lab=VDDH}
T {set leg, D high pulls X low} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -460 0 0 {name=MNLX W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=LE}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l12 lab=SX}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNDX W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l13 lab=SX}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 lab=VSS}
T {reset leg, D low pulls Y low through the pin} 380 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=MNLY W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l17 lab=Y}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l18 lab=LE}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l20 lab=SY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MNDY W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l21 lab=SY}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 420 50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l24 lab=D}
T {output inverters} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPQ W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 1 {name=l25 lab=Q}
C {devices/lab_pin.sym} 380 220 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l27 lab=VDDH}
C {devices/lab_pin.sym} 420 190 0 1 {name=l28 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 390 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 360 0 1 {name=l29 lab=Q}
C {devices/lab_pin.sym} 380 390 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=MPQB W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l33 lab=QB}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l35 lab=VDDH}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l36 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -630 0 0 {name=MNQB W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l37 lab=QB}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l40 lab=VSS}
