v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ZB dir=in sim_pinnumber=1}
T {ZB} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ZC dir=in sim_pinnumber=2}
T {ZC} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D4 dir=in sim_pinnumber=3}
T {D4} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=D3 dir=in sim_pinnumber=4}
T {D3} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=D2 dir=in sim_pinnumber=5}
T {D2} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=D1 dir=in sim_pinnumber=6}
T {D1} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=D0 dir=in sim_pinnumber=7}
T {D0} -95 54 0 0 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=SB dir=out sim_pinnumber=8}
T {SB} 95 -66 0 1 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=SC dir=out sim_pinnumber=9}
T {SC} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VDD dir=inout sim_pinnumber=10}
T {VDD} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout sim_pinnumber=11}
T {VSS} 95 -6 0 1 0.2 0.2 {}
