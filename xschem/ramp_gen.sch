v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -420 0 0 {name=p1 lab=iramp}
C {iopin.sym} -320 -390 0 0 {name=p2 lab=ramp}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ramp_rst}
C {iopin.sym} -320 -330 0 0 {name=p4 lab=vdd18}
C {iopin.sym} -320 -300 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd18}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=iramp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=iramp}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 140 -400 0 0 {name=M2
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -430 0 1 {name=l5 lab=vdd18}
C {lab_pin.sym} 120 -400 0 0 {name=l6 lab=iramp}
C {lab_pin.sym} 160 -370 0 1 {name=l7 lab=iramp}
C {lab_pin.sym} 160 -400 0 1 {name=l8 lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 280 -400 0 0 {name=M3
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -430 0 1 {name=l9 lab=vdd18}
C {lab_pin.sym} 260 -400 0 0 {name=l10 lab=iramp}
C {lab_pin.sym} 300 -370 0 1 {name=l11 lab=iramp}
C {lab_pin.sym} 300 -400 0 1 {name=l12 lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=M4
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -430 0 1 {name=l13 lab=vdd18}
C {lab_pin.sym} 400 -400 0 0 {name=l14 lab=iramp}
C {lab_pin.sym} 440 -370 0 1 {name=l15 lab=iramp}
C {lab_pin.sym} 440 -400 0 1 {name=l16 lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=M5
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -430 0 1 {name=l17 lab=vdd18}
C {lab_pin.sym} 600 -400 0 0 {name=l18 lab=iramp}
C {lab_pin.sym} 640 -370 0 1 {name=l19 lab=cascode}
C {lab_pin.sym} 640 -400 0 1 {name=l20 lab=vdd18}
C {sky130_fd_pr/pfet_01v8.sym} 620 -260 0 0 {name=M6
W=1
L=4
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -290 0 1 {name=l21 lab=cascode}
C {lab_pin.sym} 600 -260 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 640 -230 0 1 {name=l23 lab=ramp}
C {lab_pin.sym} 640 -260 0 1 {name=l24 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 780 -120 0 0 {name=M7
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 -150 0 1 {name=l25 lab=ramp}
C {lab_pin.sym} 760 -120 0 0 {name=l26 lab=ramp_rst}
C {lab_pin.sym} 800 -90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 800 -120 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -120 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -150 0 1 {name=l29 lab=ramp}
C {lab_pin.sym} 940 -90 0 1 {name=l30 lab=vss}
T {diode: four 2/4 units, equal to the output unit so the ratio holds over corners} 0 -480 0 0 0.2 0.2 {}
T {output unit: a quarter of the 21 nA from iramp, 5.15 nA into 1.03 pF gives 2 mV a step} 620 -480 0 0 0.2 0.2 {}
T {cascode gate on vss: two stacked diodes leave the bias sink no headroom at 1.62 V} 700 -280 0 0 0.2 0.2 {}
T {reset 0.42/0.5: small charge injection, settles within the first step} 760 -40 0 0 0.2 0.2 {}
T {1 pF, equal to the column line} 940 -40 0 0 0.2 0.2 {}
