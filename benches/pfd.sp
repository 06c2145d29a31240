* pfd bench: reset delay, up and dn skew, pulse widths around zero offset, release from rst

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vctl vctl 0 0.85

.subckt drv in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* detector with its pump as load, fb offset by dt (positive: fb late)
.subckt stage rs rst vdd vddp vctl dt=0
vfb fs 0 pulse(0 {vdd} {2n + dt} 100p 100p 9.9n 20n)
rref rs rsi 1k
rfb fs fsi 1k
xdr rsi ref vdd 0 drv
xdf fsi fb vdd 0 drv
xpfd ref fb rst up upb dn dnb vddp 0 pfd
xrf fbias 0 0 sky130_fd_pr__res_high_po_0p35 L=60 mult=1 m=1
xmf0 fbias fbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xmf1 icp fbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcp up upb dn dnb vdd vdd 0 vdd vdd 0 icp vctl vdd 0 cp
.ends

vref rs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)

* detector reset, released before the first edge
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rsts rsti 1k
xdrst rsti rst vdd 0 drv

xm100 rs rst vdd vdd vctl stage dt=-100p
xm20 rs rst vdd vdd vctl stage dt=-20p
xz rs rst vdd vddp vctl stage dt=0
xp20 rs rst vdd vdd vctl stage dt=20p
xp100 rs rst vdd vdd vctl stage dt=100p

* release cases, each stage with its own rst
.subckt hold rst vdd rel=0
vrst rsts 0 pwl(0 {vdd} {rel} {vdd} {rel + 100p} 0)
rrst rsts rsti 1k
xdrst rsti rst vdd 0 drv
.ends

* ref high at release, just after its edge, with fb 10 ns behind
xhref rst_ref vdd hold rel=2.5n
xrel_ref rs rst_ref vdd vdd vctl stage dt=10n

* fb high, while ref has risen and fallen during the hold
xhfb rst_fb vdd hold rel=13n
xrel_fb rs rst_fb vdd vdd vctl stage dt=5n

* both high
xhboth rst_both vdd hold rel=9.5n
xrel_both rs rst_both vdd vdd vctl stage dt=5n

* both low, each after an edge during the hold
xhlow rst_low vdd hold rel=19n
xrel_low rs rst_low vdd vdd vctl stage dt=5n

.control
set num_threads=1
option trap
tran 5p 48n 0 5p
let vh = 0.5 * v(vdd)[0]
let failed = 0

* pulse widths, first pulse after 40 ns
let wu = vector(5)
let wd = vector(5)
let k = 0
foreach st xm100 xm20 xz xp20 xp100
  let w1 = 9e99
  let w2 = 9e99
  meas tran w1 trig v({$st}.up) val=$&vh td=40n rise=1 targ v({$st}.up) val=$&vh td=40n fall=1
  meas tran w2 trig v({$st}.dn) val=$&vh td=40n rise=1 targ v({$st}.dn) val=$&vh td=40n fall=1
  if w1 > 1e90 or w2 > 1e90
    let failed = failed + 1
  else
    let wu[k] = 1e12 * w1
    let wd[k] = 1e12 * w2
    let a = wu[k]
    let b = wd[k]
    echo "width_up_$st = $&a"
    echo "width_dn_$st = $&b"
  end
  let k = k + 1
end

* aligned inputs, edge times at the detector pins
let tr = 9e99
let tf = 9e99
let tur = 9e99
let tdr = 9e99
let tuf = 9e99
let tdf = 9e99
let tbuf = 9e99
let tbdf = 9e99
let tbur = 9e99
let tbdr = 9e99
meas tran tr when v(xz.ref)=$&vh td=40n rise=1
meas tran tf when v(xz.fb)=$&vh td=40n rise=1
meas tran tur when v(xz.up)=$&vh td=40n rise=1
meas tran tdr when v(xz.dn)=$&vh td=40n rise=1
meas tran tuf when v(xz.up)=$&vh td=40n fall=1
meas tran tdf when v(xz.dn)=$&vh td=40n fall=1
meas tran tbuf when v(xz.upb)=$&vh td=40n fall=1
meas tran tbdf when v(xz.dnb)=$&vh td=40n fall=1
meas tran tbur when v(xz.upb)=$&vh td=40n rise=1
meas tran tbdr when v(xz.dnb)=$&vh td=40n rise=1
let edges = vector(10)
let edges[0] = tr
let edges[1] = tf
let edges[2] = tur
let edges[3] = tdr
let edges[4] = tuf
let edges[5] = tdf
let edges[6] = tbuf
let edges[7] = tbdf
let edges[8] = tbur
let edges[9] = tbdr
if vecmax(edges) > 1e90
  let failed = failed + 1
end
let skew = vector(4)
let skew[0] = (tur - tr) - (tdr - tf)
let skew[1] = tuf - tdf
let skew[2] = (tbuf - tr) - (tbdf - tf)
let skew[3] = tbur - tbdr
let up_dn_skew_ps = 1e12 * vecmax(abs(skew))
let reset_delay_ps = 1e12 * min(tuf - tur, tdf - tdr)
let up_delay_ps = 1e12 * (tur - tr)

* up minus dn width against input offset near zero, 1 when there is no dead zone
let deadzone_gain = ((wu[3] - wd[3]) - (wu[1] - wd[1])) / 40

let ipwr = 9e99
meas tran ipwr avg i(vddp) from=17n to=37n
if ipwr > 1e90
  let failed = failed + 1
end
let pfd_power_mw = -1e3 * ipwr * v(vdd)[0]

* release: first up and dn edges after rst falls at the pin, in ns from the release
foreach st ref fb both low
  let trel = 9e99
  meas tran trel when v(rst_{$st})=$&vh fall=1
  if trel > 1e90
    let failed = failed + 1
  else
    let ur = 9e99
    let uf = 9e99
    let dr = 9e99
    let df = 9e99
    meas tran ur when v(xrel_{$st}.up)=$&vh td=$&trel rise=1
    meas tran uf when v(xrel_{$st}.up)=$&vh td=$&trel fall=1
    meas tran dr when v(xrel_{$st}.dn)=$&vh td=$&trel rise=1
    meas tran df when v(xrel_{$st}.dn)=$&vh td=$&trel fall=1
    if ur > 1e90 or uf > 1e90 or dr > 1e90 or df > 1e90
      let failed = failed + 1
    else
      let a = 1e9 * (ur - trel)
      let b = 1e9 * (uf - ur)
      let c = 1e9 * (dr - trel)
      let d = 1e9 * (df - dr)
      let r = 1e9 * trel
      echo "release_{$st}_at_ns = $&r"
      echo "release_{$st}_up_start_ns = $&a"
      echo "release_{$st}_up_width_ns = $&b"
      echo "release_{$st}_dn_start_ns = $&c"
      echo "release_{$st}_dn_width_ns = $&d"
    end
  end
end

if failed = 0
  echo "reset_delay_ps = $&reset_delay_ps"
  echo "up_dn_skew_ps = $&up_dn_skew_ps"
  echo "up_delay_ps = $&up_delay_ps"
  echo "deadzone_gain = $&deadzone_gain"
  echo "pfd_power_mw = $&pfd_power_mw"
else
  echo "error: $&failed measures failed, figures withheld"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
