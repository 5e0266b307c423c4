* Quadrature LO generator

.subckt lo_gen CKP CKN LO0 LO90 LO180 LO270 VDD VSS

* buffer the clock inputs
XCKP1 CKP ckp_1 VDD VSS lo_gen_inv wn=3u wp=6u $ small for the 50 ohm clock line, also clocks the keepers
XCKP2 ckp_1 ck VDD VSS lo_gen_inv wn=6u wp=12u $ drives 16 um of data inverter clock gates
XCKN1 CKN ckn_1 VDD VSS lo_gen_inv wn=3u wp=6u $ copy of XCKP1
XCKN2 ckn_1 ckb VDD VSS lo_gen_inv wn=6u wp=12u $ copy of XCKP2

* master latch, transparent while ck is high
* The keepers must pull two equal outputs from either rail to the trip point early in the hold phase
* and split them there. With weaker keepers a state in which both latches hold equal outputs goes
* round the ring unchanged, and the divider never starts after power-up. Keepers this strong would
* fight the data inverters at every edge and add quadrature error, so they take their clock one stage
* early (ckp_1 is an early ckb, ckn_1 an early ck) and are off before the data inverters drive.
XMD1 slave_q master_q ck ckb VDD VSS lo_gen_cinv wn=2u wp=6u $ settles in a half clock period at slow_cold
XMD2 slave_qb master_qb ck ckb VDD VSS lo_gen_cinv wn=2u wp=6u $ wide pMOS makes the rising output lead, see decode
XMK1 master_q master_qb ckp_1 ckn_1 VDD VSS lo_gen_cinv wn=3.03u wp=3.03u $ 1% over XMK2, so equal outputs split the same way without mismatch
XMK2 master_qb master_q ckp_1 ckn_1 VDD VSS lo_gen_cinv wn=3u wp=3u $ keeper, splits equal outputs within 3 LO periods at slow_cold

* slave latch, transparent while ck is low
XSD1 master_qb slave_q ckb ck VDD VSS lo_gen_cinv wn=2u wp=6u $ copy of XMD1
XSD2 master_q slave_qb ckb ck VDD VSS lo_gen_cinv wn=2u wp=6u $ copy of XMD2
XSK1 slave_q slave_qb ckn_1 ckp_1 VDD VSS lo_gen_cinv wn=3u wp=3u $ copy of XMK2
XSK2 slave_qb slave_q ckn_1 ckp_1 VDD VSS lo_gen_cinv wn=3u wp=3u $ copy of XMK2

* decode the 25% phases
* The first input is the one whose fall starts the pulse. It sits on the pMOS next to the output,
* so every phase rises through the same device and every latch node carries the same load.
* The pull-down is made stronger than the stacked pull-up, so each phase falls before the next
* one rises. wp sets that gap at the switch threshold: 9.5u gives about 17 ps at fast_hot and
* 15 ps at slow_cold, and one micron less adds about 22 ps at slow_cold.
XN0 master_qb slave_q lo0_n VDD VSS lo_gen_nor2 wn=3u wp=9.5u $ wp sets the phase gap
XN90 slave_qb master_qb lo90_n VDD VSS lo_gen_nor2 wn=3u wp=9.5u $ copy of XN0
XN180 master_q slave_qb lo180_n VDD VSS lo_gen_nor2 wn=3u wp=9.5u $ copy of XN0
XN270 slave_q master_q lo270_n VDD VSS lo_gen_nor2 wn=3u wp=9.5u $ copy of XN0

* drive the switch gates, four 40 um switches and the wire on each line
XB0A lo0_n lo0_b VDD VSS lo_gen_inv wn=12u wp=16u $ fan-out of 4 into XB0B, strong nMOS for a sharp rise at LO0
XB0B lo0_b LO0 VDD VSS lo_gen_inv wn=32u wp=64u $ 10-90% edges of about 55 ps at slow_cold
XB90A lo90_n lo90_b VDD VSS lo_gen_inv wn=12u wp=16u $ copy of XB0A
XB90B lo90_b LO90 VDD VSS lo_gen_inv wn=32u wp=64u $ copy of XB0B
XB180A lo180_n lo180_b VDD VSS lo_gen_inv wn=12u wp=16u $ copy of XB0A
XB180B lo180_b LO180 VDD VSS lo_gen_inv wn=32u wp=64u $ copy of XB0B
XB270A lo270_n lo270_b VDD VSS lo_gen_inv wn=12u wp=16u $ copy of XB0A
XB270B lo270_b LO270 VDD VSS lo_gen_inv wn=32u wp=64u $ copy of XB0B
.ends lo_gen

* inverter, fingers of at most 4 um
.subckt lo_gen_inv A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/4u))}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/4u))}
.ends lo_gen_inv

* clocked inverter, driving while EN is high and ENB low
.subckt lo_gen_cinv A Y EN ENB VDD VSS wn=1u wp=2u
XMN1 Y EN mid_n VSS sg13_lv_nmos w={wn} l=0.13u
XMN2 mid_n A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP1 Y ENB mid_p VDD sg13_lv_pmos w={wp} l=0.13u
XMP2 mid_p A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends lo_gen_cinv

* two-input NOR, input A on the pMOS next to the output
.subckt lo_gen_nor2 A B Y VDD VSS wn=1u wp=2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y A mid VDD sg13_lv_pmos w={wp} l=0.13u
XMPB mid B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends lo_gen_nor2
