* grovemix branch

* LNTA pair: RF coupling, gate bias, the array, its rails' decoupling and output bias
.subckt lnta RF VBN VBP VCN VCP VMID EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 OUT_IP OUT_IN OUT_QP OUT_QN VDD VSS

* RF coupling and gate bias
* C_cn and C_cp sit in series with about 2 pF and 0.6 pF of gate; 15 pF and 8 pF lose under 1 dB there.
xccn RF GN cap_cmim w=100u l=100u
xccp RF GP cap_cmim w=73u l=73u
* 5 kohm keeps the gate-bias noise under 1% of the source's and the RF shunt small. Both gates start
* from 0 V at power-up, where every enabled cell's pMOS is fully on and its nMOS off, so they must reach
* their bias quickly: with 5 kohm GN settles with about 110 ns and GP with about 45 ns.
xrgn GN VBN VSS rsil w=0.5u l=357u
xrgp GP VBP VSS rsil w=0.5u l=357u

* transconductor array and its rails
xarray GN GP EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 OUT_IP OUT_IN OUT_QP OUT_QN VCN VCP VDD VSS gm_array
* 20 pF and 40 pF hold a group edge's cascode-gate charge to under 10 mV of rail step
xdcn VCN VSS cap_cmim w=115u l=115u
xdcp VDD VCP cap_cmim w=163u l=163u

* LNTA output bias, about 1 kohm each to VMID
xrdc_ip OUT_IP VMID VSS rsil w=1u l=142u
xrdc_in OUT_IN VMID VSS rsil w=1u l=142u
xrdc_qp OUT_QP VMID VSS rsil w=1u l=142u
xrdc_qn OUT_QN VMID VSS rsil w=1u l=142u
.ends lnta

.subckt grovemix RF CKP CKN IREF EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ BB_II_P BB_II_N BB_IQ_P BB_IQ_N BB_QI_P BB_QI_N BB_QQ_P BB_QQ_N VDD VSS

* bias
xbias IREF VBN VBP VCN VCP VMID VCM IBT0 IBT1 IBT2 IBT3 VDD VSS bias

* LNTA pair
xlnta RF VBN VBP VCN VCP VMID EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 OUT_IP OUT_IN OUT_QP OUT_QN VDD VSS lnta

* AC coupling to the mixers, 23 ohm at 700 MHz
xcac_ip OUT_IP MIX_IP cap_cmim w=82u l=82u
xcac_in OUT_IN MIX_IN cap_cmim w=82u l=82u
xcac_qp OUT_QP MIX_QP cap_cmim w=82u l=82u
xcac_qn OUT_QN MIX_QN cap_cmim w=82u l=82u

* LO and mixers
xlo CKP CKN LO0 LO90 LO180 LO270 VDD VSS lo_gen
xmix_i MIX_IP MIX_IN LO0 LO90 LO180 LO270 BB_II_IP BB_II_IN BB_IQ_IP BB_IQ_IN VSS mixer
xmix_q MIX_QP MIX_QN LO0 LO90 LO180 LO270 BB_QI_IP BB_QI_IN BB_QQ_IP BB_QQ_IN VSS mixer

* TIAs
xtia_ii BB_II_IP BB_II_IN BB_II_P BB_II_N VCM IBT0 VDD VSS tia
xtia_iq BB_IQ_IP BB_IQ_IN BB_IQ_P BB_IQ_N VCM IBT1 VDD VSS tia
xtia_qi BB_QI_IP BB_QI_IN BB_QI_P BB_QI_N VCM IBT2 VDD VSS tia
xtia_qq BB_QQ_IP BB_QQ_IN BB_QQ_P BB_QQ_N VCM IBT3 VDD VSS tia

* estimated wire loads of the blocks that are not drawn
* These are plain capacitors because the PDK has no wire device. They go once a block is extracted.
cw_rf RF VSS 50f
cw_mix_ip MIX_IP VSS 20f
cw_mix_in MIX_IN VSS 20f
cw_mix_qp MIX_QP VSS 20f
cw_mix_qn MIX_QN VSS 20f
cw_lo0 LO0 VSS 10f
cw_lo90 LO90 VSS 10f
cw_lo180 LO180 VSS 10f
cw_lo270 LO270 VSS 10f
cw_ii_ip BB_II_IP VSS 20f
cw_ii_in BB_II_IN VSS 20f
cw_iq_ip BB_IQ_IP VSS 20f
cw_iq_in BB_IQ_IN VSS 20f
cw_qi_ip BB_QI_IP VSS 20f
cw_qi_in BB_QI_IN VSS 20f
cw_qq_ip BB_QQ_IP VSS 20f
cw_qq_in BB_QQ_IN VSS 20f
.ends grovemix
