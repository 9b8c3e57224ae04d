v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -60 120 60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDL dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -140 -20 -120 -20 {}
T {IN} -115 -26.0 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {EN} -115 14.0 0 0 0.2 0.2 {}
L 4 140 0 120 0 {}
T {OUT} 115 -6.0 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -60 {}
T {VDDL} -32.0 -55 0 0 0.2 0.2 {}
L 4 20 -80 20 -60 {}
T {VDDH} 8.0 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VSS} -10.0 40 0 0 0.2 0.2 {}
T {@symname} -110 -16 0 0 0.3 0.3 {}
T {@name} 110 -90 0 1 0.2 0.2 {}
