grovemix unit cell switching

* supply
VDD vdd 0 {vdd}

* reference current from the platform
IREF vdd iref 50u
RREF vdd iref 1meg

* bias and its loads
XBIAS iref vbn vbp vcnb vcpb vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias
XLT0 ibt0 ibt0 vdd vdd sg13_lv_pmos w=10u l=0.5u
XLT1 ibt1 ibt1 vdd vdd sg13_lv_pmos w=10u l=0.5u
XLT2 ibt2 ibt2 vdd vdd sg13_lv_pmos w=10u l=0.5u
XLT3 ibt3 ibt3 vdd vdd sg13_lv_pmos w=10u l=0.5u

* cascode rails, decoupled at the array
* The rails reach the array through ammeters, so that the charge of each edge can be read.
XDCN vcnb 0 cap_cmim w=115u l=115u
XDCP vdd vcpb cap_cmim w=163u l=163u
VICN vcnb vcn 0
VICP vcpb vcp 0

* quiet RF node, 50 ohm source and 50 ohm termination in parallel
XRRF rf 0 0 rsil w=5u l=18.3u
CWRF rf 0 50f

* coupling and gate bias
* The coupling capacitors reach the gates through ammeters that read the released gate charge.
XCCN rf gnc cap_cmim w=100u l=100u
XCCP rf gpc cap_cmim w=73u l=73u
VIGN gnc gn 0
VIGP gpc gp 0
XRGN gn vbn 0 rsil w=0.5u l=357u
XRGP gp vbp 0 rsil w=0.5u l=357u
CWGN gn 0 30f
CWGP gp 0 30f

* whole array, group I_P_A switching and every other group held off
XARRAY gn gp en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vcn vcp vdd 0 gm_array

* LNTA outputs: R_DC to VMID, C_AC into a mixer stand-in
* The stand-in is a 50 ohm rsil to ground, about one mixer switch and the TIA input.
XRDIP out_ip vmid 0 rsil w=1u l=142u
XRDIN out_in vmid 0 rsil w=1u l=142u
XRDQP out_qp vmid 0 rsil w=1u l=142u
XRDQN out_qn vmid 0 rsil w=1u l=142u
XCAIP out_ip mip cap_cmim w=82u l=82u
XCAIN out_in min cap_cmim w=82u l=82u
XCAQP out_qp mqp cap_cmim w=82u l=82u
XCAQN out_qn mqn cap_cmim w=82u l=82u
XRMIP mip 0 0 rsil w=5u l=36.6u
XRMIN min 0 0 rsil w=5u l=36.6u
XRMQP mqp 0 0 rsil w=5u l=36.6u
XRMQN mqn 0 0 rsil w=5u l=36.6u
CWIP out_ip 0 40f
CWIN out_in 0 40f
CWQP out_qp 0 40f
CWQN out_qn 0 40f

* sequencer output stage and enable wires
XE0 en0 ei0 vdd 0 sg13g2_buf_4
XE1 en1 ei1 vdd 0 sg13g2_buf_4
XE2 en2 ei2 vdd 0 sg13g2_buf_4
XE3 en3 ei3 vdd 0 sg13g2_buf_4
XE4 en4 ei4 vdd 0 sg13g2_buf_4
XE5 en5 ei5 vdd 0 sg13g2_buf_4
XE6 en6 ei6 vdd 0 sg13g2_buf_4
XE7 en7 ei7 vdd 0 sg13g2_buf_4
CWE0 en0 0 20f
CWE1 en1 0 20f
CWE2 en2 0 20f
CWE3 en3 0 20f
CWE4 en4 0 20f
CWE5 en5 0 20f
CWE6 en6 0 20f
CWE7 en7 0 20f

* enable I_P_A for three codes of every IF period, through 50 ohm
VE0 es0 0 pulse(0 {vdd} 1n 30p 30p 2.47n 6.6667n)
XRE0 es0 ei0 0 rsil w=5u l=36.6u
VE1 ei1 0 0
VE2 ei2 0 0
VE3 ei3 0 0
VE4 ei4 0 0
VE5 ei5 0 0
VE6 ei6 0 0
VE7 ei7 0 0

.control
set num_threads=1
save v(vdd) v(en0) i(vign) i(vigp) i(vicn) i(vicp)
+ @n.xarray.xipa1.xmn2.nsg13_lv_nmos[ids] @n.xarray.xipa1.xmp2.nsg13_lv_pmos[ids]
* Steps of 2 ps resolve the window skew to well under 1 ps.
tran 1p 12n 0 2p

* cascode currents of one cell of the group
let in = @n.xarray.xipa1.xmn2.nsg13_lv_nmos[ids]
let ip = @n.xarray.xipa1.xmp2.nsg13_lv_pmos[ids]
let cells = 5
let valid = 1

* find the enable edges of the second IF period at the cell
let half = v(vdd)[0]/2
let ten_rise = -1
let ten_fall = -1
meas tran ten_rise when v(en0)=$&half rise=1 td=6n
meas tran ten_fall when v(en0)=$&half fall=1 td=6n
if ten_rise < 0 or ten_fall < 0
  echo "Error: enable edges not found"
  let valid = 0
end

* take on and off currents
let t_on_start = ten_rise + 1.4n
let t_on_stop = ten_rise + 2.3n
let t_off_start = ten_rise - 1.6n
let t_off_stop = ten_rise - 0.6n
let in_on = -1
let ip_on = -1
let in_off = -1
let ip_off = -1
meas tran in_on avg in from=$&t_on_start to=$&t_on_stop
meas tran ip_on avg ip from=$&t_on_start to=$&t_on_stop
meas tran in_off avg in from=$&t_off_start to=$&t_off_stop
meas tran ip_off avg ip from=$&t_off_start to=$&t_off_stop
if in_on <= 0 or ip_on <= 0
  echo "Error: cascode currents not found"
  let valid = 0
end

* time the 50% crossings of the cascode currents
let in_half = (in_on + in_off)/2
let ip_half = (ip_on + ip_off)/2
let t_search_on = ten_rise - 0.3n
let t_search_off = ten_fall - 0.3n
let tn_rise = -1
let tn_fall = -1
let tp_rise = -1
let tp_fall = -1
meas tran tn_rise when in=$&in_half rise=1 td=$&t_search_on
meas tran tp_rise when ip=$&ip_half rise=1 td=$&t_search_on
meas tran tn_fall when in=$&in_half fall=1 td=$&t_search_off
meas tran tp_fall when ip=$&ip_half fall=1 td=$&t_search_off
if tn_rise < 0 or tp_rise < 0 or tn_fall < 0 or tp_fall < 0
  echo "Error: cascode current crossings not found"
  let valid = 0
end

* net output charge of one cell over one on-off cycle
let t_cycle_start = ten_rise - 0.5n
let t_cycle_stop = ten_fall + 1.5n
let dq = ip - in
let q_net = -1e9
meas tran q_net integ dq from=$&t_cycle_start to=$&t_cycle_stop
if q_net < -1e-9
  echo "Error: output charge not found"
  let valid = 0
end

* charge released into the gates at turn-on, through the coupling capacitors
let t_edge_stop = ten_fall - 0.1n
let qgn = 1
let qgp = 1
meas tran qgn integ i(vign) from=$&t_cycle_start to=$&t_edge_stop
meas tran qgp integ i(vigp) from=$&t_cycle_start to=$&t_edge_stop
if qgn > 0.5 or qgp > 0.5
  echo "Error: gate charge not found"
  let valid = 0
end

* charge drawn from the cascode rails at each edge
let t_fall_start = ten_fall - 0.5n
let t_fall_stop = ten_fall + 1.5n
let qcn_on = 1
let qcn_off = 1
let qcp_on = 1
let qcp_off = 1
meas tran qcn_on integ i(vicn) from=$&t_cycle_start to=$&t_edge_stop
meas tran qcn_off integ i(vicn) from=$&t_fall_start to=$&t_fall_stop
meas tran qcp_on integ i(vicp) from=$&t_cycle_start to=$&t_edge_stop
meas tran qcp_off integ i(vicp) from=$&t_fall_start to=$&t_fall_stop
if qcn_on > 0.5 or qcn_off > 0.5 or qcp_on > 0.5 or qcp_off > 0.5
  echo "Error: rail charge not found"
  let valid = 0
end

* print figures
if valid > 0
  let ton_n_ps = (tn_rise - ten_rise)*1e12
  let ton_p_ps = (tp_rise - ten_rise)*1e12
  let toff_n_ps = (tn_fall - ten_fall)*1e12
  let toff_p_ps = (tp_fall - ten_fall)*1e12
  let window_n_ps = (tn_fall - tn_rise)*1e12
  let window_p_ps = (tp_fall - tp_rise)*1e12
  let window_skew_ps = abs(window_p_ps - window_n_ps)
  let narrowing_ps = (ten_fall - ten_rise)*1e12 - (window_n_ps + window_p_ps)/2
  let q_fc = q_net*1e15
  let q_edges_fc = (q_net - (ip_on - in_on)*(ten_fall - ten_rise))*1e15
  let gate_charge_n_fc = -qgn/cells*1e15
  let gate_charge_p_fc = -qgp/cells*1e15
  let gate_charge_fc = abs(gate_charge_n_fc)
  if abs(gate_charge_p_fc) > gate_charge_fc
    let gate_charge_fc = abs(gate_charge_p_fc)
  end
  let qvcn_on_fc = qcn_on/cells*1e15
  let qvcn_off_fc = qcn_off/cells*1e15
  let qvcp_on_fc = -qcp_on/cells*1e15
  let qvcp_off_fc = -qcp_off/cells*1e15
  let cell_ma = in_on*1e3
  let imbalance_pct = (ip_on - in_on)/in_on*100
  echo "ton_n_ps = $&ton_n_ps"
  echo "ton_p_ps = $&ton_p_ps"
  echo "toff_n_ps = $&toff_n_ps"
  echo "toff_p_ps = $&toff_p_ps"
  echo "window_skew_ps = $&window_skew_ps"
  echo "narrowing_ps = $&narrowing_ps"
  echo "q_fc = $&q_fc"
  echo "q_edges_fc = $&q_edges_fc"
  echo "gate_charge_gn_fc = $&gate_charge_n_fc"
  echo "gate_charge_gp_fc = $&gate_charge_p_fc"
  echo "gate_charge_fc = $&gate_charge_fc"
  echo "qvcn_on_fc = $&qvcn_on_fc"
  echo "qvcn_off_fc = $&qvcn_off_fc"
  echo "qvcp_on_fc = $&qvcp_on_fc"
  echo "qvcp_off_fc = $&qvcp_off_fc"
  echo "cell_ma = $&cell_ma"
  echo "imbalance_pct = $&imbalance_pct"
end
.endc

.end
