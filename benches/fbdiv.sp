* fbdiv bench: every loop ratio, fed by the ring at its fastest and slowest band

.include ../spice/fbdiv.spice

.param band=0 vtune=1.25
.param k0='band-2*floor(band/2)' k1='floor(band/2)-2*floor(band/4)' k2='floor(band/4)-2*floor(band/8)'
.param k3='floor(band/8)-2*floor(band/16)'

* Loose truncation control saves points at every internal edge of the chain. The bench counts
* edges and times nothing finer.
.option method=trap klu trtol=20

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

xdut clk n0 n1 n2 n3 n4 fb vdiv 0 fbdiv

* ratio bits through 2 k, as the register drives them, set to 16 at power-up
vn0 r0 0 0
vn1 r1 0 0
vn2 r2 0 0
vn3 r3 0 0
vn4 r4 0 {vdd}
rn0 r0 n0 2k
rn1 r1 n1 2k
rn2 r2 n2 2k
rn3 r3 n3 2k
rn4 r4 n4 2k

* fb load: detector flip-flop and lock counter inputs, about 20 fF of route
xl1 f1 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xl2 f1 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xl3 f2 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
xl4 f2 fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cfb fb 0 20f

* kick the ring into its differential mode
.ic v(xvco.a1)=0 v(xvco.b1)={vdd}

* The operating point leaves the last cell's m flop low, so the chain misses its first end of
* cycle and gives no fb edge for about 32 input cycles. Holding that flop high through the
* operating point starts the chain just after that cell's end of cycle, 16 input cycles sooner.
.ic v(xdut.x3.xm)=0 v(xdut.x3.ym)={vdd} v(xdut.x3.mb)=0

.control
set num_threads=1
save v(vdd) v(clk) v(fb) i(vdiv)

* One fb period a ratio. The control loop pauses at every rising fb edge and writes the next
* ratio, as the logic does in lock. Period q runs sched[q], written at the edge that starts
* period q - 1, and period 0 runs the ratio set at power-up.
* The 4-cell ratios come first, because a falling n4 costs one short period (period 5, of 8
* input cycles) while a rising n4 upsets two, which wait for the fourth cell's free-running
* phase.
compose sched values 16 17 18 19 20 16 8 10 11 12 13 14 15
compose counted values 1 1 1 1 1 0 1 1 1 1 1 1 1
let nsched = length(sched)
let ratios = vector(12)
let ratios[0] = 8
let k = 1
while k < 12
  let ratios[k] = k + 9
  let k = k + 1
end
let errors = 0
let cases = 0
let power = -1
let fclk = 0
let fmhz = 0
let tmax = 0
let tstop = 0
let supply = @vsup[dc]
let thr = supply/2
set th = "$&thr"

* Vectors that outlive a run are made here, ahead of the first plot.
let edge = 0
let n = 0
let m = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level4 = 0
let tnow = 0
let fbnow = 0
let tprobe = 0
let steps = 0
let rises = 0
let trise = vector(4)
let tring = 0
let tguard = 0
let twait = 0
let tlimit = 0
let tedge = vector(20)
let t1 = 0
let t2 = 0
let counts = vector(12)
let q = 0
let flag = 0
let idx = 0
let nq = 0
let si = 0
let idiv = 1
let simns = 0

foreach band 0 15
  if $band = 0
    alterparam band = 0
    alterparam vtune = 1.25
    set tag = b00_n
    set ftag = fin_b00_mhz
    set stag = sim_b00_ns
    let tmax = 10p
    let tstop = 300n
    let twait = 60n
    let tprobe = 10n
    let steps = 40
  else
    alterparam band = 15
    alterparam vtune = 0.45
    set tag = b15_n
    set ftag = fin_b15_mhz
    set stag = sim_b15_ns
    let tmax = 50p
    let tstop = 2u
    let twait = 600n
    let tprobe = 40n
    let steps = 40
  end

  * step limit from the ring period
  * A fortieth of the period is 10 ps on band 0 and 73 ps on band 15 at ff, and every corner gets
  * the same steps a cycle. The probe itself runs at the band's ff step.
  reset
  let tring = 0
  delete all
  stop when v(clk) > $th
  tran $&tmax $&tprobe 0 $&tmax
  let rises = 0
  while rises < 4
    let tnow = vecmax(time)
    if tnow > tprobe - 2*tmax
      break
    end
    let trise[rises] = tnow
    let rises = rises + 1
    if rises = 4
      break
    end
    delete all
    stop when v(clk) < $th
    resume
    if vecmax(time) > tprobe - 2*tmax
      break
    end
    delete all
    stop when v(clk) > $th
    resume
  end
  delete all
  if rises = 4
    let tring = trise[2] - trise[1]
    if trise[3] - trise[2] < tring
      let tring = trise[3] - trise[2]
    end
    let tmax = tring/steps
  else
    echo "ERROR: band $band ring did not start in the step probe"
  end
  destroy

  reset
  alter vn0 dc = 0
  alter vn1 dc = 0
  alter vn2 dc = 0
  alter vn3 dc = 0
  alter vn4 dc = $&supply

  * ratio register, stepped at each rising fb edge
  * An fb edge within eight ring periods of power-up is the retime flop's own glitch from its DC
  * state at the first clock edge, not a chain cycle, and is skipped. The chain's first edge
  * comes 15 to 19 input cycles after power-up.
  * Each wait for an fb edge gives up after twait, longer than any fb period, so a divider
  * that stops ends its run early instead of running on to tstop.
  let tlimit = twait
  set tl = "$&tlimit"
  delete all
  stop when v(fb) > $th
  stop when time > $tl
  let tguard = 8*tring
  tran $&tmax $&tstop 0 $&tmax
  let edge = 0
  while edge <= nsched
    let tnow = vecmax(time)
    let fbnow = vecmax(v(fb)*(time ge tnow))
    if tnow > tstop - 2*tmax or fbnow < thr
      break
    end
    if tnow > tguard
      let tedge[edge] = tnow
      let edge = edge + 1
    end
    if edge > nsched
      break
    end
    if edge < nsched and edge > 0
      let n = sched[edge]
      let m = n - 8 - 8*(n gt 15)
      let b0 = m - 2*floor(m/2)
      let b1 = floor(m/2) - 2*floor(m/4)
      let b2 = floor(m/4) - 2*floor(m/8)
      let b3 = floor(m/8) + (n lt 16)
      let b4 = n gt 15
      let level0 = supply*b0
      let level1 = supply*b1
      let level2 = supply*b2
      let level3 = supply*b3
      let level4 = supply*b4
      alter vn0 dc = $&level0
      alter vn1 dc = $&level1
      alter vn2 dc = $&level2
      alter vn3 dc = $&level3
      alter vn4 dc = $&level4
    end
    let tlimit = tnow + twait
    set tl = "$&tlimit"
    delete all
    stop when v(fb) < $th
    stop when time > $tl
    resume
    let tnow = vecmax(time)
    let fbnow = vecmax(v(fb)*(time ge tnow))
    if tnow > tstop - 2*tmax or fbnow > thr
      break
    end
    delete all
    stop when v(fb) > $th
    stop when time > $tl
    resume
  end
  delete all

  * rising clock edges, sample by sample
  let len = length(time)
  let high = v(clk) gt thr
  let rise = high[1,len-1] * (1 - high[0,len-2])

  * ring frequency over the clock edges after start-up
  let settle = 5n
  let late = rise * (time[1,len-1] gt settle)
  let nclk = floor(mean(late)*(len-1) + 0.5)
  let fclk = 0
  if nclk >= 4
    let corder = sortorder(vector(len-1) + (1 - late)*1e12)
    let fclk = (nclk - 1)/(time[corder[nclk-1]+1] - time[corder[0]+1])
  end
  let fmhz = fclk/1e6
  echo "$ftag = $&fmhz"

  * simulated time of the ratio run, for the bench's CPU
  let simns = vecmax(time)*1e9
  echo "$stag = $&simns"

  * Every period that counts must hold exactly its ratio. Period 5 is the one in which n4
  * falls, and ends at the third cell's next end of cycle.
  let counts = vector(12)*0 - 1
  let q = 0
  while q < edge - 1 and q < nsched
    let n = sched[q]
    let flag = counted[q]
    if flag
      let t1 = tedge[q]
      let t2 = tedge[q+1]
      let nq = floor(mean(rise * (time[1,len-1] gt t1) * (time[1,len-1] le t2))*(len-1) + 0.5)
      let idx = n - 9
      if n = 8
        let idx = 0
      end
      let counts[idx] = nq

      * divider power at N = 16 on the fast band, scaled to 800 MHz
      if n = 16 and $band = 0
        let idiv = 1
        meas tran idiv avg i(vdiv) from=$&t1 to=$&t2
        if idiv < 0
          let power = -idiv*mean(v(vdd))*1e3*800e6*(t2 - t1)/nq
        end
      end
    end
    let q = q + 1
  end

  let si = 0
  while si < 12
    let n = ratios[si]
    let nq = counts[si]
    if abs(nq - n) > 0.5
      let errors = errors + 1
    end
    let cases = cases + 1
    if n < 10
      echo "ratio_{$tag}0$&n = $&nq"
    else
      echo "ratio_$tag$&n = $&nq"
    end
    let si = si + 1
  end
  if fclk = 0
    echo "ERROR: band $band ring did not start"
  end
  destroy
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
