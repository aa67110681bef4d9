v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SUM dir=in sim_pinnumber=1}
T {SUM} -95 -26 0 0 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=FIN dir=out sim_pinnumber=2}
T {FIN} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=inout sim_pinnumber=3}
T {VOUT} 95 -6 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout sim_pinnumber=4}
T {VSS} 95 14 0 1 0.2 0.2 {}
