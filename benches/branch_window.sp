* measurement window of the whole-branch benches
* supply
vdd vdd 0 {vdd}

* 10 Gohm from every node to ground
* The held divider leaves stacked nodes of its clocked inverters between two off devices, set by leakage
* alone. Without this, the operating point fell back to a transient at slow_cold.
.option gshunt=1e-10

* start state: TIA outputs at VCM, divider in one of its two states
* The divider takes .ic, held through the operating point, because a fallback to gmin stepping
* ignores .nodeset and leaves both latches on their symmetric point.
.ic v(xdut.xlo.master_q)={vdd} v(xdut.xlo.master_qb)=0 v(xdut.xlo.slave_q)={vdd} v(xdut.xlo.slave_qb)=0
.nodeset v(bb_ii_p)=0.25 v(bb_ii_n)=0.25 v(bb_iq_p)=0.25 v(bb_iq_n)=0.25
.nodeset v(bb_qi_p)=0.25 v(bb_qi_n)=0.25 v(bb_qq_p)=0.25 v(bb_qq_n)=0.25

* settle for 50 ns, then take a 100 ns window of whole cycles of every tone and clock
.tran 20p {stop} 0 20p
.save v(rf) v(bb_ii_p) v(bb_ii_n) v(bb_iq_p) v(bb_iq_n) v(bb_qi_p) v(bb_qi_n) v(bb_qq_p) v(bb_qq_n)
.save v(xdut.out_ip) v(xdut.out_in) v(xdut.out_qp) v(xdut.out_qn) v(xdut.vcn) v(xdut.vcp) v(xdut.vmid) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(rf) v(bb_ii_p) v(bb_ii_n) v(bb_iq_p) v(bb_iq_n) v(bb_qi_p) v(bb_qi_n) v(bb_qq_p) v(bb_qq_n) v(xdut.out_ip) v(xdut.out_in) v(xdut.out_qp) v(xdut.out_qn) v(xdut.vcn) v(xdut.vcp) v(xdut.vmid) i(vdd)
.endc
