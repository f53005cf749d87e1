* trimmed: pixel bias at 50 pA and 50 nA after the channel's own trim search
.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/pixel_column.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/common/ctrl_cosim.spice
* The logic answers 10 ns after its inputs. At the default 1 ns, ngspice now and then stalled
* (timestep too small) at the clock edge that raises run, because the co-simulation cannot step back.
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/channel_ctrl.so" delay=10n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vdd}

* CHANNEL
Xref iref vdd vref 0 reference
Xch col vint cbot iref pd tm run int_rst_n code0 code1 code2 code3 code4 half cmp vdd 0 channel
Vcbot cbot 0 0

* PIXEL COLUMN
Xarray col pix0 vddd 0 lit_column
Iph0 pix0 0 pwl(0 50p 2.05m 50p 2.05001m 50n)

* LOGIC AND TESTER
* The clock reaches only the logic, so it is made in the digital domain. Rising edges fall at 0.5 us
* past every microsecond. The tester stops it once run is up, because the logic has nothing left to
* do and each edge would cost the millisecond phases a timepoint.
Vosc osc 0 pwl(0 0 600u 0 600.01u 1)
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[1e6 1] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
Vrstn rstnin 0 pwl(0 0 3u 0 3.002u {vdd})
Xdrstn rstnin rst_n vddd 0 driver
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
Xdpd pdin pd vddd 0 driver
Vtm tmin 0 pwl(0 0 10u 0 10.002u {vdd} 560u {vdd} 560.002u 0)
Xdtm tmin tm vddd 0 driver
Vrst rstin 0 pwl(0 0 800u 0 800.002u {vdd} 2.0m {vdd} 2.00001m 0 2.5m 0 2.50001m {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Vflip flipin 0 pwl(0 0 2.2m 0 2.20001m {vdd} 2.4m {vdd} 2.40001m 0)
Xdflip flipin flip vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done flip fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

.control
set num_threads=1
save v(col) v(vint) v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 1u 2.515m

* CODE FOUND
let bit0 = floor(v(code0)[length(v(code0))-1]/v(vdd)[0] + 0.5)
let bit1 = floor(v(code1)[length(v(code1))-1]/v(vdd)[0] + 0.5)
let bit2 = floor(v(code2)[length(v(code2))-1]/v(vdd)[0] + 0.5)
let bit3 = floor(v(code3)[length(v(code3))-1]/v(vdd)[0] + 0.5)
let bit4 = floor(v(code4)[length(v(code4))-1]/v(vdd)[0] + 0.5)
let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4
meas tran tdone when v(done)=0.6 rise=1

* 50 PA
meas tran vtrim50p avg v(col) from=1.3m to=1.8m
let vph_50p = abs(vtrim50p)*1e3

* TRIM STEP AT 50 NA WITH VINT HELD AT THE TOP
* The LSB is flipped at 50 nA, where the loop sits far from the buffer's floor, so the step reads
* the DAC and not a leakage limit.
meas tran vtrim avg v(col) from=2.1m to=2.2m
meas tran vflip avg v(col) from=2.3m to=2.4m
let slope = (vflip - vtrim)/(1 - 2*bit0)
let residual = vtrim/abs(slope)
let untrimmed = (vtrim + (16 - code)*slope)*1e3

* 50 NA OVER THE SWING
let top = v(vdd)[0] - 0.05
let bottom = v(vdd)[0] - 0.35
meas tran t1 when v(vint)=$&top fall=1 from=2.5m
meas tran t2 when v(vint)=$&bottom fall=1 from=2.5m
meas tran vmax max v(col) from=t1 to=t2
meas tran vmin min v(col) from=t1 to=t2
let vph_50n = max(abs(vmax), abs(vmin))*1e3

echo "code = $&code"
let done_us = tdone*1e6
echo "done_us = $&done_us"
let step_mv = slope*1e3
echo "step_mv = $&step_mv"
echo "trim_residual_steps = $&residual"
echo "vos_untrimmed_mv = $&untrimmed"
echo "vph_50p = $&vph_50p"
echo "vph_50n = $&vph_50n"
.endc
.end
