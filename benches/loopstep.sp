loopstep: the closed-loop step of the real core, its overshoot turned into a phase margin
* The whole IP (benches/include/harness.sp): csa_core as the harness instantiates it, that
* is the extracted layout of the drawn core, trimmed by benches/include/trim_search.sp.
* Its stability is also taken by a loop cut (benches/stability_open.sp, csa_pm_deg) on copies
* of csa_amp and csa_feedback, which can't be cut inside the drawn core; this step is the
* check on the real core that the two agree (R7).
* The reset is closed for the operating point (no hold element on the core, no detector
* leakage) and opens at 50 ns; at 300 ns a 2 fC calibration step (vstep = 40 mV from
* 50 ohm onto the 50 fF Ccal, 0.5 ns edge, fast against the loop's 1/(2 pi f_c) of about
* 8 ns) moves amp_out by about 39 mV: twice the first cut's 1 fC, so that the overshoot
* (about 0.9 mV) stands some 30 times over the transient's tolerance.  Larger steps read
* lower: the overshoot grows with the step, about 0.0066 % of it per mV of amp_out at tt
* (2.10 % at a 10 mV step, 2.35 % at 39 mV, 2.73 % at 99 mV, 3.41 % at 198 mV), as the step
* moves the second stage along the output; at 39 mV the margin reads 0.4 deg under the
* 10 mV step's (doc/review.md, R10).  Overshoot OS = (peak - final)/(final - initial):
* initial the mean of amp_out 280-299.5 ns, peak over 300-600 ns, final the mean over
* 650-700 ns.
* Tolerances: the transient runs at reltol 1e-4, abstol 1e-14 A, vntol 1e-7 V, chgtol
* 1e-17 C (the reset bench's: ngspice's defaults, reltol 1e-3 and chgtol 1e-14 C, do not
* resolve a charge of 0.5 fC on this core, doc/failures.md F31), each divided by tolx
* (default 1; `--at tolx=10` is the check at ten times tighter: the two agree within
* 1 deg, doc/review.md R10), set by `option` after the trim search's `reset`, before the
* transient.
* Second-order relation:
*   zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2),
*   PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2));
* an overshoot under 0.01 % is taken as 0.01 % (zeta 0.95, PM 76 deg: the relation's
* ceiling, so the figure says "76 deg or more" there).  Printed: csa_step_mv,
* csa_step_overshoot_pct, csa_step_zeta, csa_step_pm_deg.
.param code=16
.param vstep=0.04 tolx=1
.csparam ls_reltol={1e-4/tolx}
.csparam ls_abstol={1e-14/tolx}
.csparam ls_vntol={1e-7/tolx}
.csparam ls_chgtol={1e-17/tolx}
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
Vrst rstsrc 0 pwl(0 {vdd} 50n {vdd} 52n 0)
Vcal calsrc 0 pwl(0 0.9 300n 0.9 300.5n {0.9-vstep})
.save v(amp_out) i(vimon)

* the trim procedure first (.op runs only): the step below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp

.control
set num_threads=1
option reltol=$&ls_reltol abstol=$&ls_abstol vntol=$&ls_vntol chgtol=$&ls_chgtol
echo "loopstep: reltol $&ls_reltol, abstol $&ls_abstol A, vntol $&ls_vntol V, chgtol $&ls_chgtol C"
tran 0.05n 700n 0 0.1n
meas tran st_v0 avg v(amp_out) from=280n to=299.5n
meas tran st_vpk max v(amp_out) from=300n to=600n
meas tran st_vf avg v(amp_out) from=650n to=700n
let st_step_mv = 1e3*(st_vf - st_v0)
let st_os = (st_vpk - st_vf)/(st_vf - st_v0)
let st_os_pct = 100*st_os
echo "csa_step_mv = $&st_step_mv"
echo "csa_step_overshoot_pct = $&st_os_pct"
if st_vf - st_v0 < 5e-3
  echo "loopstep: the closed-loop step moved amp_out by under 5 mV (read charge moves it up)"
  echo "csa_step_pm_deg = failed"
else
  let st_osc = st_os
  if st_osc < 1e-4
    let st_osc = 1e-4
  end
  let st_l = ln(st_osc)
  let st_z = -st_l/sqrt(pi*pi + st_l*st_l)
  let st_pm = 180/pi*atan(2*st_z/sqrt(sqrt(1 + 4*st_z*st_z*st_z*st_z) - 2*st_z*st_z))
  echo "csa_step_zeta = $&st_z"
  echo "csa_step_pm_deg = $&st_pm"
end
.endc
.end
