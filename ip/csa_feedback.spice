* csa_feedback: the feedback network of csa_core: the feedback capacitor Cf (52.4 fF), the
* calibration capacitor Ccal (50 fF), both cap_mim_m3_1 on one plate layer so that they
* track, and the reset switch.  Part of csa_core's schematic (drawn with it); its own file so
* that the stability bench cuts the charge loop at amp_out on these very devices.
* Ports: in (detector, top plates), cal (calibration step), amp_out, rst, rst_b, vdd, vss.
.subckt csa_feedback in cal amp_out rst rst_b vdd vss
* Cf: 4.97 x 4.97 um MIM = 52.4 fF nominal (2 fF/um2 on (W + 0.15 um)^2).  The gain per
* charge that really flows through Ccal is A_sf / Cf, and the kit's MIM corners move Cf by
* +15.8 % (cap high, ss_cold) and -14.3 % (cap low, ff_hot), a spread of 1.35 against the
* 15-20 mV/fC window's 1.33.  The follower's gain tracks the other way (about 0.93 at
* ss_cold, 0.90 at ff_hot), which leaves a narrow window: the gain bench read 14.92 and
* 19.42 mV/fC at Cf = 53.3 fF, and 52.4 fF centres both ends with about 1.2 % to spare.
* Top plate on 'in', bottom plate on the low-impedance amp_out.
XCf   in  amp_out sky130_fd_pr__cap_mim_m3_1 W=4.97 L=4.97 MF=1
* Ccal: 4.85 x 4.85 um MIM = 50 fF; bottom plate on the driven 'cal' pin
XCcal in  cal     sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xrst  in  amp_out rst rst_b vss vdd reset_switch
.ends csa_feedback
