fercal stage settling: set A residue at the end of its first amplify phase, as in the converter

.include $ROOT/benches/fercal_supplies.inc
.include $ROOT/cells/fercal_sampler.spice
.include $ROOT/cells/fercal_comp.spice
.include $ROOT/cells/fercal_bias.spice

* wake until tw, clock 0 from tw (set A tracks), clock 1 from t1 (set A amplifies with d1 = 2)
* The amplify phase is held on past its falling edge, so the residue after a further thold
* is the settled value in the same run.
.param tw=1u tc=83.3333n th=41.6667n thold=300n
.param t0={tw} t1={tw+tc} tend={tw+tc+th+thold}

* NMOS gates. By default the stage wakes from power-down and its gates are set during the wake.
* With awake = 1 the stage starts enabled and in reset, the gates start at gn_start (100 mV off
* VBN, say) and only the clock-0 refresh restores them, as after a long run of conversions.
.param awake=0 gn_start=0.7
.param init_from={awake > 0.5 ? t0 : 10n} on0={awake > 0.5 ? dvdd : 0}
.ic v(xstage.gnp)={gn_start} v(xstage.gnn)={gn_start}

* input at x = 0.9, 50 ohm per side
vinp inp_src 0 {0.40+0.27}
rinp inp_src vinp 50
vinn inn_src 0 {0.40-0.27}
rinn inn_src vinn 50

* controls, 50 ohm each, 0.5 ns edges, high from ta to tb and from tc to td
.subckt window out ta=0 tb=0 tc=2 td=3 lvl=1.8
vwin src 0 pwl(0 0 {ta} 0 {ta+0.5n} {lvl} {tb} {lvl} {tb+0.5n} 0 {tc} 0 {tc+0.5n} {lvl} {td} {lvl} {td+0.5n} 0)
rwin src out 50
.ends window
ven en_src 0 pwl(0 {on0} 10n {on0} 10.5n {dvdd} {tend} {dvdd} {tend+0.5n} 0)
ren en_src en 50
xboost boost window ta=10n tb=410n lvl={dvdd}
xinit init window ta={init_from} tb={t0+th} lvl={dvdd}
vrst rst_src 0 pwl(0 {on0} 10n {on0} 10.5n {dvdd} {t1} {dvdd} {t1+0.5n} 0)
rrst rst_src rst 50
xa_top a_top window ta=10n tb={t0+th} lvl={dvdd}
xa_vin a_vin window ta={t0} tb={t0+th} lvl={dvdd}
xa_ref a_ref window ta={t0} tb={t0+th} lvl={dvdd}
xa_out a_out window ta=10n tb={t0} lvl={dvdd}
xa_fb a_fb window ta=10n tb={t0} tc={t1} td={tend} lvl={dvdd}
xa_sum a_sum window ta={t1} tb={tend} lvl={dvdd}
xa_hi a_hi window ta={t1} tb={tend} lvl={dvdd}
xb_top b_top window ta=10n tb={t0+th} tc={t1} td={tend} lvl={dvdd}
xb_out b_out window ta=10n tb={t0+th} tc={t1} td={tend} lvl={dvdd}
xb_fb b_fb window ta=10n tb={t0+th} tc={t1} td={tend} lvl={dvdd}
xcmp_vin cmp_vin window ta={t0} tb={t1} lvl={dvdd}
xcmp_out cmp_out window ta={t1} tb={tend} lvl={dvdd}
vlow low 0 0
r_a_mid low a_mid 50
r_a_lo low a_lo 50
r_b_sum low b_sum 50
r_b_hi low b_hi 50
r_b_mid low b_mid 50
r_b_lo low b_lo 50
r_cmp_clk low cmp_clk 50

* the converter's analog blocks round the stage, and the sampler's estimated wire loads
xsamp avdd 0 vinp vinn vrefp vcmo vrefn vbp sump sumn outp outn cmpp cmpn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out fercal_sampler
xstage avdd 0 sump sumn outp outn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ vbn vcn vcp init en fercal_stage
xchi avdd 0 cmpp cmpn vthh vthl cmp_clk cmp_hi hib fercal_comp
xclo avdd 0 cmpp cmpn vthl vthh cmp_clk cmp_lo lob fercal_comp
xbias avdd 0 en boost vbp vbn vcn vcp fercal_bias
.include $ROOT/cells/fercal_sampler_wires.spice
xwire 0 sump sumn outp outn vbp
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn fercal_sampler_wires

.save v(outp) v(outn) v(vbn) v(xstage.gnp) v(xstage.gnn)

.control
set num_threads=1
option klu
option method=gear
tran 0.2n 1.43u 0 0.5n
let t_start = 1u + 83.3333n - 1n
let t_end = t_start + 41.6667n
let t_settled = t_end + 300n
meas tran outp_start find v(outp) at=$&t_start
meas tran outn_start find v(outn) at=$&t_start
meas tran outp_end find v(outp) at=$&t_end
meas tran outn_end find v(outn) at=$&t_end
meas tran outp_settled find v(outp) at=$&t_settled
meas tran outn_settled find v(outn) at=$&t_settled
let d_step = (outp_settled - outn_settled) - (outp_start - outn_start)
let d_lag = (outp_end - outn_end) - (outp_settled - outn_settled)
let residue_mv = (outp_settled - outn_settled)*1e3
let settle_error_uv = abs(d_lag)*1e6
* settling expressed as the number of time constants of an exponential with this error
let settled_tau = ln(abs(d_step)/abs(d_lag))
echo "residue_mv = $&residue_mv"
echo "settle_error_uv = $&settle_error_uv"
echo "settled_tau = $&settled_tau"

* NMOS gates against VBN before and after the clock-0 refresh
let gn_from = 1u - 1n
let gn_to = 1u + 41.6667n
meas tran gnp_from find v(xstage.gnp) at=$&gn_from
meas tran gnn_from find v(xstage.gnn) at=$&gn_from
meas tran vbn_from find v(vbn) at=$&gn_from
meas tran gnp_to find v(xstage.gnp) at=$&gn_to
meas tran gnn_to find v(xstage.gnn) at=$&gn_to
meas tran vbn_to find v(vbn) at=$&gn_to
let gnp_error_before_mv = (gnp_from - vbn_from)*1e3
let gnn_error_before_mv = (gnn_from - vbn_from)*1e3
let gnp_error_after_mv = (gnp_to - vbn_to)*1e3
let gnn_error_after_mv = (gnn_to - vbn_to)*1e3
echo "gnp_error_before_mv = $&gnp_error_before_mv"
echo "gnn_error_before_mv = $&gnn_error_before_mv"
echo "gnp_error_after_mv = $&gnp_error_after_mv"
echo "gnn_error_after_mv = $&gnn_error_after_mv"
.endc
.end
