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
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {3.1 uA into the generator stack} 460 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MCG W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l20 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 420 230 0 1 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {cascode replica, same current density as the branch cascodes} 460 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MBG W=1 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l25 sig_type=std_logic lab=vcg}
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
T {vbn buffer: a flipped voltage follower. MSF follows the reference drain (refg, tied to iref above) onto the gate line at the fixed current of MPF, and the shunt MSK takes whatever the line brings in, so a branch's turn-on charge is absorbed here within a few hundred ns instead of moving the reference loop. The line can source only MPF's current. Loop of MSK, vbn, MSF, d and MLS: crossover 19 to 26 MHz, phase margin 69 to 77 deg.} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSF W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lf1 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 800 0 0 {name=lf2 sig_type=std_logic lab=refg}
C {lab_pin.sym} 20 830 0 1 {name=lf3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 800 0 1 {name=lf4 sig_type=std_logic lab=vss}
T {follower, 21 to 23 uA: wide for gm (0.41 to 0.47 mS) and its noise, four fingers to keep d small} 100 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSK[1:0] W=5 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=lf5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 1000 0 0 {name=lf6 sig_type=std_logic lab=ls}
C {lab_pin.sym} 20 1030 0 1 {name=lf7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=lf8 sig_type=std_logic lab=vss}
T {shunt, 10 to 12 uA each at rest: short for little load on ls, wide enough to take the MSB's kick with under 2 mV on vbn} 100 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPF W=18 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=lf9 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1200 0 0 {name=lf10 sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1170 0 1 {name=lf11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=lf12 sig_type=std_logic lab=vdd}
T {9 x MPB, 21 to 23 uA: sets the follower's and the shunt's current, and is all the line can source. At ss_cold it keeps 0.11 V above its Vdsat} 100 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RFS W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=lf13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 1430 0 1 {name=lf14 sig_type=std_logic lab=pf}
C {lab_pin.sym} -20 1400 0 0 {name=lf15 sig_type=std_logic lab=vss}
T {100 k: with MCS a low-pass near 190 kHz, which keeps most of the mirror's noise (nine times MNB's) out of vbn. With 1 M, vbn was still 0.24 mV low 25 us after the supply ramp} 100 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MCS[1:0] W=30 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=lf16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=lf17 sig_type=std_logic lab=pf}
C {lab_pin.sym} 20 1570 0 1 {name=lf18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=lf19 sig_type=std_logic lab=vdd}
T {MOS capacitor on MPF's gate, 2 x 4.1 pF} 100 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MLS W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=lf20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=lf21 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 1830 0 1 {name=lf22 sig_type=std_logic lab=ls}
C {lab_pin.sym} 20 1800 0 1 {name=lf23 sig_type=std_logic lab=vss}
T {level shift, 3.5 to 3.8 uA: d sits 0.48 to 0.63 V above ls, so MSF keeps at least 0.32 V of Vds. Wide to keep the shift and MPF's headroom} 100 1790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MLK W=3.75 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=lf24 sig_type=std_logic lab=ls}
C {lab_pin.sym} -20 2000 0 0 {name=lf25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2030 0 1 {name=lf26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=lf27 sig_type=std_logic lab=vss}
T {quarter unit on vbn, 3.1 uA: enough for an ls pole of several hundred MHz} 100 1990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MLD W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=lf28 sig_type=std_logic lab=ls}
C {lab_pin.sym} -20 2200 0 0 {name=lf29 sig_type=std_logic lab=ls}
C {lab_pin.sym} 20 2230 0 1 {name=lf30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=lf31 sig_type=std_logic lab=vss}
T {diode on ls, 0.5 uA. MLK is off while vbn is low, and without this ls stayed charged from a start-up overshoot and held vbn at vss through the shunt} 100 2190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RZ W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=lf32 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 2430 0 1 {name=lf33 sig_type=std_logic lab=dz}
C {lab_pin.sym} -20 2400 0 0 {name=lf34 sig_type=std_logic lab=vss}
T {133 k: sets the loop gain above the zero, and with it the crossover} 100 2390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CZ model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=lf35 sig_type=std_logic lab=dz}
C {lab_pin.sym} 0 2630 0 1 {name=lf36 sig_type=std_logic lab=vss}
T {0.46 pF: zero near 2.6 MHz. Below it d sees the devices' own resistance, so the loop gain rises towards the bottom of the kick's band} 100 2590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MST W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=lf37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=lf38 sig_type=std_logic lab=refg}
C {lab_pin.sym} 20 2830 0 1 {name=lf39 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 2800 0 1 {name=lf40 sig_type=std_logic lab=vss}
T {start-up: with no current anywhere refg rises towards vdd and this feeds d. Off in operation (Vgs 0.14 to 0.25 V)} 100 2790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MCF[3:0] W=50 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=lf41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=lf42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 3030 0 1 {name=lf43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=lf44 sig_type=std_logic lab=vss}
T {gate capacitor, 4 x 8.5 pF, dominant pole of the reference loop} 100 2990 0 0 0.25 0.25 {}
T {Wire estimates until the cell is drawn: 0.1 fF/um, metal 1 or 2 at 0.5 to 1 um width over field} 2000 -260 0 0 0.3 0.3 {}
C {capa.sym} 2000 0 0 0 {name=CWB m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -30 0 1 {name=lw0a sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 30 0 1 {name=lw0b sig_type=std_logic lab=vss}
T {vbn: follower source to its sinks and the MIM bank, 150 um} 2040 0 0 0 0.25 0.25 {}
C {capa.sym} 2000 160 0 0 {name=CWV m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 130 0 1 {name=lw1a sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2000 190 0 1 {name=lw1b sig_type=std_logic lab=vss}
T {vcn: regulator to its MIM bank, 150 um} 2040 160 0 0 0.25 0.25 {}
C {capa.sym} 2000 320 0 0 {name=CWI m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 290 0 1 {name=lw2a sig_type=std_logic lab=iref}
C {lab_pin.sym} 2000 350 0 1 {name=lw2b sig_type=std_logic lab=vss}
T {iref: along the gate capacitor bank to the follower gate, 200 um} 2040 320 0 0 0.25 0.25 {}
C {capa.sym} 2000 480 0 0 {name=CWP m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 450 0 1 {name=lw3a sig_type=std_logic lab=pb}
C {lab_pin.sym} 2000 510 0 1 {name=lw3b sig_type=std_logic lab=vss}
T {pb: PMOS mirror gate line, 40 um} 2040 480 0 0 0.25 0.25 {}
C {capa.sym} 2000 640 0 0 {name=CWD m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 610 0 1 {name=lw4a sig_type=std_logic lab=d}
C {lab_pin.sym} 2000 670 0 1 {name=lw4b sig_type=std_logic lab=vss}
T {d: follower drain to the shunt and level shift, 50 um} 2040 640 0 0 0.25 0.25 {}
T {vcn regulator: the wide-swing generator above sits on vcg, and a diode-loaded NMOS pair compares vcn with it. MPP mirrors the diode on the vcg side, so vcn can source up to twice the bleed at once and sinks only the bleed. A branch turning on draws its gate charge from vcn and never returns it there. Loop broken at the gate of MPP: crossover 0.79 to 0.95 MHz, phase margin 71 to 79 deg, DC gain 42 to 43 dB. vcn sits within 3.5 mV of vcg.} 3000 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MRA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lrMRA0 sig_type=std_logic lab=ra}
C {lab_pin.sym} 2980 0 0 0 {name=lrMRA1 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 3020 30 0 1 {name=lrMRA2 sig_type=std_logic lab=rt}
C {lab_pin.sym} 3020 0 0 1 {name=lrMRA3 sig_type=std_logic lab=vss}
T {pair, vcg side: wide for weak inversion, so most gm for the tail current} 3100 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MRB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=lrMRB0 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2980 200 0 0 {name=lrMRB1 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3020 230 0 1 {name=lrMRB2 sig_type=std_logic lab=rt}
C {lab_pin.sym} 3020 200 0 1 {name=lrMRB3 sig_type=std_logic lab=vss}
T {pair, vcn side} 3100 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MRT W=0.94 L=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=lrMRT0 sig_type=std_logic lab=rt}
C {lab_pin.sym} 2980 400 0 0 {name=lrMRT1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 430 0 1 {name=lrMRT2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=lrMRT3 sig_type=std_logic lab=vss}
T {tail, 0.57 to 0.72 uA: the unit of the bleed, so the two track} 3100 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=MLA W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=lrMLA0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=lrMLA1 sig_type=std_logic lab=ra}
C {lab_pin.sym} 3020 630 0 1 {name=lrMLA2 sig_type=std_logic lab=ra}
C {lab_pin.sym} 3020 600 0 1 {name=lrMLA3 sig_type=std_logic lab=vdd}
T {diode load, 0.29 to 0.35 uA: its low impedance keeps the pole on the gate of MPP above the crossover. lvt because the standard PMOS drops about 1.1 V and left the pair no drain voltage} 3100 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 800 0 0 {name=MLB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=lrMLB0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=lrMLB1 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3020 830 0 1 {name=lrMLB2 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3020 800 0 1 {name=lrMLB3 sig_type=std_logic lab=vdd}
T {diode load, matches the drains of the pair} 3100 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1000 0 0 {name=MPP W=2 L=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=lrMPP0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=lrMPP1 sig_type=std_logic lab=ra}
C {lab_pin.sym} 3020 1030 0 1 {name=lrMPP2 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3020 1000 0 1 {name=lrMPP3 sig_type=std_logic lab=vdd}
T {pass device, twelve units of MLA: 3.5 to 4.4 uA at balance. Separate units because one 24 um device with 12 fingers gave a ratio near 8, not 12} 3100 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MBL W=0.94 L=11 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=lrMBL0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2980 1200 0 0 {name=lrMBL1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 1230 0 1 {name=lrMBL2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1200 0 1 {name=lrMBL3 sig_type=std_logic lab=vss}
T {bleed, six units of MRT, 3.5 to 4.4 uA: all that vcn can sink. As one 5.6 um device the ratio to the narrow tail was off and vcn sat 23 mV below vcg} 3100 1190 0 0 0.25 0.25 {}
