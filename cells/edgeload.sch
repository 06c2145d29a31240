v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -120 0 0 0.3 0.3 {}
T {takes iedge, L=1 for matching} 40 -70 0 0 0.2 0.2 {}
T {The pin only feeds two mirrors. The tails and followers hang on pbias and nbias,
whose diodes at four units recover in about 2 ns from the kicks of the switching tails.} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iedge}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iedge}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {40 uA into the PMOS follower bias} 300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=iedge}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M60 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l370 lab=pbias}
C {lab_pin.sym} 800 30 0 1 {name=l371 lab=nbias}
C {lab_pin.sym} 800 0 0 1 {name=l372 lab=vdd}
T {tail and follower reference at four units} 1080 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M61 L=1 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l373 lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l374 lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l376 lab=vss}
T {I driver} 0 100 0 0 0.3 0.3 {}
T {70 uA, sets the edge swing} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 L=1 W=4 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=tail_i}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vss}
T {steering, hard switched} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=a1_ib}
C {lab_pin.sym} 240 220 0 0 {name=l18 lab=i}
C {lab_pin.sym} 280 250 0 1 {name=l19 lab=tail_i}
C {lab_pin.sym} 280 220 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l21 lab=a1_i}
C {lab_pin.sym} 500 220 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 540 250 0 1 {name=l23 lab=tail_i}
C {lab_pin.sym} 540 220 0 1 {name=l24 lab=vss}
T {i poles} 0 320 0 0 0.3 0.3 {}
T {first pole, integrates the square} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 440 0 0 {name=R1
L=17.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 410 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 0 470 0 0 {name=l26 lab=a1_i}
C {lab_pin.sym} -20 440 0 0 {name=l27 lab=vss}
T {divide by 2} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 440 0 0 {name=C1 model=cap_mim_m3_1 W=4.58 L=4.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l28 lab=a1_i}
C {lab_pin.sym} 260 470 0 0 {name=l29 lab=vss}
T {added at divide by 4} 560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=C2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l30 lab=a1_i}
C {lab_pin.sym} 520 470 0 0 {name=l31 lab=s1a_i}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l32 lab=s1a_i}
C {lab_pin.sym} 760 440 0 0 {name=l33 lab=load_a}
C {lab_pin.sym} 800 470 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l35 lab=vss}
T {added at divide by 8} 1080 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=C3 model=cap_mim_m3_1 W=7.35 L=7.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l36 lab=a1_i}
C {lab_pin.sym} 1040 470 0 0 {name=l37 lab=s1b_i}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l38 lab=s1b_i}
C {lab_pin.sym} 1280 440 0 0 {name=l39 lab=load_b}
C {lab_pin.sym} 1320 470 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l41 lab=vss}
T {follower, isolates the poles} 1600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 440 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l43 lab=a1_i}
C {lab_pin.sym} 1580 470 0 1 {name=l44 lab=f1_i}
C {lab_pin.sym} 1580 440 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M10 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l46 lab=f1_i}
C {lab_pin.sym} 1800 440 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1840 470 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l49 lab=vss}
T {second pole} 2120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 440 0 0 {name=R2
L=38.77
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 410 0 0 {name=l50 lab=f1_i}
C {lab_pin.sym} 2080 470 0 0 {name=l51 lab=a2_i}
C {lab_pin.sym} 2060 440 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 440 0 0 {name=C4 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 410 0 0 {name=l53 lab=a2_i}
C {lab_pin.sym} 2340 470 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C5 model=cap_mim_m3_1 W=2.92 L=2.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l55 lab=a2_i}
C {lab_pin.sym} 0 690 0 0 {name=l56 lab=s2a_i}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l57 lab=s2a_i}
C {lab_pin.sym} 240 660 0 0 {name=l58 lab=load_a}
C {lab_pin.sym} 280 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 660 0 0 {name=C6 model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l61 lab=a2_i}
C {lab_pin.sym} 520 690 0 0 {name=l62 lab=s2b_i}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l63 lab=s2b_i}
C {lab_pin.sym} 760 660 0 0 {name=l64 lab=load_b}
C {lab_pin.sym} 800 690 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l66 lab=vss}
T {PMOS follower in its own well brings the level back up} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l67 lab=f2_i}
C {lab_pin.sym} 1020 660 0 0 {name=l68 lab=a2_i}
C {lab_pin.sym} 1060 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l70 lab=f2_i}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=M14 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 1320 690 0 1 {name=l73 lab=f2_i}
C {lab_pin.sym} 1320 660 0 1 {name=l74 lab=vdd}
T {third pole, with the interpolator input} 1600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 660 0 0 {name=R3
L=5.82
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 630 0 0 {name=l75 lab=f2_i}
C {lab_pin.sym} 1560 690 0 0 {name=l76 lab=tri_i}
C {lab_pin.sym} 1540 660 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 660 0 0 {name=C7 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l78 lab=tri_i}
C {lab_pin.sym} 1820 690 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 660 0 0 {name=C8 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 630 0 0 {name=l80 lab=tri_i}
C {lab_pin.sym} 2080 690 0 0 {name=l81 lab=s3a_i}
C {sky130_fd_pr/nfet_01v8.sym} 2340 660 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 630 0 1 {name=l82 lab=s3a_i}
C {lab_pin.sym} 2320 660 0 0 {name=l83 lab=load_a}
C {lab_pin.sym} 2360 690 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2360 660 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C9 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l86 lab=tri_i}
C {lab_pin.sym} 0 910 0 0 {name=l87 lab=s3b_i}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l88 lab=s3b_i}
C {lab_pin.sym} 240 880 0 0 {name=l89 lab=load_b}
C {lab_pin.sym} 280 910 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l91 lab=vss}
T {wire load estimate} 560 810 0 0 0.2 0.2 {}
C {capa.sym} 520 880 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 850 0 0 {name=l92 lab=a1_i}
C {lab_pin.sym} 520 910 0 0 {name=l93 lab=vss}
T {wire load estimate} 820 810 0 0 0.2 0.2 {}
C {capa.sym} 780 880 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 780 850 0 0 {name=l94 lab=a2_i}
C {lab_pin.sym} 780 910 0 0 {name=l95 lab=vss}
T {wire load estimate} 1080 810 0 0 0.2 0.2 {}
C {capa.sym} 1040 880 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 850 0 0 {name=l96 lab=tri_i}
C {lab_pin.sym} 1040 910 0 0 {name=l97 lab=vss}
T {ib poles} 0 980 0 0 0.3 0.3 {}
T {first pole, integrates the square} 40 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=R4
L=17.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=l99 lab=a1_ib}
C {lab_pin.sym} -20 1100 0 0 {name=l100 lab=vss}
T {divide by 2} 300 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=C10 model=cap_mim_m3_1 W=4.58 L=4.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l101 lab=a1_ib}
C {lab_pin.sym} 260 1130 0 0 {name=l102 lab=vss}
T {added at divide by 4} 560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=C11 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l103 lab=a1_ib}
C {lab_pin.sym} 520 1130 0 0 {name=l104 lab=s1a_ib}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l105 lab=s1a_ib}
C {lab_pin.sym} 760 1100 0 0 {name=l106 lab=load_a}
C {lab_pin.sym} 800 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l108 lab=vss}
T {added at divide by 8} 1080 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1100 0 0 {name=C12 model=cap_mim_m3_1 W=7.35 L=7.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=l109 lab=a1_ib}
C {lab_pin.sym} 1040 1130 0 0 {name=l110 lab=s1b_ib}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l111 lab=s1b_ib}
C {lab_pin.sym} 1280 1100 0 0 {name=l112 lab=load_b}
C {lab_pin.sym} 1320 1130 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1320 1100 0 1 {name=l114 lab=vss}
T {follower, isolates the poles} 1600 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1100 0 0 {name=M19 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1540 1100 0 0 {name=l116 lab=a1_ib}
C {lab_pin.sym} 1580 1130 0 1 {name=l117 lab=f1_ib}
C {lab_pin.sym} 1580 1100 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=M20 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l119 lab=f1_ib}
C {lab_pin.sym} 1800 1100 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 1840 1130 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1840 1100 0 1 {name=l122 lab=vss}
T {second pole} 2120 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1100 0 0 {name=R5
L=38.77
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 1070 0 0 {name=l123 lab=f1_ib}
C {lab_pin.sym} 2080 1130 0 0 {name=l124 lab=a2_ib}
C {lab_pin.sym} 2060 1100 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1100 0 0 {name=C13 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 1070 0 0 {name=l126 lab=a2_ib}
C {lab_pin.sym} 2340 1130 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C14 model=cap_mim_m3_1 W=2.92 L=2.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l128 lab=a2_ib}
C {lab_pin.sym} 0 1350 0 0 {name=l129 lab=s2a_ib}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l130 lab=s2a_ib}
C {lab_pin.sym} 240 1320 0 0 {name=l131 lab=load_a}
C {lab_pin.sym} 280 1350 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 280 1320 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1320 0 0 {name=C15 model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l134 lab=a2_ib}
C {lab_pin.sym} 520 1350 0 0 {name=l135 lab=s2b_ib}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l136 lab=s2b_ib}
C {lab_pin.sym} 760 1320 0 0 {name=l137 lab=load_b}
C {lab_pin.sym} 800 1350 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l139 lab=vss}
T {PMOS follower in its own well brings the level back up} 1080 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1320 0 0 {name=M23 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l140 lab=f2_ib}
C {lab_pin.sym} 1020 1320 0 0 {name=l141 lab=a2_ib}
C {lab_pin.sym} 1060 1350 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1060 1320 0 1 {name=l143 lab=f2_ib}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=M24 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1280 1320 0 0 {name=l145 lab=pbias}
C {lab_pin.sym} 1320 1350 0 1 {name=l146 lab=f2_ib}
C {lab_pin.sym} 1320 1320 0 1 {name=l147 lab=vdd}
T {third pole, with the interpolator input} 1600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1320 0 0 {name=R6
L=5.82
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 1290 0 0 {name=l148 lab=f2_ib}
C {lab_pin.sym} 1560 1350 0 0 {name=l149 lab=tri_ib}
C {lab_pin.sym} 1540 1320 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1320 0 0 {name=C16 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l151 lab=tri_ib}
C {lab_pin.sym} 1820 1350 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1320 0 0 {name=C17 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1290 0 0 {name=l153 lab=tri_ib}
C {lab_pin.sym} 2080 1350 0 0 {name=l154 lab=s3a_ib}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1320 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1290 0 1 {name=l155 lab=s3a_ib}
C {lab_pin.sym} 2320 1320 0 0 {name=l156 lab=load_a}
C {lab_pin.sym} 2360 1350 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2360 1320 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=C18 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l159 lab=tri_ib}
C {lab_pin.sym} 0 1570 0 0 {name=l160 lab=s3b_ib}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l161 lab=s3b_ib}
C {lab_pin.sym} 240 1540 0 0 {name=l162 lab=load_b}
C {lab_pin.sym} 280 1570 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 280 1540 0 1 {name=l164 lab=vss}
T {wire load estimate} 560 1470 0 0 0.2 0.2 {}
C {capa.sym} 520 1540 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 1510 0 0 {name=l165 lab=a1_ib}
C {lab_pin.sym} 520 1570 0 0 {name=l166 lab=vss}
T {wire load estimate} 820 1470 0 0 0.2 0.2 {}
C {capa.sym} 780 1540 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 780 1510 0 0 {name=l167 lab=a2_ib}
C {lab_pin.sym} 780 1570 0 0 {name=l168 lab=vss}
T {wire load estimate} 1080 1470 0 0 0.2 0.2 {}
C {capa.sym} 1040 1540 0 0 {name=Cw6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 1510 0 0 {name=l169 lab=tri_ib}
C {lab_pin.sym} 1040 1570 0 0 {name=l170 lab=vss}
T {Q driver} 0 1640 0 0 0.3 0.3 {}
T {70 uA, sets the edge swing} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M27 L=1 W=4 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l171 lab=tail_q}
C {lab_pin.sym} -20 1760 0 0 {name=l172 lab=nbias}
C {lab_pin.sym} 20 1790 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l174 lab=vss}
T {steering, hard switched} 300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l175 lab=a1_qb}
C {lab_pin.sym} 240 1760 0 0 {name=l176 lab=q}
C {lab_pin.sym} 280 1790 0 1 {name=l177 lab=tail_q}
C {lab_pin.sym} 280 1760 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l179 lab=a1_q}
C {lab_pin.sym} 500 1760 0 0 {name=l180 lab=qb}
C {lab_pin.sym} 540 1790 0 1 {name=l181 lab=tail_q}
C {lab_pin.sym} 540 1760 0 1 {name=l182 lab=vss}
T {q poles} 0 1860 0 0 0.3 0.3 {}
T {first pole, integrates the square} 40 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1980 0 0 {name=R7
L=17.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1950 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 0 2010 0 0 {name=l184 lab=a1_q}
C {lab_pin.sym} -20 1980 0 0 {name=l185 lab=vss}
T {divide by 2} 300 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1980 0 0 {name=C19 model=cap_mim_m3_1 W=4.58 L=4.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l186 lab=a1_q}
C {lab_pin.sym} 260 2010 0 0 {name=l187 lab=vss}
T {added at divide by 4} 560 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1980 0 0 {name=C20 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1950 0 0 {name=l188 lab=a1_q}
C {lab_pin.sym} 520 2010 0 0 {name=l189 lab=s1a_q}
C {sky130_fd_pr/nfet_01v8.sym} 780 1980 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l190 lab=s1a_q}
C {lab_pin.sym} 760 1980 0 0 {name=l191 lab=load_a}
C {lab_pin.sym} 800 2010 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 800 1980 0 1 {name=l193 lab=vss}
T {added at divide by 8} 1080 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1980 0 0 {name=C21 model=cap_mim_m3_1 W=7.35 L=7.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1950 0 0 {name=l194 lab=a1_q}
C {lab_pin.sym} 1040 2010 0 0 {name=l195 lab=s1b_q}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1980 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 1 {name=l196 lab=s1b_q}
C {lab_pin.sym} 1280 1980 0 0 {name=l197 lab=load_b}
C {lab_pin.sym} 1320 2010 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1320 1980 0 1 {name=l199 lab=vss}
T {follower, isolates the poles} 1600 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1980 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1950 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1540 1980 0 0 {name=l201 lab=a1_q}
C {lab_pin.sym} 1580 2010 0 1 {name=l202 lab=f1_q}
C {lab_pin.sym} 1580 1980 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1980 0 0 {name=M33 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1950 0 1 {name=l204 lab=f1_q}
C {lab_pin.sym} 1800 1980 0 0 {name=l205 lab=nbias}
C {lab_pin.sym} 1840 2010 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1840 1980 0 1 {name=l207 lab=vss}
T {second pole} 2120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1980 0 0 {name=R8
L=38.77
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 1950 0 0 {name=l208 lab=f1_q}
C {lab_pin.sym} 2080 2010 0 0 {name=l209 lab=a2_q}
C {lab_pin.sym} 2060 1980 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1980 0 0 {name=C22 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 1950 0 0 {name=l211 lab=a2_q}
C {lab_pin.sym} 2340 2010 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=C23 model=cap_mim_m3_1 W=2.92 L=2.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l213 lab=a2_q}
C {lab_pin.sym} 0 2230 0 0 {name=l214 lab=s2a_q}
C {sky130_fd_pr/nfet_01v8.sym} 260 2200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l215 lab=s2a_q}
C {lab_pin.sym} 240 2200 0 0 {name=l216 lab=load_a}
C {lab_pin.sym} 280 2230 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 280 2200 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2200 0 0 {name=C24 model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l219 lab=a2_q}
C {lab_pin.sym} 520 2230 0 0 {name=l220 lab=s2b_q}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l221 lab=s2b_q}
C {lab_pin.sym} 760 2200 0 0 {name=l222 lab=load_b}
C {lab_pin.sym} 800 2230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 800 2200 0 1 {name=l224 lab=vss}
T {PMOS follower in its own well brings the level back up} 1080 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=M36 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l225 lab=f2_q}
C {lab_pin.sym} 1020 2200 0 0 {name=l226 lab=a2_q}
C {lab_pin.sym} 1060 2230 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1060 2200 0 1 {name=l228 lab=f2_q}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=M37 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l230 lab=pbias}
C {lab_pin.sym} 1320 2230 0 1 {name=l231 lab=f2_q}
C {lab_pin.sym} 1320 2200 0 1 {name=l232 lab=vdd}
T {third pole, with the interpolator input} 1600 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2200 0 0 {name=R9
L=5.82
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 2170 0 0 {name=l233 lab=f2_q}
C {lab_pin.sym} 1560 2230 0 0 {name=l234 lab=tri_q}
C {lab_pin.sym} 1540 2200 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2200 0 0 {name=C25 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l236 lab=tri_q}
C {lab_pin.sym} 1820 2230 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2200 0 0 {name=C26 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 2170 0 0 {name=l238 lab=tri_q}
C {lab_pin.sym} 2080 2230 0 0 {name=l239 lab=s3a_q}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2200 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 1 {name=l240 lab=s3a_q}
C {lab_pin.sym} 2320 2200 0 0 {name=l241 lab=load_a}
C {lab_pin.sym} 2360 2230 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 2360 2200 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2420 0 0 {name=C27 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2390 0 0 {name=l244 lab=tri_q}
C {lab_pin.sym} 0 2450 0 0 {name=l245 lab=s3b_q}
C {sky130_fd_pr/nfet_01v8.sym} 260 2420 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2390 0 1 {name=l246 lab=s3b_q}
C {lab_pin.sym} 240 2420 0 0 {name=l247 lab=load_b}
C {lab_pin.sym} 280 2450 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 280 2420 0 1 {name=l249 lab=vss}
T {wire load estimate} 560 2350 0 0 0.2 0.2 {}
C {capa.sym} 520 2420 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 2390 0 0 {name=l250 lab=a1_q}
C {lab_pin.sym} 520 2450 0 0 {name=l251 lab=vss}
T {wire load estimate} 820 2350 0 0 0.2 0.2 {}
C {capa.sym} 780 2420 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 780 2390 0 0 {name=l252 lab=a2_q}
C {lab_pin.sym} 780 2450 0 0 {name=l253 lab=vss}
T {wire load estimate} 1080 2350 0 0 0.2 0.2 {}
C {capa.sym} 1040 2420 0 0 {name=Cw9
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 2390 0 0 {name=l254 lab=tri_q}
C {lab_pin.sym} 1040 2450 0 0 {name=l255 lab=vss}
T {qb poles} 0 2520 0 0 0.3 0.3 {}
T {first pole, integrates the square} 40 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2640 0 0 {name=R10
L=17.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2610 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 0 2670 0 0 {name=l257 lab=a1_qb}
C {lab_pin.sym} -20 2640 0 0 {name=l258 lab=vss}
T {divide by 2} 300 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2640 0 0 {name=C28 model=cap_mim_m3_1 W=4.58 L=4.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2610 0 0 {name=l259 lab=a1_qb}
C {lab_pin.sym} 260 2670 0 0 {name=l260 lab=vss}
T {added at divide by 4} 560 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2640 0 0 {name=C29 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2610 0 0 {name=l261 lab=a1_qb}
C {lab_pin.sym} 520 2670 0 0 {name=l262 lab=s1a_qb}
C {sky130_fd_pr/nfet_01v8.sym} 780 2640 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2610 0 1 {name=l263 lab=s1a_qb}
C {lab_pin.sym} 760 2640 0 0 {name=l264 lab=load_a}
C {lab_pin.sym} 800 2670 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 800 2640 0 1 {name=l266 lab=vss}
T {added at divide by 8} 1080 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2640 0 0 {name=C30 model=cap_mim_m3_1 W=7.35 L=7.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2610 0 0 {name=l267 lab=a1_qb}
C {lab_pin.sym} 1040 2670 0 0 {name=l268 lab=s1b_qb}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2640 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2610 0 1 {name=l269 lab=s1b_qb}
C {lab_pin.sym} 1280 2640 0 0 {name=l270 lab=load_b}
C {lab_pin.sym} 1320 2670 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1320 2640 0 1 {name=l272 lab=vss}
T {follower, isolates the poles} 1600 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2640 0 0 {name=M42 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2610 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1540 2640 0 0 {name=l274 lab=a1_qb}
C {lab_pin.sym} 1580 2670 0 1 {name=l275 lab=f1_qb}
C {lab_pin.sym} 1580 2640 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2640 0 0 {name=M43 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2610 0 1 {name=l277 lab=f1_qb}
C {lab_pin.sym} 1800 2640 0 0 {name=l278 lab=nbias}
C {lab_pin.sym} 1840 2670 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1840 2640 0 1 {name=l280 lab=vss}
T {second pole} 2120 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 2640 0 0 {name=R11
L=38.77
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 2610 0 0 {name=l281 lab=f1_qb}
C {lab_pin.sym} 2080 2670 0 0 {name=l282 lab=a2_qb}
C {lab_pin.sym} 2060 2640 0 0 {name=l283 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2640 0 0 {name=C31 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 2610 0 0 {name=l284 lab=a2_qb}
C {lab_pin.sym} 2340 2670 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2860 0 0 {name=C32 model=cap_mim_m3_1 W=2.92 L=2.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l286 lab=a2_qb}
C {lab_pin.sym} 0 2890 0 0 {name=l287 lab=s2a_qb}
C {sky130_fd_pr/nfet_01v8.sym} 260 2860 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2830 0 1 {name=l288 lab=s2a_qb}
C {lab_pin.sym} 240 2860 0 0 {name=l289 lab=load_a}
C {lab_pin.sym} 280 2890 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 280 2860 0 1 {name=l291 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2860 0 0 {name=C33 model=cap_mim_m3_1 W=4.12 L=4.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2830 0 0 {name=l292 lab=a2_qb}
C {lab_pin.sym} 520 2890 0 0 {name=l293 lab=s2b_qb}
C {sky130_fd_pr/nfet_01v8.sym} 780 2860 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2830 0 1 {name=l294 lab=s2b_qb}
C {lab_pin.sym} 760 2860 0 0 {name=l295 lab=load_b}
C {lab_pin.sym} 800 2890 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 800 2860 0 1 {name=l297 lab=vss}
T {PMOS follower in its own well brings the level back up} 1080 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2860 0 0 {name=M46 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l298 lab=f2_qb}
C {lab_pin.sym} 1020 2860 0 0 {name=l299 lab=a2_qb}
C {lab_pin.sym} 1060 2890 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 1060 2860 0 1 {name=l301 lab=f2_qb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2860 0 0 {name=M47 L=1 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 1280 2860 0 0 {name=l303 lab=pbias}
C {lab_pin.sym} 1320 2890 0 1 {name=l304 lab=f2_qb}
C {lab_pin.sym} 1320 2860 0 1 {name=l305 lab=vdd}
T {third pole, with the interpolator input} 1600 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2860 0 0 {name=R12
L=5.82
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 2830 0 0 {name=l306 lab=f2_qb}
C {lab_pin.sym} 1560 2890 0 0 {name=l307 lab=tri_qb}
C {lab_pin.sym} 1540 2860 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 2860 0 0 {name=C34 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 0 {name=l309 lab=tri_qb}
C {lab_pin.sym} 1820 2890 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2860 0 0 {name=C35 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 2830 0 0 {name=l311 lab=tri_qb}
C {lab_pin.sym} 2080 2890 0 0 {name=l312 lab=s3a_qb}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2860 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2830 0 1 {name=l313 lab=s3a_qb}
C {lab_pin.sym} 2320 2860 0 0 {name=l314 lab=load_a}
C {lab_pin.sym} 2360 2890 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 2360 2860 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3080 0 0 {name=C36 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3050 0 0 {name=l317 lab=tri_qb}
C {lab_pin.sym} 0 3110 0 0 {name=l318 lab=s3b_qb}
C {sky130_fd_pr/nfet_01v8.sym} 260 3080 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3050 0 1 {name=l319 lab=s3b_qb}
C {lab_pin.sym} 240 3080 0 0 {name=l320 lab=load_b}
C {lab_pin.sym} 280 3110 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 280 3080 0 1 {name=l322 lab=vss}
T {wire load estimate} 560 3010 0 0 0.2 0.2 {}
C {capa.sym} 520 3080 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 3050 0 0 {name=l323 lab=a1_qb}
C {lab_pin.sym} 520 3110 0 0 {name=l324 lab=vss}
T {wire load estimate} 820 3010 0 0 0.2 0.2 {}
C {capa.sym} 780 3080 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 780 3050 0 0 {name=l325 lab=a2_qb}
C {lab_pin.sym} 780 3110 0 0 {name=l326 lab=vss}
T {wire load estimate} 1080 3010 0 0 0.2 0.2 {}
C {capa.sym} 1040 3080 0 0 {name=Cw12
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1040 3050 0 0 {name=l327 lab=tri_qb}
C {lab_pin.sym} 1040 3110 0 0 {name=l328 lab=vss}
T {load code decode} 0 3180 0 0 0.3 0.3 {}
T {load_b = load0 and load1} 40 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l330 lab=load0}
C {lab_pin.sym} 20 3330 0 1 {name=l331 lab=load_ab}
C {lab_pin.sym} 20 3300 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 3300 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3270 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 240 3300 0 0 {name=l334 lab=load1}
C {lab_pin.sym} 280 3330 0 1 {name=l335 lab=load_ab}
C {lab_pin.sym} 280 3300 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3300 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3270 0 1 {name=l337 lab=load_ab}
C {lab_pin.sym} 500 3300 0 0 {name=l338 lab=load0}
C {lab_pin.sym} 540 3330 0 1 {name=l339 lab=load_n}
C {lab_pin.sym} 540 3300 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 3300 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3270 0 1 {name=l341 lab=load_n}
C {lab_pin.sym} 760 3300 0 0 {name=l342 lab=load1}
C {lab_pin.sym} 800 3330 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 800 3300 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3300 0 0 {name=M54 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3270 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 1020 3300 0 0 {name=l346 lab=load_ab}
C {lab_pin.sym} 1060 3330 0 1 {name=l347 lab=load_b}
C {lab_pin.sym} 1060 3300 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3300 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3270 0 1 {name=l349 lab=load_b}
C {lab_pin.sym} 1280 3300 0 0 {name=l350 lab=load_ab}
C {lab_pin.sym} 1320 3330 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1320 3300 0 1 {name=l352 lab=vss}
T {load_a = load1} 1600 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3300 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1540 3300 0 0 {name=l354 lab=load1}
C {lab_pin.sym} 1580 3330 0 1 {name=l355 lab=load_a1}
C {lab_pin.sym} 1580 3300 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 3300 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3270 0 1 {name=l357 lab=load_a1}
C {lab_pin.sym} 1800 3300 0 0 {name=l358 lab=load1}
C {lab_pin.sym} 1840 3330 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1840 3300 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 3300 0 0 {name=M58 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3270 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 2060 3300 0 0 {name=l362 lab=load_a1}
C {lab_pin.sym} 2100 3330 0 1 {name=l363 lab=load_a}
C {lab_pin.sym} 2100 3300 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 3300 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 3270 0 1 {name=l365 lab=load_a}
C {lab_pin.sym} 2320 3300 0 0 {name=l366 lab=load_a1}
C {lab_pin.sym} 2360 3330 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2360 3300 0 1 {name=l368 lab=vss}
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
