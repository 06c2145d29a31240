* fbdiv bench: every loop ratio, fed by the ring at its fastest and slowest band

.include ../spice/fbdiv.spice

.param nval=16 band=0 vtune=1.25
.param b0='nval-2*floor(nval/2)' b1='floor(nval/2)-2*floor(nval/4)' b2='floor(nval/4)-2*floor(nval/8)'
.param b3='floor(nval/8)-2*floor(nval/16)' b4='floor(nval/16)-2*floor(nval/32)'
.param k0='band-2*floor(band/2)' k1='floor(band/2)-2*floor(band/4)' k2='floor(band/4)-2*floor(band/8)'
.param k3='floor(band/8)-2*floor(band/16)'
.option method=trap

* Loose truncation control, so the step is set by the fiftieth-of-a-cycle limit and not by
* every internal edge of the chain. The bench counts edges and times nothing finer.
.option trtol=20

* supplies, the divider on its own for power
vsup vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* ring bias, 10 uA from a kit resistor and pmos mirror
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xrb pbias 0 0 sky130_fd_pr__res_high_po_0p35 L=122 mult=1 m=1
xpi ivco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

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

* ratio bits
vn0 n0 0 {vdd*b0}
vn1 n1 0 {vdd*b1}
vn2 n2 0 {vdd*b2}
vn3 n3 0 {vdd*b3}
vn4 n4 0 {vdd*b4}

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
save v(vdd) v(clk) v(fb) v(vdiv) i(vdiv)

* Vectors that outlive a run are made here, ahead of the first plot.
let settle = 5n
let errors = 0
let cases = 0
let thr = 0
let fclk = 0
let fmhz = 0
let bad = 0
let ratio = 0
let power = 0
let pstep = 0
let pstop = 0

foreach band 0 15
  if $band = 0
    alterparam band = 0
    alterparam vtune = 1.25
    set tag = b00_n
    set tag0 = b00_n0
    set ftag = fin_b00_mhz
    let pstep = 5p
    let pstop = 15n
  else
    alterparam band = 15
    alterparam vtune = 0.45
    set tag = b15_n
    set tag0 = b15_n0
    set ftag = fin_b15_mhz
    let pstep = 20p
    let pstop = 35n
  end

  * ring frequency after start-up, over at least ten cycles
  alterparam nval = 8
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

  foreach n 8 10 11 12 13 14 15 16 17 18 19 20
    let bad = 1
    let ratio = 0
    if fclk > 0
      alterparam nval = $n
      reset
      let tstep = 1/(50*fclk)
      let tstop = settle + (4*$n + 12)/fclk
      tran $&tstep $&tstop 0 $&tstep

      * rising edges of the clock and of fb, sample by sample
      let len = length(time)
      let high = v(clk) gt thr
      let rise = high[1,len-1] * (1 - high[0,len-2])
      let fbhigh = v(fb) gt thr
      let fbrise = fbhigh[1,len-1] * (1 - fbhigh[0,len-2]) * (time[1,len-1] gt settle)
      let nfb = floor(mean(fbrise)*(len-1) + 0.5)
      let order = sortorder(vector(len-1) + (1 - fbrise)*1e12)

      * clock edges up to each fb edge; the first fb period is start-up
      if nfb >= 4
        let bad = 0
        let j = order[1]
        let before = floor(mean(rise[0,j])*(j+1) + 0.5)
        let first = before
        let m = 2
        while m <= 3
          let j = order[m]
          let upto = floor(mean(rise[0,j])*(j+1) + 0.5)
          if abs(upto - before - $n) > 0.5
            let bad = 1
          end
          let before = upto
          let m = m + 1
        end
        let ratio = (before - first)/2
      end
      destroy
    end
    let errors = errors + bad
    let cases = cases + 1
    if $n < 10
      echo "ratio_$tag0$n = $&ratio"
    else
      echo "ratio_$tag$n = $&ratio"
    end
  end
end
echo "ratio_cases = $&cases"
echo "ratio_errors = $&errors"

* Power at N = 16 with the ring near 800 MHz, scaled to exactly 800 MHz. The divider's
* leakage is a few nA, so its power is dynamic and goes with frequency.
alterparam band = 4
alterparam vtune = 0.85
alterparam nval = 16
reset
tran 2.5e-11 1.1e-7 0 2.5e-11
let len = length(time)
let fbhigh = v(fb) gt thr
let fbrise = fbhigh[1,len-1] * (1 - fbhigh[0,len-2]) * (time[1,len-1] gt settle)
let high = v(clk) gt thr
let rise = high[1,len-1] * (1 - high[0,len-2])
let nfb = floor(mean(fbrise)*(len-1) + 0.5)
let order = sortorder(vector(len-1) + (1 - fbrise)*1e12)
if nfb >= 4
  let tfrom = time[order[1]+1]
  let tto = time[order[3]+1]
  let j = order[3]
  let upto = floor(mean(rise[0,j])*(j+1) + 0.5)
  let j = order[1]
  let fpower = (upto - mean(rise[0,j])*(j+1))/(tto - tfrom)
  meas tran idiv avg i(vdiv) from=$&tfrom to=$&tto
  let power = -idiv*mean(v(vdiv))*1e3*800e6/fpower
  let fmhz = fpower/1e6
  echo "power_fin_mhz = $&fmhz"
  echo "fbdiv_power_mw = $&power"
else
  echo "fbdiv_power_mw = failed"
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
