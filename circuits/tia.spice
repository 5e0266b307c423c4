* Baseband TIA

* Two-stage Miller amplifier with the input shunt C_BB. CMC drives the output pull-downs.
.subckt tia_amp IN_P IN_N OUT_P OUT_N CMC IBIAS VDD VSS

* bias reference, 50 uA sunk by the bias block
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=10u l=0.4u ng=2

* input tail, 10x reference for 0.5 mA
* The mirrors on IBIAS run at low overdrive, so that the tail stays saturated with VCM at 0.33 V at slow_cold.
XMPT TAIL IBIAS VDD VDD sg13_lv_pmos w=100u l=0.4u ng=20

* input pair, wide for g_m1 above 3 mS at low overdrive
* Bodies are tied to the tail to keep the tail saturated with the gates at VCM at slow_cold.
XMP1 N1N IN_P TAIL TAIL sg13_lv_pmos w=160u l=0.3u ng=32
XMP2 N1P IN_N TAIL TAIL sg13_lv_pmos w=160u l=0.3u ng=32

* diode loads set the first-stage common mode
XMN3A N1N N1N VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4
XMN4A N1P N1P VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4

* cross-coupled loads, 0.9x the diodes, raise the differential gain
XMN3B N1N N1P VSS VSS sg13_lv_nmos w=14.5u l=0.3u ng=4
XMN4B N1P N1N VSS VSS sg13_lv_nmos w=14.5u l=0.3u ng=4

* output drivers, 2.5x the diodes, about 0.3 mA each
XMN6N OUT_N N1N VSS VSS sg13_lv_nmos w=40u l=0.3u ng=8
XMN6P OUT_P N1P VSS VSS sg13_lv_nmos w=40u l=0.3u ng=8

* output sources, 8x reference, above the driver current at every corner
XMP7N OUT_N IBIAS VDD VDD sg13_lv_pmos w=80u l=0.4u ng=16
XMP7P OUT_P IBIAS VDD VDD sg13_lv_pmos w=80u l=0.4u ng=16

* CMFB pull-downs, sized so that CMC sits near the CMFB diode voltage
* They alone pull the outputs down from VDD while the input pair is off.
XMN8N OUT_N CMC VSS VSS sg13_lv_nmos w=32u l=0.2u ng=8
XMN8P OUT_P CMC VSS VSS sg13_lv_nmos w=32u l=0.2u ng=8

* Miller compensation, 0.3 pF, nulling resistor about 630 ohm puts the zero in the left half-plane
* The small Miller capacitor keeps 20 dB of loop gain at 10 MHz at ss, 1.08 V, 85 C, where the pair is weakest.
XCCN OUT_N ZN cap_cmim w=14.1u l=14.1u
XRZN ZN N1N VSS rsil w=1u l=90u
XCCP OUT_P ZP cap_cmim w=14.1u l=14.1u
XRZP ZP N1P VSS rsil w=1u l=90u

* input shunt for the mixer's RF currents, 4.5 pF and 5 pF at the high MIM corner
XCBB IN_P IN_N cap_cmim w=55u l=55u
.ends tia_amp

* CMFB sense amplifier, CMC rises with the output common mode
.subckt tia_cmfb OUT_P OUT_N VCM CMC IBIAS VDD VSS

* tail, 40 uA from the reference
XMPC CT IBIAS VDD VDD sg13_lv_pmos w=8u l=0.4u ng=2

* sense and reference pairs, long for a small systematic offset
XMS1 CMA OUT_P CT CT sg13_lv_pmos w=16u l=1u ng=2
XMS2 CMA OUT_N CT CT sg13_lv_pmos w=16u l=1u ng=2
XMR1 CMC VCM CT CT sg13_lv_pmos w=16u l=1u ng=2
XMR2 CMC VCM CT CT sg13_lv_pmos w=16u l=1u ng=2

* mirror load, long for output resistance
* Wide, so that CMA and CMC stay low enough for the reference pair to stay saturated with VCM at 0.18 V.
XMNA CMA CMA VSS VSS sg13_lv_nmos w=18u l=4u ng=3
XMNB CMC CMA VSS VSS sg13_lv_nmos w=18u l=4u ng=3

* CM loop compensation, 0.15 pF each, cancels for differential signals
* Smaller values speed the common-mode recovery at start-up but cost CM phase margin at fast_hot.
XCMN OUT_N CMC cap_cmim w=10u l=10u
XCMP OUT_P CMC cap_cmim w=10u l=10u
.ends tia_cmfb

* feedback of one side, R_F 1.2 kohm and C_F 2.9 pF for a 45 MHz pole
* R_F is above the plan's 700 ohm to win back the gain of an array that gives 67 mS, not 80 mS.
.subckt tia_feedback OUT IN VSS
XRF OUT IN VSS rsil w=1u l=173u
XCF OUT IN cap_cmim w=44u l=44u
.ends tia_feedback

* OUT_P is the inverting output for IN_P
.subckt tia IN_P IN_N OUT_P OUT_N VCM IBIAS VDD VSS
XAMP IN_P IN_N OUT_P OUT_N CMC IBIAS VDD VSS tia_amp
XCMFB OUT_P OUT_N VCM CMC IBIAS VDD VSS tia_cmfb
XFBP OUT_P IN_P VSS tia_feedback
XFBN OUT_N IN_N VSS tia_feedback
.ends tia
