v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 -330 0 0 {name=p1 lab=pd}
C {iopin.sym} -220 -300 0 0 {name=p2 lab=col}
C {ipin.sym} -200 -270 0 0 {name=p3 lab=row_sel}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=row_rst_n}
C {iopin.sym} -220 -210 0 0 {name=p5 lab=vdd33}
C {iopin.sym} -220 -180 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -320 0 0 {name=M1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 140 -350 0 1 {name=l1 lab=vdd33}
C {lab_pin.sym} 140 -320 0 1 {name=l2 lab=vdd33}
C {lab_pin.sym} 100 -320 0 0 {name=l3 lab=row_rst_n}
C {lab_pin.sym} 140 -290 0 1 {name=l4 lab=pd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -180 0 0 {name=M2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 140 -210 0 1 {name=l5 lab=vdd33}
C {lab_pin.sym} 100 -180 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 140 -150 0 1 {name=l7 lab=sf}
C {lab_pin.sym} 140 -180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -60 0 0 {name=M3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 140 -90 0 1 {name=l9 lab=sf}
C {lab_pin.sym} 100 -60 0 0 {name=l10 lab=row_sel}
C {lab_pin.sym} 140 -30 0 1 {name=l11 lab=col}
C {lab_pin.sym} 140 -60 0 1 {name=l12 lab=vss}
T {hard reset: pd to the full vdd33 keeps the follower in headroom at 3.14 V} 200 -340 0 0 0.2 0.2 {}
T {follower 1/1: long, so the select stays in triode at the dark level (gain 0.82)} 200 -200 0 0 0.2 0.2 {}
T {select 4/0.5: wide, drops about 2 mV; a 2/0.5 select turned into a second follower} 200 -80 0 0 0.2 0.2 {}
