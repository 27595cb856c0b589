v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

T {timing_control.sch  access phases, replica timing, sleep and wake} 0 -1000 0 0 0.4 0.4 {}
T {Capture, phases, replica detector and write timer run on VDDH. The sleep and wake sequencer and its clamps are always on, from VDD.} 0 -960 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=CLK}
C {devices/iopin.sym} 0 -770 0 0 {name=p2 lab=CE}
C {devices/iopin.sym} 0 -740 0 0 {name=p3 lab=WE}
C {devices/iopin.sym} 0 -710 0 0 {name=p4 lab=SLEEP}
C {devices/iopin.sym} 0 -680 0 0 {name=p5 lab=CPLRDY}
C {devices/iopin.sym} 0 -650 0 0 {name=p6 lab=WLUP}
C {devices/iopin.sym} 0 -620 0 0 {name=p7 lab=RBL}
C {devices/iopin.sym} 0 -590 0 0 {name=p8 lab=SELR}
C {devices/iopin.sym} 0 -560 0 0 {name=p9 lab=LE}
C {devices/iopin.sym} 0 -530 0 0 {name=p10 lab=DEC_EN}
C {devices/iopin.sym} 0 -500 0 0 {name=p11 lab=CPLSEL}
C {devices/iopin.sym} 0 -470 0 0 {name=p12 lab=WLEN}
C {devices/iopin.sym} 0 -440 0 0 {name=p13 lab=BOOST_CPL}
C {devices/iopin.sym} 0 -410 0 0 {name=p14 lab=BOOST_WL}
C {devices/iopin.sym} 0 -380 0 0 {name=p15 lab=WDEN}
C {devices/iopin.sym} 0 -350 0 0 {name=p16 lab=SAE}
C {devices/iopin.sym} 0 -320 0 0 {name=p17 lab=PRE}
C {devices/iopin.sym} 0 -290 0 0 {name=p18 lab=WAKE}
C {devices/iopin.sym} 0 -260 0 0 {name=p19 lab=PREH}
C {devices/iopin.sym} 0 -230 0 0 {name=p20 lab=VDDH}
C {devices/iopin.sym} 0 -200 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p22 lab=VSS}
T {input capture and launch} 380 -880 0 0 0.2 0.2 {}
C {control_capture.sym} 400 -800 0 0 {name=XCAPTURE}
C {devices/lab_pin.sym} 320 -790 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l2 lab=CE}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l3 lab=WE}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l4 lab=SLEEP}
C {devices/lab_pin.sym} 320 -710 0 0 {name=l5 lab=CLAMP}
C {devices/lab_pin.sym} 320 -690 0 0 {name=l6 lab=RUN}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l7 lab=CLAMPHB}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l8 lab=CLKH}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l9 lab=LE}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l10 lab=WEL}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l11 lab=WELB}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l12 lab=GOB}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l13 lab=SLEEPS}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l14 lab=VDDH}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 -490 0 0 {name=l16 lab=VSS}
T {access phases} 380 -370 0 0 0.2 0.2 {}
C {control_phase.sym} 400 -290 0 0 {name=XPHASE}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l17 lab=GOB}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l18 lab=WEL}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l19 lab=WELB}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l20 lab=SELR}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l21 lab=CPLRDY}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l22 lab=WLUP}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l23 lab=TRIP}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l24 lab=WTDONE}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l25 lab=CLAMP}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l26 lab=SLEEPS}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l27 lab=RUN}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l28 lab=DEC_EN}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l29 lab=CPLSEL}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l30 lab=WLEN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l31 lab=BOOST_CPL}
C {devices/lab_pin.sym} 320 20 0 0 {name=l32 lab=BOOST_WL}
C {devices/lab_pin.sym} 320 40 0 0 {name=l33 lab=WDEN}
C {devices/lab_pin.sym} 320 60 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 320 80 0 0 {name=l35 lab=PRE}
C {devices/lab_pin.sym} 320 100 0 0 {name=l36 lab=DETEN}
C {devices/lab_pin.sym} 320 120 0 0 {name=l37 lab=WTGO}
C {devices/lab_pin.sym} 320 140 0 0 {name=l38 lab=CLAMPHB}
C {devices/lab_pin.sym} 320 160 0 0 {name=l39 lab=CLAMPSETB}
C {devices/lab_pin.sym} 320 180 0 0 {name=l40 lab=VDDH}
C {devices/lab_pin.sym} 320 200 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 320 220 0 0 {name=l42 lab=VSS}
T {replica bitline detector} 380 310 0 0 0.2 0.2 {}
C {control_replica.sym} 400 390 0 0 {name=XREPLICA}
C {devices/lab_pin.sym} 320 400 0 0 {name=l43 lab=RBL}
C {devices/lab_pin.sym} 320 420 0 0 {name=l44 lab=PRE}
C {devices/lab_pin.sym} 320 440 0 0 {name=l45 lab=DETEN}
C {devices/lab_pin.sym} 320 460 0 0 {name=l46 lab=TRIP}
C {devices/lab_pin.sym} 320 480 0 0 {name=l47 lab=VDDH}
C {devices/lab_pin.sym} 320 500 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 320 520 0 0 {name=l49 lab=VSS}
T {write pulse timer} 800 -880 0 0 0.2 0.2 {}
C {control_timer.sym} 820 -800 0 0 {name=XTIMER}
C {devices/lab_pin.sym} 740 -790 0 0 {name=l50 lab=WTGO}
C {devices/lab_pin.sym} 740 -770 0 0 {name=l51 lab=WTDONE}
C {devices/lab_pin.sym} 740 -750 0 0 {name=l52 lab=VDDH}
C {devices/lab_pin.sym} 740 -730 0 0 {name=l53 lab=VSS}
T {sleep and wake, always on} 800 -710 0 0 0.2 0.2 {}
C {control_wake.sym} 820 -630 0 0 {name=XWAKE}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l54 lab=SLEEP}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l55 lab=CLK}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l56 lab=CLAMPSETB}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l57 lab=CLAMP}
C {devices/lab_pin.sym} 740 -540 0 0 {name=l58 lab=WAKE}
C {devices/lab_pin.sym} 740 -520 0 0 {name=l59 lab=PREH}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l60 lab=CPLSEL}
C {devices/lab_pin.sym} 740 -480 0 0 {name=l61 lab=WLEN}
C {devices/lab_pin.sym} 740 -460 0 0 {name=l62 lab=BOOST_CPL}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l63 lab=BOOST_WL}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l64 lab=WDEN}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l65 lab=SAE}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l67 lab=VSS}
