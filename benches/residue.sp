fercal residue: the stage's residue transfer in every cycle of a 16-level staircase

.param t_release=200n
.include $ROOT/benches/fercal_tb.inc

* staircase written into the run folder by fercal.residue_bench
.include residue_stimulus.inc

.save v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
option klu
* XSPICE drops trtol to 1 for the sequencer's bridges, which quadruples the run time;
* the analog truncation error is held at the usual 7 instead
option xtrtol=7
* Trapezoidal steps of 1 to 2 ns ring on the latched comparators when the sampler releases
* their inputs, and one such step flipped a latched decision. Gear integration does not ring.
option method=gear
tran 2n 16.7u 0 5n
linearize v(xdut.outp) v(xdut.outn)
wrdata residue.txt v(xdut.outp) v(xdut.outn)
.endc
.end
