comp_offset: fercal_comp thresholds of the hi and lo instances at both common modes

.param vthh=0.5875 vthl=0.5125

* supplies, one for each comparator
Vavdd avdd 0 {vdd}
Vavddlo avddlo 0 {vdd}

* Clock from the logic, high evaluates. The 12 MHz halves are shortened to a 3 ns preset
* evaluation and 6 to 7 ns phases after it. Thresholds found after such a reset match those
* after a 41.7 ns one, and a decision at 1 mV overdrive takes at most 2.1 ns (slow_cold).
Vclk clks 0 PWL(0 0 0.1n 0 0.6n {dvdd} 3n {dvdd} 3.5n 0 10n 0 10.5n {dvdd}
+ 16n {dvdd} 16.5n 0 22n 0 22.5n {dvdd})
Rclk clks clk 50

* signal pairs, one for each comparator
* The preset sources are zero in the threshold search and are set by the delay test.
Vinp inps presetp DC 0.5875
Vinn inns presetn DC 0.5125
Vpresetp presetp 0 PWL(0 0 5n 0 5.5n 0 18n 0 18.5n 0)
Vpresetn presetn 0 PWL(0 0 5n 0 5.5n 0 18n 0 18.5n 0)
Rinp inps inp 50
Rinn inns inn 50
Vlop lops 0 DC 0.5125
Vlon lons 0 DC 0.5875
Rlop lops lop 50
Rlon lons lon 50

* threshold taps, swapped for lo
Vthh thhs 0 {vthh}
Vthl thls 0 {vthl}
Rthhhi thhs thhhi 25
Rthlhi thls thlhi 25
Rthhlo thhs thhlo 25
Rthllo thls thllo 25

Xdut avdd 0 inp inn thhhi thlhi clk outp outn fercal_comp
Xlo avddlo 0 lop lon thllo thhlo clk lo_outp lo_outn fercal_comp

* sequencer inputs
Cloadp outp 0 5f
Cloadn outn 0 5f
Clop lo_outp 0 5f
Clon lo_outn 0 5f

.save v(avdd) v(clk) v(outp) v(outn) i(vavdd)
.save v(xdut.p) v(xdut.q) v(xlo.p) v(xlo.q)

.control
set num_threads=1

* Every transient runs with 10 ps steps. With 50 ps the threshold came out 1.3 mV high at
* fast_hot and the delay test at 1 mV overdrive failed, and at the input common mode 20 ps still
* left it 0.8 mV high.
let tmax = 10p
let tdecide = 2.6n
let tfull = 28n
let tper = 83.333n

* Vectors made after a transient belong to its plot and go with destroy, so every vector that
* outlives a transient is made here first.
let commons = vector(2)
let commons[0] = 0.55
let commons[1] = 0.40
let centres = vector(2)
let centres[0] = 0.05
let centres[1] = -0.05
let found = vector(4)
let lower = vector(2)
let upper = vector(2)
let probes = vector(2)
let middle = vector(2)
let decisions = vector(2)
let seen_high = vector(2)
let seen_low = vector(2)
let alive = 1
let failed = 0

* Threshold search, hi in index 0 and lo in 1, bisected at once over 300 mV. Each probe starts
* from the reset operating point, which gives the same threshold as a probe after an evaluation
* and a 12 MHz reset. The decision is the sign of the latch 2.5 ns after the clock edge. At
* slow_cold that sign is clear from 10 uV overdrive up, and a latch still balanced then is within
* microvolts of its threshold.
let icm = 0
while icm < 2
  let cm = commons[icm]
  let lower = centres - 0.15
  let upper = centres + 0.15
  let seen_high = vector(2)*0
  let seen_low = vector(2)*0
  let step = 0
  while step < 10
    let probes = (lower + upper)/2
    let probe_hi = probes[0]
    let probe_lo = probes[1]
    let levelp = cm + probe_hi/2
    let leveln = cm - probe_hi/2
    alter vinp dc = $&levelp
    alter vinn dc = $&leveln
    let levelp = cm + probe_lo/2
    let leveln = cm - probe_lo/2
    alter vlop dc = $&levelp
    alter vlon dc = $&leveln
    tran $&tmax $&tdecide
    let last = length(time) - 1
    let evaluated = 0.5*v(avdd)[last]
    let decisions[0] = v(xdut.p)[last] gt v(xdut.q)[last]
    let decisions[1] = v(xlo.p)[last] gt v(xlo.q)[last]
    let sums = vector(2)
    let sums[0] = v(xdut.p)[last] + v(xdut.q)[last]
    let sums[1] = v(xlo.p)[last] + v(xlo.q)[last]
    let alive = vecmin(sums) gt evaluated
    destroy all

    if alive = 0
      echo "error: a latch did not evaluate at $&probe_hi V (hi), $&probe_lo V (lo), common mode $&cm V"
      let failed = 1
      break
    end
    let seen_high = seen_high + decisions
    let seen_low = seen_low + 1 - decisions
    let upper = decisions*probes + (1 - decisions)*upper
    let lower = decisions*lower + (1 - decisions)*probes
    let step = step + 1
  end
  if failed = 1
    break
  end

  * a threshold outside the window leaves one kind of decision unseen
  if vecmin(seen_high) = 0
    echo "error: a threshold lies above the search window, common mode $&cm V"
    let failed = 1
    break
  end
  if vecmin(seen_low) = 0
    echo "error: a threshold lies below the search window, common mode $&cm V"
    let failed = 1
    break
  end
  let middle = (lower + upper)/2
  let found[icm] = middle[0]
  let found[icm + 2] = middle[1]
  let icm = icm + 1
end

* Decision time and supply current of hi at 1 mV overdrive, both directions, in one transient.
* The first evaluation is 150 mV low and leaves outn set, the second is 1 mV above the threshold
* and sets outp, the third is 1 mV below it and sets outn again. The comparator draws only leakage
* once decided and in reset, so the supply current of a 12 MHz clock is the charge of the 12 ns
* clock plus the leakage of the longer halves.
let delays = vector(2)
let edges = vector(2)
let edges[0] = 10n
let edges[1] = 22n
let charge_clock = 0
if failed = 0
  let probe = found[0] + 1m
  let levelp = 0.55 + probe/2
  let leveln = 0.55 - probe/2
  alter vinp dc = $&levelp
  alter vinn dc = $&leveln
  alter @vpresetp[pwl] = [ 0 -0.15 5n -0.15 5.5n 0 18n 0 18.5n -1m ]
  alter @vpresetn[pwl] = [ 0 0.15 5n 0.15 5.5n 0 18n 0 18.5n 1m ]
  tran $&tmax $&tfull
  let last = length(time) - 1
  let clkhalf = 0.5*vecmax(v(clk))
  let outhalf = 0.5*v(avdd)[last]
  let idir = 0
  while idir < 2
    let window = (time gt edges[idir] - 1n) & (time lt edges[idir] + 5.5n)
    let tclk = vecmin(time + 1 - window*(v(clk) gt clkhalf))
    if idir = 0
      let tout = vecmin(time + 1 - window*(v(outp) gt outhalf))
    else
      let tout = vecmin(time + 1 - window*(v(outn) gt outhalf))
    end
    let delays[idir] = tout - tclk
    let idir = idir + 1
  end
  let charge = integ(i(vavdd)*(time ge edges[0])*(time lt edges[1]))
  let low = (time ge edges[1] - 1n) & (time lt edges[1])
  let high = time ge tfull - 1n
  let leakage = -mean(i(vavdd)*low)/mean(low) - mean(i(vavdd)*high)/mean(high)
  let charge_clock = -charge[last] + leakage*(tper/2 - 6n)
  destroy all
  if (vecmax(delays) > 5n) | (vecmin(delays) < 0)
    echo "error: no flip within 5 ns at 1 mV overdrive"
    let failed = 1
  end
end

* First-cycle margin: the first residue stays inside +-0.30 V while the hi threshold at the input
* common mode lies between 0 and 300 mV and the lo threshold between -300 and 0 mV.
if failed = 0
  let threshold = 1000*found[0]
  let threshold_vin = 1000*found[1]
  let lo_threshold = 1000*found[2]
  let lo_threshold_vin = 1000*found[3]
  let offset = threshold - 75
  let lo_offset = lo_threshold + 75
  let first = vector(2)
  let first[0] = threshold_vin
  let first[1] = -lo_threshold_vin
  let first_inner = vecmin(first)
  let first_outer = vecmax(first)
  let first_margin = first_inner
  if 300 - first_outer < first_margin
    let first_margin = 300 - first_outer
  end
  let decision_ns = 1e9*vecmax(delays)
  let supply_ua = 1e6*charge_clock/tper
  echo "offset_mv = $&offset"
  echo "lo_offset_mv = $&lo_offset"
  echo "threshold_mv = $&threshold"
  echo "threshold_vin_mv = $&threshold_vin"
  echo "lo_threshold_mv = $&lo_threshold"
  echo "lo_threshold_vin_mv = $&lo_threshold_vin"
  echo "first_inner_mv = $&first_inner"
  echo "first_outer_mv = $&first_outer"
  echo "first_margin_mv = $&first_margin"
  echo "decision_ns = $&decision_ns"
  echo "supply_ua = $&supply_ua"
end
.endc

.end
