* lodestone_iq_clockgen output dividers, mux, I/Q stage and output buffer
.include drivers.spice

.param fring=800e6 sel0=1 sel1=0 en1=0 en2=0 gate_test=0 edge=60p

* supplies, one per block for power
vdd vdd 0 {vdd}
vdd_pre1 vdd_pre1 0 {vdd}
vdd_pre2 vdd_pre2 0 {vdd}
vdd_mux vdd_mux 0 {vdd}
vdd_iq vdd_iq 0 {vdd}
vdd_out vdd_out 0 {vdd}
vdd_outq vdd_outq 0 {vdd}

* ring-like differential clock
vck cksrc 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fring-edge} {1/fring})
vckb ckbsrc 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fring-edge} {1/fring})
rck cksrc ckin 1k
rckb ckbsrc ckbin 1k
xck ckin ckmid vdd 0 clkdrv
xckb ckbin ckbmid vdd 0 clkdrv
xck2 ckmid ck vdd 0 clkdrv
xckb2 ckbmid ckb vdd 0 clkdrv
* wire load estimate
cw1 ck 0 3f
cw2 ckb 0 3f

* control levels through kit inverters
vsel0 sel0src 0 {sel0*vdd}
vsel1 sel1src 0 {sel1*vdd}
ven1 en1src 0 {en1*vdd}
ven2 en2src 0 {en2*vdd}
xsel0 sel0src sel0 vdd 0 clkdrv
xsel1 sel1src sel1 vdd 0 clkdrv
xen1 en1src en_pre1 vdd 0 clkdrv
xen2 en2src en_pre2 vdd 0 clkdrv

* output enable, toggling off the clock's grid in the gate test
* Its 3.37 ns half period walks the enable edge across the 2.5 ns output period in 0.87 ns steps.
venable enablesrc 0 pulse({vdd} {vdd*(1-gate_test)} 5n 200p 200p 3.17n 6.74n)
renable enablesrc enablein 1k
xenable enablein enable vdd 0 clkdrv

* chain under test
xpre1 ck ckb en_pre1 pre1 pre1b vdd_pre1 0 div2
xpre2 pre1 pre1b en_pre2 pre2 pre2b vdd_pre2 0 div2
xmux ck ckb pre1 pre1b pre2 pre2b sel0 sel1 mux muxb vdd_mux 0 ckmux
xiq mux muxb iq_i iq_ib iq_q iq_qb vdd_iq 0 iqdiv
xout iq_i iq_ib enable clk_i vdd_out 0 outbuf
xoutq iq_q iq_qb vdd clk_q vdd_outq 0 outbuf
* wire load estimate
cw3 iq_i 0 2f
cw4 iq_ib 0 2f
cw5 iq_q 0 2f
cw6 iq_qb 0 2f
cload clk_i 0 150f
cloadq clk_q 0 150f

* A static latch can sit at its metastable point in the operating point, so start each divider in a known state.
.ic v(xpre1.master)=0 v(xpre1.master_b)={vdd} v(xpre2.master)=0 v(xpre2.master_b)={vdd}
.ic v(xiq.master)=0 v(xiq.master_b)={vdd}

.control
set num_threads=1
option method=trap
set failures = 0
set duty_worst = 0
set ratio_errors = 0

* runs: ring MHz, total divide, gate test
compose run_ring values 800 800 800 800 1000 500 1650
compose run_div values 2 4 8 2 2 2 8
compose run_gate values 0 0 0 1 0 0 0
let runs = length(run_ring)
let run = 0

while run < runs
  let ring = run_ring[run] * 1e6
  let div = run_div[run]
  let gate = run_gate[run]
  let tout = div / ring
  let points = 50
  let periods = 4
  if div eq 2
    let points = 100
    let periods = 8
  end
  if run eq 0
    let points = 200
  end
  let tstep = 1 / (ring * points)
  let tfrom = 3e-9 + 1.9 * tout
  let tstop = 3e-9 + (2 + periods) * tout
  if gate > 0
    let tfrom = 6e-9
    let tstop = 70e-9
  end
  let s0 = 1
  let s1 = 0
  let e1 = 0
  let e2 = 0
  if div > 2
    let s0 = 0
    let s1 = 1
    let e1 = 1
  end
  if div > 4
    let s0 = 1
    let e2 = 1
  end
  alterparam fring = $&ring
  alterparam sel0 = $&s0
  alterparam sel1 = $&s1
  alterparam en1 = $&e1
  alterparam en2 = $&e2
  alterparam gate_test = $&gate
  reset
  tran $&tstep $&tstop 0 $&tstep

  let vsup = v(vdd)[0]
  let vm = vsup / 2
  let tm = time

  * edges, frequency, duty and pulse widths
  foreach node clk_i iq_i iq_q mux muxb ck ckb
    let sig = v($node)
    let n = length(sig)
    let rises = vector(400) * 0
    let falls = vector(400) * 0
    let nr = 0
    let nf = 0
    let k = 1
    while k < n
      if tm[k] > tfrom
        if sig[k-1] < vm
          if sig[k] >= vm
            let rises[nr] = tm[k-1] + (vm - sig[k-1]) * (tm[k] - tm[k-1]) / (sig[k] - sig[k-1])
            let nr = nr + 1
          end
        end
        if sig[k-1] >= vm
          if sig[k] < vm
            let falls[nf] = tm[k-1] + (sig[k-1] - vm) * (tm[k] - tm[k-1]) / (sig[k-1] - sig[k])
            let nf = nf + 1
          end
        end
      end
      let k = k + 1
    end
    let freq = 0
    let duty = 0
    let pulse_min = 1
    if nr > 2
      let j0 = 0
      if falls[0] < rises[0]
        let j0 = 1
      end
      let count = 0
      let duty_sum = 0
      let k = 0
      while k < nr - 1
        if k + j0 < nf
          let high = falls[k + j0] - rises[k]
          let low = rises[k + 1] - falls[k + j0]
          let duty_sum = duty_sum + high / (rises[k + 1] - rises[k])
          let count = count + 1
          if high < pulse_min
            let pulse_min = high
          end
          if low < pulse_min
            let pulse_min = low
          end
        end
        let k = k + 1
      end
      let freq = (nr - 1) / (rises[nr - 1] - rises[0])
      let duty = 100 * duty_sum / count
    end
    let rises_$node = rises
    let nr_$node = nr
    let freq_$node = freq
    let duty_$node = duty
    let pulse_$node = pulse_min
  end

  * output figures
  let ring_mhz = ring / 1e6
  let freq_mhz = freq_clk_i / 1e6
  echo "outdiv: run $&run ring $&ring_mhz MHz divide $&div output $&freq_mhz MHz duty $&duty_clk_i %"
  echo "outdiv: duty at mux $&duty_mux %, I $&duty_iq_i %, Q $&duty_iq_q %"
  if nr_clk_i < 4
    echo "outdiv: run $&run has $&nr_clk_i output edges, too few to measure"
    let count = $failures + 1
    set failures = $&count
  else
    let duty_err = abs(duty_clk_i - 50)
    let pulse_ns = pulse_clk_i * 1e9
    if gate > 0
      let pulse_ratio = pulse_clk_i / tout
      echo "gate_min_pulse_ns = $&pulse_ns"
      echo "gate_min_pulse_periods = $&pulse_ratio"
    else
      if abs(ring / freq_clk_i / div - 1) > 1e-3
        let count = $ratio_errors + 1
        set ratio_errors = $&count
      end
      if duty_err > $duty_worst
        set duty_worst = $&duty_err
      end
      if run eq 0
        echo "freq_div2_mhz = $&freq_mhz"
      end
      if run eq 1
        echo "freq_div4_mhz = $&freq_mhz"
      end
      if run eq 2
        echo "freq_div8_mhz = $&freq_mhz"
      end
    end
  end

  * quadrature error and power, ring at 800 MHz, divide by two
  if run eq 0
    foreach pair 0 1 2
      if $pair eq 0
        let first = rises_iq_i
        let second = rises_iq_q
        let n1 = nr_iq_i
        let n2 = nr_iq_q
        let share = 0.25
      end
      if $pair eq 1
        let first = rises_mux
        let second = rises_muxb
        let n1 = nr_mux
        let n2 = nr_muxb
        let share = 0.5
      end
      if $pair eq 2
        let first = rises_ck
        let second = rises_ckb
        let n1 = nr_ck
        let n2 = nr_ckb
        let share = 0.5
      end
      let error = 1
      if n1 > 3
        let j0 = 0
        if second[0] < first[0]
          let j0 = 1
        end
        let error_sum = 0
        let count = 0
        let k = 0
        while k < n1 - 1
          if k + j0 < n2
            let period = first[k + 1] - first[k]
            let error_sum = error_sum + (second[k + j0] - first[k]) - share * period
            let count = count + 1
          end
          let k = k + 1
        end
        let error = 1e12 * error_sum / count
      end
      let error_$pair = error
    end
    if abs(error_0) > 100
      echo "outdiv: I and Q edges missing or out of quadrature"
      let count = $failures + 1
      set failures = $&count
    else
      let skew_ps = abs(error_0)
      let skew_block_ps = abs(error_0 - error_2)
      echo "iq_skew_ps = $&skew_ps"
      echo "iq_skew_block_ps = $&skew_block_ps"
    end
    echo "outdiv: signed errors in ps, I to Q $&error_0, mux rails $&error_1, clock rails $&error_2"
    let t1 = tstop - periods * tout
    let k1 = 0
    while tm[k1] < t1
      let k1 = k1 + 1
    end
    let last = length(tm) - 1
    let span = tm[last] - tm[k1]
    foreach supply vdd_pre1 vdd_pre2 vdd_mux vdd_iq vdd_out
      let charge = integ(i($supply))
      let i_$supply = (charge[last] - charge[k1]) / span
    end
    let p_mux = -1e3 * vsup * i_vdd_mux
    let p_iq = -1e3 * vsup * i_vdd_iq
    let p_out = -1e3 * vsup * i_vdd_out
    let p_total = -1e3 * vsup * (i_vdd_pre1 + i_vdd_pre2 + i_vdd_mux + i_vdd_iq + i_vdd_out)
    echo "outdiv_power_mw = $&p_total"
    echo "power_ckmux_mw = $&p_mux"
    echo "power_iqdiv_mw = $&p_iq"
    echo "power_outbuf_mw = $&p_out"
  end

  * divider power with both stages running, ring at 800 MHz
  if run eq 2
    let t1 = tstop - periods * tout
    let k1 = 0
    while tm[k1] < t1
      let k1 = k1 + 1
    end
    let last = length(tm) - 1
    let span = tm[last] - tm[k1]
    foreach supply vdd_pre1 vdd_pre2
      let charge = integ(i($supply))
      let i_$supply = (charge[last] - charge[k1]) / span
    end
    let p_pre1 = -1e3 * vsup * i_vdd_pre1
    let p_pre2 = -1e3 * vsup * i_vdd_pre2
    echo "power_div2_first_mw = $&p_pre1"
    echo "power_div2_second_mw = $&p_pre2"
  end

  destroy all
  let run = run + 1
end

echo "duty_err_pct = $duty_worst"
echo "ratio_errors = $ratio_errors"
echo "measure_failures = $failures"
.endc
.end
