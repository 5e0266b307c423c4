LO phases, edges, power and switch resistance

.param tck={1/1.4e9}

* generate the differential clock
* RGP and RGN are the generator's 50 ohm output impedance, not on-chip parts.
VCKP ckp_src 0 pulse(0 {vdd} 100p 30p 30p {tck/2-30p} {tck})
VCKN ckn_src 0 pulse({vdd} 0 100p 30p 30p {tck/2-30p} {tck})
RGP ckp_src CKP 50
RGN ckn_src CKN 50

* supply the generator alone
VDDLO vdd_lo 0 {vdd}
XLO CKP CKN LO0 LO90 LO180 LO270 vdd_lo 0 lo_gen

* estimate the wire load of each LO line
CW0 LO0 0 10f
CW90 LO90 0 10f
CW180 LO180 0 10f
CW270 LO270 0 10f

* load with both mixers
XMIXI in_ip in_in LO0 LO90 LO180 LO270 bb_iip bb_iin bb_iqp bb_iqn 0 mixer
XMIXQ in_qp in_qn LO0 LO90 LO180 LO270 bb_qip bb_qin bb_qqp bb_qqn 0 mixer

* take VCM from the bias block on its own supply
VDDB vdd_bench 0 {vdd}
IREF vdd_bench iref 50u
RREF vdd_bench iref 1meg
XBIAS iref vbn vbp vcn vcp vmid vcm ibt0 ibt1 ibt2 ibt3 vdd_bench 0 bias
XLT0 ibt0 ibt0 vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.4u ng=2
XLT1 ibt1 ibt1 vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.4u ng=2
XLT2 ibt2 ibt2 vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.4u ng=2
XLT3 ibt3 ibt3 vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.4u ng=2

* hold every mixer terminal at VCM, as the TIA virtual grounds do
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

* pass 100 uA through one switch held on, for its resistance and threshold
VGON gate_on 0 {vdd}
IRONIN 0 ron_in 100u
IRONOUT ron_out 0 100u
XRH13 ron_out vcm 0 rsil w=1u l=40u
XMIXR ron_in vcm gate_on 0 0 0 ron_out vcm vcm vcm 0 mixer

* start the divider in a valid state, clock low and slave following master
* A .nodeset is not enough here, because at slow_cold the operating point falls back on gmin
* stepping and lands both latches on their symmetric point, which the divider takes a few LO
* periods to leave. .ic holds the state through the operating point and then releases it.
.ic v(xlo.master_q)={vdd} v(xlo.master_qb)=0 v(xlo.slave_q)={vdd} v(xlo.slave_qb)=0

.control
set num_threads=1
save LO0 LO90 LO180 LO270 vdd_lo vcm ron_in ron_out i(vddlo) @n.xmixr.xm0p.nsg13_lv_nmos[vth]
tran 1p 13n 0 2p
set wr_singlescale
set wr_vecnames
wrdata lo_phases.txt v(LO0) v(LO90) v(LO180) v(LO270)

* measure over four LO periods after three periods of settling
let tlo = 1/0.7e9
let t1 = 100p + 3*tlo
let t2 = t1 + 4*tlo
meas tran vsup avg v(vdd_lo) from=$&t1 to=$&t2
meas tran isup avg i(vddlo) from=$&t1 to=$&t2
meas tran vcm_avg avg v(vcm) from=$&t1 to=$&t2
meas tran vout_avg avg v(ron_out) from=$&t1 to=$&t2
meas tran vin_avg avg v(ron_in) from=$&t1 to=$&t2
meas tran vtn avg @n.xmixr.xm0p.nsg13_lv_nmos[vth] from=$&t1 to=$&t2
let power_mw = -1e3*vsup*isup
let r_on_ohm = (vin_avg - vout_avg)/100u
let vth_switch = vcm_avg + vtn
let v10 = 0.1*vsup
let v90 = 0.9*vsup
print vcm_avg vtn vth_switch
let vcm_v = vcm_avg
print vcm_v

* time the threshold crossings against LO0, each phase a quarter period later
* Every edge is searched from a point an eighth of a period ahead of its ideal time, so a
* gap or overlap of up to that much is still measured on the right pair of edges.
let edge_ps = 0
let rise_offset = vector(4)*0
let fall_offset = vector(4)*0
let gap_ps = 1
foreach period 0 1 2 3
  let tstart = t1 + $period*tlo
  let ref = -1
  meas tran ref when v(LO0)=$&vth_switch rise=1 td=$&tstart
  let index = 0
  let fall_prev = 0
  foreach phase LO0 LO90 LO180 LO270 LO0
    let tfind = ref + index*tlo/4 - tlo/8
    let rise = -1
    let fall = -1
    meas tran rise when v($phase)=$&vth_switch rise=1 td=$&tfind
    meas tran fall when v($phase)=$&vth_switch fall=1 td=$&rise
    if rise < 0 or fall < 0 or ref < 0
      echo "Error: missing threshold crossing of $phase after $&tfind"
    end
    let tfind_fall = fall - tlo/8
    let edge_rise = -1
    let edge_fall = -1
    meas tran edge_rise trig v($phase) val=$&v10 rise=1 td=$&tfind targ v($phase) val=$&v90 rise=1 td=$&tfind
    meas tran edge_fall trig v($phase) val=$&v90 fall=1 td=$&tfind_fall targ v($phase) val=$&v10 fall=1 td=$&tfind_fall
    if edge_rise < 0 or edge_fall < 0
      echo "Error: missing 10-90% edge of $phase after $&tfind"
    end
    if edge_rise > edge_ps
      let edge_ps = edge_rise
    end
    if edge_fall > edge_ps
      let edge_ps = edge_fall
    end
    if index > 0
      let gap = rise - fall_prev
      if gap < gap_ps
        let gap_ps = gap
      end
    end
    if index < 4
      let rise_offset[index] = rise_offset[index] + (rise - ref - index*tlo/4)/4
      let fall_offset[index] = fall_offset[index] + (fall - ref - (index+1)*tlo/4)/4
    end
    let fall_prev = fall
    let index = index + 1
  end
end
let gap_ps = gap_ps*1e12
let edge_ps = edge_ps*1e12
let skew_ps = (maximum(rise_offset) - minimum(rise_offset))*1e12
let fall_skew_ps = (maximum(fall_offset) - minimum(fall_offset))*1e12

* report
print power_mw
print edge_ps
print gap_ps
print skew_ps
print fall_skew_ps
print r_on_ohm
.endc

.end
