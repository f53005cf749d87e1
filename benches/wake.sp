* wake: wake-up from power-down at 1 nA, after the channel's own trim search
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
Iph0 pix0 0 1n

* LOGIC AND TESTER
* The clock reaches only the logic, so it is made in the digital domain. Rising edges fall at 0.5 us
* past every microsecond.
Vosc osc 0 0
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
Vrstn rstnin 0 pwl(0 0 3u 0 3.002u {vdd})
Xdrstn rstnin rst_n vddd 0 driver
* pd falls 20 ns after a rising clock edge, the worst phase for the wake sequencer.
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 700u 0 700.002u {vdd} 750.52u {vdd} 750.522u 0)
Xdpd pdin pd vddd 0 driver
Vtm tmin 0 pwl(0 0 10u 0 10.002u {vdd} 560u {vdd} 560.002u 0)
Xdtm tmin tm vddd 0 driver
Vrst rstin 0 pwl(0 0 600u 0 600.002u {vdd} 700u {vdd} 700.002u 0 750.52u 0 750.522u {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done 0 fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

.control
set num_threads=1
save v(col) v(vint) v(vdd) i(vcbot) v(pd)
tran 1u 850u

* Wake-up ends when the column is last outside 2 mV and the injected current last outside 3% of 1 nA.
meas tran tpd when v(pd)=0.6 fall=2
let tcol_high = tpd
let tcol_low = tpd
let tcur_high = tpd
let tcur_low = tpd
meas tran tcol_high when v(col)=2m cross=last from=tpd
meas tran tcol_low when v(col)=-2m cross=last from=tpd
meas tran tcur_high when i(vcbot)=-1.03n cross=last from=tpd
meas tran tcur_low when i(vcbot)=-0.97n cross=last from=tpd
let wake = (max(max(tcol_high, tcol_low), max(tcur_high, tcur_low)) - tpd)*1e6
meas tran colpeak max v(col) from=tpd to=850u
meas tran vph_end avg v(col) from=820u to=850u
let col_peak_mv = colpeak*1e3
echo "wake_us = $&wake"
echo "col_peak_mv = $&col_peak_mv"
let vph_end = vph_end*1e3
echo "vph_after_wake_mv = $&vph_end"
.endc
.end
