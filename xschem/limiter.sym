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
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in sim_pinnumber=1}
T {INP} -95 -46 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in sim_pinnumber=2}
T {INN} -95 -26 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VB dir=in sim_pinnumber=6}
T {VB} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=NB dir=in sim_pinnumber=7}
T {NB} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=NC dir=in sim_pinnumber=8}
T {NC} -95 34 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTP dir=out sim_pinnumber=3}
T {OUTP} 95 -46 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTN dir=out sim_pinnumber=4}
T {OUTN} 95 -26 0 1 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=TAIL dir=inout sim_pinnumber=5}
T {TAIL} 95 -6 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout sim_pinnumber=9}
T {VDD} 95 14 0 1 0.2 0.2 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout sim_pinnumber=10}
T {VSS} 95 34 0 1 0.2 0.2 {}
