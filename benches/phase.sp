* lodestone_iq_clockgen phase generator: interpolator phase, swing, level, duty and octave cover
.include drivers.spice
.include ../spice/phase_gen.spice

.include phase_stimulus.spice

.control
set num_threads=1
option method=trap

* sample runs make only the two code sweeps
op
let flag = v(mm)
setplot const
let sample = op1.flag
let runs = 3
if sample > 0.5
  let runs = 2
end

* divide 2 sweeps the codes in order and divide 8 in strides of nine codes, both at the
* 800 MHz ring; divide 4 holds code 5. Corner runs then hold the last code for 2.5 periods,
* for the duty cycle, and step the ring to 500, 750 and 1000 MHz for 6.5 output periods
* each, so the coupling capacitors recover from each step.
* At ss the divide-by-8 output takes about 130 ns from the operating point to come within
* a degree of its final phase (the offset decays with about 20 ns), so that run settles longest.
compose run_div values 2 8 4
compose run_settle values 80e-9 130e-9 60e-9
compose run_stride values 0 1 0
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
  let t_b = t_a + 6.5 * div / 500e6
  let t_c = t_b + 6.5 * div / 750e6
  let t_end = t_c + 6.5 * div / 1000e6
  if sample > 0.5
    let t_a = t_sweep
    let t_end = t_a
    let t_b = t_a + 1e-9
    let t_c = t_a + 2e-9
    let t_a = t_a + 0.5e-9
  end
  let t_last = t_c + 1e-9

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
  alterparam ta = $&t_a
  alterparam tb = $&t_b
  alterparam tc = $&t_c
  alterparam tend = $&t_last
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
