v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {control_replica.sch  replica bitline precharge and detector} 0 -1000 0 0 0.4 0.4 {}
T {RBL is compared with a fraction of VDD, never with a VDDH gate threshold, because VDDH moves with load.} 0 -960 0 0 0.25 0.25 {}
T {The divider and the pair draw current only while DETEN is high.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=PRE}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=DETEN}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=TRIP}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VDDH}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=VSS}
T {RBL precharge as in a column: gate charge from VDD, off when PRE is 0 V in sleep} 380 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MPPI1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l1 lab=PREB}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l2 lab=PRE}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l3 lab=VDDH}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 400 -630 0 0 {name=MNPI1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -660 0 1 {name=l5 lab=PREB}
C {devices/lab_pin.sym} 380 -630 0 0 {name=l6 lab=PRE}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -460 0 0 {name=MNPG W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l10 lab=PRE}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -290 0 0 {name=MNPF W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l14 lab=PREB}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPPG W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l18 lab=PRE}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
T {1 um fingers, since a write leaves RBL near 0 V} 380 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=MPRBL W=13 L=0.15 nf=13 mult=1
ad=2.03 as=2.03 pd=18.06 ps=18.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 80 0 1 {name=l21 lab=RBL}
C {devices/lab_pin.sym} 380 50 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 420 50 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 420 20 0 1 {name=l24 lab=VDD}
T {trip level, 0.8 VDD: lvt inputs need the overdrive near VDD at ss_cold} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 220 0 0 {name=RTOP L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 190 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 400 250 0 1 {name=l26 lab=VREF}
C {devices/lab_pin.sym} 380 220 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 390 0 0 {name=RBOT L=156 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 360 0 1 {name=l28 lab=VREF}
C {devices/lab_pin.sym} 400 420 0 1 {name=l29 lab=VBOT}
C {devices/lab_pin.sym} 380 390 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -800 0 0 {name=MNDIV W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l31 lab=VBOT}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l32 lab=DETEN}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l34 lab=VSS}
T {lvt pair and tail, on only from the WL kick to sense} 800 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -630 0 0 {name=MNA W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l35 lab=DA}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l36 lab=RBL}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l38 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -460 0 0 {name=MNB W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l40 lab=VREF}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l42 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -290 0 0 {name=MNT W=1 L=0.5 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l44 lab=DETEN}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l46 lab=VSS}
T {mirror load on VDDH} 800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -120 0 0 {name=MPA W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l47 lab=DA}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l48 lab=DA}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l50 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 820 50 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 80 0 1 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 800 50 0 0 {name=l52 lab=DA}
C {devices/lab_pin.sym} 840 50 0 1 {name=l53 lab=VDDH}
C {devices/lab_pin.sym} 840 20 0 1 {name=l54 lab=VDDH}
T {output held high while disabled} 800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 220 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 800 220 0 0 {name=l56 lab=DETEN}
C {devices/lab_pin.sym} 840 220 0 1 {name=l57 lab=VDDH}
C {devices/lab_pin.sym} 840 190 0 1 {name=l58 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 820 390 0 0 {name=MPRA W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 420 0 1 {name=l59 lab=DA}
C {devices/lab_pin.sym} 800 390 0 0 {name=l60 lab=DETEN}
C {devices/lab_pin.sym} 840 390 0 1 {name=l61 lab=VDDH}
C {devices/lab_pin.sym} 840 360 0 1 {name=l62 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPTR1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l63 lab=TRIP}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l64 lab=OUT}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l65 lab=VDDH}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l66 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -630 0 0 {name=MNTR1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -660 0 1 {name=l67 lab=TRIP}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l68 lab=OUT}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l70 lab=VSS}
