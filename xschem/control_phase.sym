v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -10 60 530 {}
T {@symname} -55 535 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GOB dir=inout}
L 4 -80 10 -60 10 {}
T {GOB} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=WEL dir=inout}
L 4 -80 30 -60 30 {}
T {WEL} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WELB dir=inout}
L 4 -80 50 -60 50 {}
T {WELB} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=SELR dir=inout}
L 4 -80 70 -60 70 {}
T {SELR} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=CPLRDY dir=inout}
L 4 -80 90 -60 90 {}
T {CPLRDY} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=WLUP dir=inout}
L 4 -80 110 -60 110 {}
T {WLUP} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=TRIP dir=inout}
L 4 -80 130 -60 130 {}
T {TRIP} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=WTDONE dir=inout}
L 4 -80 150 -60 150 {}
T {WTDONE} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=CLAMP dir=inout}
L 4 -80 170 -60 170 {}
T {CLAMP} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=SLEEPS dir=inout}
L 4 -80 190 -60 190 {}
T {SLEEPS} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=RUN dir=inout}
L 4 -80 210 -60 210 {}
T {RUN} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=DEC_EN dir=inout}
L 4 -80 230 -60 230 {}
T {DEC_EN} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=CPLSEL dir=inout}
L 4 -80 250 -60 250 {}
T {CPLSEL} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=WLEN dir=inout}
L 4 -80 270 -60 270 {}
T {WLEN} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=BOOST_CPL dir=inout}
L 4 -80 290 -60 290 {}
T {BOOST_CPL} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=BOOST_WL dir=inout}
L 4 -80 310 -60 310 {}
T {BOOST_WL} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=WDEN dir=inout}
L 4 -80 330 -60 330 {}
T {WDEN} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=SAE dir=inout}
L 4 -80 350 -60 350 {}
T {SAE} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=PRE dir=inout}
L 4 -80 370 -60 370 {}
T {PRE} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=DETEN dir=inout}
L 4 -80 390 -60 390 {}
T {DETEN} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=WTGO dir=inout}
L 4 -80 410 -60 410 {}
T {WTGO} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=CLAMPHB dir=inout}
L 4 -80 430 -60 430 {}
T {CLAMPHB} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=CLAMPSETB dir=inout}
L 4 -80 450 -60 450 {}
T {CLAMPSETB} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=VDDH dir=inout}
L 4 -80 470 -60 470 {}
T {VDDH} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=VDD dir=inout}
L 4 -80 490 -60 490 {}
T {VDD} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=VSS dir=inout}
L 4 -80 510 -60 510 {}
T {VSS} -55 504 0 0 0.15 0.15 {}
