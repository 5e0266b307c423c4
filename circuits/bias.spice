* grovemix bias

.subckt bias IREF VBN VBP VCN VCP VMID VCM IBT0 IBT1 IBT2 IBT3 VDD VSS

* mirror, replicas, VCM and TIA sinks
XREF IREF PREF VBN VBP VCN VCP VCM IBT0 IBT1 IBT2 IBT3 VDD VSS bias_ref

* rails and VMID, each closing its loop at its sense gate
XRN IREF PREF VCN SVCN VDD VSS bias_vcn
XRP IREF PREF VCP SVCP VDD VSS bias_vcp
XBM PREF VMID VQFB SVQFB VDD VSS bias_vmid

* stability probes, zero in use
* The loop bench sets their AC values to take each loop's return ratio at its sense gate.
VPVCN SVCN VCN dc 0 ac 0
IPVCN VSS VCN dc 0 ac 0
VPVCP SVCP VCP dc 0 ac 0
IPVCP VSS VCP dc 0 ac 0
VPVQFB SVQFB VQFB dc 0 ac 0
IPVQFB VSS VQFB dc 0 ac 0
.ends bias

.subckt bias_ref IREF PREF VBN VBP VCN VCP VCM IBT0 IBT1 IBT2 IBT3 VDD VSS

* plain mirror from IREF
* Long and wide for low overdrive, so that the sinks on VCP stay saturated at slow_cold.
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=1u
* Copies at 1.25 x IREF (62.5 uA), the current of one finger of a cell at 0.5 mA.
XMN1 PREF IREF VSS VSS sg13_lv_nmos w=10u l=1u
XMP0 PREF PREF VDD VDD sg13_lv_pmos w=20u l=1u

* nMOS replica of the cell stack, one finger of each device
XMPS1 VBN PREF VDD VDD sg13_lv_pmos w=20u l=1u
XMNR2 VBN VCN RN1 VSS sg13_lv_nmos w=5u l=0.13u
XMNR1 RN1 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u

* pMOS replica, a cell's stack at 0.5 mA fed from VBN
* XMNR3 and XMPR1 alone set the cells' n/p balance. The kit draws a device's length error (2 nm, about
* 3% of the current at 0.13 um) once for each instance, however many fingers it has, so each is eight
* separate one-finger devices, which average it as the cells of a half do. The layout must spread them
* over the array's inner dummy places, beside the cells, in the cells' orientation.
XMNR4 VBP VCN RN3 VSS sg13_lv_nmos w=40u l=0.13u ng=8 $ XMN2 of a cell
XMNR3A RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3B RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3C RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3D RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3E RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3F RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3G RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMNR3H RN3 VBN VSS VSS sg13_lv_nmos w=5u l=0.13u
XMPR2 VBP VCP RP1 VDD sg13_lv_pmos w=64u l=0.13u ng=8 $ XMP2 of a cell
XMPR1A RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1B RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1C RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1D RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1E RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1F RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1G RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XMPR1H RP1 VBP VDD VDD sg13_lv_pmos w=3.5u l=0.13u

* VCM from a replica of one mixer switch finger
* The replica's gate is at the LO high level (VDD) and its body at VSS, so VRS = VDD - V_GS falls
* with the switch threshold and the supply. Half of VRS keeps both the switch overdrive and the
* TIA's input range, 0.20 V at slow_cold to 0.39 V at fast_hot.
XMVR VDD VDD VRS VSS sg13_lv_nmos w=5u l=0.13u $ one finger of the mixer switch
XMVS VRS IREF VSS VSS sg13_lv_nmos w=4u l=1u $ 25 uA, the divider adds 40 to 80 uA
XRV1 VRS VCM VSS rsil w=0.5u l=366u
XRV2 VCM VSS VSS rsil w=0.5u l=366u
* Keep the filter fast, because VCM must be up before the TIA common-mode loop settles at start-up.
XCVC VCM VSS cap_cmim w=26u l=26u

* TIA bias sinks
XMT0 IBT0 IREF VSS VSS sg13_lv_nmos w=8u l=1u
XMT1 IBT1 IREF VSS VSS sg13_lv_nmos w=8u l=1u
XMT2 IBT2 IREF VSS VSS sg13_lv_nmos w=8u l=1u
XMT3 IBT3 IREF VSS VSS sg13_lv_nmos w=8u l=1u
.ends bias_ref

.subckt bias_vcn IREF PREF VCN SENSE VDD VSS
* VCN rail
* Six fingers of the cell's cascode over a triode device hold VCN at the cascode's gate voltage plus
* about 0.2 V. The mirror feeds 875 uA, of which the stack takes 375 uA and a regulated bleeder the rest.
* When the cells draw their switching current from VCN, the bleeder gives it up, so VCN stays at its
* idle level.
XMPU VCN PREF VDD VDD sg13_lv_pmos w=20u l=1u m=14
XMNA1 VCN VCN NA VSS sg13_lv_nmos w=30u l=0.13u ng=6
XMNA2 NA VCN VSS VSS sg13_lv_nmos w=5u l=0.5u

* VCN reference, one finger of the stack at 62.5 uA
XMPUR VCNR PREF VDD VDD sg13_lv_pmos w=20u l=1u
XMNAR1 VCNR VCNR NAR VSS sg13_lv_nmos w=5u l=0.13u
XMNAR2 NAR VCNR VSS VSS sg13_lv_nmos w=0.84u l=0.5u

* VCN regulator
* A slow loop, because it only has to follow the cells' mean switching current. The 20 pF at the array
* takes each edge. The bleeder is an nMOS, so that the amplifier output stays well above the tail of
* its nMOS pair. CCN is a Miller capacitor across the bleeder, because returned to VSS it left the
* amplifier's pole next to the rail's (45 degrees at fast_hot); across the bleeder it splits the two.
XMNCT CNT IREF VSS VSS sg13_lv_nmos w=8u l=1u $ 50 uA tail
XMNC1 CND SENSE CNT VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMNC2 CNG VCNR CNT VSS sg13_lv_nmos w=20u l=0.5u ng=4
XMPC1 CND CND VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 $ low V_SG, so that the pair keeps its V_DS at slow_cold
XMPC2 CNG CND VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMNB VCN CNG VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ long, so that its gate sits mid-range of the amplifier output
XCCN CNG VCN cap_cmim w=44.5u l=44.5u $ 3 pF
.ends bias_vcn

.subckt bias_vcp IREF PREF VCP SENSE VDD VSS
* VCP rail
* Fourteen fingers of the cell's pMOS cascode under a triode device. The mirror drains 625 uA and the
* regulated sink the rest, so that the cells' switching current goes to the sink and not the stack.
XMNS VCP IREF VSS VSS sg13_lv_nmos w=10u l=1u m=10
XMPA2 PA VCP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=2
XMPA1 VCP VCP PA VDD sg13_lv_pmos w=112u l=0.13u ng=14

* VCP reference, one finger of the stack at 62.5 uA
XMNSR VCPR IREF VSS VSS sg13_lv_nmos w=10u l=1u
XMPAR2 PAR VCPR VDD VDD sg13_lv_pmos w=2.86u l=0.5u
XMPAR1 VCPR VCPR PAR VDD sg13_lv_pmos w=8u l=0.13u

* VCP regulator, a pMOS pair because VCP sits near 0.25 V
XMPCT CPT PREF VDD VDD sg13_lv_pmos w=20u l=1u $ 62.5 uA tail
XMPD1 CPD SENSE CPT CPT sg13_lv_pmos w=10u l=0.5u ng=2
XMPD2 CPG VCPR CPT CPT sg13_lv_pmos w=10u l=0.5u ng=2
XMND1 CPD CPD VSS VSS sg13_lv_nmos w=2u l=0.5u
XMND2 CPG CPD VSS VSS sg13_lv_nmos w=2u l=0.5u
XMNF VCP CPG VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 $ about 130 uA idle
XCCP CPG VSS cap_cmim w=44.5u l=44.5u $ 3 pF
.ends bias_vcp

.subckt bias_vmid PREF VMID VQFB SENSE VDD VSS
* VMID buffer
* A symmetric OTA compares VMID/2 with VDD/4, because at slow_cold mid-supply leaves no room for
* either type of input pair. The 6x output mirrors source and sink up to 750 uA, and VMID is the
* loop's dominant pole.
XRQ1 VDD RQ1 VSS rsil w=0.5u l=732u
XRQ2 RQ1 RQ2 VSS rsil w=0.5u l=732u
XRQ3 RQ2 VQREF VSS rsil w=0.5u l=732u
XRQ4 VQREF VSS VSS rsil w=0.5u l=732u
XRF1 VMID VQFB VSS rsil w=0.5u l=732u
XRF2 VQFB VSS VSS rsil w=0.5u l=732u
XMBT QT PREF VDD VDD sg13_lv_pmos w=40u l=1u ng=2 $ 125 uA, two copies of PREF
XMBA QNA SENSE QT QT sg13_lv_pmos w=64u l=0.5u ng=8 $ near weak inversion for g_m
XMBB QNB VQREF QT QT sg13_lv_pmos w=64u l=0.5u ng=8
XMBNA QNA QNA VSS VSS sg13_lv_nmos w=4u l=0.5u
XMBNB QNB QNB VSS VSS sg13_lv_nmos w=4u l=0.5u
XMBNC QPD QNA VSS VSS sg13_lv_nmos w=4u l=0.5u
XMBPD QPD QPD VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XMBSO VMID QPD VDD VDD sg13_lv_pmos w=78u l=0.5u ng=13 $ 6.5x XMBPD, more than the sink for the divider and mirror errors
XMBSI VMID QNB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 $ 6x XMBNB
XCVM VMID VSS cap_cmim w=81.6u l=81.6u $ 10 pF, ripple from R_DC against start-up speed
.ends bias_vmid
