v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vring decoupling, 0.8 pF} 1860 2720 0 0 0.2 0.2 {}
T {timer current, about ivco / 16} 60 2980 0 0 0.2 0.2 {}
T {timer mirror} 420 2980 0 0 0.2 0.2 {}
T {timer source into CT} 780 2980 0 0 0.2 0.2 {}
T {timer, 1.8 pF, about 3 us to the inverter's trip at tt} 1140 2980 0 0 0.2 0.2 {}
T {en high until CT charges} 1500 2980 0 0 0.2 0.2 {}
T {long L limits the crowbar current on the slow ramp} 1860 2980 0 0 0.2 0.2 {}
T {RF bypass, about 1 k, so the mirror gate settles with the bias at power-up} 2220 2980 0 0 0.2 0.2 {}
T {The 50 kHz low-pass takes about 26 us to bring the fixed part within 1 % at ss, far longer than the sequencer's start-up step.} 60 3160 0 0 0.2 0.2 {}
T {MBY shorts RF from power-up until CT reaches the inverter's trip, and stays off after that, so restarts never disturb the filter.} 60 3185 0 0 0.2 0.2 {}
T {mirror gate low-pass, about 320 k at tt} 2220 2720 0 0 0.2 0.2 {}
T {8.2 pF plus about 2 pF of MBM gate, 50 kHz with RF} 2580 2720 0 0 0.2 0.2 {}
T {ring supply, 11 x the reference, about 2.7 mA at vctrl 0.85} 1500 2720 0 0 0.2 0.2 {}
T {mirror input, lvt for headroom at ss} 1140 2720 0 0 0.2 0.2 {}
T {fixed part, 11 x ivco, sets how far a band tunes, 8/4 because its own flicker is not filtered} 780 2720 0 0 0.2 0.2 {}
T {ivco termination, 8/4 for 16 x less flicker power than 2/1} 420 2720 0 0 0.2 0.2 {}
T {degeneration, 2.3 k sets the tuning gain} 60 2720 0 0 0.2 0.2 {}
T {V-to-I, wide lvt in weak inversion keeps gm R high at vctrl 0.5} 2580 2460 0 0 0.2 0.2 {}
T {wire load estimate} 2220 2460 0 0 0.2 0.2 {}
T {wire load estimate} 1860 2460 0 0 0.2 0.2 {}
T {wire load estimate} 1500 2200 0 0 0.2 0.2 {}
T {wire load estimate} 1140 1940 0 0 0.2 0.2 {}
T {wire load estimate} 780 1680 0 0 0.2 0.2 {}
T {wire load estimate} 420 1420 0 0 0.2 0.2 {}
T {wire load estimate} 60 1160 0 0 0.2 0.2 {}
T {band switch, 8 units, Ron C well under a period} 2580 900 0 0 0.2 0.2 {}
T {band unit 4.8 um square, 8 x, sets the 14 % top band step} 2220 900 0 0 0.2 0.2 {}
T {band switch, 4 units, Ron C well under a period} 1860 900 0 0 0.2 0.2 {}
T {band unit 4.8 um square, 4 x, sets the 14 % top band step} 1500 900 0 0 0.2 0.2 {}
T {band switch, 2 units, Ron C well under a period} 1140 900 0 0 0.2 0.2 {}
T {band unit 4.8 um square, 2 x, sets the 14 % top band step} 780 900 0 0 0.2 0.2 {}
T {band switch, 1 units, Ron C well under a period} 420 900 0 0 0.2 0.2 {}
T {band unit 4.8 um square, 1 x, sets the 14 % top band step} 60 900 0 0 0.2 0.2 {}
T {cross-coupling at 0.19 of the ring inverter, keeps ck and ckb apart} 1500 120 0 0 0.2 0.2 {}
T {ring pull-up, lvt at its least L 0.35, well on vring} 420 120 0 0 0.2 0.2 {}
T {ring pull-down, lvt and L 0.3 for speed with low flicker} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNa0 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=a1}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=ck}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MPa0 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l5 lab=vring}
C {lab_pin.sym} 380 230 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 380 200 0 1 {name=l7 lab=vring}
C {lab_pin.sym} 340 200 0 0 {name=l8 lab=ck}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MNb0 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l9 lab=b1}
C {lab_pin.sym} 740 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l12 lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=MPb0 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l13 lab=vring}
C {lab_pin.sym} 1100 230 0 1 {name=l14 lab=b1}
C {lab_pin.sym} 1100 200 0 1 {name=l15 lab=vring}
C {lab_pin.sym} 1060 200 0 0 {name=l16 lab=ckb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=MXNa0 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l17 lab=ckb}
C {lab_pin.sym} 1460 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l20 lab=ck}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MXPa0 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l21 lab=vring}
C {lab_pin.sym} 1820 230 0 1 {name=l22 lab=ckb}
C {lab_pin.sym} 1820 200 0 1 {name=l23 lab=vring}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=ck}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 200 0 0 {name=MXNb0 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l25 lab=ck}
C {lab_pin.sym} 2180 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2180 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2140 200 0 0 {name=l28 lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 200 0 0 {name=MXPb0 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l29 lab=vring}
C {lab_pin.sym} 2540 230 0 1 {name=l30 lab=ck}
C {lab_pin.sym} 2540 200 0 1 {name=l31 lab=vring}
C {lab_pin.sym} 2500 200 0 0 {name=l32 lab=ckb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 460 0 0 {name=MNa1 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 20 490 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 460 0 0 {name=l36 lab=a1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 460 0 0 {name=MPa1 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l37 lab=vring}
C {lab_pin.sym} 380 490 0 1 {name=l38 lab=a2}
C {lab_pin.sym} 380 460 0 1 {name=l39 lab=vring}
C {lab_pin.sym} 340 460 0 0 {name=l40 lab=a1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 460 0 0 {name=MNb1 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l41 lab=b2}
C {lab_pin.sym} 740 490 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 740 460 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 700 460 0 0 {name=l44 lab=b1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 460 0 0 {name=MPb1 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l45 lab=vring}
C {lab_pin.sym} 1100 490 0 1 {name=l46 lab=b2}
C {lab_pin.sym} 1100 460 0 1 {name=l47 lab=vring}
C {lab_pin.sym} 1060 460 0 0 {name=l48 lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 460 0 0 {name=MXNa1 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 1460 490 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1460 460 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 460 0 0 {name=l52 lab=a1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=MXPa1 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l53 lab=vring}
C {lab_pin.sym} 1820 490 0 1 {name=l54 lab=b1}
C {lab_pin.sym} 1820 460 0 1 {name=l55 lab=vring}
C {lab_pin.sym} 1780 460 0 0 {name=l56 lab=a1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 460 0 0 {name=MXNb1 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 430 0 1 {name=l57 lab=a1}
C {lab_pin.sym} 2180 490 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2180 460 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2140 460 0 0 {name=l60 lab=b1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 460 0 0 {name=MXPb1 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 430 0 1 {name=l61 lab=vring}
C {lab_pin.sym} 2540 490 0 1 {name=l62 lab=a1}
C {lab_pin.sym} 2540 460 0 1 {name=l63 lab=vring}
C {lab_pin.sym} 2500 460 0 0 {name=l64 lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MNa2 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=ck}
C {lab_pin.sym} 20 750 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l68 lab=a2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 720 0 0 {name=MPa2 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l69 lab=vring}
C {lab_pin.sym} 380 750 0 1 {name=l70 lab=ck}
C {lab_pin.sym} 380 720 0 1 {name=l71 lab=vring}
C {lab_pin.sym} 340 720 0 0 {name=l72 lab=a2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 720 0 0 {name=MNb2 L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l73 lab=ckb}
C {lab_pin.sym} 740 750 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 740 720 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 700 720 0 0 {name=l76 lab=b2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 720 0 0 {name=MPb2 L=0.35 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l77 lab=vring}
C {lab_pin.sym} 1100 750 0 1 {name=l78 lab=ckb}
C {lab_pin.sym} 1100 720 0 1 {name=l79 lab=vring}
C {lab_pin.sym} 1060 720 0 0 {name=l80 lab=b2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 720 0 0 {name=MXNa2 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l81 lab=b2}
C {lab_pin.sym} 1460 750 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 720 0 0 {name=l84 lab=a2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 720 0 0 {name=MXPa2 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l85 lab=vring}
C {lab_pin.sym} 1820 750 0 1 {name=l86 lab=b2}
C {lab_pin.sym} 1820 720 0 1 {name=l87 lab=vring}
C {lab_pin.sym} 1780 720 0 0 {name=l88 lab=a2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 720 0 0 {name=MXNb2 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l89 lab=a2}
C {lab_pin.sym} 2180 750 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2180 720 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2140 720 0 0 {name=l92 lab=b2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 720 0 0 {name=MXPb2 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 690 0 1 {name=l93 lab=vring}
C {lab_pin.sym} 2540 750 0 1 {name=l94 lab=a2}
C {lab_pin.sym} 2540 720 0 1 {name=l95 lab=vring}
C {lab_pin.sym} 2500 720 0 0 {name=l96 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 980 0 0 {name=Cck0 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 1 {name=l97 lab=ck}
C {lab_pin.sym} 0 1010 0 1 {name=l98 lab=sck0}
C {sky130_fd_pr/nfet_01v8.sym} 360 980 0 0 {name=MSck0 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 950 0 1 {name=l99 lab=sck0}
C {lab_pin.sym} 380 1010 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 380 980 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 340 980 0 0 {name=l102 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 980 0 0 {name=Cck1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l103 lab=ck}
C {lab_pin.sym} 720 1010 0 1 {name=l104 lab=sck1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 980 0 0 {name=MSck1 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 950 0 1 {name=l105 lab=sck1}
C {lab_pin.sym} 1100 1010 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1100 980 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l108 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 980 0 0 {name=Cck2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 1440 950 0 1 {name=l109 lab=ck}
C {lab_pin.sym} 1440 1010 0 1 {name=l110 lab=sck2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=MSck2 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 950 0 1 {name=l111 lab=sck2}
C {lab_pin.sym} 1820 1010 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1820 980 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1780 980 0 0 {name=l114 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 980 0 0 {name=Cck3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 2160 950 0 1 {name=l115 lab=ck}
C {lab_pin.sym} 2160 1010 0 1 {name=l116 lab=sck3}
C {sky130_fd_pr/nfet_01v8.sym} 2520 980 0 0 {name=MSck3 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 950 0 1 {name=l117 lab=sck3}
C {lab_pin.sym} 2540 1010 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2540 980 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2500 980 0 0 {name=l120 lab=band3}
C {capa.sym} 0 1240 0 0 {name=Cwck m=1 value=5f}
C {lab_pin.sym} 0 1210 0 1 {name=l121 lab=ck}
C {lab_pin.sym} 0 1270 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1240 0 0 {name=Ca10 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 1210 0 1 {name=l123 lab=a1}
C {lab_pin.sym} 360 1270 0 1 {name=l124 lab=sa10}
C {sky130_fd_pr/nfet_01v8.sym} 720 1240 0 0 {name=MSa10 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l125 lab=sa10}
C {lab_pin.sym} 740 1270 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 740 1240 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 700 1240 0 0 {name=l128 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1240 0 0 {name=Ca11 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 1080 1210 0 1 {name=l129 lab=a1}
C {lab_pin.sym} 1080 1270 0 1 {name=l130 lab=sa11}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1240 0 0 {name=MSa11 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 1 {name=l131 lab=sa11}
C {lab_pin.sym} 1460 1270 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1460 1240 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1420 1240 0 0 {name=l134 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1240 0 0 {name=Ca12 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 1210 0 1 {name=l135 lab=a1}
C {lab_pin.sym} 1800 1270 0 1 {name=l136 lab=sa12}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1240 0 0 {name=MSa12 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1210 0 1 {name=l137 lab=sa12}
C {lab_pin.sym} 2180 1270 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2180 1240 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2140 1240 0 0 {name=l140 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1240 0 0 {name=Ca13 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 2520 1210 0 1 {name=l141 lab=a1}
C {lab_pin.sym} 2520 1270 0 1 {name=l142 lab=sa13}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSa13 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l143 lab=sa13}
C {lab_pin.sym} 20 1530 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l145 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=band3}
C {capa.sym} 360 1500 0 0 {name=Cwa1 m=1 value=5f}
C {lab_pin.sym} 360 1470 0 1 {name=l147 lab=a1}
C {lab_pin.sym} 360 1530 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1500 0 0 {name=Ca20 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l149 lab=a2}
C {lab_pin.sym} 720 1530 0 1 {name=l150 lab=sa20}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1500 0 0 {name=MSa20 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 1 {name=l151 lab=sa20}
C {lab_pin.sym} 1100 1530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1100 1500 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1060 1500 0 0 {name=l154 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1500 0 0 {name=Ca21 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 1440 1470 0 1 {name=l155 lab=a2}
C {lab_pin.sym} 1440 1530 0 1 {name=l156 lab=sa21}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MSa21 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l157 lab=sa21}
C {lab_pin.sym} 1820 1530 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1780 1500 0 0 {name=l160 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1500 0 0 {name=Ca22 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 2160 1470 0 1 {name=l161 lab=a2}
C {lab_pin.sym} 2160 1530 0 1 {name=l162 lab=sa22}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1500 0 0 {name=MSa22 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l163 lab=sa22}
C {lab_pin.sym} 2540 1530 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2540 1500 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2500 1500 0 0 {name=l166 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=Ca23 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l167 lab=a2}
C {lab_pin.sym} 0 1790 0 1 {name=l168 lab=sa23}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MSa23 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l169 lab=sa23}
C {lab_pin.sym} 380 1790 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 380 1760 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 340 1760 0 0 {name=l172 lab=band3}
C {capa.sym} 720 1760 0 0 {name=Cwa2 m=1 value=5f}
C {lab_pin.sym} 720 1730 0 1 {name=l173 lab=a2}
C {lab_pin.sym} 720 1790 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1760 0 0 {name=Cckb0 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 1730 0 1 {name=l175 lab=ckb}
C {lab_pin.sym} 1080 1790 0 1 {name=l176 lab=sckb0}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=MSckb0 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 1 {name=l177 lab=sckb0}
C {lab_pin.sym} 1460 1790 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1460 1760 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 1760 0 0 {name=l180 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1760 0 0 {name=Cckb1 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 1 {name=l181 lab=ckb}
C {lab_pin.sym} 1800 1790 0 1 {name=l182 lab=sckb1}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1760 0 0 {name=MSckb1 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1730 0 1 {name=l183 lab=sckb1}
C {lab_pin.sym} 2180 1790 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2180 1760 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2140 1760 0 0 {name=l186 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1760 0 0 {name=Cckb2 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 2520 1730 0 1 {name=l187 lab=ckb}
C {lab_pin.sym} 2520 1790 0 1 {name=l188 lab=sckb2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MSckb2 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l189 lab=sckb2}
C {lab_pin.sym} 20 2050 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l191 lab=vss}
C {lab_pin.sym} -20 2020 0 0 {name=l192 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2020 0 0 {name=Cckb3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 360 1990 0 1 {name=l193 lab=ckb}
C {lab_pin.sym} 360 2050 0 1 {name=l194 lab=sckb3}
C {sky130_fd_pr/nfet_01v8.sym} 720 2020 0 0 {name=MSckb3 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1990 0 1 {name=l195 lab=sckb3}
C {lab_pin.sym} 740 2050 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 740 2020 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 700 2020 0 0 {name=l198 lab=band3}
C {capa.sym} 1080 2020 0 0 {name=Cwckb m=1 value=5f}
C {lab_pin.sym} 1080 1990 0 1 {name=l199 lab=ckb}
C {lab_pin.sym} 1080 2050 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2020 0 0 {name=Cb10 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 1990 0 1 {name=l201 lab=b1}
C {lab_pin.sym} 1440 2050 0 1 {name=l202 lab=sb10}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2020 0 0 {name=MSb10 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1990 0 1 {name=l203 lab=sb10}
C {lab_pin.sym} 1820 2050 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1820 2020 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1780 2020 0 0 {name=l206 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 2020 0 0 {name=Cb11 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 2160 1990 0 1 {name=l207 lab=b1}
C {lab_pin.sym} 2160 2050 0 1 {name=l208 lab=sb11}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2020 0 0 {name=MSb11 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1990 0 1 {name=l209 lab=sb11}
C {lab_pin.sym} 2540 2050 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2540 2020 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2500 2020 0 0 {name=l212 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2280 0 0 {name=Cb12 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 1 {name=l213 lab=b1}
C {lab_pin.sym} 0 2310 0 1 {name=l214 lab=sb12}
C {sky130_fd_pr/nfet_01v8.sym} 360 2280 0 0 {name=MSb12 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2250 0 1 {name=l215 lab=sb12}
C {lab_pin.sym} 380 2310 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 380 2280 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 340 2280 0 0 {name=l218 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2280 0 0 {name=Cb13 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 720 2250 0 1 {name=l219 lab=b1}
C {lab_pin.sym} 720 2310 0 1 {name=l220 lab=sb13}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2280 0 0 {name=MSb13 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2250 0 1 {name=l221 lab=sb13}
C {lab_pin.sym} 1100 2310 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1100 2280 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1060 2280 0 0 {name=l224 lab=band3}
C {capa.sym} 1440 2280 0 0 {name=Cwb1 m=1 value=5f}
C {lab_pin.sym} 1440 2250 0 1 {name=l225 lab=b1}
C {lab_pin.sym} 1440 2310 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2280 0 0 {name=Cb20 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2250 0 1 {name=l227 lab=b2}
C {lab_pin.sym} 1800 2310 0 1 {name=l228 lab=sb20}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2280 0 0 {name=MSb20 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2250 0 1 {name=l229 lab=sb20}
C {lab_pin.sym} 2180 2310 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2180 2280 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2140 2280 0 0 {name=l232 lab=band0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 2280 0 0 {name=Cb21 model=cap_mim_m3_1 W=4.8 L=4.8 MF=2 spiceprefix=X}
C {lab_pin.sym} 2520 2250 0 1 {name=l233 lab=b2}
C {lab_pin.sym} 2520 2310 0 1 {name=l234 lab=sb21}
C {sky130_fd_pr/nfet_01v8.sym} 0 2540 0 0 {name=MSb21 L=0.15 W=1.6 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2510 0 1 {name=l235 lab=sb21}
C {lab_pin.sym} 20 2570 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 20 2540 0 1 {name=l237 lab=vss}
C {lab_pin.sym} -20 2540 0 0 {name=l238 lab=band1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2540 0 0 {name=Cb22 model=cap_mim_m3_1 W=4.8 L=4.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 360 2510 0 1 {name=l239 lab=b2}
C {lab_pin.sym} 360 2570 0 1 {name=l240 lab=sb22}
C {sky130_fd_pr/nfet_01v8.sym} 720 2540 0 0 {name=MSb22 L=0.15 W=1.6 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2510 0 1 {name=l241 lab=sb22}
C {lab_pin.sym} 740 2570 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 740 2540 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 700 2540 0 0 {name=l244 lab=band2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2540 0 0 {name=Cb23 model=cap_mim_m3_1 W=4.8 L=4.8 MF=8 spiceprefix=X}
C {lab_pin.sym} 1080 2510 0 1 {name=l245 lab=b2}
C {lab_pin.sym} 1080 2570 0 1 {name=l246 lab=sb23}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2540 0 0 {name=MSb23 L=0.15 W=1.6 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2510 0 1 {name=l247 lab=sb23}
C {lab_pin.sym} 1460 2570 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 1460 2540 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1420 2540 0 0 {name=l250 lab=band3}
C {capa.sym} 1800 2540 0 0 {name=Cwb2 m=1 value=5f}
C {lab_pin.sym} 1800 2510 0 1 {name=l251 lab=b2}
C {lab_pin.sym} 1800 2570 0 1 {name=l252 lab=vss}
C {capa.sym} 2160 2540 0 0 {name=Cwvring m=1 value=10f}
C {lab_pin.sym} 2160 2510 0 1 {name=l253 lab=vring}
C {lab_pin.sym} 2160 2570 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 2540 0 0 {name=MV L=0.5 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 2510 0 1 {name=l255 lab=pd}
C {lab_pin.sym} 2540 2570 0 1 {name=l256 lab=sv}
C {lab_pin.sym} 2540 2540 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2500 2540 0 0 {name=l258 lab=vctrl}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 2800 0 0 {name=RV L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 1 {name=l259 lab=sv}
C {lab_pin.sym} 0 2830 0 1 {name=l260 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 2800 0 0 {name=MB L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2770 0 1 {name=l262 lab=ivco}
C {lab_pin.sym} 380 2830 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 380 2800 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 340 2800 0 0 {name=l265 lab=ivco}
C {sky130_fd_pr/nfet_01v8.sym} 720 2800 0 0 {name=MBM L=4 W=8 nf=1 mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2770 0 1 {name=l266 lab=pd}
C {lab_pin.sym} 740 2830 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 740 2800 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 700 2800 0 0 {name=l269 lab=ivf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2800 0 0 {name=MPD L=0.5 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2770 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1100 2830 0 1 {name=l271 lab=pd}
C {lab_pin.sym} 1100 2800 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 1060 2800 0 0 {name=l273 lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2800 0 0 {name=MPR L=0.5 W=80 nf=16 mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 1460 2830 0 1 {name=l275 lab=vring}
C {lab_pin.sym} 1460 2800 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 1420 2800 0 0 {name=l277 lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2800 0 0 {name=CDEC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 1 {name=l278 lab=vring}
C {lab_pin.sym} 1800 2830 0 1 {name=l279 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 2800 0 0 {name=RF L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 2770 0 1 {name=l280 lab=ivco}
C {lab_pin.sym} 2160 2830 0 1 {name=l281 lab=ivf}
C {lab_pin.sym} 2140 2800 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 2800 0 0 {name=CF model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 2770 0 1 {name=l283 lab=ivf}
C {lab_pin.sym} 2520 2830 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MSC L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l285 lab=sup}
C {lab_pin.sym} 20 3090 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 20 3060 0 1 {name=l287 lab=vss}
C {lab_pin.sym} -20 3060 0 0 {name=l288 lab=ivco}
C {sky130_fd_pr/pfet_01v8.sym} 360 3060 0 0 {name=MSP L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3030 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 380 3090 0 1 {name=l290 lab=sup}
C {lab_pin.sym} 380 3060 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 340 3060 0 0 {name=l292 lab=sup}
C {sky130_fd_pr/pfet_01v8.sym} 720 3060 0 0 {name=MST L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3030 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 740 3090 0 1 {name=l294 lab=tm}
C {lab_pin.sym} 740 3060 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 700 3060 0 0 {name=l296 lab=sup}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 3060 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 3030 0 1 {name=l297 lab=tm}
C {lab_pin.sym} 1080 3090 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3060 0 0 {name=MEP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3030 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1460 3090 0 1 {name=l300 lab=en}
C {lab_pin.sym} 1460 3060 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1420 3060 0 0 {name=l302 lab=tm}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3060 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 1 {name=l303 lab=en}
C {lab_pin.sym} 1820 3090 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 1820 3060 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1780 3060 0 0 {name=l306 lab=tm}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3060 0 0 {name=MBY L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3030 0 1 {name=l307 lab=ivco}
C {lab_pin.sym} 2180 3090 0 1 {name=l308 lab=ivf}
C {lab_pin.sym} 2180 3060 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 2140 3060 0 0 {name=l310 lab=en}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ivco}
C {opin.sym} -400 240 0 0 {name=p7 lab=ck}
C {opin.sym} -400 280 0 0 {name=p8 lab=ckb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
