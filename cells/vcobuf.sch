v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak cross-coupling, least width} 780 640 0 0 0.2 0.2 {}
T {wire load estimate} 420 640 0 0 0.2 0.2 {}
T {wire load estimate} 60 380 0 0 0.2 0.2 {}
T {driver for about 20 fF up to 1.65 GHz} 2220 120 0 0 0.2 0.2 {}
T {second stage, restores full swing} 1500 120 0 0 0.2 0.2 {}
T {small first stage, light load on the ring} 780 120 0 0 0.2 0.2 {}
T {self-bias at the trip point, 100 k} 420 120 0 0 0.2 0.2 {}
T {AC coupling, 32 fF against 3 fF of gate} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CCa model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=ck}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=ga}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 200 0 0 {name=RFa L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 170 0 1 {name=l3 lab=ha}
C {lab_pin.sym} 360 230 0 1 {name=l4 lab=ga}
C {lab_pin.sym} 340 200 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN1a L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l6 lab=ha}
C {lab_pin.sym} 740 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l9 lab=ga}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MP1a L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1100 230 0 1 {name=l11 lab=ha}
C {lab_pin.sym} 1100 200 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l13 lab=ga}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN2a L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l14 lab=ma}
C {lab_pin.sym} 1460 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l17 lab=ha}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP2a L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=ma}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l21 lab=ha}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MN3a L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l22 lab=outb}
C {lab_pin.sym} 2180 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2180 200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2140 200 0 0 {name=l25 lab=ma}
C {sky130_fd_pr/pfet_01v8.sym} 2520 200 0 0 {name=MP3a L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2540 230 0 1 {name=l27 lab=outb}
C {lab_pin.sym} 2540 200 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2500 200 0 0 {name=l29 lab=ma}
C {capa.sym} 0 460 0 0 {name=Cwoutb m=1 value=5f}
C {lab_pin.sym} 0 430 0 1 {name=l30 lab=outb}
C {lab_pin.sym} 0 490 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 460 0 0 {name=CCb model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 430 0 1 {name=l32 lab=ckb}
C {lab_pin.sym} 360 490 0 1 {name=l33 lab=gb}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 460 0 0 {name=RFb L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 430 0 1 {name=l34 lab=hb}
C {lab_pin.sym} 720 490 0 1 {name=l35 lab=gb}
C {lab_pin.sym} 700 460 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=MN1b L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l37 lab=hb}
C {lab_pin.sym} 1100 490 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1100 460 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 460 0 0 {name=l40 lab=gb}
C {sky130_fd_pr/pfet_01v8.sym} 1440 460 0 0 {name=MP1b L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1460 490 0 1 {name=l42 lab=hb}
C {lab_pin.sym} 1460 460 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 460 0 0 {name=l44 lab=gb}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MN2b L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l45 lab=mb}
C {lab_pin.sym} 1820 490 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1820 460 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1780 460 0 0 {name=l48 lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 2160 460 0 0 {name=MP2b L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2180 490 0 1 {name=l50 lab=mb}
C {lab_pin.sym} 2180 460 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2140 460 0 0 {name=l52 lab=hb}
C {sky130_fd_pr/nfet_01v8.sym} 2520 460 0 0 {name=MN3b L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l53 lab=out}
C {lab_pin.sym} 2540 490 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2540 460 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2500 460 0 0 {name=l56 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP3b L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l58 lab=out}
C {lab_pin.sym} 20 720 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l60 lab=mb}
C {capa.sym} 360 720 0 0 {name=Cwout m=1 value=5f}
C {lab_pin.sym} 360 690 0 1 {name=l61 lab=out}
C {lab_pin.sym} 360 750 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MXNa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l63 lab=mb}
C {lab_pin.sym} 740 750 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 700 720 0 0 {name=l66 lab=ma}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=MXPa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1100 750 0 1 {name=l68 lab=mb}
C {lab_pin.sym} 1100 720 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l70 lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MXNb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l71 lab=ma}
C {lab_pin.sym} 1460 750 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1420 720 0 0 {name=l74 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MXPb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 750 0 1 {name=l76 lab=ma}
C {lab_pin.sym} 1820 720 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 720 0 0 {name=l78 lab=mb}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckb}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
