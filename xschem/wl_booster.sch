v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {wl_booster.sch  wordline booster on the VPPWL rail} 0 -1000 0 0 0.4 0.4 {}
T {Pre-drivers run on VDDH. Every wide device takes its charge from VDD, and every rest state is held from the inputs alone, so VDDH at 0 V leaves the booster at rest.} 0 -960 0 0 0.25 0.25 {}
T {The plate is lifted by an lvt follower gated from VDDH and finished by a PMOS whose gate an lvt NMOS pulls to VSS.} 0 -935 0 0 0.25 0.25 {}
T {On restore the plate falls with the precharge switch off and VPPWL returns on its own charge. The switch turns on once the plate is low,} 0 -910 0 0 0.25 0.25 {}
T {because a PMOS at 0.8 V cannot resupply a falling plate at ss_cold. This departs from design rule 5, and the reservoir keeps the droop under 100 mV.} 0 -885 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BOOST_WL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=WLUP}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=VPPWL}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=VSS}
T {VDDH pre-drivers. KD trails KH by two stages, so the precharge switch is off before the plate moves.} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -760 0 0 {name=MPH1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=VDDH}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=RH}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -590 0 0 {name=MNH1 W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=RH}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPH2 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDDH}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=RH}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=KH}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MNH2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=KH}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=RH}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPH3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=VDDH}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=KH}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=KDB}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 90 0 0 {name=MNH3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=KDB}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=KH}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPH4 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDDH}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=KDB}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=KD}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 430 0 0 {name=MNH4 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=KD}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=KDB}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VSS}
T {rest hold from the input} 1220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -760 0 0 {name=MPN W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -790 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=l34 lab=BOOST_WL}
C {devices/lab_pin.sym} 1260 -730 0 1 {name=l35 lab=NB}
C {devices/lab_pin.sym} 1260 -760 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -590 0 0 {name=MNN W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l37 lab=NB}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l38 lab=BOOST_WL}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l40 lab=VSS}
T {Plate follower, 8 um. The plate passes 0.5 V about 0.7 ns after the kick at ss_cold.} 1220 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -420 0 0 {name=MFK W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l42 lab=KD}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l43 lab=BOT}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l44 lab=VSS}
T {Plate finisher, 120 um. At ss_cold pfet_01v8 gives about 0.17 uA/um 0.25 V below VDD, so 20 uA on the 0.5 pF plate.} 1220 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -250 0 0 {name=MPK W=120 L=0.15 nf=1 mult=1
ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l46 lab=KG}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l47 lab=BOT}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l48 lab=VDD}
T {finisher gate, pulled to VSS at the kick and lifted by a follower on restore} 1220 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -80 0 0 {name=MKG1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l49 lab=KG}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l50 lab=KD}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 90 0 0 {name=MKG2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l54 lab=RH}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l55 lab=KG}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MKG3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l58 lab=BOOST_WL}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l59 lab=KG}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l60 lab=VDD}
T {restore pull-down and rest keeper} 1220 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 430 0 0 {name=MNR W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l61 lab=BOT}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l62 lab=RH}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -760 0 0 {name=MNK W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -790 0 1 {name=l65 lab=BOT}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 2100 -730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2100 -760 0 1 {name=l68 lab=VSS}
T {Precharge switch, 40 um. At ss_cold it gives 2.7 uA at 50 mV and returns the 30 fC that the WL takes in about 11 ns.} 2060 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -590 0 0 {name=MPRE W=40 L=0.15 nf=1 mult=1
ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -620 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l70 lab=PG}
C {devices/lab_pin.sym} 2100 -560 0 1 {name=l71 lab=VPPWL}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l72 lab=VPPWL}
T {Precharge gate on VPPWL. The lift runs from KH until KD, so it never conducts back into VDD under boost.} 2060 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -420 0 0 {name=MPG1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l73 lab=VPPWL}
C {devices/lab_pin.sym} 2060 -420 0 0 {name=l74 lab=KG}
C {devices/lab_pin.sym} 2100 -390 0 1 {name=l75 lab=PG}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l76 lab=VPPWL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -250 0 0 {name=MPG2 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l78 lab=KH}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l79 lab=PGS}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -80 0 0 {name=MPG5 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -110 0 1 {name=l81 lab=PGS}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l82 lab=KDB}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l83 lab=PG}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 90 0 0 {name=MPG3 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l85 lab=PG}
C {devices/lab_pin.sym} 2060 90 0 0 {name=l86 lab=XH}
C {devices/lab_pin.sym} 2100 120 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 260 0 0 {name=MPG4 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l89 lab=PG}
C {devices/lab_pin.sym} 2060 260 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l92 lab=VSS}
T {boost capacitor and VPPWL reservoir below, sized for about 1.5 VDD and a WL charge loss under 100 mV} 2060 355 0 0 0.2 0.2 {}
T {Kick done on VDDH. The plate device sits at the top, so DS never shares charge with DBH early.} 2900 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -590 0 0 {name=MPD1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -620 0 1 {name=l97 lab=VDDH}
C {devices/lab_pin.sym} 2900 -590 0 0 {name=l98 lab=KH}
C {devices/lab_pin.sym} 2940 -560 0 1 {name=l99 lab=DBH}
C {devices/lab_pin.sym} 2940 -590 0 1 {name=l100 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -420 0 0 {name=MND2 W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -450 0 1 {name=l101 lab=DBH}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=l102 lab=BOT}
C {devices/lab_pin.sym} 2940 -390 0 1 {name=l103 lab=DS}
C {devices/lab_pin.sym} 2940 -420 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -250 0 0 {name=MND1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=l105 lab=DS}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l106 lab=KH}
C {devices/lab_pin.sym} 2940 -220 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2940 -250 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -80 0 0 {name=MPD3 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -110 0 1 {name=l109 lab=VDDH}
C {devices/lab_pin.sym} 2900 -80 0 0 {name=l110 lab=DBH}
C {devices/lab_pin.sym} 2940 -50 0 1 {name=l111 lab=DH}
C {devices/lab_pin.sym} 2940 -80 0 1 {name=l112 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 90 0 0 {name=MND3 W=0.8 L=0.15 nf=1 mult=1
ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l113 lab=DH}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l114 lab=DBH}
C {devices/lab_pin.sym} 2940 120 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2940 90 0 1 {name=l116 lab=VSS}
T {rest detector, ratioed so that XH rises only once the plate is below about 0.15 V} 2900 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 260 0 0 {name=MPX1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l117 lab=VDDH}
C {devices/lab_pin.sym} 2900 260 0 0 {name=l118 lab=KH}
C {devices/lab_pin.sym} 2940 290 0 1 {name=l119 lab=XS}
C {devices/lab_pin.sym} 2940 260 0 1 {name=l120 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2920 430 0 0 {name=MPX2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l121 lab=XS}
C {devices/lab_pin.sym} 2900 430 0 0 {name=l122 lab=BOT}
C {devices/lab_pin.sym} 2940 460 0 1 {name=l123 lab=XH}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l124 lab=VDDH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -760 0 0 {name=MNX1 W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -790 0 1 {name=l125 lab=XH}
C {devices/lab_pin.sym} 3740 -760 0 0 {name=l126 lab=BOT}
C {devices/lab_pin.sym} 3780 -730 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3780 -760 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -590 0 0 {name=MNX2 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -620 0 1 {name=l129 lab=XH}
C {devices/lab_pin.sym} 3740 -590 0 0 {name=l130 lab=KH}
C {devices/lab_pin.sym} 3780 -560 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3780 -590 0 1 {name=l132 lab=VSS}
T {WLUP driver. The follower lifts WLUP to about 0.5 V at once, and the 16 um PMOS (6 uA at ss_cold) finishes it.} 3740 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -420 0 0 {name=MUB1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -450 0 1 {name=l133 lab=UB}
C {devices/lab_pin.sym} 3740 -420 0 0 {name=l134 lab=DH}
C {devices/lab_pin.sym} 3780 -390 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3780 -420 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 -250 0 0 {name=MUB2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 -280 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3740 -250 0 0 {name=l138 lab=RH}
C {devices/lab_pin.sym} 3780 -220 0 1 {name=l139 lab=UB}
C {devices/lab_pin.sym} 3780 -250 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -80 0 0 {name=MUB3 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -110 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3740 -80 0 0 {name=l142 lab=BOOST_WL}
C {devices/lab_pin.sym} 3780 -50 0 1 {name=l143 lab=UB}
C {devices/lab_pin.sym} 3780 -80 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3760 90 0 0 {name=MU1 W=16 L=0.15 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 60 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3740 90 0 0 {name=l146 lab=UB}
C {devices/lab_pin.sym} 3780 120 0 1 {name=l147 lab=WLUP}
C {devices/lab_pin.sym} 3780 90 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 260 0 0 {name=MU1F W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 230 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3740 260 0 0 {name=l150 lab=DH}
C {devices/lab_pin.sym} 3780 290 0 1 {name=l151 lab=WLUP}
C {devices/lab_pin.sym} 3780 260 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 430 0 0 {name=MU2 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 400 0 1 {name=l153 lab=WLUP}
C {devices/lab_pin.sym} 3740 430 0 0 {name=l154 lab=XH}
C {devices/lab_pin.sym} 3780 460 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3780 430 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -760 0 0 {name=MU3 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -790 0 1 {name=l157 lab=WLUP}
C {devices/lab_pin.sym} 4580 -760 0 0 {name=l158 lab=NB}
C {devices/lab_pin.sym} 4620 -730 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 4620 -760 0 1 {name=l160 lab=VSS}
T {MIM units of 4.6 um, one array in the layout, so the boost ratio tracks across the die} 0 800 0 0 0.2 0.2 {}
T {boost capacitor, 10 units of 4.6 um, 458 fF} 0 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 900 0 0 {name=CWLU1 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=lcwlu1t lab=VPPWL}
C {devices/lab_pin.sym} 20 930 0 1 {name=lcwlu1b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 900 0 0 {name=CWLU2 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 870 0 1 {name=lcwlu2t lab=VPPWL}
C {devices/lab_pin.sym} 180 930 0 1 {name=lcwlu2b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 900 0 0 {name=CWLU3 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=lcwlu3t lab=VPPWL}
C {devices/lab_pin.sym} 340 930 0 1 {name=lcwlu3b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=CWLU4 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 1 {name=lcwlu4t lab=VPPWL}
C {devices/lab_pin.sym} 500 930 0 1 {name=lcwlu4b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 900 0 0 {name=CWLU5 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=lcwlu5t lab=VPPWL}
C {devices/lab_pin.sym} 660 930 0 1 {name=lcwlu5b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 900 0 0 {name=CWLU6 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=lcwlu6t lab=VPPWL}
C {devices/lab_pin.sym} 820 930 0 1 {name=lcwlu6b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 900 0 0 {name=CWLU7 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=lcwlu7t lab=VPPWL}
C {devices/lab_pin.sym} 980 930 0 1 {name=lcwlu7b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 900 0 0 {name=CWLU8 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 1 {name=lcwlu8t lab=VPPWL}
C {devices/lab_pin.sym} 1140 930 0 1 {name=lcwlu8b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CWLU9 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=lcwlu9t lab=VPPWL}
C {devices/lab_pin.sym} 1300 930 0 1 {name=lcwlu9b lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 900 0 0 {name=CWLU10 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 870 0 1 {name=lcwlu10t lab=VPPWL}
C {devices/lab_pin.sym} 1460 930 0 1 {name=lcwlu10b lab=BOT}
T {VPPWL reservoir, 3 units of 4.6 um, 137 fF} 0 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1120 0 0 {name=CRSU1 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=lcrsu1t lab=VPPWL}
C {devices/lab_pin.sym} 20 1150 0 1 {name=lcrsu1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1120 0 0 {name=CRSU2 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 1090 0 1 {name=lcrsu2t lab=VPPWL}
C {devices/lab_pin.sym} 180 1150 0 1 {name=lcrsu2b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1120 0 0 {name=CRSU3 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1090 0 1 {name=lcrsu3t lab=VPPWL}
C {devices/lab_pin.sym} 340 1150 0 1 {name=lcrsu3b lab=VSS}
T {RH drives 29 fF of wire in the drawn core} 460 -770 0 0 0.15 0.15 {}
T {KH drives 34 fF of wire} 460 -430 0 0 0.15 0.15 {}
T {KDB drives 21 fF of wire} 460 -90 0 0 0.15 0.15 {}
T {DH drives 14 fF of wire} 2980 -90 0 0 0.15 0.15 {}
T {XH stack, 21 fF of wire} 2980 250 0 0 0.15 0.15 {}
T {DBH carries 12 fF of wire in the drawn core} 2980 -430 0 0 0.15 0.15 {}
