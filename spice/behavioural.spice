* Behavioural stand-ins for loop bring-up, with the transistor cells' ports

.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model logic_high d_pullup(load=0)
.model logic_low d_pulldown(load=0)

* tri-state detector, 200 ps reset delay
.subckt pfd_b ref fb rst up upb dn dnb vdd vss
aadc [ref fb] [refd fbd] logic_in
ahigh one logic_high
alow zero logic_low
aup one refd zero reset upd upbd dff_b
adn one fbd zero reset dnd dnbd dff_b
aand [upd dnd] reset reset_and
adac [upd upbd dnd dnbd] [up upb dn dnb] logic_out
.model dff_b d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model reset_and d_and(rise_delay=200p fall_delay=50p)
.ends

* pump, fixed current, ideal match
.subckt cp_b up upb dn dnb code0 code1 code2 code3 code4 code5 icp vctrl vdd vss params: current=31u
bup vss vctrl i={current}*v(up)/1.8
bdn vctrl vss i={current}*v(dn)/1.8
rterm icp vss 50k
.ends

* filter with ideal elements, no force switches
.subckt lpf_b vctrl force_lo force_hi force_mid vlo vhi vmid vtune vdd vss
rz vctrl zero 6.4k
c1 zero vss 82.5p
c2 vctrl vss 4.5p
r3 vctrl vtune 4k
c3 vtune vss 1.25p
.ends

* ring as a controlled oscillator, tuning curve through five points
.subckt vco_b vctrl band0 band1 band2 band3 ivco ck ckb vdd vss
+ params: v1=0.45 f1=650e6 v2=0.65 f2=725e6 v3=0.85 f3=800e6 v4=1.05 f4=875e6 v5=1.25 f5=950e6
aosc vctrl ckd osc_b
adac [ckd] [ck] logic_out
ainv ckd ckbd inv_b
adacb [ckbd] [ckb] logic_out
rterm ivco vss 50k
.model osc_b d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}] freq_array=[{f1} {f2} {f3} {f4} {f5}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model inv_b d_inverter(rise_delay=1p fall_delay=1p)
.ends

* buffer as a pass-through
.subckt vcobuf_b ck ckb out outb vdd vss
aadc [ck ckb] [ckd ckbd] logic_in
adac [ckd ckbd] [out outb] logic_out
.ends

* feedback divider, fixed ratio and delay
.subckt fbdiv_b in n0 n1 n2 n3 n4 fb vdd vss params: ratio=16 delay=1p
aadc [in] [ind] logic_in
adiv ind fbd div_b
adac [fbd] [fb] logic_out
.model div_b d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay={delay} fall_delay={delay})
.ends

* ring and feedback divider as one digital path, so only fb is an analog node in the settling run
* (high: fb's high time in ring cycles)
.subckt ringdiv_b vctrl fb vdd vss
+ params: v1=0.45 f1=650e6 v2=0.65 f2=725e6 v3=0.85 f3=800e6 v4=1.05 f4=875e6 v5=1.25 f5=950e6 ratio=16 high=8
+ delay=1p
aosc vctrl ckd osc_b
adiv ckd fbd div_b
adac [fbd] [fb] logic_out
.model osc_b d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}] freq_array=[{f1} {f2} {f3} {f4} {f5}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model div_b d_fdiv(div_factor={ratio} high_cycles={high} i_count=0 rise_delay={delay} fall_delay={delay})
.ends
