v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {wl_booster.sch  wordline booster on the VPPWL rail} 0 -1000 0 0 0.4 0.4 {}
T {The precharge switch and its gate driver sit on VPPWL, so they hold off under boost.} 0 -960 0 0 0.25 0.25 {}
T {The kick path (KA, KB, KG) is skewed for the rising BOOST_WL edge. A separate restore path (RA, RB, RC)} 0 -935 0 0 0.25 0.25 {}
T {turns it back with lvt NMOS, since its own weak PMOS would take several ns.} 0 -910 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BOOST_WL}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=WLUP}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=VPPWL}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=VSS}
T {kick input} 380 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -760 0 0 {name=MN1 W=1.2 L=0.15 nf=1 mult=1
ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -790 0 1 {name=l1 lab=KA}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l2 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -590 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l6 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l7 lab=KA}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l8 lab=VDD}
T {The NMOS lifts KA on restore, so the wide PMOS it drives stops fighting the restore pull-down.} 380 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -420 0 0 {name=MNLA W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l10 lab=RA}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l11 lab=KA}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l12 lab=VSS}
T {restore input} 380 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MR1 W=2.2 L=0.15 nf=1 mult=1
ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 lab=RA}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -80 0 0 {name=MR1N W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l17 lab=RA}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l18 lab=BOOST_WL}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l20 lab=VSS}
T {restore enables, RB low and RC high at rest and on restore} 380 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 90 0 0 {name=MR2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 60 0 1 {name=l21 lab=RB}
C {devices/lab_pin.sym} 380 90 0 0 {name=l22 lab=RA}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 90 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MR2P W=6 L=0.15 nf=1 mult=1
ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l26 lab=KA}
C {devices/lab_pin.sym} 420 290 0 1 {name=l27 lab=RB}
C {devices/lab_pin.sym} 420 260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 430 0 0 {name=MR3 W=10 L=0.15 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 400 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 430 0 0 {name=l30 lab=RB}
C {devices/lab_pin.sym} 420 460 0 1 {name=l31 lab=RC}
C {devices/lab_pin.sym} 420 430 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -760 0 0 {name=MR3N W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l33 lab=RC}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l34 lab=RB}
C {devices/lab_pin.sym} 840 -730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 840 -760 0 1 {name=l36 lab=VSS}
T {kick pre-driver. On restore the lvt NMOS overpowers the PMOS while KA is still low.} 800 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -590 0 0 {name=MP2 W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l38 lab=KA}
C {devices/lab_pin.sym} 840 -560 0 1 {name=l39 lab=KB}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -420 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l41 lab=KB}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l42 lab=RA}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 840 -420 0 1 {name=l44 lab=VSS}
T {bottom plate driver gate} 800 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -250 0 0 {name=MN3 W=12 L=0.15 nf=1 mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -280 0 1 {name=l45 lab=KG}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=KB}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=MP3 W=20 L=0.15 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l50 lab=RB}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l51 lab=KG}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l52 lab=VDD}
T {The NMOS lifts KG to VDD less a threshold at once on restore, so the driver turns off before the PMOS has finished.} 800 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 90 0 0 {name=MNLG W=5 L=0.15 nf=1 mult=1
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 60 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 800 90 0 0 {name=l54 lab=RC}
C {devices/lab_pin.sym} 840 120 0 1 {name=l55 lab=KG}
C {devices/lab_pin.sym} 840 90 0 1 {name=l56 lab=VSS}
T {bottom plate driver} 800 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MPK W=120 L=0.15 nf=1 mult=1
ad=34.8 as=34.8 pd=240.6 ps=240.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 800 260 0 0 {name=l58 lab=KG}
C {devices/lab_pin.sym} 840 290 0 1 {name=l59 lab=BOT}
C {devices/lab_pin.sym} 840 260 0 1 {name=l60 lab=VDD}
T {Restore pull-down kept small on purpose. It sets the slew that the precharge switch can follow.} 800 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 430 0 0 {name=MNK W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 400 0 1 {name=l61 lab=BOT}
C {devices/lab_pin.sym} 800 430 0 0 {name=l62 lab=RC}
C {devices/lab_pin.sym} 840 460 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 840 430 0 1 {name=l64 lab=VSS}
T {boost capacitor} 1220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -760 0 0 {name=CWL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -790 0 1 {name=l65 lab=VPPWL}
C {devices/lab_pin.sym} 1240 -730 0 1 {name=l66 lab=BOT}
T {precharge gate driver on VPPWL} 1220 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -590 0 0 {name=MNPG W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l67 lab=PG}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l68 lab=RA}
C {devices/lab_pin.sym} 1260 -560 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1260 -590 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=MPPG W=8 L=0.15 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l71 lab=VPPWL}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l72 lab=KG}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l73 lab=PG}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l74 lab=VPPWL}
T {The NMOS lifts PG to VDD less a threshold ahead of the kick, since the PMOS is slow while WL drags VPPWL down.} 1220 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -250 0 0 {name=MNPU W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l76 lab=KB}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=l77 lab=PG}
C {devices/lab_pin.sym} 1260 -250 0 1 {name=l78 lab=VSS}
T {precharge switch} 1220 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -80 0 0 {name=MPRE W=40 L=0.15 nf=1 mult=1
ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 0 1 {name=l79 lab=VPPWL}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 1260 -50 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l82 lab=VPPWL}
T {kick done, plate high and kick held} 1220 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 90 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l83 lab=WUB}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l84 lab=BOT}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l85 lab=WUS}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MN6B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l87 lab=WUS}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l88 lab=KB}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 430 0 0 {name=MP6 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l92 lab=BOT}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l93 lab=WUB}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -760 0 0 {name=MP6B W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l96 lab=KB}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l97 lab=WUB}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -590 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l99 lab=WLUP}
C {devices/lab_pin.sym} 1640 -590 0 0 {name=l100 lab=WUB}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -420 0 0 {name=MP7 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l104 lab=WUB}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l105 lab=WLUP}
C {devices/lab_pin.sym} 1680 -420 0 1 {name=l106 lab=VDD}
