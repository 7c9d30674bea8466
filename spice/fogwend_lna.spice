* Fogwend amplifier: match, balun, both stages with their coils, bias cells and DACs

.include $ROOT/spice/coils.spice
.include $ROOT/spice/buses.spice

.subckt fogwend_lna RFIN RFOUTP RFOUTN VDD VDDH VSS PBIAS
+ D1N0 D1N1 D1N2 D1N3 D1N4 H1N D2N0 D2N1 D2N2 D2N3 D2N4 H2N RT1 RT2 STBY STBYB

* input match and balun
* Capacitance on both windings shares the balun's magnetizing current, which keeps its Q-12 loss near
* the floor. The base impedance moves with the neutralization balance, which the mixed crossings
* pull apart (fast HBTs with slow capacitors against slow HBTs with fast capacitors). The sizes
* below were retuned with the 2.0 um neutralization for both crossings at -8.5 dB or better and
* the least NF at slow_hot.
* 60.5 fF at the primary sets the source resistance at the bases
XCIN RFIN VSS cap_cmim w=6.3e-6 l=6.3e-6 m=1
XBALUN RFIN S1P BCT1 S1N VSS fw_balun lp=30p ls=30p k=0.81 q=12 cp=3f
* 39 fF across the secondary keeps it tuned with the base coils
XCSEC S1P S1N cap_cmim w=5.05e-6 l=5.05e-6 m=1
* 48 pH base coils: with the 13 fF the Metal2 base buses add, longer coils move the source past the
* noise optimum and the slow-HBT crossing off the band's low edge
XLBP S1P B1P VSS fw_coil l=48p q=15 cp=2f
XLBN S1N B1N VSS fw_coil l=48p q=15 cp=2f

* Stage buses, from each coil terminal to the stage's pin and on to its devices (fogwend/buses.py).
* L is the current-weighted partial inductance of straight bars (Grover, Inductance Calculations:
* parallel filaments, and a bar of rectangular section by its geometric mean distance), less the
* mutual inductance with the other side's bus. R takes 88 mohm/sq and 9 ohm a via cut (SG13G2
* process specification, sections 2.13 and 2.14). Every bus is fed on the row's axis, and each
* side's four devices sit 2.9 and 20.3 um out on one half and 8.7 and 14.5 um out on the other,
* each reached by a 1.6 um strap.
* base buses: 1.6 um Metal2 at 4.3 um (P) and 7.6 um (N) below the row, one via level. Each strap
* carries Metal2 over its Metal1 with 24 (P) or 18 (N) Via1 cuts, and the N straps cross under
* the BP bus on Metal1 alone.
XBUSB1P B1P B1PS VSS fw_bus l=1.58p r=0.366
XBUSB1N B1N B1NS VSS fw_bus l=2.26p r=0.460

* input stage
XSTAGE1 B1PS B1NS C1PS C1NS E1PS E1NS T1S BCT1 VB1 VSS lna_stage1
* emitter buses: 0.8 um Metal3 and Metal4 at 1.7 um either side of the row's axis, Metal3 straps
* and 9 via cuts per device
XBUSE1P E1P E1PS VSS fw_bus l=1.56p r=0.513
XBUSE1N E1N E1NS VSS fw_bus l=1.56p r=0.513
* 2.9 pH of emitter line to the tail, beside the 1.56 pH emitter bus, for S11 at the fast corners
XLE1P E1P E1CT VSS fw_coil l=2.9p q=15 cp=0.5f
XLE1N E1N E1CT VSS fw_coil l=2.9p q=15 cp=0.5f
* 25 pH tail choke, common mode only: the tail's 10 fF behind the emitter coils gave a negative
* common-mode conductance at the bases near 150 GHz
XLT1 E1CT T1 VSS fw_coil l=25p q=15 cp=0.5f
* tail strap: 1.1 um Metal2 and Metal3 over the 16 tail units (2.48 um apart in four blocks of
* 10.56 um), fed in the middle, common mode only, so no opposite bus
XBUST1 T1 T1S VSS fw_bus l=1.51p r=0.141

* interstage transformer, primary fed from VDD
* 143 pH against the stage-1 collector, 102 pH against the cascode input. A lower pair centres the
* gain on 83.5 GHz but costs about 0.05 dB of NF at slow_hot, where NF has the least margin.
XINTER C1P VDD C1N B2P BCT2 B2N VSS fw_xfmr lp=143p ls=102p k=0.8 q=15 cp=4f cps=4f
* collector buses: 0.8 um Metal3 at 4.7 um (P) and 6.9 um (N) above the row, Metal1 straps and 8
* cuts at each of two via levels per device
XBUSC1P C1P C1PS VSS fw_bus l=1.89p r=1.10
XBUSC1N C1N C1NS VSS fw_bus l=2.33p r=1.14
* base buses of the cascode: 0.8 um Metal3 at 4.3 um (P) and 6.5 um (N) below the row, Metal1
* straps and 8 cuts at each of two via levels per device
XBUSB2P B2P B2PS VSS fw_bus l=1.85p r=1.10
XBUSB2N B2N B2NS VSS fw_bus l=2.27p r=1.13

* cascode stage
XSTAGE2 B2PS B2NS C2PS C2NS E2PS E2NS T2S BCT2 VB2 VCAS VCASC VSS lna_stage2
* VCAS strap, common mode only. The bias comes in on the VCAS bus, which joins the eight
* common-base bases on 1.96 um Metal1 straps with 8 cuts at each of two via levels. The bus is
* 0.8 um Metal2 and Metal3, 3.1 um below the common-base row, and runs out to a pad 22.9 um from
* the axis on each side. The pads run 9.9 um along the capacitors' edges with 63 cuts at Via3 and
* at Via4 and 22 TopVia1 cuts, and 10.5 um of TopMetal1 reach each plate (VCASC) over 1.85 um. Each
* end carries half the current. L and R come from fogwend/buses.py by the same Grover estimate as
* the stage buses, both halves at once, with the current spreading along the pads solved as a
* ladder.
XBUSVCAS VCAS VCASC VSS fw_bus l=2.52p r=0.721
* emitter buses and tail strap of the cascode, drawn as in the input stage
XBUSE2P E2P E2PS VSS fw_bus l=1.56p r=0.513
XBUSE2N E2N E2NS VSS fw_bus l=1.56p r=0.513
XBUST2 T2 T2S VSS fw_bus l=1.51p r=0.141
* 14.1 pH degeneration moves the cascode's noise match and input toward the interstage optimum
XLE2P E2P T2 VSS fw_coil l=14.1p q=15 cp=1f
XLE2N E2N T2 VSS fw_coil l=14.1p q=15 cp=1f

* output transformer, primary fed from VDDH, secondary center tap grounded
* 290 pH to 65 pH brings the cascode collectors down to the 100 ohm load; the 1 kohm across the
* collectors sets the tank's Q, so S22 holds over the band and the corners. 260 pH left S22 at
* -6.7 dB at fast_cold with the compact core's collector capacitance.
XOUT C2P VDDH C2N RFOUTP VSS RFOUTN VSS fw_xfmr lp=290p ls=65p k=0.8 q=15 cp=4f cps=4f
* collector buses of the cascode: 0.8 um Metal3 at 4.7 um (P) and 6.9 um (N) above the
* common-base row, Metal1 straps and 8 cuts at each of two via levels per device
XBUSC2P C2P C2PS VSS fw_bus l=1.89p r=1.10
XBUSC2N C2N C2NS VSS fw_bus l=2.33p r=1.14
XRSHUNT C2P C2N VSS rppd w=2e-6 l=7.6e-6 m=1 b=0

* bias: DACs, replicas, cascode base
XDAC1 VDD VSS PBIAS D1N0 D1N1 D1N2 D1N3 D1N4 H1N IDAC1 STBY STBYB idac5
XDAC2 VDD VSS PBIAS D2N0 D2N1 D2N2 D2N3 D2N4 H2N IDAC2 STBY STBYB idac5
XREP1 VDDH VSS IDAC1 VB1 RT1 STBY SHB bias_replica
XREP2 VDDH VSS IDAC2 VB2 RT2 STBY SHB bias_replica
XCAS VDDH VSS VCAS VB2 STBY SH cascode_bias

* standby
* STBY and STBYB are VDD logic. The DAC bits are already off in standby (the macro gates them).
XSHIFT VDDH VSS STBY STBYB SH SHB stby_shift

.ends fogwend_lna
