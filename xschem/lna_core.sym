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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout sim_pinnumber=1}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=inout sim_pinnumber=2}
T {G} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=S dir=inout sim_pinnumber=3}
T {S} -75 14 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VG dir=out sim_pinnumber=4}
T {VG} 75 14 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDC dir=inout sim_pinnumber=5}
T {VDDC} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDB dir=inout sim_pinnumber=6}
T {VDDB} -75 54 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=NR dir=inout sim_pinnumber=7}
T {NR} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=PB dir=inout sim_pinnumber=8}
T {PB} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=NN dir=inout sim_pinnumber=9}
T {NN} 75 74 0 1 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B2 dir=in sim_pinnumber=10}
T {B2} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B1 dir=in sim_pinnumber=11}
T {B1} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=B0 dir=in sim_pinnumber=12}
T {B0} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout sim_pinnumber=13}
T {VSS} -75 134 0 0 0.2 0.2 {}
T {lna_core} -40 -45 0 0 0.25 0.25 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
