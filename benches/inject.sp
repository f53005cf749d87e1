* inject: injected-current error over the 0.4 V swing, read in Cint's own branch
.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/pixel_column.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/common/ctrl_cosim.spice
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/channel_ctrl.so"

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vdd}
Xrail vrow vddd 0 rowrail

* CHANNEL
Xref iref vdd vref 0 reference
Xch col vint cbot iref pd tm run int_rst_n code0 code1 code2 code3 code4 half cmp vdd 0 channel
Vcbot cbot 0 0

* PIXEL COLUMN
Xcol col pix0 pix1 pix2 pix3 pix4 pix5 pix6 pix7 pix8 pix9 pix10 pix11 pix12 pix13 pix14 pix15
+ sel0 seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ byp0 bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon bypon 0 pixel_column
Xpd0 pix0 0 photodiode
Iph0 pix0 0 pwl(0 50n 720u 50n 720.01u 50p 11m 50p 11.00001m 1p)
Xpd1 pix1 0 photodiode
Iph1 pix1 0 100n
Xpd2 pix2 0 photodiode
Iph2 pix2 0 100n
Xpd3 pix3 0 photodiode
Iph3 pix3 0 100n
Xpd4 pix4 0 photodiode
Iph4 pix4 0 100n
Xpd5 pix5 0 photodiode
Iph5 pix5 0 100n
Xpd6 pix6 0 photodiode
Iph6 pix6 0 100n
Xpd7 pix7 0 photodiode
Iph7 pix7 0 100n
Xpd8 pix8 0 photodiode
Iph8 pix8 0 100n
Xpd9 pix9 0 photodiode
Iph9 pix9 0 100n
Xpd10 pix10 0 photodiode
Iph10 pix10 0 100n
Xpd11 pix11 0 photodiode
Iph11 pix11 0 100n
Xpd12 pix12 0 photodiode
Iph12 pix12 0 100n
Xpd13 pix13 0 photodiode
Iph13 pix13 0 100n
Xpd14 pix14 0 photodiode
Iph14 pix14 0 100n
Xpd15 pix15 0 photodiode
Iph15 pix15 0 100n

* ROW DRIVERS
Vhi hi 0 {vdd}
Xdsel0 hi sel0 vrow 0 driver
Xdseloff 0 seloff vrow 0 driver
Xdbyp0 0 byp0 vddd 0 driver
Xdbypon hi bypon vddd 0 driver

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
Vrst rstin 0 pwl(0 0 700u 0 700.002u {vdd} 720u {vdd} 720.002u 0 1000u 0 1000.002u {vdd}
+ 11m {vdd} 11.00001m 0 12m 0 12.00001m {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done 0 fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

.control
set num_threads=1
save v(vint) v(col) i(vcbot) v(vdd)
tran 10u 34m
* The window starts 20 mV below vdd, clear of the reset switch's pedestal, and ends at the bottom
* of the 0.4 V swing.
let top = v(vdd)[0] - 0.02
let bottom = v(vdd)[0] - 0.4

* 50 NA
meas tran t1 when v(vint)=$&top fall=1 from=700u
meas tran t2 when v(vint)=$&bottom fall=1 from=700u
meas tran q integ i(vcbot) from=t1 to=t2
let ierr_50n = abs(-q/(50e-9*(t2-t1)) - 1)*100

* 50 PA
meas tran t3 when v(vint)=$&top fall=1 from=1000u
meas tran t4 when v(vint)=$&bottom fall=1 from=1000u
meas tran q2 integ i(vcbot) from=t3 to=t4
let ierr_50p = abs(-q2/(50e-12*(t4-t3)) - 1)*100
meas tran vph avg v(col) from=t3 to=t4
let vph_50p_mv = vph*1e3

* 1 PA, OVER 20 MS AT THE TOP OF THE SWING
meas tran q3 integ i(vcbot) from=14m to=34m
let ierr_1p = abs(-q3/(1e-12*20e-3) - 1)*100

echo "ierr_50n = $&ierr_50n"
echo "ierr_50p = $&ierr_50p"
echo "ierr_1p = $&ierr_1p"
echo "vph_inject_50p_mv = $&vph_50p_mv"
.endc
.end
