* fercal analog top: sampler, stage, comparators and bias
.include fercal_sampler_wires.spice
.subckt fercal_analog AVDD VSS VINP VINN VREFP VCMO VREFN VTHH VTHL
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out cmp_clk init boost en cmp_hi cmp_lo
XSAMP AVDD VSS VINP VINN VREFP VCMO VREFN VBP SUMP SUMN OUTP OUTN CMPP CMPN
+ TAP CSAP CFAP TAN CSAN CFAN TBP CSBP CFBP TBN CSBN CFBN
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out fercal_sampler
XSTAGE AVDD VSS SUMP SUMN OUTP OUTN
+ TAP CSAP CFAP TAN CSAN CFAN TBP CSBP CFBP TBN CSBN CFBN
+ VBN VCN VCP init en fercal_stage
XWIRE VSS SUMP SUMN OUTP OUTN VBP
+ TAP CSAP CFAP TAN CSAN CFAN TBP CSBP CFBP TBN CSBN CFBN fercal_sampler_wires
XCHI AVDD VSS CMPP CMPN VTHH VTHL cmp_clk cmp_hi HIB fercal_comp
XCLO AVDD VSS CMPP CMPN VTHL VTHH cmp_clk cmp_lo LOB fercal_comp
XBIAS AVDD VSS en boost VBP VBN VCN VCP fercal_bias
.ends fercal_analog
