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
L 4 -100 300 100 300 {}
L 4 -100 -20 -100 300 {}
L 4 100 -20 100 300 {}
T {@symname} -60 305 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.3 0.3 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=HP dir=in}
L 4 -120 0 -100 0 {}
T {HP} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=HN dir=in}
L 4 -120 20 -100 20 {}
T {HN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=LP dir=in}
L 4 -120 40 -100 40 {}
T {LP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=LN dir=in}
L 4 -120 60 -100 60 {}
T {LN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=DP dir=in}
L 4 -120 80 -100 80 {}
T {DP} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=DN dir=in}
L 4 -120 100 -100 100 {}
T {DN} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VTOP dir=in}
L 4 -120 120 -100 120 {}
T {VTOP} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=PH dir=in}
L 4 -120 160 -100 160 {}
T {PH} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=PHB dir=in}
L 4 -120 180 -100 180 {}
T {PHB} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=PHE dir=in}
L 4 -120 200 -100 200 {}
T {PHE} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=PHEB dir=in}
L 4 -120 220 -100 220 {}
T {PHEB} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=HOLD dir=in}
L 4 -120 240 -100 240 {}
T {HOLD} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=HOLDB dir=in}
L 4 -120 260 -100 260 {}
T {HOLDB} -95 254 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=TOPHP dir=out}
L 4 100 0 120 0 {}
T {TOPHP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=TOPHN dir=out}
L 4 100 20 120 20 {}
T {TOPHN} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=TOPLP dir=out}
L 4 100 40 120 40 {}
T {TOPLP} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=TOPLN dir=out}
L 4 100 60 120 60 {}
T {TOPLN} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 4 100 80 120 80 {}
T {VDD} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 4 100 100 120 100 {}
T {VSS} 95 94 0 1 0.2 0.2 {}
