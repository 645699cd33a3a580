core_enc: ENC of csa_core alone behind a 1 us CR-RC shaper (estimate from .noise)
* csa_core on its own (signoff supplies its netlist: the extracted layout in
* signoff/csa_core.toml), with the detector model, the operating-point holder and bench
* sources through real impedances.  The figure is taken at amp_out.  measure/enc.py
* reads noise.txt, transfer.txt and checks.txt from the run folder, as for the enc bench.
*
* Detector: 1 pF, and a reverse-biased diode of IS = 10 pA at a fixed instance temperature
* of 27 C (its current does not follow the corner) for the shot noise 2qI, its DC
* cancelled by an equal, noiseless source (as benches/enc.sp).  gmin is 1e-15 S so that
* the diode carries its 10 pA within 1 %; the post checks it.
* Operating point (DR2): a noiseless 10 GOhm from amp_out to in holds it with the reset
* open (pole 290 Hz, far under the 50 kHz - 2 MHz band); the .op with the reset closed is
* the baseline, and the open-reset .op must be within 50 mV of it.
* Bench sources: ib_csa takes 10 uA from a source with 10 MOhm across it (the pin sits near
* 1 V, so the resistor adds under 1 %); vcm is 0.28 V through 10 kOhm into 10 nF (the
* resistor's noise is filtered to 0.2 nV/rtHz at 100 kHz, far under the pair's); byp is held
* low (filter bypass open) through 10 kOhm; rst and rst_b through 1 kOhm; cal at 0.9 V
* through 50 Ohm.
Vdd vdd 0 {vdd}
Xcore in cal amp_out vcm rst rst_b ib_csa byp vdd 0 csa_core

* bias current into ib_csa and its source impedance
Iib vdd ib_csa dc 10u
Rib vdd ib_csa 10Meg
* vcm reference
Vcm vcmsrc 0 0.28
Rcm vcmsrc vcm 10k
Ccm vcm 0 10n
* filter bypass held open
Vbyp bypsrc 0 0
Rbyp bypsrc byp 10k
* reset drive: stepped by the .control block (closed for the baseline, then open)
Vrst rstsrc 0 {vdd}
Vrstb rstbsrc 0 0
Rrst rstsrc rst 1k
Rrstb rstbsrc rst_b 1k
* calibration input held still
Vcal calsrc 0 0.9
Rcal calsrc cal 50

* detector
Cdet in 0 1p
.model dleak d(is=10p n=1 rs=0 cjo=0)
Dleak 0 in dleak temp=27
Ican 0 in dc 10p
* operating-point holder, noiseless
Rhold amp_out in 10G noisy=0
* signal: AC current into `in`
Iac 0 in dc 0 ac 1

.option gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set base = "$&v(amp_out)"
* mark for measure/enc.py: the operating points after it (reset open, and those of .noise
* and .ac) must not come from the pseudo-transient fallback (doc/failures.md F36)
echo "enc_meas_op"
alter vrst dc = 0
alter vrstb dc = $&vdd
op
set opv = "$&v(amp_out)"
set inv = "$&v(in)"
set idio = "$&@dleak[id]"
echo "core_amp_out_baseline = $base"
echo "core_amp_out_op = $opv"
echo "core_in_op = $inv"
echo "core_diode_a = $idio"
echo amp_out_baseline = $base > checks.txt
echo amp_out_op = $opv >> checks.txt
echo diode_current = $idio >> checks.txt
noise v(amp_out) iac dec 20 10 1G 1
setplot previous
wrdata noise.txt all
ac dec 20 10 1G
wrdata transfer.txt v(amp_out)
.endc
.end
