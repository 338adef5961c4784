* fercal estimated wire loads of the sampler and of the schematic stage, for the loop bench, which rebuilds the stage from its parts
.subckt fercal_wires VSS SUMP SUMN OUTP OUTN VBP
+ TAP CSAP CFAP TAN CSAN CFAN TBP CSBP CFBP TBN CSBN CFBN
* bottom plates: 5% of 1 pF for the MIM bottom plate, which the kit's model leaves out, and 10 fF of route
CWCSAP CSAP VSS 60f
CWCFAP CFAP VSS 60f
CWCSAN CSAN VSS 60f
CWCFAN CFAN VSS 60f
CWCSBP CSBP VSS 60f
CWCFBP CFBP VSS 60f
CWCSBN CSBN VSS 60f
CWCFBN CFBN VSS 60f
* top plates: route to the top-plate and summing switches
CWTAP TAP VSS 15f
CWTAN TAN VSS 15f
CWTBP TBP VSS 15f
CWTBN TBN VSS 15f
* summing nodes
CWSUMP SUMP VSS 20f
CWSUMN SUMN VSS 20f
* outputs: route to both sets and the comparator mux, and the Ccm bottom plates
CWOUTP OUTP VSS 80f
CWOUTN OUTN VSS 80f
* VBP line across the array
CWVBP VBP VSS 50f
.ends fercal_wires
