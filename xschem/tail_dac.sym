v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=D3 dir=in sim_pinnumber=2}
T {D3} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D2 dir=in sim_pinnumber=3}
T {D2} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=D1 dir=in sim_pinnumber=4}
T {D1} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=D0 dir=in sim_pinnumber=5}
T {D0} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=NB dir=in sim_pinnumber=6}
T {NB} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=NC dir=in sim_pinnumber=7}
T {NC} -95 44 0 0 0.2 0.2 {}
L 7 120 -50 100 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=OUT dir=out sim_pinnumber=1}
T {OUT} 95 -56 0 1 0.2 0.2 {}
L 7 120 -30 100 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VDD dir=inout sim_pinnumber=8}
T {VDD} 95 -36 0 1 0.2 0.2 {}
L 7 120 -10 100 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSS dir=inout sim_pinnumber=9}
T {VSS} 95 -16 0 1 0.2 0.2 {}
