* ccal_probe: the calibration capacitance at this corner and sample, measured at the
* pins, so that it holds for the schematic and for the extracted core alike (whose
* elements are renamed).  Include it after the harness (and after trim_search.sp, so that
* it measures the trimmed circuit) and before the deck's own .control block.
* Method: `in` is held still through 1 ohm by a source at its own operating-point voltage,
* the calibration source gets an AC magnitude of 1 V, and the current that flows into the
* holding source at 100 kHz is j w C: C is Ccal with whatever the layout adds between
* `cal` and `in`, which is the charge that a step on `cal` really puts on `in`.  Capacitance
* from `cal` to ground (the bottom plate's) is left out: its charge comes from the source
* and never reaches `in`.  The hold is then released (1e15 ohm, noiseless) and the source's
* AC magnitude put back to 0.  Leaves the vector ccal (F) for the deck; prints
* ccal_probe_ff.  The deck names its calibration source Vcal and keeps a .save list of its
* own (this file adds the holding source's current to it).
Rcp_hold in cp_h 1e15 noisy=0
Vcp_hold cp_h 0 dc 0 ac 0
.save i(vcp_hold)
.control
* a mark for a deck's log check: the ops from here hold `in` through 1 ohm
echo "ccal_probe_op"
op
let cp_vin = v(in)
alter vcp_hold dc = $&cp_vin
alter rcp_hold = 1
alter @vcal[acmag] = 1
ac lin 1 100k 100k
let ccal = imag(i(vcp_hold)) / (2 * pi * 100e3)
let ccal_probe_ff = 1e15 * ccal
echo "ccal_probe_ff = $&ccal_probe_ff"
set cp_c = "$&ccal"
alter @vcal[acmag] = 0
alter rcp_hold = 1e15
setplot const
let ccal = $cp_c
.endc
