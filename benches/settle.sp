* settle: injected current after a 50 nA to 50 pA step, after the channel's own trim search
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
Iph0 pix0 0 pwl(0 50n 701u 50n 701.01u 50p)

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
Vrst rstin 0 pwl(0 0 700u 0 700.002u {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done 0 fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

.control
set num_threads=1
save v(vint) v(col) i(vcbot)
tran 1u 1.701m

* The band is 1% of the current the channel settles to, read over the last 200 us.
meas tran ifinal avg i(vcbot) from=1.501m to=1.701m
let upper = ifinal*1.01
let lower = ifinal*0.99
let tupper = 701e-6
let tlower = 701e-6
meas tran tupper when i(vcbot)=$&upper cross=last from=701u
meas tran tlower when i(vcbot)=$&lower cross=last from=701u
let settle = (max(tupper, tlower) - 701e-6)*1e6
let ifinal_pa = -ifinal*1e12
echo "ifinal_pa = $&ifinal_pa"
echo "settle_us = $&settle"
.endc
.end
