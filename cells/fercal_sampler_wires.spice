* fercal estimated wire loads of the sampler alone, for benches that hold the extracted stage
.subckt fercal_sampler_wires VSS SUMP SUMN OUTP OUTN VBP
+ TAP CSAP CFAP TAN CSAN CFAN TBP CSBP CFBP TBN CSBN CFBN
* bottom plates: route from the array's edge to the sampler's switches
CWCSAP CSAP VSS 10f
CWCFAP CFAP VSS 10f
CWCSAN CSAN VSS 10f
CWCFAN CFAN VSS 10f
CWCSBP CSBP VSS 10f
CWCFBP CFBP VSS 10f
CWCSBN CSBN VSS 10f
CWCFBN CFBN VSS 10f
* top plates: route to the top-plate and summing switches
CWTAP TAP VSS 15f
CWTAN TAN VSS 15f
CWTBP TBP VSS 15f
CWTBN TBN VSS 15f
* summing nodes: route to the summing and reset switches
CWSUMP SUMP VSS 10f
CWSUMN SUMN VSS 10f
* outputs: route to both sets' switches, the reset and the comparator mux
CWOUTP OUTP VSS 40f
CWOUTN OUTN VSS 40f
* VBP line along the top-plate switches
CWVBP VBP VSS 50f
.ends fercal_sampler_wires
