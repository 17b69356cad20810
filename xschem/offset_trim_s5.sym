v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
B 5 117.5 -2.5 122.5 2.5 {name=TOPP dir=inout}
L 4 100 0 120 0 {}
T {TOPP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=TOPN dir=inout}
L 4 100 20 120 20 {}
T {TOPN} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=B0 dir=in}
L 4 -120 0 -100 0 {}
T {B0} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=B1 dir=in}
L 4 -120 20 -100 20 {}
T {B1} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=B2 dir=in}
L 4 -120 40 -100 40 {}
T {B2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B3 dir=in}
L 4 -120 60 -100 60 {}
T {B3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFN dir=in}
L 4 -120 80 -100 80 {}
T {VREFN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VREFP dir=in}
L 4 -120 100 -100 100 {}
T {VREFP} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VCM dir=in}
L 4 -120 120 -100 120 {}
T {VCM} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=HOLD dir=in}
L 4 -120 140 -100 140 {}
T {HOLD} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=HOLDB dir=in}
L 4 -120 160 -100 160 {}
T {HOLDB} -95 154 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 4 100 40 120 40 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 100 60 120 60 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
