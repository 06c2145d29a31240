* Phase generator driven as in the phase bench: ring clock, bias, controls and code sequence

.param fring=800e6 sel0=1 sel1=0 en1=0 en2=0 load0=1 load1=0

vdd vdd 0 {vdd}

* ring-like differential clock, frequency stepped by a piecewise-linear phase in cycles
* Each step dwells half an output period (half ring cycles) at the harmonic mean of the two
* frequencies. The two half steps leave the square drive no net area, where a single step
* left the coupling capacitors an offset of up to a quarter period's area.
.param ta=185n fa=500e6 tb=215n fb=750e6 tc=235n fc=1e9 tend=250n half=1 p0=0
.param pa={fring*ta} tam={ta+half*(1/fring+1/fa)/2} pam={pa+half}
.param pb={pam+fa*(tb-tam)} tbm={tb+half*(1/fa+1/fb)/2} pbm={pb+half}
.param pc={pbm+fb*(tc-tbm)} tcm={tc+half*(1/fb+1/fc)/2} pcm={pc+half}
.param pe={pcm+fc*(tend-tcm)}
bphase ring_phase 0 v = {p0} + pwl(time, 0, 0, {ta}, {pa}, {tam}, {pam}, {tb}, {pb}, {tbm}, {pbm},
+ {tc}, {pc}, {tcm}, {pcm}, {tend}, {pe})
bck cksrc 0 v = {vdd} * (0.5 + 0.5 * tanh(8 * sin(2 * pi * v(ring_phase))))
bckb ckbsrc 0 v = {vdd} * (0.5 - 0.5 * tanh(8 * sin(2 * pi * v(ring_phase))))
rck cksrc ckin 1k
rckb ckbsrc ckbin 1k
xck ckin ck vdd 0 clkdrv
xckb ckbin ckb vdd 0 clkdrv

* itail and iedge from a PMOS mirror on a poly resistor
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref pref 0 0 sky130_fd_pr__res_high_po_0p35 l=52 mult=1 m=1
xptail itail pref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpedge iedge pref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* static controls tied to the rails
vsel0 sel0 0 {sel0*vdd}
vsel1 sel1 0 {sel1*vdd}
ven1 en1 0 {en1*vdd}
ven2 en2 0 {en2*vdd}
vload0 load0 0 {load0*vdd}
vload1 load1 0 {load1*vdd}
ven en 0 {vdd}

* weight bits, inverted at the source, through 1 k into one kit inverter
.subckt bitdrv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* code sequence: a count of the interpolator output's rising zero crossings steps the code
* tdelay after each, where the logic loads a new code, so every code holds one rising edge of
* clk_p. In order (stride = 0) the code moves on a quarter period after the crossing. With
* stride = 1 it leaps nine codes (0, 9, 18, 27, 4 and so on, every code once), so the next
* crossing comes 0.28 period later and the change falls a ninth of a period after the crossing.
.param tstart=80n tdelay=0.625n stride=0 kfix=0
* The clipped output charges a capacitor, and only the charge of each rise is kept; the
* resistor damps the trapezoidal rule's ringing, which would otherwise add to the count.
bclip clip 0 v = min(max(0.9 + 20 * (v(xdut.ip) - v(xdut.ipb)), 0.3), 1.5)
cedge clip clip_r 1p
redge clip_r sense 100
vsense sense 0 0
bsteps 0 steps i = (time > {tstart}) * max(i(vsense), 0) / 1.2
csteps steps 0 1p
rsteps steps 0 1e15
bcopy steps_copy 0 v = floor(v(steps) + 0.5)
rdelay steps_copy steps_late {tdelay / 0.693 / 1p}
cdelay steps_late 0 1p
bcode code 0 v = {stride} > 0.5 ? pwl(v(steps_late) + 0.53, -100, 0, 0, 0, 0.999, 0, 1, 9, 1.999, 9, 2, 18, 2.999, 18, 3, 27, 3.999, 27, 4, 4, 4.999, 4, 5, 13, 5.999, 13, 6, 22, 6.999, 22, 7, 31, 7.999, 31, 8, 8, 8.999, 8, 9, 17, 9.999, 17, 10, 26, 10.999, 26, 11, 3, 11.999, 3, 12, 12, 12.999, 12, 13, 21, 13.999, 21, 14, 30, 14.999, 30, 15, 7, 15.999, 7, 16, 16, 16.999, 16, 17, 25, 17.999, 25, 18, 2, 18.999, 2, 19, 11, 19.999, 11, 20, 20, 20.999, 20, 21, 29, 21.999, 29, 22, 6, 22.999, 6, 23, 15, 23.999, 15, 24, 24, 24.999, 24, 25, 1, 25.999, 1, 26, 10, 26.999, 10, 27, 19, 27.999, 19, 28, 28, 28.999, 28, 29, 5, 29.999, 5, 30, 14, 30.999, 14, 31, 23, 31.999, 23, 100, 23) : v(steps_late) + 0.53 + {kfix}
bwi0 wi0_src 0 v = {vdd} * (1 - pwl(v(code), -100, 1, 0, 1, 0.97, 1, 1, 0, 1.97, 0, 2, 1, 2.97, 1, 3, 0, 4.97, 0, 5, 1, 5.97, 1, 6, 0, 10.97, 0, 11, 1, 11.97, 1, 12, 0, 13.97, 0, 14, 1, 14.97, 1, 15, 0, 15.97, 0, 16, 1, 16.97, 1, 17, 0, 17.97, 0, 18, 1, 18.97, 1, 19, 0, 20.97, 0, 21, 1, 21.97, 1, 22, 0, 26.97, 0, 27, 1, 27.97, 1, 28, 0, 29.97, 0, 30, 1, 30.97, 1, 31, 0, 100, 0))
bwi1 wi1_src 0 v = {vdd} * (1 - pwl(v(code), -100, 1, 0, 1, 1.97, 1, 2, 0, 2.97, 0, 3, 1, 4.97, 1, 5, 0, 6.97, 0, 7, 1, 7.97, 1, 8, 0, 8.97, 0, 9, 1, 9.97, 1, 10, 0, 11.97, 0, 12, 1, 13.97, 1, 14, 0, 14.97, 0, 15, 1, 17.97, 1, 18, 0, 18.97, 0, 19, 1, 20.97, 1, 21, 0, 22.97, 0, 23, 1, 23.97, 1, 24, 0, 24.97, 0, 25, 1, 25.97, 1, 26, 0, 27.97, 0, 28, 1, 29.97, 1, 30, 0, 30.97, 0, 31, 1, 100, 1))
bwi2 wi2_src 0 v = {vdd} * (1 - pwl(v(code), -100, 1, 0, 1, 2.97, 1, 3, 0, 3.97, 0, 4, 1, 4.97, 1, 5, 0, 5.97, 0, 6, 1, 7.97, 1, 8, 0, 8.97, 0, 9, 1, 10.97, 1, 11, 0, 11.97, 0, 12, 1, 12.97, 1, 13, 0, 13.97, 0, 14, 1, 18.97, 1, 19, 0, 19.97, 0, 20, 1, 20.97, 1, 21, 0, 21.97, 0, 22, 1, 23.97, 1, 24, 0, 24.97, 0, 25, 1, 26.97, 1, 27, 0, 27.97, 0, 28, 1, 28.97, 1, 29, 0, 29.97, 0, 30, 1, 100, 1))
bwi3 wi3_src 0 v = {vdd} * (1 - pwl(v(code), -100, 1, 0, 1, 3.97, 1, 4, 0, 5.97, 0, 6, 1, 6.97, 1, 7, 0, 9.97, 0, 10, 1, 10.97, 1, 11, 0, 12.97, 0, 13, 1, 19.97, 1, 20, 0, 21.97, 0, 22, 1, 22.97, 1, 23, 0, 25.97, 0, 26, 1, 26.97, 1, 27, 0, 28.97, 0, 29, 1, 100, 1))
bwi4 wi4_src 0 v = {vdd} * (1 - pwl(v(code), -100, 1, 0, 1, 5.97, 1, 6, 0, 10.97, 0, 11, 1, 21.97, 1, 22, 0, 26.97, 0, 27, 1, 100, 1))
bwi5 wi5_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 8.97, 0, 9, 1, 23.97, 1, 24, 0, 100, 0))
bwq0 wq0_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 2.97, 0, 3, 1, 3.97, 1, 4, 0, 5.97, 0, 6, 1, 6.97, 1, 7, 0, 7.97, 0, 8, 1, 8.97, 1, 9, 0, 9.97, 0, 10, 1, 10.97, 1, 11, 0, 12.97, 0, 13, 1, 13.97, 1, 14, 0, 18.97, 0, 19, 1, 19.97, 1, 20, 0, 21.97, 0, 22, 1, 22.97, 1, 23, 0, 23.97, 0, 24, 1, 24.97, 1, 25, 0, 25.97, 0, 26, 1, 26.97, 1, 27, 0, 28.97, 0, 29, 1, 29.97, 1, 30, 0, 100, 0))
bwq1 wq1_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 0.97, 0, 1, 1, 1.97, 1, 2, 0, 3.97, 0, 4, 1, 5.97, 1, 6, 0, 6.97, 0, 7, 1, 9.97, 1, 10, 0, 10.97, 0, 11, 1, 12.97, 1, 13, 0, 14.97, 0, 15, 1, 15.97, 1, 16, 0, 16.97, 0, 17, 1, 17.97, 1, 18, 0, 19.97, 0, 20, 1, 21.97, 1, 22, 0, 22.97, 0, 23, 1, 25.97, 1, 26, 0, 26.97, 0, 27, 1, 28.97, 1, 29, 0, 30.97, 0, 31, 1, 100, 1))
bwq2 wq2_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 0.97, 0, 1, 1, 2.97, 1, 3, 0, 3.97, 0, 4, 1, 4.97, 1, 5, 0, 5.97, 0, 6, 1, 10.97, 1, 11, 0, 11.97, 0, 12, 1, 12.97, 1, 13, 0, 13.97, 0, 14, 1, 15.97, 1, 16, 0, 16.97, 0, 17, 1, 18.97, 1, 19, 0, 19.97, 0, 20, 1, 20.97, 1, 21, 0, 21.97, 0, 22, 1, 26.97, 1, 27, 0, 27.97, 0, 28, 1, 28.97, 1, 29, 0, 29.97, 0, 30, 1, 100, 1))
bwq3 wq3_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 1.97, 0, 2, 1, 2.97, 1, 3, 0, 4.97, 0, 5, 1, 11.97, 1, 12, 0, 13.97, 0, 14, 1, 14.97, 1, 15, 0, 17.97, 0, 18, 1, 18.97, 1, 19, 0, 20.97, 0, 21, 1, 27.97, 1, 28, 0, 29.97, 0, 30, 1, 30.97, 1, 31, 0, 100, 0))
bwq4 wq4_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 2.97, 0, 3, 1, 13.97, 1, 14, 0, 18.97, 0, 19, 1, 29.97, 1, 30, 0, 100, 0))
bwq5 wq5_src 0 v = {vdd} * (1 - pwl(v(code), -100, 0, 0, 0, 16.97, 0, 17, 1, 100, 1))
rwi0 wi0_src wi0_in 1k
xwi0 wi0_in wi0 vdd 0 bitdrv
rwi1 wi1_src wi1_in 1k
xwi1 wi1_in wi1 vdd 0 bitdrv
rwi2 wi2_src wi2_in 1k
xwi2 wi2_in wi2 vdd 0 bitdrv
rwi3 wi3_src wi3_in 1k
xwi3 wi3_in wi3 vdd 0 bitdrv
rwi4 wi4_src wi4_in 1k
xwi4 wi4_in wi4 vdd 0 bitdrv
rwi5 wi5_src wi5_in 1k
xwi5 wi5_in wi5 vdd 0 bitdrv
rwq0 wq0_src wq0_in 1k
xwq0 wq0_in wq0 vdd 0 bitdrv
rwq1 wq1_src wq1_in 1k
xwq1 wq1_in wq1 vdd 0 bitdrv
rwq2 wq2_src wq2_in 1k
xwq2 wq2_in wq2 vdd 0 bitdrv
rwq3 wq3_src wq3_in 1k
xwq3 wq3_in wq3 vdd 0 bitdrv
rwq4 wq4_src wq4_in 1k
xwq4 wq4_in wq4 vdd 0 bitdrv
rwq5 wq5_src wq5_in 1k
xwq5 wq5_in wq5 vdd 0 bitdrv

xdut ck ckb sel0 sel1 en1 en2 load0 load1 wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5
+ en en itail iedge clk_i clk_p vdd 0 phase_gen
cload_i clk_i 0 150f
cload_p clk_p 0 150f

* I and Q start balanced (hold = 0.5) or held at either static level (1 or 0)
.param hold=0.5
.ic v(xdut.i)={hold*vdd} v(xdut.ib)={(1-hold)*vdd} v(xdut.q)={hold*vdd} v(xdut.qb)={(1-hold)*vdd}

* mismatch flag: signoff sets MC_MM_SWITCH in every sample run
vmm mm 0 {MC_MM_SWITCH}
