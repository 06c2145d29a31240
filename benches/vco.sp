vco bench: 16 bands of vco + vcobuf over vctrl 0.45 to 1.25 V
* One slice per run, from vco_slice.spice.
* Overlap of adjacent bands is (fmax(b+1) - fmin(b)) / fmin(b) * 100, with band b+1 the slower one.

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
set probes = ( v(vdd) v(o) v(ob) i(vr) i(vb) v(xs.xvco.vring) v(xs.xvco.sck3) v(tclock) )
save $probes
let nv = 7
let ftab = vector(112)*0
let ptab = vector(112)*0
let btab = vector(112)*0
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
let tstep = 0
let span = 0
* The drawn ring's supply node settles with a time constant near 8 ns from its operating
* point, so a point is read after 10 ns, within about 0.3 % of its settled frequency.
let tsettle = 10n
let tries = 0
let good = 0
let t1 = -1
let t3 = -1
let plate = 9
let vrmax = 0
let tnow = 0
let tgate = 0
let nt = 0
let rises = 0
let rows = 0
let vddv = @v1[dc]
let vh = vddv/2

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
    let fguess = ftab[(bi-1)*nv]*0.9e6
  end
  let k = 0
  foreach v 045 050 065 085 105 120 125
    let vn = $v/100
    alter vc dc = $&vn

    * Step and length follow the expected frequency: 50 steps a cycle of a ring up to
    * 1.15 times faster, tsettle of start-up and the three periods that hold two rising
    * edges after it, with two longer retries.
    let tstep = 1/(50*1.15*fguess)
    let span = tsettle + 3*1.15/fguess

    * Within a band the frequency only rises with vctrl, so three periods of the point
    * below, with 3 % for the slower first edges, always hold both edges.
    if k > 0 and good = 1
      let span = tsettle + 3*1.03/fguess
    end

    * The very first point has no measured neighbour: its step suits a ring of up to
    * 1.84 GHz and its span one of down to 830 MHz (band 0 at 0.45 V runs near 1.05 GHz
    * at ss and -40 C).
    if bi = 0 and k = 0
      let span = tsettle + 3*1.15/(0.6*fguess)
    end
    .include third_rise.inc
    let good = 1
    if tries < 9
      echo "ERROR: band $b vctrl $&vn no oscillation at out"
      let fails = fails + 1
      let good = 0
      let t1 = 3n
      let t3 = 5n
    end
    let ir = -1
    let ib = -1
    let hi = -1
    let lo = 99
    let hib = -1
    let lob = 99
    meas tran ir avg i(vr) from=$&t1 to=$&t3
    meas tran ib avg i(vb) from=$&t1 to=$&t3
    meas tran hi max v(o) from=$&t1 to=$&t3
    meas tran lo min v(o) from=$&t1 to=$&t3
    meas tran hib max v(ob) from=$&t1 to=$&t3
    meas tran lob min v(ob) from=$&t1 to=$&t3
    let vrn = -1
    meas tran vrn avg v(xs.xvco.vring) from=$&t1 to=$&t3
    if vrn <= 0
      echo "ERROR: band $b vctrl $&vn vring not measured"
      let fails = fails + 1
    end
    if vrn > vrmax
      let vrmax = vrn
    end

    * The MSB plate on ck is off in bands 0 to 7, and its node starts low, so the plate
    * starts where its hold keeps it.
    if bit3 = 0
      let pl = 99
      meas tran pl min v(xs.xvco.sck3) from=$&t1 to=$&t3
      if pl > 98
        echo "ERROR: band $b vctrl $&vn off plate not measured"
        let fails = fails + 1
      end
      if pl < plate
        let plate = pl
      end
    end
    if ir <= 0 or ib <= 0
      echo "ERROR: band $b vctrl $&vn supply current not measured"
      let fails = fails + 1
    end
    if hi < 0.9*vddv or hib < 0.9*vddv or lo > 0.1*vddv or lob > 0.1*vddv
      echo "ERROR: band $b vctrl $&vn vcobuf output not full swing"
      let fails = fails + 1
    end

    * the two halves must run in antiphase: outb falls within an eighth of a period of out rising
    let tob = -1
    let tq = t1 - (t3-t1)/8
    meas tran tob when v(ob)=$&vh fall=1 td=$&tq
    if tob < 0 or abs(tob - t1) > (t3-t1)/16
      echo "ERROR: band $b vctrl $&vn ring not in its differential mode"
      let fails = fails + 1
    end
    let fx = 2/(t3-t1)/1e6
    let ftab[bi*nv+k] = fx
    let ptab[bi*nv+k] = ir*vddv*1e3
    let btab[bi*nv+k] = ib*vddv*1e3
    if good = 1
      echo "f_b{$b}_v{$v} = $&fx"
      let fguess = fx*1e6
    end
    let k = k + 1
    destroy
  end
end

if fails > 0
  echo "ERROR: $&fails measurements failed, summary figures withheld"
else
  let fmin = vector(16)
  let fmax = vector(16)
  let gerr = 0
  let tmin = 1e9
  foreach b 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let bi = $b
    let fmin[bi] = vecmin(ftab[bi*nv,bi*nv+nv-1])
    let fmax[bi] = vecmax(ftab[bi*nv,bi*nv+nv-1])
    let tune = (fmax[bi]/fmin[bi]-1)*100
    if tune < tmin
      let tmin = tune
    end

    * secant 0.50 to 1.20 V against each local segment inside it
    let kv = (ftab[bi*nv+5]-ftab[bi*nv+1])/0.70
    let seg = vector(4)
    let seg[0] = (ftab[bi*nv+2]-ftab[bi*nv+1])/0.15
    let seg[1] = (ftab[bi*nv+3]-ftab[bi*nv+2])/0.20
    let seg[2] = (ftab[bi*nv+4]-ftab[bi*nv+3])/0.20
    let seg[3] = (ftab[bi*nv+5]-ftab[bi*nv+4])/0.15
    let err = vecmax(abs(seg/kv-1))*100
    if err > gerr
      let gerr = err
    end
    echo "kvco_b{$b} = $&kv"
  end

  * overlap of each band with the next slower one
  let omin = 1e9
  let bi = 0
  while bi < 15
    let ov = (fmax[bi+1]-fmin[bi])/fmin[bi]*100
    if ov < omin
      let omin = ov
    end
    let bi = bi + 1
  end

  * 50 MHz steps that no band covers
  let miss = 0
  let target = 500
  while target < 1001
    let hit = 0
    let bi = 0
    while bi < 16
      if fmin[bi] <= target and fmax[bi] >= target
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

  * power at the point nearest 800 MHz
  let dist = abs(ftab-800)
  let near = 0
  let i = 0
  while i < 112
    if dist[i] < dist[near]
      let near = i
    end
    let i = i + 1
  end
  let flo = vecmin(ftab)
  let fhi = vecmax(ftab)
  let fnear = ftab[near]
  let pring = ptab[near]
  let pbuf = btab[near]
  let pmid = ptab[3]
  let bnear = floor(near/nv)
  let fb0 = ftab[3]
  let fb15 = ftab[15*nv+3]
  echo "power point: band $&bnear at $&fnear MHz"
  echo "f_b0_vmid_mhz = $&fb0"
  echo "f_b15_vmid_mhz = $&fb15"
  echo "f_low_mhz = $&flo"
  echo "f_high_mhz = $&fhi"
  echo "overlap_min_pct = $&omin"
  echo "unreachable_steps = $&miss"
  echo "tuning_min_pct = $&tmin"
  let headroom = vddv - vrmax
  echo "gain_linearity_pct = $&gerr"
  echo "mirror_headroom_v = $&headroom"
  echo "off_plate_min_v = $&plate"
  echo "ring_power_mw = $&pring"
  echo "vcobuf_power_mw = $&pbuf"
  echo "ring_power_vmid_mw = $&pmid"
end
echo "transient time points: $&rows"
shell python3 $ROOT/benches/cpu_time.py
.endc

.end
