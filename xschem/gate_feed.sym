v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RFIN dir=inout sim_pinnumber=1}
T {RFIN} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=G dir=inout sim_pinnumber=2}
T {G} 75 -6 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VG dir=in sim_pinnumber=3}
T {VG} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout sim_pinnumber=4}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {gate_feed} -40 -45 0 0 0.25 0.25 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
