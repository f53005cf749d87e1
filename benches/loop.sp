* loop: injection-loop phase margin, Tian probe in the amplifier's column input
.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/pixel_column.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/error_amp.spice
.include $ROOT/spice/injector.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/trim_cmp.spice
.param iph=1n drop=0 vac=1 iac=0 b0=0 b1=0 b2=0 b3=0 b4=1 rhold=1e15 istep=0 tstep=1 sweep=1
.csparam sweep={sweep}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref 0 {vdd}

Xref iref vdd vref 0 reference
Xbias iref pd nbias pbias ncas pcas ndac vdd 0 bias
Xamp cola out track code0 code1 code2 code3 code4 half run tm nbias pbias ncas pcas ndac vdd 0 error_amp
Xinj vint out col track ncas run vdd 0 injector
Xint vint 0 int_rst_n vdd 0 integrator
Xcmp out cmp tm vdd 0 trim_cmp

* TIAN PROBE
Vprobe col cola dc 0 ac {vac}
Iprobe 0 cola dc 0 ac {iac}

* START-UP
* The loop has a second operating point with the column near vdd, where the input pair is cut off
* and the buffer is fully on. Every operating point starts from the column at ground to avoid it.
.nodeset v(col)=0 v(cola)=0

Lhold vint hold 1e9
Vhold hold 0 {vdd-drop}
* The transient holds vint through Rhold instead, because Cint would ramp through the inductor.
Rhold vint hold {rhold}

Xarray col pix0 vddd 0 lit_column unselected=0
Iph0 pix0 0 {iph}
Istep pix0 0 pwl(0 0 {tstep} 0 {tstep*1.001} {istep})

Vhi hi 0 {vdd}
Xdpd 0 pd vddd 0 driver
Xdrun hi run vddd 0 driver
Xdrst hi int_rst_n vddd 0 driver
Xdtm 0 tm vddd 0 driver
Xdhalf 0 half vddd 0 driver
Vc0 c0in 0 {b0*vdd}
Vc1 c1in 0 {b1*vdd}
Vc2 c2in 0 {b2*vdd}
Vc3 c3in 0 {b3*vdd}
Vc4 c4in 0 {b4*vdd}
Xdc0 c0in code0 vddd 0 driver
Xdc1 c1in code1 vddd 0 driver
Xdc2 c2in code2 vddd 0 driver
Xdc3 c3in code3 vddd 0 driver
Xdc4 c4in code4 vddd 0 driver

.control
set num_threads=1
* Only the amplifier's ports are read, since its internal nets are unnamed in the extracted layout.
set iplist = ( 1p 3p 10p 30p 100p 300p 1n 3n 10n 30n 100n )
* With sweep=0 (the supply and temperature row) only the two ends are read, and the step is skipped.
if sweep < 1
  set iplist = ( 1p 100n )
end
set poslist = ( 0 0.2 0.4 )
let pm_1p = 180
let pm_100n = 180
let pm_sweep = 180
let ipv = 0
let vph = 0
let gate = 0
let supply = 0
let pm = 0
let k = 0
let margin = 0
let nfc = 0
let worst_pm = 180
let worst_fc = 0
let worst_ipv = 0
set worst_ip = 1n
set worst_pos = 0

alterparam iph = 1n
foreach bit b4 b3 b2 b1 b0
  alterparam $bit = 1
  reset
  op
  if v(col) < 0
    alterparam $bit = 0
  end
end

foreach ip $iplist
  foreach pos $poslist
    let ipv = $ip
    alterparam iph = $ip
    alterparam drop = $pos
    alterparam vac = 1
    alterparam iac = 0
    reset
    op
    set vphop = "$&v(col)"
    set gateop = "$&v(xinj.gate)"
    set xop = "$&v(track)"
    set supplyop = "$&v(vdd)"
    ac dec 20 1 1e10
    set voltplot = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 20 1 1e10
    let b = {$voltplot}.v(cola)
    let c = i(vprobe)
    let tv = -(b+1)/b
    let ti = -c/(c+1)
    let loopgain = (tv*ti-1)/(tv+ti+2)
    let mag = db(loopgain)
    let phase = 180/pi*cph(loopgain)
    let vph = $vphop
    let gate = $gateop
    let supply = $supplyop
    let fc = -1
    meas ac fc when mag=0 fall=1 from=100
    let pm = 0
    let nfc = 0
    if fc > 0
      let pm = 360
      let k = 1
      while k < 9
        let fk = -1
        meas ac fk when mag=0 cross=$&k from=100
        if fk > 0
          let nfc = nfc + 1
          meas ac phk find phase at=fk
          let margin = 180 + phk
          let margin = margin - 360*floor((margin+180)/360)
          echo "  crossing $&fk Hz margin $&margin"
          if margin < pm
            let pm = margin
          end
        end
        let k = k + 1
      end
    end
    if abs(vph) > 5e-3
      let pm = 0
    end
    echo "point $ip at vdd-$pos: vph $&vph gate $&gate x $xop fc $&fc n $&nfc pm $&pm"
    if ipv < 2e-12
      if pm < pm_1p
        let pm_1p = pm
      end
    end
    if ipv > 50e-9
      if pm < pm_100n
        let pm_100n = pm
      end
    end
    if pm < pm_sweep
      let pm_sweep = pm
    end
    if pm > 0
      if pm < worst_pm
        let worst_pm = pm
        let worst_fc = fc
        let worst_ipv = ipv
        set worst_ip = $ip
        set worst_pos = $pos
      end
    end
  end
end

* STEP AT THE LEAST MARGIN
* A 10 % photocurrent step at the point with the least margin that has a crossing.
if sweep > 0
  let tstepv = 2/worst_fc
  let tstopv = 40/worst_fc
  let dtv = 0.02/worst_fc
  let istepv = 0.1*worst_ipv
  let tbasev = 0.9*tstepv
  let ttailv = 0.75*tstopv
  set tstep_s = "$&tstepv"
  set tstop_s = "$&tstopv"
  set tbase_s = "$&tbasev"
  set ttail_s = "$&ttailv"
  alterparam iph = $worst_ip
  alterparam drop = $worst_pos
  alterparam rhold = 1
  alterparam istep = $&istepv
  alterparam tstep = $&tstepv
  reset
  tran $&dtv $&tstopv
  meas tran colbase find v(col) at=$tbase_s
  meas tran colhigh max v(col) from=$tstep_s to=$tstop_s
  meas tran collow min v(col) from=$tstep_s to=$tstop_s
  meas tran tailhigh max v(col) from=$ttail_s to=$tstop_s
  meas tran taillow min v(col) from=$ttail_s to=$tstop_s
  let up = colhigh - colbase
  let down = colbase - collow
  let first = max(up, down)
  let tail = 100*(tailhigh - taillow)/first

* RINGING
* The first three turning points of the column after the step, ignoring wiggles under 2 % of the
* first excursion. The second swing over the first is the decay of one half cycle.
  let col = v(col)
  let last = length(col) - 2
  let k = 1
  let found = 0
  let previous = colbase
  let e1 = 0
  let e2 = 0
  let e3 = 0
  while k < last
    let rising = col[k] - col[k-1]
    let next = col[k+1] - col[k]
    if time[k] > $tstep_s
      if rising*next < 0
        if abs(col[k] - previous) > 0.02*first
          let found = found + 1
          let previous = col[k]
          if found = 1
            let e1 = col[k]
          end
          if found = 2
            let e2 = col[k]
          end
          if found = 3
            let e3 = col[k]
            let k = last
          end
        end
      end
    end
    let k = k + 1
  end
  let ring = 0
  if found > 2
    let ring = 100*abs(e3 - e2)/abs(e2 - e1)
  end
  echo "step point $worst_ip at vdd-$worst_pos: margin $&worst_pm deg, crossing $&worst_fc Hz"
  echo "step_ring_pct = $&ring"
  echo "step_tail_pct = $&tail"
end

echo "pm_1p = $&pm_1p"
echo "pm_100n = $&pm_100n"
if sweep > 0
  echo "pm_sweep_min = $&pm_sweep"
end
.endc
.end
