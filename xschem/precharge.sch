v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {precharge.sch  bitline precharge and equaliser} 0 -1000 0 0 0.4 0.4 {}
T {PRE_B low precharges BL and BLB to VDDP. PRE_B load is about 2.7 fF at tt.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=PRE_B}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=BL}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=BLB}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDDP}
T {BL pull-up, 1.5 um} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -760 0 0 {name=MPBL W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=VDDP}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VDDP}
T {BLB pull-up, 1.5 um} 380 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -590 0 0 {name=MPBLB W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=VDDP}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=PRE_B}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VDDP}
T {equaliser, 0.5 um} 380 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPEQ W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=PRE_B}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDDP}
