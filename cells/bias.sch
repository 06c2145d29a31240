v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=cal}
C {opin.sym} -700 -560 0 0 {name=p2 lab=vlo}
C {opin.sym} -700 -520 0 0 {name=p3 lab=vmid}
C {opin.sym} -700 -480 0 0 {name=p4 lab=vhi}
C {opin.sym} -700 -440 0 0 {name=p5 lab=icp}
C {opin.sym} -700 -400 0 0 {name=p6 lab=ivco}
C {opin.sym} -700 -360 0 0 {name=p7 lab=itail}
C {opin.sym} -700 -320 0 0 {name=p8 lab=iedge}
C {iopin.sym} -700 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -730 0 0 {name=MH L=0.15 W=5 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -760 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l12 lab=top}
C {lab_pin.sym} 20 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -730 0 0 {name=l14 lab=cal_b}
T {header, 80 um, about 40 ohm at tt} 40 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -600 0 0 {name=RL4
L=19.28
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l15 lab=top}
C {lab_pin.sym} 0 -570 0 1 {name=l16 lab=vhi}
C {lab_pin.sym} -20 -600 0 0 {name=l17 lab=vss}
T {1158, header adds about 40} 40 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -500 0 0 {name=RL3
L=11.16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l18 lab=vhi}
C {lab_pin.sym} 0 -470 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} -20 -500 0 0 {name=l20 lab=vss}
T {700} 40 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -400 0 0 {name=RL2
L=11.16
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l21 lab=vmid}
C {lab_pin.sym} 0 -370 0 1 {name=l22 lab=vlo}
C {lab_pin.sym} -20 -400 0 0 {name=l23 lab=vss}
T {700} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -300 0 0 {name=RL1
L=15.99
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l24 lab=vlo}
C {lab_pin.sym} 0 -270 0 1 {name=l25 lab=foot}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=vss}
T {972, footer adds about 28} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -170 0 0 {name=MF L=0.15 W=5 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l27 lab=foot}
C {lab_pin.sym} 20 -140 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -20 -170 0 0 {name=l30 lab=cal}
T {footer, 30 um, about 28 ohm at tt} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -730 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -760 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -280 -700 0 1 {name=l32 lab=cal_b}
C {lab_pin.sym} -280 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -320 -730 0 0 {name=l34 lab=cal}
C {sky130_fd_pr/nfet_01v8.sym} -300 -600 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l35 lab=cal_b}
C {lab_pin.sym} -280 -570 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -280 -600 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -320 -600 0 0 {name=l38 lab=cal}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -400 0 0 {name=RH1
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -300 -370 0 1 {name=l40 lab=vmid}
C {lab_pin.sym} -320 -400 0 0 {name=l41 lab=vss}
T {holds the idle ladder near vdd / 2} -260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -300 0 0 {name=RH2
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l42 lab=vmid}
C {lab_pin.sym} -300 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l44 lab=vss}
T {In lock the ladder is cut at both ends and RH1, RH2 hold it near vdd / 2, so the} -300 -860 0 0 0.2 0.2 {}
T {lpf force switches see reverse Vgs on both devices and leak only through their junctions.} -300 -835 0 0 0.2 0.2 {}
T {RH1, RH2 move vmid by about 1 mV while cal is high.} -300 -810 0 0 0.2 0.2 {}
T {vlo, vmid, vhi are fixed ratios of vdd: 0.50, 0.85, 1.20 V at 1.8 V} 100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -600 0 0 {name=RA
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 500 -570 0 1 {name=l46 lab=vref}
C {lab_pin.sym} 480 -600 0 0 {name=l47 lab=vss}
T {90 k, vref = vdd / 2} 540 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -500 0 0 {name=RB
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -530 0 1 {name=l48 lab=vref}
C {lab_pin.sym} 500 -470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 480 -500 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -300 0 0 {name=RSET
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -330 0 1 {name=l51 lab=xset}
C {lab_pin.sym} 500 -270 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 480 -300 0 0 {name=l53 lab=vss}
T {R_set, 0p35 like the filter R: Icp = vdd / 2 / R_set} 540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MA3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 -570 0 1 {name=l55 lab=da}
C {lab_pin.sym} 920 -600 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l57 lab=da}
T {load, L = 2 for matching} 940 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MA4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=l59 lab=gate}
C {lab_pin.sym} 1220 -600 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l61 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MA1 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=l62 lab=da}
C {lab_pin.sym} 920 -420 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 920 -450 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 880 -450 0 0 {name=l65 lab=xset}
T {pair, long L for offset} 940 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MA2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l66 lab=gate}
C {lab_pin.sym} 1220 -420 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1220 -450 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1180 -450 0 0 {name=l69 lab=vref}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -300 0 0 {name=RT
L=89.48
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1050 -330 0 1 {name=l70 lab=tail}
C {lab_pin.sym} 1050 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1030 -300 0 0 {name=l72 lab=vss}
T {tail, about 4 uA, a resistor so nothing needs start-up} 1090 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1500 -570 0 1 {name=l74 lab=gate}
T {3.6 pF to vdd, dominant pole at the gate; the R_set node is the second pole} 1540 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MP0 L=2 W=8 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1820 -570 0 1 {name=l76 lab=xset}
C {lab_pin.sym} 1820 -600 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l78 lab=gate}
T {40/2: Vsg close to the load diode, L = 2 keeps the mirror error under 1 %} 1840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MO0 L=2 W=8 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 -570 0 1 {name=l80 lab=icp}
C {lab_pin.sym} 2120 -600 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l82 lab=gate}
T {icp TRACKS R: Icp x R_filter = vdd / 2 x 16 k / 90 k} 2140 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MO1 L=2 W=8 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2420 -570 0 1 {name=l84 lab=ivco}
C {lab_pin.sym} 2420 -600 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2380 -600 0 0 {name=l86 lab=gate}
T {ivco plain, 10 uA at tt} 2440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MO2 L=2 W=8 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2720 -570 0 1 {name=l88 lab=itail}
C {lab_pin.sym} 2720 -600 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2680 -600 0 0 {name=l90 lab=gate}
T {itail plain} 2740 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MO3 L=2 W=8 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3020 -570 0 1 {name=l92 lab=iedge}
C {lab_pin.sym} 3020 -600 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 -600 0 0 {name=l94 lab=gate}
T {iedge plain} 3040 -650 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 -230 0 1 {name=l95 lab=vlo}
C {lab_pin.sym} 1800 -170 0 1 {name=l96 lab=vss}
T {wire load estimate} 1840 -210 0 0 0.2 0.2 {}
C {capa.sym} 2000 -200 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 -230 0 1 {name=l97 lab=vmid}
C {lab_pin.sym} 2000 -170 0 1 {name=l98 lab=vss}
T {wire load estimate} 2040 -210 0 0 0.2 0.2 {}
C {capa.sym} 2200 -200 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2200 -230 0 1 {name=l99 lab=vhi}
C {lab_pin.sym} 2200 -170 0 1 {name=l100 lab=vss}
T {wire load estimate} 2240 -210 0 0 0.2 0.2 {}
C {capa.sym} 2400 -200 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 -230 0 1 {name=l101 lab=icp}
C {lab_pin.sym} 2400 -170 0 1 {name=l102 lab=vss}
T {wire load estimate} 2440 -210 0 0 0.2 0.2 {}
C {capa.sym} 2600 -200 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2600 -230 0 1 {name=l103 lab=ivco}
C {lab_pin.sym} 2600 -170 0 1 {name=l104 lab=vss}
T {wire load estimate} 2640 -210 0 0 0.2 0.2 {}
C {capa.sym} 2800 -200 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2800 -230 0 1 {name=l105 lab=itail}
C {lab_pin.sym} 2800 -170 0 1 {name=l106 lab=vss}
T {wire load estimate} 2840 -210 0 0 0.2 0.2 {}
C {capa.sym} 3000 -200 0 0 {name=Cw7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3000 -230 0 1 {name=l107 lab=iedge}
C {lab_pin.sym} 3000 -170 0 1 {name=l108 lab=vss}
T {wire load estimate} 3040 -210 0 0 0.2 0.2 {}
T {Every branch is set by res_high_po, with no self-biased loop, so there is no zero-current state} -700 40 0 0 0.2 0.2 {}
T {and no start-up device is needed. All four outputs are 1:1 copies of the R_set current.} -700 65 0 0 0.2 0.2 {}
