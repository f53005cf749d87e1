* settle: injected current after a 50 nA to 50 pA step
.include $ROOT/benches/common/fixture.spice
.include $ROOT/spice/pixel_column.spice
.include $ROOT/spice/channel.spice
.param tstep=61u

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
Iph0 pix0 0 pwl(0 50n {tstep} 50n {tstep+10n} 50p)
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

* ROW AND CONTROL DRIVERS
Vhi hi 0 {vdd}
Xdsel0 hi sel0 vrow 0 driver
Xdseloff 0 seloff vrow 0 driver
Xdbyp0 0 byp0 vddd 0 driver
Xdbypon hi bypon vddd 0 driver
Vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xdpd pdin pd vddd 0 driver
Vrun runin 0 pwl(0 0 8u 0 8.001u {vdd})
Xdrun runin run vddd 0 driver
Vrst rstin 0 pwl(0 0 60u 0 60.001u {vdd})
Xdrst rstin int_rst_n vddd 0 driver
Xdtm 0 tm vddd 0 driver
Xdhalf 0 half vddd 0 driver

* TRIM CODE
* Code 17 centres the amplifier's own offset at tt. A few mV left here moves the current only through 20 GOhm.
Xdc0 hi code0 vddd 0 driver
Xdc1 0 code1 vddd 0 driver
Xdc2 0 code2 vddd 0 driver
Xdc3 0 code3 vddd 0 driver
Xdc4 hi code4 vddd 0 driver

.control
set num_threads=1
save v(vint) v(col) i(vcbot)
tran 1u 1.06m

* The band is 1% of the current the channel settles to, read over the last 200 us.
meas tran ifinal avg i(vcbot) from=0.86m to=1.06m
let upper = ifinal*1.01
let lower = ifinal*0.99
let tupper = 61e-6
let tlower = 61e-6
meas tran tupper when i(vcbot)=$&upper cross=last
meas tran tlower when i(vcbot)=$&lower cross=last
let settle = (max(tupper, tlower) - 61e-6)*1e6
echo "ifinal_pa = $&ifinal"
echo "settle_us = $&settle"
.endc
.end
