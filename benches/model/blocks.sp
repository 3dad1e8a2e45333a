SMDAC core loop gain, noise, virtual-ground capacitance and slew for the model
.include $ROOT/benches/core_states.inc

* temperature of the run
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* reference for .noise, not connected to the core
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

* reset state, for the virtual-ground capacitance; the first-stage short sits near 0.65 V
xrst vdda vddd 0 top ton reset_state
vboostx boostx 0 {vdd + 0.65}
rbtfp xrst.xsfbp.cp boost 10meg noisy=0
rbtfn xrst.xsfbn.cp boost 10meg noisy=0
rbtcp xrst.xscmp.cp boost 10meg noisy=0
rbtcn xrst.xscmn.cp boost 10meg noisy=0
rgtfp xrst.xsfbp.g boost 10meg noisy=0
rgtfn xrst.xsfbn.g boost 10meg noisy=0
rgtcp xrst.xscmp.g boost 10meg noisy=0
rgtcn xrst.xscmn.g boost 10meg noisy=0
rbtpa xrst.xspd.cpa boost 10meg noisy=0
rbtpb xrst.xspd.cpb boost 10meg noisy=0
rgtpa xrst.xspd.ga boost 10meg noisy=0
rgtpb xrst.xspd.gb boost 10meg noisy=0
rbtxa xrst.xsx.cpa boostx 10meg noisy=0
rbtxb xrst.xsx.cpb boostx 10meg noisy=0
rgtxa xrst.xsx.ga boostx 10meg noisy=0
rgtxb xrst.xsx.gb boostx 10meg noisy=0

* Charge step into the hold state's virtual grounds for the slew run: 1 pC a side in 0.2 ns
* moves each output by about 0.5 V, as a full-scale sample does at the start of the hold.
islewp 0 xhold.xc.vgp pulse(0 5m 2n 20p 20p 0.18n 1)
islewn xhold.xc.vgn 0 pulse(0 5m 2n 20p 20p 0.18n 1)

* one capacitor of each drawn size in the array, driven at 1 MHz
$CAPACITORS

.control
op
let cm_hold = (v(hop)+v(hon))/2
let cm_res = (v(rop)+v(ron))/2
let cm_reset = (v(top)+v(ton))/2
let boost_err = abs(v(xhold.xsfbp.cp) - v(boost)) + abs(v(xhold.xscmn.cp) - v(boost))
let boost_err = (boost_err + abs(v(xres.xsinp.cp) - v(boost)))/3
let kelvin = v(tsense) + 273.15
let control_hold = v(xhold.xc.cmc)
let control_residue = v(xres.xc.cmc)
let control_reset = v(xrst.xc.cmc)
let vref = v(xhold.vrefp) - v(xhold.vrefn)
print cm_hold cm_res cm_reset boost_err
if abs(cm_hold - 0.9) > 0.05 | abs(cm_res - 0.9) > 0.05 | abs(cm_reset - 0.9) > 0.1
  echo "Error: operating point not converged"
  quit 1
end
if boost_err > 0.1
  echo "Error: boost nodes off their level"
  quit 1
end
echo kelvin = $&kelvin
echo control_hold_v = $&control_hold
echo control_residue_v = $&control_residue
echo control_reset_v = $&control_reset
echo vref_v = $&vref

* differential loop gain: voltage then current injection
alter @v.xhold.xc.vdp[acmag] = 1
alter @v.xres.xc.vdp[acmag] = 1
alter @v.xhold.xc.vdn[acmag] = -1
alter @v.xres.xc.vdn[acmag] = -1
ac dec 20 1k 3g
set plot_dv = "$curplot"
alter @v.xhold.xc.vdp[acmag] = 0
alter @v.xres.xc.vdp[acmag] = 0
alter @v.xhold.xc.vdn[acmag] = 0
alter @v.xres.xc.vdn[acmag] = 0

* The reset state's vg takes the same current, for its capacitance below.
alter @i.xhold.xc.idp[acmag] = 1
alter @i.xres.xc.idp[acmag] = 1
alter @i.xrst.xc.idp[acmag] = 1
alter @i.xhold.xc.idn[acmag] = -1
alter @i.xres.xc.idn[acmag] = -1
alter @i.xrst.xc.idn[acmag] = -1
ac dec 20 1k 3g
set plot_di = "$curplot"
alter @i.xhold.xc.idp[acmag] = 0
alter @i.xres.xc.idp[acmag] = 0
alter @i.xrst.xc.idp[acmag] = 0
alter @i.xhold.xc.idn[acmag] = 0
alter @i.xres.xc.idn[acmag] = 0
alter @i.xrst.xc.idn[acmag] = 0

* Middlebrook combination, x on the opamp side, y on the capacitor side
define tloop(vx1, vy1, iv2) ((-vy1/vx1)*(iv2/(1-iv2)) - 1)/((-vy1/vx1) + (iv2/(1-iv2)) + 2)
let loop_hold = tloop(({$plot_dv}.v(xhold.xc.pin_n)-{$plot_dv}.v(xhold.xc.pin_p))/2, ({$plot_dv}.v(xhold.xc.vgp)-{$plot_dv}.v(xhold.xc.vgn))/2, ({$plot_di}.v.xhold.xc.vdp#branch-{$plot_di}.v.xhold.xc.vdn#branch)/2)
let loop_residue = tloop(({$plot_dv}.v(xres.xc.pin_n)-{$plot_dv}.v(xres.xc.pin_p))/2, ({$plot_dv}.v(xres.xc.vgp)-{$plot_dv}.v(xres.xc.vgn))/2, ({$plot_di}.v.xres.xc.vdp#branch-{$plot_di}.v.xres.xc.vdn#branch)/2)
let hold_re = real(loop_hold)
let hold_im = imag(loop_hold)
let residue_re = real(loop_residue)
let residue_im = imag(loop_residue)
set wr_singlescale
set wr_vecnames
wrdata loop.dat hold_re hold_im residue_re residue_im

* Virtual-ground capacitance from the admittance of vg in the reset state at 1 MHz, and each
* reference capacitor from its current
setplot $plot_di
let cvg = imag(2/(v(xrst.xc.pin_n) - v(xrst.xc.pin_p)))/(2*pi*frequency)
meas ac cvg_f find cvg at=1e6
$CAPACITOR_MEASURES

* output noise of the hold and of the residue, 1 kHz to 10 GHz
noise v(hop,hon) vnref dec 20 1k 10g
let hold = onoise_total
echo noise_hold_v = $&hold
noise v(rop,ron) vnref dec 20 1k 10g
let residue = onoise_total
echo noise_residue_v = $&residue

* slew of the hold output after the charge step
tran 25p 14n 0 25p
let out = v(hop) - v(hon)
wrdata slew.dat out
.endc
.end
