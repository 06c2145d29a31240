lodestone_iq_clockgen bias block and loop filter force settling

* supplies
vdd_bias vdd_bias 0 {vdd}
vdd_lpf vdd_lpf 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* control buffer: two kit inverters
.subckt buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* consumer termination: diode-connected NMOS
.subckt sink in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* control sequence: lock until 1 us, then vhi from 0 V, vlo, vhi and vmid for 1.2 us each, lock from 5.8 us
.param tr=100p
vcal cal_src 0 pwl(0 0 1u 0 {1u+tr} {vdd} 5.8u {vdd} {5.8u+tr} 0)
vfhi fhi_src 0 pwl(0 0 1u 0 {1u+tr} {vdd} 2.2u {vdd} {2.2u+tr} 0 3.4u 0 {3.4u+tr} {vdd} 4.6u {vdd} {4.6u+tr} 0)
vflo flo_src 0 pwl(0 0 2.2u 0 {2.2u+tr} {vdd} 3.4u {vdd} {3.4u+tr} 0)
vfmid fmid_src 0 pwl(0 0 4.6u 0 {4.6u+tr} {vdd} 5.8u {vdd} {5.8u+tr} 0)
rcal cal_src cal_in 1k
rfhi fhi_src fhi_in 1k
rflo flo_src flo_in 1k
rfmid fmid_src fmid_in 1k
xbcal cal_in cal vdd_bench 0 buffer
xbhi fhi_in force_hi vdd_bench 0 buffer
xblo flo_in force_lo vdd_bench 0 buffer
xbmid fmid_in force_mid vdd_bench 0 buffer

* blocks under test
xbias cal vlo vmid vhi icp ivco itail iedge vdd_bias 0 bias
xlpf vctrl force_lo force_hi force_mid vlo vhi vmid vtune vdd_lpf 0 lpf

* current loads
vm_icp icp icp_load 0
vm_ivco ivco ivco_load 0
vm_itail itail itail_load 0
vm_iedge iedge iedge_load 0
xsicp icp_load 0 sink
xsivco ivco_load 0 sink
xsitail itail_load 0 sink
xsiedge iedge_load 0 sink

* pump output devices, off, and the ring input
xpump_p vctrl vdd_bench vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_n vctrl 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring 0 vtune 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch leakage at both ends of the tuning window
vleak_lo leak_lo 0 0.45
vleak_hi leak_hi 0 1.25
xleak_lo leak_lo 0 0 0 vlo vhi vmid tune_lo vdd_lpf 0 lpf
xleak_hi leak_hi 0 0 0 vlo vhi vmid tune_hi vdd_lpf 0 lpf

* the filter R alone, same device as in the lpf
vrrep rrep 0 0.1
xrrep rrep 0 0 sky130_fd_pr__res_high_po_0p35 l=15.11

.ic v(vctrl)=0 v(xlpf.plate)=0 v(vtune)=0
.option method=trap

.control
set num_threads=1
tran 0.2n 6.8u 0 1n

* A run cut short still lets meas avg return 0, so check the end time first.
let failed = 0
let t_last = time[length(time) - 1]
if t_last < 6.79u
  echo "bias: transient stopped early"
  quit 1
end
let vdd_level = v(vdd_bias)[0]

* lock: currents, leakage, power
let m_icp = -1
let m_ivco = -1
let m_itail = -1
let m_iedge = -1
meas tran m_icp avg i(vm_icp) from=6.3u to=6.8u
meas tran m_ivco avg i(vm_ivco) from=6.3u to=6.8u
meas tran m_itail avg i(vm_itail) from=6.3u to=6.8u
meas tran m_iedge avg i(vm_iedge) from=6.3u to=6.8u
if m_icp <= 0 | m_ivco <= 0 | m_itail <= 0 | m_iedge <= 0
  echo "bias: current measure failed or negative"
  let failed = 1
end

let i_lock = 0
meas tran i_lock avg i(vdd_bias) from=6.3u to=6.8u
if i_lock >= 0
  echo "bias: lock supply current measure failed"
  let failed = 1
end

let leak_lo = 1
let leak_hi = 1
meas tran leak_lo avg i(vleak_lo) from=0.5u to=1u
meas tran leak_hi avg i(vleak_hi) from=0.5u to=1u
if leak_lo = 1 | leak_hi = 1
  echo "bias: leakage measure failed"
  let failed = 1
end

* cal: ladder taps and power at the end of each force
let m_vhi = -1
let m_vlo = -1
let m_vmid = -1
let i_cal = 0
meas tran m_vhi avg v(vhi) from=2.1u to=2.2u
meas tran m_vlo avg v(vlo) from=3.3u to=3.4u
meas tran m_vmid avg v(vmid) from=5.7u to=5.8u
meas tran i_cal avg i(vdd_bias) from=2.1u to=2.2u
if m_vhi <= 0 | m_vlo <= 0 | m_vmid <= 0 | i_cal >= 0
  echo "bias: ladder measure failed"
  let failed = 1
end

* icp times the filter R
let r_amp = 0
meas tran r_amp avg i(vrrep) from=6.3u to=6.8u
if r_amp = 0
  echo "bias: filter R measure failed"
  let failed = 1
end

* force settling into 1 mV, worst of the pump node, the C1 plate and vtune
let a = abs(v(vctrl) - v(vhi))
let b = abs(v(xlpf.plate) - v(vhi))
let c = abs(v(vtune) - v(vhi))
let ab = 0.5 * (a + b + abs(a - b))
let err_hi = 0.5 * (ab + c + abs(ab - c))
let a = abs(v(vctrl) - v(vlo))
let b = abs(v(xlpf.plate) - v(vlo))
let c = abs(v(vtune) - v(vlo))
let ab = 0.5 * (a + b + abs(a - b))
let err_lo = 0.5 * (ab + c + abs(ab - c))
let a = abs(v(vctrl) - v(vmid))
let b = abs(v(xlpf.plate) - v(vmid))
let c = abs(v(vtune) - v(vmid))
let ab = 0.5 * (a + b + abs(a - b))
let err_mid = 0.5 * (ab + c + abs(ab - c))
let force_settle_ns = 0

let t_cross = -1
let e_end = 1
meas tran t_cross when err_hi=1m cross=last from=1.0u to=2.2u
meas tran e_end find err_hi at=2.19u
if t_cross < 0 | e_end >= 1m
  echo "bias: force to vhi at 1.0 us did not settle within 1 mV"
  let failed = 1
end
let t_settle = (t_cross - 1.0u) * 1e9
if t_settle > force_settle_ns
  let force_settle_ns = t_settle
end

let t_cross = -1
let e_end = 1
meas tran t_cross when err_lo=1m cross=last from=2.2u to=3.4u
meas tran e_end find err_lo at=3.39u
if t_cross < 0 | e_end >= 1m
  echo "bias: force to vlo at 2.2 us did not settle within 1 mV"
  let failed = 1
end
let t_settle = (t_cross - 2.2u) * 1e9
if t_settle > force_settle_ns
  let force_settle_ns = t_settle
end

let t_cross = -1
let e_end = 1
meas tran t_cross when err_hi=1m cross=last from=3.4u to=4.6u
meas tran e_end find err_hi at=4.59u
if t_cross < 0 | e_end >= 1m
  echo "bias: force to vhi at 3.4 us did not settle within 1 mV"
  let failed = 1
end
let t_settle = (t_cross - 3.4u) * 1e9
if t_settle > force_settle_ns
  let force_settle_ns = t_settle
end

let t_cross = -1
let e_end = 1
meas tran t_cross when err_mid=1m cross=last from=4.6u to=5.8u
meas tran e_end find err_mid at=5.79u
if t_cross < 0 | e_end >= 1m
  echo "bias: force to vmid at 4.6 us did not settle within 1 mV"
  let failed = 1
end
let t_settle = (t_cross - 4.6u) * 1e9
if t_settle > force_settle_ns
  let force_settle_ns = t_settle
end

if failed > 0
  echo "bias: a measurement failed, no figures"
  quit 1
end

* figures
* icp_r_tt is icp_r_v from a tt run of this deck. Rerun tt and update it when the bias or the filter R changes.
let icp_r_tt = 0.160318
let icp_r = m_icp * 0.1 / abs(r_amp)
let vlo_v = m_vlo
let vmid_v = m_vmid
let vhi_v = m_vhi
let icp_r_ratio = icp_r / icp_r_tt
let icp_ua = m_icp * 1e6
let ivco_ua = m_ivco * 1e6
let itail_ua = m_itail * 1e6
let iedge_ua = m_iedge * 1e6
let bias_power_lock_mw = -i_lock * vdd_level * 1e3
let bias_power_cal_mw = -i_cal * vdd_level * 1e3
let leak_worst = abs(leak_lo)
if abs(leak_hi) > leak_worst
  let leak_worst = abs(leak_hi)
end
let force_leak_na = leak_worst * 1e9
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "itail_ua = $&itail_ua"
echo "iedge_ua = $&iedge_ua"
echo "vlo_v = $&vlo_v"
echo "vmid_v = $&vmid_v"
echo "vhi_v = $&vhi_v"
echo "icp_r_ratio = $&icp_r_ratio"
echo "force_settle_ns = $&force_settle_ns"
echo "bias_power_lock_mw = $&bias_power_lock_mw"
echo "bias_power_cal_mw = $&bias_power_cal_mw"
echo "force_leak_na = $&force_leak_na"
echo "icp_r_v = $&icp_r"
.endc

.end
