fercal power-down: analog supply and reference current with the converter held in power-down

.param t_release=2u
.include $ROOT/benches/fercal_tb.inc

vinp_src inp_src 0 0.55
vinn_src inn_src 0 0.25

* The operating point leaves the comparators' SR latches at their metastable point, where their
* NAND gates draw 90 uA at fast_hot. Start them set, as in the wake bench.
.ic v(cmp_hi)=0 v(cmp_lo)=0

.save v(avdd) i(vavdd) i(vrefp) i(vcmo) i(vrefn) i(vthh) i(vthl)

.control
set num_threads=1
option klu
option xtrtol=7
option method=gear
tran 2n 1u 0 5n

* reference leakage counted either way
let i_analog = -i(vavdd) + abs(i(vrefp)) + abs(i(vcmo)) + abs(i(vrefn)) + abs(i(vthh)) + abs(i(vthl))
meas tran pd_current avg i_analog from=0.6u to=0.95u
let pd_current_ua = pd_current*1e6
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
