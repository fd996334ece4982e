v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -300 0 0 {name=p1 lab=in}
C {ipin.sym} 60 -260 0 0 {name=p2 lab=inb}
C {opin.sym} 140 -300 0 0 {name=p3 lab=out}
C {opin.sym} 140 -260 0 0 {name=p4 lab=outb}
C {iopin.sym} 220 -300 0 0 {name=p5 lab=vdd18}
C {iopin.sym} 220 -260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l1 lab=vdd18}
C {lab_pin.sym} 420 -200 0 1 {name=l2 lab=vdd18}
C {lab_pin.sym} 380 -200 0 0 {name=l3 lab=out}
C {lab_pin.sym} 420 -170 0 1 {name=l4 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l5 lab=vdd18}
C {lab_pin.sym} 660 -200 0 1 {name=l6 lab=vdd18}
C {lab_pin.sym} 620 -200 0 0 {name=l7 lab=outb}
C {lab_pin.sym} 660 -170 0 1 {name=l8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=outb}
C {lab_pin.sym} 380 -80 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 -80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l13 lab=out}
C {lab_pin.sym} 620 -80 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 660 -80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l16 lab=vss}
