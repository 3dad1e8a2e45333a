* SMDAC core noise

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

* tie both halves of the output and first-stage shorts
rbtpa xrst.xspd.cpa boost 10meg noisy=0
rbtpb xrst.xspd.cpb boost 10meg noisy=0
rgtpa xrst.xspd.ga boost 10meg noisy=0
rgtpb xrst.xspd.gb boost 10meg noisy=0
rbtxa xrst.xsx.cpa boostx 10meg noisy=0
rbtxb xrst.xsx.cpb boostx 10meg noisy=0
rgtxa xrst.xsx.ga boostx 10meg noisy=0
rgtxb xrst.xsx.gb boostx 10meg noisy=0

.control
set num_threads=1
let cm_hold = 0
let cm_res = 0
op
let cm_hold = (v(hop)+v(hon))/2
let cm_res = (v(rop)+v(ron))/2
let cm_reset = (v(top)+v(ton))/2
print cm_hold cm_res cm_reset
let kelvin = v(tsense) + 273.15
echo out_cm_hold = $&cm_hold
* boost nodes near their bench level, mean error
let boost_err = abs(v(xhold.xsfbp.cp) - v(boost)) + abs(v(xhold.xscmn.cp) - v(boost))
let boost_err = (boost_err + abs(v(xres.xsinp.cp) - v(boost)))/3
let gate_drive = v(xres.xsinp.g) - v(xres.vinp)
let boost_err_mv = boost_err*1000
echo boost_err_mv = $&boost_err_mv
echo gate_drive_in = $&gate_drive
* With vg on vcmi the tail leaves saturation at ss_cold and the reset state's common mode rises
* about 60 mV, as it does in the running stage, so that state gets a wider window.
if abs(cm_hold - 0.9) > 0.05 | abs(cm_res - 0.9) > 0.05 | abs(cm_reset - 0.9) > 0.1
  echo "operating point not converged"
  quit 1
end
if boost_err > 0.1
  echo "boost nodes off their level"
  quit 1
end
echo op_ok = 1

* Take the virtual-ground capacitance from the admittance of vg in the reset state at 1 MHz,
* where it is flat within 0.2%. It holds Cff, Cfs, the input pair and every switch and wire on vg.
alter @i.xrst.xc.idp[acmag] = 1
alter @i.xrst.xc.idn[acmag] = -1
ac lin 1 1meg 1meg
let vg_admittance = 2/(v(xrst.xc.pin_n) - v(xrst.xc.pin_p))
let cvg = imag(vg_admittance)/(2*pi*1e6)
set cvg = $&cvg
alter @i.xrst.xc.idp[acmag] = 0
alter @i.xrst.xc.idn[acmag] = 0

* hold: signal gain Cs/(Cff + Cfs) = 1
noise v(hop,hon) vnref dec 20 1k 10g
let hold = onoise_total*1e6
set hold_uv = $&hold

* residue, referred through the gain of 2
noise v(rop,ron) vnref dec 20 1k 10g
let residue = onoise_total/2*1e6
set residue_uv = $&residue
setplot op1

* kT/C terms, differential: sampling on Cs and reset of the virtual ground
let kb = 1.380649e-23

* Cs and Cff + Cfs at their design values
let cs = 2e-12
let cf = 2e-12
let cvg = $cvg
let cvg_pf = cvg*1e12
let cp_pf = (cvg - cf)*1e12
if cp_pf < 0.1
  echo "virtual-ground capacitance not credible"
  quit 1
end
let sampling_uv = sqrt(2*kb*const.kelvin/cs)*1e6
let reset_uv = sqrt(2*kb*const.kelvin*cvg/cf^2)*1e6
let hold_uv = $hold_uv
let residue_uv = $residue_uv
let noise_uv = sqrt(hold_uv^2 + residue_uv^2 + sampling_uv^2 + reset_uv^2)
print cvg_pf
print cp_pf
print hold_uv
print residue_uv
print sampling_uv
print reset_uv
print noise_uv
.endc
.end
