* channel: the whole row with the trim logic acting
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
Iph0 pix0 0 pwl(0 1n 1060u 1n 1060.01u 1.01n)

* LOGIC AND TESTER
* The clock reaches only the logic, so it is made in the digital domain. Rising edges fall at 0.5 us
* past every microsecond.
Vosc osc 0 0
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
Vrstn rstnin 0 pwl(0 0 3u 0 3.002u {vdd})
Xdrstn rstnin rst_n vddd 0 driver
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
Xdpd pdin pd vddd 0 driver
Vtm tmin 0 pwl(0 0 40u 0 40.002u {vdd} 600u {vdd} 600.002u 0)
Xdtm tmin tm vddd 0 driver
Vrst rstin 0 pwl(0 0 700u 0 700.002u {vdd} 1000u {vdd} 1000.002u 0 1010u 0 1010.002u {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done 0 fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

.control
set num_threads=1
save v(col) v(vint) v(vdd) i(vcbot) v(run) v(done)

* WAKE, SEARCH, TESTER COPY, RESET, 1 NA, 1% STEP
tran 1u 1360u

* CHARGE ON CINT AT 1 NA
meas tran q integ i(vcbot) from=720u to=1000u
let ierr = abs(-q/(1e-9*280e-6) - 1)*100
meas tran trun when v(run)=0.6 rise=1
meas tran tdone when v(done)=0.6 rise=1

* SETTLING TO 10% OF THE STEP
meas tran ifinal avg i(vcbot) from=1310u to=1360u
let band = 0.1*0.01e-9
let upper = ifinal + band
let lower = ifinal - band
let tupper = 1060e-6
let tlower = 1060e-6
meas tran tupper when i(vcbot)=$&upper cross=last from=1060u
meas tran tlower when i(vcbot)=$&lower cross=last from=1060u
let settle = (max(tupper, tlower) - 1060e-6)*1e6
meas tran vph avg v(col) from=720u to=1000u
let vph_mv = vph*1e3
echo "ierr_1n = $&ierr"
echo "step_settle_us = $&settle"
echo "vph_1n_mv = $&vph_mv"
.endc
.end
