v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -90 110 -90 {}
L 4 110 -90 110 90 {}
L 4 110 90 -110 90 {}
L 4 -110 90 -110 -90 {}
L 4 -130 -70 -110 -70 {}
L 4 -130 70 -110 70 {}
L 4 110 -40 130 -40 {}
L 4 110 -10 130 -10 {}
L 4 110 20 130 20 {}
L 4 110 50 130 50 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 -130 20 -110 20 {}
L 4 -130 40 -110 40 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=VDDB dir=inout sim_pinnumber=1}
B 5 -132.5 67.5 -127.5 72.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 127.5 -42.5 132.5 -37.5 {name=NR dir=inout sim_pinnumber=3}
B 5 127.5 -12.5 132.5 -7.5 {name=PB dir=inout sim_pinnumber=4}
B 5 127.5 17.5 132.5 22.5 {name=NN dir=inout sim_pinnumber=5}
B 5 127.5 47.5 132.5 52.5 {name=VG dir=inout sim_pinnumber=6}
B 5 -132.5 -42.5 -127.5 -37.5 {name=EN dir=in sim_pinnumber=7}
B 5 -132.5 -22.5 -127.5 -17.5 {name=T3 dir=in sim_pinnumber=8}
B 5 -132.5 -2.5 -127.5 2.5 {name=T2 dir=in sim_pinnumber=9}
B 5 -132.5 17.5 -127.5 22.5 {name=T1 dir=in sim_pinnumber=10}
B 5 -132.5 37.5 -127.5 42.5 {name=T0 dir=in sim_pinnumber=11}
T {VDDB} -105 -76 0 0 0.2 0.2 {}
T {VSS} -105 64 0 0 0.2 0.2 {}
T {NR} 105 -46 0 1 0.2 0.2 {}
T {PB} 105 -16 0 1 0.2 0.2 {}
T {NN} 105 14 0 1 0.2 0.2 {}
T {VG} 105 44 0 1 0.2 0.2 {}
T {EN} -105 -46 0 0 0.2 0.2 {}
T {T3} -105 -26 0 0 0.2 0.2 {}
T {T2} -105 -6 0 0 0.2 0.2 {}
T {T1} -105 14 0 0 0.2 0.2 {}
T {T0} -105 34 0 0 0.2 0.2 {}
T {cgm_bias} -40 -10 0 0 0.3 0.3 {}
T {@name} -110 -110 0 0 0.2 0.2 {}
