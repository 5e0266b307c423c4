* grovemix transconductor array

* unit cell
.subckt gm_cell GN GP EN OUT VCN VCP VDD VSS

* nMOS stack
* Eight 5 um fingers at 0.5 mA, so that the bias replica is one finger. Width is capped by the 3 pF RF load of 28 cells.
XMN1 SN GN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
* As wide as the input device, so that little signal current is lost in the input device's output conductance.
XMN2 OUT CN SN VSS sg13_lv_nmos w=40u l=0.13u ng=8

* pMOS stack
* Narrower than the nMOS, because it mainly balances the nMOS current and its gate loads the RF node.
XMP1 SP GP VDD VDD sg13_lv_pmos w=28u l=0.13u ng=8
* Wide for a low source-gate drop, so that the output can reach 0.78 V at slow_cold.
XMP2 OUT CP SP VDD sg13_lv_pmos w=64u l=0.13u ng=8

* split EN into ENB and ENT
* ENB passes a transmission gate and ENT an inverter, so that both follow ENI by about one gate delay.
XMI1 ENI EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XMI2 ENI EN VDD VDD sg13_lv_pmos w=6u l=0.13u
XMT1 ENI VDD ENB VSS sg13_lv_nmos w=3u l=0.13u
XMT2 ENI VSS ENB VDD sg13_lv_pmos w=6u l=0.13u
* Weaker than the gate, so that ENT lands with ENB although the CN driver is the slower one.
XMA1 ENT ENI VSS VSS sg13_lv_nmos w=1.7u l=0.13u
XMA2 ENT ENI VDD VDD sg13_lv_pmos w=3.4u l=0.13u
* hold ENB and ENT complementary
XMK1 ENT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMK2 ENT ENB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMK3 ENB ENT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMK4 ENB ENT VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* drive nMOS cascode gate between VCN and VSS
* The pull-up sees only VCN of gate drive and the cascode needs most of the swing to conduct, so it is
* strong and the pull-down weak. The ratio sets the n window equal to the p window.
XMDN1 CN ENB VCN VCN sg13_lv_pmos w=20u l=0.13u ng=4
XMDN2 CN ENB VSS VSS sg13_lv_nmos w=1.06u l=0.13u

* drive pMOS cascode gate between VCP and VDD
* Strong pull-down and weak pull-up for the same reason as the CN driver.
XMDP1 CP ENT VCP VSS sg13_lv_nmos w=7u l=0.13u ng=2
XMDP2 CP ENT VDD VDD sg13_lv_pmos w=1.7u l=0.13u ng=2

* gate charge compensation
* Each turn-on releases about 4.7 fC into GN and takes about 4.3 fC from GP, as the input devices leave
* triode. These dummies take the charge back on the same edges, so that GN and GP do not shift by the
* mean charge of the running cells and recover through the gate bias for about 100 ns. The nMOS dummy
* has an inverter of its own, so that it loads neither driver path.
XMCI1 ENC EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCI2 ENC EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMCN ENC GN ENC VSS sg13_lv_nmos w=3u l=0.13u $ sized in the whole array at typical
XMCP EN GP EN VDD sg13_lv_pmos w=5u l=0.13u $ same
.ends gm_cell

* array: two LNTAs, each a P half and an N half of 5 + 2 cells
.subckt gm_array GN GP EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 OUT_IP OUT_IN OUT_QP OUT_QN VCN VCP VDD VSS

* LNTA-I, P half
XIPA1 GN GP EN0 OUT_IP VCN VCP VDD VSS gm_cell
XIPA2 GN GP EN0 OUT_IP VCN VCP VDD VSS gm_cell
XIPA3 GN GP EN0 OUT_IP VCN VCP VDD VSS gm_cell
XIPA4 GN GP EN0 OUT_IP VCN VCP VDD VSS gm_cell
XIPA5 GN GP EN0 OUT_IP VCN VCP VDD VSS gm_cell
XIPB1 GN GP EN1 OUT_IP VCN VCP VDD VSS gm_cell
XIPB2 GN GP EN1 OUT_IP VCN VCP VDD VSS gm_cell

* LNTA-I, N half
XINA1 GN GP EN2 OUT_IN VCN VCP VDD VSS gm_cell
XINA2 GN GP EN2 OUT_IN VCN VCP VDD VSS gm_cell
XINA3 GN GP EN2 OUT_IN VCN VCP VDD VSS gm_cell
XINA4 GN GP EN2 OUT_IN VCN VCP VDD VSS gm_cell
XINA5 GN GP EN2 OUT_IN VCN VCP VDD VSS gm_cell
XINB1 GN GP EN3 OUT_IN VCN VCP VDD VSS gm_cell
XINB2 GN GP EN3 OUT_IN VCN VCP VDD VSS gm_cell

* LNTA-Q, P half
XQPA1 GN GP EN4 OUT_QP VCN VCP VDD VSS gm_cell
XQPA2 GN GP EN4 OUT_QP VCN VCP VDD VSS gm_cell
XQPA3 GN GP EN4 OUT_QP VCN VCP VDD VSS gm_cell
XQPA4 GN GP EN4 OUT_QP VCN VCP VDD VSS gm_cell
XQPA5 GN GP EN4 OUT_QP VCN VCP VDD VSS gm_cell
XQPB1 GN GP EN5 OUT_QP VCN VCP VDD VSS gm_cell
XQPB2 GN GP EN5 OUT_QP VCN VCP VDD VSS gm_cell

* LNTA-Q, N half
XQNA1 GN GP EN6 OUT_QN VCN VCP VDD VSS gm_cell
XQNA2 GN GP EN6 OUT_QN VCN VCP VDD VSS gm_cell
XQNA3 GN GP EN6 OUT_QN VCN VCP VDD VSS gm_cell
XQNA4 GN GP EN6 OUT_QN VCN VCP VDD VSS gm_cell
XQNA5 GN GP EN6 OUT_QN VCN VCP VDD VSS gm_cell
XQNB1 GN GP EN7 OUT_QN VCN VCP VDD VSS gm_cell
XQNB2 GN GP EN7 OUT_QN VCN VCP VDD VSS gm_cell
.ends gm_array
