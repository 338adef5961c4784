fercal convert: staircase, sine samples and edge inputs through the whole circuit at one corner

.param t_release=200n
.include $ROOT/benches/fercal_tb.inc

* staircase, sine samples, and inputs near the ends, near zero and beyond full scale
.include $ROOT/benches/convert_stimulus.inc

.save v(avdd) v(xdut.outp) v(xdut.outn) i(vavdd) i(vrefp) i(vcmo) i(vrefn) i(vthh) i(vthl)
+ v(refp_src) v(cmo_src) v(refn_src) v(thh_src) v(thl_src) v(vinp) v(vinn)

.control
set num_threads=1
option klu
* XSPICE drops trtol to 1 for the sequencer's bridges, which quadruples the run time;
* the analog truncation error is held at the usual 7 instead
option xtrtol=7
* Trapezoidal steps of 1 to 2 ns ring on the latched comparators when the sampler releases
* their inputs, and one such step flipped a latched decision. Gear integration does not ring.
option method=gear
tran 2n 30.7u 0 5n

* analog power over the staircase and sine, 24 whole conversions
let t_first = 583.33e-9
let t_last = t_first + 24e-6
let p_avdd = -v(avdd)*i(vavdd)
let p_refs = -(v(refp_src)*i(vrefp) + v(cmo_src)*i(vcmo) + v(refn_src)*i(vrefn) + v(thh_src)*i(vthh) + v(thl_src)*i(vthl))
meas tran e_avdd integ p_avdd from=$&t_first to=$&t_last
meas tran e_refs integ p_refs from=$&t_first to=$&t_last
let analog_power_mw = (e_avdd + e_refs)/24e-6*1e3
echo "analog_power_mw = $&analog_power_mw"

* residue common mode for the post-processing
linearize v(xdut.outp) v(xdut.outn)
wrdata common_mode.txt v(xdut.outp) v(xdut.outn)
.endc
.end
