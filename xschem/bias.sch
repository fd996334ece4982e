v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -760 0 0 {name=p1 lab=ibias}
C {iopin.sym} -320 -730 0 0 {name=p2 lab=icol}
C {iopin.sym} -320 -700 0 0 {name=p3 lab=iramp}
C {iopin.sym} -320 -670 0 0 {name=p4 lab=vpb}
C {iopin.sym} -320 -655 0 0 {name=p9 lab=vnb}
C {iopin.sym} -320 -640 0 0 {name=p5 lab=floor}
C {iopin.sym} -320 -610 0 0 {name=p6 lab=vdd}
C {iopin.sym} -320 -580 0 0 {name=p7 lab=vdd33}
C {iopin.sym} -320 -550 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -700 0 0 {name=M1
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -700 0 0 {name=M2
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -730 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 120 -700 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 160 -670 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 160 -700 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -700 0 0 {name=M3
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 300 -730 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 260 -700 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 300 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 300 -700 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -700 0 0 {name=M4
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -730 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 400 -700 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 440 -670 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 -700 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -700 0 0 {name=M5
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 -730 0 1 {name=l17 lab=icol}
C {lab_pin.sym} 600 -700 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 640 -670 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 640 -700 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -700 0 0 {name=M6
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 780 -730 0 1 {name=l21 lab=icol}
C {lab_pin.sym} 740 -700 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 780 -670 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -700 0 0 {name=M7
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -730 0 1 {name=l25 lab=icol}
C {lab_pin.sym} 880 -700 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 920 -670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 -700 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -700 0 0 {name=M8
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 -730 0 1 {name=l29 lab=icol}
C {lab_pin.sym} 1020 -700 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1060 -670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1060 -700 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=M13
W=2
L=6.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l54 lab=iramp}
C {lab_pin.sym} -20 -500 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 20 -470 0 1 {name=l56 lab=ramp1}
C {lab_pin.sym} 20 -500 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -500 0 0 {name=M14
W=2
L=6.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -530 0 1 {name=l58 lab=ramp1}
C {lab_pin.sym} 120 -500 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 160 -470 0 1 {name=l60 lab=ramp2}
C {lab_pin.sym} 160 -500 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -500 0 0 {name=M15
W=2
L=6.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 300 -530 0 1 {name=l62 lab=ramp2}
C {lab_pin.sym} 260 -500 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 300 -470 0 1 {name=l64 lab=ramp3}
C {lab_pin.sym} 300 -500 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -500 0 0 {name=M16
W=2
L=6.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -530 0 1 {name=l66 lab=ramp3}
C {lab_pin.sym} 400 -500 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 440 -470 0 1 {name=l68 lab=ramp4}
C {lab_pin.sym} 440 -500 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -500 0 0 {name=M17
W=2
L=6.5
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=l70 lab=ramp4}
C {lab_pin.sym} 540 -500 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 580 -470 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 580 -500 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=M18
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l74 lab=floor_mirror}
C {lab_pin.sym} -20 -300 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l76 lab=floor1}
C {lab_pin.sym} 20 -300 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -300 0 0 {name=M19
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -330 0 1 {name=l78 lab=floor1}
C {lab_pin.sym} 120 -300 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 160 -270 0 1 {name=l80 lab=floor2}
C {lab_pin.sym} 160 -300 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -300 0 0 {name=M20
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 300 -330 0 1 {name=l82 lab=floor2}
C {lab_pin.sym} 260 -300 0 0 {name=l83 lab=ibias}
C {lab_pin.sym} 300 -270 0 1 {name=l84 lab=floor3}
C {lab_pin.sym} 300 -300 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -300 0 0 {name=M21
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l86 lab=floor3}
C {lab_pin.sym} 400 -300 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 440 -270 0 1 {name=l88 lab=floor4}
C {lab_pin.sym} 440 -300 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -300 0 0 {name=M22
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l90 lab=floor4}
C {lab_pin.sym} 540 -300 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 580 -270 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 580 -300 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -300 0 0 {name=M23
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 840 -330 0 1 {name=l94 lab=vdd33}
C {lab_pin.sym} 800 -300 0 0 {name=l95 lab=floor_mirror}
C {lab_pin.sym} 840 -270 0 1 {name=l96 lab=floor_mirror}
C {lab_pin.sym} 840 -300 0 1 {name=l97 lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -300 0 0 {name=M24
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 -330 0 1 {name=l98 lab=vdd33}
C {lab_pin.sym} 940 -300 0 0 {name=l99 lab=floor_mirror}
C {lab_pin.sym} 980 -270 0 1 {name=l100 lab=floor_gate}
C {lab_pin.sym} 980 -300 0 1 {name=l101 lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=M25
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 1 {name=l102 lab=floor_gate}
C {lab_pin.sym} 1080 -300 0 0 {name=l103 lab=floor_gate}
C {lab_pin.sym} 1120 -270 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -300 0 0 {name=M26
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1260 -330 0 1 {name=l106 lab=vdd33}
C {lab_pin.sym} 1220 -300 0 0 {name=l107 lab=floor_gate}
C {lab_pin.sym} 1260 -270 0 1 {name=l108 lab=floor}
C {lab_pin.sym} 1260 -300 0 1 {name=l109 lab=vss}
T {mirror units 2/6: long for matching and output resistance; every output is whole units} 0 -800 0 0 0.2 0.2 {}
T {icol: four units, 0.5 uA column load} 620 -800 0 0 0.2 0.2 {}
T {iramp: five units in series, L 6.5, about 21 nA} 0 -580 0 0 0.2 0.2 {}
T {floor bias: five units in series feed the PMOS mirror, about 22 nA} 0 -380 0 0 0.2 0.2 {}
T {replica 1/0.5 on vdd: the floor sits a fixed Vgs difference below vdd} 1060 -380 0 0 0.2 0.2 {}
T {floor 0.42/1: holds the column near 0.72 V, under 1 % of icol at 1.0 V} 1200 -220 0 0 0.2 0.2 {}
T {WELL BIASES} 0 -1260 0 0 0.3 0.3 {}
T {reference legs: one unit each, 0.125 uA, onto lvt diodes that fit under 0.9 V} 0 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1100 0 0 {name=M30
W=2
L=6
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -1130 0 1 {name=l1001 lab=wref}
C {lab_pin.sym} -20 -1100 0 0 {name=l1002 lab=ibias}
C {lab_pin.sym} 20 -1070 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 20 -1100 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -1100 0 0 {name=M31
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 160 -1130 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 120 -1100 0 0 {name=l1006 lab=wref}
C {lab_pin.sym} 160 -1070 0 1 {name=l1007 lab=wref}
C {lab_pin.sym} 160 -1100 0 1 {name=l1008 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -1100 0 0 {name=M32
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 -1130 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 260 -1100 0 0 {name=l1010 lab=wref}
C {lab_pin.sym} 300 -1070 0 1 {name=l1011 lab=nref}
C {lab_pin.sym} 300 -1100 0 1 {name=l1012 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1100 0 0 {name=M33
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -1130 0 1 {name=l1013 lab=nref}
C {lab_pin.sym} 400 -1100 0 0 {name=l1014 lab=nref}
C {lab_pin.sym} 440 -1070 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 440 -1100 0 1 {name=l1016 lab=vss}
T {vpb: p+/n-well replica, 10 nA over four 20/0.5 devices, then a flipped follower} 600 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1100 0 0 {name=M34
W=20
L=0.5
nf=1
mult=4
ad=20
pd=42
as=20
ps=42
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -1130 0 1 {name=l1017 lab=vdd}
C {lab_pin.sym} 580 -1100 0 0 {name=l1018 lab=vdd}
C {lab_pin.sym} 620 -1070 0 1 {name=l1019 lab=vdd}
C {lab_pin.sym} 620 -1100 0 1 {name=l1020 lab=nwrep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -1100 0 0 {name=M35
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 760 -1130 0 1 {name=l1021 lab=nwrep}
C {lab_pin.sym} 720 -1100 0 0 {name=l1022 lab=shiftp}
C {lab_pin.sym} 760 -1070 0 1 {name=l1023 lab=shiftp}
C {lab_pin.sym} 760 -1100 0 1 {name=l1024 lab=nwrep}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1100 0 0 {name=M36
W=0.42
L=8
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
C {lab_pin.sym} 900 -1130 0 1 {name=l1025 lab=shiftp}
C {lab_pin.sym} 860 -1100 0 0 {name=l1026 lab=nref}
C {lab_pin.sym} 900 -1070 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 900 -1100 0 1 {name=l1028 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -1100 0 0 {name=M37
W=4
L=0.5
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 -1130 0 1 {name=l1029 lab=vpb}
C {lab_pin.sym} 1000 -1100 0 0 {name=l1030 lab=shiftp}
C {lab_pin.sym} 1040 -1070 0 1 {name=l1031 lab=followp}
C {lab_pin.sym} 1040 -1100 0 1 {name=l1032 lab=vpb}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -1100 0 0 {name=M38
W=0.42
L=8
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
C {lab_pin.sym} 1180 -1130 0 1 {name=l1033 lab=followp}
C {lab_pin.sym} 1140 -1100 0 0 {name=l1034 lab=nref}
C {lab_pin.sym} 1180 -1070 0 1 {name=l1035 lab=vss}
C {lab_pin.sym} 1180 -1100 0 1 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -1100 0 0 {name=M39
W=40
L=0.15
nf=1
mult=10
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -1130 0 1 {name=l1037 lab=vpb}
C {lab_pin.sym} 1280 -1100 0 0 {name=l1038 lab=followp}
C {lab_pin.sym} 1320 -1070 0 1 {name=l1039 lab=sinkp}
C {lab_pin.sym} 1320 -1100 0 1 {name=l1040 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -1100 0 0 {name=M40
W=16
L=1
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1460 -1130 0 1 {name=l1041 lab=sinkp}
C {lab_pin.sym} 1420 -1100 0 0 {name=l1042 lab=ibias}
C {lab_pin.sym} 1460 -1070 0 1 {name=l1043 lab=vss}
C {lab_pin.sym} 1460 -1100 0 1 {name=l1044 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -1100 0 0 {name=M41
W=1
L=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1600 -1130 0 1 {name=l1045 lab=vdd}
C {lab_pin.sym} 1560 -1100 0 0 {name=l1046 lab=wref}
C {lab_pin.sym} 1600 -1070 0 1 {name=l1047 lab=vpb}
C {lab_pin.sym} 1600 -1100 0 1 {name=l1048 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -1100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 -1130 0 1 {name=l1049 lab=vpb}
C {lab_pin.sym} 1720 -1070 0 1 {name=l1050 lab=vdd}
T {vnb: n+/p-well replica and an nmos follower, current-limited from vdd} 600 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -920 0 0 {name=M42
W=20
L=0.5
nf=1
mult=4
ad=20
pd=42
as=20
ps=42
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -950 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 580 -920 0 0 {name=l1052 lab=vss}
C {lab_pin.sym} 620 -890 0 1 {name=l1053 lab=vss}
C {lab_pin.sym} 620 -920 0 1 {name=l1054 lab=pwrep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -920 0 0 {name=M43
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 760 -950 0 1 {name=l1055 lab=vdd}
C {lab_pin.sym} 720 -920 0 0 {name=l1056 lab=wref}
C {lab_pin.sym} 760 -890 0 1 {name=l1057 lab=shiftn}
C {lab_pin.sym} 760 -920 0 1 {name=l1058 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -920 0 0 {name=M44
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 -950 0 1 {name=l1059 lab=shiftn}
C {lab_pin.sym} 860 -920 0 0 {name=l1060 lab=shiftn}
C {lab_pin.sym} 900 -890 0 1 {name=l1061 lab=pwrep}
C {lab_pin.sym} 900 -920 0 1 {name=l1062 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -920 0 0 {name=M45
W=12.6
L=2
nf=1
mult=1
ad=3.654
pd=25.78
as=3.654
ps=25.78
nrd=0.023 nrs=0.023
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1040 -950 0 1 {name=l1063 lab=limitn}
C {lab_pin.sym} 1000 -920 0 0 {name=l1064 lab=shiftn}
C {lab_pin.sym} 1040 -890 0 1 {name=l1065 lab=vnb}
C {lab_pin.sym} 1040 -920 0 1 {name=l1066 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -920 0 0 {name=M46
W=8
L=1
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1180 -950 0 1 {name=l1067 lab=vdd}
C {lab_pin.sym} 1140 -920 0 0 {name=l1068 lab=wref}
C {lab_pin.sym} 1180 -890 0 1 {name=l1069 lab=limitn}
C {lab_pin.sym} 1180 -920 0 1 {name=l1070 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -920 0 0 {name=M47
W=2.4
L=1
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208 nrs=0.1208
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -950 0 1 {name=l1071 lab=vnb}
C {lab_pin.sym} 1280 -920 0 0 {name=l1072 lab=nref}
C {lab_pin.sym} 1320 -890 0 1 {name=l1073 lab=vss}
C {lab_pin.sym} 1320 -920 0 1 {name=l1074 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -920 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -950 0 1 {name=l1075 lab=vnb}
C {lab_pin.sym} 1440 -890 0 1 {name=l1076 lab=vss}
