dev_buffer: direct-injection buffer, Vsg for a given drain current and the drain floor

* PROBE
* One buffer with a zero-volt ammeter on every terminal. The n-well sits on vint
* like the source, and its diode to the substrate is an estimate for a well that
* encloses the device by 0.6 um and carries a 1 um tap.
.subckt buffer_probe vint gate w=0.5u l=8u
XM drain gate_in source well sg13_lv_pmos w={w} l={l}
+ as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
Vsource vint source 0
Vwell vint well 0
Vgate gate gate_in 0
Vdrain drain 0 0
Vnwell vint nwell 0
XDnwell nwell 0 ddnwpsub w={w+1.2e-6} l={l+2.9e-6}
.ends

* TOP OF THE SWING
Vtop top 0 {vdd}
Vsgtop top gate_top 0
Xt_w05l8 top gate_top buffer_probe w=0.5u l=8u
Xt_w05l2 top gate_top buffer_probe w=0.5u l=2u
Xt_w1l4 top gate_top buffer_probe w=1u l=4u
Xt_w2l2 top gate_top buffer_probe w=2u l=2u
Xt_w022l10 top gate_top buffer_probe w=0.22u l=10u
Xt_w022l6 top gate_top buffer_probe w=0.22u l=6u
Xt_w022l3 top gate_top buffer_probe w=0.22u l=3u

* BOTTOM OF THE SWING
Vbottom bottom 0 {vdd-0.4}
Vsgbottom bottom gate_bottom 0
Xb_w05l8 bottom gate_bottom buffer_probe w=0.5u l=8u
Xb_w05l2 bottom gate_bottom buffer_probe w=0.5u l=2u
Xb_w1l4 bottom gate_bottom buffer_probe w=1u l=4u
Xb_w2l2 bottom gate_bottom buffer_probe w=2u l=2u
Xb_w022l10 bottom gate_bottom buffer_probe w=0.22u l=10u
Xb_w022l6 bottom gate_bottom buffer_probe w=0.22u l=6u
Xb_w022l3 bottom gate_bottom buffer_probe w=0.22u l=3u

.control
set num_threads=1
set sizes = ( w05l8 w05l2 w1l4 w2l2 w022l10 w022l6 w022l3 )

* VSG FOR A GIVEN DRAIN CURRENT
* The sweeps run the gate from vdd down to about ground. Vsg is read where
* log(Id) crosses the target on the way down from high Vsg, because GIDL and
* tunnelling make Id rise again once the gate is above vint. A target that the drain never
* goes below, or never reaches, is reported as unreachable.
foreach swing 0 1
  if $swing = 0
    dc Vsgtop 0 0.8 0.002
    let vsg = v(top) - v(gate_top)
    set prefix = t
    set end = top
  else
    dc Vsgbottom -0.4 0.75 0.002
    let vsg = v(bottom) - v(gate_bottom)
    set prefix = b
    set end = bottom
  end
  let index = vector(length(vsg))
  foreach size $sizes
    let drain = i(v.x{$prefix}_{$size}.vdrain)
    let least = vecmin(drain)
    let k = vecmax((drain le least) * (index + 1)) - 1
    let at = vsg[k]
    let least = 1e12 * least
    echo "floor_min_{$size}_{$end} = $&least"
    echo "floor_min_vsg_{$size}_{$end} = $&at"
    foreach target 1p 50p 1n 50n 100n
      let level = $target
      let below = drain lt level
      let last = vecmax(below * (index + 1)) - 1
      if (last < 0) | (last > length(vsg) - 2)
        echo "vsg_{$target}_{$size}_{$end} unreachable"
      else
        let j = last
        let y0 = ln(drain[j])
        let y1 = ln(drain[j + 1])
        let x = vsg[j] + (vsg[j + 1] - vsg[j]) * (ln(level) - y0) / (y1 - y0)
        echo "vsg_{$target}_{$size}_{$end} = $&x"
      end
    end
  end
end

* DRAIN FLOOR AND ITS PARTS
* Every part is printed in pA as a current into the column. The gate sits at the
* ceiling (vdd - 0.05 V) or at vint, at each end of the swing.
foreach level 0 1
  if $level = 0
    alter Vsgtop dc = 0.05
    alter Vsgbottom dc = -0.35
    set gate = ceil
  else
    alter Vsgtop dc = 0
    alter Vsgbottom dc = 0
    set gate = vint
  end
  op
  foreach swing 0 1
    if $swing = 0
      set prefix = t
      set end = top
    else
      set prefix = b
      set end = bottom
    end
    foreach size $sizes
      let drain = 1e12 * i(v.x{$prefix}_{$size}.vdrain)
      let chan = 1e12 * @n.x{$prefix}_{$size}.xm.nsg13_lv_pmos[ids]
      let tunnel = -1e12 * @n.x{$prefix}_{$size}.xm.nsg13_lv_pmos[igd]
      let junction = -1e12 * @n.x{$prefix}_{$size}.xm.nsg13_lv_pmos[ijd]
      let gidl = 1e12 * @n.x{$prefix}_{$size}.xm.nsg13_lv_pmos[igidl]
      let nwell = 1e12 * i(v.x{$prefix}_{$size}.vnwell)
      echo "floor_{$gate}_{$size}_{$end} = $&drain"
      echo "floor_{$gate}_chan_{$size}_{$end} = $&chan"
      echo "floor_{$gate}_gate_{$size}_{$end} = $&tunnel"
      echo "floor_{$gate}_junc_{$size}_{$end} = $&junction"
      echo "floor_{$gate}_gidl_{$size}_{$end} = $&gidl"
      echo "nwell_{$gate}_{$size}_{$end} = $&nwell"
    end
  end
end
.endc
.end
