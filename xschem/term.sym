v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -30 100 -30 100 30 -100 30 -100 -30 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
L 7 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=RFIN dir=inout sim_pinnumber=1}
T {RFIN} 95 -16 0 1 0.2 0.2 {}
L 7 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VSS dir=inout sim_pinnumber=2}
T {VSS} 95 4 0 1 0.2 0.2 {}
