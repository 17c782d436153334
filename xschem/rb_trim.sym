v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 110 80 -110 80 {}
L 4 -110 80 -110 -80 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 60 -110 60 {}
L 4 -130 -30 -110 -30 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 -130 30 -110 30 {}
B 5 -132.5 -62.5 -127.5 -57.5 {name=NR dir=inout sim_pinnumber=1}
B 5 -132.5 57.5 -127.5 62.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -132.5 -32.5 -127.5 -27.5 {name=T3 dir=in sim_pinnumber=3}
B 5 -132.5 -12.5 -127.5 -7.5 {name=T2 dir=in sim_pinnumber=4}
B 5 -132.5 7.5 -127.5 12.5 {name=T1 dir=in sim_pinnumber=5}
B 5 -132.5 27.5 -127.5 32.5 {name=T0 dir=in sim_pinnumber=6}
T {NR} -105 -66 0 0 0.2 0.2 {}
T {VSS} -105 54 0 0 0.2 0.2 {}
T {T3} -105 -36 0 0 0.2 0.2 {}
T {T2} -105 -16 0 0 0.2 0.2 {}
T {T1} -105 4 0 0 0.2 0.2 {}
T {T0} -105 24 0 0 0.2 0.2 {}
T {rb_trim} -40 -10 0 0 0.3 0.3 {}
T {@name} -110 -100 0 0 0.2 0.2 {}
