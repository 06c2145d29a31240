drift bench: does a band picked at one temperature extreme still lock at the other
* Temperature is set in .control, so the corner's own temperature is never run.
* A band is selectable where some 500 to 1000 MHz target can pick it: targets from half a
* step below to half a step above its 0.85 V frequency, plus one recount count (5 MHz).
* Margin: from the farthest such target to the nearer end of the band's 0.45 to 1.25 V range
* at the other extreme, as a share of the target.

.include vco_slice.spice

* Time as a node voltage for the stop conditions below. A stop on time itself, set while
* a run is paused, makes ngspice place a breakpoint there, which changes the time steps.
Vclock tclock 0 pwl(0 0 1 1)

* The direct Newton attempt fails at every operating point of this ring, so noopiter goes
* straight to gmin stepping, which gives the same frequencies in less time. Steps of 3
* instead of 10 in gmin take about a quarter fewer iterations to the same operating point.
* Device bypass keeps a device's last evaluation while its terminals move less than reltol
* and abstol allow, as the bias and band-bank devices mostly do within a period.
.option method=trap klu noopiter gminfactor=3 bypass=1

.control
set num_threads=1
set probes = ( v(vdd) v(o) v(tclock) )
save $probes

* tables indexed by temperature * 16 + band; range points 0.45, 0.50, 1.20, 1.25 V
let fmid = vector(32)*0
let frng = vector(128)*0
let sel = vector(16)*0
let tlo = vector(32)*0
let thi = vector(32)*0
let vpts = vector(4)
let vpts[0] = 0.45
let vpts[1] = 0.50
let vpts[2] = 1.20
let vpts[3] = 1.25
let gfac = vector(4)
let gfac[0] = 0.6
let gfac[1] = 0.65
let gfac[2] = 1.15
let gfac[3] = 1.2
let count = 5
let fails = 0
let vddv = 0
let vh = 0
let ti = 0
let bi = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let np = 0
let p = 0
let vn = 0
let fx = 0
let fguess = 1.6e9
let ffloor = 0
let tstep = 0
let span = 0
* The drawn ring's supply node settles with a time constant near 8 ns from its operating
* point, so a point is read after 10 ns, within about 0.3 % of its settled frequency.
let tsettle = 10n
let tries = 0
let t1 = -1
let t3 = -1
let hi = -1
let lo = 99
let lower = 0
let upper = 0
let pstop = 0
let tnow = 0
let tgate = 0
let nt = 0
let rises = 0
let rows = 0
let vddv = @v1[dc]
let vh = vddv/2

* pass 1: every band at 0.85 V; pass 2: the range of each selectable band
foreach pass 1 2
  let ti = 0
  foreach t -40 125
    option temp=$t

    * Band 0 when hot starts from 0.85 of its cold frequency (0.82 to 0.88 at tt, ss and
    * ff), not from the slowest band's, so its step stays near a fiftieth of its period.
    if $pass = 1 and ti = 1
      let fguess = fmid[0]*0.85e6
    end
    let bi = 0
    while bi < 16
      let np = 0
      if $pass = 1
        let np = 1
      end
      if $pass = 2 and sel[bi] > 0
        let np = 4
      end
      let bit0 = bi - 2*floor(bi/2)
      let bit1 = floor(bi/2) - 2*floor(bi/4)
      let bit2 = floor(bi/4) - 2*floor(bi/8)
      let bit3 = floor(bi/8)
      alter vt0 dc = $&bit0*$&vddv
      alter vt1 dc = $&bit1*$&vddv
      alter vt2 dc = $&bit2*$&vddv
      alter vt3 dc = $&bit3*$&vddv
      let p = 0
      let pstop = np

      * A band's 0.45 and 1.25 V points are read only by the margin from the other
      * temperature, so they are left out where the band is not selectable there.
      if np = 4
        if (ti = 0 and sel[bi] = 1) or (ti = 1 and sel[bi] = 2)
          let p = 1
          let pstop = 3
        end
      end
      while p < pstop
        let vn = 0.85
        if $pass = 2
          let vn = vpts[p]
          let fguess = fmid[ti*16+bi]*1e6*gfac[p]
        end
        alter vc dc = $&vn

        * 50 steps a cycle of a ring up to 1.15 times the guess, tsettle of start-up and the
        * three periods that hold two rising edges after it
        let tstep = 1/(50*1.15*fguess)
        let span = tsettle + 3*1.15/fguess

        * In pass 2 the span comes from a floor on the frequency instead, with 3 % for the
        * slower first edges: 0.65 of the 0.85 V frequency at 0.45 V (0.67 to 0.75 seen),
        * 1.15 of it at 1.20 V (1.19 to 1.31 seen), and the point below at 0.50 and 1.25 V.
        * The step stays as above. A floor that is too high only costs a retry.
        if $pass = 2
          let ffloor = fguess
          if p = 0
            let ffloor = fmid[ti*16+bi]*0.65e6
          end
          if p = 1 or p = 3
            let ffloor = frng[(ti*16+bi)*4+p-1]*1e6
          end
          if ffloor > 0
            let span = tsettle + 3*1.03/ffloor
          end
        end
        .include third_rise.inc
        let fx = 0
        if tries < 9
          echo "ERROR: $t C band $&bi vctrl $&vn no oscillation at out"
          let fails = fails + 1
        else
          let hi = -1
          let lo = 99
          meas tran hi max v(o) from=$&t1 to=$&t3
          meas tran lo min v(o) from=$&t1 to=$&t3
          if hi < 0.9*vddv or lo > 0.1*vddv
            echo "ERROR: $t C band $&bi vctrl $&vn vcobuf output not full swing"
            let fails = fails + 1
          end
          let fx = 2/(t3-t1)/1e6
        end
        echo "$t C band $&bi vctrl $&vn: $&fx MHz"
        if $pass = 1
          let fmid[ti*16+bi] = fx
          let fguess = fx*0.9e6
        else
          let frng[(ti*16+bi)*4+p] = fx
        end
        let p = p + 1
        destroy
      end
      let bi = bi + 1
    end
    let ti = ti + 1
  end

  * targets that can pick each band, and which bands any 500 to 1000 MHz target picks
  if $pass = 1
    let ti = 0
    while ti < 2
      let bi = 0
      while bi < 16
        let lower = 500
        let upper = 1000
        if bi < 15
          if fmid[ti*16+bi+1] >= fmid[ti*16+bi]
            echo "ERROR: band $&bi not faster than the next band"
            let fails = fails + 1
          end
          let lower = (fmid[ti*16+bi] + fmid[ti*16+bi+1])/2 - count
        end
        if bi > 0
          let upper = (fmid[ti*16+bi] + fmid[ti*16+bi-1])/2 + count
        end
        if lower < 500
          let lower = 500
        end
        if upper > 1000
          let upper = 1000
        end
        let tlo[ti*16+bi] = lower
        let thi[ti*16+bi] = upper
        if lower <= upper
          let sel[bi] = sel[bi] + 1 + ti
        end
        let bi = bi + 1
      end
      let ti = ti + 1
    end
  end
end

if fails > 0
  echo "ERROR: $&fails measurements failed, figures withheld"
else
  let worst = 1e9
  let gworst = 0
  let nsel = 0
  let bi = 0
  while bi < 16
    if sel[bi] > 0
      let nsel = nsel + 1
      let bandworst = 1e9
      let ti = 0
      while ti < 2
        let oi = 1 - ti
        if tlo[ti*16+bi] <= thi[ti*16+bi]

          * range at the other extreme over 0.45 to 1.25 V
          let rlow = vecmin(frng[(oi*16+bi)*4,(oi*16+bi)*4+3])
          let rhigh = vecmax(frng[(oi*16+bi)*4,(oi*16+bi)*4+3])
          if fmid[oi*16+bi] < rlow
            let rlow = fmid[oi*16+bi]
          end
          if fmid[oi*16+bi] > rhigh
            let rhigh = fmid[oi*16+bi]
          end
          let m = (tlo[ti*16+bi] - rlow)/tlo[ti*16+bi]*100
          let mhigh = (rhigh - thi[ti*16+bi])/thi[ti*16+bi]*100
          if mhigh < m
            let m = mhigh
          end
          if m < bandworst
            let bandworst = m
          end
        end
        let ti = ti + 1
      end

      * secant gain 0.50 to 1.20 V at each extreme
      let kcold = (frng[bi*4+2] - frng[bi*4+1])/0.70
      let khot = (frng[(16+bi)*4+2] - frng[(16+bi)*4+1])/0.70
      let gchange = (khot/kcold - 1)*100
      let shift = (fmid[16+bi]/fmid[bi] - 1)*100
      set bname = $&bi
      echo "drift_b{$bname}_pct = $&shift"
      echo "gain_drift_b{$bname}_pct = $&gchange"
      echo "margin_b{$bname}_pct = $&bandworst"
      if bandworst < worst
        let worst = bandworst
      end
      if abs(gchange) > abs(gworst)
        let gworst = gchange
      end
    end
    let bi = bi + 1
  end
  if nsel = 0
    echo "ERROR: no band selectable, figures withheld"
  else
    echo "selectable_bands = $&nsel"
    echo "drift_margin_pct = $&worst"
    echo "gain_drift_pct = $&gworst"
  end
end
echo "transient time points: $&rows"
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
