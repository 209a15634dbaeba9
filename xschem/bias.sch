v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refg}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcn}
C {opin.sym} -400 240 0 0 {name=p7 lab=ibota}
T {Wide-swing cascode bias from vbn. The stacked pair sets the bottom Vds of every unit about 50 mV above its overdrive.} -400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB W=3.75 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {quarter unit on vbn, 3.1 uA} 60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {PMOS mirror input} 60 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPC W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {3.1 uA into the vcn stack} 460 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MCG W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 230 0 1 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {cascode replica, same current density as the branch cascodes} 460 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MBG W=1 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 430 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {triode, sets y about 80 mV above the unit overdrive so the bottom devices stay saturated at -20 C} 460 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPO W=1.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l28 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 780 0 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {2.5 uA to the OTA bias} 860 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CB[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1200 230 0 1 {name=l33 sig_type=std_logic lab=vss}
T {vbn decoupling, 4 x 1.8 pF, beside the array gates} 1240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CV[3:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l34 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1600 230 0 1 {name=l35 sig_type=std_logic lab=vss}
T {vcn decoupling: the gate switches draw their charge from here} 1640 200 0 0 0.25 0.25 {}
T {vbn buffer: the reference drain (refg, tied to iref above) drives an lvt follower onto the gate line, so a branch turn-on kick recovers with the follower and not with the reference unit alone.} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSF W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l37 sig_type=std_logic lab=refg}
C {lab_pin.sym} 20 830 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 800 0 1 {name=l39 sig_type=std_logic lab=vss}
T {follower, about 25 uA} 60 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MSK[1:0] W=15 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 800 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 830 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l43 sig_type=std_logic lab=vss}
T {two elements as a diode load, 25 uA that tracks the reference} 460 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MCF[3:0] W=50 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l45 sig_type=std_logic lab=iref}
C {lab_pin.sym} 820 830 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l47 sig_type=std_logic lab=vss}
T {gate capacitor, 4 x 8.5 pF, dominant pole of the reference loop} 860 820 0 0 0.25 0.25 {}
T {Wire estimates until the cell is drawn: 0.1 fF/um, metal 1 or 2 at 0.5 to 1 um width over field} 2000 -260 0 0 0.3 0.3 {}
C {capa.sym} 2000 0 0 0 {name=CWB m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -30 0 1 {name=lw0a sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 30 0 1 {name=lw0b sig_type=std_logic lab=vss}
T {vbn: follower source to its sinks and the MIM bank, 150 um} 2040 0 0 0 0.25 0.25 {}
C {capa.sym} 2000 160 0 0 {name=CWV m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 130 0 1 {name=lw1a sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2000 190 0 1 {name=lw1b sig_type=std_logic lab=vss}
T {vcn: generator to its MIM bank, 150 um} 2040 160 0 0 0.25 0.25 {}
C {capa.sym} 2000 320 0 0 {name=CWI m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 290 0 1 {name=lw2a sig_type=std_logic lab=iref}
C {lab_pin.sym} 2000 350 0 1 {name=lw2b sig_type=std_logic lab=vss}
T {iref: along the gate capacitor bank to the follower gate, 200 um} 2040 320 0 0 0.25 0.25 {}
C {capa.sym} 2000 480 0 0 {name=CWP m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 450 0 1 {name=lw3a sig_type=std_logic lab=pb}
C {lab_pin.sym} 2000 510 0 1 {name=lw3b sig_type=std_logic lab=vss}
T {pb: PMOS mirror gate line, 40 um} 2040 480 0 0 0.25 0.25 {}
