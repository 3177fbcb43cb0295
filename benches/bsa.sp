* ----------------------------------------------------------------------------
* bsa.sp: sense amplifier resolution, boost and gate stress
* ----------------------------------------------------------------------------

* ---- timing ----------------------------------------------------------------
* The step is 20 ns at 1.2 V and grows tenfold for every 170 mV less, which
* gives 5.9 ms at 0.27 V. DONE rose 4 to 5 ns after EN at tt, 1.2 V and 1.2
* to 2.4 ms after EN at ss, 0.27 V, -40 C, so one step of evaluation covers
* both. Edges take half a percent of a step, because with a thousandth the
* kit buffer's transient stopped at tt, 0.3 V (timestep too small).
.param step  = {20n*pwr(10, (1.2-vdd)/0.17)}
.param t_en  = {step}
.param t_end = {2*step}
.param v_high = {1.1*vdd}

* ---- setup differential and input offset ----------------------------------
* The differential is applied with the input pair's 3-sigma offset against
* the winner, so the winning input sits setup*VDD - offset above the loser.
* The offset is 3 * sqrt(2) * 3.9 mV / sqrt(W*L) of sg13g2_lv_nmos_delvto_mm
* in sg13g2_moslv_mismatch.lib for the 0.6/1.0 um pair of sap_bsa_x1.cdl;
* the carry4 bench computes it from the schematic and fails if this figure
* differs. The setup differential is the smallest passing one in steps of 1%
* at the two corners of each supply, plus 1% (doc/cells/sap_bsa_x1.rst).
.param offset = 21.36m
.param setup  = {vdd < 0.6 ? 0.12 : 0.18}

* ---- island fixture --------------------------------------------------------
* Magic's extraction leaves NWell capacitance out, so the boost capacitor's
* island is added on NN. The island that apsis draws for the 0.98/1.24 um
* capacitor is 4.71 um x 1.2 um: area 5.652 um^2 at 0.0701 fF/um^2 and
* perimeter 11.82 um at 0.471 fF/um, the zero-bias area and sidewall figures
* of the kit's NWell to substrate junction (doutcaparea_mod of ddnwpsub in
* diodes.lib). The zero-bias value is the largest the junction takes.
.param c_island = 5.97f

* ---- supplies and enable ---------------------------------------------------
vdd      vdd      0 {vdd}
ven      en_in    0 pwl(0 0 {t_en} 0 {t_en+step/200} {vdd})
xen      en       en_in    vdd      0 sg13g2_buf_1

* ---- S above SB ------------------------------------------------------------
vs       s        0 pwl(0 0 {step/2} 0 {step/2+step/50} {setup*vdd-offset})
xdut     s        0        en       y        yb       done     vdd      0 sap_bsa_x1
cdut     xdut.nn  0 {c_island}

* ---- SB above S ------------------------------------------------------------
vsb      sb_mirror 0 pwl(0 0 {step/2} 0 {step/2+step/50} {setup*vdd-offset})
xmirror  0        sb_mirror en      y_mirror yb_mirror done_mirror vdd 0 sap_bsa_x1
cmirror  xmirror.nn 0 {c_island}

* ---- gate stress at VDD + 10% ----------------------------------------------
* Two evaluations: S at the setup differential, where the discharging latch
* node follows NB below ground, then S at the rail, where MN1 sees S - NB.
vdd_high vdd_high 0 {v_high}
ven_high en_high_in 0 pwl(0 0 {t_en} 0 {t_en+step/200} {v_high} {t_end} {v_high} {t_end+step/200} 0
+                     {3*step} 0 {3*step+step/200} {v_high})
xen_high en_high  en_high_in vdd_high 0 sg13g2_buf_1
vs_high  s_high   0 pwl(0 0 {step/2} 0 {step/2+step/50} {setup*v_high} {t_end} {setup*v_high}
+                     {t_end+step/50} 0 {2.5*step} 0 {2.5*step+step/50} {v_high})
xhigh    s_high   0        en_high  y_high   yb_high  done_high vdd_high 0 sap_bsa_x1
chigh    xhigh.nn 0 {c_island}

* ---- oxide voltage ---------------------------------------------------------
* Every gate against the source and drain nets of its devices in
* sap_bsa_x1.cdl. A device added to the cell needs its pairs here.
boxide1   oxide1   0 v = abs(v(en_high)-v(vdd_high))
boxide2   oxide2   0 v = max(v(oxide1), abs(v(en_high)-v(xhigh.a)))
boxide3   oxide3   0 v = max(v(oxide2), abs(v(en_high)-v(xhigh.b)))
boxide4   oxide4   0 v = max(v(oxide3), abs(v(xhigh.b)-v(vdd_high)))
boxide5   oxide5   0 v = max(v(oxide4), abs(v(xhigh.b)-v(xhigh.a)))
boxide6   oxide6   0 v = max(v(oxide5), abs(v(xhigh.a)-v(vdd_high)))
boxide7   oxide7   0 v = max(v(oxide6), abs(v(xhigh.b)-v(xhigh.ta)))
boxide8   oxide8   0 v = max(v(oxide7), abs(v(xhigh.a)-v(xhigh.tb)))
boxide9   oxide9   0 v = max(v(oxide8), abs(v(s_high)-v(xhigh.nb)))
boxide10  oxide10  0 v = max(v(oxide9), abs(v(s_high)-v(xhigh.ta)))
boxide11  oxide11  0 v = max(v(oxide10), abs(v(xhigh.nb)))
boxide12  oxide12  0 v = max(v(oxide11), abs(v(xhigh.tb)))
boxide13  oxide13  0 v = max(v(oxide12), abs(v(xhigh.a)-v(y_high)))
boxide14  oxide14  0 v = max(v(oxide13), abs(v(xhigh.a)))
boxide15  oxide15  0 v = max(v(oxide14), abs(v(xhigh.b)-v(yb_high)))
boxide16  oxide16  0 v = max(v(oxide15), abs(v(xhigh.b)))
boxide17  oxide17  0 v = max(v(oxide16), abs(v(y_high)-v(vdd_high)))
boxide18  oxide18  0 v = max(v(oxide17), abs(v(y_high)-v(xhigh.fn)))
boxide19  oxide19  0 v = max(v(oxide18), abs(v(yb_high)-v(xhigh.fn)))
boxide20  oxide20  0 v = max(v(oxide19), abs(v(yb_high)-v(xhigh.fb)))
boxide21  oxide21  0 v = max(v(oxide20), abs(v(y_high)))
boxide22  oxide22  0 v = max(v(oxide21), abs(v(y_high)-v(xhigh.fb)))
boxide23  oxide23  0 v = max(v(oxide22), abs(v(yb_high)))
boxide24  oxide24  0 v = max(v(oxide23), abs(v(xhigh.fb)-v(vdd_high)))
boxide25  oxide25  0 v = max(v(oxide24), abs(v(xhigh.fb)-v(done_high)))
boxide26  oxide26  0 v = max(v(oxide25), abs(v(xhigh.fb)))
boxide27  oxide27  0 v = max(v(oxide26), abs(v(en_high)-v(xhigh.nn)))
boxide28  oxide28  0 v = max(v(oxide27), abs(v(en_high)-v(xhigh.nl1)))
boxide29  oxide29  0 v = max(v(oxide28), abs(v(en_high)-v(xhigh.nl2)))
boxide30  oxide30  0 v = max(v(oxide29), abs(v(en_high)-v(xhigh.nl3)))
boxide31  oxide31  0 v = max(v(oxide30), abs(v(en_high)))
boxide32  oxide32  0 v = max(v(oxide31), abs(v(xhigh.nb)-v(xhigh.nn)))
boxide33  oxide33  0 v = max(v(oxide32), abs(v(xhigh.nn)))
boxide34  oxide34  0 v = max(v(oxide33), abs(v(done_high)))
boxide35  oxide35  0 v = max(v(oxide34), abs(v(done_high)-v(xhigh.nb)))

* ---- run and figures -------------------------------------------------------
* The step scale follows VDD alone, so at tt, 0.3 V one step is about a thousand
* times the latch's EN-to-DONE time and the NB dip after EN fell between
* time points (nb_min -26 mV against -71 mV with finer points). The pulse
* train sets a time point every step/20000 for step/50 after EN.
vgrid    grid     0 pulse(0 1 {t_en} {step/80000} {step/80000} {step/80000} {step/20000} 400)
rgrid    grid     0 1meg
.tran {step/2000} {4*step}

.meas tran win_s      find v(y)           at={t_end}
.meas tran win_sb     find v(yb_mirror)   at={t_end}
.meas tran win_v      param='min(win_s, win_sb)'
.meas tran lose_s     find v(yb)          at={t_end}
.meas tran lose_sb    find v(y_mirror)    at={t_end}
.meas tran lose_v     param='max(lose_s, lose_sb)'
.meas tran done_s     find v(done)        at={t_end}
.meas tran done_sb    find v(done_mirror) at={t_end}
.meas tran done_v     param='min(done_s, done_sb)'

.meas tran nb_s       min v(xdut.nb)      from={t_en} to={t_end}
.meas tran nb_sb      min v(xmirror.nb)   from={t_en} to={t_end}
.meas tran nb_min_mv  param='1000*min(nb_s, nb_sb)'
.meas tran nb_high    min v(xhigh.nb)     from={t_en} to={4*step}
.meas tran nb_high_mv param='1000*nb_high'

.meas tran vgs_peak_v max v(oxide35)      from=0 to={4*step}

.meas tran setup_pct  param='100*setup'
.meas tran offset_mv  param='1000*offset'

* ---- EN to DONE --------------------------------------------------------------
* The carry4 bench sizes its evaluation window from this figure.
.meas tran en_rise      when v(en)='vdd/2'          rise=1
.meas tran done_rise_s  when v(done)='vdd/2'        rise=1
.meas tran done_rise_sb when v(done_mirror)='vdd/2' rise=1
.meas tran en_done_ns   param='1e9*(max(done_rise_s, done_rise_sb) - en_rise)'
