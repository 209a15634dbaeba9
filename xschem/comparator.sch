v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sum}
C {opin.sym} -400 120 0 0 {name=p4 lab=x}
C {ipin.sym} -400 160 0 0 {name=p5 lab=in}
C {opin.sym} -400 200 0 0 {name=p6 lab=cmp}
T {Traff current comparator. The first inverter drives complementary followers back onto sum, which clamps sum within the window where both cascodes stay saturated. MLS splits the follower gates: MFN's gate is x, MFP's is xlow, one level shift lower, so x crosses a narrower dead zone when cmp flips. The inverter's input in is tied to sum everywhere except the loop bench, which breaks the loop there.} -400 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPI W=3.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {lvt inverter, ratio sets the trip near 0.95 V at tt} 60 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MLS W=200 L=0.35 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=xlow}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=xlow}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=x}
T {Level shift: a diode in the inverter's own branch, so it adds no current and no pole. Shortest lvt pfet with its well on its source, held in weak inversion by its width, so its drop follows the lvt pfet threshold: 0.37 V at ss_cold, 0.22 V at tt and 0.04 V at ff_hot. The dead zone narrows most where the flip is slowest and keeps 124 mV at ff_hot with both followers under 1 nA. A narrower or longer device drops more. 20 fingers of 10 um} 60 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNI W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=xlow}
C {lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 430 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {long channel keeps the trip current low} 60 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFN W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 30 0 1 {name=l21 sig_type=std_logic lab=sum}
C {lab_pin.sym} 420 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {lower clamp, sources the array excess, up to about 190 uA} 460 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MFP W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 200 0 0 {name=l24 sig_type=std_logic lab=xlow}
C {lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {upper clamp, sinks up to 200 uA. Well on vdd and L 1 keep it off in the dead zone at 105 C} 460 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 780 0 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {second inverter on x, the upper node. From the upper clamp x starts higher by the shift, and from the lower clamp its travel is as before} 860 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2 W=0.55 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l31 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Regular nfet against the lvt pfet. Its threshold sits about 0.1 V above the lvt one at every corner, so W 0.55 raises the trip by about 0.03 V everywhere (0.87, 0.97 and 1.10 V at ss_cold, tt and ff_hot), where a wider lvt pfet would raise it 2.5 times as much at ff_hot as at ss_cold. The flip from the lower clamp at ss_cold comes to 2.0 us, and the trip stays at least 110 mV inside the travel of x at 39 nA at every corner and crossing run} 860 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=CM model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l101 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1200 130 0 1 {name=l102 sig_type=std_logic lab=x}
T {Miller capacitor around the first inverter, on x: splits the follower loop poles and holds sum while x slews} 1240 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=RZ W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l103 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1200 -70 0 1 {name=l104 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1180 -100 0 0 {name=l105 sig_type=std_logic lab=vss}
T {nulling resistor, 51 k at tt (47 to 55 k over corners), narrowest poly for the least area. It moves the Miller zero into the left half plane, above the follower loop's crossover, which adds about 20 degrees at clamps of a few uA} 1240 -100 0 0 0.25 0.25 {}
T {Wire estimates until the cell is drawn: 0.1 fF/um, metal 1 or 2 at 0.5 to 1 um width over field} 1800 -260 0 0 0.3 0.3 {}
C {capa.sym} 1800 0 0 0 {name=CWX m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 -30 0 1 {name=lw0a sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 30 0 1 {name=lw0b sig_type=std_logic lab=vss}
T {x from the first inverter and MLS to MFN's gate, the Miller capacitor and the second inverter, 50 um} 1840 0 0 0 0.25 0.25 {}
C {capa.sym} 1800 160 0 0 {name=CWS m=1 value=4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 130 0 1 {name=lw1a sig_type=std_logic lab=sum}
C {lab_pin.sym} 1800 190 0 1 {name=lw1b sig_type=std_logic lab=vss}
T {sum from the inverter gates to both follower sources and the nulling resistor, 40 um} 1840 160 0 0 0.25 0.25 {}
C {capa.sym} 1800 320 0 0 {name=CWL m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 290 0 1 {name=lw2a sig_type=std_logic lab=xlow}
C {lab_pin.sym} 1800 350 0 1 {name=lw2b sig_type=std_logic lab=vss}
T {xlow from MNI and MLS to MFP's gate, 30 um} 1840 320 0 0 0.25 0.25 {}
C {capa.sym} 1800 480 0 0 {name=CWW m=1 value=32f footprint=1206 device="well estimate"}
C {lab_pin.sym} 1800 450 0 1 {name=lw3a sig_type=std_logic lab=x}
C {lab_pin.sym} 1800 510 0 1 {name=lw3b sig_type=std_logic lab=vss}
T {MLS's n-well on x to the substrate, which the device model leaves out: about 265 um2 at 0.12 fF/um2} 1840 480 0 0 0.25 0.25 {}
