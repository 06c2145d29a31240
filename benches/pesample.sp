* pesample bench: phase-error threshold of the sampler behind the detector, for fb late and fb early

vdd vdd 0 {vdd}
vpe vpe 0 {vdd}
vctl vctl 0 0.85

.param lag0=100p step=20p

.subckt drv in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* D input of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1), as the logic's input pin
.subckt logic_pin d vdd vss
xn db d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xp db d vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Detector with its pump and the sampler. fb's period differs from ref's by the step, so its lag
* grows by one step a cycle from lag0 (a negative step and lag0 make fb lead).
.subckt stage rst vdd vpe vctl lag0=0 step=0
vref rs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb fs 0 pulse(0 {vdd} {2n + lag0} 100p 100p 9.9n {20n + step})
rref rs rsi 1k
rfb fs fsi 1k
xdr rsi ref vdd 0 drv
xdf fsi fb vdd 0 drv
xpfd ref fb rst up upb dn dnb vdd 0 pfd
xrf fbias 0 0 sky130_fd_pr__res_high_po_0p35 L=60 mult=1 m=1
xmf0 fbias fbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xmf1 icp fbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcp up upb dn dnb vdd vdd 0 vdd vdd 0 icp vctl vdd 0 cp
xpe ref fb up dn pe_up pe_dn vpe 0 pesample
xlu pe_up vdd 0 logic_pin
xld pe_dn vdd 0 logic_pin
.ends

* detector reset, released before the first edge
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rsts rsti 1k
xdrst rsti rst vdd 0 drv

xlate rst vdd vpe vctl stage lag0={lag0} step={step}
xearly rst vdd vdd vctl stage lag0={-lag0} step={-step}

.control
set num_threads=1
option trap
let ncyc = 50
tran 5p 1.005u 0 50p
let vh = 0.5 * v(vdd)[0]
let failed = 0

* clock delay d, from the input pin to the sampler's own clock, fifth cycle
let tr = 9e99
let tc = 9e99
meas tran tr when v(xlate.ref)=$&vh rise=5
meas tran tc when v(xlate.xpe.ck_up)=$&vh rise=5
let dr = 9e99
let dc = 9e99
meas tran dr when v(xearly.fb)=$&vh rise=5
meas tran dc when v(xearly.xpe.ck_dn)=$&vh rise=5
if tr > 1e90 or tc > 1e90 or dr > 1e90 or dc > 1e90
  let failed = failed + 1
else
  let d_up_ns = 1e9 * (tc - tr)
  let d_dn_ns = 1e9 * (dc - dr)
end

* Each cycle's sample is read 10 ns after its edge, pe_up in the late stage and pe_dn in the
* early one, and the other output must stay low.
let threshold = vector(2)
let stray = 0 * vector(2)
let sidx = 0
foreach st xlate xearly
  let first = -1
  let flips = 0
  let last = 0
  let k = 1
  while k <= ncyc
    let te = 9e99
    if sidx = 0
      meas tran te when v({$st}.ref)=$&vh rise=$&k
    else
      meas tran te when v({$st}.fb)=$&vh rise=$&k
    end
    if te > 1e90
      let failed = failed + 1
      break
    end
    let at = te + 10n
    let hv = 9e99
    let ov = 9e99
    if sidx = 0
      meas tran hv find v({$st}.pe_up) at=$&at
      meas tran ov find v({$st}.pe_dn) at=$&at
    else
      meas tran hv find v({$st}.pe_dn) at=$&at
      meas tran ov find v({$st}.pe_up) at=$&at
    end
    if hv > 1e90 or ov > 1e90
      let failed = failed + 1
      break
    end
    let bit = hv gt vh
    if ov > vh
      let stray[sidx] = stray[sidx] + 1
    end
    if bit <> last
      let flips = flips + 1
      if first < 0
        let first = k
      end
    end
    let last = bit
    let k = k + 1
  end

  * the sweep must cross exactly once, from low to high
  if flips <> 1 or first < 2
    let failed = failed + 1
    echo "error: $st read $&flips changes, first high sample at cycle $&first"
  else
    let lags = vector(2)
    let j = 0
    let kk = first - 1
    while j < 2
      let a = 9e99
      let b = 9e99
      meas tran a when v({$st}.ref)=$&vh rise=$&kk
      meas tran b when v({$st}.fb)=$&vh rise=$&kk
      if a > 1e90 or b > 1e90
        let failed = failed + 1
      end
      let lags[j] = abs(b - a)
      let j = j + 1
      let kk = kk + 1
    end
    let threshold[sidx] = 1e9 * mean(lags)
  end
  let sidx = sidx + 1
end

* sampler supply, over ten reference cycles of the late stage
let ipe = 9e99
meas tran ipe avg i(vpe) from=102n to=302n
if ipe > 1e90
  let failed = failed + 1
end
let pesample_power_uw = -1e6 * ipe * v(vdd)[0]

if failed = 0
  let th_up = threshold[0]
  let th_dn = threshold[1]
  let stray_up = stray[1]
  let stray_dn = stray[0]
  echo "d_up_ns = $&d_up_ns"
  echo "d_dn_ns = $&d_dn_ns"
  echo "threshold_up_ns = $&th_up"
  echo "threshold_dn_ns = $&th_dn"
  echo "stray_up_samples = $&stray_up"
  echo "stray_dn_samples = $&stray_dn"
  echo "pesample_power_uw = $&pesample_power_uw"
else
  echo "error: $&failed measures failed, figures withheld"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
