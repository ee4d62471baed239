v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {humtia.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -120 1 0 {name=p1 lab=vdd}
C {iopin.sym} 0 120 3 0 {name=p2 lab=vss}
C {iopin.sym} -100 40 0 0 {name=p3 lab=en}
C {iopin.sym} -100 60 0 0 {name=p4 lab=rng0}
C {iopin.sym} -100 80 0 0 {name=p5 lab=rng1}
C {iopin.sym} -100 -20 0 0 {name=p6 lab=vref}
C {iopin.sym} -100 -60 0 0 {name=p7 lab=pd}
C {iopin.sym} 100 -40 0 1 {name=p8 lab=out}
