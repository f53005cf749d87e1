* wake: wake-up from power-down at 1 nA, after the channel's own trim search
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
* The blocks are placed as in channel, with the reset switch on its own supply. The reset is held
* through wake-up, so the injected current flows through that switch and not through Cint.
Xref iref vdd vref 0 reference
Xbias iref pd nbias pbias ncas pcas ndac vdd 0 bias
Xamp col out track code0 code1 code2 code3 code4 half run tm nbias pbias ncas pcas ndac vdd 0 error_amp
Xinj vint out col track ncas run vdd 0 injector
Xint vint cbot int_rst_n vreset 0 integrator
* 10 ohm of supply wiring, as in trimmed, where the 0 V source straight on the reset switch left its
* branch current unconverged at abstol 1e-15 in some runs when the code lines switched.
Vreset vdd vreset_w 0
Rreset vreset_w vreset 10
Xcmp out cmp tm vdd 0 trim_cmp
Vcbot cbot 0 0

* PIXEL COLUMN
* The photocurrent starts at 50 pA and steps to 1 nA while pd is still high. Started at 1 nA,
* some ss_cold samples stopped at the first timepoint (timestep too small).
Xarray col pix0 vddd 0 lit_column
Iph0 pix0 0 pwl(0 50p 2u 50p 2.01u 1n)

* LOGIC AND TESTER
* The clock is made in the digital domain, because it reaches only the logic. It runs at 1 MHz,
* the search's rate in the datasheet, and its rising edges fall at 0.5 us past every microsecond.
Vosc osc 0 0
aclock osc clk clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
Vrstn rstnin 0 pwl(0 0 3u 0 3.002u {vdd})
Xdrstn rstnin rst_n vddd 0 driver
Xctrl clk rst_n pd tm cmp fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 half run done vddd 0 ctrl_cosim
Xtester code0 code1 code2 code3 code4 done 0 fuse0 fuse1 fuse2 fuse3 fuse4 vddd 0 tester

* ROW TIMING
* A trim row that integrates for 100 us, then power-down and the row under test. pd falls 20 ns
* after a rising clock edge, the worst phase for the wake sequencer. The reset is held for 100 us
* after that edge and released to start integration.
Vpd pdin 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 690u 0 690.002u {vdd} 740.52u {vdd} 740.522u 0)
Xdpd pdin pd vddd 0 driver
Vtm tmin 0 pwl(0 0 10u 0 10.002u {vdd} 550u {vdd} 550.002u 0)
Xdtm tmin tm vddd 0 driver
Vrst rstin 0 pwl(0 0 590u 0 590.002u {vdd} 691u {vdd} 691.002u 0 840.52u 0 840.522u {vdd})
Xdrst rstin int_rst_n vddd 0 driver

.control
set num_threads=1
save v(col) v(vdd) i(vreset) i(vcbot) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4)
* tstop stays at 0 if the transient stops before its first point.
let tstop = 0
tran 1u 860u
let tstop = time[length(time) - 1]
let inj = i(vreset) - i(vcbot)
let supply = v(vdd)[0]

* TRIM CODE AND OFFSET SIGN
* A code above 16 means a positive offset at the column, one below it a negative one.
let last = length(v(code0)) - 1
let code = floor(v(code0)[last]/supply + 0.5) + 2*floor(v(code1)[last]/supply + 0.5)
let code = code + 4*floor(v(code2)[last]/supply + 0.5) + 8*floor(v(code3)[last]/supply + 0.5)
let code = code + 16*floor(v(code4)[last]/supply + 0.5)
let vos_sign = 0
if code > 16.5
  let vos_sign = 1
end
if code < 15.5
  let vos_sign = -1
end

* COLUMN PEAKS
meas tran tpd when v(pd)=0.6 fall=2
meas tran peak_trim_exit max v(col) from=550u to=590u
meas tran peak_first_release max v(col) from=590u to=690u
meas tran peak_wake max v(col) from=tpd to=840.52u
meas tran peak_release max v(col) from=840.52u to=860u

* WAKE-UP
* The column must hold within 2 mV and the current within 3% of 1 nA. Both are judged until the
* reset is released, and the last 20 us of the hold are the final window.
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

if tstop < 859e-6
  echo "wake: no figures, the run stopped early"
else
  echo "trim_code = $&code"
  echo "vos_sign = $&vos_sign"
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
  echo "ifinal_na = $&ifinal_na"
  echo "vph_after_wake_mv = $&vph_after_wake_mv"
  let col_peak_trim_exit_mv = peak_trim_exit*1e3
  let col_peak_first_release_mv = peak_first_release*1e3
  let col_peak_mv = peak_wake*1e3
  let col_peak_release_mv = peak_release*1e3
  echo "col_peak_trim_exit_mv = $&col_peak_trim_exit_mv"
  echo "col_peak_first_release_mv = $&col_peak_first_release_mv"
  echo "col_peak_mv = $&col_peak_mv"
  echo "col_peak_release_mv = $&col_peak_release_mv"
end
.endc
.end
