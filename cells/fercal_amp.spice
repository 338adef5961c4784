* fercal residue amplifier: pseudo-differential cascode inverter
.subckt fercal_amp AVDD VSS SUMP SUMN OUTP OUTN GNP GNN VCN VCP

* positive half
XM1P XP SUMP AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* summing-node device, 160 uA at VBP, long L for matching with the bias replica
XM2P OUTP VCP XP AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode, wide and short to keep its Vdsat small at slow_cold
XM3P OUTP VCN YP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode, lets the output reach 0.40 V
XM4P YP GNP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* moderate inversion for gm near 2 mS, carries the common-mode feedback
XCCP SUMP GNP sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* Cc 0.5 pF puts 40% of the summing-node signal on GN, so the NMOS adds its gm

* negative half
XM1N XN SUMN AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N OUTN VCP XN AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3N OUTN VCN YN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4N YN GNN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCN SUMN GNN sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends fercal_amp
