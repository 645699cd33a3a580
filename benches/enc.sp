enc: equivalent noise charge of the whole IP behind a 1 us CR-RC shaper (estimate from .noise)
* The whole IP (benches/include/harness.sp) with the reset open.  The figure is taken at
* the far end of the cable, where the shaper of the receiver sits: the follower, the cable
* and the receiver load are in both the noise and the signal, and the follower's gain
* cancels.  (The follower adds about 1 nV/rtHz against some 80 nV/rtHz at amp_out, so
* amp_out would give the same figure within a fraction of a percent.)
*
* Operating point (design review DR2): with the switch open, `in` would balance picoamperes
* through teraohms and the amplifier would sit at a rail.  A noiseless 10 GOhm from amp_out
* to in holds it: pole 1/(2 pi 10G Cf) = 290 Hz, far under the 50 kHz - 2 MHz band (at
* 1 GOhm the pole at 2.9 kHz shortens the signal's tail and reads the ENC 1 % high); it
* moves the op by 10 mV per pA of stray current at `in`.  One .op
* with the reset closed gives the baseline; the .op with the reset open must be within
* 50 mV of it (checked by measure/enc.py, which prints no figure otherwise).
*
* Detector leakage: a reverse-biased diode of IS = 10 pA at a fixed instance temperature of
* 27 C (its current does not follow the corner), anode to ground, cathode on `in`: it draws
* 10 pA out of `in` (DR8) and gives the shot noise 2qI.  Its DC is cancelled by an equal,
* noiseless source, so the op stays at the baseline.  ngspice puts gmin across every
* junction; at the default 1e-12 S the diode would carry 0.28 pA more (2.8 %), so gmin is
* 1e-15 S here (0.3 fA).  The post checks the diode current is 10 pA within 1 %.
*
* Signal: an AC current into `in` from the same run; its transfer to the far end gives the
* shaped peak of one electron.  Per-device noise needs the summary count of .noise (the
* last argument); the SPARSE solver stays selected (KLU breaks .noise).
*
* Files written in the run folder for measure/enc.py: noise.txt (densities, V/rtHz),
* transfer.txt (complex V/A), checks.txt (operating point and diode current).
.param code=16
.include $ROOT/benches/include/harness.sp
* first guesses for every .op: the IP settled at this corner (extracted core; F29, F32)
.include $ROOT/benches/include/nodeset_op.sp
Vdd vdd 0 {vdd}
* the calibration input held still; the reset drive is stepped by the .control block
Vcal calsrc 0 0.9
Vrst rstsrc 0 {vdd}

* operating-point holder, noiseless
.param rhold=10G
Rhold amp_out in {rhold} noisy=0
* detector leakage for .noise: 10 pA of shot noise at any corner, its DC cancelled
.model dleak d(is=10p n=1 rs=0 cjo=0)
Dleak 0 in dleak temp=27
Ican 0 in dc 10p
* signal: AC current into `in` (positive charge in; the peak is taken as a magnitude)
Iac 0 in dc 0 ac 1

.option gmin=1e-15
* no .save: it would also cut the per-device vectors out of the noise plot

* the trim procedure first (.op runs only): the analysis below runs at the trimmed code
.include $ROOT/benches/include/trim_search.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* baseline: the reset closed
op
set base = "$&v(amp_out)"
* every operating point from here on (the .op below and the ones that .noise and .ac
* solve for themselves: those of the figure) must be Newton's, gmin or source stepping
* included: measure/enc.py fails the run if the log shows ngspice's pseudo-transient
* fallback after this mark.  That fallback runs 10 us, and the hold's time constant
* (10 GOhm x Cf) is 0.45-0.6 ms, so its point is a moment of a transient, not the DC
* state: at ff, 1.98 V, 85 C, passives high it left amp_out at 0.88 V with Cf discharging
* through the hold (doc/failures.md F36).  Before the mark the trim search's .op runs read
* imon only, and the baseline above is the reference of the 50 mV check: with the reset
* closed the loop settles through R_s in 50 ns, and at ff, 1.98 V, -40 C, passives low its
* fallback point (0.279755 V) was 0.07 mV from the reset-open point found by gmin stepping.
echo "enc_meas_op"
* the noise point: the reset open, held by Rhold
alter vrst dc = 0
op
set opv = "$&v(amp_out)"
set inv = "$&v(in)"
set idio = "$&@dleak[id]"
echo "enc_amp_out_baseline = $base"
echo "enc_amp_out_op = $opv"
echo "enc_in_op = $inv"
echo "enc_diode_a = $idio"
echo amp_out_baseline = $base > checks.txt
echo amp_out_op = $opv >> checks.txt
echo diode_current = $idio >> checks.txt
noise v(far) iac dec 20 10 1G 1
* the density plot is the one before the integrated-noise plot
setplot previous
wrdata noise.txt all
ac dec 20 10 1G
wrdata transfer.txt v(far)
.endc
.end
