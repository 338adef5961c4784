* fercal common-mode feedback: output capacitors crossed onto both NMOS gates
.include fercal_tg.spice
.include fercal_drive.spice
.subckt fercal_cmfb AVDD VSS OUTP OUTN GNP GNN VBN init
* Ccm 0.3 pF each; differential charge cancels on each gate, common mode does not
* 2 Ccm against Cc and the gate put half of the output common mode on each gate
XCPP GNP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCPN GNP OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNP GNN OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNN GNN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate refresh at wake and in every clock 0, with the amplifier in reset
XDI init EI BI AVDD VSS fercal_drive
* GN sits near 0.76 V at slow_cold where the NMOS alone conducts, so it is wide
XSP GNP VBN EI BI AVDD VSS fercal_tg w=4
XSN GNN VBN EI BI AVDD VSS fercal_tg w=4
.ends fercal_cmfb
