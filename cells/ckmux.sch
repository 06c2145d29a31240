v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select decode} -20 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sel1_b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=sel1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {min size, static} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=sel1_b}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=sel1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sel0_b}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=sel0}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=sel0_b}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=sel0}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=pick_b_b}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=sel1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=pick_b_b}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=sel0_b}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=pick_b_b}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=pick_b_n}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=sel1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=pick_b_n}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=sel0_b}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=pick_b}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l35 lab=pick_b_b}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 270 0 1 {name=l38 lab=pick_b}
C {lab_pin.sym} 280 240 0 0 {name=l39 lab=pick_b_b}
C {lab_pin.sym} 320 240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 270 0 1 {name=l42 lab=pick_c_b}
C {lab_pin.sym} 580 240 0 0 {name=l43 lab=sel1}
C {lab_pin.sym} 620 240 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 270 0 1 {name=l46 lab=pick_c_b}
C {lab_pin.sym} 880 240 0 0 {name=l47 lab=sel0}
C {lab_pin.sym} 920 240 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=pick_c_b}
C {lab_pin.sym} 1220 270 0 1 {name=l50 lab=pick_c_n}
C {lab_pin.sym} 1180 240 0 0 {name=l51 lab=sel1}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l53 lab=pick_c_n}
C {lab_pin.sym} 1520 270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1480 240 0 0 {name=l55 lab=sel0}
C {lab_pin.sym} 1520 240 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l57 lab=pick_c}
C {lab_pin.sym} 1820 270 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1780 240 0 0 {name=l59 lab=pick_c_b}
C {lab_pin.sym} 1820 240 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2120 270 0 1 {name=l62 lab=pick_c}
C {lab_pin.sym} 2080 240 0 0 {name=l63 lab=pick_c_b}
C {lab_pin.sym} 2120 240 0 1 {name=l64 lab=vdd}
T {true rail} -20 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l65 lab=out_inv}
C {lab_pin.sym} 20 510 0 1 {name=l66 lab=out_inv_n16}
C {lab_pin.sym} -20 480 0 0 {name=l67 lab=sel1_b}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=vss}
T {same branch for every input, wide for matching} 50 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l69 lab=out_inv_n16}
C {lab_pin.sym} 320 510 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l71 lab=a}
C {lab_pin.sym} 320 480 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M19 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l73 lab=out_inv_p16}
C {lab_pin.sym} 620 510 0 1 {name=l74 lab=out_inv}
C {lab_pin.sym} 580 480 0 0 {name=l75 lab=sel1}
C {lab_pin.sym} 620 480 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=M20 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 920 510 0 1 {name=l78 lab=out_inv_p16}
C {lab_pin.sym} 880 480 0 0 {name=l79 lab=a}
C {lab_pin.sym} 920 480 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l81 lab=out_inv}
C {lab_pin.sym} 1220 510 0 1 {name=l82 lab=out_inv_n20}
C {lab_pin.sym} 1180 480 0 0 {name=l83 lab=pick_b}
C {lab_pin.sym} 1220 480 0 1 {name=l84 lab=vss}
T {same branch for every input, wide for matching} 1250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l85 lab=out_inv_n20}
C {lab_pin.sym} 1520 510 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1480 480 0 0 {name=l87 lab=b}
C {lab_pin.sym} 1520 480 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M23 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l89 lab=out_inv_p20}
C {lab_pin.sym} 1820 510 0 1 {name=l90 lab=out_inv}
C {lab_pin.sym} 1780 480 0 0 {name=l91 lab=pick_b_b}
C {lab_pin.sym} 1820 480 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M24 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2120 510 0 1 {name=l94 lab=out_inv_p20}
C {lab_pin.sym} 2080 480 0 0 {name=l95 lab=b}
C {lab_pin.sym} 2120 480 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l97 lab=out_inv}
C {lab_pin.sym} 20 750 0 1 {name=l98 lab=out_inv_n24}
C {lab_pin.sym} -20 720 0 0 {name=l99 lab=pick_c}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=vss}
T {same branch for every input, wide for matching} 50 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l101 lab=out_inv_n24}
C {lab_pin.sym} 320 750 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 280 720 0 0 {name=l103 lab=c}
C {lab_pin.sym} 320 720 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=M27 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l105 lab=out_inv_p24}
C {lab_pin.sym} 620 750 0 1 {name=l106 lab=out_inv}
C {lab_pin.sym} 580 720 0 0 {name=l107 lab=pick_c_b}
C {lab_pin.sym} 620 720 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=M28 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l110 lab=out_inv_p24}
C {lab_pin.sym} 880 720 0 0 {name=l111 lab=c}
C {lab_pin.sym} 920 720 0 1 {name=l112 lab=vdd}
T {complement rail} 1180 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M29 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l113 lab=outb_inv}
C {lab_pin.sym} 1220 750 0 1 {name=l114 lab=outb_inv_n28}
C {lab_pin.sym} 1180 720 0 0 {name=l115 lab=sel1_b}
C {lab_pin.sym} 1220 720 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=M30 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l117 lab=outb_inv_n28}
C {lab_pin.sym} 1520 750 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1480 720 0 0 {name=l119 lab=ab}
C {lab_pin.sym} 1520 720 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M31 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l121 lab=outb_inv_p28}
C {lab_pin.sym} 1820 750 0 1 {name=l122 lab=outb_inv}
C {lab_pin.sym} 1780 720 0 0 {name=l123 lab=sel1}
C {lab_pin.sym} 1820 720 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=M32 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2120 750 0 1 {name=l126 lab=outb_inv_p28}
C {lab_pin.sym} 2080 720 0 0 {name=l127 lab=ab}
C {lab_pin.sym} 2120 720 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M33 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 lab=outb_inv}
C {lab_pin.sym} 20 990 0 1 {name=l130 lab=outb_inv_n32}
C {lab_pin.sym} -20 960 0 0 {name=l131 lab=pick_b}
C {lab_pin.sym} 20 960 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M34 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l133 lab=outb_inv_n32}
C {lab_pin.sym} 320 990 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 280 960 0 0 {name=l135 lab=bb}
C {lab_pin.sym} 320 960 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=M35 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l137 lab=outb_inv_p32}
C {lab_pin.sym} 620 990 0 1 {name=l138 lab=outb_inv}
C {lab_pin.sym} 580 960 0 0 {name=l139 lab=pick_b_b}
C {lab_pin.sym} 620 960 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 920 990 0 1 {name=l142 lab=outb_inv_p32}
C {lab_pin.sym} 880 960 0 0 {name=l143 lab=bb}
C {lab_pin.sym} 920 960 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l145 lab=outb_inv}
C {lab_pin.sym} 1220 990 0 1 {name=l146 lab=outb_inv_n36}
C {lab_pin.sym} 1180 960 0 0 {name=l147 lab=pick_c}
C {lab_pin.sym} 1220 960 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l149 lab=outb_inv_n36}
C {lab_pin.sym} 1520 990 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1480 960 0 0 {name=l151 lab=cb}
C {lab_pin.sym} 1520 960 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=M39 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l153 lab=outb_inv_p36}
C {lab_pin.sym} 1820 990 0 1 {name=l154 lab=outb_inv}
C {lab_pin.sym} 1780 960 0 0 {name=l155 lab=pick_c_b}
C {lab_pin.sym} 1820 960 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=M40 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2120 990 0 1 {name=l158 lab=outb_inv_p36}
C {lab_pin.sym} 2080 960 0 0 {name=l159 lab=cb}
C {lab_pin.sym} 2120 960 0 1 {name=l160 lab=vdd}
T {output drivers} -20 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M41 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l161 lab=out}
C {lab_pin.sym} 20 1230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l163 lab=out_inv}
C {lab_pin.sym} 20 1200 0 1 {name=l164 lab=vss}
T {drives iqdiv clock, about 25 fF} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M42 L=0.15 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 320 1230 0 1 {name=l166 lab=out}
C {lab_pin.sym} 280 1200 0 0 {name=l167 lab=out_inv}
C {lab_pin.sym} 320 1200 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M43 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l169 lab=outb}
C {lab_pin.sym} 620 1230 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l171 lab=outb_inv}
C {lab_pin.sym} 620 1200 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M44 L=0.15 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l174 lab=outb}
C {lab_pin.sym} 880 1200 0 0 {name=l175 lab=outb_inv}
C {lab_pin.sym} 920 1200 0 1 {name=l176 lab=vdd}
C {capa.sym} 1200 1200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1200 1170 0 1 {name=l177 lab=out}
C {lab_pin.sym} 1200 1230 0 1 {name=l178 lab=vss}
T {wire load estimate} 1220 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1500 1170 0 1 {name=l179 lab=outb}
C {lab_pin.sym} 1500 1230 0 1 {name=l180 lab=vss}
T {wire load estimate} 1520 1190 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ab}
C {ipin.sym} -400 80 0 0 {name=p3 lab=b}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel1}
C {opin.sym} -400 320 0 0 {name=p9 lab=out}
C {opin.sym} -400 360 0 0 {name=p10 lab=outb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
