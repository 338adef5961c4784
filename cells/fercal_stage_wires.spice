* fercal estimated wire loads inside the residue stage, wherever its schematic is simulated
.subckt fercal_stage_wires VSS SUMP SUMN OUTP OUTN
+ CSAP CFAP CSAN CFAN CSBP CFBP CSBN CFBN
* bottom plates: 5% of 1 pF for the MIM bottom plate, which the kit's model leaves out
CWCSAP CSAP VSS 50f
CWCFAP CFAP VSS 50f
CWCSAN CSAN VSS 50f
CWCFAN CFAN VSS 50f
CWCSBP CSBP VSS 50f
CWCFBP CFBP VSS 50f
CWCSBN CSBN VSS 50f
CWCFBN CFBN VSS 50f
* summing nodes and outputs: the array's wiring and the Ccm bottom plates
CWSUMP SUMP VSS 10f
CWSUMN SUMN VSS 10f
CWOUTP OUTP VSS 40f
CWOUTN OUTN VSS 40f
.ends fercal_stage_wires
