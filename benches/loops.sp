fercal loops: residue amplifier and CMFB loop gain in the amplify phase (Tian)

.include $ROOT/benches/fercal_supplies.inc

* inputs, 50 ohm per side
vinp inp_src 0 0.40
rinp inp_src vinp 50
vinn inn_src 0 0.40
rinn inn_src vinn 50

* amplify phase held: set A amplifying with decision 1, set B tracking OUT
vctl_hi ctl_hi 0 {dvdd}
r_a_sum ctl_hi a_sum 50
r_a_fb ctl_hi a_fb 50
r_a_mid ctl_hi a_mid 50
r_b_top ctl_hi b_top 50
r_b_out ctl_hi b_out 50
r_b_fb ctl_hi b_fb 50
r_cmp_out ctl_hi cmp_out 50
r_en ctl_hi en 50
r_rst 0 rst 50
r_a_top 0 a_top 50
r_a_vin 0 a_vin 50
r_a_ref 0 a_ref 50
r_a_out 0 a_out 50
r_a_hi 0 a_hi 50
r_a_lo 0 a_lo 50
r_b_sum 0 b_sum 50
r_b_hi 0 b_hi 50
r_b_mid 0 b_mid 50
r_b_lo 0 b_lo 50
r_cmp_vin 0 cmp_vin 50
r_init 0 init 50
r_boost 0 boost 50
r_cmp_clk 0 cmp_clk 50

* sampler, comparators and bias as in fercal_analog
xsamp avdd 0 vinp vinn vrefp vcmo vrefn vbp sump sumn outp outn cmpp cmpn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out fercal_sampler
xchi avdd 0 cmpp cmpn vthh vthl cmp_clk cmp_hi hib fercal_comp
xclo avdd 0 cmpp cmpn vthl vthh cmp_clk cmp_lo lob fercal_comp
ccmp_hi cmp_hi 0 5f
ccmp_lo cmp_lo 0 5f
xbias avdd 0 en boost vbp vbn vcn vcp fercal_bias

* estimated wire loads, the stage's own among them, since the stage here is its schematic
.include $ROOT/cells/fercal_wires.spice
xwire 0 sump sumn outp outn vbp
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn fercal_wires

* fercal_stage rebuilt from its parts, so the probes can sit between the amplifier
* drains (ampp, ampn) and the rest of OUT with Ccm. Keep it in step with the cell.
.include $ROOT/cells/fercal_amp.spice
.include $ROOT/cells/fercal_cmfb.spice
.include $ROOT/cells/fercal_caparray.spice
xamp avdd 0 sump sumn ampp ampn gnp gnn vcn vcp fercal_amp
xcmfb avdd 0 outp outn gnp gnn vbn init fercal_cmfb
xcap tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn fercal_caparray

* stage power-down clamps, off
xien en enb avdd 0 fercal_inv
xmsp sump en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn sumn en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgp gnp enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgn gnn enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loop probes
vprbp ampp outp dc 0 ac 0
vprbn ampn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* operating-point fixture
* SUM and GN see only capacitors in the amplify phase. 1e12 H chokes hold SUM at the
* searched vsum and GN at VBN in the operating point and are open in AC (1e-8 of the
* node admittance at 1 kHz). 1 Tohm resistors would not do, because switch leakage
* then pulls GN 0.1 V (typ) to 0.5 V (fast_hot) away from VBN.
vsump sump_fix 0 0.9
vsumn sumn_fix 0 0.9
lsump sump_fix sump 1e12
lsumn sumn_fix sumn 1e12
lgnp vbn gnp 1e12
lgnn vbn gnn 1e12

.save v(avdd) v(vbp) v(sump) v(sumn) v(gnp) v(gnn) v(vbn) v(ampp) v(ampn) v(outp) v(outn) i(vprbp) i(vprbn)

.control
set num_threads=1
let failed = 0
let supply = 0
let lo_p = 0
let hi_p = 0
let lo_n = 0
let hi_n = 0
let mid_p = 0
let mid_n = 0
let step = 0
let outp_v = 0
let outn_v = 0
let sump_v = 0
let sumn_v = 0
let gnp_v = 0
let gnn_v = 0
let vbn_v = 0
let vbp_v = 0
let vds = 0
let vdsat = 0
let sat_margin = 10

* supply for the search bound
op
let supply = v(avdd)
destroy all

* bisect vsum per side until OUT = 0.55 V
let hi_p = supply
let hi_n = supply
while step < 40
  let mid_p = (lo_p + hi_p)/2
  let mid_n = (lo_n + hi_n)/2
  alter vsump dc = $&mid_p
  alter vsumn dc = $&mid_n
  op
  let outp_v = v(outp)
  let outn_v = v(outn)
  if outp_v > 0.55
    let lo_p = mid_p
  else
    let hi_p = mid_p
  end
  if outn_v > 0.55
    let lo_n = mid_n
  else
    let hi_n = mid_n
  end
  destroy all
  let step = step + 1
end

* check the amplify-phase operating point
op
let outp_v = v(outp)
let outn_v = v(outn)
let sump_v = v(sump)
let sumn_v = v(sumn)
let gnp_v = v(gnp)
let gnn_v = v(gnn)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "op: sum $&sump_v $&sumn_v (vbp $&vbp_v), out $&outp_v $&outn_v, gn $&gnp_v $&gnn_v (vbn $&vbn_v)"
if abs(outp_v - 0.55) > 1m | abs(outn_v - 0.55) > 1m
  echo "error: the SUM search left OUT at $&outp_v and $&outn_v V, not 0.55 V"
  let failed = 1
end
foreach dev xm1p xm2p xm1n xm2n
  let vds = abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "op: $dev vds $&vds vdsat $&vdsat"
  if vds - vdsat < sat_margin
    let sat_margin = vds - vdsat
  end
end
foreach dev xm3p xm4p xm3n xm4n
  let vds = abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "op: $dev vds $&vds vdsat $&vdsat"
  if vds - vdsat < sat_margin
    let sat_margin = vds - vdsat
  end
end
if sat_margin < 0
  echo "error: an amplifier device is out of saturation"
  let failed = 1
end
destroy all

* differential loop, probes in anti-phase
alter vprbp acmag = 1
alter vprbn acmag = 1
alter vprbn acphase = 180
ac dec 50 10 10g
let ret = v(ampp) - v(ampn)
let fwd = v(outp) - v(outn)
alter vprbp acmag = 0
alter vprbn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 50 10 10g
let ip = i(vprbp) - i(vprbn)

* common-mode loop, probes in phase
alter iinjp acmag = 0
alter iinjn acmag = 0
alter iinjn acphase = 0
alter vprbp acmag = 1
alter vprbn acmag = 1
alter vprbn acphase = 0
ac dec 50 10 10g
let ret = v(ampp) + v(ampn)
let fwd = v(outp) + v(outn)
alter vprbp acmag = 0
alter vprbn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 50 10 10g
let ip = i(vprbp) + i(vprbn)

* Middlebrook's combination of the voltage and current loop gains
let tv = -ac1.ret/ac1.fwd
let ti = -ac2.ip/(ac2.ip + 2)
let tamp = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.ret/ac3.fwd
let ti = -ac4.ip/(ac4.ip + 2)
let tcmfb = (tv*ti - 1)/(tv + ti + 2)
let lf = log10(real(frequency))
let last = length(lf) - 1

* unity-gain crossings above 10 kHz, the worst margin among them
* The low-frequency gain is read at 10 kHz. Switch leakage on SUM puts a high-pass
* corner near 150 Hz at fast_hot, and the dominant pole is above 100 kHz.
foreach loop amp cmfb
  let gain = db(t{$loop})
  let phase = cph(t{$loop})*180/pi
  let k = 0
  let ref = 0
  while lf[k] < 4
    let k = k + 1
  end
  let ref = k
  let lf_gain = gain[ref]
  let lf_phase = phase[ref]
  let crossings = 0
  let ugf = 0
  let pm = 1000
  while k < last
    if gain[k] >= 0 & gain[k+1] < 0
      let a = gain[k]/(gain[k] - gain[k+1])
      let pm_k = 180 + phase[k] + a*(phase[k+1] - phase[k])
      if crossings = 0
        let ugf = 10^(lf[k] + a*(lf[k+1] - lf[k]))
      end
      if pm_k < pm
        let pm = pm_k
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if lf_gain <= 0 | abs(lf_phase) > 30
    echo "error: $loop loop gain at 10 kHz is $&lf_gain dB at $&lf_phase deg, not a negative-feedback loop"
    let failed = 1
  end
  if crossings = 0 | gain[last] >= 0
    echo "error: $loop loop gain has no unity-gain crossing below 10 GHz"
    let failed = 1
  end
  if crossings > 1
    echo "note: $loop loop gain crosses unity $&crossings times, the worst margin is taken"
  end
  if failed = 0
    let ugf_mhz = ugf/1e6
    echo "{$loop}_pm_deg = $&pm"
    echo "{$loop}_ugf_mhz = $&ugf_mhz"
    echo "{$loop}_loop_gain_db = $&lf_gain"
  end
end
.endc

.end
