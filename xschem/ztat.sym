v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBG dir=in sim_pinnumber=1}
T {VBG} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=FB dir=in sim_pinnumber=2}
T {FB} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=NB dir=in sim_pinnumber=6}
T {NB} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NC dir=in sim_pinnumber=7}
T {NC} -95 14 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VZ dir=out sim_pinnumber=3}
T {VZ} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ZB dir=out sim_pinnumber=4}
T {ZB} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ZC dir=out sim_pinnumber=5}
T {ZC} 95 -6 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout sim_pinnumber=8}
T {VDD} 95 14 0 1 0.2 0.2 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout sim_pinnumber=9}
T {VSS} 95 34 0 1 0.2 0.2 {}
