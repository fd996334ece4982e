v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6 input and 16 feedback units a side, typed out by comparator.py} 0 -500 0 0 0.3 0.3 {}
C {ipin.sym} 60 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} 160 -420 0 0 {name=p2 lab=inn}
C {ipin.sym} 260 -420 0 0 {name=p3 lab=clock}
C {ipin.sym} 360 -420 0 0 {name=p4 lab=enable}
C {opin.sym} 460 -420 0 0 {name=p5 lab=q}
C {opin.sym} 560 -420 0 0 {name=p6 lab=qb}
C {iopin.sym} 660 -420 0 0 {name=p7 lab=vpb}
C {iopin.sym} 760 -420 0 0 {name=p8 lab=vnb}
C {iopin.sym} 860 -420 0 0 {name=p9 lab=vdd}
C {iopin.sym} 960 -420 0 0 {name=p10 lab=vss}
T {input gates I1} 40 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 100 -260 0 0 {name=xi1_0 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 -280 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 40 -240 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 160 -260 0 1 {name=l3 lab=x}
C {sky130_stdcells/nand2_1.sym} 100 -180 0 0 {name=xi1_1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 -200 0 0 {name=l4 lab=inp}
C {lab_pin.sym} 40 -160 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 160 -180 0 1 {name=l6 lab=x}
C {sky130_stdcells/nand2_1.sym} 100 -100 0 0 {name=xi1_2 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 -120 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 40 -80 0 0 {name=l8 lab=ck}
C {lab_pin.sym} 160 -100 0 1 {name=l9 lab=x}
C {sky130_stdcells/nand2_1.sym} 100 -20 0 0 {name=xi1_3 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 -40 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 40 0 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 160 -20 0 1 {name=l12 lab=x}
C {sky130_stdcells/nand2_1.sym} 100 60 0 0 {name=xi1_4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 40 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 40 80 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 160 60 0 1 {name=l15 lab=x}
C {sky130_stdcells/nand2_1.sym} 100 140 0 0 {name=xi1_5 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 120 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 40 160 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 160 140 0 1 {name=l18 lab=x}
T {input gates I2} 300 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 360 -260 0 0 {name=xi2_0 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -280 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 300 -240 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 420 -260 0 1 {name=l21 lab=y}
C {sky130_stdcells/nand2_1.sym} 360 -180 0 0 {name=xi2_1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -200 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 300 -160 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 420 -180 0 1 {name=l24 lab=y}
C {sky130_stdcells/nand2_1.sym} 360 -100 0 0 {name=xi2_2 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -120 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 300 -80 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 420 -100 0 1 {name=l27 lab=y}
C {sky130_stdcells/nand2_1.sym} 360 -20 0 0 {name=xi2_3 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -40 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 300 0 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 420 -20 0 1 {name=l30 lab=y}
C {sky130_stdcells/nand2_1.sym} 360 60 0 0 {name=xi2_4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 40 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 300 80 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 420 60 0 1 {name=l33 lab=y}
C {sky130_stdcells/nand2_1.sym} 360 140 0 0 {name=xi2_5 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 120 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 300 160 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 420 140 0 1 {name=l36 lab=y}
T {feedback gates I3} 560 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 620 -260 0 0 {name=xi3_0 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -280 0 0 {name=l37 lab=ck_late}
C {lab_pin.sym} 560 -240 0 0 {name=l38 lab=y}
C {lab_pin.sym} 680 -260 0 1 {name=l39 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 -180 0 0 {name=xi3_1 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -200 0 0 {name=l40 lab=ck_late}
C {lab_pin.sym} 560 -160 0 0 {name=l41 lab=y}
C {lab_pin.sym} 680 -180 0 1 {name=l42 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 -100 0 0 {name=xi3_2 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -120 0 0 {name=l43 lab=ck_late}
C {lab_pin.sym} 560 -80 0 0 {name=l44 lab=y}
C {lab_pin.sym} 680 -100 0 1 {name=l45 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 -20 0 0 {name=xi3_3 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -40 0 0 {name=l46 lab=ck_late}
C {lab_pin.sym} 560 0 0 0 {name=l47 lab=y}
C {lab_pin.sym} 680 -20 0 1 {name=l48 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 60 0 0 {name=xi3_4 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 40 0 0 {name=l49 lab=ck_late}
C {lab_pin.sym} 560 80 0 0 {name=l50 lab=y}
C {lab_pin.sym} 680 60 0 1 {name=l51 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 140 0 0 {name=xi3_5 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 120 0 0 {name=l52 lab=ck_late}
C {lab_pin.sym} 560 160 0 0 {name=l53 lab=y}
C {lab_pin.sym} 680 140 0 1 {name=l54 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 220 0 0 {name=xi3_6 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 200 0 0 {name=l55 lab=ck_late}
C {lab_pin.sym} 560 240 0 0 {name=l56 lab=y}
C {lab_pin.sym} 680 220 0 1 {name=l57 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 300 0 0 {name=xi3_7 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 280 0 0 {name=l58 lab=ck_late}
C {lab_pin.sym} 560 320 0 0 {name=l59 lab=y}
C {lab_pin.sym} 680 300 0 1 {name=l60 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 380 0 0 {name=xi3_8 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 360 0 0 {name=l61 lab=ck_late}
C {lab_pin.sym} 560 400 0 0 {name=l62 lab=y}
C {lab_pin.sym} 680 380 0 1 {name=l63 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 460 0 0 {name=xi3_9 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 440 0 0 {name=l64 lab=ck_late}
C {lab_pin.sym} 560 480 0 0 {name=l65 lab=y}
C {lab_pin.sym} 680 460 0 1 {name=l66 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 540 0 0 {name=xi3_10 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 520 0 0 {name=l67 lab=ck_late}
C {lab_pin.sym} 560 560 0 0 {name=l68 lab=y}
C {lab_pin.sym} 680 540 0 1 {name=l69 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 620 0 0 {name=xi3_11 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 600 0 0 {name=l70 lab=ck_late}
C {lab_pin.sym} 560 640 0 0 {name=l71 lab=y}
C {lab_pin.sym} 680 620 0 1 {name=l72 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 700 0 0 {name=xi3_12 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 680 0 0 {name=l73 lab=ck_late}
C {lab_pin.sym} 560 720 0 0 {name=l74 lab=y}
C {lab_pin.sym} 680 700 0 1 {name=l75 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 780 0 0 {name=xi3_13 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 760 0 0 {name=l76 lab=ck_late}
C {lab_pin.sym} 560 800 0 0 {name=l77 lab=y}
C {lab_pin.sym} 680 780 0 1 {name=l78 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 860 0 0 {name=xi3_14 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 840 0 0 {name=l79 lab=ck_late}
C {lab_pin.sym} 560 880 0 0 {name=l80 lab=y}
C {lab_pin.sym} 680 860 0 1 {name=l81 lab=x}
C {sky130_stdcells/nand2_1.sym} 620 940 0 0 {name=xi3_15 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 920 0 0 {name=l82 lab=ck_late}
C {lab_pin.sym} 560 960 0 0 {name=l83 lab=y}
C {lab_pin.sym} 680 940 0 1 {name=l84 lab=x}
T {feedback gates I4} 820 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 880 -260 0 0 {name=xi4_0 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -280 0 0 {name=l85 lab=ck_late}
C {lab_pin.sym} 820 -240 0 0 {name=l86 lab=x}
C {lab_pin.sym} 940 -260 0 1 {name=l87 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 -180 0 0 {name=xi4_1 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -200 0 0 {name=l88 lab=ck_late}
C {lab_pin.sym} 820 -160 0 0 {name=l89 lab=x}
C {lab_pin.sym} 940 -180 0 1 {name=l90 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 -100 0 0 {name=xi4_2 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -120 0 0 {name=l91 lab=ck_late}
C {lab_pin.sym} 820 -80 0 0 {name=l92 lab=x}
C {lab_pin.sym} 940 -100 0 1 {name=l93 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 -20 0 0 {name=xi4_3 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 -40 0 0 {name=l94 lab=ck_late}
C {lab_pin.sym} 820 0 0 0 {name=l95 lab=x}
C {lab_pin.sym} 940 -20 0 1 {name=l96 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 60 0 0 {name=xi4_4 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 40 0 0 {name=l97 lab=ck_late}
C {lab_pin.sym} 820 80 0 0 {name=l98 lab=x}
C {lab_pin.sym} 940 60 0 1 {name=l99 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 140 0 0 {name=xi4_5 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 120 0 0 {name=l100 lab=ck_late}
C {lab_pin.sym} 820 160 0 0 {name=l101 lab=x}
C {lab_pin.sym} 940 140 0 1 {name=l102 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 220 0 0 {name=xi4_6 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 200 0 0 {name=l103 lab=ck_late}
C {lab_pin.sym} 820 240 0 0 {name=l104 lab=x}
C {lab_pin.sym} 940 220 0 1 {name=l105 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 300 0 0 {name=xi4_7 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 280 0 0 {name=l106 lab=ck_late}
C {lab_pin.sym} 820 320 0 0 {name=l107 lab=x}
C {lab_pin.sym} 940 300 0 1 {name=l108 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 380 0 0 {name=xi4_8 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 360 0 0 {name=l109 lab=ck_late}
C {lab_pin.sym} 820 400 0 0 {name=l110 lab=x}
C {lab_pin.sym} 940 380 0 1 {name=l111 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 460 0 0 {name=xi4_9 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 440 0 0 {name=l112 lab=ck_late}
C {lab_pin.sym} 820 480 0 0 {name=l113 lab=x}
C {lab_pin.sym} 940 460 0 1 {name=l114 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 540 0 0 {name=xi4_10 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 520 0 0 {name=l115 lab=ck_late}
C {lab_pin.sym} 820 560 0 0 {name=l116 lab=x}
C {lab_pin.sym} 940 540 0 1 {name=l117 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 620 0 0 {name=xi4_11 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 600 0 0 {name=l118 lab=ck_late}
C {lab_pin.sym} 820 640 0 0 {name=l119 lab=x}
C {lab_pin.sym} 940 620 0 1 {name=l120 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 700 0 0 {name=xi4_12 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 680 0 0 {name=l121 lab=ck_late}
C {lab_pin.sym} 820 720 0 0 {name=l122 lab=x}
C {lab_pin.sym} 940 700 0 1 {name=l123 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 780 0 0 {name=xi4_13 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 760 0 0 {name=l124 lab=ck_late}
C {lab_pin.sym} 820 800 0 0 {name=l125 lab=x}
C {lab_pin.sym} 940 780 0 1 {name=l126 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 860 0 0 {name=xi4_14 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 840 0 0 {name=l127 lab=ck_late}
C {lab_pin.sym} 820 880 0 0 {name=l128 lab=x}
C {lab_pin.sym} 940 860 0 1 {name=l129 lab=y}
C {sky130_stdcells/nand2_1.sym} 880 940 0 0 {name=xi4_15 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 820 920 0 0 {name=l130 lab=ck_late}
C {lab_pin.sym} 820 960 0 0 {name=l131 lab=x}
C {lab_pin.sym} 940 940 0 1 {name=l132 lab=y}
T {dummies} 1080 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1140 -260 0 0 {name=xdi_0 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 -280 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1080 -240 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1200 -260 0 1 {name=l135 lab=dummy_i0}
C {sky130_stdcells/nand2_1.sym} 1140 -180 0 0 {name=xdi_1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 -200 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1080 -160 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1200 -180 0 1 {name=l138 lab=dummy_i1}
C {sky130_stdcells/nand2_1.sym} 1140 -100 0 0 {name=xdf_0 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 -120 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1080 -80 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1200 -100 0 1 {name=l141 lab=dummy_f0}
C {sky130_stdcells/nand2_1.sym} 1140 -20 0 0 {name=xdf_1 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 -40 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1200 -20 0 1 {name=l144 lab=dummy_f1}
C {sky130_stdcells/nand2_1.sym} 1140 60 0 0 {name=xdf_2 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 40 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1080 80 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1200 60 0 1 {name=l147 lab=dummy_f2}
C {sky130_stdcells/nand2_1.sym} 1140 140 0 0 {name=xdf_3 VGND=vss VNB=vnb VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 120 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1200 140 0 1 {name=l150 lab=dummy_f3}
T {latch buffers} 1340 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1400 -260 0 0 {name=xb1 VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -280 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1340 -240 0 0 {name=l152 lab=x}
C {lab_pin.sym} 1460 -260 0 1 {name=l153 lab=xb}
C {sky130_stdcells/nand2_1.sym} 1400 -180 0 0 {name=xb2 VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -200 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1340 -160 0 0 {name=l155 lab=y}
C {lab_pin.sym} 1460 -180 0 1 {name=l156 lab=yb}
C {sky130_stdcells/nand2_1.sym} 1400 -100 0 0 {name=xb3 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -120 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1340 -80 0 0 {name=l158 lab=xb}
C {lab_pin.sym} 1460 -100 0 1 {name=l159 lab=xset}
C {sky130_stdcells/nand2_1.sym} 1400 -20 0 0 {name=xb4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1340 -40 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l161 lab=yb}
C {lab_pin.sym} 1460 -20 0 1 {name=l162 lab=yset}
T {output latch} 1600 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1660 -260 0 0 {name=xi5 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1600 -280 0 0 {name=l163 lab=xset}
C {lab_pin.sym} 1600 -240 0 0 {name=l164 lab=qb}
C {lab_pin.sym} 1720 -260 0 1 {name=l165 lab=q}
C {sky130_stdcells/nand2_1.sym} 1660 -180 0 0 {name=xi6 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1600 -200 0 0 {name=l166 lab=yset}
C {lab_pin.sym} 1600 -160 0 0 {name=l167 lab=q}
C {lab_pin.sym} 1720 -180 0 1 {name=l168 lab=qb}
T {done detector} 1860 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1920 -260 0 0 {name=xd1a VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -280 0 0 {name=l169 lab=x}
C {lab_pin.sym} 1860 -240 0 0 {name=l170 lab=y}
C {lab_pin.sym} 1980 -260 0 1 {name=l171 lab=same}
C {sky130_stdcells/nand2_1.sym} 1920 -180 0 0 {name=xd1b VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -200 0 0 {name=l172 lab=y}
C {lab_pin.sym} 1860 -160 0 0 {name=l173 lab=x}
C {lab_pin.sym} 1980 -180 0 1 {name=l174 lab=same}
C {sky130_stdcells/nand2_1.sym} 1920 -100 0 0 {name=xd2 VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -120 0 0 {name=l175 lab=x}
C {lab_pin.sym} 1860 -80 0 0 {name=l176 lab=same}
C {lab_pin.sym} 1980 -100 0 1 {name=l177 lab=xhighb}
C {sky130_stdcells/nand2_1.sym} 1920 -20 0 0 {name=xd3 VGND=vss VNB=vnb VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 -40 0 0 {name=l178 lab=y}
C {lab_pin.sym} 1860 0 0 0 {name=l179 lab=same}
C {lab_pin.sym} 1980 -20 0 1 {name=l180 lab=yhighb}
C {sky130_stdcells/nand2_1.sym} 1920 60 0 0 {name=xd4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 40 0 0 {name=l181 lab=xhighb}
C {lab_pin.sym} 1860 80 0 0 {name=l182 lab=yhighb}
C {lab_pin.sym} 1980 60 0 1 {name=l183 lab=differ}
C {sky130_stdcells/nand2_1.sym} 1920 140 0 0 {name=xd5 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 120 0 0 {name=l184 lab=differ}
C {lab_pin.sym} 1860 160 0 0 {name=l185 lab=differ}
C {lab_pin.sym} 1980 140 0 1 {name=l186 lab=setb}
T {stop latch} 2120 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 2180 -260 0 0 {name=xs1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2120 -280 0 0 {name=l187 lab=setb}
C {lab_pin.sym} 2120 -240 0 0 {name=l188 lab=run}
C {lab_pin.sym} 2240 -260 0 1 {name=l189 lab=stop}
C {sky130_stdcells/nand2_1.sym} 2180 -180 0 0 {name=xs2 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2120 -200 0 0 {name=l190 lab=clockb}
C {lab_pin.sym} 2120 -160 0 0 {name=l191 lab=stop}
C {lab_pin.sym} 2240 -180 0 1 {name=l192 lab=run}
T {clock gate} 2380 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 2440 -260 0 0 {name=xg1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2380 -280 0 0 {name=l193 lab=clock}
C {lab_pin.sym} 2380 -240 0 0 {name=l194 lab=clock}
C {lab_pin.sym} 2500 -260 0 1 {name=l195 lab=clockb}
C {sky130_stdcells/nand2_1.sym} 2440 -180 0 0 {name=xg2 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2380 -200 0 0 {name=l196 lab=clockb}
C {lab_pin.sym} 2380 -160 0 0 {name=l197 lab=enable}
C {lab_pin.sym} 2500 -180 0 1 {name=l198 lab=gated}
C {sky130_stdcells/nand2_1.sym} 2440 -100 0 0 {name=xg3 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2380 -120 0 0 {name=l199 lab=gated}
C {lab_pin.sym} 2380 -80 0 0 {name=l200 lab=gated}
C {lab_pin.sym} 2500 -100 0 1 {name=l201 lab=evaluate}
C {sky130_stdcells/nand2_1.sym} 2440 -20 0 0 {name=xg4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2380 -40 0 0 {name=l202 lab=evaluate}
C {lab_pin.sym} 2380 0 0 0 {name=l203 lab=run}
C {lab_pin.sym} 2500 -20 0 1 {name=l204 lab=ckb}
C {sky130_stdcells/nand2_4.sym} 2440 60 0 0 {name=xg5 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2380 40 0 0 {name=l205 lab=ckb}
C {lab_pin.sym} 2380 80 0 0 {name=l206 lab=ckb}
C {lab_pin.sym} 2500 60 0 1 {name=l207 lab=ck}
T {late clock} 2640 -330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 2700 -260 0 0 {name=xl1 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 -280 0 0 {name=l208 lab=ck}
C {lab_pin.sym} 2640 -240 0 0 {name=l209 lab=ck}
C {lab_pin.sym} 2760 -260 0 1 {name=l210 lab=delayb}
C {sky130_stdcells/nand2_1.sym} 2700 -180 0 0 {name=xl2 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 -200 0 0 {name=l211 lab=delayb}
C {lab_pin.sym} 2640 -160 0 0 {name=l212 lab=delayb}
C {lab_pin.sym} 2760 -180 0 1 {name=l213 lab=delayed}
C {sky130_stdcells/nand2_1.sym} 2700 -100 0 0 {name=xl3 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 -120 0 0 {name=l214 lab=ck}
C {lab_pin.sym} 2640 -80 0 0 {name=l215 lab=delayed}
C {lab_pin.sym} 2760 -100 0 1 {name=l216 lab=lateb}
C {sky130_stdcells/nand2_1.sym} 2700 -20 0 0 {name=xl4 VGND=vss VNB=vss VPB=vpb VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 -40 0 0 {name=l217 lab=lateb}
C {lab_pin.sym} 2640 0 0 0 {name=l218 lab=lateb}
C {lab_pin.sym} 2760 -20 0 1 {name=l219 lab=ck_late}
T {late clock delay} 2900 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -260 0 0 {name=C0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -290 0 0 {name=l220 lab=delayb}
C {lab_pin.sym} 2960 -230 0 0 {name=l221 lab=vss}
T {estimated wire and drain loads} 3160 -330 0 0 0.25 0.25 {}
C {capa.sym} 3220 -260 0 0 {name=C1 m=1 value=16.2f}
C {lab_pin.sym} 3220 -290 0 0 {name=l222 lab=x}
C {lab_pin.sym} 3220 -230 0 0 {name=l223 lab=vss}
C {capa.sym} 3220 -160 0 0 {name=C2 m=1 value=16.2f}
C {lab_pin.sym} 3220 -190 0 0 {name=l224 lab=y}
C {lab_pin.sym} 3220 -130 0 0 {name=l225 lab=vss}
C {capa.sym} 3220 -60 0 0 {name=C3 m=1 value=10.4f}
C {lab_pin.sym} 3220 -90 0 0 {name=l226 lab=ck}
C {lab_pin.sym} 3220 -30 0 0 {name=l227 lab=vss}
C {capa.sym} 3220 40 0 0 {name=C4 m=1 value=8.6f}
C {lab_pin.sym} 3220 10 0 0 {name=l228 lab=ck_late}
C {lab_pin.sym} 3220 70 0 0 {name=l229 lab=vss}
C {capa.sym} 3220 140 0 0 {name=C5 m=1 value=2.1f}
C {lab_pin.sym} 3220 110 0 0 {name=l230 lab=q}
C {lab_pin.sym} 3220 170 0 0 {name=l231 lab=vss}
C {capa.sym} 3220 240 0 0 {name=C6 m=1 value=2.1f}
C {lab_pin.sym} 3220 210 0 0 {name=l232 lab=qb}
C {lab_pin.sym} 3220 270 0 0 {name=l233 lab=vss}
