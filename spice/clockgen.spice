* clockgen: the whole IP below the logic

.subckt clockgen ref pfd_rst cal band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 force_lo force_hi force_mid sel0 sel1 en_pre1 en_pre2 load0 load1
+ wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 en_i en_p clk_i clk_p fb vctrl pe_up pe_dn vdd vss

* bias and force levels
xbias cal vlo vmid vhi icp ivco itail iedge vdd vss bias

* synthesiser
xcore ref pfd_rst band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 force_lo force_hi force_mid vlo vhi vmid icp ivco ck ckb fb vctrl vtune pe_up pe_dn
+ vdd vss pll_core

* phase generator
xphase ck ckb sel0 sel1 en_pre1 en_pre2 load0 load1
+ wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 en_i en_p itail iedge clk_i clk_p vdd vss phase_gen
.ends
