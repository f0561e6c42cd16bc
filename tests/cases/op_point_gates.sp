* Behavioural gates for the operating point study's decks

* Stand-in npn13G2 with a VBIC model that depends on nx, so that ngspice makes one model for each
* instance, as with the kit. The gates bias it off, so that it carries no current.
.subckt npn13g2 c b e bn nx=1
Qnpn13g2 c b e npn13g2_nx_vbic
.model npn13g2_nx_vbic npn level=9 is={1e-30 * nx} qco=1e-18
.ends

* Gate whose net current into Y falls through zero at 0.1 and at 0.9 V, less 10 uA for each volt
* that VGGD drops below 1.6 V, with 1 uA of load current into Y. In a transient Y follows VS while
* A is low and VSS while A is high, and the base nodes follow Y.
.subckt acs_mobile_inv_1 A Y VGGD VGGL VS VDD VSS
VTRAN TRAN VSS DC 0 PWL(0 0 1p 1)
BLOAD VGGL Y I = 1u
BDRIVER Y VSS I = 1u - (1 - V(TRAN, VSS)) * (1u * pwl(V(Y, VSS), -10, 10, 0, 1, 0.1, 0, 0.2, -1, 0.5, -1,
+ 0.8, 1, 0.9, 0, 1.0, -1, 10, -10) - 10u * (1.6 - V(VGGD, VSS)))
BY VSS Y I = V(TRAN, VSS) * 1m * (V(VS, VSS) * (V(A, VSS) < 0.5) - V(Y, VSS))
BBL bl VSS V = 0.6 + 0.5 * V(Y, VSS)
BBD bd VSS V = 0.3 - 0.2 * V(Y, VSS)
XQ1L VS bl Y VSS npn13g2 nx=2
XQ1D Y bd VSS VSS npn13g2 nx=1
.ends
