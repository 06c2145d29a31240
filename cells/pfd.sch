v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up flip-flop, D tied high} 0 -120 0 0 0.3 0.3 {}
T {arm latch} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pa_up}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=q_up}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=pa_up}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=arm_up}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 120 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 90 0 1 {name=l9 lab=pa_up}
C {lab_pin.sym} 240 150 0 1 {name=l10 lab=arm_up}
C {lab_pin.sym} 200 120 0 0 {name=l11 lab=armb_up}
C {lab_pin.sym} 240 120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=arm_up}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=na_up}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=na_up}
C {lab_pin.sym} 20 410 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 380 0 0 {name=l19 lab=armb_up}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 260 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l21 lab=arm_up}
C {lab_pin.sym} 240 290 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 200 260 0 0 {name=l23 lab=q_up}
C {lab_pin.sym} 240 260 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l26 lab=armb_up}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=arm_up}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l29 lab=armb_up}
C {lab_pin.sym} 520 150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 480 120 0 0 {name=l31 lab=arm_up}
C {lab_pin.sym} 520 120 0 1 {name=l32 lab=vss}
T {set latch} 800 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=ps_up}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=q_up}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l37 lab=ps_up}
C {lab_pin.sym} 820 150 0 1 {name=l38 lab=qb_up}
C {lab_pin.sym} 780 120 0 0 {name=l39 lab=ref}
C {lab_pin.sym} 820 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 120 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 90 0 1 {name=l41 lab=ps_up}
C {lab_pin.sym} 1040 150 0 1 {name=l42 lab=qb_up}
C {lab_pin.sym} 1000 120 0 0 {name=l43 lab=arm_up}
C {lab_pin.sym} 1040 120 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l45 lab=qb_up}
C {lab_pin.sym} 820 290 0 1 {name=l46 lab=ns_up}
C {lab_pin.sym} 780 260 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 820 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l49 lab=ns_up}
C {lab_pin.sym} 820 410 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 780 380 0 0 {name=l51 lab=arm_up}
C {lab_pin.sym} 820 380 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l53 lab=qb_up}
C {lab_pin.sym} 1040 290 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l55 lab=q_up}
C {lab_pin.sym} 1040 260 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l58 lab=pq_up}
C {lab_pin.sym} 1280 0 0 0 {name=l59 lab=clr}
C {lab_pin.sym} 1320 0 0 1 {name=l60 lab=vdd}
T {wide NOR keeps the reset loop short} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l61 lab=pq_up}
C {lab_pin.sym} 1320 150 0 1 {name=l62 lab=q_up}
C {lab_pin.sym} 1280 120 0 0 {name=l63 lab=qb_up}
C {lab_pin.sym} 1320 120 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l65 lab=q_up}
C {lab_pin.sym} 1320 290 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l67 lab=clr}
C {lab_pin.sym} 1320 260 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l69 lab=q_up}
C {lab_pin.sym} 1540 290 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1500 260 0 0 {name=l71 lab=qb_up}
C {lab_pin.sym} 1540 260 0 1 {name=l72 lab=vss}
T {matched true and complement drivers} 1800 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l74 lab=qn_up}
C {lab_pin.sym} 1780 0 0 0 {name=l75 lab=q_up}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l77 lab=qn_up}
C {lab_pin.sym} 1820 150 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1780 120 0 0 {name=l79 lab=q_up}
C {lab_pin.sym} 1820 120 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=M21 L=0.15 W=0.85 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2070 30 0 1 {name=l82 lab=up}
C {lab_pin.sym} 2030 0 0 0 {name=l83 lab=qn_up}
C {lab_pin.sym} 2070 0 0 1 {name=l84 lab=vdd}
T {small drivers, slower switch edges inject less charge} 2110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 120 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 90 0 1 {name=l85 lab=up}
C {lab_pin.sym} 2070 150 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2030 120 0 0 {name=l87 lab=qn_up}
C {lab_pin.sym} 2070 120 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=qt_up}
C {lab_pin.sym} 1820 430 0 1 {name=l90 lab=q_up}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 400 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 370 0 1 {name=l93 lab=q_up}
C {lab_pin.sym} 2070 430 0 1 {name=l94 lab=qt_up}
C {lab_pin.sym} 2030 400 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2070 400 0 1 {name=l96 lab=vdd}
T {pass gate stands in for one inverter delay} 1800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=M25 L=0.15 W=0.85 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2320 430 0 1 {name=l98 lab=upb}
C {lab_pin.sym} 2280 400 0 0 {name=l99 lab=qt_up}
C {lab_pin.sym} 2320 400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l101 lab=upb}
C {lab_pin.sym} 2320 550 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2280 520 0 0 {name=l103 lab=qt_up}
C {lab_pin.sym} 2320 520 0 1 {name=l104 lab=vss}
C {capa.sym} 2600 30 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 0 0 1 {name=l105 lab=up}
C {lab_pin.sym} 2600 60 0 1 {name=l106 lab=vss}
T {wire load estimate} 2620 70 0 0 0.15 0.15 {}
C {capa.sym} 2600 430 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 400 0 1 {name=l107 lab=upb}
C {lab_pin.sym} 2600 460 0 1 {name=l108 lab=vss}
T {wire load estimate} 2620 470 0 0 0.15 0.15 {}
T {dn flip-flop, D tied high} 0 780 0 0 0.3 0.3 {}
T {arm latch} 0 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l110 lab=pa_dn}
C {lab_pin.sym} -20 900 0 0 {name=l111 lab=q_dn}
C {lab_pin.sym} 20 900 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l113 lab=pa_dn}
C {lab_pin.sym} 20 1050 0 1 {name=l114 lab=arm_dn}
C {lab_pin.sym} -20 1020 0 0 {name=l115 lab=fb}
C {lab_pin.sym} 20 1020 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1020 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 990 0 1 {name=l117 lab=pa_dn}
C {lab_pin.sym} 240 1050 0 1 {name=l118 lab=arm_dn}
C {lab_pin.sym} 200 1020 0 0 {name=l119 lab=armb_dn}
C {lab_pin.sym} 240 1020 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=arm_dn}
C {lab_pin.sym} 20 1190 0 1 {name=l122 lab=na_dn}
C {lab_pin.sym} -20 1160 0 0 {name=l123 lab=fb}
C {lab_pin.sym} 20 1160 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l125 lab=na_dn}
C {lab_pin.sym} 20 1310 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -20 1280 0 0 {name=l127 lab=armb_dn}
C {lab_pin.sym} 20 1280 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1160 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1130 0 1 {name=l129 lab=arm_dn}
C {lab_pin.sym} 240 1190 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 200 1160 0 0 {name=l131 lab=q_dn}
C {lab_pin.sym} 240 1160 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l134 lab=armb_dn}
C {lab_pin.sym} 480 900 0 0 {name=l135 lab=arm_dn}
C {lab_pin.sym} 520 900 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 990 0 1 {name=l137 lab=armb_dn}
C {lab_pin.sym} 520 1050 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 480 1020 0 0 {name=l139 lab=arm_dn}
C {lab_pin.sym} 520 1020 0 1 {name=l140 lab=vss}
T {set latch} 800 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l142 lab=ps_dn}
C {lab_pin.sym} 780 900 0 0 {name=l143 lab=q_dn}
C {lab_pin.sym} 820 900 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1020 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l145 lab=ps_dn}
C {lab_pin.sym} 820 1050 0 1 {name=l146 lab=qb_dn}
C {lab_pin.sym} 780 1020 0 0 {name=l147 lab=fb}
C {lab_pin.sym} 820 1020 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1020 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 990 0 1 {name=l149 lab=ps_dn}
C {lab_pin.sym} 1040 1050 0 1 {name=l150 lab=qb_dn}
C {lab_pin.sym} 1000 1020 0 0 {name=l151 lab=arm_dn}
C {lab_pin.sym} 1040 1020 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1160 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l153 lab=qb_dn}
C {lab_pin.sym} 820 1190 0 1 {name=l154 lab=ns_dn}
C {lab_pin.sym} 780 1160 0 0 {name=l155 lab=fb}
C {lab_pin.sym} 820 1160 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l157 lab=ns_dn}
C {lab_pin.sym} 820 1310 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 780 1280 0 0 {name=l159 lab=arm_dn}
C {lab_pin.sym} 820 1280 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1160 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 1 {name=l161 lab=qb_dn}
C {lab_pin.sym} 1040 1190 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1000 1160 0 0 {name=l163 lab=q_dn}
C {lab_pin.sym} 1040 1160 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M41 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1320 930 0 1 {name=l166 lab=pq_dn}
C {lab_pin.sym} 1280 900 0 0 {name=l167 lab=clr}
C {lab_pin.sym} 1320 900 0 1 {name=l168 lab=vdd}
T {wide NOR keeps the reset loop short} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1020 0 0 {name=M42 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 990 0 1 {name=l169 lab=pq_dn}
C {lab_pin.sym} 1320 1050 0 1 {name=l170 lab=q_dn}
C {lab_pin.sym} 1280 1020 0 0 {name=l171 lab=qb_dn}
C {lab_pin.sym} 1320 1020 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1160 0 0 {name=M43 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l173 lab=q_dn}
C {lab_pin.sym} 1320 1190 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1280 1160 0 0 {name=l175 lab=clr}
C {lab_pin.sym} 1320 1160 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1160 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1130 0 1 {name=l177 lab=q_dn}
C {lab_pin.sym} 1540 1190 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1500 1160 0 0 {name=l179 lab=qb_dn}
C {lab_pin.sym} 1540 1160 0 1 {name=l180 lab=vss}
T {matched true and complement drivers} 1800 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1820 930 0 1 {name=l182 lab=qn_dn}
C {lab_pin.sym} 1780 900 0 0 {name=l183 lab=q_dn}
C {lab_pin.sym} 1820 900 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l185 lab=qn_dn}
C {lab_pin.sym} 1820 1050 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1780 1020 0 0 {name=l187 lab=q_dn}
C {lab_pin.sym} 1820 1020 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 900 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 870 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2070 930 0 1 {name=l190 lab=dn}
C {lab_pin.sym} 2030 900 0 0 {name=l191 lab=qn_dn}
C {lab_pin.sym} 2070 900 0 1 {name=l192 lab=vdd}
T {NMOS 0.62 and up PMOS 0.85 match the PMOS and NMOS switch loads} 2110 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1020 0 0 {name=M48 L=0.15 W=0.62 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 990 0 1 {name=l193 lab=dn}
C {lab_pin.sym} 2070 1050 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2030 1020 0 0 {name=l195 lab=qn_dn}
C {lab_pin.sym} 2070 1020 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l197 lab=qt_dn}
C {lab_pin.sym} 1820 1330 0 1 {name=l198 lab=q_dn}
C {lab_pin.sym} 1780 1300 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 1300 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1270 0 1 {name=l201 lab=q_dn}
C {lab_pin.sym} 2070 1330 0 1 {name=l202 lab=qt_dn}
C {lab_pin.sym} 2030 1300 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2070 1300 0 1 {name=l204 lab=vdd}
T {pass gate stands in for one inverter delay} 1800 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1300 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2320 1330 0 1 {name=l206 lab=dnb}
C {lab_pin.sym} 2280 1300 0 0 {name=l207 lab=qt_dn}
C {lab_pin.sym} 2320 1300 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1420 0 0 {name=M52 L=0.15 W=0.62 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1390 0 1 {name=l209 lab=dnb}
C {lab_pin.sym} 2320 1450 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2280 1420 0 0 {name=l211 lab=qt_dn}
C {lab_pin.sym} 2320 1420 0 1 {name=l212 lab=vss}
C {capa.sym} 2600 930 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 900 0 1 {name=l213 lab=dn}
C {lab_pin.sym} 2600 960 0 1 {name=l214 lab=vss}
T {wire load estimate} 2620 970 0 0 0.15 0.15 {}
C {capa.sym} 2600 1330 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 1300 0 1 {name=l215 lab=dnb}
C {lab_pin.sym} 2600 1360 0 1 {name=l216 lab=vss}
T {wire load estimate} 2620 1370 0 0 0.15 0.15 {}
T {reset with RC delay} 0 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=l218 lab=rn}
C {lab_pin.sym} -20 1900 0 0 {name=l219 lab=q_up}
C {lab_pin.sym} 20 1900 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1900 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 240 1930 0 1 {name=l222 lab=rn}
C {lab_pin.sym} 200 1900 0 0 {name=l223 lab=q_dn}
C {lab_pin.sym} 240 1900 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l225 lab=rn}
C {lab_pin.sym} 20 2070 0 1 {name=l226 lab=nr}
C {lab_pin.sym} -20 2040 0 0 {name=l227 lab=q_up}
C {lab_pin.sym} 20 2040 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l229 lab=nr}
C {lab_pin.sym} 20 2190 0 1 {name=l230 lab=vss}
C {lab_pin.sym} -20 2160 0 0 {name=l231 lab=q_dn}
C {lab_pin.sym} 20 2160 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1960 0 0 {name=R1 L=1.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1930 0 1 {name=l233 lab=rn}
C {lab_pin.sym} 500 1990 0 1 {name=l234 lab=rc}
C {lab_pin.sym} 480 1960 0 0 {name=l235 lab=vss}
T {R and C lengthen the reset loop to about 213 ps at tt, centred between the slowest (ss, 125 C) and fastest (ff, -40 C) corners} 560 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1960 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1930 0 1 {name=l236 lab=rc}
C {lab_pin.sym} 800 1990 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1900 0 0 {name=M57 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1870 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1120 1930 0 1 {name=l239 lab=clr}
C {lab_pin.sym} 1080 1900 0 0 {name=l240 lab=rc}
C {lab_pin.sym} 1120 1900 0 1 {name=l241 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2020 0 0 {name=M58 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1990 0 1 {name=l242 lab=clr}
C {lab_pin.sym} 1120 2050 0 1 {name=l243 lab=nclr}
C {lab_pin.sym} 1080 2020 0 0 {name=l244 lab=rc}
C {lab_pin.sym} 1120 2020 0 1 {name=l245 lab=vss}
C {capa.sym} 1400 1930 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1900 0 1 {name=l246 lab=clr}
C {lab_pin.sym} 1400 1960 0 1 {name=l247 lab=vss}
T {wire load estimate} 1420 1970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2140 0 0 {name=M60 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2110 0 1 {name=l300 lab=nclr}
C {lab_pin.sym} 1120 2170 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1080 2140 0 0 {name=l302 lab=rstb}
C {lab_pin.sym} 1120 2140 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1900 0 0 {name=M59 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 1720 1930 0 1 {name=l305 lab=clr}
C {lab_pin.sym} 1680 1900 0 0 {name=l306 lab=rstb}
C {lab_pin.sym} 1720 1900 0 1 {name=l307 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 2020 1930 0 1 {name=l309 lab=rstb}
C {lab_pin.sym} 1980 1900 0 0 {name=l310 lab=rst}
C {lab_pin.sym} 2020 1900 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2020 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1990 0 1 {name=l312 lab=rstb}
C {lab_pin.sym} 2020 2050 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1980 2020 0 0 {name=l314 lab=rst}
C {lab_pin.sym} 2020 2020 0 1 {name=l315 lab=vss}
T {the sequencer's rst joins the delayed reset in a NAND; its NMOS pair is twice the old inverter's, so the release keeps its speed} 1100 2220 0 0 0.2 0.2 {}
T {rst inverter} 1960 1820 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -120 0 0 {name=p9 lab=rst}
C {opin.sym} -200 -200 0 0 {name=p3 lab=up}
C {opin.sym} -200 -160 0 0 {name=p4 lab=upb}
C {opin.sym} -200 -120 0 0 {name=p5 lab=dn}
C {opin.sym} -200 -80 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
