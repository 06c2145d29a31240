* fbdiv bench: every loop ratio, fed by the ring at its fastest and slowest band

.include ../spice/fbdiv.spice

.param band=0 vtune=1.25 fclk=1e9 tstart=5n
.param k0='band-2*floor(band/2)' k1='floor(band/2)-2*floor(band/4)' k2='floor(band/4)-2*floor(band/8)'
.param k3='floor(band/8)-2*floor(band/16)'

* One run a band steps the ratio through 8 and 10 to 20. Each ratio holds for 3 N + 6 clock
* cycles: at most N to the first fb edge, one fb period that the change may still reach
* through the retimer, then one whole fb period that is counted.
.param c1='30/fclk+tstart' c2='c1+36/fclk' c3='c2+39/fclk' c4='c3+42/fclk' c5='c4+45/fclk'
.param c6='c5+48/fclk' c7='c6+51/fclk' c8='c7+54/fclk' c9='c8+57/fclk' c10='c9+60/fclk'
.param c11='c10+63/fclk' c12='c11+66/fclk' te=20p
.option method=trap klu

* Loose truncation control, so the step is set by the fiftieth-of-a-cycle limit and not by
* every internal edge of the chain. The bench counts edges and times nothing finer.
.option trtol=20

* supplies, the divider on its own for power
vsup vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* ring bias from the bias block in lock, its other outputs into diode loads
xbias 0 vlo vmid vhi icp ivco itail iedge vdd 0 bias
xli icp icp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xlt itail itail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xle iedge iedge 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* control voltage through the filter's R3, band code tied off
vc vc 0 {vtune}
xr3 vc vctrl 0 sky130_fd_pr__res_high_po_1p41 L=43 mult=1 m=1
vk0 band0 0 {vdd*k0}
vk1 band1 0 {vdd*k1}
vk2 band2 0 {vdd*k2}
vk3 band3 0 {vdd*k3}

xvco vctrl band0 band1 band2 band3 ivco ring ringb vdd 0 vco
xbuf ring ringb clk clkb vdd 0 vcobuf

* phase generator's first divide-by-two, about 10 fF on each buffer output
xd1 d1 clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd2 d1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xd3 d2 clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd4 d2 clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ratio bits, as the register would write them: 8, 10, 11 ... 20
vn0 n0 0 pwl(0 0 c1 0 {c1+te} 0 c2 0 {c2+te} {vdd} c3 {vdd} {c3+te} 0 c4 0 {c4+te} {vdd}
+ c5 {vdd} {c5+te} 0 c6 0 {c6+te} {vdd} c7 {vdd} {c7+te} 0 c8 0 {c8+te} {vdd} c9 {vdd} {c9+te} 0
+ c10 0 {c10+te} {vdd} c11 {vdd} {c11+te} 0)
vn1 n1 0 pwl(0 0 c1 0 {c1+te} {vdd} c2 {vdd} {c2+te} {vdd} c3 {vdd} {c3+te} 0 c4 0 {c4+te} 0
+ c5 0 {c5+te} {vdd} c6 {vdd} {c6+te} {vdd} c7 {vdd} {c7+te} 0 c8 0 {c8+te} 0 c9 0 {c9+te} {vdd}
+ c10 {vdd} {c10+te} {vdd} c11 {vdd} {c11+te} 0)
vn2 n2 0 pwl(0 0 c3 0 {c3+te} {vdd} c7 {vdd} {c7+te} 0 c11 0 {c11+te} {vdd})
vn3 n3 0 pwl(0 {vdd} c7 {vdd} {c7+te} 0)
vn4 n4 0 pwl(0 0 c7 0 {c7+te} {vdd})

xdut clk n0 n1 n2 n3 n4 fb vdiv 0 fbdiv

* fb load: detector flip-flop and lock counter inputs, about 20 fF of route
xl1 f1 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xl2 f1 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xl3 f2 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xl4 f2 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cfb fb 0 20f

* kick the ring into its differential mode
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(fb) i(vdiv)

* Vectors that outlive a run are made here, ahead of the first plot.
let settle = 5n
let ratios = vector(12)
let ratios[0] = 8
let k = 1
while k < 12
  let ratios[k] = k + 9
  let k = k + 1
end
let start = vector(13)
let errors = 0
let cases = 0
let thr = 0
let fclk = 0
let fmhz = 0
let bad = 0
let power = -1
let pstep = 0
let pstop = 0
let si = 0
let q = 0
let nq = 0

foreach band 0 15
  if $band = 0
    alterparam band = 0
    alterparam vtune = 1.25
    set tag = b00_n
    set ftag = fin_b00_mhz
    let pstep = 5p
    let pstop = 12n
  else
    alterparam band = 15
    alterparam vtune = 0.45
    set tag = b15_n
    set ftag = fin_b15_mhz
    let pstep = 20p
    let pstop = 45n
  end

  * ring frequency after start-up, over at least six cycles of the slowest ring (166 MHz at ss, -40 C)
  alterparam fclk = 1e9
  reset
  tran $&pstep $&pstop 0 $&pstep
  let len = length(time)
  let thr = mean(v(vdd))/2
  let high = v(clk) gt thr
  let rise = high[1,len-1] * (1 - high[0,len-2]) * (time[1,len-1] gt settle)
  let nclk = floor(mean(rise)*(len-1) + 0.5)
  let fclk = 0
  if nclk >= 4
    let order = sortorder(vector(len-1) + (1 - rise)*1e12)
    let fclk = (nclk - 1)/(time[order[nclk-1]+1] - time[order[0]+1])
  end
  let fmhz = fclk/1e6
  echo "$ftag = $&fmhz"
  destroy

  if fclk > 0
    alterparam fclk = $&fclk
    reset
    let tstep = 1/(50*fclk)
    let start[0] = settle
    let si = 1
    while si < 13
      let start[si] = start[si-1] + (3*ratios[si-1] + 6)/fclk
      let si = si + 1
    end
    let tstop = start[12]
    tran $&tstep $&tstop 0 $&tstep

    * rising edges of the clock and of fb, sample by sample
    let len = length(time)
    let high = v(clk) gt thr
    let rise = high[1,len-1] * (1 - high[0,len-2])
    let fbhigh = v(fb) gt thr
    let fbrise = fbhigh[1,len-1] * (1 - fbhigh[0,len-2]) * (time[1,len-1] gt settle)
    let nfb = floor(mean(fbrise)*(len-1) + 0.5)
    let order = sortorder(vector(len-1) + (1 - fbrise)*1e12)

    * per ratio: skip the first fb edge after the change and the period after it, then count
    * the clock edges of one period
    let q = 0
    let si = 0
    while si < 12
      let bad = 1
      let nq = 0
      while q < nfb
        let j = order[q]
        if time[j+1] > start[si]
          break
        end
        let q = q + 1
      end
      if q + 2 < nfb
        let j = order[q+2]
        if time[j+1] < start[si+1]
          let bad = 0
          let q = q + 1
          let j = order[q]
          let before = floor(mean(rise[0,j])*(j+1) + 0.5)
          let first = before
          let j = order[q+1]
          let upto = floor(mean(rise[0,j])*(j+1) + 0.5)
          if abs(upto - before - ratios[si]) > 0.5
            let bad = 1
          end
          let nq = upto - first

          * divider power at N = 16 on the fast band, scaled to 800 MHz
          if ratios[si] = 16 and $band = 0
            let j = order[q]
            let tfrom = time[j+1]
            let j = order[q+1]
            let tto = time[j+1]
            meas tran idiv avg i(vdiv) from=$&tfrom to=$&tto
            let power = -idiv*mean(v(vdd))*1e3*800e6/fclk
          end
        end
      end
      let errors = errors + bad
      let cases = cases + 1
      let n = ratios[si]
      if n < 10
        echo "ratio_{$tag}0$&n = $&nq"
      else
        echo "ratio_$tag$&n = $&nq"
      end
      let si = si + 1
    end
    destroy
  else
    let errors = errors + 12
    let cases = cases + 12
    echo "ERROR: band $band ring did not start"
  end
end
echo "ratio_cases = $&cases"
echo "ratio_errors = $&errors"
if power > 0
  echo "fbdiv_power_mw = $&power"
else
  echo "ERROR: divider power not measured"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
