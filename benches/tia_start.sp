TIA start-up

* mixer side of one TIA input: switch held on, C_AC, R_DC to VMID, wire
.subckt tia_source IN VMID VDD VSS
XSW IN VDD SW VSS sg13_lv_nmos w=40u l=0.13u ng=8
XCAC SW LNTA cap_cmim w=81.6u l=81.6u
XRDC LNTA VMID VSS rsil w=2u l=287u
XCW IN VSS cap_cmim w=8u l=8u
.ends tia_source

* one TIA with its input network, next-stage loads and rsil references
.subckt tia_bench OUT_P OUT_N IN_P IN_N VCM IBIAS VDD VSS
XRM1 VDD VMID VSS rsil w=4u l=57u
XRM2 VMID VSS VSS rsil w=4u l=57u
XRC1 VDD VCM VSS rsil w=1u l=200u
XRC2 VCM VSS VSS rsil w=1u l=51.6u
RIB IBIAS VSS 1Meg
XSP IN_P VMID VDD VSS tia_source
XSN IN_N VMID VDD VSS tia_source
XTIA IN_P IN_N OUT_P OUT_N VCM IBIAS VDD VSS tia
XLP OUT_P VSS cap_cmim w=8u l=8u
XLN OUT_N VSS cap_cmim w=8u l=8u
.ends tia_bench

* copy a: supply on, outputs and inputs start at VDD
VDDA vdda 0 {vdd}
IBA iba 0 50u
XA oap oan iap ian vcma iba vdda 0 tia_bench
.ic v(oap)={vdd} v(oan)={vdd} v(iap)={vdd} v(ian)={vdd}

* copy b: supply, VCM divider and bias current ramp up in 10 ns
VDDB vddb 0 pwl(0 0 10n {vdd})
IBB ibb 0 pwl(0 0 10n 50u)
XB obp obn ibp ibn vcmb ibb vddb 0 tia_bench

.control
tran 0.1n 200n

* output common-mode error of each copy
let erra = abs((v(oap) + v(oan))/2 - v(vcma))
let errb = abs((v(obp) + v(obn))/2 - v(vcmb))
meas tran settle_a when erra=0.01 cross=last
meas tran settle_b when errb=0.01 cross=last
meas tran final_a find erra at=200n
meas tran final_b find errb at=200n

* a copy still out of the window at the end has not settled
let settle_a_ns = settle_a*1e9
let settle_b_ns = settle_b*1e9
if final_a >= 0.01
  let settle_a_ns = 1000
end
if final_b >= 0.01
  let settle_b_ns = 1000
end
let settle_ns = settle_a_ns
if settle_b_ns > settle_a_ns
  let settle_ns = settle_b_ns
end
print settle_a_ns settle_b_ns settle_ns
.endc

.end
