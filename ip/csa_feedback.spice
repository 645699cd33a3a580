* csa_feedback: the feedback network of csa_core: the feedback capacitor Cf (48.1 fF), the
* calibration capacitor Ccal (50 fF), both cap_mim_m3_1 on one plate layer so that they
* track, and the reset switch.  Part of csa_core's schematic (drawn with it); its own file so
* that the stability bench cuts the charge loop at amp_out on these very devices.
* Ports: in (detector, top plates), cal (calibration step), amp_out, rst, rst_b, vdd, vss.
.subckt csa_feedback in cal amp_out rst rst_b vdd vss
* Cf: 4.75 x 4.75 um MIM = 48.1 fF nominal (2 fF/um2 on (W + 0.15 um)^2), sized on the
* extracted core: Magic adds about 2.6 fF between the plates of a drawn MIM and 1.2 fF of
* wiring from `in` to amp_out, so Cf as the loop sees it is about 52 fF at tt.  The gain
* per charge that really flows into `in` is A_sf / Cf, and the kit's MIM corners move the
* MIM by +15.8 % (cap high, ss_cold) and -14.3 % (cap low, ff_hot), a spread of 1.35
* against the 15-20 mV/fC window's 1.33; the extracted part of Cf does not move, and the
* follower's gain tracks the other way (about 0.93 at ss_cold, 0.90 at ff_hot).  With
* 4.97 um (52.4 fF) the extracted core read 14.75 mV/fC at ss_cold; with 4.75 um it reads
* 15.38, 17.30 and 19.61 mV/fC at ss_cold, tt and ff_hot (gain bench, extracted core,
* code 16), about 2 % inside each limit.
* Top plate on 'in', bottom plate on the low-impedance amp_out.
XCf   in  amp_out sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 MF=1
* Ccal: 4.85 x 4.85 um MIM = 50 fF; bottom plate on the driven 'cal' pin
XCcal in  cal     sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xrst  in  amp_out rst rst_b vss vdd reset_switch
.ends csa_feedback
