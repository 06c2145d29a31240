* pll_core: detector to feedback divider

.subckt pll_core ref pfd_rst band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 force_lo force_hi force_mid vlo vhi vmid icp ivco ck ckb fb vctrl vtune pe_up pe_dn
+ vdd vss

* detector and pump
xpfd ref fb pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 icp vctrl vdd vss cp

* phase-error sampler, each output loaded by the logic's input flip-flop
xpe ref fb up dn pe_up pe_dn vdd vss pesample
xpin_up pe_up vdd vss logic_pin
xpin_dn pe_dn vdd vss logic_pin

* filter
xlpf vctrl force_lo force_hi force_mid vlo vhi vmid vtune vdd vss lpf

* ring and its buffer
xvco vtune band0 band1 band2 band3 ivco ring ringb vdd vss vco
xbuf ring ringb ck ckb vdd vss vcobuf

* feedback divider
xdiv ck n0 n1 n2 n3 n4 fb vdd vss fbdiv
.ends

* D input of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1), whose first stage is an inverter of these sizes
.subckt logic_pin d vdd vss
xn db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xp db d vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends
