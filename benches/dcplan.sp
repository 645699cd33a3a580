dcplan: operating point of the whole IP, DC plan check (design review DR4, DR5)
* `make dcplan` runs this deck at ss_cold (ss, 1.62 V, -40 C), the binding corner of the
* DC plan, and records its output in doc/dcplan_ss_cold.txt.  Two operating points:
*   base: reset closed, amp_out at vcm (the baseline);
*   full: reset closed and 0.44 uA drawn out of `in`, so amp_out = vcm + 0.44 uA x R_s
*         (1 Mohm), about 0.72 V, the full-scale output of the DC plan.
* Printed: amp_out and out; V_SG of each input pair and of the follower (dc_*_vsg_*);
* V_DS - V_DSAT of each device in the signal stack (dc_*_margin_*, > 0: saturated).
* The lines below the .control were written out by hand from the device list of the blocks.
.param code=16
.include $ROOT/benches/include/harness.sp
Vdd vdd 0 {vdd}
Vcal calsrc 0 0.9
Vrst rstsrc 0 {vdd}
Ifs in 0 0
.control
set num_threads=1
op
echo "dc_base_amp_out_v = $&v(amp_out)"
echo "dc_base_out_v = $&v(out)"
let vsg = abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vgs])
echo "dc_base_vsg_csa_pair_v = $&vsg"
let vsg = abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_base_vsg_sf_follower_v = $&vsg"
let vsg = abs(@m.xdut.xchi.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_base_vsg_cmp_hi_pair_v = $&vsg"
let vsg = abs(@m.xdut.xclo.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_base_vsg_cmp_lo_pair_v = $&vsg"
let vsg = abs(@m.xdut.xbias.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_base_vsg_bias_ota_pair_v = $&vsg"
let mg = abs(@m.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_tail_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_pair_m1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_pair_m2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xms1.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_base_margin_csa_sink_s1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xms2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_base_margin_csa_sink_s2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_base_margin_csa_casc_c1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_base_margin_csa_casc_c2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_mirror_p1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_mirror_p2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_pcasc_pc1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_pcasc_pc2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_base_margin_csa_stage2_n2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xml2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xml2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_csa_stage2_l2_v = $&mg"
let mg = abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_base_margin_sf_follower_v = $&mg"
let mg = abs(@m.xdut.xsf.xmcs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsf.xmcs.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_base_margin_sf_source_v = $&mg"
let mg = abs(@m.xdut.xchi.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchi.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_base_margin_cmp_hi_tail_v = $&mg"
let mg = abs(@m.xdut.xclo.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xclo.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_base_margin_cmp_lo_tail_v = $&mg"
alter ifs dc=0.44u
op
echo "dc_full_amp_out_v = $&v(amp_out)"
echo "dc_full_out_v = $&v(out)"
let vsg = abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vgs])
echo "dc_full_vsg_csa_pair_v = $&vsg"
let vsg = abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_full_vsg_sf_follower_v = $&vsg"
let vsg = abs(@m.xdut.xchi.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_full_vsg_cmp_hi_pair_v = $&vsg"
let vsg = abs(@m.xdut.xclo.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_full_vsg_cmp_lo_pair_v = $&vsg"
let vsg = abs(@m.xdut.xbias.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs])
echo "dc_full_vsg_bias_ota_pair_v = $&vsg"
let mg = abs(@m.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_tail_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_pair_m1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_pair_m2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xms1.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_full_margin_csa_sink_s1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xms2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_full_margin_csa_sink_s2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_full_margin_csa_casc_c1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmc2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_full_margin_csa_casc_c2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_mirror_p1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_mirror_p2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_pcasc_pc1_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_pcasc_pc2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
echo "dc_full_margin_csa_stage2_n2_v = $&mg"
let mg = abs(@m.xdut.xcore.xamp.xml2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xamp.xml2.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_csa_stage2_l2_v = $&mg"
let mg = abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_full_margin_sf_follower_v = $&mg"
let mg = abs(@m.xdut.xsf.xmcs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsf.xmcs.msky130_fd_pr__pfet_01v8[vdsat])
echo "dc_full_margin_sf_source_v = $&mg"
let mg = abs(@m.xdut.xchi.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchi.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_full_margin_cmp_hi_tail_v = $&mg"
let mg = abs(@m.xdut.xclo.xmtl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xclo.xmtl.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "dc_full_margin_cmp_lo_tail_v = $&mg"
.endc
.end
