v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock input buffer and the fb retime flop} -420 -260 0 0 0.3 0.3 {}
T {clock input} -40 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MC1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, about 3 fF on the ring buffer} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small input} 90 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 140 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 170 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MC3 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the first 2/3 cell} 90 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=ck}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 510 0 0 {name=MC4 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {drives the first 2/3 cell} 90 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 20 540 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 510 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MC5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {own driver, retime edge sees no chain load} 90 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l18 lab=ckr}
C {lab_pin.sym} -20 680 0 0 {name=l19 lab=inb}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MC6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {own driver, retime edge sees no chain load} 90 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l21 lab=ckr}
C {lab_pin.sym} 20 880 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l23 lab=inb}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=vss}
T {retime flop} 380 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84, two pmos in series} 510 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l26 lab=r1}
C {lab_pin.sym} 400 0 0 0 {name=l27 lab=d}
C {lab_pin.sym} 440 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 170 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as the stack above} 510 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 140 0 1 {name=l29 lab=r1}
C {lab_pin.sym} 440 200 0 1 {name=l30 lab=xr}
C {lab_pin.sym} 400 170 0 0 {name=l31 lab=ckr}
C {lab_pin.sym} 440 170 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 340 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt} 510 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 310 0 1 {name=l33 lab=xr}
C {lab_pin.sym} 440 370 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 400 340 0 0 {name=l35 lab=d}
C {lab_pin.sym} 440 340 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 510 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 precharges y in half a cycle at 1.7 GHz} 510 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 480 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 440 540 0 1 {name=l38 lab=yr}
C {lab_pin.sym} 400 510 0 0 {name=l39 lab=ckr}
C {lab_pin.sym} 440 510 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 680 0 0 {name=MR5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 650 0 1 {name=l41 lab=yr}
C {lab_pin.sym} 440 710 0 1 {name=l42 lab=r2}
C {lab_pin.sym} 400 680 0 0 {name=l43 lab=xr}
C {lab_pin.sym} 440 680 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 850 0 0 {name=MR6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 820 0 1 {name=l45 lab=r2}
C {lab_pin.sym} 440 880 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 400 850 0 0 {name=l47 lab=ckr}
C {lab_pin.sym} 440 850 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1020 0 0 {name=MR7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand and inverter load} 510 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 990 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 440 1050 0 1 {name=l50 lab=qb}
C {lab_pin.sym} 400 1020 0 0 {name=l51 lab=yr}
C {lab_pin.sym} 440 1020 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1190 0 0 {name=MR8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1160 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 440 1220 0 1 {name=l54 lab=r3}
C {lab_pin.sym} 400 1190 0 0 {name=l55 lab=ckr}
C {lab_pin.sym} 440 1190 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1360 0 0 {name=MR9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 510 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1330 0 1 {name=l57 lab=r3}
C {lab_pin.sym} 440 1390 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 400 1360 0 0 {name=l59 lab=yr}
C {lab_pin.sym} 440 1360 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1530 0 0 {name=MR10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, one flop input} 510 1510 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1500 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 440 1560 0 1 {name=l62 lab=q}
C {lab_pin.sym} 400 1530 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 440 1530 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1700 0 0 {name=MR11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size, one flop input} 510 1680 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1670 0 1 {name=l65 lab=q}
C {lab_pin.sym} 440 1730 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 400 1700 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 440 1700 0 1 {name=l68 lab=vss}
T {stretch flop} 800 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84, two pmos in series} 930 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l70 lab=s1}
C {lab_pin.sym} 820 0 0 0 {name=l71 lab=q}
C {lab_pin.sym} 860 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 170 0 0 {name=MS2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same width as the stack above} 930 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 140 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 860 200 0 1 {name=l74 lab=xs}
C {lab_pin.sym} 820 170 0 0 {name=l75 lab=ckr}
C {lab_pin.sym} 860 170 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 340 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min lvt} 930 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 310 0 1 {name=l77 lab=xs}
C {lab_pin.sym} 860 370 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 820 340 0 0 {name=l79 lab=q}
C {lab_pin.sym} 860 340 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 510 0 0 {name=MS4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84 precharges y in half a cycle at 1.7 GHz} 930 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 480 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 860 540 0 1 {name=l82 lab=ys}
C {lab_pin.sym} 820 510 0 0 {name=l83 lab=ckr}
C {lab_pin.sym} 860 510 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 680 0 0 {name=MS5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 650 0 1 {name=l85 lab=ys}
C {lab_pin.sym} 860 710 0 1 {name=l86 lab=s2}
C {lab_pin.sym} 820 680 0 0 {name=l87 lab=xs}
C {lab_pin.sym} 860 680 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 850 0 0 {name=MS6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 820 0 1 {name=l89 lab=s2}
C {lab_pin.sym} 860 880 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 820 850 0 0 {name=l91 lab=ckr}
C {lab_pin.sym} 860 850 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1020 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand load} 930 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 990 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 860 1050 0 1 {name=l94 lab=sb}
C {lab_pin.sym} 820 1020 0 0 {name=l95 lab=ys}
C {lab_pin.sym} 860 1020 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1190 0 0 {name=MS8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1160 0 1 {name=l97 lab=sb}
C {lab_pin.sym} 860 1220 0 1 {name=l98 lab=s3}
C {lab_pin.sym} 820 1190 0 0 {name=l99 lab=ckr}
C {lab_pin.sym} 860 1190 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1360 0 0 {name=MS9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.84, two nmos in series} 930 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1330 0 1 {name=l101 lab=s3}
C {lab_pin.sym} 860 1390 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 820 1360 0 0 {name=l103 lab=ys}
C {lab_pin.sym} 860 1360 0 1 {name=l104 lab=vss}
T {output driver} 1220 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MF1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, fb high for two input cycles} 1350 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l106 lab=wide}
C {lab_pin.sym} 1240 0 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 1280 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 170 0 0 {name=MF2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size} 1350 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 140 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l110 lab=wide}
C {lab_pin.sym} 1240 170 0 0 {name=l111 lab=sb}
C {lab_pin.sym} 1280 170 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 340 0 0 {name=MF3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size} 1350 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 310 0 1 {name=l113 lab=wide}
C {lab_pin.sym} 1280 370 0 1 {name=l114 lab=f1}
C {lab_pin.sym} 1240 340 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 1280 340 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 510 0 0 {name=MF4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {min size} 1350 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 480 0 1 {name=l117 lab=f1}
C {lab_pin.sym} 1280 540 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1240 510 0 0 {name=l119 lab=sb}
C {lab_pin.sym} 1280 510 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 680 0 0 {name=MF5 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper of 3} 1350 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 650 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 710 0 1 {name=l122 lab=fbb}
C {lab_pin.sym} 1240 680 0 0 {name=l123 lab=wide}
C {lab_pin.sym} 1280 680 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 850 0 0 {name=MF6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {taper of 3} 1350 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 820 0 1 {name=l125 lab=fbb}
C {lab_pin.sym} 1280 880 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1240 850 0 0 {name=l127 lab=wide}
C {lab_pin.sym} 1280 850 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1020 0 0 {name=MF7 L=0.15 W=5.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfd, lock counter and route} 1350 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 990 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1280 1050 0 1 {name=l130 lab=fb}
C {lab_pin.sym} 1240 1020 0 0 {name=l131 lab=fbb}
C {lab_pin.sym} 1280 1020 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1190 0 0 {name=MF8 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pfd, lock counter and route} 1350 1170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1160 0 1 {name=l133 lab=fb}
C {lab_pin.sym} 1280 1220 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1240 1190 0 0 {name=l135 lab=fbb}
C {lab_pin.sym} 1280 1190 0 1 {name=l136 lab=vss}
C {capa.sym} 1680 0 0 0 {name=Cw1 m=1 value=3f}
T {wire load estimate} 1720 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 1 {name=l137 lab=ck}
C {lab_pin.sym} 1680 30 0 1 {name=l138 lab=vss}
C {capa.sym} 1680 170 0 0 {name=Cw2 m=1 value=2f}
T {wire load estimate} 1720 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 140 0 1 {name=l139 lab=ckr}
C {lab_pin.sym} 1680 200 0 1 {name=l140 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 60 0 0 {name=p2 lab=d}
C {opin.sym} -250 120 0 0 {name=p3 lab=ck}
C {opin.sym} -250 180 0 0 {name=p4 lab=fb}
C {iopin.sym} -250 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -250 300 0 0 {name=p6 lab=vss}
