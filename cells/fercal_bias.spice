* fercal bias: constant-gm reference, amplifier replicas, cascode biases and wake boost
.subckt fercal_bias AVDD VSS en boost VBP VBN VCN VCP

* enable input
XMI1 enb en AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long PMOS, en may sit 0.36 V below AVDD when DVDD is the lower supply
XMI2 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3 en_a enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=0.5 because this PMOS is off in power-down and a short one leaks 0.2 uA at fast_hot
XMI4 en_a enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost input, or'ed with the start-up hold
XMI5 boost_m boost AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI5H boost_n HOLD boost_m AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6 boost_n boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6H boost_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost only while enabled
XMI7 nor_mid enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8 bst_a boost_n nor_mid AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI9 bst_a enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI10 bst_a boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI11 bst_b bst_a AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI12 bst_b bst_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delayed copies that turn the boost copies off
* The copies are released on bst_a and bst_b first and pulled off on bst_c and bst_d,
* two gate delays later. Turning the replica cascodes and the sinks off on the same edge
* keeps the release step on VBP under 0.3% in the release runs.
XMI13 bst_c bst_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L=0.5, off in power-down
XMI14 bst_c bst_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI15 bst_d bst_c AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI16 bst_d bst_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier
XMC0 CS enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* power-down cut, copied in MB1 so the boost copy of NG sees the same drop
XMC1A NG PG CS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1B NG PG CS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1C NG PG CS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1D NG PG CS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2A PG PG AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2B PG PG AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2C PG PG AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2D PG PG AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS unit 1/0.5, small gate area keeps PG fast
XMC3A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3B NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3C NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3D NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS unit 0.5/0.5, about 1.3 uA at typical; every mirror below is built from it
XMC4A PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4B PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4C PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4D PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5A PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5B PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5C PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5D PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC6A PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC6B PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC6C PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC6D PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC7A PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC7B PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC7C PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC7D PG NG RSRC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* K = 4 as sixteen units against the four of MC3, every unit separate. With one unit against
* four, the offset between the two sides spread the supply current from 20 to 420 uA over
* 30 mismatch samples at slow_cold, because the resistor sees only some 50 mV.
XMR RSRC en_a VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=3.4 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
* triode resistor, gate at AVDD when enabled; W sets the unit current
XCC3 PG AVDD sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
* 0.2 pF, absorbs the kick of the PGB switch at boost release

* start-up
XMS1 SU VSS AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak pull-up, 0.3 to 0.9 uA; gate on VSS so no edge couples into SU at wake
XMS20 SU NG ST VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS21 SU NG ST VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS22 SU NG ST VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS23 SU NG ST VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four units overpower MS1 at every corner once the core runs
XMS5 ST en_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 PG SU SK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick device, 23 to 32 uA, pulls PG down while the core is off
XMS4 SK en_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost hold after start-up
* HOLD is charged while the core is off and discharged by two units once it runs, so the
* boost stays on for a short while after start-up. A supply ramp with en already high then
* gets the same help as a wake from power-down.
XMH1 SUB SU AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 SUB SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH3 HOLD SUB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH4 HOLD NG HT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4B HOLD NG HT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Two units, so a wake ends its boost on the boost input. A boost that ended on the slow ramp
* of HOLD kicked VBP up by 10 mV at slow_cold, 4% of its value.
XMH5 HT en_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* 0.63 pF

* VCP
XMD VCP VCP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long and with four sink units, so XP leaves M1 about 0.1 V beyond its Vdsat at slow_cold,
* where the sinks reach triode and VCP stops near 0.09 V
XMDN0 VCP NG DT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN1 VCP NG DT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN2 VCP NG DT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDN3 VCP NG DT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDT DT en_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC1 VCP AVDD sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* 0.3 pF against switch kicks

* VCN
XMES ES enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEP0 VCN PG ES AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP1 VCN PG ES AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEB VCN VCN EZ VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
* M3 current density, so EZ copies the amplifier's YP
XMEA EZ en_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* triode, sets YP about 0.1 V beyond M4's Vdsat
XCC2 VCN VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* 0.3 pF against switch kicks

* VBP replica, slice 0 always on, slices 1-7 on boost
XMP0A PX0 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
* M1 at 1/17.7 of its width; seven sink units give 160 uA in the amplifier at typical
XMP0B VBP VCP PX0 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
* M2 at the same scale, so PX copies the amplifier's XP
XMP0N0 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N1 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N2 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N3 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N4 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N5 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0N6 VBP NG PT0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP0T PT0 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down cut, in every slice so that all slices match
XMP1A PX1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP1B VBP VCPB PX1 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP1N0 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N1 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N2 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N3 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N4 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N5 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1N6 VBP NGB PT1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1T PT1 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2A PX2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP2B VBP VCPB PX2 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP2N0 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N1 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N2 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N3 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N4 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N5 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2N6 VBP NGB PT2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2T PT2 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3A PX3 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP3B VBP VCPB PX3 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP3N0 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N1 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N2 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N3 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N4 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N5 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3N6 VBP NGB PT3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3T PT3 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4A PX4 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP4B VBP VCPB PX4 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP4N0 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N1 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N2 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N3 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N4 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N5 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4N6 VBP NGB PT4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4T PT4 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5A PX5 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP5B VBP VCPB PX5 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP5N0 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N1 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N2 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N3 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N4 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N5 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5N6 VBP NGB PT5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5T PT5 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6A PX6 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP6B VBP VCPB PX6 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP6N0 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N1 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N2 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N3 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N4 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N5 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6N6 VBP NGB PT6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6T PT6 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7A PX7 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.5 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP7B VBP VCPB PX7 AVDD sky130_fd_pr__pfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMP7N0 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N1 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N2 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N3 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N4 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N5 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7N6 VBP NGB PT7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7T PT7 en_a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBN replica, slice 0 always on, slices 1-3 on boost
XMN0S NS0 enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0P0 VBN PG NS0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0P1 VBN PG NS0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0P2 VBN PG NS0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0P3 VBN PG NS0 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B VBN VCN NY0 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
* M3 at 1/18.3 of its width, four source units, so GN asks for the same 160 uA
XMN0A NY0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
* M4 at the same scale
XMN1S NS1 enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1P0 VBN PGB NS1 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1P1 VBN PGB NS1 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1P2 VBN PGB NS1 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1P3 VBN PGB NS1 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B VBN VCNB NY1 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMN1A NY1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
XMN2S NS2 enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2P0 VBN PGB NS2 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2P1 VBN PGB NS2 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2P2 VBN PGB NS2 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2P3 VBN PGB NS2 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B VBN VCNB NY2 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMN2A NY2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
XMN3S NS3 enb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3P0 VBN PGB NS3 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3P1 VBN PGB NS3 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3P2 VBN PGB NS3 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3P3 VBN PGB NS3 AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3B VBN VCNB NY3 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XMN3A NY3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.3 ad=0.6264 as=0.6264 pd=4.9 ps=4.9

* boost copies of NG, PG, VCP and VCN
* The boost slices take their gates from copies instead of switching the real nodes.
* A switch on NG sits in the transmission-gate dead band at slow_cold (NG is 0.79 V) and
* leaves its side floating, and switching charge on NG, VCP or VCN upsets every bias.
XMB1 NBS bst_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 NGB PGB NBS AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 NGB NGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy of MC0, MC1 and MC3
XMB4 NGB bst_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB5 PG bst_a PGB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB6 PG bst_b PGB AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PG stays between 0.39 and 1.04 V, where this gate conducts at every corner
XMB7 PGB bst_c AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong enough to stop the VBN slices within 1 ns
XMB8 VCPB VCPB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB90 VCPB NGB DTB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB91 VCPB NGB DTB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB92 VCPB NGB DTB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB93 VCPB NGB DTB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB15 DTB bst_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the VCP branch
XMB10 VCPB bst_a AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB16 ESB bst_b AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB110 VCNB PGB ESB AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB111 VCNB PGB ESB AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB12 VCNB VCNB EZB VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
XMB13 EZB bst_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the VCN branch
XMB14 VCNB bst_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
XMK1 VBP en_a AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 VBN enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short, to recharge the reservoirs within 0.3 us
XMK2 VCP en_a AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 PG en_a AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 VCN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6 NG enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, their leakage at fast_hot would pull the core nodes

* reservoirs
XCP1 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCP2 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 2 pF for the top-plate sampling switches
XCN1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 2 pF, on the order of the two GN nodes it sets at wake
.ends fercal_bias
