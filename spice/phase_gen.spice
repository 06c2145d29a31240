* lodestone_iq_clockgen phase generator

.subckt phase_gen ck ckb sel0 sel1 en_pre1 en_pre2 load0 load1 wi0 wi1 wi2 wi3 wi4 wi5
+ wq0 wq1 wq2 wq3 wq4 wq5 en_i en_p itail iedge clk_i clk_p vdd vss

* output divide
xpre1 ck ckb en_pre1 pre1 pre1b vdd vss div2
xpre2 pre1 pre1b en_pre2 pre2 pre2b vdd vss div2
xmux ck ckb pre1 pre1b pre2 pre2b sel0 sel1 mux muxb vdd vss ckmux
xiq mux muxb i ib q qb vdd vss iqdiv

* triangles and interpolator
xload i ib q qb load0 load1 iedge tri_i tri_ib tri_q tri_qb vdd vss edgeload
xinterp tri_i tri_ib tri_q tri_qb wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5
+ itail ip ipb vdd vss interp

* output buffers
* The spare buffer on Q is held off and only balances the load on the I/Q outputs.
xbuf_i i ib en_i clk_i vdd vss outbuf
xbuf_p ip ipb en_p clk_p vdd vss outbuf
xbuf_q q qb vss clk_q vdd vss outbuf

* wire load estimates
cw_mux mux vss 2f
cw_muxb muxb vss 2f
cw_i i vss 3f
cw_ib ib vss 3f
cw_q q vss 3f
cw_qb qb vss 3f
cw_ip ip vss 2f
cw_ipb ipb vss 2f
.ends
