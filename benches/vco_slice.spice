* Ring bench slice: vco on tie-off band sources, its vcobuf and the gates the buffer drives

.param vstart=0.85

* kit device shorthand with the symbols' junction areas
.subckt kn d g s b w=1 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt kp d g s b w=2 l=0.15
X1 d g s b sky130_fd_pr__pfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt slice vsrc b0 b1 b2 b3 vddr vddb out outb vdd vss
* vctrl through the filter's R3
Xr3 vsrc vctrl vss sky130_fd_pr__res_high_po_1p41 L=43 mult=1 m=1

* ivco from the bias block in lock (cal low), its other outputs into diode loads
Xbias vss vlo vmid vhi icp ivco itail iedge vdd vss bias
Xli icp icp vss vss kn w=2 l=1
Xlt itail itail vss vss kn w=2 l=1
Xle iedge iedge vss vss kn w=2 l=1
Xvco vctrl b0 b1 b2 b3 ivco ck ckb vddr vss vco
Xbuf ck ckb out outb vddb vss vcobuf
* first 2/3 cell clock input (about 5 fF)
Xtn t out vss vss kn w=1
Xtp t out vdd vdd kp w=2
* divide-by-two clock inputs (about 10 fF a side)
Xdn1 d1 out vss vss kn w=2
Xdp1 d1 out vdd vdd kp w=4
Xdn2 d2 outb vss vss kn w=2
Xdp2 d2 outb vdd vdd kp w=4
.ends

V1 vdd 0 {vdd}
Vc vc 0 {vstart}
Xrc vc vsrc 0 sky130_fd_pr__res_high_po_1p41 L=4.3 mult=1 m=1

* band code driven by tie-off sources, supplies metered
Vr vdd vr 0
Vb vdd vb 0
Vt0 b0 0 0
Vt1 b1 0 0
Vt2 b2 0 0
Vt3 b3 0 0
Xs vsrc b0 b1 b2 b3 vr vb o ob vdd 0 slice

* kick the ring into its differential mode
.ic v(xs.xvco.a1)=0 v(xs.xvco.b1)={vdd}
