* fbdiv: feedback divider, N = 8 to 31 from n4..n0

.subckt fbdiv in n0 n1 n2 n3 n4 fb vdd vss
xret in mod0 ck fb vdd vss retime

* 2/3 chain
x0 ck mod1 n0 vdd c1 mod0 vdd vss div23
x1 c1 mod2 n1 vdd c2 mod1 vdd vss div23
x2 c2 mod3 n2 vdd c3 mod2 vdd vss div23

* n4 low takes the last cell out by forcing mod3 high, so the chain stops at 8 to 15
x3 c3 vdd n3 n4 c4 mod3 vdd vss div23
.ends
