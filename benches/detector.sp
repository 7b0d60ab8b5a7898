* ============================================================================
* detector.sp                  Bench-level detector of the limiter
* ============================================================================
* The detector compares a compensated res_xhigh_po divider of vl with the
* VBE of a pnp biased from vl, and drives the net over (0 or 1 V) that
* limiter.sp reads. A carrier sense on the die pins enables it. A bench that
* starts as a tag already running with a carrier holds the line
*   .ic v(det_sense) = 1
* so that the detector is enabled at the operating point. The sizes come
* from limiter_sizes.sp, which pumpsizer writes and limiter.sp includes. The
* kit's models come from the bench.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The sense holds the pins' peak differential voltage, decaying with
* t_sense, so a carrier gap disables the detector within a few t_sense. It
* charges for about 1/(g r) of each period and so reads about 1.4 % under the
* peak of a sine.
.param det_t_sense = 100n
.param det_r_sense = 100k
.param det_g_sense = 10m
.param det_r_on    = 1k

* ----------------------------------------------------------------------------
* Carrier sense
* ----------------------------------------------------------------------------
Bdet_pins  det_pins  0 V = abs(v(rfp) - v(rfn))
Bdet_peak  0 det_sense I = {det_g_sense}*max(v(det_pins) - v(det_sense), 0)
Cdet_sense det_sense 0 {det_t_sense/det_r_sense}
Rdet_sense det_sense 0 {det_r_sense}
Adet_sense [det_sense] [det_en_d] det_sense_bridge
.model det_sense_bridge adc_bridge(in_low={det_sense} in_high={det_sense}
+ rise_delay=1e-12 fall_delay=1e-12)

* The hold switch closes det_track_delay after an enable, once VBE has
* recovered from the gap, and opens with the disable. The buffer is inertial,
* so an enable shorter than the delay never closes it.
Adet_track det_en_d det_track_d det_track_buffer
.model det_track_buffer d_buffer(rise_delay={det_track_delay} fall_delay=1e-12)
Adet_en [det_en_d det_track_d] [det_en det_track] det_dac
.model det_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Divider and reference
* ----------------------------------------------------------------------------
* Vdetector reads the detector's whole current from vl. While disabled the
* divider and the bias are open, and the reference is held on a MIM
* capacitor behind a switch with no DC path. The buffer stands for the
* comparator's input stage, so the hold capacitor never loads VBE.
.model det_switch sw(vt=0.5 vh=0.1 ron={det_r_on} roff=1e15)
Vdetector vl        det_vl    0
Sdet_div  det_vl    det_top   det_en 0 det_switch
Xdet_rt   det_top   det_mid   0 sky130_fd_pr__res_xhigh_po w={det_w} l={det_l_top}
Xdet_rb   det_mid   0         0 sky130_fd_pr__res_xhigh_po w={det_w} l={det_l_bottom}
Xdet_ct   det_top   det_mid   sky130_fd_pr__cap_mim_m3_1 w={det_c_top} l={det_c_top}
Xdet_cb   det_mid   0         sky130_fd_pr__cap_mim_m3_1 w={det_c_bottom} l={det_c_bottom}

Sdet_bias det_vl    det_bias  det_en 0 det_switch
Xdet_rbias det_bias det_vbe   0 sky130_fd_pr__res_xhigh_po w={det_w} l={det_l_bias}
Xdet_pnp  0         0         det_vbe sky130_fd_pr__pnp_05v5_W0p68L0p68
Edet_buf  det_buf   0         det_vbe 0 1
Sdet_hold det_buf   det_ref   det_track 0 det_switch
Xdet_ch   det_ref   0         sky130_fd_pr__cap_mim_m3_1 w={det_c_hold} l={det_c_hold}

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* The comparator has one threshold, shifted by its offset of either sign up
* to det_offset. A bench sets the offset of each decision: the rising one
* at det_rise_offset and the falling one at det_fall_offset, each det_delay
* after the crossing. Unset, they take the worse sign of the attack and of
* regulation, which together act as a hysteresis of twice det_offset that
* the comparator does not have. A disabled detector reads under the
* threshold.
.param det_rise_offset = {det_offset}
.param det_fall_offset = {-det_offset}
Bdet_diff det_diff 0 V = v(det_mid) - v(det_ref)
Adet_up   [det_diff] [det_up_d] det_rise
.model det_rise adc_bridge(in_low={det_rise_offset} in_high={det_rise_offset}
+ rise_delay=1e-12 fall_delay=1e-12)
Adet_dn   [det_diff] [det_above_d] det_fall
.model det_fall adc_bridge(in_low={det_fall_offset} in_high={det_fall_offset}
+ rise_delay=1e-12 fall_delay=1e-12)
Adet_inv  det_above_d det_down_d det_inverter
.model det_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
Adet_high det_one_d det_pullup
Adet_low  det_zero_d det_pulldown
.model det_pullup d_pullup
.model det_pulldown d_pulldown
Adet_latch det_up_d det_down_d det_one_d det_zero_d det_zero_d det_q_d det_nq_d det_latch
.model det_latch d_srlatch(sr_delay={det_delay} enable_delay={det_delay}
+ set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Adet_and  [det_q_d det_en_d] det_over_d det_and
.model det_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Adet_over [det_over_d] [over] det_dac
