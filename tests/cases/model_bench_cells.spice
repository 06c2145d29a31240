* cut-down cells for the model bench's netlist tests, written by hand

.subckt pfd ref fb rst up upb dn dnb vdd vss
XN1 up ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends

.subckt vco vctrl band0 band1 band2 band3 ivco ck ckb vdd vss
*.PININFO vctrl:I
XMV pd vctrl sv vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=200 nf=20
XRV vss sv vss sky130_fd_pr__res_high_po_1p41 l=23 mult=1 m=1
XMB ivco ivco vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1
XMBM pd ivco vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5
+ w=40 nf=8
XMPR vring pd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=8
XN1 a1 ck vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=20 nf=4
XP1 a1 ck vring vring sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=4
XN2 b1 ckb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.3 w=20 nf=4
Cw1 a1 vss 5f m=1
.ends
