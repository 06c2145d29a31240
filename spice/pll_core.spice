* pll_core: detector to feedback divider

.subckt pll_core ref pfd_rst band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 force_lo force_hi force_mid vlo vhi vmid icp ivco ck ckb fb vctrl vtune vdd vss

* detector and pump
xpfd ref fb pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb code0 code1 code2 code3 code4 code5 icp vctrl vdd vss cp

* filter
xlpf vctrl force_lo force_hi force_mid vlo vhi vmid vtune vdd vss lpf

* ring and its buffer
xvco vtune band0 band1 band2 band3 ivco ring ringb vdd vss vco
xbuf ring ringb ck ckb vdd vss vcobuf

* feedback divider
xdiv ck n0 n1 n2 n3 n4 fb vdd vss fbdiv
.ends
