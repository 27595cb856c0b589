v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {control_capture.sch  clock and input capture on VDDH} 0 -1000 0 0 0.4 0.4 {}
T {CLK, CE, WE and SLEEP arrive at VDD level and are shifted to VDDH. The latches are open while CLK is low and no access runs.} 0 -960 0 0 0.25 0.25 {}
T {GOB pulses low for five inverter delays after each rising edge that finds CE high, SLEEP low and the clamps released.} 0 -935 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CE}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=SLEEP}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=CLAMP}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=RUN}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=CLAMPHB}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=CLKH}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=LE}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=WEL}
C {devices/iopin.sym} 0 -500 0 0 {name=p11 lab=WELB}
C {devices/iopin.sym} 0 -470 0 0 {name=p12 lab=GOB}
C {devices/iopin.sym} 0 -440 0 0 {name=p13 lab=SLEEPS}
C {devices/iopin.sym} 0 -410 0 0 {name=p14 lab=VDDH}
C {devices/iopin.sym} 0 -380 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p16 lab=VSS}
T {clock shifter, always open: its rising edge is the fast one} 380 -880 0 0 0.2 0.2 {}
C {shift_latch.sym} 400 -800 0 0 {name=XCLKS}
C {devices/lab_pin.sym} 320 -790 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l2 lab=VDDH}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l3 lab=CLKS}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l4 lab=CLKSB}
C {devices/lab_pin.sym} 320 -710 0 0 {name=l5 lab=VDDH}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l7 lab=VSS}
T {clock buffer, fans out to LE, the pulse and the phase logic} 380 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=MPCK11 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l8 lab=CLKHB}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l9 lab=CLKS}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l10 lab=VDDH}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l11 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 400 -290 0 0 {name=MNCK11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l12 lab=CLKHB}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l13 lab=CLKS}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPCK21 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l16 lab=CLKH}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 lab=CLKHB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l19 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNCK21 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l20 lab=CLKH}
C {devices/lab_pin.sym} 380 50 0 0 {name=l21 lab=CLKHB}
C {devices/lab_pin.sym} 420 50 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 80 0 1 {name=l23 lab=VSS}
T {input latches} 380 140 0 0 0.2 0.2 {}
C {shift_latch.sym} 400 220 0 0 {name=XCE}
C {devices/lab_pin.sym} 320 230 0 0 {name=l24 lab=CE}
C {devices/lab_pin.sym} 320 250 0 0 {name=l25 lab=LE}
C {devices/lab_pin.sym} 320 270 0 0 {name=l26 lab=CEL}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=CELB}
C {devices/lab_pin.sym} 320 310 0 0 {name=l28 lab=VDDH}
C {devices/lab_pin.sym} 320 330 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 320 350 0 0 {name=l30 lab=VSS}
C {shift_latch.sym} 820 -800 0 0 {name=XWE}
C {devices/lab_pin.sym} 740 -790 0 0 {name=l31 lab=WE}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l32 lab=LE}
C {devices/lab_pin.sym} 740 -750 0 0 {name=l33 lab=WEL}
C {devices/lab_pin.sym} 740 -730 0 0 {name=l34 lab=WELB}
C {devices/lab_pin.sym} 740 -710 0 0 {name=l35 lab=VDDH}
C {devices/lab_pin.sym} 740 -690 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 740 -670 0 0 {name=l37 lab=VSS}
C {shift_latch.sym} 820 -460 0 0 {name=XSLP}
C {devices/lab_pin.sym} 740 -450 0 0 {name=l38 lab=SLEEP}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l39 lab=LE}
C {devices/lab_pin.sym} 740 -410 0 0 {name=l40 lab=SLEEPL}
C {devices/lab_pin.sym} 740 -390 0 0 {name=l41 lab=SLEEPLB}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l42 lab=VDDH}
C {devices/lab_pin.sym} 740 -350 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l44 lab=VSS}
T {SLEEP as it is, for the clamp request; its fast edge is the falling one} 800 -200 0 0 0.2 0.2 {}
C {shift_latch.sym} 820 -120 0 0 {name=XSLS}
C {devices/lab_pin.sym} 740 -110 0 0 {name=l45 lab=SLEEP}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l46 lab=VDDH}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l47 lab=SLEEPQ}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l48 lab=SLEEPQB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l49 lab=VDDH}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 740 10 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 220 0 0 {name=MPSS1 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 1 {name=l52 lab=SLEEPS}
C {devices/lab_pin.sym} 800 220 0 0 {name=l53 lab=SLEEPQB}
C {devices/lab_pin.sym} 840 220 0 1 {name=l54 lab=VDDH}
C {devices/lab_pin.sym} 840 190 0 1 {name=l55 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 820 390 0 0 {name=MNSS1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 360 0 1 {name=l56 lab=SLEEPS}
C {devices/lab_pin.sym} 800 390 0 0 {name=l57 lab=SLEEPQB}
C {devices/lab_pin.sym} 840 390 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 840 420 0 1 {name=l59 lab=VSS}
T {latch enable: open while CLK is low, no access runs and the clamps are off} 1220 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPLEX1 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l60 lab=LEN1}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l61 lab=CLKH}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l62 lab=VDDH}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l63 lab=LEX_1}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -630 0 0 {name=MPLEX2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l64 lab=LEX_1}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l65 lab=RUN}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l66 lab=VDDH}
C {devices/lab_pin.sym} 1260 -660 0 1 {name=l67 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -460 0 0 {name=MNLEX1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -490 0 1 {name=l68 lab=LEN1}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l69 lab=CLKH}
C {devices/lab_pin.sym} 1260 -460 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -290 0 0 {name=MNLEX2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=l72 lab=LEN1}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l73 lab=RUN}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -120 0 0 {name=MPLE11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l76 lab=LEB}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l77 lab=LEN1}
C {devices/lab_pin.sym} 1260 -120 0 1 {name=l78 lab=VDDH}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l79 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 1240 50 0 0 {name=MPLE12 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l80 lab=LEB}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l81 lab=CLAMPHB}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l82 lab=VDDH}
C {devices/lab_pin.sym} 1260 20 0 1 {name=l83 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=MNLE11 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l84 lab=LEB}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l85 lab=LEN1}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l87 lab=LE1_1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 390 0 0 {name=MNLE12 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l88 lab=LE1_1}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l89 lab=CLAMPHB}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l91 lab=VSS}
T {LE driven to VDDH, since a latch leg gated near its threshold takes 5 ns} 1640 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -460 0 0 {name=MPLE W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -490 0 1 {name=l100 lab=VDDH}
C {devices/lab_pin.sym} 1640 -460 0 0 {name=l101 lab=LEB}
C {devices/lab_pin.sym} 1680 -460 0 1 {name=l102 lab=VDDH}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=l103 lab=LE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -290 0 0 {name=MNLED W=3 L=0.15 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l104 lab=LE}
C {devices/lab_pin.sym} 1640 -290 0 0 {name=l105 lab=LEB}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1680 -260 0 1 {name=l107 lab=VSS}
T {held low while clamped, also after VDDH has decayed} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 390 0 0 {name=MNLEC W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l120 lab=LE}
C {devices/lab_pin.sym} 1640 390 0 0 {name=l121 lab=CLAMP}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1680 420 0 1 {name=l123 lab=VSS}
T {launch window, five inverter delays after the rising edge} 2060 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -800 0 0 {name=MPPD11 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -770 0 1 {name=l124 lab=PD1}
C {devices/lab_pin.sym} 2060 -800 0 0 {name=l125 lab=CLKH}
C {devices/lab_pin.sym} 2100 -800 0 1 {name=l126 lab=VDDH}
C {devices/lab_pin.sym} 2100 -830 0 1 {name=l127 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -630 0 0 {name=MNPD11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -660 0 1 {name=l128 lab=PD1}
C {devices/lab_pin.sym} 2060 -630 0 0 {name=l129 lab=CLKH}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2100 -600 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -460 0 0 {name=MPPD21 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l132 lab=PD2}
C {devices/lab_pin.sym} 2060 -460 0 0 {name=l133 lab=PD1}
C {devices/lab_pin.sym} 2100 -460 0 1 {name=l134 lab=VDDH}
C {devices/lab_pin.sym} 2100 -490 0 1 {name=l135 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -290 0 0 {name=MNPD21 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l136 lab=PD2}
C {devices/lab_pin.sym} 2060 -290 0 0 {name=l137 lab=PD1}
C {devices/lab_pin.sym} 2100 -290 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 2100 -260 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -120 0 0 {name=MPPD31 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -90 0 1 {name=l140 lab=PD3}
C {devices/lab_pin.sym} 2060 -120 0 0 {name=l141 lab=PD2}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l142 lab=VDDH}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l143 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2080 50 0 0 {name=MNPD31 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l144 lab=PD3}
C {devices/lab_pin.sym} 2060 50 0 0 {name=l145 lab=PD2}
C {devices/lab_pin.sym} 2100 50 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MPPD41 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l148 lab=PD4}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l149 lab=PD3}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l150 lab=VDDH}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l151 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2080 390 0 0 {name=MNPD41 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 360 0 1 {name=l152 lab=PD4}
C {devices/lab_pin.sym} 2060 390 0 0 {name=l153 lab=PD3}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2100 420 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=MPPD51 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l156 lab=CLKDB}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l157 lab=PD4}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l158 lab=VDDH}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l159 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -630 0 0 {name=MNPD51 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l160 lab=CLKDB}
C {devices/lab_pin.sym} 2480 -630 0 0 {name=l161 lab=PD4}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l163 lab=VSS}
T {armed when CE is high, SLEEP low and the clamps released} 2480 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -460 0 0 {name=MPAR1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l164 lab=ARMB}
C {devices/lab_pin.sym} 2480 -460 0 0 {name=l165 lab=CEL}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l166 lab=VDDH}
C {devices/lab_pin.sym} 2520 -490 0 1 {name=l167 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -290 0 0 {name=MPAR2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -260 0 1 {name=l168 lab=ARMB}
C {devices/lab_pin.sym} 2480 -290 0 0 {name=l169 lab=SLEEPLB}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l170 lab=VDDH}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l171 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -120 0 0 {name=MPAR3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l172 lab=ARMB}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l173 lab=CLAMPHB}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l174 lab=VDDH}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l175 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2500 50 0 0 {name=MNAR1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l176 lab=ARMB}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l177 lab=CEL}
C {devices/lab_pin.sym} 2520 50 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l179 lab=AR_1}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNAR2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 190 0 1 {name=l180 lab=AR_1}
C {devices/lab_pin.sym} 2480 220 0 0 {name=l181 lab=SLEEPLB}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l183 lab=AR_2}
C {sky130_fd_pr/nfet_01v8.sym} 2500 390 0 0 {name=MNAR3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 360 0 1 {name=l184 lab=AR_2}
C {devices/lab_pin.sym} 2480 390 0 0 {name=l185 lab=CLAMPHB}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -800 0 0 {name=MPAR21 W=0.6 L=0.15 nf=1 mult=1
ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -770 0 1 {name=l188 lab=ARM}
C {devices/lab_pin.sym} 2900 -800 0 0 {name=l189 lab=ARMB}
C {devices/lab_pin.sym} 2940 -800 0 1 {name=l190 lab=VDDH}
C {devices/lab_pin.sym} 2940 -830 0 1 {name=l191 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -630 0 0 {name=MNAR21 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -660 0 1 {name=l192 lab=ARM}
C {devices/lab_pin.sym} 2900 -630 0 0 {name=l193 lab=ARMB}
C {devices/lab_pin.sym} 2940 -630 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2940 -600 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -460 0 0 {name=MPGO1 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -430 0 1 {name=l196 lab=GOB}
C {devices/lab_pin.sym} 2900 -460 0 0 {name=l197 lab=CLKH}
C {devices/lab_pin.sym} 2940 -460 0 1 {name=l198 lab=VDDH}
C {devices/lab_pin.sym} 2940 -490 0 1 {name=l199 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -290 0 0 {name=MPGO2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -260 0 1 {name=l200 lab=GOB}
C {devices/lab_pin.sym} 2900 -290 0 0 {name=l201 lab=CLKDB}
C {devices/lab_pin.sym} 2940 -290 0 1 {name=l202 lab=VDDH}
C {devices/lab_pin.sym} 2940 -320 0 1 {name=l203 lab=VDDH}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -120 0 0 {name=MPGO3 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -90 0 1 {name=l204 lab=GOB}
C {devices/lab_pin.sym} 2900 -120 0 0 {name=l205 lab=ARM}
C {devices/lab_pin.sym} 2940 -120 0 1 {name=l206 lab=VDDH}
C {devices/lab_pin.sym} 2940 -150 0 1 {name=l207 lab=VDDH}
C {sky130_fd_pr/nfet_01v8.sym} 2920 50 0 0 {name=MNGO1 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 20 0 1 {name=l208 lab=GOB}
C {devices/lab_pin.sym} 2900 50 0 0 {name=l209 lab=CLKH}
C {devices/lab_pin.sym} 2940 50 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2940 80 0 1 {name=l211 lab=GO_1}
C {sky130_fd_pr/nfet_01v8.sym} 2920 220 0 0 {name=MNGO2 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l212 lab=GO_1}
C {devices/lab_pin.sym} 2900 220 0 0 {name=l213 lab=CLKDB}
C {devices/lab_pin.sym} 2940 220 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2940 250 0 1 {name=l215 lab=GO_2}
C {sky130_fd_pr/nfet_01v8.sym} 2920 390 0 0 {name=MNGO3 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 360 0 1 {name=l216 lab=GO_2}
C {devices/lab_pin.sym} 2900 390 0 0 {name=l217 lab=ARM}
C {devices/lab_pin.sym} 2940 390 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2940 420 0 1 {name=l219 lab=VSS}
