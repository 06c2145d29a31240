* lodestone_iq_clockgen phase generator: interpolator phase, swing, level, duty and octave cover
.include drivers.spice
.include ../spice/phase_gen.spice

.include phase_stimulus.spice

* settled start
* Every divider latch starts at a definite level, so the I and Q squares run from the first
* ring edge. The coupling capacitors start with the charge they hold in steady running: the
* gates sit above vb by the drop of the edges' common mode once they switch, and each pair
* of gates is offset by the area that the first half period leaves behind. The deck sets
* these values from its operating point and a pilot run.
.param vstart=1 gstart_i=1 gstart_ib=1 gstart_q=1 gstart_qb=1
.ic v(xdut.xiq.master)={vdd} v(xdut.xiq.master_b)=0 v(xdut.xiq.slave)={vdd} v(xdut.xiq.slave_b)=0
.ic v(xdut.xpre1.master)={vdd} v(xdut.xpre1.master_b)=0 v(xdut.xpre1.slave)={vdd} v(xdut.xpre1.slave_b)=0
.ic v(xdut.xpre2.master)={vdd} v(xdut.xpre2.master_b)=0 v(xdut.xpre2.slave)={vdd} v(xdut.xpre2.slave_b)=0
.ic v(xdut.xinterp.vb)={vstart}
.ic v(xdut.xinterp.g_i)={gstart_i} v(xdut.xinterp.g_ib)={gstart_ib}
.ic v(xdut.xinterp.g_q)={gstart_q} v(xdut.xinterp.g_qb)={gstart_qb}

.control
set num_threads=1
option method=trap

* sample runs make only the two code sweeps
op
let flag = v(mm)
let bias = v(xdut.xinterp.vb)
setplot const
let sample = op1.flag
let vb_start = op1.bias
let runs = 3
if sample > 0.5
  let runs = 2
end

* The edges' common mode drops once they switch, by 0.10 V at tt, 0.16 V at ss and 0.07 V
* at ff. A 12.5 ns pilot at divide 2 measures the drop from its start to its last period.
let rectified = 0.1
let g_mid = vb_start + rectified
alterparam tstart = 1
alterparam p0 = 0.25
alterparam vstart = $&vb_start
alterparam gstart_i = $&g_mid
alterparam gstart_ib = $&g_mid
alterparam gstart_q = $&g_mid
alterparam gstart_qb = $&g_mid
reset
tran 25p 12.5n 0 25p
let edge_mid = (v(xdut.tri_i) + v(xdut.tri_ib) + v(xdut.tri_q) + v(xdut.tri_qb)) / 4
let edge_run = -1
meas tran edge_run avg edge_mid from=10n to=12.5n
if edge_run < 0
  echo ERROR the pilot's edge common mode was not measured
  quit 1
end
let drop = edge_mid[0] - edge_run
set drop_text = "$&drop"
let balanced_i = v(xdut.tri_i)[0] - v(xdut.tri_ib)[0]
let balanced_q = v(xdut.tri_q)[0] - v(xdut.tri_qb)[0]
set balanced_text = "($&balanced_i) ($&balanced_q)"
setplot const
let rectified = $drop_text
compose balanced values $balanced_text
print rectified

* With mismatch the balanced edge-load pairs split their tails unevenly, and the edges
* start with an offset that the running squares do not have. Their running mean is that
* of the two static states, which a single step of each gives.
let static_i = 0
let static_q = 0
let side = 0
while side < 2
  alterparam hold = $&side
  reset
  tran 25p 25p 0 25p
  let step_i = v(xdut.tri_i)[0] - v(xdut.tri_ib)[0]
  let step_q = v(xdut.tri_q)[0] - v(xdut.tri_qb)[0]
  set step_text = "($&step_i) ($&step_q)"
  setplot const
  compose step values $step_text
  let static_i = static_i + step[0] / 2
  let static_q = static_q + step[1] / 2
  let side = side + 1
end
alterparam hold = 0.5
let skew_i = balanced[0] - static_i
let skew_q = balanced[1] - static_q
print skew_i skew_q

* Divide 2 sweeps the codes in order and divide 8 in strides of nine codes, both at the
* 800 MHz ring; divide 4 holds code 5. Corner runs then hold the last code for 2.5 periods,
* for the duty cycle, and step the ring to 500, 750 and 1000 MHz for four output periods
* each.
compose run_div values 2 8 4
compose run_stride values 0 1 0

* start offsets of the I and Q gate pairs (V)
compose run_offset_i values (-0.0213) (-0.1055) (-0.055)
compose run_offset_q values 0.0162 (-0.081) 0

* The offsets were fitted at tt, where the drop is 0.1025 V, and there the short settling
* leaves no trend through the sweeps against a run that settles 150 ns. Away from that
* drop the offsets leave a slow error, and the runs settle long.
compose run_settle values 40e-9 80e-9 30e-9
if abs(rectified - 0.1025) > 0.015
  compose run_settle values 90e-9 130e-9 90e-9
end

let run = 0
while run < runs
  setplot const
  let div = run_div[run]
  let tout = div / 800e6
  let tstep = 1 / (50 * 800e6)

  let s0 = 1
  let s1 = 0
  let e1 = 0
  let e2 = 0
  let l0 = 1
  let l1 = 0
  if div > 2
    let s0 = 0
    let s1 = 1
    let e1 = 1
    let l0 = 0
    let l1 = 1
  end
  if div > 4
    let s0 = 1
    let e2 = 1
    let l0 = 1
  end

  let ts = run_settle[run]
  let td = 0.25 * tout
  let sd = run_stride[run]
  if div = 4
    let kf = 5
    let t_a = ts
    let ts = 1
  else
    let kf = 0
    let t_a = ts + 33 * tout * (1 + 1 / 32)
    if sd > 0.5
      * The count's RC does not settle between crossings 0.28 period apart, so its constant
      * is shorter than the change it gives (about 0.11 period after each crossing).
      let td = 0.097 * tout
      let t_a = ts + 10 * tout
    end
    let t_sweep = t_a
    let t_a = t_a + 2.5 * tout
  end

  * octave points, each entered through half an output period at the mean frequency
  let half = div / 2
  let t_b = t_a + half * (1 / 800e6 + 1 / 500e6) / 2 + 4 * div / 500e6
  let t_c = t_b + half * (1 / 500e6 + 1 / 750e6) / 2 + 4 * div / 750e6
  let t_end = t_c + half * (1 / 750e6 + 1 / 1e9) / 2 + 4 * div / 1e9
  let t_last = t_end + 20e-9
  if sample > 0.5
    let t_end = t_sweep
    let t_a = t_sweep + 10e-9
    let t_b = t_a + 20e-9
    let t_c = t_b + 20e-9
    let t_last = t_c + 20e-9
  end

  let g_mid = vb_start + rectified
  let g_i = g_mid + (run_offset_i[run] + skew_i) / 2
  let g_ib = g_mid - (run_offset_i[run] + skew_i) / 2
  let g_q = g_mid + (run_offset_q[run] + skew_q) / 2
  let g_qb = g_mid - (run_offset_q[run] + skew_q) / 2

  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  alterparam en1 = $&e1
  alterparam en2 = $&e2
  alterparam load0 = $&l0
  alterparam load1 = $&l1
  alterparam tstart = $&ts
  alterparam tdelay = $&td
  alterparam stride = $&sd
  alterparam kfix = $&kf
  alterparam half = $&half
  alterparam p0 = 0.25
  alterparam ta = $&t_a
  alterparam tb = $&t_b
  alterparam tc = $&t_c
  alterparam tend = $&t_last
  alterparam vstart = $&vb_start
  alterparam gstart_i = $&g_i
  alterparam gstart_ib = $&g_ib
  alterparam gstart_q = $&g_q
  alterparam gstart_qb = $&g_qb
  reset
  tran $&tstep $&t_end 0 $&tstep
  if div = 2
    set rawfile = phase_div2.raw
  end
  if div = 4
    set rawfile = phase_div4.raw
  end
  if div = 8
    set rawfile = phase_div8.raw
  end
  write $rawfile v(vdd) v(mm) v(ring_phase) v(clk_i) v(clk_p) v(xdut.ip) v(xdut.ipb) v(wi0) v(wi1) v(wi2) v(wi3) v(wi4) v(wi5) v(wq0) v(wq1) v(wq2) v(wq3) v(wq4) v(wq5)
  setplot const
  let run = run + 1
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
