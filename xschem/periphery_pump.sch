v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {periphery_pump.sch  regulated charge pump from VDD to VDDH} 0 -1240 0 0 0.4 0.4 {}
T {Doubler clocked by CLK. P1 is up in the CLK-high half and P2 in the CLK-low half. The rising plate leads, so the plates overlap high.} 0 -1190 0 0 0.25 0.25 {}
T {A charging switch is shut by its gate booster before its own plate rises, and the gate of an output switch is lifted to the other flying node as} 0 -1165 0 0 0.25 0.25 {}
T {that node rises, so no switch conducts backwards at either edge. The pre-drivers are on VDD from CLK, so the pump starts from VDDH = VDD.} 0 -1140 0 0 0.25 0.25 {}
T {GO low holds U high for whole cycles (P1 down, P2 up, B on VDDH) while VDDH is above 1.85 VDD, which sets the idle draw and the ff_hot nodes.} 0 -1115 0 0 0.25 0.25 {}
T {WAKE low stops the clock path, holds both plates at VSS and leaves the output switches open, and VDDH decays through its divider.} 0 -1090 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -900 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} 0 -870 0 0 {name=p2 lab=WAKE}
C {devices/iopin.sym} 0 -840 0 0 {name=p3 lab=PREH}
C {devices/iopin.sym} 0 -810 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 -780 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -750 0 0 {name=p6 lab=VSS}
T {sleep inverter} 360 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -900 0 0 {name=MSLP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 360 -900 0 0 {name=l2 lab=WAKE}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l3 lab=WAKEB}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -730 0 0 {name=MSLN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 -760 0 1 {name=l5 lab=WAKEB}
C {devices/lab_pin.sym} 360 -730 0 0 {name=l6 lab=WAKE}
C {devices/lab_pin.sym} 400 -700 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l8 lab=VSS}
T {U = nand(CLK, WAKE, GO), the only wide gate on CLK. GO changes only while CLK is low.} 840 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -900 0 0 {name=MUP W=8 L=0.15 nf=8 mult=1
ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -930 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 840 -900 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 880 -870 0 1 {name=l11 lab=U}
C {devices/lab_pin.sym} 880 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 -730 0 0 {name=MUK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -760 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 840 -730 0 0 {name=l14 lab=WAKE}
C {devices/lab_pin.sym} 880 -700 0 1 {name=l15 lab=U}
C {devices/lab_pin.sym} 880 -730 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 -560 0 0 {name=MUG W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -590 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 840 -560 0 0 {name=l18 lab=GO}
C {devices/lab_pin.sym} 880 -530 0 1 {name=l19 lab=U}
C {devices/lab_pin.sym} 880 -560 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -390 0 0 {name=MUC W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l21 lab=U}
C {devices/lab_pin.sym} 840 -390 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 880 -360 0 1 {name=l23 lab=UT}
C {devices/lab_pin.sym} 880 -390 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -220 0 0 {name=MUW W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -250 0 1 {name=l25 lab=UT}
C {devices/lab_pin.sym} 840 -220 0 0 {name=l26 lab=WAKE}
C {devices/lab_pin.sym} 880 -190 0 1 {name=l27 lab=UW}
C {devices/lab_pin.sym} 880 -220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -50 0 0 {name=MUE W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -80 0 1 {name=l29 lab=UW}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l30 lab=GO}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 880 -50 0 1 {name=l32 lab=VSS}
T {V is high in the CLK-high half, X in the CLK-low half and in sleep. Sized for tt power: at ss_cold each rising edge of the chain takes 3 ns to 4 ns and P1 no longer falls within the CLK-low half.} 1320 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -900 0 0 {name=MVP W=8 L=0.15 nf=8 mult=1
ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -930 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1320 -900 0 0 {name=l34 lab=U}
C {devices/lab_pin.sym} 1360 -870 0 1 {name=l35 lab=V}
C {devices/lab_pin.sym} 1360 -900 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -730 0 0 {name=MVN W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -760 0 1 {name=l37 lab=V}
C {devices/lab_pin.sym} 1320 -730 0 0 {name=l38 lab=U}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1360 -730 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -560 0 0 {name=MXP W=8 L=0.15 nf=8 mult=1
ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1320 -560 0 0 {name=l42 lab=V}
C {devices/lab_pin.sym} 1360 -530 0 1 {name=l43 lab=X}
C {devices/lab_pin.sym} 1360 -560 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -390 0 0 {name=MXN W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -420 0 1 {name=l45 lab=X}
C {devices/lab_pin.sym} 1320 -390 0 0 {name=l46 lab=V}
C {devices/lab_pin.sym} 1360 -360 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1360 -390 0 1 {name=l48 lab=VSS}
T {P1 pull-up gate. No follower on CLK fall: P1 stays held until NG1 takes it, because a floating P1 let the release of G1 lift A to 1.82 V at ff_hot.} 1800 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -900 0 0 {name=MPGA W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -930 0 1 {name=l49 lab=PG1}
C {devices/lab_pin.sym} 1800 -900 0 0 {name=l50 lab=V}
C {devices/lab_pin.sym} 1840 -870 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1840 -900 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -730 0 0 {name=MPGP W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -760 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1800 -730 0 0 {name=l54 lab=V}
C {devices/lab_pin.sym} 1840 -700 0 1 {name=l55 lab=PG1}
C {devices/lab_pin.sym} 1840 -730 0 1 {name=l56 lab=VDD}
T {P2 pull-up gate, held high in sleep} 1800 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -560 0 0 {name=MQGA W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -590 0 1 {name=l57 lab=PG2}
C {devices/lab_pin.sym} 1800 -560 0 0 {name=l58 lab=X}
C {devices/lab_pin.sym} 1840 -530 0 1 {name=l59 lab=PG2T}
C {devices/lab_pin.sym} 1840 -560 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -390 0 0 {name=MQGW W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -420 0 1 {name=l61 lab=PG2T}
C {devices/lab_pin.sym} 1800 -390 0 0 {name=l62 lab=WAKE}
C {devices/lab_pin.sym} 1840 -360 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1840 -390 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -220 0 0 {name=MQGP W=7 L=0.15 nf=7 mult=1
ad=1.16 as=1.16 pd=10.32 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -250 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l66 lab=X}
C {devices/lab_pin.sym} 1840 -190 0 1 {name=l67 lab=PG2}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -50 0 0 {name=MQGK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=l70 lab=WAKE}
C {devices/lab_pin.sym} 1840 -20 0 1 {name=l71 lab=PG2}
C {devices/lab_pin.sym} 1840 -50 0 1 {name=l72 lab=VDD}
T {Plate pull-down gates. Each plate falls only once the other plate's pull-up is on, so the plates overlap high.} 2280 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -900 0 0 {name=MNG2N W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -930 0 1 {name=l73 lab=NG2}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l74 lab=X}
C {devices/lab_pin.sym} 2320 -870 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2320 -900 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -730 0 0 {name=MNG2P W=7 L=0.15 nf=7 mult=1
ad=1.16 as=1.16 pd=10.32 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -760 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2280 -730 0 0 {name=l78 lab=PG1}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l79 lab=NG2}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -560 0 0 {name=MNG1N W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -590 0 1 {name=l81 lab=NG1}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l82 lab=V}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -390 0 0 {name=MNG1P W=7 L=0.15 nf=7 mult=1
ad=1.16 as=1.16 pd=10.32 ps=10.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2280 -390 0 0 {name=l86 lab=PG2}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l87 lab=NG1}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -220 0 0 {name=MNG1S W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l89 lab=NG1}
C {devices/lab_pin.sym} 2280 -220 0 0 {name=l90 lab=WAKEB}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l92 lab=VSS}
T {Plate drivers on VDD, pull-ups in 1 um fingers. 50 um holds VDDH at 1.46 V with 40 uA at tt; the 150 um that ss_cold needs costs 20 uW more at tt.} 2760 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -900 0 0 {name=MD1P W=50 L=0.15 nf=50 mult=1
ad=7.25 as=7.54 pd=64.5 ps=67.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -930 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2760 -900 0 0 {name=l94 lab=PG1}
C {devices/lab_pin.sym} 2800 -870 0 1 {name=l95 lab=P1}
C {devices/lab_pin.sym} 2800 -900 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 -730 0 0 {name=MD1N W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -760 0 1 {name=l97 lab=P1}
C {devices/lab_pin.sym} 2760 -730 0 0 {name=l98 lab=NG1}
C {devices/lab_pin.sym} 2800 -700 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2800 -730 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -560 0 0 {name=MD2P W=50 L=0.15 nf=50 mult=1
ad=7.25 as=7.54 pd=64.5 ps=67.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -590 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2760 -560 0 0 {name=l102 lab=PG2}
C {devices/lab_pin.sym} 2800 -530 0 1 {name=l103 lab=P2}
C {devices/lab_pin.sym} 2800 -560 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 -390 0 0 {name=MD2N W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -420 0 1 {name=l105 lab=P2}
C {devices/lab_pin.sym} 2760 -390 0 0 {name=l106 lab=NG2}
C {devices/lab_pin.sym} 2800 -360 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2800 -390 0 1 {name=l108 lab=VSS}
T {Sleep keepers: both plates at VSS, so the first edge after wake is a full kick. They carry the leakage of the plate pull-ups, 0.28 uA at ff_hot.} 2760 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 -220 0 0 {name=MK1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -250 0 1 {name=l109 lab=P1}
C {devices/lab_pin.sym} 2760 -220 0 0 {name=l110 lab=WAKEB}
C {devices/lab_pin.sym} 2800 -190 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2800 -220 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 -50 0 0 {name=MK2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2800 -80 0 1 {name=l113 lab=P2}
C {devices/lab_pin.sym} 2760 -50 0 0 {name=l114 lab=WAKEB}
C {devices/lab_pin.sym} 2800 -20 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2800 -50 0 1 {name=l116 lab=VSS}
T {Flying capacitors of two 2.9 pF units each (C1 with C1B, C2 with C2B), the 2.1 pF reservoir and the NW hold capacitor. One unit a side held VDDH at only 1.20 V at tt under a read cycle's charge.} 3240 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -900 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -930 0 1 {name=l117 lab=A}
C {devices/lab_pin.sym} 3300 -870 0 1 {name=l118 lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -730 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -760 0 1 {name=l119 lab=B}
C {devices/lab_pin.sym} 3300 -700 0 1 {name=l120 lab=P2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -560 0 0 {name=CRES model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -590 0 1 {name=l121 lab=VDDH}
C {devices/lab_pin.sym} 3300 -530 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -390 0 0 {name=CNW model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -420 0 1 {name=l123 lab=NW}
C {devices/lab_pin.sym} 3300 -360 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -220 0 0 {name=C1B model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -250 0 1 {name=l321 lab=A}
C {devices/lab_pin.sym} 3300 -190 0 1 {name=l322 lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -50 0 0 {name=C2B model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -80 0 1 {name=l323 lab=B}
C {devices/lab_pin.sym} 3300 -20 0 1 {name=l324 lab=P2}
T {Charging switches, gates from the unloaded boosters H1 and H2, so they see 2 VDD whatever VDDH is. MDA1 and MDA2 hold A and B near VDD in sleep.} 3720 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 -900 0 0 {name=MN1 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3760 -930 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3720 -900 0 0 {name=l126 lab=H1}
C {devices/lab_pin.sym} 3760 -870 0 1 {name=l127 lab=A}
C {devices/lab_pin.sym} 3760 -900 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 -730 0 0 {name=MN2 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3760 -760 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 3720 -730 0 0 {name=l130 lab=H2}
C {devices/lab_pin.sym} 3760 -700 0 1 {name=l131 lab=B}
C {devices/lab_pin.sym} 3760 -730 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 -560 0 0 {name=MDA1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3760 -590 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3720 -560 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 3760 -530 0 1 {name=l135 lab=A}
C {devices/lab_pin.sym} 3760 -560 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 -390 0 0 {name=MDA2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3760 -420 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3720 -390 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 3760 -360 0 1 {name=l139 lab=B}
C {devices/lab_pin.sym} 3760 -390 0 1 {name=l140 lab=VSS}
T {Gate boosters on the pull-down gates. H1 is kicked up only while NG1 holds P1 down and drops with NG1 before P1 rises. Only the node parasitics are charged.} 4200 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 -900 0 0 {name=CH1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -930 0 1 {name=l141 lab=H1}
C {devices/lab_pin.sym} 4260 -870 0 1 {name=l142 lab=NG1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 -730 0 0 {name=CH2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -760 0 1 {name=l143 lab=H2}
C {devices/lab_pin.sym} 4260 -700 0 1 {name=l144 lab=NG2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4220 -560 0 0 {name=MNH1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4240 -590 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 4200 -560 0 0 {name=l146 lab=H2}
C {devices/lab_pin.sym} 4240 -530 0 1 {name=l147 lab=H1}
C {devices/lab_pin.sym} 4240 -560 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4220 -390 0 0 {name=MNH2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4240 -420 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 4200 -390 0 0 {name=l150 lab=H1}
C {devices/lab_pin.sym} 4240 -360 0 1 {name=l151 lab=H2}
C {devices/lab_pin.sym} 4240 -390 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4220 -220 0 0 {name=MDH1 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4240 -250 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 4200 -220 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 4240 -190 0 1 {name=l155 lab=H1}
C {devices/lab_pin.sym} 4240 -220 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4220 -50 0 0 {name=MDH2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4240 -80 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 4200 -50 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 4240 -20 0 1 {name=l159 lab=H2}
C {devices/lab_pin.sym} 4240 -50 0 1 {name=l160 lab=VSS}
T {output switches, gates at VSS while delivering} 4680 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -900 0 0 {name=MP1 W=12 L=0.15 nf=2 mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -930 0 1 {name=l161 lab=A}
C {devices/lab_pin.sym} 4680 -900 0 0 {name=l162 lab=G1}
C {devices/lab_pin.sym} 4720 -870 0 1 {name=l163 lab=VDDH}
C {devices/lab_pin.sym} 4720 -900 0 1 {name=l164 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -730 0 0 {name=MP2 W=12 L=0.15 nf=2 mult=1
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -760 0 1 {name=l165 lab=B}
C {devices/lab_pin.sym} 4680 -730 0 0 {name=l166 lab=G2}
C {devices/lab_pin.sym} 4720 -700 0 1 {name=l167 lab=VDDH}
C {devices/lab_pin.sym} 4720 -730 0 1 {name=l168 lab=NW}
T {Output switch gates from the opposite flying node: MP1 is off while B is up and on only once P2 is pulled down and P1 is up.} 5160 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5180 -900 0 0 {name=MG1P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -930 0 1 {name=l169 lab=B}
C {devices/lab_pin.sym} 5160 -900 0 0 {name=l170 lab=NG2}
C {devices/lab_pin.sym} 5200 -870 0 1 {name=l171 lab=G1}
C {devices/lab_pin.sym} 5200 -900 0 1 {name=l172 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5180 -730 0 0 {name=MG1N W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5200 -760 0 1 {name=l173 lab=G1}
C {devices/lab_pin.sym} 5160 -730 0 0 {name=l174 lab=NG2}
C {devices/lab_pin.sym} 5200 -700 0 1 {name=l175 lab=G1T}
C {devices/lab_pin.sym} 5200 -730 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5180 -560 0 0 {name=MG1S W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -590 0 1 {name=l177 lab=G1T}
C {devices/lab_pin.sym} 5160 -560 0 0 {name=l178 lab=P1}
C {devices/lab_pin.sym} 5200 -530 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 5200 -560 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5180 -390 0 0 {name=MG2P W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -420 0 1 {name=l181 lab=A}
C {devices/lab_pin.sym} 5160 -390 0 0 {name=l182 lab=NG1}
C {devices/lab_pin.sym} 5200 -360 0 1 {name=l183 lab=G2}
C {devices/lab_pin.sym} 5200 -390 0 1 {name=l184 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5180 -220 0 0 {name=MG2N W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5200 -250 0 1 {name=l185 lab=G2}
C {devices/lab_pin.sym} 5160 -220 0 0 {name=l186 lab=NG1}
C {devices/lab_pin.sym} 5200 -190 0 1 {name=l187 lab=G2T}
C {devices/lab_pin.sym} 5200 -220 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5180 -50 0 0 {name=MG2S W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5200 -80 0 1 {name=l189 lab=G2T}
C {devices/lab_pin.sym} 5160 -50 0 0 {name=l190 lab=P2}
C {devices/lab_pin.sym} 5200 -20 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 5200 -50 0 1 {name=l192 lab=VSS}
T {NW follows the highest of A, B, VDD and VDDH, for every n-well on a pumped node} 5640 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5660 -900 0 0 {name=MWA W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -930 0 1 {name=l193 lab=A}
C {devices/lab_pin.sym} 5640 -900 0 0 {name=l194 lab=B}
C {devices/lab_pin.sym} 5680 -870 0 1 {name=l195 lab=NW}
C {devices/lab_pin.sym} 5680 -900 0 1 {name=l196 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 5660 -730 0 0 {name=MWB W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -760 0 1 {name=l197 lab=B}
C {devices/lab_pin.sym} 5640 -730 0 0 {name=l198 lab=A}
C {devices/lab_pin.sym} 5680 -700 0 1 {name=l199 lab=NW}
C {devices/lab_pin.sym} 5680 -730 0 1 {name=l200 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 5660 -560 0 0 {name=MWV W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -590 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 5640 -560 0 0 {name=l202 lab=VDDH}
C {devices/lab_pin.sym} 5680 -530 0 1 {name=l203 lab=NW}
C {devices/lab_pin.sym} 5680 -560 0 1 {name=l204 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 5660 -390 0 0 {name=MWH W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 -420 0 1 {name=l205 lab=VDDH}
C {devices/lab_pin.sym} 5640 -390 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 5680 -360 0 1 {name=l207 lab=NW}
C {devices/lab_pin.sym} 5680 -390 0 1 {name=l208 lab=NW}
T {VDDH precharge. L 0.18 keeps its sleep leakage near 10 nA at ff_hot; its gate driver sits on NW, so it is off above and below VDD.} 6120 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6140 -900 0 0 {name=MPHP W=0.42 L=0.5 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6160 -930 0 1 {name=l209 lab=NW}
C {devices/lab_pin.sym} 6120 -900 0 0 {name=l210 lab=PREH}
C {devices/lab_pin.sym} 6160 -870 0 1 {name=l211 lab=GPRE}
C {devices/lab_pin.sym} 6160 -900 0 1 {name=l212 lab=NW}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6140 -730 0 0 {name=MPHN W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6160 -760 0 1 {name=l213 lab=GPRE}
C {devices/lab_pin.sym} 6120 -730 0 0 {name=l214 lab=PREH}
C {devices/lab_pin.sym} 6160 -700 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 6160 -730 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6140 -560 0 0 {name=MPRE W=60 L=0.18 nf=30 mult=1
ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6160 -590 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 6120 -560 0 0 {name=l218 lab=GPRE}
C {devices/lab_pin.sym} 6160 -530 0 1 {name=l219 lab=VDDH}
C {devices/lab_pin.sym} 6160 -560 0 1 {name=l220 lab=NW}
T {Sense clock UC, high while CLK is low and in sleep. Minimum devices, as it loads CLK.} 6600 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6620 -900 0 0 {name=MCP W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6640 -930 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 6600 -900 0 0 {name=l222 lab=CLK}
C {devices/lab_pin.sym} 6640 -870 0 1 {name=l223 lab=UC}
C {devices/lab_pin.sym} 6640 -900 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6620 -730 0 0 {name=MCK W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6640 -760 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 6600 -730 0 0 {name=l226 lab=WAKE}
C {devices/lab_pin.sym} 6640 -700 0 1 {name=l227 lab=UC}
C {devices/lab_pin.sym} 6640 -730 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6620 -560 0 0 {name=MCC W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6640 -590 0 1 {name=l229 lab=UC}
C {devices/lab_pin.sym} 6600 -560 0 0 {name=l230 lab=CLK}
C {devices/lab_pin.sym} 6640 -530 0 1 {name=l231 lab=UCT}
C {devices/lab_pin.sym} 6640 -560 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6620 -390 0 0 {name=MCW W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6640 -420 0 1 {name=l233 lab=UCT}
C {devices/lab_pin.sym} 6600 -390 0 0 {name=l234 lab=WAKE}
C {devices/lab_pin.sym} 6640 -360 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 6640 -390 0 1 {name=l236 lab=VSS}
T {Divider of 1.2 Mohm at 0.54 VDDH. CFF matches the tap capacitance, so the tap follows a fast droop.} 6600 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6660 -220 0 0 {name=RTOP L=594 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6660 -250 0 1 {name=l237 lab=VDDH}
C {devices/lab_pin.sym} 6660 -190 0 1 {name=l238 lab=TAP}
C {devices/lab_pin.sym} 6640 -220 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 6660 -50 0 0 {name=RBOT L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6660 -80 0 1 {name=l240 lab=TAP}
C {devices/lab_pin.sym} 6660 -20 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 6640 -50 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6660 120 0 0 {name=CFF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6660 90 0 1 {name=l243 lab=VDDH}
C {devices/lab_pin.sym} 6660 150 0 1 {name=l244 lab=TAP}
T {StrongARM on VDD, evaluating while UC is high: the tap against VDD holds VDDH near 1.85 VDD. L 0.3 inputs for offset.} 7080 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7100 -900 0 0 {name=MST W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7120 -930 0 1 {name=l245 lab=ST}
C {devices/lab_pin.sym} 7080 -900 0 0 {name=l246 lab=UC}
C {devices/lab_pin.sym} 7120 -870 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 7120 -900 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7100 -730 0 0 {name=MSI1 W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7120 -760 0 1 {name=l249 lab=SX1}
C {devices/lab_pin.sym} 7080 -730 0 0 {name=l250 lab=TAP}
C {devices/lab_pin.sym} 7120 -700 0 1 {name=l251 lab=ST}
C {devices/lab_pin.sym} 7120 -730 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7100 -560 0 0 {name=MSI2 W=2 L=0.3 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7120 -590 0 1 {name=l253 lab=SX2}
C {devices/lab_pin.sym} 7080 -560 0 0 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 7120 -530 0 1 {name=l255 lab=ST}
C {devices/lab_pin.sym} 7120 -560 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7100 -390 0 0 {name=MSN1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7120 -420 0 1 {name=l257 lab=SO1}
C {devices/lab_pin.sym} 7080 -390 0 0 {name=l258 lab=SO2}
C {devices/lab_pin.sym} 7120 -360 0 1 {name=l259 lab=SX1}
C {devices/lab_pin.sym} 7120 -390 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7100 -220 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7120 -250 0 1 {name=l261 lab=SO2}
C {devices/lab_pin.sym} 7080 -220 0 0 {name=l262 lab=SO1}
C {devices/lab_pin.sym} 7120 -190 0 1 {name=l263 lab=SX2}
C {devices/lab_pin.sym} 7120 -220 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -50 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 -80 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 7080 -50 0 0 {name=l266 lab=SO2}
C {devices/lab_pin.sym} 7120 -20 0 1 {name=l267 lab=SO1}
C {devices/lab_pin.sym} 7120 -50 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7100 120 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 90 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 7080 120 0 0 {name=l270 lab=SO1}
C {devices/lab_pin.sym} 7120 150 0 1 {name=l271 lab=SO2}
C {devices/lab_pin.sym} 7120 120 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7580 -900 0 0 {name=MSR1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7600 -930 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 7560 -900 0 0 {name=l274 lab=UC}
C {devices/lab_pin.sym} 7600 -870 0 1 {name=l275 lab=SO1}
C {devices/lab_pin.sym} 7600 -900 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7580 -730 0 0 {name=MSR2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7600 -760 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 7560 -730 0 0 {name=l278 lab=UC}
C {devices/lab_pin.sym} 7600 -700 0 1 {name=l279 lab=SO2}
C {devices/lab_pin.sym} 7600 -730 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7580 -560 0 0 {name=MSR3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7600 -590 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 7560 -560 0 0 {name=l282 lab=UC}
C {devices/lab_pin.sym} 7600 -530 0 1 {name=l283 lab=SX1}
C {devices/lab_pin.sym} 7600 -560 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7580 -390 0 0 {name=MSR4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7600 -420 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 7560 -390 0 0 {name=l286 lab=UC}
C {devices/lab_pin.sym} 7600 -360 0 1 {name=l287 lab=SX2}
C {devices/lab_pin.sym} 7600 -390 0 1 {name=l288 lab=VDD}
T {GO latch. SO1 low (VDDH above target) clears GO. Asleep the comparator resolves to GO, so the pump runs from the first edge. The set and clear pull-ups are 4 um because with 1 um at ss_cold GO rose only 0.12 V while SO2 was low, so a cleared GO was never set again.} 8040 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8060 -900 0 0 {name=MLB1 W=4 L=0.15 nf=4 mult=1
ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8080 -930 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 8040 -900 0 0 {name=l290 lab=SO1}
C {devices/lab_pin.sym} 8080 -870 0 1 {name=l291 lab=GOB}
C {devices/lab_pin.sym} 8080 -900 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8060 -730 0 0 {name=MLB2 W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8080 -760 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 8040 -730 0 0 {name=l294 lab=GO}
C {devices/lab_pin.sym} 8080 -700 0 1 {name=l295 lab=GOB}
C {devices/lab_pin.sym} 8080 -730 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8060 -560 0 0 {name=MLB3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8080 -590 0 1 {name=l297 lab=GOB}
C {devices/lab_pin.sym} 8040 -560 0 0 {name=l298 lab=SO1}
C {devices/lab_pin.sym} 8080 -530 0 1 {name=l299 lab=GBT}
C {devices/lab_pin.sym} 8080 -560 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8060 -390 0 0 {name=MLB4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8080 -420 0 1 {name=l301 lab=GBT}
C {devices/lab_pin.sym} 8040 -390 0 0 {name=l302 lab=GO}
C {devices/lab_pin.sym} 8080 -360 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 8080 -390 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8540 -900 0 0 {name=MLG1 W=4 L=0.15 nf=4 mult=1
ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8560 -930 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 8520 -900 0 0 {name=l306 lab=SO2}
C {devices/lab_pin.sym} 8560 -870 0 1 {name=l307 lab=GO}
C {devices/lab_pin.sym} 8560 -900 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8540 -730 0 0 {name=MLG2 W=2 L=0.15 nf=2 mult=1
ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8560 -760 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 8520 -730 0 0 {name=l310 lab=GOB}
C {devices/lab_pin.sym} 8560 -700 0 1 {name=l311 lab=GO}
C {devices/lab_pin.sym} 8560 -730 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8540 -560 0 0 {name=MLG3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8560 -590 0 1 {name=l313 lab=GO}
C {devices/lab_pin.sym} 8520 -560 0 0 {name=l314 lab=SO2}
C {devices/lab_pin.sym} 8560 -530 0 1 {name=l315 lab=GGT}
C {devices/lab_pin.sym} 8560 -560 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8540 -390 0 0 {name=MLG4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8560 -420 0 1 {name=l317 lab=GGT}
C {devices/lab_pin.sym} 8520 -390 0 0 {name=l318 lab=GOB}
C {devices/lab_pin.sym} 8560 -360 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 8560 -390 0 1 {name=l320 lab=VSS}
