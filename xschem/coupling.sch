v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top plates (c0) face the comparator, bottom plates the driven nodes} 20 -380 0 0 0.25 0.25 {}
T {Each capacitor is four 11 x 11 um units, placed about a common centre in the layout (1.0014 pF against 1.0026 pF for one 22.2 x 22.2 um unit)} 20 -350 0 0 0.25 0.25 {}
C {iopin.sym} 60 -300 0 0 {name=p1 lab=col}
C {iopin.sym} 60 -260 0 0 {name=p2 lab=ramp}
C {iopin.sym} 140 -300 0 0 {name=p3 lab=inp}
C {iopin.sym} 140 -260 0 0 {name=p4 lab=inn}
C {iopin.sym} 220 -300 0 0 {name=p5 lab=vrst}
C {ipin.sym} 220 -260 0 0 {name=p6 lab=clamp}
C {iopin.sym} 300 -300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -160 0 0 {name=C11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -190 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 400 -130 0 0 {name=l21 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -160 0 0 {name=C12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -190 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 460 -130 0 0 {name=l23 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -160 0 0 {name=C13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 520 -130 0 0 {name=l25 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -160 0 0 {name=C14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -190 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 580 -130 0 0 {name=l27 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -160 0 0 {name=C21 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 700 -130 0 0 {name=l31 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -160 0 0 {name=C22 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l32 lab=inn}
C {lab_pin.sym} 760 -130 0 0 {name=l33 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -160 0 0 {name=C23 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 820 -130 0 0 {name=l35 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -160 0 0 {name=C24 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -190 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 880 -130 0 0 {name=l37 lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 380 -40 0 0 {name=l6 lab=clamp}
C {lab_pin.sym} 420 -40 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -10 0 1 {name=l8 lab=vrst}
C {sky130_fd_pr/nfet_01v8.sym} 640 -40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 620 -40 0 0 {name=l10 lab=clamp}
C {lab_pin.sym} 660 -40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 -10 0 1 {name=l12 lab=vrst}
