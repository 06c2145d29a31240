v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iedge}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iedge}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {takes iedge, L=1 for matching} 40 -70 0 0 0.2 0.2 {}
T {I driver} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2 L=1 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=tail_i}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=iedge}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=vss}
T {50 uA, sets the ramp} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l9 lab=tri_ib}
C {lab_pin.sym} 240 220 0 0 {name=l10 lab=i}
C {lab_pin.sym} 280 250 0 1 {name=l11 lab=tail_i}
C {lab_pin.sym} 280 220 0 1 {name=l12 lab=vss}
T {steering, hard switched} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l13 lab=tri_i}
C {lab_pin.sym} 500 220 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 540 250 0 1 {name=l15 lab=tail_i}
C {lab_pin.sym} 540 220 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=M5 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l17 lab=tri_i}
C {lab_pin.sym} 760 220 0 0 {name=l18 lab=cm_i}
C {lab_pin.sym} 800 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 800 220 0 1 {name=l20 lab=vdd}
T {half the tail, gate at the common mode} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=M6 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l21 lab=tri_ib}
C {lab_pin.sym} 1020 220 0 0 {name=l22 lab=cm_i}
C {lab_pin.sym} 1060 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 220 0 0 {name=R3
L=55.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 190 0 0 {name=l25 lab=tri_i}
C {lab_pin.sym} 1300 250 0 0 {name=l26 lab=cm_i}
C {lab_pin.sym} 1280 220 0 0 {name=l27 lab=vss}
T {bleed, tau 3.5 periods at 250 MHz} 1330 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 220 0 0 {name=R4
L=55.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 190 0 0 {name=l28 lab=cm_i}
C {lab_pin.sym} 1560 250 0 0 {name=l29 lab=tri_ib}
C {lab_pin.sym} 1540 220 0 0 {name=l30 lab=vss}
T {I load bank} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=tri_i}
C {lab_pin.sym} 0 470 0 0 {name=l32 lab=vss}
T {base, divide 2 octave} 30 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=C4 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l33 lab=tri_i}
C {lab_pin.sym} 260 470 0 0 {name=l34 lab=i_a0}
T {adds for divide 4} 290 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=C5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l35 lab=tri_i}
C {lab_pin.sym} 520 470 0 0 {name=l36 lab=i_b0}
T {adds for divide 8} 550 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l37 lab=i_a0}
C {lab_pin.sym} 760 440 0 0 {name=l38 lab=load_a}
C {lab_pin.sym} 800 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l40 lab=vss}
T {under 50 ps with its cap} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l41 lab=i_b0}
C {lab_pin.sym} 1020 440 0 0 {name=l42 lab=load_b}
C {lab_pin.sym} 1060 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 440 0 0 {name=C6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l45 lab=tri_ib}
C {lab_pin.sym} 1300 470 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 440 0 0 {name=C7 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 410 0 0 {name=l47 lab=tri_ib}
C {lab_pin.sym} 1560 470 0 0 {name=l48 lab=i_a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 440 0 0 {name=C8 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l49 lab=tri_ib}
C {lab_pin.sym} 1820 470 0 0 {name=l50 lab=i_b1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l51 lab=i_a1}
C {lab_pin.sym} 2060 440 0 0 {name=l52 lab=load_a}
C {lab_pin.sym} 2100 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2100 440 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 440 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 410 0 1 {name=l55 lab=i_b1}
C {lab_pin.sym} 2320 440 0 0 {name=l56 lab=load_b}
C {lab_pin.sym} 2360 470 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2360 440 0 1 {name=l58 lab=vss}
C {capa.sym} 2600 440 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 410 0 0 {name=l59 lab=tri_i}
C {lab_pin.sym} 2600 470 0 0 {name=l60 lab=vss}
T {wire load estimate} 2630 370 0 0 0.2 0.2 {}
C {capa.sym} 2860 440 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2860 410 0 0 {name=l61 lab=tri_ib}
C {lab_pin.sym} 2860 470 0 0 {name=l62 lab=vss}
T {wire load estimate} 2890 370 0 0 0.2 0.2 {}
T {Q driver} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M20 L=1 W=4 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=tail_q}
C {lab_pin.sym} -20 660 0 0 {name=l64 lab=iedge}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l66 lab=vss}
T {50 uA, sets the ramp} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l67 lab=tri_qb}
C {lab_pin.sym} 240 660 0 0 {name=l68 lab=q}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=tail_q}
C {lab_pin.sym} 280 660 0 1 {name=l70 lab=vss}
T {steering, hard switched} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l71 lab=tri_q}
C {lab_pin.sym} 500 660 0 0 {name=l72 lab=qb}
C {lab_pin.sym} 540 690 0 1 {name=l73 lab=tail_q}
C {lab_pin.sym} 540 660 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 660 0 0 {name=M23 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l75 lab=tri_q}
C {lab_pin.sym} 760 660 0 0 {name=l76 lab=cm_q}
C {lab_pin.sym} 800 630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 800 660 0 1 {name=l78 lab=vdd}
T {half the tail, gate at the common mode} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=M24 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l79 lab=tri_qb}
C {lab_pin.sym} 1020 660 0 0 {name=l80 lab=cm_q}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 660 0 0 {name=R21
L=55.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 630 0 0 {name=l83 lab=tri_q}
C {lab_pin.sym} 1300 690 0 0 {name=l84 lab=cm_q}
C {lab_pin.sym} 1280 660 0 0 {name=l85 lab=vss}
T {bleed, tau 3.5 periods at 250 MHz} 1330 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 660 0 0 {name=R22
L=55.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 630 0 0 {name=l86 lab=cm_q}
C {lab_pin.sym} 1560 690 0 0 {name=l87 lab=tri_qb}
C {lab_pin.sym} 1540 660 0 0 {name=l88 lab=vss}
T {Q load bank} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C21 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l89 lab=tri_q}
C {lab_pin.sym} 0 910 0 0 {name=l90 lab=vss}
T {base, divide 2 octave} 30 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 880 0 0 {name=C22 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l91 lab=tri_q}
C {lab_pin.sym} 260 910 0 0 {name=l92 lab=q_a0}
T {adds for divide 4} 290 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 880 0 0 {name=C23 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l93 lab=tri_q}
C {lab_pin.sym} 520 910 0 0 {name=l94 lab=q_b0}
T {adds for divide 8} 550 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l95 lab=q_a0}
C {lab_pin.sym} 760 880 0 0 {name=l96 lab=load_a}
C {lab_pin.sym} 800 910 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l98 lab=vss}
T {under 50 ps with its cap} 820 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=M26 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l99 lab=q_b0}
C {lab_pin.sym} 1020 880 0 0 {name=l100 lab=load_b}
C {lab_pin.sym} 1060 910 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 880 0 0 {name=C24 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l103 lab=tri_qb}
C {lab_pin.sym} 1300 910 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 880 0 0 {name=C25 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 850 0 0 {name=l105 lab=tri_qb}
C {lab_pin.sym} 1560 910 0 0 {name=l106 lab=q_a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 880 0 0 {name=C26 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l107 lab=tri_qb}
C {lab_pin.sym} 1820 910 0 0 {name=l108 lab=q_b1}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 850 0 1 {name=l109 lab=q_a1}
C {lab_pin.sym} 2060 880 0 0 {name=l110 lab=load_a}
C {lab_pin.sym} 2100 910 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2100 880 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 880 0 0 {name=M28 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 850 0 1 {name=l113 lab=q_b1}
C {lab_pin.sym} 2320 880 0 0 {name=l114 lab=load_b}
C {lab_pin.sym} 2360 910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2360 880 0 1 {name=l116 lab=vss}
C {capa.sym} 2600 880 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 850 0 0 {name=l117 lab=tri_q}
C {lab_pin.sym} 2600 910 0 0 {name=l118 lab=vss}
T {wire load estimate} 2630 810 0 0 0.2 0.2 {}
C {capa.sym} 2860 880 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2860 850 0 0 {name=l119 lab=tri_qb}
C {lab_pin.sym} 2860 910 0 0 {name=l120 lab=vss}
T {wire load estimate} 2890 810 0 0 0.2 0.2 {}
T {load decode} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=load_ab}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=load0}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l125 lab=load_ab}
C {lab_pin.sym} 240 1100 0 0 {name=l126 lab=load1}
C {lab_pin.sym} 280 1070 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1100 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l129 lab=load_ab}
C {lab_pin.sym} 500 1100 0 0 {name=l130 lab=load0}
C {lab_pin.sym} 540 1130 0 1 {name=l131 lab=load_n}
C {lab_pin.sym} 540 1100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l133 lab=load_n}
C {lab_pin.sym} 760 1100 0 0 {name=l134 lab=load1}
C {lab_pin.sym} 800 1130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=M44 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l137 lab=load_b}
C {lab_pin.sym} 1020 1100 0 0 {name=l138 lab=load_ab}
C {lab_pin.sym} 1060 1070 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l141 lab=load_b}
C {lab_pin.sym} 1280 1100 0 0 {name=l142 lab=load_ab}
C {lab_pin.sym} 1320 1130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 1100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 1 {name=l145 lab=load_a1}
C {lab_pin.sym} 1540 1100 0 0 {name=l146 lab=load1}
C {lab_pin.sym} 1580 1070 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1580 1100 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l149 lab=load_a1}
C {lab_pin.sym} 1800 1100 0 0 {name=l150 lab=load1}
C {lab_pin.sym} 1840 1130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1840 1100 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1100 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 1 {name=l153 lab=load_a}
C {lab_pin.sym} 2060 1100 0 0 {name=l154 lab=load_a1}
C {lab_pin.sym} 2100 1070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2100 1100 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1100 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1070 0 1 {name=l157 lab=load_a}
C {lab_pin.sym} 2320 1100 0 0 {name=l158 lab=load_a1}
C {lab_pin.sym} 2360 1130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2360 1100 0 1 {name=l160 lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=i}
C {ipin.sym} -600 40 0 0 {name=p2 lab=ib}
C {ipin.sym} -600 80 0 0 {name=p3 lab=q}
C {ipin.sym} -600 120 0 0 {name=p4 lab=qb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=load0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=load1}
C {ipin.sym} -600 240 0 0 {name=p7 lab=iedge}
C {opin.sym} -600 280 0 0 {name=p8 lab=tri_i}
C {opin.sym} -600 320 0 0 {name=p9 lab=tri_ib}
C {opin.sym} -600 360 0 0 {name=p10 lab=tri_q}
C {opin.sym} -600 400 0 0 {name=p11 lab=tri_qb}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vss}
