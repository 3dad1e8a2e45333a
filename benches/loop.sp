* SMDAC core loop gain

.include $ROOT/benches/core_states.inc

.control
set num_threads=1
let cm_hold = 0
let cm_res = 0
let cm_servo = 1
op
let cm_hold = (v(hop)+v(hon))/2
let cm_res = (v(rop)+v(ron))/2

* An opamp whose control acts the wrong way latches the bench's cmc path at a rail. Find its
* operating point again with that path reversed, and count the loop as positive.
if abs(cm_hold - 0.9) > 0.05 | abs(cm_res - 0.9) > 0.05
  echo "output common mode off with the cmc path as built, trying it reversed"
  alter @v.xhold.xc.vcmsign[dc] = -1
  alter @v.xres.xc.vcmsign[dc] = -1
  op
  let cm_servo = -1
  let cm_hold = (v(hop)+v(hon))/2
  let cm_res = (v(rop)+v(ron))/2
end
let dm_hold = v(hop)-v(hon)
let dm_res = v(rop)-v(ron)
print cm_hold cm_res dm_hold dm_res cm_servo
echo out_cm_hold = $&cm_hold
* boost nodes near their bench level, mean error
let boost_err = abs(v(xhold.xsfbp.cp) - v(boost)) + abs(v(xhold.xscmn.cp) - v(boost))
let boost_err = (boost_err + abs(v(xres.xsinp.cp) - v(boost)))/3
let gate_drive = v(xres.xsinp.g) - v(xres.vinp)
let boost_err_mv = boost_err*1000
echo boost_err_mv = $&boost_err_mv
echo gate_drive_in = $&gate_drive
if abs(cm_hold - 0.9) > 0.05 | abs(cm_res - 0.9) > 0.05
  echo "operating point not converged"
  quit 1
end
if boost_err > 0.1
  echo "boost nodes off their level"
  quit 1
end
echo op_ok = 1

* differential: voltage then current injection
alter @v.xhold.xc.vdp[acmag] = 1
alter @v.xres.xc.vdp[acmag] = 1
alter @v.xhold.xc.vdn[acmag] = -1
alter @v.xres.xc.vdn[acmag] = -1
ac dec 20 1m 10g
set plot_dv = "$curplot"
alter @v.xhold.xc.vdp[acmag] = 0
alter @v.xres.xc.vdp[acmag] = 0
alter @v.xhold.xc.vdn[acmag] = 0
alter @v.xres.xc.vdn[acmag] = 0
alter @i.xhold.xc.idp[acmag] = 1
alter @i.xres.xc.idp[acmag] = 1
alter @i.xhold.xc.idn[acmag] = -1
alter @i.xres.xc.idn[acmag] = -1
ac dec 20 1m 10g
set plot_di = "$curplot"
alter @i.xhold.xc.idp[acmag] = 0
alter @i.xres.xc.idp[acmag] = 0
alter @i.xhold.xc.idn[acmag] = 0
alter @i.xres.xc.idn[acmag] = 0

* common mode at the CMFB control: voltage then current injection
alter @v.xhold.xc.vcp[acmag] = 1
alter @v.xres.xc.vcp[acmag] = 1
ac dec 20 1m 10g
set plot_cv = "$curplot"
alter @v.xhold.xc.vcp[acmag] = 0
alter @v.xres.xc.vcp[acmag] = 0
alter @i.xhold.xc.icp[acmag] = 1
alter @i.xres.xc.icp[acmag] = 1
ac dec 20 1m 10g
set plot_ci = "$curplot"
alter @i.xhold.xc.icp[acmag] = 0
alter @i.xres.xc.icp[acmag] = 0

* Common mode at the opamp inputs with the control input held. The input common mode returns
* through the capacitors and the tail, a second common-mode loop that the cmc break leaves
* closed. The return difference of the whole common-mode feedback is the product of the one at
* the cmc break and the one of this loop alone.
alter c.xhold.xc.ccmhold = 1
alter c.xres.xc.ccmhold = 1
alter @v.xhold.xc.vdp[acmag] = 1
alter @v.xres.xc.vdp[acmag] = 1
alter @v.xhold.xc.vdn[acmag] = 1
alter @v.xres.xc.vdn[acmag] = 1
ac dec 20 1m 10g
set plot_iv = "$curplot"
alter @v.xhold.xc.vdp[acmag] = 0
alter @v.xres.xc.vdp[acmag] = 0
alter @v.xhold.xc.vdn[acmag] = 0
alter @v.xres.xc.vdn[acmag] = 0
alter @i.xhold.xc.idp[acmag] = 1
alter @i.xres.xc.idp[acmag] = 1
alter @i.xhold.xc.idn[acmag] = 1
alter @i.xres.xc.idn[acmag] = 1
ac dec 20 1m 10g
set plot_ii = "$curplot"

* Middlebrook combination, x on the opamp side, y on the capacitor side
define tloop(vx1, vy1, iv2) ((-vy1/vx1)*(iv2/(1-iv2)) - 1)/((-vy1/vx1) + (iv2/(1-iv2)) + 2)
let th = tloop(({$plot_dv}.v(xhold.xc.pin_n)-{$plot_dv}.v(xhold.xc.pin_p))/2, ({$plot_dv}.v(xhold.xc.vgp)-{$plot_dv}.v(xhold.xc.vgn))/2, ({$plot_di}.v.xhold.xc.vdp#branch-{$plot_di}.v.xhold.xc.vdn#branch)/2)
let tr = tloop(({$plot_dv}.v(xres.xc.pin_n)-{$plot_dv}.v(xres.xc.pin_p))/2, ({$plot_dv}.v(xres.xc.vgp)-{$plot_dv}.v(xres.xc.vgn))/2, ({$plot_di}.v.xres.xc.vdp#branch-{$plot_di}.v.xres.xc.vdn#branch)/2)
let tch = tloop({$plot_cv}.v(xhold.xc.pin_c), {$plot_cv}.v(xhold.xc.cmc), {$plot_ci}.v.xhold.xc.vcp#branch)
let tcr = tloop({$plot_cv}.v(xres.xc.pin_c), {$plot_cv}.v(xres.xc.cmc), {$plot_ci}.v.xres.xc.vcp#branch)
let tih = tloop(({$plot_iv}.v(xhold.xc.pin_n)+{$plot_iv}.v(xhold.xc.pin_p))/2, ({$plot_iv}.v(xhold.xc.vgp)+{$plot_iv}.v(xhold.xc.vgn))/2, ({$plot_ii}.v.xhold.xc.vdp#branch+{$plot_ii}.v.xhold.xc.vdn#branch)/2)
let tir = tloop(({$plot_iv}.v(xres.xc.pin_n)+{$plot_iv}.v(xres.xc.pin_p))/2, ({$plot_iv}.v(xres.xc.vgp)+{$plot_iv}.v(xres.xc.vgn))/2, ({$plot_ii}.v.xres.xc.vdp#branch+{$plot_ii}.v.xres.xc.vdn#branch)/2)
let tmh = (1 + tch)*(1 + tih) - 1
let tmr = (1 + tcr)*(1 + tir) - 1
let ares = ({$plot_dv}.v(rop)-{$plot_dv}.v(ron))/({$plot_dv}.v(xres.xc.pin_p)-{$plot_dv}.v(xres.xc.pin_n))
setplot $plot_ii
let f = frequency
let th_db = db(th)
let tr_db = db(tr)
let tmh_db = db(tmh)
let tmr_db = db(tmr)
let ares_mag = abs(ares)
let th_ph = 180/pi*cph(th)
let tr_ph = 180/pi*cph(tr)
let tmh_ph = 180/pi*cph(tmh)
let tmr_ph = 180/pi*cph(tmr)
meas ac a0_hold find th_db at=1e3
meas ac ugf_hold when th_db=0 cross=last
meas ac ph_hold find th_ph when th_db=0 cross=last
meas ac ugf_res when tr_db=0 cross=last
meas ac ph_res find tr_ph when tr_db=0 cross=last
meas ac ugf_cmh when tmh_db=0 cross=last
meas ac ph_cmh find tmh_ph when tmh_db=0 cross=last
meas ac ugf_cmr when tmr_db=0 cross=last
meas ac ph_cmr find tmr_ph when tmr_db=0 cross=last

* opamp gain and gain-bandwidth in the residue state, from its gain at 1 kHz and 10 MHz
meas ac ares_1k find ares_mag at=1e3
meas ac ares_10m find ares_mag at=1e7
let a0_res_db = 20*log10(ares_1k)
let gbw_res_mhz = ares_10m*10

* Each loop's own sign is read where its gain peaks. Its phase is unwrapped from there to the
* last crossover, and the margin is what is left of 180 deg for a negative loop, or of 0 for a
* positive one, so a loop that turns through 180 deg either way counts as lost.
define loopsign(phase) 1 - 2*(cos(phase*pi/180) lt 0)
define margin(sign, lag) 90*(1 + sign) - abs(lag)
let n = length(f)
let k = 1
let peak_h = 0
let peak_r = 0
let peak_cmh = 0
let peak_cmr = 0
while k < n
  if th_db[k] > th_db[peak_h]
    let peak_h = k
  end
  if tr_db[k] > tr_db[peak_r]
    let peak_r = k
  end
  if tmh_db[k] > tmh_db[peak_cmh]
    let peak_cmh = k
  end
  if tmr_db[k] > tmr_db[peak_cmr]
    let peak_cmr = k
  end
  let k = k + 1
end
let sign_hold = loopsign(th_ph[peak_h])
let sign_res = loopsign(tr_ph[peak_r])
let sign_cmh = cm_servo*loopsign(tmh_ph[peak_cmh])
let sign_cmr = cm_servo*loopsign(tmr_ph[peak_cmr])
let pm_hold_deg = margin(sign_hold, ph_hold - th_ph[peak_h])
let pm_residue_deg = margin(sign_res, ph_res - tr_ph[peak_r])
let pm_cmh = margin(sign_cmh, ph_cmh - tmh_ph[peak_cmh])
let pm_cmr = margin(sign_cmr, ph_cmr - tmr_ph[peak_cmr])
let pm_cmfb_deg = pm_cmh
if pm_cmr < pm_cmh
  let pm_cmfb_deg = pm_cmr
end

* DC common-mode loop at 1 mHz: 1 when negative in both states
let dc_cmh = cm_servo*loopsign(tmh_ph[0])
let dc_cmr = cm_servo*loopsign(tmr_ph[0])
let cm_loop_negative = (dc_cmh gt 0)*(dc_cmr gt 0)
let peak_hold_hz = real(f[peak_h])
let peak_cmfb_hz = real(f[peak_cmh])
print ugf_hold ugf_res ugf_cmh ugf_cmr peak_hold_hz peak_cmfb_hz
print a0_res_db gbw_res_mhz
print sign_hold sign_res sign_cmh sign_cmr
print pm_hold_deg pm_residue_deg pm_cmfb_deg cm_loop_negative
.endc
.end
