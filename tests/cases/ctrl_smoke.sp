* channel_ctrl co-simulation smoke test
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../benches/common/ctrl_cosim.spice
.option seed=1 abstol=1e-15 gmin=1e-15 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2

* The run folder is build/logic_smoke, next to the library.
.model ctrl_logic d_cosim simulation="../cosim/channel_ctrl.so"

vdd vdd 0 {vdd}

* PIN DRIVERS
* Each source is the inverse of its pin. The clock is digital and rises at 0.5 us
* past every microsecond, so the pd and tm edges fall midway between clock edges.
vrst rst_n_n 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
vpd pd_n 0 pwl(0 0 10u 0 10.005u {vdd} 600u {vdd} 600.005u 0 620u 0 620.005u {vdd})
vtm tm_n 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 560u 0 560.005u {vdd} 610u {vdd}
+ 610.005u 0 1160u 0 1160.005u {vdd})
vosc osc 0 0
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
xrst rst_n rst_n_n vdd 0 sg13g2_inv_1
xpd pd pd_n vdd 0 sg13g2_inv_1
xtm tm tm_n vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4
+ code0 code1 code2 code3 code4 half run done vdd 0 ctrl_cosim

* COMPARATOR FIXTURE
* Behavioural test fixture only, standing in for trim_cmp. The target offset is
* in DAC steps, and the half-step cell lowers the balance by half a step, so a
* correct search ends on the nearest code and a truncating one on the code below.
vtarget target 0 pwl(0 16.7 580u 16.7 580.01u 5.6)
bdac dac 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)-0.5*v(half))/{vdd}
bcmp cmp_ideal 0 v={vdd}*u(v(target)-v(dac))
rcmp cmp_ideal cmp_rc 10k
ccmp cmp_rc 0 50f
xcmp_n cmp_n cmp_rc vdd 0 sg13g2_inv_1
xcmp cmp cmp_n vdd 0 sg13g2_inv_1

* TESTER FIXTURE
* Copies the code onto the fuse pins when done rises. The fuse pins start at
* code 10 to show that operation follows the pins.
atester_in [code0 code1 code2 code3 code4 done]
+ [t_code0 t_code1 t_code2 t_code3 t_code4 t_done] tester_in
.model tester_in adc_bridge in_low=0.45 in_high=0.65
afuse0 t_code0 t_done null null t_fuse0 t_fuse0_n fuse_low
afuse1 t_code1 t_done null null t_fuse1 t_fuse1_n fuse_high
afuse2 t_code2 t_done null null t_fuse2 t_fuse2_n fuse_low
afuse3 t_code3 t_done null null t_fuse3 t_fuse3_n fuse_high
afuse4 t_code4 t_done null null t_fuse4 t_fuse4_n fuse_low
.model fuse_low d_dff ic=0
.model fuse_high d_dff ic=1
atester_out [t_fuse0_n t_fuse1_n t_fuse2_n t_fuse3_n t_fuse4_n]
+ [fuse0_n fuse1_n fuse2_n fuse3_n fuse4_n] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
xfuse0 fuse0 fuse0_n vdd 0 sg13g2_inv_1
xfuse1 fuse1 fuse1_n vdd 0 sg13g2_inv_1
xfuse2 fuse2 fuse2_n vdd 0 sg13g2_inv_1
xfuse3 fuse3 fuse3_n vdd 0 sg13g2_inv_1
xfuse4 fuse4 fuse4_n vdd 0 sg13g2_inv_1

* DECODERS
bcode code_value 0 v=(v(code0)>{vdd/2}?1:0)+(v(code1)>{vdd/2}?2:0)
+ +(v(code2)>{vdd/2}?4:0)+(v(code3)>{vdd/2}?8:0)+(v(code4)>{vdd/2}?16:0)
bfuse fuse_value 0 v=(v(fuse0)>{vdd/2}?1:0)+(v(fuse1)>{vdd/2}?2:0)
+ +(v(fuse2)>{vdd/2}?4:0)+(v(fuse3)>{vdd/2}?8:0)+(v(fuse4)>{vdd/2}?16:0)

.control
set num_threads=1
save v(pd) v(tm) v(run) v(half) v(done) v(code_value) v(fuse_value)
tran 250n 1175u

let mid = 0.6
let low = 0.12
let fails = 0

* A measure that fails keeps the sentinel, which no check accepts.
let run_reset = -1
let code_preset = -1
let wake_us = -1
let run_trim_a = -1
let half_trim_a = -1
let done_a_us = -1
let code_a = -1
let fuse_a = -1
let exit_a_us = -1
let code_exit_a = -1
let half_exit_a = -1
let done_exit_a = -1
let pd_run_ns = -1
let run_pd = -1
let run_trim_b = -1
let half_trim_b = -1
let done_b_us = -1
let code_b = -1
let fuse_b = -1
let exit_b_us = -1
let code_exit_b = -1

* OPERATION FROM RESET
meas tran run_reset find v(run) at=8u
meas tran code_preset find v(code_value) at=18u
meas tran wake_us trig v(pd) val=0.6 fall=1 targ v(run) val=0.6 rise=1

* SEARCH TO 16.7 STEPS
meas tran run_trim_a find v(run) at=300u
meas tran half_trim_a find v(half) at=300u
meas tran done_a_us when v(done)=0.6 rise=1
meas tran code_a find v(code_value) at=550u
meas tran fuse_a find v(fuse_value) at=555u

* TRIM EXIT
meas tran exit_a_us trig v(tm) val=0.6 fall=1 targ v(run) val=0.6 rise=2
meas tran code_exit_a find v(code_value) at=575u
meas tran half_exit_a find v(half) at=575u
meas tran done_exit_a find v(done) at=575u

* POWER-DOWN
meas tran pd_run_ns trig v(pd) val=0.6 rise=1 targ v(run) val=0.6 fall=2
meas tran run_pd find v(run) at=605u

* SEARCH TO 5.6 STEPS, STARTED BY PD
meas tran run_trim_b find v(run) at=700u
meas tran half_trim_b find v(half) at=700u
meas tran done_b_us when v(done)=0.6 rise=2
meas tran code_b find v(code_value) at=1150u
meas tran fuse_b find v(fuse_value) at=1155u
meas tran exit_b_us trig v(tm) val=0.6 fall=2 targ v(run) val=0.6 rise=3
meas tran code_exit_b find v(code_value) at=1172u

let done_a_us = done_a_us * 1e6
let done_b_us = done_b_us * 1e6
let wake_us = wake_us * 1e6
let exit_a_us = exit_a_us * 1e6
let exit_b_us = exit_b_us * 1e6
let pd_run_ns = pd_run_ns * 1e9

* CHECKS
* Wake and exit expect five to six clocks after the edge. done expects the
* search to start three clocks after its edge and take 5 x 102 clocks.
if run_reset < 0 | run_reset > low
  let fails = fails + 1
end
if abs(code_preset - 10) > 0.1
  let fails = fails + 1
end
if wake_us < 4.9 | wake_us > 6.1
  let fails = fails + 1
end
if run_trim_a < 0 | run_trim_a > low
  let fails = fails + 1
end
if half_trim_a < mid
  let fails = fails + 1
end
if done_a_us < 530 | done_a_us > 536
  let fails = fails + 1
end
if abs(code_a - 17) > 0.1
  let fails = fails + 1
end
if abs(fuse_a - 17) > 0.1
  let fails = fails + 1
end
if exit_a_us < 4.9 | exit_a_us > 6.1
  let fails = fails + 1
end
if abs(code_exit_a - 17) > 0.1
  let fails = fails + 1
end
if half_exit_a < 0 | half_exit_a > low
  let fails = fails + 1
end
if done_exit_a < 0 | done_exit_a > low
  let fails = fails + 1
end
if pd_run_ns < 0 | pd_run_ns > 20
  let fails = fails + 1
end
if run_pd < 0 | run_pd > low
  let fails = fails + 1
end
if run_trim_b < 0 | run_trim_b > low
  let fails = fails + 1
end
if half_trim_b < mid
  let fails = fails + 1
end
if done_b_us < 1130 | done_b_us > 1136
  let fails = fails + 1
end
if abs(code_b - 6) > 0.1
  let fails = fails + 1
end
if abs(fuse_b - 6) > 0.1
  let fails = fails + 1
end
if exit_b_us < 4.9 | exit_b_us > 6.1
  let fails = fails + 1
end
if abs(code_exit_b - 6) > 0.1
  let fails = fails + 1
end

echo "run_reset = $&run_reset"
echo "code_preset = $&code_preset"
echo "wake_us = $&wake_us"
echo "run_trim_a = $&run_trim_a"
echo "half_trim_a = $&half_trim_a"
echo "done_a_us = $&done_a_us"
echo "code_a = $&code_a"
echo "fuse_a = $&fuse_a"
echo "exit_a_us = $&exit_a_us"
echo "code_exit_a = $&code_exit_a"
echo "half_exit_a = $&half_exit_a"
echo "done_exit_a = $&done_exit_a"
echo "pd_run_ns = $&pd_run_ns"
echo "run_pd = $&run_pd"
echo "run_trim_b = $&run_trim_b"
echo "half_trim_b = $&half_trim_b"
echo "done_b_us = $&done_b_us"
echo "code_b = $&code_b"
echo "fuse_b = $&fuse_b"
echo "exit_b_us = $&exit_b_us"
echo "code_exit_b = $&code_exit_b"
echo "smoke_failures = $&fails"

if fails > 0
  quit 1
end
quit 0
.endc
.end
