grovemix bias loop gains
.include ../circuits/grovemix.spice

* supplies and platform reference
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* bias, with its three stability probes
xbias iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd 0 bias

* RF node, 50 ohm source and 50 ohm termination
rsource rf 0 50
rterm rf 0 50

* LNTA pair with its rails' decoupling and R_DC to VMID
xlnta rf vbn vbp vcn vcp vmid en0 en1 en2 en3 en4 en5 en6 en7 out_ip out_in out_qp out_qn vdd 0 lnta

* AC coupling into the mixers, LO frozen with LO0 high
xcac_ip out_ip mix_ip cap_cmim w=82u l=82u
xcac_in out_in mix_in cap_cmim w=82u l=82u
xcac_qp out_qp mix_qp cap_cmim w=82u l=82u
xcac_qn out_qn mix_qn cap_cmim w=82u l=82u
vlo0 lo0 0 {vdd}
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
xmix_i mix_ip mix_in lo0 lo90 lo180 lo270 ii_ip ii_in iq_ip iq_in 0 mixer
xmix_q mix_qp mix_qn lo0 lo90 lo180 lo270 qi_ip qi_in qq_ip qq_in 0 mixer

* TIAs on the bias block's VCM and tail currents, 100 fF of next stage on every output
xtia_ii ii_ip ii_in ii_p ii_n vcm ibt0 vdd 0 tia
xtia_iq iq_ip iq_in iq_p iq_n vcm ibt1 vdd 0 tia
xtia_qi qi_ip qi_in qi_p qi_n vcm ibt2 vdd 0 tia
xtia_qq qq_ip qq_in qq_p qq_n vcm ibt3 vdd 0 tia
xload_ii_p ii_p 0 cap_cmim w=8u l=8u
xload_ii_n ii_n 0 cap_cmim w=8u l=8u
xload_iq_p iq_p 0 cap_cmim w=8u l=8u
xload_iq_n iq_n 0 cap_cmim w=8u l=8u
xload_qi_p qi_p 0 cap_cmim w=8u l=8u
xload_qi_n qi_n 0 cap_cmim w=8u l=8u
xload_qq_p qq_p 0 cap_cmim w=8u l=8u
xload_qq_n qq_n 0 cap_cmim w=8u l=8u

* estimated wire loads, as in the branch
cw_rf rf 0 50f
cw_mix_ip mix_ip 0 20f
cw_mix_in mix_in 0 20f
cw_mix_qp mix_qp 0 20f
cw_mix_qn mix_qn 0 20f
cw_ii_ip ii_ip 0 20f
cw_ii_in ii_in 0 20f
cw_iq_ip iq_ip 0 20f
cw_iq_in iq_in 0 20f
cw_qi_ip qi_ip 0 20f
cw_qi_in qi_in 0 20f
cw_qq_ip qq_ip 0 20f
cw_qq_in qq_in 0 20f

* enables through the sequencer's output buffers, set for each frozen code below
xe0 en0 ei0 vdd 0 sg13g2_buf_4
xe1 en1 ei1 vdd 0 sg13g2_buf_4
xe2 en2 ei2 vdd 0 sg13g2_buf_4
xe3 en3 ei3 vdd 0 sg13g2_buf_4
xe4 en4 ei4 vdd 0 sg13g2_buf_4
xe5 en5 ei5 vdd 0 sg13g2_buf_4
xe6 en6 ei6 vdd 0 sg13g2_buf_4
xe7 en7 ei7 vdd 0 sg13g2_buf_4
ve0 ei0 0 0
ve1 ei1 0 0
ve2 ei2 0 0
ve3 ei3 0 0
ve4 ei4 0 0
ve5 ei5 0 0
ve6 ei6 0 0
ve7 ei7 0 0

* start the TIAs and mixers near VCM, because from zero the operating point needs source stepping
.nodeset v(mix_ip)=0.25 v(mix_in)=0.25 v(mix_qp)=0.25 v(mix_qn)=0.25
.nodeset v(ii_ip)=0.25 v(ii_in)=0.25 v(iq_ip)=0.25 v(iq_in)=0.25 v(qi_ip)=0.25 v(qi_in)=0.25 v(qq_ip)=0.25 v(qq_in)=0.25
.nodeset v(ii_p)=0.25 v(ii_n)=0.25 v(iq_p)=0.25 v(iq_n)=0.25 v(qi_p)=0.25 v(qi_n)=0.25 v(qq_p)=0.25 v(qq_n)=0.25

.control
set num_threads=1
set dotv = ".tv"

* take every operating point by a transient from power-up
* At slow_cold gmin and source stepping both fail here, and their attempts cost most of the run.
optran 0 0 0 100n 10u 0

* worst margins over the codes, kept in the const plot so that every plot sees them
setplot const
let pm_vcn = 1e3
let pm_vcp = 1e3
let pm_vqfb = 1e3
let ugf_vcn = 0
let ugf_vcp = 0
let ugf_vqfb = 0
let dc_vcn = 1e3
let dc_vcp = 1e3
let dc_vqfb = 1e3

* frozen states: 0 is reset (no cell on), 1 is code 0 (7 cells on, the fewest of a running code), 2 is code 1 (10)
op
let vsup = v(vdd)
set supply = "$&vsup"
foreach state 0 1 2
  if $state eq 1
    alter ve0 dc = $supply
    alter ve1 dc = $supply
  end
  if $state eq 2
    alter ve1 dc = 0
    alter ve4 dc = $supply
  end
  op
  let vcn_v = v(vcn)
  let vcp_v = v(vcp)
  let vmid_v = v(vmid)
  echo "state $state: vcn = $&vcn_v vcp = $&vcp_v vmid = $&vmid_v"

  foreach loop vcn vcp vqfb
    * voltage injection in series with the sense gate, then current injection into the driving node
    * The driving node sits 1 V of injection below the sense gate, so only the sense gate is read.
    alter v.xbias.vp$loop acmag = 1
    ac dec 20 10 10g
    alter v.xbias.vp$loop acmag = 0
    let tv = (1 - v(xbias.s$loop)) / v(xbias.s$loop)
    set voltage_plot = "$curplot"
    alter i.xbias.ip$loop acmag = 1
    ac dec 20 10 10g
    alter i.xbias.ip$loop acmag = 0

    * combine the injections into the return ratio
    let iy = -i(v.xbias.vp$loop)
    let ti = (1 - iy) / iy
    let tvv = $voltage_plot$dotv
    let t = (tvv*ti - 1) / (tvv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf_hz when tdb=0 fall=1
    meas ac ph_ugf find tph at=ugf_hz
    meas ac dc_db find tdb at=10

    * The unwrapped phase can pass +180 on its way to the crossing, so fold it into -180..180 first.
    let ph_wrapped = ph_ugf - 360*floor((ph_ugf + 180)/360)
    let pm = 180 - abs(ph_wrapped)
    let ugf_mhz = ugf_hz/1e6
    echo "state $state, $loop loop: pm_deg = $&pm ugf_mhz = $&ugf_mhz dc_loop_db = $&dc_db"
    set found_pm = "$&pm"
    set found_ugf = "$&ugf_mhz"
    set found_dc = "$&dc_db"
    setplot const
    if $found_pm < pm_$loop
      let pm_$loop = $found_pm
    end
    if $found_ugf > ugf_$loop
      let ugf_$loop = $found_ugf
    end
    if $found_dc < dc_$loop
      let dc_$loop = $found_dc
    end
  end
end

* figures, the worst over the three states
let vcn_pm_deg = pm_vcn
let vcp_pm_deg = pm_vcp
let vmid_pm_deg = pm_vqfb
let vcn_ugf_mhz = ugf_vcn
let vcp_ugf_mhz = ugf_vcp
let vmid_ugf_mhz = ugf_vqfb
let vcn_dc_loop_db = dc_vcn
let vcp_dc_loop_db = dc_vcp
let vmid_dc_loop_db = dc_vqfb
print vcn_pm_deg vcp_pm_deg vmid_pm_deg vcn_ugf_mhz vcp_ugf_mhz vmid_ugf_mhz vcn_dc_loop_db vcp_dc_loop_db vmid_dc_loop_db
.endc

.end
