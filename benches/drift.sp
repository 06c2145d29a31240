drift bench: does a band picked at one temperature extreme still lock at the other
* Temperature is set in .control, so the corner's own temperature is never run.
* Margin: target half a step from band b at 0.85 V where b was chosen, to the nearer end of b's range at the other extreme.

.include vco_slice.spice

.option method=trap klu

.control
set num_threads=1
save v(vdd) v(o) v(ob)

* tables indexed by temperature * 16 + band
let fmid = vector(32)*0
let flow = vector(32)*0
let fhigh = vector(32)*0
let vpoint = vector(4)
let vpoint[0] = 0.45
let vpoint[1] = 0.85
let vpoint[2] = 1.25
let vpoint[3] = 0.85
let fails = 0
let vddv = 0
let vh = 0
let ti = 0
let bi = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let p = 0
let vn = 0
let fx = 0
let span = 0
let t1 = -1
let t4 = -1
let hi = -1
let lo = 99
let worst = 1e9
let fchosen = 0
let fslower = 0
let half = 0
let rlow = 0
let rhigh = 0
let target = 0
let edge = 0
let m = 0
let bandworst = 0
let stepworst = 0
let shift = 0
op
let vddv = v(vdd)
let vh = vddv/2
destroy

* frequency table at both extremes
let ti = 0
foreach t -40 125
  option temp=$t
  foreach b 00 01 04 07 10 14
    let bi = $b
    let p = 0
    while p < 4
      let code = bi
      if p = 3
        let code = bi + 1
      end
      let bit0 = code - 2*floor(code/2)
      let bit1 = floor(code/2) - 2*floor(code/4)
      let bit2 = floor(code/4) - 2*floor(code/8)
      let bit3 = floor(code/8)
      alter vt0 dc = $&bit0*$&vddv
      alter vt1 dc = $&bit1*$&vddv
      alter vt2 dc = $&bit2*$&vddv
      alter vt3 dc = $&bit3*$&vddv
      let vn = vpoint[p]
      alter vc dc = $&vn

      * three periods after 5 ns, one longer retry for a slow ring
      let span = 24n
      while span < 100n
        tran 12p $&span
        let t1 = -1
        let t4 = -1
        meas tran t1 when v(o)=$&vh rise=1 td=5n
        meas tran t4 when v(o)=$&vh rise=4 td=5n
        if t1 > 0 and t4 > t1
          let span = 1
        else
          let span = span*3
        end
      end
      let fx = 0
      if t1 < 0 or t4 <= t1
        echo "ERROR: $t C band $&code vctrl $&vn no oscillation at out"
        let fails = fails + 1
      else
        let hi = -1
        let lo = 99
        meas tran hi max v(o) from=$&t1 to=$&t4
        meas tran lo min v(o) from=$&t1 to=$&t4
        if hi < 0.9*vddv or lo > 0.1*vddv
          echo "ERROR: $t C band $&code vctrl $&vn vcobuf output not full swing"
          let fails = fails + 1
        end
        let fx = 3/(t4-t1)/1e6
      end
      echo "$t C band $&code vctrl $&vn: $&fx MHz"
      if p = 0
        let flow[ti*16+bi] = fx
      end
      if p = 1
        let fmid[ti*16+bi] = fx
      end
      if p = 2
        let fhigh[ti*16+bi] = fx
      end
      if p = 3
        let fmid[ti*16+code] = fx
      end
      let p = p + 1
      destroy
    end
  end
  let ti = ti + 1
end

if fails > 0
  echo "ERROR: $&fails measurements failed, figures withheld"
else
  foreach b 00 01 04 07 10 14
    let bi = $b
    let bandworst = 1e9
    let stepworst = 0
    let ti = 0
    while ti < 2

      * window around the band where it was chosen
      let fchosen = fmid[ti*16+bi]
      let fslower = fmid[ti*16+bi+1]
      if fslower >= fchosen
        echo "ERROR: band $b not faster than the next band"
        let fails = fails + 1
      end
      let half = (fchosen/fslower - 1)/2
      if half > stepworst
        let stepworst = half
      end

      * range at the other extreme
      let rlow = flow[(1-ti)*16+bi]
      let rhigh = fhigh[(1-ti)*16+bi]
      if rlow > rhigh
        let rlow = fhigh[(1-ti)*16+bi]
        let rhigh = flow[(1-ti)*16+bi]
      end
      if fmid[(1-ti)*16+bi] < rlow
        let rlow = fmid[(1-ti)*16+bi]
      end
      if fmid[(1-ti)*16+bi] > rhigh
        let rhigh = fmid[(1-ti)*16+bi]
      end

      let edge = -1
      while edge < 2
        let target = fchosen*(1 + edge*half)
        let m = target - rlow
        if rhigh - target < m
          let m = rhigh - target
        end
        let m = m/target*100
        if m < bandworst
          let bandworst = m
        end
        let edge = edge + 2
      end
      let ti = ti + 1
    end
    let shift = (fmid[16+bi]/fmid[bi] - 1)*100
    let stepworst = stepworst*100
    echo "drift_b{$b}_pct = $&shift"
    echo "step_b{$b}_pct = $&stepworst"
    echo "margin_b{$b}_pct = $&bandworst"
    if bandworst < worst
      let worst = bandworst
    end
  end
  if fails > 0
    echo "ERROR: band order wrong, drift_margin_pct withheld"
  else
    echo "drift_margin_pct = $&worst"
  end
end
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
