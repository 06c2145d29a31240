* lodestone_iq_clockgen phase generator: interpolator phase error by source, 400 MHz, code sweep
.include drivers.spice
.include ../spice/phase_gen.spice

.include phase_stimulus.spice

.control
set num_threads=1
option method=trap

* 800 MHz ring, divide by 2, the 32 codes after 80 ns of settling, one an output period
tran 25p 170n 0 25p
write phase_sources.raw v(vdd) v(mm) v(ring_phase) v(clk_i) v(clk_p) v(xdut.ip) v(xdut.ipb) v(xdut.xinterp.sum) v(xdut.xinterp.sumb) v(xdut.xinterp.g_i) v(xdut.xinterp.g_ib) v(xdut.xinterp.g_q) v(xdut.xinterp.g_qb) v(wi0) v(wi1) v(wi2) v(wi3) v(wi4) v(wi5) v(wq0) v(wq1) v(wq2) v(wq3) v(wq4) v(wq5)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
