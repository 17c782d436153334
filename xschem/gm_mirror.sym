v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 130 -70 130 90 {}
L 4 130 90 -130 90 {}
L 4 -130 90 -130 -70 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 70 -130 70 {}
L 4 -150 10 -130 10 {}
L 4 -150 30 -130 30 {}
L 4 130 -50 150 -50 {}
L 4 130 0 150 0 {}
L 4 130 30 150 30 {}
L 4 130 60 150 60 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=VDDB dir=inout sim_pinnumber=1}
B 5 -152.5 -32.5 -147.5 -27.5 {name=VDDC dir=inout sim_pinnumber=2}
B 5 -152.5 67.5 -147.5 72.5 {name=VSS dir=inout sim_pinnumber=3}
B 5 147.5 -52.5 152.5 -47.5 {name=VG dir=out sim_pinnumber=4}
B 5 147.5 -2.5 152.5 2.5 {name=NR dir=inout sim_pinnumber=5}
B 5 147.5 27.5 152.5 32.5 {name=PB dir=inout sim_pinnumber=6}
B 5 147.5 57.5 152.5 62.5 {name=NN dir=inout sim_pinnumber=7}
B 5 -152.5 7.5 -147.5 12.5 {name=S dir=inout sim_pinnumber=8}
B 5 -152.5 27.5 -147.5 32.5 {name=OUT dir=inout sim_pinnumber=9}
T {VDDB} -125 -56 0 0 0.2 0.2 {}
T {VDDC} -125 -36 0 0 0.2 0.2 {}
T {VSS} -125 64 0 0 0.2 0.2 {}
T {S} -125 4 0 0 0.2 0.2 {}
T {OUT} -125 24 0 0 0.2 0.2 {}
T {VG} 125 -56 0 1 0.2 0.2 {}
T {NR} 125 -6 0 1 0.2 0.2 {}
T {PB} 125 24 0 1 0.2 0.2 {}
T {NN} 125 54 0 1 0.2 0.2 {}
T {gm_mirror} -40 -20 0 0 0.3 0.3 {}
T {@name} -130 -90 0 0 0.2 0.2 {}
