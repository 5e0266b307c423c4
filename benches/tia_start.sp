TIA start-up

* mixer side of one TIA input: switch held on, C_AC, R_DC to VMID, wire
.subckt tia_source IN VMID VDD VSS
XSW IN VDD SW VSS sg13_lv_nmos w=40u l=0.13u ng=8
XCAC SW LNTA cap_cmim w=81.6u l=81.6u
XRDC LNTA VMID VSS rsil w=2u l=287u
XCW IN VSS cap_cmim w=8u l=8u
.ends tia_source

* one TIA with its input network, next-stage loads and its own bias block
.subckt tia_bench OUT_P OUT_N IN_P IN_N VCM IREF VDD VSS
XBIAS IREF VBN VBP VCN VCP VMID VCM IBT0 IBT1 IBT2 IBT3 VDD VSS bias
XLT1 IBT1 IBT1 VDD VDD sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 IBT2 IBT2 VDD VDD sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 IBT3 IBT3 VDD VDD sg13_lv_pmos w=10u l=0.4u ng=2
XSP IN_P VMID VDD VSS tia_source
XSN IN_N VMID VDD VSS tia_source
XTIA IN_P IN_N OUT_P OUT_N VCM IBT0 VDD VSS tia
XLP OUT_P VSS cap_cmim w=8u l=8u
XLN OUT_N VSS cap_cmim w=8u l=8u
.ends tia_bench

* copy a: supply on, outputs and inputs start at VDD
VDDA vdda 0 {vdd}
IREFA vdda irefa 50u
RREFA vdda irefa 1meg
XA oap oan iap ian vcma irefa vdda 0 tia_bench
.ic v(oap)={vdd} v(oan)={vdd} v(iap)={vdd} v(ian)={vdd}
* hint the bias block's own levels, so that the operating point converges without its transient fallback
.nodeset v(xa.vmid)={vdd/2} v(xa.xbias.vqfb)={vdd/4} v(vcma)=0.25 v(xa.xbias.xref.vrs)=0.5

* copy b: supply and reference current ramp up together in 10 ns
VDDB vddb 0 pwl(0 0 10n {vdd})
IREFB vddb irefb pwl(0 0 10n 50u)
RREFB vddb irefb 1meg
XB obp obn ibp ibn vcmb irefb vddb 0 tia_bench

.control
set num_threads=1
* Shunt every node with 1 Tohm, because with the pair off the first-stage nodes carry no current and the
* operating point of some mismatch samples at slow_cold fails, and its transient fallback drops the .ic.
option rshunt=1e12
tran 0.1n 200n

* output common-mode error of each copy
let erra = abs((v(oap) + v(oan))/2 - v(vcma))
let errb = abs((v(obp) + v(obn))/2 - v(vcmb))
meas tran settle_a when erra=0.01 cross=last
meas tran settle_b when errb=0.01 cross=last
meas tran start_a find erra at=0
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
* A failed operating point drops the .ic, so copy a must start far from VCM to count.
if start_a < 0.3
  echo "Error: copy a did not start with its outputs at VDD"
  let settle_a_ns = 1000
end
let settle_ns = settle_a_ns
if settle_b_ns > settle_a_ns
  let settle_ns = settle_b_ns
end
let vcm_v = v(vcma)[length(v(vcma))-1]
print settle_a_ns settle_b_ns settle_ns vcm_v
.endc

.end
