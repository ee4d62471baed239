v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {photodiode, 50 pF and 1 GOhm, 1 uA (range 0 full scale) from 100 us} -640 -350 0 0 0.3 0.3 {}
T {ADC pin and filter, 500 pF and 10 kOhm} 360 -350 0 0 0.3 0.3 {}
T {reference, 0.3 V behind 100 Ohm} -640 -30 0 0 0.3 0.3 {}
T {1.8 V supply ramped from zero, en with it, range 0 (rng1 rng0 00, 01 for range 1, 11 for range 2)} -640 170 0 0 0.3 0.3 {}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=GND}
N -200 -60 -100 -60 {lab=pd}
N -200 -20 -100 -20 {lab=vref}
N -200 40 -100 40 {lab=en}
N -200 60 -100 60 {lab=rng0}
N -200 80 -100 80 {lab=rng1}
N 100 -40 200 -40 {lab=out}
C {humtia.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -160 1 0 {name=p1 lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -200 -60 0 0 {name=p2 lab=pd}
C {lab_pin.sym} -200 -20 0 0 {name=p3 lab=vref}
C {lab_pin.sym} -200 40 0 0 {name=p4 lab=en}
C {lab_pin.sym} -200 60 0 0 {name=p5 lab=rng0}
C {lab_pin.sym} -200 80 0 0 {name=p6 lab=rng1}
C {lab_pin.sym} 200 -40 0 1 {name=p7 lab=out}
C {isource.sym} -600 -250 0 0 {name=Iph value="PWL(0 0 100u 0 100.01u 1u)"}
C {capa.sym} -520 -250 0 0 {name=Cpd m=1 value=50p}
C {res.sym} -440 -250 0 0 {name=Rpd value=1g m=1}
C {lab_pin.sym} -600 -280 0 0 {name=p8 lab=pd}
C {lab_pin.sym} -520 -280 0 0 {name=p9 lab=pd}
C {lab_pin.sym} -440 -280 0 0 {name=p10 lab=pd}
C {gnd.sym} -600 -220 0 0 {name=l2 lab=GND}
C {gnd.sym} -520 -220 0 0 {name=l3 lab=GND}
C {gnd.sym} -440 -220 0 0 {name=l4 lab=GND}
C {capa.sym} 400 -250 0 0 {name=Cadc m=1 value=500p}
C {res.sym} 480 -250 0 0 {name=Radc value=10k m=1}
C {lab_pin.sym} 400 -280 0 0 {name=p11 lab=out}
C {lab_pin.sym} 480 -280 0 1 {name=p12 lab=out}
C {gnd.sym} 400 -220 0 0 {name=l5 lab=GND}
C {gnd.sym} 480 -220 0 0 {name=l6 lab=GND}
C {vsource.sym} -600 50 0 0 {name=Vref value=0.3 savecurrent=false}
C {res.sym} -520 50 0 0 {name=Rref value=100 m=1}
C {lab_pin.sym} -600 20 0 0 {name=p13 lab=reference}
C {lab_pin.sym} -520 20 0 1 {name=p14 lab=reference}
C {lab_pin.sym} -520 80 0 1 {name=p15 lab=vref}
C {gnd.sym} -600 80 0 0 {name=l7 lab=GND}
C {vsource.sym} -600 250 0 0 {name=Vdd value="DC 1.8 PWL(0 0 10u 1.8)" savecurrent=false}
C {vsource.sym} -480 250 0 0 {name=Ven value="DC 1.8 PWL(0 0 10u 1.8)" savecurrent=false}
C {vsource.sym} -360 250 0 0 {name=Vrng0 value=0 savecurrent=false}
C {vsource.sym} -240 250 0 0 {name=Vrng1 value=0 savecurrent=false}
C {lab_pin.sym} -600 220 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} -480 220 0 0 {name=p17 lab=en}
C {lab_pin.sym} -360 220 0 0 {name=p18 lab=rng0}
C {lab_pin.sym} -240 220 0 0 {name=p19 lab=rng1}
C {gnd.sym} -600 280 0 0 {name=l8 lab=GND}
C {gnd.sym} -480 280 0 0 {name=l9 lab=GND}
C {gnd.sym} -360 280 0 0 {name=l10 lab=GND}
C {gnd.sym} -240 280 0 0 {name=l11 lab=GND}
C {sky130_fd_pr/corner.sym} 360 60 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 360 240 0 0 {name=BLOCKS only_toplevel=false
format="tcleval(@value )"
value="
.include [file normalize [xschem get current_dirname]/../spice/bias.spice]
.include [file normalize [xschem get current_dirname]/../spice/tia_opamp.spice]
.include [file normalize [xschem get current_dirname]/../spice/tia_feedback.spice]
.include [file normalize [xschem get current_dirname]/../spice/out_amp.spice]
.include [file normalize [xschem get current_dirname]/../spice/humtia.spice]
"}
C {code_shown.sym} 700 -300 0 0 {name=RUN only_toplevel=false
value="
.control
* Rf and R1 are res_xhigh_po, whose law has a false operating point with
* nodes at tens of volts. A start from rest with uic, Gear and reltol 1e-4
* keep the run off it.
.options num_threads=1 reltol=1e-4 method=gear
save v(out) v(vref) v(pd) i(Vdd)
tran 1u 200u 0 1u uic

let out_above = v(out) - v(vref)
let pd_above = v(pd) - v(vref)
meas tran dark_v avg out_above from=80u to=95u
meas tran out_above_v avg out_above from=180u to=200u
meas tran pd_above_v avg pd_above from=180u to=200u
meas tran supply avg i(Vdd) from=80u to=95u
let supply_ua = -1e6*supply
echo dark_v = $&dark_v
echo out_above_v = $&out_above_v
echo pd_above_v = $&pd_above_v
echo supply_ua = $&supply_ua
.endc
"}
