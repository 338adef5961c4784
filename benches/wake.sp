fercal wake: power-down current, then the first good conversion after release

.param t_release=1u
.include $ROOT/benches/fercal_tb.inc

* Steady input at x = 0.5, and at -0.5 in a row of its own. Its residue sits midway between the
* thresholds for the first cycles at any stage gain from 1.85 to 2, so decisions of a settled
* converter do not flip from one conversion to the next. At x = 0.3 cycle 3 landed 3 mV from a
* threshold at slow_cold, and the nominal-weight codes of settled conversions then differed by
* more than 2 LSB.
.param wake_input=0.5
vinp_src inp_src 0 {0.40 + 0.30*wake_input}
vinn_src inn_src 0 {0.40 - 0.30*wake_input}

* The operating point leaves the comparators' SR latches at their metastable point, where their
* NAND gates draw 90 uA at fast_hot, and Gear integration never moves them off it. Start them set.
.ic v(cmp_hi)=0 v(cmp_lo)=0

.save v(xdut.vbp) v(xdut.vbn) v(avdd) i(vavdd) i(vrefp) i(vcmo) i(vrefn) i(vthh) i(vthl)

.control
set num_threads=1
option klu
* XSPICE drops trtol to 1 for the sequencer's bridges, which quadruples the run time;
* the analog truncation error is held at the usual 7 instead
option xtrtol=7
* Trapezoidal steps of 1 to 2 ns ring on the latched comparators when the sampler releases
* their inputs, and one such step flipped a latched decision. Gear integration does not ring.
option method=gear
tran 2n 4.5u 0 5n

* power-down current from the transient, reference leakage counted either way
let i_analog = -i(vavdd) + abs(i(vrefp)) + abs(i(vcmo)) + abs(i(vrefn)) + abs(i(vthh)) + abs(i(vthl))
meas tran pd_current avg i_analog from=0.6u to=0.95u
let pd_current_ua = pd_current*1e6
echo "pd_current_ua = $&pd_current_ua"

* release time and bias lines for the post-processing
echo "release_ns = 1000.0" > wake.txt
linearize v(xdut.vbp) v(xdut.vbn)
wrdata bias.txt v(xdut.vbp) v(xdut.vbn)
.endc
.end
