v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pcas diode, W/L 6 puts the PMOS sources near 4.5 Ut} 70 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB1 W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {source replica, one unit} 470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MPB2 W=48 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 270 0 1 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 240 0 0 {name=l11 sig_type=std_logic lab=pc}
C {lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cascode replica, one unit} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP5 W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l14 sig_type=std_logic lab=y5}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {feeds the ncas diode} 870 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MP6 W=48 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l17 sig_type=std_logic lab=y5}
C {lab_pin.sym} 820 270 0 1 {name=l18 sig_type=std_logic lab=nc}
C {lab_pin.sym} 780 240 0 0 {name=l19 sig_type=std_logic lab=pc}
C {lab_pin.sym} 820 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {cascode, one unit} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MN7 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l21 sig_type=std_logic lab=nc}
C {lab_pin.sym} 780 480 0 0 {name=l22 sig_type=std_logic lab=nc}
C {lab_pin.sym} 820 510 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ncas diode, W/L 1/4} 870 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 720 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l28 sig_type=std_logic lab=vss}
T {ibias diode, 0.71 to 0.79 V} 70 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNS2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l29 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 480 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sinks 2.5 uA from MPD} 70 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MNS1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 480 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 510 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sinks 2.5 uA from MPB2} 470 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1A W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l38 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {5 uA source, two units, weak inversion} 1270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP1B W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l42 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1580 0 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {second unit} 1670 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2A W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l46 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1980 0 0 0 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {5 uA source, two units} 2070 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP2B W=96 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l50 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2380 0 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {second unit} 2470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=MP3 W=48 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l53 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1420 270 0 1 {name=l54 sig_type=std_logic lab=m}
C {lab_pin.sym} 1380 240 0 0 {name=l55 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1420 240 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {cascode, weak inversion} 1470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=MP4 W=48 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l57 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2220 270 0 1 {name=l58 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2180 240 0 0 {name=l59 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2220 240 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {cascode, sets the top of the output range} 2270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M1 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l61 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1380 480 0 0 {name=l62 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 510 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {pair, weak inversion, gm 57 uS} 1470 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=M2 W=20 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l65 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2180 480 0 0 {name=l66 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2220 510 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2220 480 0 1 {name=l68 sig_type=std_logic lab=vss}
T {inverting input} 2270 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MNT1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 720 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {tail, two units, 5 uA} 1670 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MNT2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 720 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 750 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 720 0 1 {name=l76 sig_type=std_logic lab=vss}
T {second unit} 2070 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MN5 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l77 sig_type=std_logic lab=m}
C {lab_pin.sym} 1380 960 0 0 {name=l78 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 990 0 1 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 960 0 1 {name=l80 sig_type=std_logic lab=vss}
T {mirror cascode} 1470 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MN6 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l81 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2180 960 0 0 {name=l82 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2220 990 0 1 {name=l83 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 960 0 1 {name=l84 sig_type=std_logic lab=vss}
T {mirror cascode} 2270 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MN3 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l85 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1380 1200 0 0 {name=l86 sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror, 32 um2 for matching} 1470 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MN4 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2180 1200 0 0 {name=l90 sig_type=std_logic lab=m}
C {lab_pin.sym} 2220 1230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {mirror output} 2270 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 480 0 0 {name=MPC W=800 L=2 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l93 sig_type=std_logic lab=rep}
C {lab_pin.sym} 3020 510 0 1 {name=l94 sig_type=std_logic lab=sum}
C {lab_pin.sym} 2980 480 0 0 {name=l95 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3020 480 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {L 2 halves the sum-to-rep feedthrough, W/L 400 keeps 200 uA saturated at 0.25 V} 3070 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 960 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 930 0 1 {name=l97 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2700 990 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 960 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 930 0 1 {name=l99 sig_type=std_logic lab=ota}
C {lab_pin.sym} 2900 990 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 960 0 0 {name=CC3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 930 0 1 {name=l101 sig_type=std_logic lab=ota}
C {lab_pin.sym} 3100 990 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {compensation, 3 x 1.8 pF, about 320 x Cgd of MPC} 2700 1040 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=rep}
C {iopin.sym} -400 160 0 0 {name=p5 lab=sum}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 240 0 0 {name=p7 lab=ota}
C {ipin.sym} -400 280 0 0 {name=p8 lab=gate}
T {isolation: the OTA holds rep at vref through MPC} -400 -120 0 0 0.4 0.4 {}
T {Wire estimates until the cell is drawn: 0.1 fF/um, metal 1 or 2 at 0.5 to 1 um width over field} 2400 -260 0 0 0.3 0.3 {}
C {capa.sym} 2400 0 0 0 {name=CWG m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 -30 0 1 {name=lw0a sig_type=std_logic lab=gate}
C {lab_pin.sym} 2400 30 0 1 {name=lw0b sig_type=std_logic lab=vss}
T {OTA output and MPC gate: along MPC's 80 fingers and to the compensation bank, 200 um} 2440 0 0 0 0.25 0.25 {}
C {capa.sym} 2400 160 0 0 {name=CWR m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 130 0 1 {name=lw1a sig_type=std_logic lab=rep}
C {lab_pin.sym} 2400 190 0 1 {name=lw1b sig_type=std_logic lab=vss}
T {rep: MPC's source bus and on to the input pair's gate, 150 um} 2440 160 0 0 0.25 0.25 {}
C {capa.sym} 2400 320 0 0 {name=CWS m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 290 0 1 {name=lw2a sig_type=std_logic lab=sum}
C {lab_pin.sym} 2400 350 0 1 {name=lw2b sig_type=std_logic lab=vss}
T {sum: MPC's drain bus, 100 um} 2440 320 0 0 0.25 0.25 {}
C {capa.sym} 2400 480 0 0 {name=CWP m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 450 0 1 {name=lw3a sig_type=std_logic lab=pb}
C {lab_pin.sym} 2400 510 0 1 {name=lw3b sig_type=std_logic lab=vss}
T {pb: PMOS bias line over the current sources, 150 um} 2440 480 0 0 0.25 0.25 {}
C {capa.sym} 2400 640 0 0 {name=CWC m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 610 0 1 {name=lw4a sig_type=std_logic lab=pc}
C {lab_pin.sym} 2400 670 0 1 {name=lw4b sig_type=std_logic lab=vss}
T {pc: PMOS cascode gate line, 100 um} 2440 640 0 0 0.25 0.25 {}
C {capa.sym} 2400 800 0 0 {name=CWF1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 770 0 1 {name=lw5a sig_type=std_logic lab=f1}
C {lab_pin.sym} 2400 830 0 1 {name=lw5b sig_type=std_logic lab=vss}
T {folding node f1, 50 um} 2440 800 0 0 0.25 0.25 {}
C {capa.sym} 2400 960 0 0 {name=CWF2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 930 0 1 {name=lw6a sig_type=std_logic lab=f2}
C {lab_pin.sym} 2400 990 0 1 {name=lw6b sig_type=std_logic lab=vss}
T {folding node f2, 50 um} 2440 960 0 0 0.25 0.25 {}
C {capa.sym} 2400 1120 0 0 {name=CWN m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 1090 0 1 {name=lw7a sig_type=std_logic lab=nc}
C {lab_pin.sym} 2400 1150 0 1 {name=lw7b sig_type=std_logic lab=vss}
T {NMOS mirror gate line, 50 um} 2440 1120 0 0 0.25 0.25 {}
