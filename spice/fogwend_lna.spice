* Fogwend amplifier: match, balun, both stages with their coils, bias cells and DACs

.include $ROOT/spice/coils.spice

.subckt fogwend_lna RFIN RFOUTP RFOUTN VDD VDDH VSS PBIAS
+ D1N0 D1N1 D1N2 D1N3 D1N4 H1N D2N0 D2N1 D2N2 D2N3 D2N4 H2N RT1 RT2

* input match and balun
* Capacitance on both windings shares the balun's magnetizing current, which keeps its Q-12 loss near
* the floor. The base impedance moves with the neutralization balance, at 86 GHz from about 22-87j ohm
* (fast HBTs, slow capacitors) to 34-65j ohm (slow HBTs, fast capacitors). The sizes below hold S11 at
* both of those crossings and leave the noise match where it was.
* 72 fF at the primary sets the source resistance at the bases
XCIN RFIN VSS cap_cmim w=6.87e-6 l=6.87e-6 m=1
XBALUN RFIN S1P BCT1 S1N VSS fw_balun lp=30p ls=30p k=0.81 q=12 cp=3f
* 42 fF across the secondary keeps it tuned with the longer base coils
XCSEC S1P S1N cap_cmim w=5.25e-6 l=5.25e-6 m=1
* 61.5 pH base coils raise the source reactance toward the noise optimum and the over-neutralized input
XLBP S1P B1P VSS fw_coil l=61.5p q=15 cp=2f
XLBN S1N B1N VSS fw_coil l=61.5p q=15 cp=2f

* input stage
XSTAGE1 B1P B1N C1P C1N E1P E1N T1 BCT1 VB1 VSS lna_stage1
* 2.4 pH of emitter line, the least that routing to the tail allows
XLE1P E1P E1CT VSS fw_coil l=2.4p q=15 cp=0.5f
XLE1N E1N E1CT VSS fw_coil l=2.4p q=15 cp=0.5f
* 25 pH tail choke, common mode only: the tail's 10 fF behind the emitter coils gave a negative
* common-mode conductance at the bases near 150 GHz
XLT1 E1CT T1 VSS fw_coil l=25p q=15 cp=0.5f

* interstage transformer, primary fed from VDD
* 140 pH against the stage-1 collector, 100 pH against the cascode input, tuned on the extracted
* core, whose track capacitance pulled the peak from 91 GHz to 70 GHz with the first values
XINTER C1P VDD C1N B2P BCT2 B2N VSS fw_xfmr lp=140p ls=100p k=0.8 q=15 cp=4f cps=4f

* cascode stage
XSTAGE2 B2P B2N C2P C2N E2P E2N T2 BCT2 VB2 VCAS VSS lna_stage2
* 14.1 pH degeneration moves the cascode's noise match and input toward the interstage optimum
XLE2P E2P T2 VSS fw_coil l=14.1p q=15 cp=1f
XLE2N E2N T2 VSS fw_coil l=14.1p q=15 cp=1f

* output transformer, primary fed from VDDH, secondary center tap grounded
* 260 pH to 65 pH brings the cascode collectors down to the 100 ohm load; the 1 kohm across the
* collectors sets the tank's Q, so S22 holds over the band and the corners
XOUT C2P VDDH C2N RFOUTP VSS RFOUTN VSS fw_xfmr lp=260p ls=65p k=0.8 q=15 cp=4f cps=4f
XRSHUNT C2P C2N VSS rppd w=2e-6 l=7.6e-6 m=1 b=0

* bias: DACs, replicas, cascode base
XDAC1 VDD VSS PBIAS D1N0 D1N1 D1N2 D1N3 D1N4 H1N IDAC1 idac5
XDAC2 VDD VSS PBIAS D2N0 D2N1 D2N2 D2N3 D2N4 H2N IDAC2 idac5
XREP1 VDDH VSS IDAC1 VB1 RT1 bias_replica
XREP2 VDDH VSS IDAC2 VB2 RT2 bias_replica
XCAS VDDH VSS VCAS VB2 cascode_bias

.ends fogwend_lna
