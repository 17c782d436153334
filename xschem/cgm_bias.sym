v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -70 110 -70 {}
L 4 110 -70 110 70 {}
L 4 110 70 -110 70 {}
L 4 -110 70 -110 -70 {}
L 4 -130 -50 -110 -50 {}
L 4 -130 50 -110 50 {}
L 4 110 -30 130 -30 {}
L 4 110 0 130 0 {}
L 4 110 30 130 30 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 -130 20 -110 20 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=VDDB dir=inout sim_pinnumber=1}
B 5 -132.5 47.5 -127.5 52.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 127.5 -32.5 132.5 -27.5 {name=NR dir=inout sim_pinnumber=3}
B 5 127.5 -2.5 132.5 2.5 {name=PB dir=inout sim_pinnumber=4}
B 5 127.5 27.5 132.5 32.5 {name=NN dir=inout sim_pinnumber=5}
B 5 -132.5 -22.5 -127.5 -17.5 {name=T2 dir=in sim_pinnumber=6}
B 5 -132.5 -2.5 -127.5 2.5 {name=T1 dir=in sim_pinnumber=7}
B 5 -132.5 17.5 -127.5 22.5 {name=T0 dir=in sim_pinnumber=8}
T {VDDB} -105 -56 0 0 0.2 0.2 {}
T {VSS} -105 44 0 0 0.2 0.2 {}
T {NR} 105 -36 0 1 0.2 0.2 {}
T {PB} 105 -6 0 1 0.2 0.2 {}
T {NN} 105 24 0 1 0.2 0.2 {}
T {T2} -105 -26 0 0 0.2 0.2 {}
T {T1} -105 -6 0 0 0.2 0.2 {}
T {T0} -105 14 0 0 0.2 0.2 {}
T {cgm_bias} -40 -10 0 0 0.3 0.3 {}
T {@name} -110 -90 0 0 0.2 0.2 {}
