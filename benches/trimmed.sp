* trimmed: pixel bias at 50 pA and 50 nA after the channel's own trim search
.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/pixel_column.spice
.include $ROOT/benches/common/ctrl_cosim.spice
* The logic answers 1 ns after its clock: the kit flip-flop's clock to output is 0.2 to 0.6 ns.
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/channel_ctrl.so" delay=1n

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vdd}

* CHANNEL, BLOCK BY BLOCK
* The blocks are placed as in channel, with the reset switch on its own supply, so the current
* injected during the last wake-up is read in that switch.
Xref iref vdd vref 0 reference
Xbias iref pd nbias pbias ncas pcas ndac vdd 0 bias
Xamp col out track code0 code1 code2 code3 code4 half run tm nbias pbias ncas pcas ndac vdd 0 error_amp
Xinj vint out col track ncas run vdd 0 injector
Xint vint cbot int_rst_n vreset 0 integrator
* 10 ohm of supply wiring. With the 0 V source straight on the reset switch, its branch current did
* not converge at abstol 1e-15 in some runs when the code lines switched (timestep too small).
Vreset vdd vreset_w 0
Rreset vreset_w vreset 10
Xcmp out cmp tm vdd 0 trim_cmp
Vcbot cbot 0 0

* PIXEL COLUMN
* The steps to 50 nA and to 1 nA fall while pd is high.
Xarray col pix0 vddd 0 lit_column
Iph0 pix0 0 pwl(0 50p 2.835m 50p 2.83501m 50n 3.105m 50n 3.10501m 1n)

* CLOCK
* Made in the digital domain, because it reaches only the logic. The control input sets the rate:
* 0 gives 500 kHz for the first search, 1 gives 1 MHz for the second and for each wake-up, and 2
* stops the clock while nothing is left for the logic to do. The rate changes at an even
* microsecond, so rising edges of the last wake-up fall near 0.5 us past each microsecond.
* The check runs below the working rate, not above it, because ngspice took 260 s over the first
* 280 us at 2 MHz and 41 s at 500 kHz.
Vosc osc 0 pwl(0 0 1.062m 0 1.06201m 1 1.62m 1 1.62001m 2 2.82m 2 2.82001m 1 2.86m 1 2.86001m 2
+ 3.1m 2 3.10001m 1)
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[0 1 2] freq_array=[5e5 1e6 1] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)

* LOGIC AND TESTER
* rst_n is pulsed low between the two searches. The tester copies the code again when done rises
* after the second, so the channel runs on the code found at 1 MHz.
Vrstn rstnin 0 pwl(0 0 3u 0 3.002u {vdd} 1.06m {vdd} 1.060002m 0 1.063m 0 1.063002m {vdd})
Xdrstn rstnin rst_n vddd 0 driver
Vflip flipin 0 pwl(0 0 2.94m 0 2.94001m {vdd} 3.04m {vdd} 3.04001m 0)
Xdflip flipin flip vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done flip fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

* ROW TIMING
* First row: both searches, trim exit, then 50 pA from the release. Second row: wake-up at 50 nA,
* the trim step read with the reset still held, then 50 nA over the swing. Third row: wake-up at
* 1 nA as in wake, with pd falling about 20 ns after a rising clock edge and the reset held for
* 100 us after it.
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 2.83m 0 2.83001m {vdd} 2.84m {vdd} 2.84001m 0
+ 3.1005m 0 3.10051m {vdd} 3.15052m {vdd} 3.150522m 0)
Xdpd pdin pd vddd 0 driver
Vtm tmin 0 pwl(0 0 10u 0 10.002u {vdd} 1.6m {vdd} 1.600002m 0)
Xdtm tmin tm vddd 0 driver
Vrst rstin 0 pwl(0 0 1.68m 0 1.680002m {vdd} 2.831m {vdd} 2.83101m 0 3.09m 0 3.09001m {vdd}
+ 3.1015m {vdd} 3.10151m 0 3.25052m 0 3.250522m {vdd})
Xdrst rstin int_rst_n vddd 0 driver

.control
set num_threads=1
save v(col) v(pix0) v(vint) v(vdd) v(done) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4)
+ i(vreset) i(vcbot)
* tstop stays at 0 if the transient stops before its first point.
let tstop = 0
tran 1u 3.27m
let tstop = time[length(time) - 1]
let supply = v(vdd)[0]

* CODES FOUND AT 500 KHZ AND AT 1 MHZ
* The first is read before rst_n falls, the second from the fuse pins at the end of the run.
meas tran fast0 find v(code0) at=1.055m
meas tran fast1 find v(code1) at=1.055m
meas tran fast2 find v(code2) at=1.055m
meas tran fast3 find v(code3) at=1.055m
meas tran fast4 find v(code4) at=1.055m
let code_500khz = floor(fast0/supply + 0.5) + 2*floor(fast1/supply + 0.5) + 4*floor(fast2/supply + 0.5)
let code_500khz = code_500khz + 8*floor(fast3/supply + 0.5) + 16*floor(fast4/supply + 0.5)
let last = length(v(code0)) - 1
let inj = i(vreset) - i(vcbot)
let bit0 = floor(v(code0)[last]/supply + 0.5)
let bit1 = floor(v(code1)[last]/supply + 0.5)
let bit2 = floor(v(code2)[last]/supply + 0.5)
let bit3 = floor(v(code3)[last]/supply + 0.5)
let bit4 = floor(v(code4)[last]/supply + 0.5)
let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4
let search_mismatch = abs(code - code_500khz)
* A code above 16 means a positive offset at the column, one below it a negative one.
let vos_sign = 0
if code > 16.5
  let vos_sign = 1
end
if code < 15.5
  let vos_sign = -1
end
meas tran tdone when v(done)=0.6 rise=2
let done_us = (tdone - 1.063e-3)*1e6

* COLUMN PEAKS
meas tran peak_trim_exit max v(col) from=1.6m to=1.68m
meas tran peak_release_50p max v(col) from=1.68m to=2.83m
meas tran peak_wake_50n max v(col) from=2.84m to=2.94m
meas tran peak_release_50n max v(col) from=3.09m to=3.0995m
meas tran tpd when v(pd)=0.6 fall=3
meas tran peak_wake_1n max v(col) from=tpd to=3.25052m
meas tran peak_release_1n max v(col) from=3.25052m to=3.27m

* 50 PA FROM 20 MV BELOW THE TOP TO THE END OF THE ROW
let top = supply - 0.02
let bottom = supply - 0.4
meas tran t50p when v(vint)=$&top fall=1 from=1.68m
meas tran pix50p_max max v(pix0) from=t50p to=2.83m
meas tran pix50p_min min v(pix0) from=t50p to=2.83m
meas tran col50p_max max v(col) from=t50p to=2.83m
meas tran col50p_min min v(col) from=t50p to=2.83m
let vph_50p = max(abs(pix50p_max), abs(pix50p_min))*1e3
let vcol_50p = max(abs(col50p_max), abs(col50p_min))*1e3
let window_50p_us = (2.83e-3 - t50p)*1e6

* TRIM STEP AT 50 NA WITH VINT HELD AT THE TOP
* The reset is still held from the fall of pd, so vint stays at the top while the LSB is flipped.
* At 50 nA the loop sits far from the buffer's floor, so the step reads the DAC and not a leakage limit.
meas tran vtrim avg v(col) from=2.89m to=2.94m
meas tran vflip avg v(col) from=2.99m to=3.04m
let slope = (vflip - vtrim)/(1 - 2*bit0)
let residual = vtrim/abs(slope)
let untrimmed = (vtrim + (16 - code)*slope)*1e3

* 50 NA OVER THE SWING
meas tran t1 when v(vint)=$&top fall=1 from=3.09m
meas tran t2 when v(vint)=$&bottom fall=1 from=3.09m
meas tran pix50n_max max v(pix0) from=t1 to=t2
meas tran pix50n_min min v(pix0) from=t1 to=t2
meas tran col50n_max max v(col) from=t1 to=t2
meas tran col50n_min min v(col) from=t1 to=t2
let vph_50n = max(abs(pix50n_max), abs(pix50n_min))*1e3
let vcol_50n = max(abs(col50n_max), abs(col50n_min))*1e3

* WAKE-UP AT 1 NA
* Judged as in wake: the column within 2 mV and the current within 3% of 1 nA, until the reset is
* released, with the last 20 us of the hold as the final window.
let tfinal = tpd + 80e-6
let tend = tpd + 99.9e-6
let tcol_high = tpd
let tcol_low = tpd
let tcur_high = tpd
let tcur_low = tpd
meas tran tcol_high when v(col)=2m cross=last from=tpd to=$&tend
meas tran tcol_low when v(col)=-2m cross=last from=tpd to=$&tend
meas tran tcur_high when inj=1.03n cross=last from=tpd to=$&tend
meas tran tcur_low when inj=0.97n cross=last from=tpd to=$&tend
let tlast = max(max(tcol_high, tcol_low), max(tcur_high, tcur_low))
meas tran ifinal avg inj from=$&tfinal to=$&tend
meas tran vfinal avg v(col) from=$&tfinal to=$&tend
let wake = (tlast - tpd)*1e6

if tstop < 3.269e-3
  echo "trimmed: no figures, the run stopped early"
else
  echo "code = $&code"
  echo "code_500khz = $&code_500khz"
  echo "search_mismatch = $&search_mismatch"
  echo "vos_sign = $&vos_sign"
  echo "done_us = $&done_us"
  let step_mv = slope*1e3
  echo "step_mv = $&step_mv"
  echo "trim_residual_steps = $&residual"
  echo "vos_untrimmed_mv = $&untrimmed"
  echo "vph_50p = $&vph_50p"
  echo "vcol_50p = $&vcol_50p"
  echo "window_50p_us = $&window_50p_us"
  echo "vph_50n = $&vph_50n"
  echo "vcol_50n = $&vcol_50n"
  let col_peak_trim_exit_mv = peak_trim_exit*1e3
  let col_peak_release_50p_mv = peak_release_50p*1e3
  let col_peak_wake_50n_mv = peak_wake_50n*1e3
  let col_peak_release_50n_mv = peak_release_50n*1e3
  echo "col_peak_trim_exit_mv = $&col_peak_trim_exit_mv"
  echo "col_peak_release_50p_mv = $&col_peak_release_50p_mv"
  echo "col_peak_wake_50n_mv = $&col_peak_wake_50n_mv"
  echo "col_peak_release_50n_mv = $&col_peak_release_50n_mv"
  if tlast >= tfinal
    echo "wake: no figure, the last crossing lies in the final window"
  else
    if abs(ifinal - 1e-9) > 30e-12
      echo "wake: no figure, the final current lies outside 3% of 1 nA"
    else
      if abs(vfinal) > 2e-3
        echo "wake: no figure, the final column lies outside 2 mV"
      else
        echo "wake_us = $&wake"
      end
    end
  end
  let ifinal_na = ifinal*1e9
  let vph_after_wake_mv = vfinal*1e3
  let col_peak_wake_1n_mv = peak_wake_1n*1e3
  let col_peak_release_1n_mv = peak_release_1n*1e3
  echo "ifinal_na = $&ifinal_na"
  echo "vph_after_wake_mv = $&vph_after_wake_mv"
  echo "col_peak_wake_1n_mv = $&col_peak_wake_1n_mv"
  echo "col_peak_release_1n_mv = $&col_peak_release_1n_mv"
end
.endc
.end
