v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in sim_pinnumber=3}
B 5 -102.5 57.5 -97.5 62.5 {name=rng0 dir=in sim_pinnumber=4}
B 5 -102.5 77.5 -97.5 82.5 {name=rng1 dir=in sim_pinnumber=5}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=inout sim_pinnumber=6}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pd dir=inout sim_pinnumber=7}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out sim_pinnumber=8}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 85 0 0 0.2 0.2 {}
T {pd} -75 -67 0 0 0.2 0.2 {}
T {vref} -75 -27 0 0 0.2 0.2 {}
T {en} -75 33 0 0 0.2 0.2 {}
T {rng0} -75 53 0 0 0.2 0.2 {}
T {rng1} -75 73 0 0 0.2 0.2 {}
T {out} 75 -47 0 1 0.2 0.2 {}
