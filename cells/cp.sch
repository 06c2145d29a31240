v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and exponent (code5)} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=icp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sw0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=icp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {icp 10 uA, 0.5 uA a unit} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=sw0}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=1 W=1 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=p1}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=swa}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=icp}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=swa}
C {lab_pin.sym} 320 190 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=1 W=1 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=p1}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=swb}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=icp}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {code5 multiplies the unit by 3.16667} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l21 lab=swb}
C {lab_pin.sym} 620 190 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l23 lab=code5}
C {lab_pin.sym} 620 160 0 1 {name=l24 lab=vss}
T {Every leg has its own source switch scaled with it, so all legs see the same drop.} 0 260 0 0 0.2 0.2 {}
T {mantissa (code4..code0), 15 units always on} 1100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M7 L=1 W=1 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l26 lab=p1}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 1120 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=1 W=1 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=mbase}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=p1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 1420 190 0 1 {name=l34 lab=mbase}
C {lab_pin.sym} 1380 160 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M10 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l38 lab=m0}
C {lab_pin.sym} 1680 0 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 1720 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 1720 190 0 1 {name=l42 lab=m0}
C {lab_pin.sym} 1680 160 0 0 {name=l43 lab=code0}
C {lab_pin.sym} 1720 160 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M12 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l46 lab=m1}
C {lab_pin.sym} 1980 0 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 2020 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 2020 190 0 1 {name=l50 lab=m1}
C {lab_pin.sym} 1980 160 0 0 {name=l51 lab=code1}
C {lab_pin.sym} 2020 160 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M14 L=1 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l54 lab=m2}
C {lab_pin.sym} 2280 0 0 0 {name=l55 lab=p1}
C {lab_pin.sym} 2320 0 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 2320 190 0 1 {name=l58 lab=m2}
C {lab_pin.sym} 2280 160 0 0 {name=l59 lab=code2}
C {lab_pin.sym} 2320 160 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M16 L=1 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2620 30 0 1 {name=l62 lab=m3}
C {lab_pin.sym} 2580 0 0 0 {name=l63 lab=p1}
C {lab_pin.sym} 2620 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l65 lab=n2}
C {lab_pin.sym} 2620 190 0 1 {name=l66 lab=m3}
C {lab_pin.sym} 2580 160 0 0 {name=l67 lab=code3}
C {lab_pin.sym} 2620 160 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M18 L=1 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2920 30 0 1 {name=l70 lab=m4}
C {lab_pin.sym} 2880 0 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 2920 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 160 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 130 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 2920 190 0 1 {name=l74 lab=m4}
C {lab_pin.sym} 2880 160 0 0 {name=l75 lab=code4}
C {lab_pin.sym} 2920 160 0 1 {name=l76 lab=vss}
T {Pump current is 4 x (15 + code[4:0]) units, times 3.17 with code5, 11.5 to 100 uA at tt.} 1100 260 0 0 0.2 0.2 {}
T {Code 27 gives about 31 uA, the reset code for N = 16.} 1100 290 0 0 0.2 0.2 {}
T {pump bias} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M20 L=1 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l77 lab=n2}
C {lab_pin.sym} 20 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l79 lab=n2}
C {lab_pin.sym} 20 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M21 L=1 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l81 lab=p3}
C {lab_pin.sym} 320 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 320 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M22 L=0.5 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l86 lab=p3}
C {lab_pin.sym} 580 600 0 0 {name=l87 lab=p3}
C {lab_pin.sym} 620 600 0 1 {name=l88 lab=vdd}
T {a quarter of the up source} 660 550 0 0 0.2 0.2 {}
C {capa.sym} 800 630 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 600 0 1 {name=l89 lab=p3}
C {lab_pin.sym} 800 660 0 1 {name=l90 lab=vss}
T {wire load estimate} 820 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M23 L=1 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l91 lab=pb}
C {lab_pin.sym} 1120 630 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l93 lab=icp}
C {lab_pin.sym} 1120 600 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M24 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 630 0 1 {name=l96 lab=pb}
C {lab_pin.sym} 1380 600 0 0 {name=l97 lab=pb}
C {lab_pin.sym} 1420 600 0 1 {name=l98 lab=vdd}
T {current-steering core} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M25 L=0.5 W=4 nf=1 mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l100 lab=su}
C {lab_pin.sym} -20 1100 0 0 {name=l101 lab=p3}
C {lab_pin.sym} 20 1100 0 1 {name=l102 lab=vdd}
T {2x min L or more on sources} 60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1260 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l103 lab=su}
C {lab_pin.sym} 320 1290 0 1 {name=l104 lab=vctrl}
C {lab_pin.sym} 280 1260 0 0 {name=l105 lab=upb}
C {lab_pin.sym} 320 1260 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1260 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l107 lab=su}
C {lab_pin.sym} 620 1290 0 1 {name=l108 lab=dump}
C {lab_pin.sym} 580 1260 0 0 {name=l109 lab=up}
C {lab_pin.sym} 620 1260 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1460 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l111 lab=vctrl}
C {lab_pin.sym} 320 1490 0 1 {name=l112 lab=sd}
C {lab_pin.sym} 280 1460 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 320 1460 0 1 {name=l114 lab=vss}
T {equal gate area on all four switches balances the detector loads} 360 1410 0 0 0.2 0.2 {}
T {lvt NMOS switches: with vctrl at 1.25 V their source sits near 0.9 V, and a 1.71 V gate does not turn a standard device on at ss, -40 C} 360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1460 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l115 lab=dump}
C {lab_pin.sym} 620 1490 0 1 {name=l116 lab=sd}
C {lab_pin.sym} 580 1460 0 0 {name=l117 lab=dnb}
C {lab_pin.sym} 620 1460 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1620 0 0 {name=M30 L=0.5 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l119 lab=sd}
C {lab_pin.sym} 20 1650 0 1 {name=l120 lab=vss}
C {lab_pin.sym} -20 1620 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 20 1620 0 1 {name=l122 lab=vss}
T {Vdsat under 0.3 V at 100 uA} 60 1570 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1270 0 1 {name=l123 lab=vctrl}
C {lab_pin.sym} 900 1330 0 1 {name=l124 lab=vss}
T {wire load estimate} 920 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l125 lab=dump}
C {lab_pin.sym} 1100 1330 0 1 {name=l126 lab=vss}
T {holds dump while the follower slews on long pulses} 1160 1250 0 0 0.2 0.2 {}
T {replica at a quarter scale} 1600 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=M31 L=0.5 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 1130 0 1 {name=l128 lab=rsu}
C {lab_pin.sym} 1580 1100 0 0 {name=l129 lab=p3}
C {lab_pin.sym} 1620 1100 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1260 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l131 lab=rsu}
C {lab_pin.sym} 1620 1290 0 1 {name=l132 lab=rep}
C {lab_pin.sym} 1580 1260 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1620 1260 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1460 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 1 {name=l135 lab=rep}
C {lab_pin.sym} 1620 1490 0 1 {name=l136 lab=rsd}
C {lab_pin.sym} 1580 1460 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1620 1460 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1620 0 0 {name=M34 L=0.5 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l139 lab=rsd}
C {lab_pin.sym} 1620 1650 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1580 1620 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 1620 1620 0 1 {name=l142 lab=vss}
T {The amplifier sets vbn so that rep equals vctrl,} 1600 1720 0 0 0.2 0.2 {}
T {so the down current matches the up current at any vctrl.} 1600 1750 0 0 0.2 0.2 {}
T {dump follower} 0 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2300 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l143 lab=da1}
C {lab_pin.sym} 20 2330 0 1 {name=l144 lab=tn1}
C {lab_pin.sym} -20 2300 0 0 {name=l145 lab=vctrl}
C {lab_pin.sym} 20 2300 0 1 {name=l146 lab=vss}
T {lvt pairs for input range} 60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 2300 0 0 {name=M36 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 2270 0 1 {name=l147 lab=dump}
C {lab_pin.sym} 270 2330 0 1 {name=l148 lab=tn1}
C {lab_pin.sym} 230 2300 0 0 {name=l149 lab=dump}
C {lab_pin.sym} 270 2300 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M37 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l152 lab=da1}
C {lab_pin.sym} -20 2000 0 0 {name=l153 lab=da1}
C {lab_pin.sym} 20 2000 0 1 {name=l154 lab=vdd}
T {L 1 for gain} 60 1950 0 0 0.2 0.2 {}
T {lvt loads, as in the replica amplifier} 60 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 2000 0 0 {name=M38 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1970 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 270 2030 0 1 {name=l156 lab=dump}
C {lab_pin.sym} 230 2000 0 0 {name=l157 lab=da1}
C {lab_pin.sym} 270 2000 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 2460 0 0 {name=M39 L=1 W=1 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2430 0 1 {name=l159 lab=tn1}
C {lab_pin.sym} 140 2490 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 100 2460 0 0 {name=l161 lab=icp}
C {lab_pin.sym} 140 2460 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M40 L=1 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 620 2030 0 1 {name=l164 lab=tp1}
C {lab_pin.sym} 580 2000 0 0 {name=l165 lab=pb}
C {lab_pin.sym} 620 2000 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2160 0 0 {name=M41 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l167 lab=tp1}
C {lab_pin.sym} 620 2190 0 1 {name=l168 lab=db1}
C {lab_pin.sym} 580 2160 0 0 {name=l169 lab=vctrl}
C {lab_pin.sym} 620 2160 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 2160 0 0 {name=M42 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 2130 0 1 {name=l171 lab=tp1}
C {lab_pin.sym} 870 2190 0 1 {name=l172 lab=dump}
C {lab_pin.sym} 830 2160 0 0 {name=l173 lab=dump}
C {lab_pin.sym} 870 2160 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2460 0 0 {name=M43 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l175 lab=db1}
C {lab_pin.sym} 620 2490 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 580 2460 0 0 {name=l177 lab=db1}
C {lab_pin.sym} 620 2460 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 2460 0 0 {name=M44 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 2430 0 1 {name=l179 lab=dump}
C {lab_pin.sym} 870 2490 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 830 2460 0 0 {name=l181 lab=db1}
C {lab_pin.sym} 870 2460 0 1 {name=l182 lab=vss}
T {NMOS and PMOS pairs in parallel cover vctrl 0.45 to 1.25 V at 1.71 V} 0 1880 0 0 0.2 0.2 {}
T {replica amplifier} 1300 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2300 0 0 {name=M45 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 1 {name=l183 lab=da2}
C {lab_pin.sym} 1320 2330 0 1 {name=l184 lab=tn2}
C {lab_pin.sym} 1280 2300 0 0 {name=l185 lab=rep}
C {lab_pin.sym} 1320 2300 0 1 {name=l186 lab=vss}
T {lvt pairs for input range} 1360 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 2300 0 0 {name=M46 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 2270 0 1 {name=l187 lab=vbn}
C {lab_pin.sym} 1570 2330 0 1 {name=l188 lab=tn2}
C {lab_pin.sym} 1530 2300 0 0 {name=l189 lab=vctrl}
C {lab_pin.sym} 1570 2300 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2000 0 0 {name=M47 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 2030 0 1 {name=l192 lab=da2}
C {lab_pin.sym} 1280 2000 0 0 {name=l193 lab=da2}
C {lab_pin.sym} 1320 2000 0 1 {name=l194 lab=vdd}
T {L 1 for gain} 1360 1950 0 0 0.2 0.2 {}
T {lvt loads leave the NMOS pair out of triode at vctrl 1.25 V and 1.71 V} 1360 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 2000 0 0 {name=M48 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 1970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1570 2030 0 1 {name=l196 lab=vbn}
C {lab_pin.sym} 1530 2000 0 0 {name=l197 lab=da2}
C {lab_pin.sym} 1570 2000 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2460 0 0 {name=M49 L=1 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2430 0 1 {name=l199 lab=tn2}
C {lab_pin.sym} 1440 2490 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1400 2460 0 0 {name=l201 lab=icp}
C {lab_pin.sym} 1440 2460 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2000 0 0 {name=M50 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1970 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1920 2030 0 1 {name=l204 lab=tp2}
C {lab_pin.sym} 1880 2000 0 0 {name=l205 lab=pb}
C {lab_pin.sym} 1920 2000 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 2160 0 0 {name=M51 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 2130 0 1 {name=l207 lab=tp2}
C {lab_pin.sym} 1920 2190 0 1 {name=l208 lab=db2}
C {lab_pin.sym} 1880 2160 0 0 {name=l209 lab=rep}
C {lab_pin.sym} 1920 2160 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 2160 0 0 {name=M52 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 2130 0 1 {name=l211 lab=tp2}
C {lab_pin.sym} 2170 2190 0 1 {name=l212 lab=vbn}
C {lab_pin.sym} 2130 2160 0 0 {name=l213 lab=vctrl}
C {lab_pin.sym} 2170 2160 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2460 0 0 {name=M53 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2430 0 1 {name=l215 lab=db2}
C {lab_pin.sym} 1920 2490 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1880 2460 0 0 {name=l217 lab=db2}
C {lab_pin.sym} 1920 2460 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 2460 0 0 {name=M54 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2430 0 1 {name=l219 lab=vbn}
C {lab_pin.sym} 2170 2490 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 2130 2460 0 0 {name=l221 lab=db2}
C {lab_pin.sym} 2170 2460 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 2100 0 0 {name=R1 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2070 0 1 {name=l223 lab=rep}
C {lab_pin.sym} 2500 2130 0 1 {name=l224 lab=rz}
C {lab_pin.sym} 2480 2100 0 0 {name=l225 lab=vss}
T {Rz above 1/gm of the replica sink keeps the Miller zero in the left half plane at code 0} 2560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2300 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2270 0 1 {name=l226 lab=rz}
C {lab_pin.sym} 2500 2330 0 1 {name=l227 lab=vbn}
C {capa.sym} 2800 2330 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 2300 0 1 {name=l228 lab=vbn}
C {lab_pin.sym} 2800 2360 0 1 {name=l229 lab=vss}
T {wire load estimate} 2820 2370 0 0 0.15 0.15 {}
C {capa.sym} 1100 2330 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 2300 0 1 {name=l230 lab=icp}
C {lab_pin.sym} 1100 2360 0 1 {name=l231 lab=vss}
T {wire load estimate} 1120 2370 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=up}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=code0}
C {ipin.sym} -600 0 0 0 {name=p6 lab=code1}
C {ipin.sym} -600 40 0 0 {name=p7 lab=code2}
C {ipin.sym} -600 80 0 0 {name=p8 lab=code3}
C {ipin.sym} -600 120 0 0 {name=p9 lab=code4}
C {ipin.sym} -600 160 0 0 {name=p10 lab=code5}
C {ipin.sym} -600 200 0 0 {name=p11 lab=icp}
C {iopin.sym} -400 -200 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=vss}
