* lodestone_iq_clockgen loop bring-up, behavioural blocks at N = 16, 800 MHz
.include drivers.spice
.include ../spice/behavioural.spice

.param refdelay=2n

* supply and reference
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {refdelay} 100p 100p 9.9n 20n)
rref refsrc refin 1k
xref refin ref vdd 0 clkdrv

* loop
xpfd ref fb 0 up upb dn dnb vdd 0 pfd_b
xcp up upb dn dnb 0 0 0 0 0 0 icp vctrl vdd 0 cp_b
xlpf vctrl 0 0 0 vlo vhi vmid vtune vdd 0 lpf_b
xvco vtune 0 0 0 0 ivco ring ringb vdd 0 vco_b
xbuf ring ringb ck ckb vdd 0 vcobuf_b
xdiv ck 0 0 0 0 vdd fb vdd 0 fbdiv_b
cfb fb 0 5f
cck ck 0 5f
cckb ckb 0 5f
rlo vlo 0 1meg
rhi vhi 0 1meg
rmid vmid 0 1meg
ricp icp 0 1meg
rivco ivco 0 1meg

.ic v(xlpf.zero)=0.83 v(vctrl)=0.83 v(vtune)=0.83
.tran 25p 5u uic

.control
set num_threads=1
run
meas tran vend avg v(vtune) from=4.6u to=5u
meas tran tref find time when v(ref)=0.9 rise=240
let start = tref - 10e-9
meas tran tfb when v(fb)=0.9 rise=1 td=$&start
let err = (tfb - tref)*1e12
echo "phase_error_ps = $&err"
.endc
.end
