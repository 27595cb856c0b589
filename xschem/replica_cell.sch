v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {replica_cell.sch  bitcell held at 0 for the replica bitline} 0 -560 0 0 0.4 0.4 {}
T {Same devices as the bitcell, with QB tied to the CPL so Q always holds 0.} 0 -520 0 0 0.25 0.25 {}
T {RBL sees a cell reading 0 on the same boosted WL and CPL as the row.} 0 -495 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -420 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 0 -330 0 0 {name=p4 lab=CPL}
C {devices/iopin.sym} 0 -300 0 0 {name=p5 lab=VSS}
T {dummy pull-ups, loading the CPL as a cell does} 180 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -370 0 0 {name=MPUL W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l1 lab=CPL}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l2 lab=CPL}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=CPL}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l4 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 440 -370 0 0 {name=MPUR W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l5 lab=CPL}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l7 lab=CPL}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l8 lab=CPL}
T {left pull-down on, gated by the CPL as in a cell read} 180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MPDL W=0.55 L=0.15 nf=1 mult=1
ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l10 lab=CPL}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 0 {name=MPDR W=0.55 L=0.15 nf=1 mult=1
ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l13 lab=CPL}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l16 lab=VSS}
T {right pass gate shorted, loading the WL only} 180 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -70 0 0 {name=MPGL W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l17 lab=RBL}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l20 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 440 -70 0 0 {name=MPGR W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l21 lab=CPL}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l24 lab=CPL}
