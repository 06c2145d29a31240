v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=force_lo}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=force_hi}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=force_mid}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vlo}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vhi}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vmid}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vtune}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R1
L=5.462
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l11 lab=vctrl}
C {lab_pin.sym} 0 -370 0 1 {name=l12 lab=plate}
C {lab_pin.sym} -20 -400 0 0 {name=l13 lab=vss}
T {R = 6.4 k, same width as the bias R_set so Icp x R tracks} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30.2 MF=45 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l14 lab=plate}
C {lab_pin.sym} 0 -170 0 1 {name=l15 lab=vss}
T {C1 = 82.5 pF, 45 x 30 x 30.2 um, about 41000 um2} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C2 model=cap_mim_m3_1 W=47.1 L=47.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l16 lab=vctrl}
C {lab_pin.sym} 300 -270 0 1 {name=l17 lab=vss}
T {C2 = 4.5 pF, pump node} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -400 0 0 {name=R3
L=3.05
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -430 0 1 {name=l18 lab=vctrl}
C {lab_pin.sym} 600 -370 0 1 {name=l19 lab=vtune}
C {lab_pin.sym} 580 -400 0 0 {name=l20 lab=vss}
T {R3 = 4 k} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C3 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l21 lab=vtune}
C {lab_pin.sym} 600 -170 0 1 {name=l22 lab=vss}
T {C3 = 1.04 pF MIM, the ring input adds about 0.2 pF} 640 -250 0 0 0.2 0.2 {}
C {capa.sym} 900 -300 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 -330 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} 900 -270 0 1 {name=l24 lab=vss}
T {wire load estimate} 940 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1100 -330 0 1 {name=l25 lab=vtune}
C {lab_pin.sym} 1100 -270 0 1 {name=l26 lab=vss}
T {wire load estimate} 1140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MI0P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=force_lo_b}
C {lab_pin.sym} 20 200 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=force_lo}
T {control inverter} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MI0N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l31 lab=force_lo_b}
C {lab_pin.sym} 20 380 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 350 0 0 {name=l34 lab=force_lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MP0N L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l35 lab=vlo}
C {lab_pin.sym} 320 230 0 1 {name=l36 lab=vctrl}
C {lab_pin.sym} 320 200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=force_lo}
T {pump node switch, drives only C2 and C3} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 350 0 0 {name=MP0P L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l39 lab=vlo}
C {lab_pin.sym} 320 380 0 1 {name=l40 lab=vctrl}
C {lab_pin.sym} 320 350 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 350 0 0 {name=l42 lab=force_lo_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MC0N L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l43 lab=vlo}
C {lab_pin.sym} 620 230 0 1 {name=l44 lab=plate}
C {lab_pin.sym} 620 200 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=force_lo}
T {C1 plate switch, lvt: regular devices pass vmid too weakly at ss, -40 C} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 350 0 0 {name=MC0P L=0.35 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l47 lab=vlo}
C {lab_pin.sym} 620 380 0 1 {name=l48 lab=plate}
C {lab_pin.sym} 620 350 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 350 0 0 {name=l50 lab=force_lo_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l52 lab=force_mid_b}
C {lab_pin.sym} 1220 200 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=force_mid}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l55 lab=force_mid_b}
C {lab_pin.sym} 1220 380 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1180 350 0 0 {name=l58 lab=force_mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MP1N L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l59 lab=vmid}
C {lab_pin.sym} 1520 230 0 1 {name=l60 lab=vctrl}
C {lab_pin.sym} 1520 200 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=force_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 350 0 0 {name=MP1P L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l63 lab=vmid}
C {lab_pin.sym} 1520 380 0 1 {name=l64 lab=vctrl}
C {lab_pin.sym} 1520 350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 350 0 0 {name=l66 lab=force_mid_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MC1N L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l67 lab=vmid}
C {lab_pin.sym} 1820 230 0 1 {name=l68 lab=plate}
C {lab_pin.sym} 1820 200 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l70 lab=force_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 350 0 0 {name=MC1P L=0.35 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l71 lab=vmid}
C {lab_pin.sym} 1820 380 0 1 {name=l72 lab=plate}
C {lab_pin.sym} 1820 350 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1780 350 0 0 {name=l74 lab=force_mid_b}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 230 0 1 {name=l76 lab=force_hi_b}
C {lab_pin.sym} 2420 200 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=force_hi}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l79 lab=force_hi_b}
C {lab_pin.sym} 2420 380 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2380 350 0 0 {name=l82 lab=force_hi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MP2N L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l83 lab=vhi}
C {lab_pin.sym} 2720 230 0 1 {name=l84 lab=vctrl}
C {lab_pin.sym} 2720 200 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l86 lab=force_hi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 350 0 0 {name=MP2P L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 320 0 1 {name=l87 lab=vhi}
C {lab_pin.sym} 2720 380 0 1 {name=l88 lab=vctrl}
C {lab_pin.sym} 2720 350 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2680 350 0 0 {name=l90 lab=force_hi_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MC2N L=0.15 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l91 lab=vhi}
C {lab_pin.sym} 3020 230 0 1 {name=l92 lab=plate}
C {lab_pin.sym} 3020 200 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l94 lab=force_hi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 350 0 0 {name=MC2P L=0.35 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 320 0 1 {name=l95 lab=vhi}
C {lab_pin.sym} 3020 380 0 1 {name=l96 lab=plate}
C {lab_pin.sym} 3020 350 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2980 350 0 0 {name=l98 lab=force_hi_b}
T {Each force input closes two transmission gates, one on the pump node and one on the C1 plate.} -600 60 0 0 0.2 0.2 {}
T {Both nodes reach the force voltage together, so no charge flows through R. No static current.} -600 85 0 0 0.2 0.2 {}
