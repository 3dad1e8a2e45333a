Bootstrapped switch stress
* Every size is switched at both ends of the signal range and with its terminals 1 V apart,
* after a start with its terminals at VDDA as after reset. The deck prints the largest
* gate-source, gate-drain and drain-source voltage that any device of any size sees.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvss vss 0 0

* terminal levels, 40 ns a case: VDDA, 0.4, 1.4, a low and b high, a high and b low
va va_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0.4 80n 0.4 80.2n 1.4 120n 1.4 120.2n 0.4 160n 0.4 160.2n 1.4)
vb vb_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0.4 80n 0.4 80.2n 1.4 120n 1.4 120.2n 1.4 160n 1.4 160.2n 0.4)

* switches closed from 10 to 30 ns of each case, through the stage's phase drivers and wire load
von on_src 0 pwl(0 0 10n 0 10.1n {vddd} 30n {vddd} 30.1n 0
+ 50n 0 50.1n {vddd} 70n {vddd} 70.1n 0 90n 0 90.1n {vddd} 110n {vddd} 110.1n 0
+ 130n 0 130.1n {vddd} 150n {vddd} 150.1n 0 170n 0 170.1n {vddd} 190n {vddd} 190.1n 0)
ron on_src on_in 50

* input switch: 25 ohm source, Cs behind it
xdin on_in in_on in_onb vddd vss phase_driver
cwin in_on vss 30f
rain va_src in_a 25
cain in_a vss 1p
rbin vb_src in_b 5k
cbin in_b vss 2p
xin in_a in_b in_on vdda vss boot_in

* Cfs switch: opamp output, Cfs plate preset through 5 kohm
xdfb on_in fb_on fb_onb vddd vss phase_driver
cwfb fb_on vss 30f
rafb va_src fb_a 200
cafb fb_a vss 1p
rbfb vb_src fb_b 5k
cbfb fb_b vss 1p
xfb fb_a fb_b fb_on vdda vss boot_fb

* CMFB refresh switch: opamp output, refresh capacitor preset through 5 kohm
xdcm on_in cm_on cm_onb vddd vss phase_driver
cwcm cm_on vss 30f
racm va_src cm_a 200
cacm cm_a vss 1p
rbcm vb_src cm_b 5k
cbcm cm_b vss 0.1p
xcm cm_a cm_b cm_on vdda vss boot_cm

* output short: both outputs driven
xdpd on_in pd_on pd_onb vddd vss phase_driver
cwpd pd_on vss 30f
rapd va_src pd_a 200
capd pd_a vss 1.5p
rbpd vb_src pd_b 200
cbpd pd_b vss 1.5p
xpd pd_a pd_b pd_on vdda vss boot_pd

* first-stage short
xdx on_in x_on x_onb vddd vss phase_driver
cwx x_on vss 30f
rax va_src x_a 200
cax x_a vss 1p
rbx vb_src x_b 200
cbx x_b vss 1p
xx x_a x_b x_on vdda vss boot_x

.control
tran 10p 200n

* largest and smallest of two values, and the largest voltage across the terminals of one device
define big(x, y) (x + y + abs(x - y)) / 2
define small(x, y) (x + y - abs(x - y)) / 2
define device(d, g, s) big(big(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))

* each boot_switch instance with the nodes on its pins, and its size
set cells = ( xin.x1 xfb.x1 xcm.x1 xpd.xa xpd.xb xx.xa xx.xb )
set apins = ( in_a fb_a cm_a pd_a pd_b x_a x_b )
set bpins = ( in_b fb_b cm_b xpd.mid xpd.mid xx.mid xx.mid )
set onpins = ( in_on fb_on cm_on pd_on pd_on x_on x_on )
set gpins = ( xin.g xfb.g xcm.g xpd.ga xpd.gb xx.ga xx.gb )
set cppins = ( xin.cp xfb.cp xcm.cp xpd.cpa xpd.cpb xx.cpa xx.cpb )
set sizes = ( in fb cm pd pd x x )
let stress_in_v = 0
let stress_fb_v = 0
let stress_cm_v = 0
let stress_pd_v = 0
let stress_x_v = 0
let drive_min_v = 10

foreach i 1 2 3 4 5 6 7
  set cell = $cells[$i]
  set pin_a = $apins[$i]
  set pin_b = $bpins[$i]
  set pin_on = $onpins[$i]
  set pin_g = $gpins[$i]
  set pin_cp = $cppins[$i]
  set size = $sizes[$i]

* node voltages of this instance
  let n_a = v($pin_a)
  let n_b = v($pin_b)
  let n_on = v($pin_on)
  let n_vdda = v(vdda)
  let n_vss = v(vss)
  let n_g = v($pin_g)
  let n_cp = v($pin_cp)
  let n_cn = v({$cell}.cn)
  let n_pg = v({$cell}.pg)
  let n_onf = v({$cell}.onf)
  let n_onb = v({$cell}.onb)
  let n_ond = v({$cell}.ond)
  let n_gx = v({$cell}.gx)
  let n_gy = v({$cell}.gy)

* M1 to M13 of boot_switch in order, terminals as drain, gate, source
  let worst = device(n_b, n_g, n_a)
  let worst = big(worst, device(n_onb, n_onf, n_vdda))
  let worst = big(worst, device(n_onb, n_onf, n_vss))
  let worst = big(worst, device(n_cp, n_g, n_vdda))
  let worst = big(worst, device(n_cn, n_ond, n_vss))
  let worst = big(worst, device(n_g, n_pg, n_cp))
  let worst = big(worst, device(n_pg, n_g, n_cp))
  let worst = big(worst, device(n_pg, n_on, n_cn))
  let worst = big(worst, device(n_cn, n_g, n_a))
  let worst = big(worst, device(n_g, n_cp, n_gx))
  let worst = big(worst, device(n_gy, n_onb, n_vss))
  let worst = big(worst, device(n_gx, n_vdda, n_gy))
  let worst = big(worst, device(n_pg, n_g, n_cn))
  let stress_{$size}_v = big(stress_{$size}_v, worst)

* gate drive above the a side in the middle of each closed interval, so a switch that
* never closes cannot pass for one that is safe
  let n_drive = n_g - n_a
  meas tran drive_lo find n_drive at=65n
  meas tran drive_hi find n_drive at=105n
  meas tran drive_up find n_drive at=145n
  meas tran drive_down find n_drive at=185n
  let drive_min_v = small(small(drive_min_v, small(drive_lo, drive_hi)), small(drive_up, drive_down))
end

let stress_max_v = big(big(big(stress_in_v, stress_fb_v), big(stress_cm_v, stress_pd_v)), stress_x_v)
print stress_in_v stress_fb_v stress_cm_v stress_pd_v stress_x_v
print stress_max_v drive_min_v
.endc
.end
