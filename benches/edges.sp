fercal edges: inputs near both ends, near zero and 5% beyond full scale through the whole circuit

.param t_release=200n
.include $ROOT/benches/fercal_tb.inc

* even staircase levels for training, then the edge inputs
.include $ROOT/benches/edges_stimulus.inc

.save v(xdut.outp) v(xdut.outn) v(xdut.cmpp) v(xdut.cmpn) v(vinp) v(vinn)

.control
set num_threads=1
option klu
* same integration as the convert bench (see there)
option xtrtol=7
option method=gear
tran 2n 14.7u 0 5n

* residues and comparator inputs for the post-processing
linearize v(xdut.outp) v(xdut.outn) v(xdut.cmpp) v(xdut.cmpn)
wrdata residues.txt v(xdut.outp) v(xdut.outn) v(xdut.cmpp) v(xdut.cmpn)
.endc
.end
