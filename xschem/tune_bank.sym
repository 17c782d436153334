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
L 4 80 -20 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T dir=inout sim_pinnumber=1}
T {T} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B2 dir=in sim_pinnumber=2}
T {B2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B1 dir=in sim_pinnumber=3}
T {B1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B0 dir=in sim_pinnumber=4}
T {B0} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} 75 -6 0 1 0.2 0.2 {}
T {tune_bank} -40 -45 0 0 0.25 0.25 {}
T {@name} -80 -65 0 0 0.2 0.2 {}
