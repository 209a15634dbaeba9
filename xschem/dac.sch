v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=sum}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b7}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b6}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b5}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=b0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=bd}
T {Binary-weighted cascode mirror array. Every element is 15 x 11 um. A unit is two strings of two elements, as the reference, so bits 7 to 4 track the reference over temperature.} -400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCR W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {cascode of the reference, 8 um per 12.5 uA like every branch} 60 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRT[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l20 sig_type=std_logic lab=r}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=rm[1:0]}
C {lab_pin.sym} 20 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {reference unit: two strings of two elements, the W/L of one element} 60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MRL[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l24 sig_type=std_logic lab=rm[1:0]}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MC7 W=64 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l28 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 0 0 0 {name=l29 sig_type=std_logic lab=g7}
C {lab_pin.sym} 420 30 0 1 {name=l30 sig_type=std_logic lab=t7}
C {lab_pin.sym} 420 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {cascode sized to 100 uA of branch current} 460 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MB7T[15:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l32 sig_type=std_logic lab=t7}
C {lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l34 sig_type=std_logic lab=m7[15:0]}
C {lab_pin.sym} 420 200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {8 reference units, 16 strings of two} 460 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB7L[15:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l36 sig_type=std_logic lab=m7[15:0]}
C {lab_pin.sym} 380 400 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MC6 W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l40 sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 0 0 0 {name=l41 sig_type=std_logic lab=g6}
C {lab_pin.sym} 820 30 0 1 {name=l42 sig_type=std_logic lab=t6}
C {lab_pin.sym} 820 0 0 1 {name=l43 sig_type=std_logic lab=vss}
T {cascode sized to 50 uA of branch current} 860 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB6T[7:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l44 sig_type=std_logic lab=t6}
C {lab_pin.sym} 780 200 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 230 0 1 {name=l46 sig_type=std_logic lab=m6[7:0]}
C {lab_pin.sym} 820 200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {4 reference units, 8 strings of two} 860 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MB6L[7:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l48 sig_type=std_logic lab=m6[7:0]}
C {lab_pin.sym} 780 400 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MC5 W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l53 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1220 30 0 1 {name=l54 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1220 0 0 1 {name=l55 sig_type=std_logic lab=vss}
T {cascode sized to 25 uA of branch current} 1260 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB5T[3:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l56 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 230 0 1 {name=l58 sig_type=std_logic lab=m5[3:0]}
C {lab_pin.sym} 1220 200 0 1 {name=l59 sig_type=std_logic lab=vss}
T {2 reference units, 4 strings of two} 1260 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MB5L[3:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l60 sig_type=std_logic lab=m5[3:0]}
C {lab_pin.sym} 1180 400 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 430 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MC4 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l64 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1580 0 0 0 {name=l65 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1620 30 0 1 {name=l66 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1620 0 0 1 {name=l67 sig_type=std_logic lab=vss}
T {cascode sized to 12.5 uA of branch current} 1660 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MB4T[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l68 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1580 200 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 230 0 1 {name=l70 sig_type=std_logic lab=m4[1:0]}
C {lab_pin.sym} 1620 200 0 1 {name=l71 sig_type=std_logic lab=vss}
T {1 reference unit, 2 strings of two} 1660 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MB4L[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l72 sig_type=std_logic lab=m4[1:0]}
C {lab_pin.sym} 1580 400 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 430 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MC3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l76 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1980 0 0 0 {name=l77 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2020 30 0 1 {name=l78 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2020 0 0 1 {name=l79 sig_type=std_logic lab=vss}
T {cascode sized to 6.25 uA} 2060 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MB3[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l80 sig_type=std_logic lab=t3,s3[0]}
C {lab_pin.sym} 1980 200 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 230 0 1 {name=l82 sig_type=std_logic lab=s3[0],vss}
C {lab_pin.sym} 2020 200 0 1 {name=l83 sig_type=std_logic lab=vss}
T {2 elements in series, one string of the reference} 2060 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MC2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l84 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2380 0 0 0 {name=l85 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2420 30 0 1 {name=l86 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2420 0 0 1 {name=l87 sig_type=std_logic lab=vss}
T {cascode sized to 3.125 uA} 2460 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MB2[3:0] W=15.56 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l88 sig_type=std_logic lab=t2,s2[2:0]}
C {lab_pin.sym} 2380 200 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 230 0 1 {name=l90 sig_type=std_logic lab=s2[2:0],vss}
C {lab_pin.sym} 2420 200 0 1 {name=l91 sig_type=std_logic lab=vss}
T {4 elements in series, W raised 3.7% for the stack loss of the model} 2460 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l92 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2780 0 0 0 {name=l93 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2820 30 0 1 {name=l94 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2820 0 0 1 {name=l95 sig_type=std_logic lab=vss}
T {cascode sized to 1.5625 uA} 2860 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MB1[7:0] W=15.9 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l96 sig_type=std_logic lab=t1,s1[6:0]}
C {lab_pin.sym} 2780 200 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 230 0 1 {name=l98 sig_type=std_logic lab=s1[6:0],vss}
C {lab_pin.sym} 2820 200 0 1 {name=l99 sig_type=std_logic lab=vss}
T {8 elements in series, W raised 6.0% for the stack loss of the model} 2860 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MC0 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l100 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3180 0 0 0 {name=l101 sig_type=std_logic lab=g0}
C {lab_pin.sym} 3220 30 0 1 {name=l102 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3220 0 0 1 {name=l103 sig_type=std_logic lab=vss}
T {cascode sized to 0.78125 uA} 3260 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MB0[15:0] W=16.07 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l104 sig_type=std_logic lab=t0,s0[14:0]}
C {lab_pin.sym} 3180 200 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 230 0 1 {name=l106 sig_type=std_logic lab=s0[14:0],vss}
C {lab_pin.sym} 3220 200 0 1 {name=l107 sig_type=std_logic lab=vss}
T {16 elements in series, W raised 7.1% for the stack loss of the model} 3260 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MCD W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l108 sig_type=std_logic lab=sum}
C {lab_pin.sym} 3580 0 0 0 {name=l109 sig_type=std_logic lab=gd}
C {lab_pin.sym} 3620 30 0 1 {name=l110 sig_type=std_logic lab=td}
C {lab_pin.sym} 3620 0 0 1 {name=l111 sig_type=std_logic lab=vss}
T {cascode sized to 0.78125 uA} 3660 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MBD[15:0] W=16.07 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l112 sig_type=std_logic lab=td,sd[14:0]}
C {lab_pin.sym} 3580 200 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3620 230 0 1 {name=l114 sig_type=std_logic lab=sd[14:0],vss}
C {lab_pin.sym} 3620 200 0 1 {name=l115 sig_type=std_logic lab=vss}
T {16 elements in series, W raised 7.1% for the stack loss of the model, dummy, off in conversion} 3660 220 0 0 0.25 0.25 {}
T {Gate switches: the cascode gate swings between vcn and vss. The lvt PMOS sits in its own well at vcn. The drivers are starved to about 0.5 uA, so a branch fades in or out over a few hundred ns and the comparator followers can take its current over.} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPI[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l116 sig_type=std_logic lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
C {lab_pin.sym} -20 800 0 0 {name=l117 sig_type=std_logic lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {lab_pin.sym} 20 770 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {input inverter at vdd levels} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNI[7:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l120 sig_type=std_logic lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
C {lab_pin.sym} -20 1000 0 0 {name=l121 sig_type=std_logic lab=b7,b6,b5,b4,b3,b2,b1,b0}
C {lab_pin.sym} 20 1030 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPD[7:0] W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l124 sig_type=std_logic lab=g7,g6,g5,g4,g3,g2,g1,g0}
C {lab_pin.sym} 380 800 0 0 {name=l125 sig_type=std_logic lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
C {lab_pin.sym} 420 770 0 1 {name=l126 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 800 0 1 {name=l127 sig_type=std_logic lab=vcn}
T {10 um lvt pull-up to vcn; with the starved pull-down the MSB fades over 100 to 200 ns} 460 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MND[7:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l128 sig_type=std_logic lab=g7,g6,g5,g4,g3,g2,g1,g0}
C {lab_pin.sym} 380 1000 0 0 {name=l129 sig_type=std_logic lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
C {lab_pin.sym} 420 1030 0 1 {name=l130 sig_type=std_logic lab=sd7,sd6,sd5,sd4,sd3,sd2,sd1,sd0}
C {lab_pin.sym} 420 1000 0 1 {name=l131 sig_type=std_logic lab=vss}
T {pull-down switch} 460 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNS[7:0] W=0.6 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l132 sig_type=std_logic lab=sd7,sd6,sd5,sd4,sd3,sd2,sd1,sd0}
C {lab_pin.sym} 380 1200 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1230 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l135 sig_type=std_logic lab=vss}
T {pull-down current, 1/25 of a unit from vbn} 460 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPID W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l136 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 780 800 0 0 {name=l137 sig_type=std_logic lab=bd}
C {lab_pin.sym} 820 770 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {dummy enable, same drivers} 860 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNID W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l140 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 780 1000 0 0 {name=l141 sig_type=std_logic lab=bd}
C {lab_pin.sym} 820 1030 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MPDD W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l144 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1180 800 0 0 {name=l145 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1220 770 0 1 {name=l146 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 800 0 1 {name=l147 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNDD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l148 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1180 1000 0 0 {name=l149 sig_type=std_logic lab=nbd}
C {lab_pin.sym} 1220 1030 0 1 {name=l150 sig_type=std_logic lab=sdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNSD W=0.6 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l152 sig_type=std_logic lab=sdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1230 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MDM[69:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 830 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l159 sig_type=std_logic lab=vss}
T {edge dummies as drawn: 52 in the ring round the array and 18 that fill the stack rows} 1660 820 0 0 0.25 0.25 {}
T {Bits 2, 1 and 0 are steered rather than gated. Each has a second cascode beside its own that is on while the bit is off and takes the stack's current to vdd, so the stack never stops and its inner nodes stay at their operating voltages. Its driver is a copy of the bit's own fed from nb, so the two gates move on the same edges in opposite directions.} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MCS2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l202 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 2020 1630 0 1 {name=l203 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2020 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {W and L of MC2, so t2 stays at its voltage at 3.125 uA whichever cascode carries it. Drain on vdd to keep it saturated.} 2060 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MCS1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l206 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 2420 1630 0 1 {name=l207 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2420 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
T {W and L of MC1, so t1 stays at its voltage at 1.5625 uA whichever cascode carries it. Drain on vdd to keep it saturated.} 2460 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MCS0 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1600 0 0 {name=l210 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 2820 1630 0 1 {name=l211 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2820 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {W and L of MC0, so t0 stays at its voltage at 0.78125 uA whichever cascode carries it. Drain on vdd to keep it saturated.} 2860 1620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPIS[2:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l213 sig_type=std_logic lab=nbs2,nbs1,nbs0}
C {lab_pin.sym} -20 1800 0 0 {name=l214 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} 20 1770 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {input inverter from nb, sized as MPI and MNI so it switches on the same edge} 60 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNIS[2:0] W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l217 sig_type=std_logic lab=nbs2,nbs1,nbs0}
C {lab_pin.sym} -20 2000 0 0 {name=l218 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} 20 2030 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MPDS[2:0] W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l221 sig_type=std_logic lab=gs2,gs1,gs0}
C {lab_pin.sym} 380 1800 0 0 {name=l222 sig_type=std_logic lab=nbs2,nbs1,nbs0}
C {lab_pin.sym} 420 1770 0 1 {name=l223 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 1800 0 1 {name=l224 sig_type=std_logic lab=vcn}
T {10 um lvt pull-up to vcn as MPD, so the steering gate rises as fast as the bit's own} 460 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MNDS[2:0] W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l225 sig_type=std_logic lab=gs2,gs1,gs0}
C {lab_pin.sym} 380 2000 0 0 {name=l226 sig_type=std_logic lab=nbs2,nbs1,nbs0}
C {lab_pin.sym} 420 2030 0 1 {name=l227 sig_type=std_logic lab=sds2,sds1,sds0}
C {lab_pin.sym} 420 2000 0 1 {name=l228 sig_type=std_logic lab=vss}
T {pull-down switch as MND} 460 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MNSS[2:0] W=0.6 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l229 sig_type=std_logic lab=sds2,sds1,sds0}
C {lab_pin.sym} 380 2200 0 0 {name=l230 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 2230 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l232 sig_type=std_logic lab=vss}
T {sink of 1/25 unit from vbn as MNS, so the steering gate falls as slowly as the bit's own} 460 2220 0 0 0.25 0.25 {}
