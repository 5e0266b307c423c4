* LO generator with both mixers and the bias block, all on vdd
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias

* TIA bias sinks, each into the diode of its TIA
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=5u l=0.4u
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=5u l=0.4u

* generator, 10 fF of wire on each phase
XLO CKP CKN LO0 LO90 LO180 LO270 vdd 0 lo_gen
CW0 LO0 0 10f
CW90 LO90 0 10f
CW180 LO180 0 10f
CW270 LO270 0 10f

* both mixers as the load
XMIXI in_ip in_in LO0 LO90 LO180 LO270 bb_iip bb_iin bb_iqp bb_iqn 0 mixer
XMIXQ in_qp in_qn LO0 LO90 LO180 LO270 bb_qip bb_qin bb_qqp bb_qqn 0 mixer

* hold every mixer terminal at VCM, as C_AC and the TIA virtual grounds do
XRH1 in_ip vcm 0 rsil w=1u l=40u
XRH2 in_in vcm 0 rsil w=1u l=40u
XRH3 bb_iip vcm 0 rsil w=1u l=40u
XRH4 bb_iin vcm 0 rsil w=1u l=40u
XRH5 bb_iqp vcm 0 rsil w=1u l=40u
XRH6 bb_iqn vcm 0 rsil w=1u l=40u
XRH7 in_qp vcm 0 rsil w=1u l=40u
XRH8 in_qn vcm 0 rsil w=1u l=40u
XRH9 bb_qip vcm 0 rsil w=1u l=40u
XRH10 bb_qin vcm 0 rsil w=1u l=40u
XRH11 bb_qqp vcm 0 rsil w=1u l=40u
XRH12 bb_qqn vcm 0 rsil w=1u l=40u
