* SMDAC core offset and gain errors

.include $ROOT/benches/core_states.inc

* The states have no DC path that holds their differential output, so the opamp offset of a
* mismatch sample rails them. Each state gets a servo from its output to vg through 1 Gohm, which
* holds the output at vtarget in the operating point. The servo senses through a 1e9 s low-pass,
* so it is open in the AC runs and the charge on vg alone sets the AC response.
vtarget target 0 0
eodh odh 0 hop hon 1
rodh odh odhf 1g noisy=0
codh odhf 0 1
esph svph xhold.xc.vgdc odhf target 10
esnh svnh xhold.xc.vgdc odhf target -10
rsph svph xhold.xc.vgp 1g noisy=0
rsnh svnh xhold.xc.vgn 1g noisy=0
eodr odr 0 rop ron 1
rodr odr odrf 1g noisy=0
codr odrf 0 1
espr svpr xres.xc.vgdc odrf target 10
esnr svnr xres.xc.vgdc odrf target -10
rspr svpr xres.xc.vgp 1g noisy=0
rsnr svnr xres.xc.vgn 1g noisy=0

* The bench's boost level suits outputs near 0.9 V. Tie the boost nodes and gates of the
* switches on the hold outputs ten times harder to one supply above each output's level in the
* run, so they stay closed at full scale. The residue's input switches get the same ties at
* their fixed level, because an operating point can otherwise find their bootstrap collapsed.
vbfp bfp 0 {vdd + 0.9}
vbfn bfn 0 {vdd + 0.9}
rbfp xhold.xsfbp.cp bfp 10meg noisy=0
rbfn xhold.xsfbn.cp bfn 10meg noisy=0
rbcp xhold.xscmp.cp bfp 10meg noisy=0
rbcn xhold.xscmn.cp bfn 10meg noisy=0
rgfp xhold.xsfbp.g bfp 10meg noisy=0
rgfn xhold.xsfbn.g bfn 10meg noisy=0
rgcp xhold.xscmp.g bfp 10meg noisy=0
rgcn xhold.xscmn.g bfn 10meg noisy=0
rbip xres.xsinp.cp boost 10meg noisy=0
rbin xres.xsinn.cp boost 10meg noisy=0
rgip xres.xsinp.g boost 10meg noisy=0
rgin xres.xsinn.g boost 10meg noisy=0

* a-plate drive of the hold state, returned to vcmi by the ph switches, and b-plate drive of
* the residue state, returned to vrefn by the DAC switches
iah 0 xhold.ap dc 0 ac 0
ian 0 xhold.an dc 0 ac 0
ibr 0 xres.bp dc 0 ac 0
ibn 0 xres.bn dc 0 ac 0

.control
set num_threads=1
set keepopinfo
save hop hon rop ron xhold.ap xhold.an xres.bp xres.bn xhold.vrefp xhold.vrefn
+ xhold.xc.vgp xhold.xc.vgn xres.xc.vgp xres.xc.vgn xhold.xsfbp.g xhold.xsfbn.g xhold.xscmp.g xhold.xscmn.g
+ xres.xsinp.g xres.xsinn.g xres.vinp xres.vinn

* Each run injects charge into vg of both states, as current through idp and idn, and reads
* the charge per output volt at 1 kHz. There the loop has its DC gain, and the bench's 1 Gohm
* paths only add a quadrature part, which the real parts below drop.
alter @i.xhold.xc.idp[acmag] = 0.1u
alter @i.xhold.xc.idn[acmag] = -0.1u
alter @i.xres.xc.idp[acmag] = 0.1u
alter @i.xres.xc.idn[acmag] = -0.1u

* Run both states at outputs of +1 V, then -1 V. An operating point costs about 1500 Newton
* iterations here, so the zero-input state is interpolated between the two rather than run.
let boost = @vdd[dc] + 1.4
set boost_high = "$&boost"
let boost = @vdd[dc] + 0.4
set boost_low = "$&boost"

* The first run also drives the hold state's a plates and the residue state's b plates. Their
* voltage is in phase with the drive while the injected charge is in quadrature, so the two
* parts separate below.
alter @iah[acmag] = 1
alter @ian[acmag] = -1
alter @ibr[acmag] = 1
alter @ibn[acmag] = -1
alter @vtarget[dc] = 1
alter @vbfp[dc] = $boost_high
alter @vbfn[dc] = $boost_low
ac dec 1 1k 1meg

alter @iah[acmag] = 0
alter @ian[acmag] = 0
alter @ibr[acmag] = 0
alter @ibn[acmag] = 0
alter @vtarget[dc] = -1
alter @vbfp[dc] = $boost_low
alter @vbfn[dc] = $boost_high
ac dec 1 1k 1meg
setplot const

* Check each operating point: outputs on target, common mode held, closed switches on.
set failed = 0
foreach run 1 2
  let target = 3 - 2*$run
  let dm_hold = op{$run}.v(hop) - op{$run}.v(hon)
  let dm_res = op{$run}.v(rop) - op{$run}.v(ron)
  let cm_hold = (op{$run}.v(hop) + op{$run}.v(hon))/2
  let cm_res = (op{$run}.v(rop) + op{$run}.v(ron))/2
  let drive = vector(6)
  let drive[0] = op{$run}.v(xhold.xsfbp.g) - op{$run}.v(hop)
  let drive[1] = op{$run}.v(xhold.xsfbn.g) - op{$run}.v(hon)
  let drive[2] = op{$run}.v(xhold.xscmp.g) - op{$run}.v(hop)
  let drive[3] = op{$run}.v(xhold.xscmn.g) - op{$run}.v(hon)
  let drive[4] = op{$run}.v(xres.xsinp.g) - op{$run}.v(xres.vinp)
  let drive[5] = op{$run}.v(xres.xsinn.g) - op{$run}.v(xres.vinn)
  let drive_min = vecmin(drive)
  print target dm_hold dm_res cm_hold cm_res drive_min
  if abs(dm_hold - target) > 0.01 | abs(dm_res - target) > 0.01
    echo "Error: a state's output is off its servo target"
    set failed = 1
  end
  if abs(cm_hold - 0.9) > 0.05 | abs(cm_res - 0.9) > 0.05
    echo "Error: output common mode off, operating point not converged"
    set failed = 1
  end
  if drive_min < 1
    echo "Error: a closed bootstrapped switch has less than 1 V of gate drive"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end
echo op_ok = 1

* DC levels and charge per output volt of both runs
* With the injected charge q purely imaginary, Re(q/V) = Im(q) Im(V)/|V|^2.
let im_q = -2*0.1e-6/(2*pi*1e3)
let v_hold = vector(2)
let v_res = vector(2)
let vg_hold = vector(2)
let vg_res = vector(2)
let s_hold = vector(2)
let s_res = vector(2)
foreach run 1 2
  let k = $run - 1
  let v_hold[k] = op{$run}.v(hop) - op{$run}.v(hon)
  let v_res[k] = op{$run}.v(rop) - op{$run}.v(ron)
  let vg_hold[k] = op{$run}.v(xhold.xc.vgp) - op{$run}.v(xhold.xc.vgn)
  let vg_res[k] = op{$run}.v(xres.xc.vgp) - op{$run}.v(xres.xc.vgn)
  let out_hold = ac{$run}.v(hop) - ac{$run}.v(hon)
  let out_res = ac{$run}.v(rop) - ac{$run}.v(ron)
  let s_hold[k] = im_q*imag(out_hold[0])/(real(out_hold[0])^2 + imag(out_hold[0])^2)
  let s_res[k] = im_q*imag(out_res[0])/(real(out_res[0])^2 + imag(out_res[0])^2)
end

* Split the first run's outputs into their charge and plate parts. A plate acts on vg through
* its capacitors alone, so out = (q + C plate)/s. The 1 Gohm paths and the opamp's phase give s
* a small imaginary part, taken from the second run, where only charge is injected.
let out_hold = ac2.v(hop) - ac2.v(hon)
let out_res = ac2.v(rop) - ac2.v(ron)
let phase_hold = real(out_hold[0])/imag(out_hold[0])
let phase_res = real(out_res[0])/imag(out_res[0])
let out_hold = ac1.v(hop) - ac1.v(hon)
let out_res = ac1.v(rop) - ac1.v(ron)
let plate_a = ac1.v(xhold.ap) - ac1.v(xhold.an)
let plate_b = ac1.v(xres.bp) - ac1.v(xres.bn)
let hold_re = real(out_hold[0]) - phase_hold*imag(out_hold[0])
let hold_im = imag(out_hold[0]) + phase_hold*real(out_hold[0])
let res_re = real(out_res[0]) - phase_res*imag(out_res[0])
let res_im = imag(out_res[0]) + phase_res*real(out_res[0])
let s_hold[0] = im_q/(hold_im - imag(plate_a[0])*hold_re/real(plate_a[0]))
let s_res[0] = im_q/(res_im - imag(plate_b[0])*res_re/real(plate_b[0]))

* Charge that a volt on the a plates brings to vg in the hold (Cs as built), and a volt on the
* b plates in the residue (Cfs as built)
let cs_built = hold_re*s_hold[0]/real(plate_a[0])
let cfs_built = res_re*s_res[0]/real(plate_b[0])

* Ratio of vg's whole capacitance to its feedback capacitance in each state, from the second
* run's real parts at 1 MHz, where the opamp's phase makes vg and the output independent
let out_hold = ac2.v(hop) - ac2.v(hon)
let out_res = ac2.v(rop) - ac2.v(ron)
let vg = ac2.v(xhold.xc.vgp) - ac2.v(xhold.xc.vgn)
let n_vg = real(out_hold[3])/real(vg[3])
let vg = ac2.v(xres.xc.vgp) - ac2.v(xres.xc.vgn)
let n_vg_res = real(out_res[3])/real(vg[3])

* opamp balance, linear in the output between the runs
let vg_slope = (vg_hold[0] - vg_hold[1])/(v_hold[0] - v_hold[1])
let vg_zero = vg_hold[0] - vg_slope*v_hold[0]
let gain_open = -1/vg_slope
let gain_open_res = -(v_res[0] - v_res[1])/(vg_res[0] - vg_res[1])

* held offset
* A held sample from a symmetric reset has no differential charge on vg, so the output
* settles where it equals n_vg times the opamp's balance voltage. Charge injection of the
* switches is not in this figure.
let held_offset_mv = 1000*n_vg*vg_zero/(1 - n_vg*vg_slope)

* The zero-input charge per volt is the mean of the two runs. Compression at full scale
* therefore counts twice, which errs toward lower gains.
let s_hold_zero = (s_hold[0] + s_hold[1])/2
let s_res_zero = (s_res[0] + s_res[1])/2
let hold_error = vector(2)
let residue_error = vector(2)
foreach run 1 2
  let k = $run - 1

  * hold gain, sampled input to held output
  * input = integral of dV/gain, trapezoid rule between zero and the run's level
  let gain = 2/(-s_hold_zero/cs_built - s_hold[k]/cs_built)
  let hold_error[k] = 100*(gain - 1)

  * The two states are separate instances, so separate mismatch draws, and the residue gain
  * comes from the residue instance alone. When ph_s opens, vg keeps the charge of Cff and Cfs
  * with the hold's balance voltage on its capacitance without Cs. In the residue Cfs goes to
  * vrefn, so per volt of hold the charge is that of the residue plus Cfs, with the hold's
  * finite gain in place of the residue's.
  let slope_res = (s_res_zero + s_res[k])/2
  let cap_res = -n_vg_res*slope_res
  let slope_hold = slope_res - cfs_built + cap_res*(1/gain_open_res - 1/gain_open)
  let residue_error[k] = 100*(slope_hold/slope_res/2 - 1)
end

* worst of the two signs
let hold_gain_error_pct = hold_error[0]
if abs(hold_error[1]) > abs(hold_gain_error_pct)
  let hold_gain_error_pct = hold_error[1]
end
let residue_gain_error_pct = residue_error[0]
if abs(residue_error[1]) > abs(residue_gain_error_pct)
  let residue_gain_error_pct = residue_error[1]
end

* output common mode in the hold, less the mean of the references, mean of the runs
let cm_offset = 0
foreach run 1 2
  let cm_offset = cm_offset + (op{$run}.v(hop) + op{$run}.v(hon))/4
  let cm_offset = cm_offset - (op{$run}.v(xhold.vrefp) + op{$run}.v(xhold.vrefn))/4
end
let cm_offset_mv = 1000*cm_offset

let cs_built_pf = cs_built*1e12
let cf_built_pf = -s_hold_zero*1e12/(1 + n_vg/gain_open)
let cfs_built_pf = cfs_built*1e12
let hold_error_pos_pct = hold_error[0]
let hold_error_neg_pct = hold_error[1]
let residue_error_pos_pct = residue_error[0]
let residue_error_neg_pct = residue_error[1]
print gain_open gain_open_res n_vg n_vg_res cs_built_pf cf_built_pf cfs_built_pf
print hold_error_pos_pct hold_error_neg_pct residue_error_pos_pct residue_error_neg_pct
print held_offset_mv hold_gain_error_pct residue_gain_error_pct cm_offset_mv
.endc
.end
