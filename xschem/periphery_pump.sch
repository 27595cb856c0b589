v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {periphery_pump.sch  charge pump from VDD to VDDH} 0 -1100 0 0 0.4 0.4 {}
T {Doubler clocked by CLK. P1 is up in the CLK-high half and P2 in the CLK-low half. The rising plate always leads,} 0 -1060 0 0 0.25 0.25 {}
T {so both plates are briefly high together and never both low. The switch gates of side A are driven from the opposite} 0 -1035 0 0 0.25 0.25 {}
T {flying node B, which is high exactly when side A must be shut, so no level shifter is needed and the pump starts from VDD.} 0 -1010 0 0 0.25 0.25 {}
T {WAKE low stops the clock path, opens the switches and leaves both plates undriven, and VDDH decays by leakage.} 0 -985 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -900 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} 0 -870 0 0 {name=p2 lab=WAKE}
C {devices/iopin.sym} 0 -840 0 0 {name=p3 lab=PREH}
C {devices/iopin.sym} 0 -810 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 -780 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -750 0 0 {name=p6 lab=VSS}
T {sleep inverter} 380 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MSLP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l2 lab=WAKE}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l3 lab=WAKEB}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -730 0 0 {name=MSLN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l5 lab=WAKEB}
C {devices/lab_pin.sym} 380 -730 0 0 {name=l6 lab=WAKE}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l8 lab=VSS}
T {U = nand(CLK, WAKE), the only gate on CLK (30 fF to 38 fF). Its 28 um pull-up is the one edge on CLK fall, as wide as that budget allows.} 380 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MUC W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l9 lab=U}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l11 lab=UT}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -330 0 0 {name=MUW W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l13 lab=UT}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l14 lab=WAKE}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MUP W=28 L=0.15 nf=28 mult=1
ad=4.06 as=4.35 pd=36.12 ps=38.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 lab=U}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 10 0 0 {name=MUK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 10 0 0 {name=l22 lab=WAKE}
C {devices/lab_pin.sym} 420 40 0 1 {name=l23 lab=U}
C {devices/lab_pin.sym} 420 10 0 1 {name=l24 lab=VDD}
T {V is high in the CLK-high half, X in the CLK-low half and in sleep. Each sized for a fan-out near 2 at ss_cold.} 860 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -900 0 0 {name=MVP W=40 L=0.15 nf=40 mult=1
ad=5.8 as=6.09 pd=51.6 ps=54.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -930 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 860 -900 0 0 {name=l26 lab=U}
C {devices/lab_pin.sym} 900 -870 0 1 {name=l27 lab=V}
C {devices/lab_pin.sym} 900 -900 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -730 0 0 {name=MVN W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -760 0 1 {name=l29 lab=V}
C {devices/lab_pin.sym} 860 -730 0 0 {name=l30 lab=U}
C {devices/lab_pin.sym} 900 -700 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 -560 0 0 {name=MXP W=40 L=0.15 nf=40 mult=1
ad=5.8 as=6.09 pd=51.6 ps=54.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 860 -560 0 0 {name=l34 lab=V}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l35 lab=X}
C {devices/lab_pin.sym} 900 -560 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -390 0 0 {name=MXN W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l37 lab=X}
C {devices/lab_pin.sym} 860 -390 0 0 {name=l38 lab=V}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l40 lab=VSS}
T {P1 pull-up gate. Pulled down on V, lifted at once by the X follower on CLK fall, then finished by MPGF.} 860 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -160 0 0 {name=MPGA W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -190 0 1 {name=l41 lab=PG1}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l42 lab=V}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 10 0 0 {name=MPGF W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -20 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 860 10 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 900 40 0 1 {name=l47 lab=PG1}
C {devices/lab_pin.sym} 900 10 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 180 0 0 {name=MPGP W=8 L=0.15 nf=8 mult=1
ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 150 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 860 180 0 0 {name=l50 lab=V}
C {devices/lab_pin.sym} 900 210 0 1 {name=l51 lab=PG1}
C {devices/lab_pin.sym} 900 180 0 1 {name=l52 lab=VDD}
T {P2 pull-up gate, held high in sleep} 1340 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -900 0 0 {name=MQGA W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -930 0 1 {name=l53 lab=PG2}
C {devices/lab_pin.sym} 1340 -900 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 1380 -870 0 1 {name=l55 lab=PG2T}
C {devices/lab_pin.sym} 1380 -900 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -730 0 0 {name=MQGW W=30 L=0.15 nf=1 mult=1
ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l57 lab=PG2T}
C {devices/lab_pin.sym} 1340 -730 0 0 {name=l58 lab=WAKE}
C {devices/lab_pin.sym} 1380 -700 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -560 0 0 {name=MQGP W=30 L=0.15 nf=30 mult=1
ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -590 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1340 -560 0 0 {name=l62 lab=X}
C {devices/lab_pin.sym} 1380 -530 0 1 {name=l63 lab=PG2}
C {devices/lab_pin.sym} 1380 -560 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -390 0 0 {name=MQGK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -420 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1340 -390 0 0 {name=l66 lab=WAKE}
C {devices/lab_pin.sym} 1380 -360 0 1 {name=l67 lab=PG2}
C {devices/lab_pin.sym} 1380 -390 0 1 {name=l68 lab=VDD}
T {Plate pull-down gates. Each plate falls only once the other plate's pull-up is on, so the plates overlap high.} 1820 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -900 0 0 {name=MNG2N W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 -930 0 1 {name=l69 lab=NG2}
C {devices/lab_pin.sym} 1820 -900 0 0 {name=l70 lab=X}
C {devices/lab_pin.sym} 1860 -870 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1860 -900 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -730 0 0 {name=MNG2P W=30 L=0.15 nf=30 mult=1
ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -760 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l74 lab=PG1}
C {devices/lab_pin.sym} 1860 -700 0 1 {name=l75 lab=NG2}
C {devices/lab_pin.sym} 1860 -730 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -560 0 0 {name=MNG1N W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 -590 0 1 {name=l77 lab=NG1}
C {devices/lab_pin.sym} 1820 -560 0 0 {name=l78 lab=V}
C {devices/lab_pin.sym} 1860 -530 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1860 -560 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -390 0 0 {name=MNG1P W=30 L=0.15 nf=30 mult=1
ad=4.35 as=4.64 pd=38.7 ps=41.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -420 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1820 -390 0 0 {name=l82 lab=PG2}
C {devices/lab_pin.sym} 1860 -360 0 1 {name=l83 lab=NG1}
C {devices/lab_pin.sym} 1860 -390 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -220 0 0 {name=MNG1S W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l85 lab=NG1}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l86 lab=WAKEB}
C {devices/lab_pin.sym} 1860 -190 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1860 -220 0 1 {name=l88 lab=VSS}
T {Plate drivers on VDD. Pull-ups in 1 um fingers, which carry 2.8 times the current of wide ones at ss_cold.} 2300 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -900 0 0 {name=MD1P W=250 L=0.15 nf=250 mult=1
ad=36.25 as=36.54 pd=322.5 ps=325.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -930 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2300 -900 0 0 {name=l90 lab=PG1}
C {devices/lab_pin.sym} 2340 -870 0 1 {name=l91 lab=P1}
C {devices/lab_pin.sym} 2340 -900 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -730 0 0 {name=MD1N W=50 L=0.15 nf=5 mult=1
ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -760 0 1 {name=l93 lab=P1}
C {devices/lab_pin.sym} 2300 -730 0 0 {name=l94 lab=NG1}
C {devices/lab_pin.sym} 2340 -700 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2340 -730 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -560 0 0 {name=MD2P W=250 L=0.15 nf=250 mult=1
ad=36.25 as=36.54 pd=322.5 ps=325.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -590 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2300 -560 0 0 {name=l98 lab=PG2}
C {devices/lab_pin.sym} 2340 -530 0 1 {name=l99 lab=P2}
C {devices/lab_pin.sym} 2340 -560 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -390 0 0 {name=MD2N W=50 L=0.15 nf=5 mult=1
ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -420 0 1 {name=l101 lab=P2}
C {devices/lab_pin.sym} 2300 -390 0 0 {name=l102 lab=NG2}
C {devices/lab_pin.sym} 2340 -360 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2340 -390 0 1 {name=l104 lab=VSS}
T {flying capacitors of 2.9 pF, the 2.1 pF reservoir and the NW hold capacitor} 2780 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -900 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l105 lab=A}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l106 lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -730 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -760 0 1 {name=l107 lab=B}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=l108 lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -560 0 0 {name=CRES model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -590 0 1 {name=l109 lab=VDDH}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -390 0 0 {name=CNW model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l111 lab=NW}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l112 lab=VSS}
T {Charging switches. The PMOS adds a full-VDD path while the NMOS gate is still low; it raised VDDH at the third edge from 0.92 V to 1.23 V at tt.} 3260 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 -900 0 0 {name=MN1 W=30 L=0.15 nf=3 mult=1
ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3300 -930 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3260 -900 0 0 {name=l114 lab=H1}
C {devices/lab_pin.sym} 3300 -870 0 1 {name=l115 lab=A}
C {devices/lab_pin.sym} 3300 -900 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 -730 0 0 {name=MN2 W=30 L=0.15 nf=3 mult=1
ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3300 -760 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 3260 -730 0 0 {name=l118 lab=H2}
C {devices/lab_pin.sym} 3300 -700 0 1 {name=l119 lab=B}
C {devices/lab_pin.sym} 3300 -730 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -560 0 0 {name=MQ1 W=60 L=0.15 nf=60 mult=1
ad=8.7 as=8.99 pd=77.4 ps=79.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -590 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 3260 -560 0 0 {name=l122 lab=G2}
C {devices/lab_pin.sym} 3300 -530 0 1 {name=l123 lab=A}
C {devices/lab_pin.sym} 3300 -560 0 1 {name=l124 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -390 0 0 {name=MQ2 W=60 L=0.15 nf=60 mult=1
ad=8.7 as=8.99 pd=77.4 ps=79.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -420 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3260 -390 0 0 {name=l126 lab=G1}
C {devices/lab_pin.sym} 3300 -360 0 1 {name=l127 lab=B}
C {devices/lab_pin.sym} 3300 -390 0 1 {name=l128 lab=NW}
T {output switches, gates at VSS while delivering} 3260 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -160 0 0 {name=MP1 W=30 L=0.15 nf=6 mult=1
ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -190 0 1 {name=l129 lab=A}
C {devices/lab_pin.sym} 3260 -160 0 0 {name=l130 lab=G1}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l131 lab=VDDH}
C {devices/lab_pin.sym} 3300 -160 0 1 {name=l132 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 3280 10 0 0 {name=MP2 W=30 L=0.15 nf=6 mult=1
ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -20 0 1 {name=l133 lab=B}
C {devices/lab_pin.sym} 3260 10 0 0 {name=l134 lab=G2}
C {devices/lab_pin.sym} 3300 40 0 1 {name=l135 lab=VDDH}
C {devices/lab_pin.sym} 3300 10 0 1 {name=l136 lab=NW}
T {Output switch gates from the opposite flying node: MP1 is off while B is up and on only once P2 is pulled down and P1 is up.} 3740 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -900 0 0 {name=MG1P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -930 0 1 {name=l137 lab=B}
C {devices/lab_pin.sym} 3740 -900 0 0 {name=l138 lab=NG2}
C {devices/lab_pin.sym} 3780 -870 0 1 {name=l139 lab=G1}
C {devices/lab_pin.sym} 3780 -900 0 1 {name=l140 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -730 0 0 {name=MG1N W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -760 0 1 {name=l141 lab=G1}
C {devices/lab_pin.sym} 3740 -730 0 0 {name=l142 lab=NG2}
C {devices/lab_pin.sym} 3780 -700 0 1 {name=l143 lab=G1T}
C {devices/lab_pin.sym} 3780 -730 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -560 0 0 {name=MG1S W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -590 0 1 {name=l145 lab=G1T}
C {devices/lab_pin.sym} 3740 -560 0 0 {name=l146 lab=P1}
C {devices/lab_pin.sym} 3780 -530 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 3780 -560 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -390 0 0 {name=MG2P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -420 0 1 {name=l149 lab=A}
C {devices/lab_pin.sym} 3740 -390 0 0 {name=l150 lab=NG1}
C {devices/lab_pin.sym} 3780 -360 0 1 {name=l151 lab=G2}
C {devices/lab_pin.sym} 3780 -390 0 1 {name=l152 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -220 0 0 {name=MG2N W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -250 0 1 {name=l153 lab=G2}
C {devices/lab_pin.sym} 3740 -220 0 0 {name=l154 lab=NG1}
C {devices/lab_pin.sym} 3780 -190 0 1 {name=l155 lab=G2T}
C {devices/lab_pin.sym} 3780 -220 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -50 0 0 {name=MG2S W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -80 0 1 {name=l157 lab=G2T}
C {devices/lab_pin.sym} 3740 -50 0 0 {name=l158 lab=P2}
C {devices/lab_pin.sym} 3780 -20 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3780 -50 0 1 {name=l160 lab=VSS}
T {Charging switch gates: up to B once A is down, held at VSS while P1 is up} 4220 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -900 0 0 {name=MH1P W=40 L=0.15 nf=40 mult=1
ad=5.8 as=6.09 pd=51.6 ps=54.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -930 0 1 {name=l161 lab=B}
C {devices/lab_pin.sym} 4220 -900 0 0 {name=l162 lab=A}
C {devices/lab_pin.sym} 4260 -870 0 1 {name=l163 lab=H1}
C {devices/lab_pin.sym} 4260 -900 0 1 {name=l164 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 -730 0 0 {name=MH1N W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4260 -760 0 1 {name=l165 lab=H1}
C {devices/lab_pin.sym} 4220 -730 0 0 {name=l166 lab=P1}
C {devices/lab_pin.sym} 4260 -700 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 4260 -730 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -560 0 0 {name=MH2P W=40 L=0.15 nf=40 mult=1
ad=5.8 as=6.09 pd=51.6 ps=54.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -590 0 1 {name=l169 lab=A}
C {devices/lab_pin.sym} 4220 -560 0 0 {name=l170 lab=B}
C {devices/lab_pin.sym} 4260 -530 0 1 {name=l171 lab=H2}
C {devices/lab_pin.sym} 4260 -560 0 1 {name=l172 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 -390 0 0 {name=MH2N W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4260 -420 0 1 {name=l173 lab=H2}
C {devices/lab_pin.sym} 4220 -390 0 0 {name=l174 lab=P2}
C {devices/lab_pin.sym} 4260 -360 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4260 -390 0 1 {name=l176 lab=VSS}
T {NW follows the highest of A, B, VDD and VDDH, for every n-well on a pumped node} 4700 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -900 0 0 {name=MWA W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -930 0 1 {name=l177 lab=A}
C {devices/lab_pin.sym} 4700 -900 0 0 {name=l178 lab=B}
C {devices/lab_pin.sym} 4740 -870 0 1 {name=l179 lab=NW}
C {devices/lab_pin.sym} 4740 -900 0 1 {name=l180 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -730 0 0 {name=MWB W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -760 0 1 {name=l181 lab=B}
C {devices/lab_pin.sym} 4700 -730 0 0 {name=l182 lab=A}
C {devices/lab_pin.sym} 4740 -700 0 1 {name=l183 lab=NW}
C {devices/lab_pin.sym} 4740 -730 0 1 {name=l184 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -560 0 0 {name=MWV W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -590 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 4700 -560 0 0 {name=l186 lab=VDDH}
C {devices/lab_pin.sym} 4740 -530 0 1 {name=l187 lab=NW}
C {devices/lab_pin.sym} 4740 -560 0 1 {name=l188 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -390 0 0 {name=MWH W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -420 0 1 {name=l189 lab=VDDH}
C {devices/lab_pin.sym} 4700 -390 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 4740 -360 0 1 {name=l191 lab=NW}
C {devices/lab_pin.sym} 4740 -390 0 1 {name=l192 lab=NW}
T {VDDH precharge. L 0.18 keeps its sleep leakage near 10 nA at ff_hot; its gate driver sits on NW, so it is off above and below VDD.} 4700 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -160 0 0 {name=MPHP W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 -190 0 1 {name=l193 lab=NW}
C {devices/lab_pin.sym} 4700 -160 0 0 {name=l194 lab=PREH}
C {devices/lab_pin.sym} 4740 -130 0 1 {name=l195 lab=GPRE}
C {devices/lab_pin.sym} 4740 -160 0 1 {name=l196 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4720 10 0 0 {name=MPHN W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4740 -20 0 1 {name=l197 lab=GPRE}
C {devices/lab_pin.sym} 4700 10 0 0 {name=l198 lab=PREH}
C {devices/lab_pin.sym} 4740 40 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 4740 10 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4720 180 0 0 {name=MPRE W=60 L=0.18 nf=30 mult=1
ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4740 150 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 4700 180 0 0 {name=l202 lab=GPRE}
C {devices/lab_pin.sym} 4740 210 0 1 {name=l203 lab=VDDH}
C {devices/lab_pin.sym} 4740 180 0 1 {name=l204 lab=NW}
