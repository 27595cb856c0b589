v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {dff.sch  positive-edge D flip-flop} 0 -1000 0 0 0.4 0.4 {}
T {Transmission-gate master and slave. The slave pass NMOS takes CLK itself, skipping} 0 -960 0 0 0.25 0.25 {}
T {the clock inverters, and the slave keeper hangs on Q to leave the slave node light.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=D}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CLK}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VSS}
T {clock inverters} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=CKB}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -590 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=CKB}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=CKI}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=CKI}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VDD}
T {master input gate} 380 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=M1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=D}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 90 0 0 {name=MP3 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=CKI}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=M1}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VDD}
T {master inverter, drives the slave} 380 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MN4 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=M2}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=M1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 430 0 0 {name=MP4 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=M1}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=M2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VDD}
T {master keeper, minimum, standard NMOS} 800 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -760 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=M3}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=M2}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -590 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=M2}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=M3}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 -420 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=M1}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=CKI}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=M3}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -250 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=M3}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=CKB}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=M1}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VDD}
T {slave input gate, NMOS on CLK itself to skip the clock inverters} 800 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -80 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=S1}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=M2}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 90 0 0 {name=MP7 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=M2}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=S1}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VDD}
T {output inverter} 800 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 260 0 0 {name=MN11 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=Q}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=S1}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 430 0 0 {name=MP11 W=3.78 L=0.15 nf=1 mult=1
ad=1.096 as=1.096 pd=8.14 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=S1}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=Q}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VDD}
T {slave keeper, minimum, on Q} 1220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -760 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l65 lab=S3}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -590 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l71 lab=S3}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l73 lab=S1}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l74 lab=CKB}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l75 lab=S3}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l77 lab=S3}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l78 lab=CKI}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l79 lab=S1}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l80 lab=VDD}
