* replica core whose replica units have six fingers against five in each output unit (12/10)
.subckt replica_core VDD VSS WE IOUT RANGE GP GN SP SN CP CN XP XN YP YN

* output devices and shift devices
XMP0 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP1 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP2 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP3 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP4 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP5 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP6 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP7 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP8 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XMP9 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=5
XSP XP SP WE VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=9
XMN0 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN1 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN2 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN3 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN4 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN5 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN6 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN7 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN8 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XMN9 XN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=5
XSN XN SN WE VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=8

* p replica, unit 0 is the centre unit
XRP0 YP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP0 KP0 CP YP VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP0 IOUT VSS KP0 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP0 VSS VDD KP0 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP1 DP1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP1 KP1 CP DP1 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP1 IOUT RANGE KP1 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP1 VSS RANGEB KP1 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP2 DP2 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP2 KP2 CP DP2 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP2 IOUT RANGE KP2 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP2 VSS RANGEB KP2 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP3 DP3 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP3 KP3 CP DP3 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP3 IOUT RANGE KP3 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP3 VSS RANGEB KP3 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP4 DP4 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP4 KP4 CP DP4 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP4 IOUT RANGE KP4 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP4 VSS RANGEB KP4 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP5 DP5 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP5 KP5 CP DP5 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP5 IOUT RANGE KP5 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP5 VSS RANGEB KP5 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP6 DP6 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP6 KP6 CP DP6 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP6 IOUT RANGE KP6 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP6 VSS RANGEB KP6 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP7 DP7 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP7 KP7 CP DP7 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP7 IOUT RANGE KP7 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP7 VSS RANGEB KP7 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP8 DP8 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP8 KP8 CP DP8 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP8 IOUT RANGE KP8 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP8 VSS RANGEB KP8 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XRP9 DP9 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=2 m=6
XCP9 KP9 CP DP9 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XTP9 IOUT RANGE KP9 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1
XDP9 VSS RANGEB KP9 VDD sky130_fd_pr__pfet_01v8_lvt W=5.6 L=0.5 m=1

* n replica, unit 0 is the centre unit
XRN0 YN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN0 KN0 CN YN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN0 IOUT VDD KN0 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN0 VDD VSS KN0 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN1 DN1 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN1 KN1 CN DN1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN1 IOUT RANGEB KN1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN1 VDD RANGE KN1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN2 DN2 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN2 KN2 CN DN2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN2 IOUT RANGEB KN2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN2 VDD RANGE KN2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN3 DN3 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN3 KN3 CN DN3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN3 IOUT RANGEB KN3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN3 VDD RANGE KN3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN4 DN4 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN4 KN4 CN DN4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN4 IOUT RANGEB KN4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN4 VDD RANGE KN4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN5 DN5 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN5 KN5 CN DN5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN5 IOUT RANGEB KN5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN5 VDD RANGE KN5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN6 DN6 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN6 KN6 CN DN6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN6 IOUT RANGEB KN6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN6 VDD RANGE KN6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN7 DN7 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN7 KN7 CN DN7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN7 IOUT RANGEB KN7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN7 VDD RANGE KN7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN8 DN8 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN8 KN8 CN DN8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN8 IOUT RANGEB KN8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN8 VDD RANGE KN8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XRN9 DN9 GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=6
XCN9 KN9 CN DN9 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XTN9 IOUT RANGEB KN9 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XDN9 VDD RANGE KN9 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1

* range inverter
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 m=1
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 m=1
.ends
