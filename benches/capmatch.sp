capmatch: gain of capacitor set A against set B, from sub-DAC steps on a zero sample

* The stage runs twenty clocks of the converter's pattern with the decisions forced. In the
* even clocks both sets track OUT while the reset holds it at VCMO, so every amplify phase in
* the odd clocks starts from a zero sample. Each set amplifies once at d = 1 while VBP and the
* output common mode settle from the operating point, and then the sets take turns as A B B A
* at d = 2 and B A A B at d = 0, so a drift linear or quadratic in time falls on both alike.
* The switches round the stage are the sampler's transmission gates at its widths, driven from
* the bench in the order and with the hold of the sampler's drivers. With the sampler's own
* drivers and delay lines a run took 2.3 times as long.

.include $ROOT/benches/fercal_supplies.inc
.include $ROOT/cells/fercal_tg.spice
.include $ROOT/cells/fercal_sampler_wires.spice

* Clock n rises at r0 + n tc. The held switches open 15 ns after the falling edge, and the reset
* closes 20 ns after it, as through the sampler's hold and reset drivers.
.param tc=83.3333n th=41.6667n r0=10n hold=15n late=20n

* Gate pair of one switch, 50 ohm and 0.5 ns edges at AVDD levels, as from the sampler's
* drivers: closed in the high half of clock n where hn=1 and in its low half where ln=1, and at
* lead before clock 0. A high half ends dly after the falling edge.
.subckt phases en enb lead=0 dly=0 h0=0 h1=0 h2=0 h3=0 h4=0 h5=0 h6=0 h7=0 h8=0 h9=0 h10=0 h11=0
+ h12=0 h13=0 h14=0 h15=0 h16=0 h17=0 h18=0 h19=0 l0=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
+ l10=0 l11=0 l12=0 l13=0 l14=0 l15=0 l16=0 l17=0 l18=0 l19=0
ven src 0 pwl(0 {lead*vdd}
+ {r0} {lead*vdd} {r0+0.5n} {h0*vdd}
+ {r0+th+dly} {h0*vdd} {r0+th+dly+0.5n} {l0*vdd}
+ {r0+1*tc} {l0*vdd} {r0+1*tc+0.5n} {h1*vdd}
+ {r0+1*tc+th+dly} {h1*vdd} {r0+1*tc+th+dly+0.5n} {l1*vdd}
+ {r0+2*tc} {l1*vdd} {r0+2*tc+0.5n} {h2*vdd}
+ {r0+2*tc+th+dly} {h2*vdd} {r0+2*tc+th+dly+0.5n} {l2*vdd}
+ {r0+3*tc} {l2*vdd} {r0+3*tc+0.5n} {h3*vdd}
+ {r0+3*tc+th+dly} {h3*vdd} {r0+3*tc+th+dly+0.5n} {l3*vdd}
+ {r0+4*tc} {l3*vdd} {r0+4*tc+0.5n} {h4*vdd}
+ {r0+4*tc+th+dly} {h4*vdd} {r0+4*tc+th+dly+0.5n} {l4*vdd}
+ {r0+5*tc} {l4*vdd} {r0+5*tc+0.5n} {h5*vdd}
+ {r0+5*tc+th+dly} {h5*vdd} {r0+5*tc+th+dly+0.5n} {l5*vdd}
+ {r0+6*tc} {l5*vdd} {r0+6*tc+0.5n} {h6*vdd}
+ {r0+6*tc+th+dly} {h6*vdd} {r0+6*tc+th+dly+0.5n} {l6*vdd}
+ {r0+7*tc} {l6*vdd} {r0+7*tc+0.5n} {h7*vdd}
+ {r0+7*tc+th+dly} {h7*vdd} {r0+7*tc+th+dly+0.5n} {l7*vdd}
+ {r0+8*tc} {l7*vdd} {r0+8*tc+0.5n} {h8*vdd}
+ {r0+8*tc+th+dly} {h8*vdd} {r0+8*tc+th+dly+0.5n} {l8*vdd}
+ {r0+9*tc} {l8*vdd} {r0+9*tc+0.5n} {h9*vdd}
+ {r0+9*tc+th+dly} {h9*vdd} {r0+9*tc+th+dly+0.5n} {l9*vdd}
+ {r0+10*tc} {l9*vdd} {r0+10*tc+0.5n} {h10*vdd}
+ {r0+10*tc+th+dly} {h10*vdd} {r0+10*tc+th+dly+0.5n} {l10*vdd}
+ {r0+11*tc} {l10*vdd} {r0+11*tc+0.5n} {h11*vdd}
+ {r0+11*tc+th+dly} {h11*vdd} {r0+11*tc+th+dly+0.5n} {l11*vdd}
+ {r0+12*tc} {l11*vdd} {r0+12*tc+0.5n} {h12*vdd}
+ {r0+12*tc+th+dly} {h12*vdd} {r0+12*tc+th+dly+0.5n} {l12*vdd}
+ {r0+13*tc} {l12*vdd} {r0+13*tc+0.5n} {h13*vdd}
+ {r0+13*tc+th+dly} {h13*vdd} {r0+13*tc+th+dly+0.5n} {l13*vdd}
+ {r0+14*tc} {l13*vdd} {r0+14*tc+0.5n} {h14*vdd}
+ {r0+14*tc+th+dly} {h14*vdd} {r0+14*tc+th+dly+0.5n} {l14*vdd}
+ {r0+15*tc} {l14*vdd} {r0+15*tc+0.5n} {h15*vdd}
+ {r0+15*tc+th+dly} {h15*vdd} {r0+15*tc+th+dly+0.5n} {l15*vdd}
+ {r0+16*tc} {l15*vdd} {r0+16*tc+0.5n} {h16*vdd}
+ {r0+16*tc+th+dly} {h16*vdd} {r0+16*tc+th+dly+0.5n} {l16*vdd}
+ {r0+17*tc} {l16*vdd} {r0+17*tc+0.5n} {h17*vdd}
+ {r0+17*tc+th+dly} {h17*vdd} {r0+17*tc+th+dly+0.5n} {l17*vdd}
+ {r0+18*tc} {l17*vdd} {r0+18*tc+0.5n} {h18*vdd}
+ {r0+18*tc+th+dly} {h18*vdd} {r0+18*tc+th+dly+0.5n} {l18*vdd}
+ {r0+19*tc} {l18*vdd} {r0+19*tc+0.5n} {h19*vdd}
+ {r0+19*tc+th+dly} {h19*vdd} {r0+19*tc+th+dly+0.5n} {l19*vdd})
venb srcb 0 pwl(0 {vdd-lead*vdd}
+ {r0} {vdd-lead*vdd} {r0+0.5n} {vdd-h0*vdd}
+ {r0+th+dly} {vdd-h0*vdd} {r0+th+dly+0.5n} {vdd-l0*vdd}
+ {r0+1*tc} {vdd-l0*vdd} {r0+1*tc+0.5n} {vdd-h1*vdd}
+ {r0+1*tc+th+dly} {vdd-h1*vdd} {r0+1*tc+th+dly+0.5n} {vdd-l1*vdd}
+ {r0+2*tc} {vdd-l1*vdd} {r0+2*tc+0.5n} {vdd-h2*vdd}
+ {r0+2*tc+th+dly} {vdd-h2*vdd} {r0+2*tc+th+dly+0.5n} {vdd-l2*vdd}
+ {r0+3*tc} {vdd-l2*vdd} {r0+3*tc+0.5n} {vdd-h3*vdd}
+ {r0+3*tc+th+dly} {vdd-h3*vdd} {r0+3*tc+th+dly+0.5n} {vdd-l3*vdd}
+ {r0+4*tc} {vdd-l3*vdd} {r0+4*tc+0.5n} {vdd-h4*vdd}
+ {r0+4*tc+th+dly} {vdd-h4*vdd} {r0+4*tc+th+dly+0.5n} {vdd-l4*vdd}
+ {r0+5*tc} {vdd-l4*vdd} {r0+5*tc+0.5n} {vdd-h5*vdd}
+ {r0+5*tc+th+dly} {vdd-h5*vdd} {r0+5*tc+th+dly+0.5n} {vdd-l5*vdd}
+ {r0+6*tc} {vdd-l5*vdd} {r0+6*tc+0.5n} {vdd-h6*vdd}
+ {r0+6*tc+th+dly} {vdd-h6*vdd} {r0+6*tc+th+dly+0.5n} {vdd-l6*vdd}
+ {r0+7*tc} {vdd-l6*vdd} {r0+7*tc+0.5n} {vdd-h7*vdd}
+ {r0+7*tc+th+dly} {vdd-h7*vdd} {r0+7*tc+th+dly+0.5n} {vdd-l7*vdd}
+ {r0+8*tc} {vdd-l7*vdd} {r0+8*tc+0.5n} {vdd-h8*vdd}
+ {r0+8*tc+th+dly} {vdd-h8*vdd} {r0+8*tc+th+dly+0.5n} {vdd-l8*vdd}
+ {r0+9*tc} {vdd-l8*vdd} {r0+9*tc+0.5n} {vdd-h9*vdd}
+ {r0+9*tc+th+dly} {vdd-h9*vdd} {r0+9*tc+th+dly+0.5n} {vdd-l9*vdd}
+ {r0+10*tc} {vdd-l9*vdd} {r0+10*tc+0.5n} {vdd-h10*vdd}
+ {r0+10*tc+th+dly} {vdd-h10*vdd} {r0+10*tc+th+dly+0.5n} {vdd-l10*vdd}
+ {r0+11*tc} {vdd-l10*vdd} {r0+11*tc+0.5n} {vdd-h11*vdd}
+ {r0+11*tc+th+dly} {vdd-h11*vdd} {r0+11*tc+th+dly+0.5n} {vdd-l11*vdd}
+ {r0+12*tc} {vdd-l11*vdd} {r0+12*tc+0.5n} {vdd-h12*vdd}
+ {r0+12*tc+th+dly} {vdd-h12*vdd} {r0+12*tc+th+dly+0.5n} {vdd-l12*vdd}
+ {r0+13*tc} {vdd-l12*vdd} {r0+13*tc+0.5n} {vdd-h13*vdd}
+ {r0+13*tc+th+dly} {vdd-h13*vdd} {r0+13*tc+th+dly+0.5n} {vdd-l13*vdd}
+ {r0+14*tc} {vdd-l13*vdd} {r0+14*tc+0.5n} {vdd-h14*vdd}
+ {r0+14*tc+th+dly} {vdd-h14*vdd} {r0+14*tc+th+dly+0.5n} {vdd-l14*vdd}
+ {r0+15*tc} {vdd-l14*vdd} {r0+15*tc+0.5n} {vdd-h15*vdd}
+ {r0+15*tc+th+dly} {vdd-h15*vdd} {r0+15*tc+th+dly+0.5n} {vdd-l15*vdd}
+ {r0+16*tc} {vdd-l15*vdd} {r0+16*tc+0.5n} {vdd-h16*vdd}
+ {r0+16*tc+th+dly} {vdd-h16*vdd} {r0+16*tc+th+dly+0.5n} {vdd-l16*vdd}
+ {r0+17*tc} {vdd-l16*vdd} {r0+17*tc+0.5n} {vdd-h17*vdd}
+ {r0+17*tc+th+dly} {vdd-h17*vdd} {r0+17*tc+th+dly+0.5n} {vdd-l17*vdd}
+ {r0+18*tc} {vdd-l17*vdd} {r0+18*tc+0.5n} {vdd-h18*vdd}
+ {r0+18*tc+th+dly} {vdd-h18*vdd} {r0+18*tc+th+dly+0.5n} {vdd-l18*vdd}
+ {r0+19*tc} {vdd-l18*vdd} {r0+19*tc+0.5n} {vdd-h19*vdd}
+ {r0+19*tc+th+dly} {vdd-h19*vdd} {r0+19*tc+th+dly+0.5n} {vdd-l19*vdd})
ren src en 50
renb srcb enb 50
.ends phases

* set A amplifies in clock 1 (d = 1), 5 and 11 (d = 2) and 15 and 17 (d = 0)
xa_top a_top a_top_b phases lead=1 h0=1 h2=1 h3=1 h4=1 h6=1 h7=1 h8=1 h9=1 h10=1 h12=1 h13=1 h14=1
+ h16=1 h18=1 h19=1
xa_out a_out a_out_b phases lead=1 dly={hold} h0=1 h2=1 h3=1 h4=1 h6=1 h7=1 h8=1 h9=1 h10=1 h12=1
+ h13=1 h14=1 h16=1 h18=1 h19=1
xa_fb a_fb a_fb_b phases lead=1 dly={hold} h0=1 h1=1 h2=1 h3=1 h4=1 h5=1 h6=1 h7=1 h8=1 h9=1 h10=1
+ h11=1 h12=1 h13=1 h14=1 h15=1 h16=1 h17=1 h18=1 h19=1
xa_sum a_sum a_sum_b phases dly={hold} h1=1 h5=1 h11=1 h15=1 h17=1
xa_hi a_hi a_hi_b phases h5=1 h11=1 l5=1 l11=1
xa_mid a_mid a_mid_b phases h1=1 l1=1
xa_lo a_lo a_lo_b phases h15=1 h17=1 l15=1 l17=1
xa_off a_off a_off_b phases

* set B amplifies in clock 3 (d = 1), 7 and 9 (d = 2) and 13 and 19 (d = 0)
xb_top b_top b_top_b phases lead=1 h0=1 h1=1 h2=1 h4=1 h5=1 h6=1 h8=1 h10=1 h11=1 h12=1 h14=1 h15=1
+ h16=1 h17=1 h18=1
xb_out b_out b_out_b phases lead=1 dly={hold} h0=1 h1=1 h2=1 h4=1 h5=1 h6=1 h8=1 h10=1 h11=1 h12=1
+ h14=1 h15=1 h16=1 h17=1 h18=1
xb_fb b_fb b_fb_b phases lead=1 dly={hold} h0=1 h1=1 h2=1 h3=1 h4=1 h5=1 h6=1 h7=1 h8=1 h9=1 h10=1
+ h11=1 h12=1 h13=1 h14=1 h15=1 h16=1 h17=1 h18=1 h19=1
xb_sum b_sum b_sum_b phases dly={hold} h3=1 h7=1 h9=1 h13=1 h19=1
xb_hi b_hi b_hi_b phases h7=1 h9=1 l7=1 l9=1
xb_mid b_mid b_mid_b phases h3=1 l3=1
xb_lo b_lo b_lo_b phases h13=1 h19=1 l13=1 l19=1

* amplifier reset, open while a set amplifies
xrst rst rst_b phases lead=1 dly={late} h0=1 h2=1 h4=1 h6=1 h8=1 h10=1 h12=1 h14=1 h16=1 h18=1 l0=1
+ l1=1 l2=1 l3=1 l4=1 l5=1 l6=1 l7=1 l8=1 l9=1 l10=1 l11=1 l12=1 l13=1 l14=1 l15=1 l16=1 l17=1
+ l18=1 l19=1

* CMFB gates refreshed in every idle clock, with the amplifier in reset as in clock 0 of a
* conversion
xinit init init_b phases lead=1 h0=1 h2=1 h4=1 h6=1 h8=1 h10=1 h12=1 h14=1 h16=1 h18=1

* stage and bias enabled throughout
ven en_src 0 {dvdd}
ren en_src en 50
vboost boost_src 0 0
rboost boost_src boost 50

* input at the input common mode, never sampled
vinp inp_src 0 0.40
rinp inp_src vinp 50
vinn inn_src 0 0.40
rinn inn_src vinn 50

* set A, positive side
xapt tap vbp a_top a_top_b avdd 0 fercal_tg w=8
xaps tap sump a_sum a_sum_b avdd 0 fercal_tg w=8
xapv csap vinp a_off a_off_b avdd 0 fercal_tg w=24
xapr cfap vrefp a_off a_off_b avdd 0 fercal_tg w=12
xapo csap outp a_out a_out_b avdd 0 fercal_tg w=16
xapf cfap outp a_fb a_fb_b avdd 0 fercal_tg w=16
xaph csap vrefp a_hi a_hi_b avdd 0 fercal_tg w=12
xapm csap vcmo a_mid a_mid_b avdd 0 fercal_tg w=12
xapl csap vrefn a_lo a_lo_b avdd 0 fercal_tg w=12

* set A, negative side
xant tan vbp a_top a_top_b avdd 0 fercal_tg w=8
xans tan sumn a_sum a_sum_b avdd 0 fercal_tg w=8
xanv csan vinn a_off a_off_b avdd 0 fercal_tg w=24
xanr cfan vrefp a_off a_off_b avdd 0 fercal_tg w=12
xano csan outn a_out a_out_b avdd 0 fercal_tg w=16
xanf cfan outn a_fb a_fb_b avdd 0 fercal_tg w=16
xanh csan vrefn a_hi a_hi_b avdd 0 fercal_tg w=12
xanm csan vcmo a_mid a_mid_b avdd 0 fercal_tg w=12
xanl csan vrefp a_lo a_lo_b avdd 0 fercal_tg w=12

* set B, positive side
xbpt tbp vbp b_top b_top_b avdd 0 fercal_tg w=8
xbps tbp sump b_sum b_sum_b avdd 0 fercal_tg w=8
xbpo csbp outp b_out b_out_b avdd 0 fercal_tg w=16
xbpf cfbp outp b_fb b_fb_b avdd 0 fercal_tg w=16
xbph csbp vrefp b_hi b_hi_b avdd 0 fercal_tg w=12
xbpm csbp vcmo b_mid b_mid_b avdd 0 fercal_tg w=12
xbpl csbp vrefn b_lo b_lo_b avdd 0 fercal_tg w=12

* set B, negative side
xbnt tbn vbp b_top b_top_b avdd 0 fercal_tg w=8
xbns tbn sumn b_sum b_sum_b avdd 0 fercal_tg w=8
xbno csbn outn b_out b_out_b avdd 0 fercal_tg w=16
xbnf cfbn outn b_fb b_fb_b avdd 0 fercal_tg w=16
xbnh csbn vrefn b_hi b_hi_b avdd 0 fercal_tg w=12
xbnm csbn vcmo b_mid b_mid_b avdd 0 fercal_tg w=12
xbnl csbn vrefp b_lo b_lo_b avdd 0 fercal_tg w=12

* amplifier reset
xrps sump vbp rst rst_b avdd 0 fercal_tg w=4
xrns sumn vbp rst rst_b avdd 0 fercal_tg w=4
xrpo outp vcmo rst rst_b avdd 0 fercal_tg w=8
xrno outn vcmo rst rst_b avdd 0 fercal_tg w=8

xstage avdd 0 sump sumn outp outn tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ vbn vcn vcp init en fercal_stage
* the sampler's estimated wire loads as in fercal_analog
xwire 0 sump sumn outp outn vbp tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ fercal_sampler_wires
xbias avdd 0 en boost vbp vbn vcn vcp fercal_bias

.save v(outp) v(outn)

* With reltol 1e-4 and 2 ns steps the gain difference came within 3 ppm of a run with 0.1 ns
* steps. The default reltol left it 42 ppm off at 1 ns.
.options reltol=1e-4

.control
set num_threads=1
let tmax = 2n
let tc = 83.3333n
let tend = 10n + 19*tc + 41.6667n + 1n
let step = 0.3
tran $&tmax $&tend

* residue at the end of each amplify phase, clocks 5 to 19, and its change over the last 10 ns
let residues = vector(8)
let changes = vector(8)
let k = 0
while k < 8
  let instant = 10n + (2*k + 5)*tc + 41.6667n
  let earlier = instant - 10n
  let outp_end = 10
  let outn_end = 0
  let outp_earlier = 10
  let outn_earlier = 0
  meas tran outp_end find v(outp) at=$&instant
  meas tran outn_end find v(outn) at=$&instant
  meas tran outp_earlier find v(outp) at=$&earlier
  meas tran outn_earlier find v(outn) at=$&earlier
  let residues[k] = outp_end - outn_end
  let changes[k] = abs(residues[k] - outp_earlier + outn_earlier)
  let k = k + 1
end

* Cs over Cf from the two sub-DAC levels, stage gain 1 + Cs/Cf
let gain_a = 1 + (residues[5] + residues[6] - residues[0] - residues[3])/(4*step)
let gain_b = 1 + (residues[4] + residues[7] - residues[1] - residues[2])/(4*step)
let offset_a = (residues[0] + residues[3] + residues[5] + residues[6])/4
let offset_b = (residues[1] + residues[2] + residues[4] + residues[7])/4

* a set whose summing or sub-DAC switch never closed shows a gain near 1
let gains = vector(2)
let gains[0] = gain_a
let gains[1] = gain_b
if (vecmin(gains) < 1.2) | (vecmax(gains) > 2.1)
  echo "error: set A (gain $&gain_a) or set B (gain $&gain_b) did not amplify"
else

  * A relative gain difference is worth that share of the 0.3 V stage input full scale, and an
  * output offset half of it at the input.
  let lsb = 1.2/1024
  let gain_difference = 2*(gain_a - gain_b)/(gain_a + gain_b)
  let gain_difference_ppm = 1e6*gain_difference
  let gain_difference_lsb = abs(gain_difference)*0.3/lsb
  let offset_difference_lsb = abs(offset_a - offset_b)/2/lsb
  let settle_change_uv = 1e6*vecmax(changes)
  echo "gain_a = $&gain_a"
  echo "gain_b = $&gain_b"
  echo "gain_difference_ppm = $&gain_difference_ppm"
  echo "gain_difference_lsb = $&gain_difference_lsb"
  echo "offset_difference_lsb = $&offset_difference_lsb"
  echo "settle_change_uv = $&settle_change_uv"
end
.endc

.end
