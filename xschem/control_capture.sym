v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -10 60 330 {}
T {@symname} -55 335 0 0 0.25 0.25 {}
T {@name} -55 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CLK dir=inout}
L 4 -80 10 -60 10 {}
T {CLK} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=CE dir=inout}
L 4 -80 30 -60 30 {}
T {CE} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=WE dir=inout}
L 4 -80 50 -60 50 {}
T {WE} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=SLEEP dir=inout}
L 4 -80 70 -60 70 {}
T {SLEEP} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=CLAMP dir=inout}
L 4 -80 90 -60 90 {}
T {CLAMP} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=RUN dir=inout}
L 4 -80 110 -60 110 {}
T {RUN} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=CLAMPHB dir=inout}
L 4 -80 130 -60 130 {}
T {CLAMPHB} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=CLKH dir=inout}
L 4 -80 150 -60 150 {}
T {CLKH} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=LE dir=inout}
L 4 -80 170 -60 170 {}
T {LE} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=WEL dir=inout}
L 4 -80 190 -60 190 {}
T {WEL} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=WELB dir=inout}
L 4 -80 210 -60 210 {}
T {WELB} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=GOB dir=inout}
L 4 -80 230 -60 230 {}
T {GOB} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=SLEEPS dir=inout}
L 4 -80 250 -60 250 {}
T {SLEEPS} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=VDDH dir=inout}
L 4 -80 270 -60 270 {}
T {VDDH} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=VDD dir=inout}
L 4 -80 290 -60 290 {}
T {VDD} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=VSS dir=inout}
L 4 -80 310 -60 310 {}
T {VSS} -55 304 0 0 0.15 0.15 {}
