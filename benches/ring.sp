ring bench: vco alone over its 16 bands and the tuning window 0.45 to 1.25 V
* Each band is read at 0.45, 0.85 and 1.25 V. Its range runs from the least to the greatest of
* these, which is what the vco bench's seven points give, because the frequency only rises
* with vctrl. A point that fails is printed without ERROR, so that signoff keeps the run and
* judges the figure: its band covers nothing and it adds one to unreachable_steps.

.include ../build/cells/bias.spice

* kit device shorthand with the symbols' junction areas
.subckt kn d g s b w=1 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt kp d g s b w=2 l=0.15
X1 d g s b sky130_fd_pr__pfet_01v8 L={l} W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1
.ends

* vcobuf's input on one side: 32 fF into its self-biased first inverter, which drives the
* gates of the second
.subckt bufin in vdd vss
XC in g sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XR g h vss sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
Xn1 h g vss vss kn w=0.6
Xp1 h g vdd vdd kp w=1.2
Xn2 m h vss vss kn w=1
Xp2 m h vdd vdd kp w=2
.ends

.param vstart=0.85
V1 vdd 0 {vdd}

* vctrl through a source resistance and the filter's R3
Vc vc 0 {vstart}
Xrc vc vsrc 0 sky130_fd_pr__res_high_po_1p41 L=4.3 mult=1 m=1
Xr3 vsrc vctrl 0 sky130_fd_pr__res_high_po_1p41 L=43 mult=1 m=1

* ivco from the bias block in lock (cal low), its other outputs into diode loads
Xbias 0 vlo vmid vhi icp ivco itail iedge vdd 0 bias
Xli icp icp 0 0 kn w=2 l=1
Xlt itail itail 0 0 kn w=2 l=1
Xle iedge iedge 0 0 kn w=2 l=1

* band code driven by tie-off sources
Vt0 b0 0 0
Vt1 b1 0 0
Vt2 b2 0 0
Vt3 b3 0 0

* The third-rise block reads v(o), so ck and ckb are the nodes o and ob here.
Xvco vctrl b0 b1 b2 b3 ivco o ob vdd 0 vco
Xla o vdd 0 bufin
Xlb ob vdd 0 bufin

* kick the ring into its differential mode
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

* Time as a node voltage for the stop conditions. A stop on time itself, set while a run is
* paused, makes ngspice place a breakpoint there, which changes the time steps.
Vclock tclock 0 pwl(0 0 1 1)

* the vco bench's options (noopiter with gmin steps of 3, device bypass)
.option method=trap klu noopiter gminfactor=3 bypass=1

.control
set num_threads=1
set probes = ( v(o) v(ob) v(tclock) )
save $probes
let nv = 3
let ftab = vector(48)*0
let bad = vector(16)*0
let fails = 0
let vddv = 0
let vh = 0
let bi = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let k = 0
let vn = 0
let fx = 0
let fguess = 1.6e9
let ratio = 1
let tstep = 0
let span = 0
* The drawn ring's supply node settles with a time constant near 8 ns from its operating
* point, so a point is read after 10 ns, within about 0.3 % of its settled frequency.
let tsettle = 10n
let tries = 0
let good = 0
let t1 = -1
let t3 = -1
let tnow = 0
let tgate = 0
let nt = 0
let rises = 0
let rows = 0
let hi = -1
let lo = 99
let tor = -1
let tq = 0
let swing = 0
let swmin = 9
let vddv = @v1[dc]

* ck swings from vss to vring (about 1.0 to 1.45 V), so its edges are timed at a third of
* vdd, near the middle of that swing, rather than at half of vdd as at the buffer's output.
let vh = vddv/3

* guesses of f(0.85 V)/f(0.45 V) and f(1.25 V)/f(0.85 V) for band 0, from the vco bench at tt
let rguess = vector(3)
let rguess[0] = 1
let rguess[1] = 1.4
let rguess[2] = 1.25

foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let bi = $b
  let bit0 = bi - 2*floor(bi/2)
  let bit1 = floor(bi/2) - 2*floor(bi/4)
  let bit2 = floor(bi/4) - 2*floor(bi/8)
  let bit3 = floor(bi/8)
  alter vt0 dc = $&bit0*$&vddv
  alter vt1 dc = $&bit1*$&vddv
  alter vt2 dc = $&bit2*$&vddv
  alter vt3 dc = $&bit3*$&vddv

  * first guess for this band from the band above at 0.45 V
  if bi > 0
    if bad[bi-1] = 0
      let fguess = ftab[(bi-1)*nv]*0.9e6
    end
  end
  let k = 0
  let good = 0
  foreach v 045 085 125
    let vn = $v/100
    alter vc dc = $&vn

    * The step gives 50 steps a cycle of a ring up to 1.15 times faster than this point is
    * expected to run, which is the point below times the band above's rise between them.
    let ratio = rguess[k]
    if k > 0 and bi > 0
      if bad[bi-1] = 0
        let ratio = ftab[(bi-1)*nv+k]/ftab[(bi-1)*nv+k-1]
      end
    end
    let tstep = 1/(50*1.15*ratio*fguess)
    let span = tsettle + 3*1.15/fguess

    * Three periods of the point below, with 3 % for the slower first edges, hold both edges.
    if k > 0 and good = 1
      let span = tsettle + 3*1.03/fguess
    end

    * The very first point has no measured neighbour. Its span suits a ring down to 0.35 of
    * the guess, which leaves room for an extracted ring at ss.
    if bi = 0 and k = 0
      let span = tsettle + 3*1.15/(0.35*fguess)
    end
    .include third_rise.inc

    let good = 1
    if tries < 9
      echo "band $b vctrl $&vn: no oscillation at ck, counted"
      let good = 0
    else

      * In the differential mode ckb rises half a period after ck. The test compares the
      * same edge on both sides, so it does not depend on the threshold.
      let tor = -1
      let tq = t1 + (t3-t1)/8
      meas tran tor when v(ob)=$&vh rise=1 td=$&tq
      if tor < 0 or abs(tor - t1 - (t3-t1)/4) > (t3-t1)/16
        echo "band $b vctrl $&vn: ring not in its differential mode, counted"
        let good = 0
      end
      let hi = -1
      let lo = 99
      meas tran hi max v(o) from=$&t1 to=$&t3
      meas tran lo min v(o) from=$&t1 to=$&t3
      if hi < 0 or lo > 98
        echo "band $b vctrl $&vn: swing not measured, counted"
        let good = 0
      end
      let swing = hi - lo
      if swing < swmin
        let swmin = swing
      end
    end
    if good = 1
      let fx = 2/(t3-t1)/1e6
      let ftab[bi*nv+k] = fx
      let fguess = fx*1e6
      echo "f_b{$b}_v{$v} = $&fx"
    else
      let bad[bi] = bad[bi] + 1
      let fails = fails + 1
    end
    let k = k + 1

    * a point that never oscillated has had its last run destroyed already
    if tries = 9
      destroy
    end
  end
end

* 50 MHz steps that no band covers, plus one for every point that failed
let fmin = vector(16)
let fmax = vector(16)
let bi = 0
while bi < 16
  let fmin[bi] = vecmin(ftab[bi*nv,bi*nv+nv-1])
  let fmax[bi] = vecmax(ftab[bi*nv,bi*nv+nv-1])
  let bi = bi + 1
end
let miss = 0
let target = 500
while target < 1001
  let hit = 0
  let bi = 0
  while bi < 16
    if bad[bi] = 0 and fmin[bi] <= target and fmax[bi] >= target
      let hit = 1
    end
    let bi = bi + 1
  end
  if hit = 0
    let miss = miss + 1
    echo "unreachable: $&target MHz"
  end
  let target = target + 50
end
let steps = miss + fails
echo "unreachable_steps = $&steps"

* the record, for which every band must have run
if fails > 0
  echo "$&fails points failed, so the range, overlap and vmid figures are withheld"
else
  let omin = 1e9
  let bi = 0
  while bi < 15
    let ov = (fmax[bi+1]-fmin[bi])/fmin[bi]*100
    if ov < omin
      let omin = ov
    end
    let bi = bi + 1
  end
  let flo = vecmin(ftab)
  let fhi = vecmax(ftab)
  let fb0 = ftab[1]
  let fb15 = ftab[15*nv+1]
  echo "f_low_mhz = $&flo"
  echo "f_high_mhz = $&fhi"
  echo "overlap_min_pct = $&omin"
  echo "f_b0_vmid_mhz = $&fb0"
  echo "f_b15_vmid_mhz = $&fb15"
  echo "swing_min_v = $&swmin"
end
echo "transient time points: $&rows"
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
