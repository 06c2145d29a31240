v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up sampled on ref delayed by d} 0 -110 0 0 0.3 0.3 {}
T {delay} 0 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=da_up}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M1n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=da_up}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {1 um NMOS keeps its on-resistance small beside R, and its gate puts about 2 fF on the input} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 60 0 0 {name=RU1 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 30 0 1 {name=l9 lab=da_up}
C {lab_pin.sym} 300 90 0 1 {name=l10 lab=dr_up}
C {lab_pin.sym} 280 60 0 0 {name=l11 lab=vss}
T {R and the gate capacitance below set d, 1.02 ns at tt} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l14 lab=dr_up}
C {lab_pin.sym} 320 220 0 1 {name=l15 lab=vss}
T {gate capacitance rather than MIM, because d at ss is then 1.15 times tt where MIM gave 1.30} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=db_up}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=dr_up}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l20 lab=db_up}
C {lab_pin.sym} 620 150 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=dr_up}
C {lab_pin.sym} 620 120 0 1 {name=l23 lab=vss}
T {minimum size limits the crowbar current on the slow ramp} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l25 lab=ckb_up}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=db_up}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=M6n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l28 lab=ckb_up}
C {lab_pin.sym} 920 150 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l30 lab=db_up}
C {lab_pin.sym} 920 120 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=ck_up}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=ckb_up}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l36 lab=ck_up}
C {lab_pin.sym} 1220 150 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 120 0 0 {name=l38 lab=ckb_up}
C {lab_pin.sym} 1220 120 0 1 {name=l39 lab=vss}
T {minimum size clock pair, four pass gates each} 900 -60 0 0 0.2 0.2 {}
T {static master-slave flip-flop of minimum devices, which hold the level if the clock stops} 1600 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M10n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l40 lab=up}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=m_up}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=ckb_up}
C {lab_pin.sym} 1620 0 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M10p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l44 lab=up}
C {lab_pin.sym} 1620 150 0 1 {name=l45 lab=m_up}
C {lab_pin.sym} 1580 120 0 0 {name=l46 lab=ck_up}
C {lab_pin.sym} 1620 120 0 1 {name=l47 lab=vdd}
T {open while ck_up is low} 1600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M12p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l49 lab=mb_up}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=m_up}
C {lab_pin.sym} 1920 0 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 120 0 0 {name=M12n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l52 lab=mb_up}
C {lab_pin.sym} 1920 150 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1880 120 0 0 {name=l54 lab=m_up}
C {lab_pin.sym} 1920 120 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M14p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l57 lab=mf_up}
C {lab_pin.sym} 1880 300 0 0 {name=l58 lab=mb_up}
C {lab_pin.sym} 1920 300 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 420 0 0 {name=M14n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l60 lab=mf_up}
C {lab_pin.sym} 1920 450 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1880 420 0 0 {name=l62 lab=mb_up}
C {lab_pin.sym} 1920 420 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M16n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l64 lab=mf_up}
C {lab_pin.sym} 1620 330 0 1 {name=l65 lab=m_up}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=ck_up}
C {lab_pin.sym} 1620 300 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 420 0 0 {name=M16p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l68 lab=mf_up}
C {lab_pin.sym} 1620 450 0 1 {name=l69 lab=m_up}
C {lab_pin.sym} 1580 420 0 0 {name=l70 lab=ckb_up}
C {lab_pin.sym} 1620 420 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M18n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l72 lab=mb_up}
C {lab_pin.sym} 2220 30 0 1 {name=l73 lab=s_up}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=ck_up}
C {lab_pin.sym} 2220 0 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 120 0 0 {name=M18p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l76 lab=mb_up}
C {lab_pin.sym} 2220 150 0 1 {name=l77 lab=s_up}
C {lab_pin.sym} 2180 120 0 0 {name=l78 lab=ckb_up}
C {lab_pin.sym} 2220 120 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M20p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l81 lab=pe_up}
C {lab_pin.sym} 2480 0 0 0 {name=l82 lab=s_up}
C {lab_pin.sym} 2520 0 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 120 0 0 {name=M20n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 90 0 1 {name=l84 lab=pe_up}
C {lab_pin.sym} 2520 150 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2480 120 0 0 {name=l86 lab=s_up}
C {lab_pin.sym} 2520 120 0 1 {name=l87 lab=vss}
T {drives pe_up into one flip-flop input of the logic} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M22p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2520 330 0 1 {name=l89 lab=sf_up}
C {lab_pin.sym} 2480 300 0 0 {name=l90 lab=pe_up}
C {lab_pin.sym} 2520 300 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 420 0 0 {name=M22n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 390 0 1 {name=l92 lab=sf_up}
C {lab_pin.sym} 2520 450 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2480 420 0 0 {name=l94 lab=pe_up}
C {lab_pin.sym} 2520 420 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M24n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l96 lab=sf_up}
C {lab_pin.sym} 2220 330 0 1 {name=l97 lab=s_up}
C {lab_pin.sym} 2180 300 0 0 {name=l98 lab=ckb_up}
C {lab_pin.sym} 2220 300 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 420 0 0 {name=M24p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l100 lab=sf_up}
C {lab_pin.sym} 2220 450 0 1 {name=l101 lab=s_up}
C {lab_pin.sym} 2180 420 0 0 {name=l102 lab=ck_up}
C {lab_pin.sym} 2220 420 0 1 {name=l103 lab=vdd}
C {capa.sym} 2850 30 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 0 0 1 {name=l104 lab=ck_up}
C {lab_pin.sym} 2850 60 0 1 {name=l105 lab=vss}
T {wire load estimate} 2870 70 0 0 0.15 0.15 {}
C {capa.sym} 2850 180 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 150 0 1 {name=l106 lab=ckb_up}
C {lab_pin.sym} 2850 210 0 1 {name=l107 lab=vss}
T {wire load estimate} 2870 220 0 0 0.15 0.15 {}
C {capa.sym} 2850 330 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 300 0 1 {name=l108 lab=pe_up}
C {lab_pin.sym} 2850 360 0 1 {name=l109 lab=vss}
T {wire load estimate} 2870 370 0 0 0.15 0.15 {}
T {dn sampled on fb delayed by d} 0 790 0 0 0.3 0.3 {}
T {delay} 0 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M31p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=da_dn}
C {lab_pin.sym} -20 900 0 0 {name=l112 lab=fb}
C {lab_pin.sym} 20 900 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M31n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l114 lab=da_dn}
C {lab_pin.sym} 20 1050 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -20 1020 0 0 {name=l116 lab=fb}
C {lab_pin.sym} 20 1020 0 1 {name=l117 lab=vss}
T {1 um NMOS keeps its on-resistance small beside R, and its gate puts about 2 fF on the input} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 960 0 0 {name=RD1 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 930 0 1 {name=l118 lab=da_dn}
C {lab_pin.sym} 300 990 0 1 {name=l119 lab=dr_dn}
C {lab_pin.sym} 280 960 0 0 {name=l120 lab=vss}
T {R and the gate capacitance below set d, 1.02 ns at tt} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=M33 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1090 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 320 1150 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l123 lab=dr_dn}
C {lab_pin.sym} 320 1120 0 1 {name=l124 lab=vss}
T {gate capacitance rather than MIM, because d at ss is then 1.15 times tt where MIM gave 1.30} 360 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M34p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l126 lab=db_dn}
C {lab_pin.sym} 580 900 0 0 {name=l127 lab=dr_dn}
C {lab_pin.sym} 620 900 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1020 0 0 {name=M34n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l129 lab=db_dn}
C {lab_pin.sym} 620 1050 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 580 1020 0 0 {name=l131 lab=dr_dn}
C {lab_pin.sym} 620 1020 0 1 {name=l132 lab=vss}
T {minimum size limits the crowbar current on the slow ramp} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M36p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 920 930 0 1 {name=l134 lab=ckb_dn}
C {lab_pin.sym} 880 900 0 0 {name=l135 lab=db_dn}
C {lab_pin.sym} 920 900 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=M36n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l137 lab=ckb_dn}
C {lab_pin.sym} 920 1050 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 880 1020 0 0 {name=l139 lab=db_dn}
C {lab_pin.sym} 920 1020 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M38p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l142 lab=ck_dn}
C {lab_pin.sym} 1180 900 0 0 {name=l143 lab=ckb_dn}
C {lab_pin.sym} 1220 900 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1020 0 0 {name=M38n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l145 lab=ck_dn}
C {lab_pin.sym} 1220 1050 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1180 1020 0 0 {name=l147 lab=ckb_dn}
C {lab_pin.sym} 1220 1020 0 1 {name=l148 lab=vss}
T {minimum size clock pair, four pass gates each} 900 840 0 0 0.2 0.2 {}
T {static master-slave flip-flop of minimum devices, which hold the level if the clock stops} 1600 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M40n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 1620 930 0 1 {name=l150 lab=m_dn}
C {lab_pin.sym} 1580 900 0 0 {name=l151 lab=ckb_dn}
C {lab_pin.sym} 1620 900 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1020 0 0 {name=M40p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 990 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 1620 1050 0 1 {name=l154 lab=m_dn}
C {lab_pin.sym} 1580 1020 0 0 {name=l155 lab=ck_dn}
C {lab_pin.sym} 1620 1020 0 1 {name=l156 lab=vdd}
T {open while ck_dn is low} 1600 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=M42p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 870 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1920 930 0 1 {name=l158 lab=mb_dn}
C {lab_pin.sym} 1880 900 0 0 {name=l159 lab=m_dn}
C {lab_pin.sym} 1920 900 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1020 0 0 {name=M42n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 990 0 1 {name=l161 lab=mb_dn}
C {lab_pin.sym} 1920 1050 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1880 1020 0 0 {name=l163 lab=m_dn}
C {lab_pin.sym} 1920 1020 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=M44p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1920 1230 0 1 {name=l166 lab=mf_dn}
C {lab_pin.sym} 1880 1200 0 0 {name=l167 lab=mb_dn}
C {lab_pin.sym} 1920 1200 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1320 0 0 {name=M44n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1290 0 1 {name=l169 lab=mf_dn}
C {lab_pin.sym} 1920 1350 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1880 1320 0 0 {name=l171 lab=mb_dn}
C {lab_pin.sym} 1920 1320 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M46n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l173 lab=mf_dn}
C {lab_pin.sym} 1620 1230 0 1 {name=l174 lab=m_dn}
C {lab_pin.sym} 1580 1200 0 0 {name=l175 lab=ck_dn}
C {lab_pin.sym} 1620 1200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=M46p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l177 lab=mf_dn}
C {lab_pin.sym} 1620 1350 0 1 {name=l178 lab=m_dn}
C {lab_pin.sym} 1580 1320 0 0 {name=l179 lab=ckb_dn}
C {lab_pin.sym} 1620 1320 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M48n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l181 lab=mb_dn}
C {lab_pin.sym} 2220 930 0 1 {name=l182 lab=s_dn}
C {lab_pin.sym} 2180 900 0 0 {name=l183 lab=ck_dn}
C {lab_pin.sym} 2220 900 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1020 0 0 {name=M48p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 990 0 1 {name=l185 lab=mb_dn}
C {lab_pin.sym} 2220 1050 0 1 {name=l186 lab=s_dn}
C {lab_pin.sym} 2180 1020 0 0 {name=l187 lab=ckb_dn}
C {lab_pin.sym} 2220 1020 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=M50p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2520 930 0 1 {name=l190 lab=pe_dn}
C {lab_pin.sym} 2480 900 0 0 {name=l191 lab=s_dn}
C {lab_pin.sym} 2520 900 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1020 0 0 {name=M50n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 990 0 1 {name=l193 lab=pe_dn}
C {lab_pin.sym} 2520 1050 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2480 1020 0 0 {name=l195 lab=s_dn}
C {lab_pin.sym} 2520 1020 0 1 {name=l196 lab=vss}
T {drives pe_dn into one flip-flop input of the logic} 2560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=M52p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2520 1230 0 1 {name=l198 lab=sf_dn}
C {lab_pin.sym} 2480 1200 0 0 {name=l199 lab=pe_dn}
C {lab_pin.sym} 2520 1200 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1320 0 0 {name=M52n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1290 0 1 {name=l201 lab=sf_dn}
C {lab_pin.sym} 2520 1350 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2480 1320 0 0 {name=l203 lab=pe_dn}
C {lab_pin.sym} 2520 1320 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M54n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l205 lab=sf_dn}
C {lab_pin.sym} 2220 1230 0 1 {name=l206 lab=s_dn}
C {lab_pin.sym} 2180 1200 0 0 {name=l207 lab=ckb_dn}
C {lab_pin.sym} 2220 1200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1320 0 0 {name=M54p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1290 0 1 {name=l209 lab=sf_dn}
C {lab_pin.sym} 2220 1350 0 1 {name=l210 lab=s_dn}
C {lab_pin.sym} 2180 1320 0 0 {name=l211 lab=ck_dn}
C {lab_pin.sym} 2220 1320 0 1 {name=l212 lab=vdd}
C {capa.sym} 2850 930 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 900 0 1 {name=l213 lab=ck_dn}
C {lab_pin.sym} 2850 960 0 1 {name=l214 lab=vss}
T {wire load estimate} 2870 970 0 0 0.15 0.15 {}
C {capa.sym} 2850 1080 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 1050 0 1 {name=l215 lab=ckb_dn}
C {lab_pin.sym} 2850 1110 0 1 {name=l216 lab=vss}
T {wire load estimate} 2870 1120 0 0 0.15 0.15 {}
C {capa.sym} 2850 1230 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2850 1200 0 1 {name=l217 lab=pe_dn}
C {lab_pin.sym} 2850 1260 0 1 {name=l218 lab=vss}
T {wire load estimate} 2870 1270 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=dn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=pe_up}
C {opin.sym} -200 0 0 0 {name=p6 lab=pe_dn}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
