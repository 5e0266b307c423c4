grovemix start-up from a supply ramp
* no .nodeset: every node starts from the operating point with the supply at zero
* rst_n holds every cell off for 500 ns, so that the bias and the gate-bias networks settle first
.param tone_a_hz=560e6 tone_b_hz=870e6
.param release=500n iref_start=0 ramp=10n
.include branch_rig.sp

* supply and reference ramp together in 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})

.tran 50p 1.2u 0 20p
.save v(xdut.vbn) v(xdut.vbp) v(xdut.xlnta.gn) v(xdut.xlnta.gp) v(xdut.vcn) v(xdut.vcp) v(xdut.vmid) v(xdut.vcm)
.save v(xdut.out_ip) v(xdut.out_in) v(xdut.out_qp) v(xdut.out_qn)
.save v(bb_ii_p) v(bb_ii_n) v(bb_iq_p) v(bb_iq_n) v(bb_qi_p) v(bb_qi_n) v(bb_qq_p) v(bb_qq_n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xdut.vbn) v(xdut.vbp) v(xdut.xlnta.gn) v(xdut.xlnta.gp) v(xdut.vcn) v(xdut.vcp) v(xdut.vmid) v(xdut.vcm) v(xdut.out_ip) v(xdut.out_in) v(xdut.out_qp) v(xdut.out_qn) v(bb_ii_p) v(bb_ii_n) v(bb_iq_p) v(bb_iq_n) v(bb_qi_p) v(bb_qi_n) v(bb_qq_p) v(bb_qq_n)
.endc
.end
