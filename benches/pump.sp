* pump bench: current against code, up and down match over vctrl, charge per locked cycle

.option chgtol=1e-16

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}

* icp feeds, one bias cell for each pump, cal low as in lock
vcal cal 0 0
xba cal vloa vmida vhia icpa ivcoa itaila iedgea vdd 0 bias
xbd cal vlod vmidd vhid icpd ivcod itaild iedged vdd 0 bias
xbl cal vlol vmidl vhil icpl ivcol itaill iedgel vdd 0 bias
vmi icpl icpl_in 0

* code bits, tied to vdd or vss from the control section
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* static pumps, one up and one down, on a common swept vctrl
vctl vsw 0 0.85
vma vsw vca 0
vmd vsw vcd 0
xcpa vdd 0 0 vdd c0 c1 c2 c3 c4 c5 icpa vca vdd 0 cp
xcpd 0 vdd vdd 0 c0 c1 c2 c3 c4 c5 icpd vcd vdd 0 cp

* clock drivers with real edges
.subckt drv in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends

vref rs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb fs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref rs rsi 1k
rfb fs fsi 1k
xdr rsi ref vdd 0 drv
xdf fsi fb vdd 0 drv

* detector reset, released before the first edge
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rsts rsti 1k
xdrst rsti rst vdd 0 drv

* locked detector and pump
xpfd ref fb rst up upb dn dnb vddp 0 pfd
vlock vlk 0 0.85
xcpl up upb dn dnb c0 c1 c2 c3 c4 c5 icpl_in vlk vddc 0 cp

.control
set num_threads=1
option trap
setplot new
set rp = $curplot
let failed = 0

op
set ap = $curplot
setplot $rp
let vs = {$ap}.vdd
let icp_feed_ua = 1e6 * {$ap}.vmi#branch
destroy $ap

* current against code
let iup = vector(64)
let idn = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let lv = vs * (rest - 2 * floor(rest / 2))
    alter vc$&bit dc = $&lv
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  set ap = $curplot
  setplot $rp
  let iup[code] = -1e6 * {$ap}.vma#branch
  let idn[code] = 1e6 * {$ap}.vmd#branch
  destroy $ap
  let code = code + 1
end

let icp_code_min_ua = iup[0]
let icp_code_max_ua = iup[63]
let step = vector(63)
let k = 0
while k < 63
  let step[k] = 100 * (iup[k + 1] - iup[k]) / iup[k]
  let k = k + 1
end
let icp_step_max_pct = vecmax(abs(step))
let icp_step_min_pct = vecmin(step)
let dnup = vecmax(abs(200 * (iup - idn) / (iup + idn)))

* reset code, the one nearest 31 uA
let reset_code = 0
let k = 0
while k < 64
  if abs(iup[k] - 31) < abs(iup[reset_code] - 31)
    let reset_code = k
  end
  let k = k + 1
end
let icp_reset_ua = iup[reset_code]

* up and down match over vctrl at code 0, the reset code and code 63
let checked = vector(3)
let checked[1] = reset_code
let checked[2] = 63
let updn_mismatch_pct = 0
let n = 0
while n < 3
  let rest = checked[n]
  let bit = 0
  while bit < 6
    let lv = vs * (rest - 2 * floor(rest / 2))
    alter vc$&bit dc = $&lv
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  dc vctl 0.45 1.25 0.05
  set ap = $curplot
  setplot $rp
  let up_ua = -1e6 * {$ap}.vma#branch
  let dn_ua = 1e6 * {$ap}.vmd#branch
  let mm = vecmax(abs(200 * (up_ua - dn_ua) / (up_ua + dn_ua)))
  if n = 0
    echo "updn_mismatch_code0_pct = $&mm"
  end
  if n = 1
    echo "updn_mismatch_reset_pct = $&mm"
  end
  if n = 2
    echo "updn_mismatch_code63_pct = $&mm"
  end
  if mm > updn_mismatch_pct
    let updn_mismatch_pct = mm
  end
  destroy $ap
  let n = n + 1
end

* locked detector at the reset code, ref and fb edges aligned
let rest = reset_code
let bit = 0
while bit < 6
  let lv = vs * (rest - 2 * floor(rest / 2))
  alter vc$&bit dc = $&lv
  let rest = floor(rest / 2)
  let bit = bit + 1
end

let offset_ps = 0
let cp_power_mw = 0
foreach vlevel 0.45 0.85 1.25
  alter vlock dc = $vlevel
  tran 5p 140n 0 20p
  set ap = $curplot
  let q = 9e99
  let ic = 9e99
  meas tran q integ i(vlock) from=57n to=137n
  meas tran ic avg i(vddc) from=57n to=137n
  setplot $rp
  let q = {$ap}.q
  let ic = {$ap}.ic
  destroy $ap
  if q > 1e90 or ic > 1e90
    let failed = failed + 1
  else
    let off = 1e12 * (q / 4) / (icp_reset_ua * 1e-6)
    echo "offset_vctrl$vlevel = $&off"
    if abs(off) > offset_ps
      let offset_ps = abs(off)
    end
    if $vlevel eq 0.85
      let cp_power_mw = -1e3 * ic * vs
    end
  end
end

echo "icp_feed_ua = $&icp_feed_ua"
echo "icp_code_min_ua = $&icp_code_min_ua"
echo "icp_code_max_ua = $&icp_code_max_ua"
echo "icp_step_max_pct = $&icp_step_max_pct"
echo "icp_step_min_pct = $&icp_step_min_pct"
echo "icp_reset_code = $&reset_code"
echo "icp_reset_ua = $&icp_reset_ua"
echo "updn_code_mismatch_pct = $&dnup"
echo "updn_mismatch_pct = $&updn_mismatch_pct"
if failed = 0
  echo "offset_ps = $&offset_ps"
  echo "cp_power_mw = $&cp_power_mw"
else
  echo "error: $&failed measures failed, offset_ps and cp_power_mw withheld"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
