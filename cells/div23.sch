v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell, all flops on the rising edge of in} -420 -260 0 0 0.3 0.3 {}
T {prescaler flop a} -40 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.68, three pmos in series charge xa within a low phase at 2.8 GHz} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 170 0 0 {name=MA2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.68, b falls last of the swallow inputs} 90 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=a2}
C {lab_pin.sym} -20 170 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MA3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26, in series with a and in} 90 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=a1}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=a2}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=p}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 510 0 0 {name=MA4 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26, in series with a and in} 90 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 20 540 0 1 {name=l14 lab=a2}
C {lab_pin.sym} -20 510 0 0 {name=l15 lab=mod_in}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MA5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as the stack above} 90 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 1 {name=l17 lab=a2}
C {lab_pin.sym} 20 710 0 1 {name=l18 lab=xa}
C {lab_pin.sym} -20 680 0 0 {name=l19 lab=in}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MA6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt, keeps the a loop fast} 90 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 20 880 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l23 lab=a}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1020 0 0 {name=MA7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt, b at the bottom so the stack holds no charge for xa} 90 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 990 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 20 1050 0 1 {name=l26 lab=a3}
C {lab_pin.sym} -20 1020 0 0 {name=l27 lab=p}
C {lab_pin.sym} 20 1020 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1190 0 0 {name=MA8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt, swallow path has two cycles of slack} 90 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1160 0 1 {name=l29 lab=a3}
C {lab_pin.sym} 20 1220 0 1 {name=l30 lab=a4}
C {lab_pin.sym} -20 1190 0 0 {name=l31 lab=mod_in}
C {lab_pin.sym} 20 1190 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1360 0 0 {name=MA9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt, b discharges a4 every cycle it is high} 90 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 1 {name=l33 lab=a4}
C {lab_pin.sym} 20 1390 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 1360 0 0 {name=l35 lab=b}
C {lab_pin.sym} 20 1360 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1530 0 0 {name=MA10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 precharges y in half a cycle at 1.7 GHz} 90 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1500 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l38 lab=ya}
C {lab_pin.sym} -20 1530 0 0 {name=l39 lab=in}
C {lab_pin.sym} 20 1530 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MA11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84, regular Vt so ya leaks little while it floats high} 90 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 1 {name=l41 lab=ya}
C {lab_pin.sym} 20 1730 0 1 {name=l42 lab=a5}
C {lab_pin.sym} -20 1700 0 0 {name=l43 lab=xa}
C {lab_pin.sym} 20 1700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1870 0 0 {name=MA12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 90 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1840 0 1 {name=l45 lab=a5}
C {lab_pin.sym} 20 1900 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 1870 0 0 {name=l47 lab=in}
C {lab_pin.sym} 20 1870 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MA13 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26, drives b, out and its own stage 1} 90 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2010 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 2070 0 1 {name=l50 lab=a}
C {lab_pin.sym} -20 2040 0 0 {name=l51 lab=ya}
C {lab_pin.sym} 20 2040 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2210 0 0 {name=MA14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 90 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2180 0 1 {name=l53 lab=a}
C {lab_pin.sym} 20 2240 0 1 {name=l54 lab=a6}
C {lab_pin.sym} -20 2210 0 0 {name=l55 lab=in}
C {lab_pin.sym} 20 2210 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2380 0 0 {name=MA15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 90 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2350 0 1 {name=l57 lab=a6}
C {lab_pin.sym} 20 2410 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -20 2380 0 0 {name=l59 lab=ya}
C {lab_pin.sym} 20 2380 0 1 {name=l60 lab=vss}
T {flop b} 380 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84, two pmos in series} 510 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l62 lab=b1}
C {lab_pin.sym} 400 0 0 0 {name=l63 lab=a}
C {lab_pin.sym} 440 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 170 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as the stack above} 510 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 140 0 1 {name=l65 lab=b1}
C {lab_pin.sym} 440 200 0 1 {name=l66 lab=xb}
C {lab_pin.sym} 400 170 0 0 {name=l67 lab=in}
C {lab_pin.sym} 440 170 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 340 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt} 510 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 310 0 1 {name=l69 lab=xb}
C {lab_pin.sym} 440 370 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 400 340 0 0 {name=l71 lab=a}
C {lab_pin.sym} 440 340 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 510 0 0 {name=MB4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 precharges y in half a cycle at 1.7 GHz} 510 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 480 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 440 540 0 1 {name=l74 lab=yb}
C {lab_pin.sym} 400 510 0 0 {name=l75 lab=in}
C {lab_pin.sym} 440 510 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 680 0 0 {name=MB5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84, regular Vt so yb leaks little while it floats high} 510 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 650 0 1 {name=l77 lab=yb}
C {lab_pin.sym} 440 710 0 1 {name=l78 lab=b2}
C {lab_pin.sym} 400 680 0 0 {name=l79 lab=xb}
C {lab_pin.sym} 440 680 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 850 0 0 {name=MB6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 820 0 1 {name=l81 lab=b2}
C {lab_pin.sym} 440 880 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 400 850 0 0 {name=l83 lab=in}
C {lab_pin.sym} 440 850 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1020 0 0 {name=MB7 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26, bb must rise early in the high phase} 510 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 990 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 440 1050 0 1 {name=l86 lab=bb}
C {lab_pin.sym} 400 1020 0 0 {name=l87 lab=yb}
C {lab_pin.sym} 440 1020 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1190 0 0 {name=MB8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1160 0 1 {name=l89 lab=bb}
C {lab_pin.sym} 440 1220 0 1 {name=l90 lab=b3}
C {lab_pin.sym} 400 1190 0 0 {name=l91 lab=in}
C {lab_pin.sym} 440 1190 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1360 0 0 {name=MB9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1330 0 1 {name=l93 lab=b3}
C {lab_pin.sym} 440 1390 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 400 1360 0 0 {name=l95 lab=yb}
C {lab_pin.sym} 440 1360 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1530 0 0 {name=MB10 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26, static b for flops a and m} 510 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1500 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 440 1560 0 1 {name=l98 lab=b}
C {lab_pin.sym} 400 1530 0 0 {name=l99 lab=bb}
C {lab_pin.sym} 440 1530 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1700 0 0 {name=MB11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, b falls before in does} 510 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1670 0 1 {name=l101 lab=b}
C {lab_pin.sym} 440 1730 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 400 1700 0 0 {name=l103 lab=bb}
C {lab_pin.sym} 440 1700 0 1 {name=l104 lab=vss}
T {end of cycle flop m} 800 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MM1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84, in series with the clock pmos} 930 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l106 lab=m1}
C {lab_pin.sym} 820 0 0 0 {name=l107 lab=mod_in}
C {lab_pin.sym} 860 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 170 0 0 {name=MM2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84, in series with the clock pmos} 930 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 140 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l110 lab=m1}
C {lab_pin.sym} 820 170 0 0 {name=l111 lab=b}
C {lab_pin.sym} 860 170 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 340 0 0 {name=MM3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as the stack above} 930 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 310 0 1 {name=l113 lab=m1}
C {lab_pin.sym} 860 370 0 1 {name=l114 lab=xm}
C {lab_pin.sym} 820 340 0 0 {name=l115 lab=in}
C {lab_pin.sym} 860 340 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 510 0 0 {name=MM4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt, and of mod_in and b} 930 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 480 0 1 {name=l117 lab=xm}
C {lab_pin.sym} 860 540 0 1 {name=l118 lab=m2}
C {lab_pin.sym} 820 510 0 0 {name=l119 lab=mod_in}
C {lab_pin.sym} 860 510 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 680 0 0 {name=MM5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt} 930 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 650 0 1 {name=l121 lab=m2}
C {lab_pin.sym} 860 710 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 820 680 0 0 {name=l123 lab=b}
C {lab_pin.sym} 860 680 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 850 0 0 {name=MM6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 precharges y in half a cycle at 1.7 GHz} 930 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 820 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 860 880 0 1 {name=l126 lab=ym}
C {lab_pin.sym} 820 850 0 0 {name=l127 lab=in}
C {lab_pin.sym} 860 850 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1020 0 0 {name=MM7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84, regular Vt so ym leaks little while it floats high} 930 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 990 0 1 {name=l129 lab=ym}
C {lab_pin.sym} 860 1050 0 1 {name=l130 lab=m3}
C {lab_pin.sym} 820 1020 0 0 {name=l131 lab=xm}
C {lab_pin.sym} 860 1020 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1190 0 0 {name=MM8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1160 0 1 {name=l133 lab=m3}
C {lab_pin.sym} 860 1220 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 820 1190 0 0 {name=l135 lab=in}
C {lab_pin.sym} 860 1190 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1360 0 0 {name=MM9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand load} 930 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 860 1390 0 1 {name=l138 lab=mb}
C {lab_pin.sym} 820 1360 0 0 {name=l139 lab=ym}
C {lab_pin.sym} 860 1360 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1530 0 0 {name=MM10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1500 0 1 {name=l141 lab=mb}
C {lab_pin.sym} 860 1560 0 1 {name=l142 lab=m4}
C {lab_pin.sym} 820 1530 0 0 {name=l143 lab=in}
C {lab_pin.sym} 860 1530 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1700 0 0 {name=MM11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1670 0 1 {name=l145 lab=m4}
C {lab_pin.sym} 860 1730 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 820 1700 0 0 {name=l147 lab=ym}
C {lab_pin.sym} 860 1700 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1870 0 0 {name=MM12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, mod_out is slow} 930 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1840 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 860 1900 0 1 {name=l150 lab=mod_out}
C {lab_pin.sym} 820 1870 0 0 {name=l151 lab=mb}
C {lab_pin.sym} 860 1870 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2040 0 0 {name=MM13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, static} 930 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2010 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 860 2070 0 1 {name=l154 lab=mod_out}
C {lab_pin.sym} 820 2040 0 0 {name=l155 lab=active}
C {lab_pin.sym} 860 2040 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2210 0 0 {name=MM14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size} 930 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2180 0 1 {name=l157 lab=mod_out}
C {lab_pin.sym} 860 2240 0 1 {name=l158 lab=m5}
C {lab_pin.sym} 820 2210 0 0 {name=l159 lab=mb}
C {lab_pin.sym} 860 2210 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2380 0 0 {name=MM15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size} 930 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 2350 0 1 {name=l161 lab=m5}
C {lab_pin.sym} 860 2410 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 820 2380 0 0 {name=l163 lab=active}
C {lab_pin.sym} 860 2380 0 1 {name=l164 lab=vss}
T {output buffer} 1220 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, keeps the load off a} 1350 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l166 lab=ab}
C {lab_pin.sym} 1240 0 0 0 {name=l167 lab=a}
C {lab_pin.sym} 1280 0 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 170 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size, keeps the load off a} 1350 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 140 0 1 {name=l169 lab=ab}
C {lab_pin.sym} 1280 200 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1240 170 0 0 {name=l171 lab=a}
C {lab_pin.sym} 1280 170 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 340 0 0 {name=MO3 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the next cell, about 12 clock gates} 1350 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 310 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1280 370 0 1 {name=l174 lab=out}
C {lab_pin.sym} 1240 340 0 0 {name=l175 lab=ab}
C {lab_pin.sym} 1280 340 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 510 0 0 {name=MO4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {drives the next cell, about 12 clock gates} 1350 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 480 0 1 {name=l177 lab=out}
C {lab_pin.sym} 1280 540 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1240 510 0 0 {name=l179 lab=ab}
C {lab_pin.sym} 1280 510 0 1 {name=l180 lab=vss}
C {capa.sym} 1680 0 0 0 {name=Cw1 m=1 value=2f}
T {wire load estimate} 1720 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 1 {name=l181 lab=out}
C {lab_pin.sym} 1680 30 0 1 {name=l182 lab=vss}
C {capa.sym} 1680 170 0 0 {name=Cw2 m=1 value=1f}
T {wire load estimate} 1720 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 140 0 1 {name=l183 lab=mod_out}
C {lab_pin.sym} 1680 200 0 1 {name=l184 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 60 0 0 {name=p2 lab=mod_in}
C {ipin.sym} -400 120 0 0 {name=p3 lab=p}
C {ipin.sym} -400 180 0 0 {name=p4 lab=active}
C {opin.sym} -250 240 0 0 {name=p5 lab=out}
C {opin.sym} -250 300 0 0 {name=p6 lab=mod_out}
C {iopin.sym} -250 360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -250 420 0 0 {name=p8 lab=vss}
T {keepers} 2100 -120 0 0 0.35 0.35 {}
T {At ff and 125 C a pfet_01v8 leaks about 175 nA/um, which lifts a floating low node by 0.5 V in a few ns. The slow cells hold one phase for up to 30 ns, so every dynamic node that can float low gets a weak keeper, and the stage 2 devices that hold a node high use regular Vt.} 1700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=KA1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 1.5, weak enough not to slow a toggling a} 2190 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l186 lab=a}
C {lab_pin.sym} 2080 0 0 0 {name=l187 lab=ab}
C {lab_pin.sym} 2120 0 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 170 0 0 {name=KA2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 140 0 1 {name=l189 lab=a}
C {lab_pin.sym} 2120 200 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2080 170 0 0 {name=l191 lab=ab}
C {lab_pin.sym} 2120 170 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=KB1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 1.5, holds bb while in is low} 2190 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 310 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2120 370 0 1 {name=l194 lab=bb}
C {lab_pin.sym} 2080 340 0 0 {name=l195 lab=b}
C {lab_pin.sym} 2120 340 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 510 0 0 {name=KB2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 480 0 1 {name=l197 lab=bb}
C {lab_pin.sym} 2120 540 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2080 510 0 0 {name=l199 lab=b}
C {lab_pin.sym} 2120 510 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 0 {name=KM0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min inverter, mod_out is forced high in the last cell} 2190 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 650 0 1 {name=l201 lab=mk}
C {lab_pin.sym} 2120 710 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2080 680 0 0 {name=l203 lab=mb}
C {lab_pin.sym} 2120 680 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 850 0 0 {name=KM00 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 820 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2120 880 0 1 {name=l206 lab=mk}
C {lab_pin.sym} 2080 850 0 0 {name=l207 lab=mb}
C {lab_pin.sym} 2120 850 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1020 0 0 {name=KM1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 1.5, holds mb while in is low} 2190 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 990 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2120 1050 0 1 {name=l210 lab=mb}
C {lab_pin.sym} 2080 1020 0 0 {name=l211 lab=mk}
C {lab_pin.sym} 2120 1020 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1190 0 0 {name=KM2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1160 0 1 {name=l213 lab=mb}
C {lab_pin.sym} 2120 1220 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2080 1190 0 0 {name=l215 lab=mk}
C {lab_pin.sym} 2120 1190 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1360 0 0 {name=KA3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds xa low while in is high} 2190 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1330 0 1 {name=l217 lab=xa}
C {lab_pin.sym} 2120 1390 0 1 {name=l218 lab=ka1}
C {lab_pin.sym} 2080 1360 0 0 {name=l219 lab=ya}
C {lab_pin.sym} 2120 1360 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1530 0 0 {name=KA4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1500 0 1 {name=l221 lab=ka1}
C {lab_pin.sym} 2120 1560 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2080 1530 0 0 {name=l223 lab=in}
C {lab_pin.sym} 2120 1530 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=KA5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds ya low while in is high} 2190 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1670 0 1 {name=l225 lab=ya}
C {lab_pin.sym} 2120 1730 0 1 {name=l226 lab=ka2}
C {lab_pin.sym} 2080 1700 0 0 {name=l227 lab=a}
C {lab_pin.sym} 2120 1700 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1870 0 0 {name=KA6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1840 0 1 {name=l229 lab=ka2}
C {lab_pin.sym} 2120 1900 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2080 1870 0 0 {name=l231 lab=in}
C {lab_pin.sym} 2120 1870 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2040 0 0 {name=KB3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds xb low while in is high} 2190 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2010 0 1 {name=l233 lab=xb}
C {lab_pin.sym} 2120 2070 0 1 {name=l234 lab=kb1}
C {lab_pin.sym} 2080 2040 0 0 {name=l235 lab=yb}
C {lab_pin.sym} 2120 2040 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2210 0 0 {name=KB4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2180 0 1 {name=l237 lab=kb1}
C {lab_pin.sym} 2120 2240 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2080 2210 0 0 {name=l239 lab=in}
C {lab_pin.sym} 2120 2210 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2380 0 0 {name=KB5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds yb low while in is high} 2190 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2350 0 1 {name=l241 lab=yb}
C {lab_pin.sym} 2120 2410 0 1 {name=l242 lab=kb2}
C {lab_pin.sym} 2080 2380 0 0 {name=l243 lab=bb}
C {lab_pin.sym} 2120 2380 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=KB6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l245 lab=kb2}
C {lab_pin.sym} 2540 30 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l247 lab=in}
C {lab_pin.sym} 2540 0 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 170 0 0 {name=KM3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds xm low while in is high} 2610 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 140 0 1 {name=l249 lab=xm}
C {lab_pin.sym} 2540 200 0 1 {name=l250 lab=km1}
C {lab_pin.sym} 2500 170 0 0 {name=l251 lab=ym}
C {lab_pin.sym} 2540 170 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 340 0 0 {name=KM4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 310 0 1 {name=l253 lab=km1}
C {lab_pin.sym} 2540 370 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2500 340 0 0 {name=l255 lab=in}
C {lab_pin.sym} 2540 340 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 510 0 0 {name=KM5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, holds ym low while in is high} 2610 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 480 0 1 {name=l257 lab=ym}
C {lab_pin.sym} 2540 540 0 1 {name=l258 lab=km2}
C {lab_pin.sym} 2500 510 0 0 {name=l259 lab=mb}
C {lab_pin.sym} 2540 510 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 680 0 0 {name=KM6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 650 0 1 {name=l261 lab=km2}
C {lab_pin.sym} 2540 710 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2500 680 0 0 {name=l263 lab=in}
C {lab_pin.sym} 2540 680 0 1 {name=l264 lab=vss}
